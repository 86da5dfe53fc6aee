import math
import re

import pytest

from conftest import bench_deck, run_ngspice, run_post

BOLTZMANN = 1.380649e-23


def run_bench(folder, bench, cell, header=""):
    return run_ngspice(folder, bench_deck(folder, bench, f"{header}.temp 27\n.param vdd=1.8\n", cell))


def printed(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert match, text
    return float(match.group(1))


INNER = "".join(f"r{net} {net} vss 1k\n" for net in ["va", "vb", "ve2", "vtop"])


def divider(top, bottom, extra=""):
    return f".subckt bandgap vdd vss vref\nrtop vdd vref {top}\nrbottom vref vss {bottom}\n{INNER}{extra}.ends\n"


def test_temp_deck(tmp_path):
    run_bench(tmp_path, "temp", divider("2.7267k tc1=2e-4", "1k"))
    printout = run_post("temp", tmp_path).stdout
    tc_ppm = printed(printout, "tc_ppm")

    # vref = 1.8 / (1 + k (1 + a (T - 27))), about 0.483 V at 27 C, its mean taken as the
    # integral over -40 to 125 C
    k, a = 2.7267, 2e-4
    high, low = 1.8 / (1 + k * (1 - 67 * a)), 1.8 / (1 + k * (1 + 98 * a))
    mean = 1.8 / (165 * k * a) * math.log((1 + k * (1 + 98 * a)) / (1 + k * (1 - 67 * a)))
    assert tc_ppm == pytest.approx((high - low) / mean / 165 * 1e6, rel=2e-3)

    # the top resistor rises with temperature, so vref falls
    assert printed(printout, "vref_swing") == pytest.approx((low - high) * 1e3, rel=2e-3)


def test_line_deck(tmp_path):
    # vref = 0.47 + (vdd - 0.47) / 100, about 0.483 V at 1.8 V
    cell = (".subckt bandgap vdd vss vref\nvfloor floor vss 0.47\nrtop vdd vref 99k\nrbottom vref floor 1k\n"
            f"{INNER}.ends\n")
    run_bench(tmp_path, "line", cell)
    assert printed(run_post("line", tmp_path).stdout, "line_sens") == pytest.approx(10.0, rel=1e-6)


# dividers that put vref at the designed 0.483 V from 1.8 V
def test_psrr_deck(tmp_path):
    capacitance = 100e-9
    run_bench(tmp_path, "psrr", divider("2.7267k", "1k", f"cbottom vref vss {capacitance}\n"))
    psrr_1k = printed(run_post("psrr", tmp_path).stdout, "psrr_1k")

    bottom = 1 / (1 / 1e3 + 2j * math.pi * 1e3 * capacitance)
    assert psrr_1k == pytest.approx(-20 * math.log10(abs(bottom / (2.7267e3 + bottom))), abs=0.01)


def test_supply_deck(tmp_path):
    log = run_bench(tmp_path, "supply", divider("65.85k", "24.15k"))
    assert printed(log, "idd") == pytest.approx(20.0, rel=1e-6)
    assert run_post("operating", tmp_path).returncode == 0


def test_mc_deck(tmp_path):
    log = run_bench(tmp_path, "mc", divider("2.7267k", "1k"))
    assert printed(log, "vref") == pytest.approx(1.8 / 3.7267, rel=1e-6)
    assert run_post("mc", tmp_path).returncode == 0


def test_noise_deck(tmp_path, library):
    # the injectors of r4a and r4b drive vref, whose only load is a 100 kohm resistor biased
    # to 0.483 V by a noiseless current source
    cell = f".subckt bandgap vdd vss vref\nroutput vref vss 100k\nibias vss vref 4.83u\n{INNER}.ends\n"
    run_bench(tmp_path, "noise", cell, f".lib {library} tt\n")
    vn_10k = printed(run_post("noise", tmp_path).stdout, "vn_10k")

    segment = 2000 * (28 - 0.0592) / (2.85 - 0.056) * (1 + 2 * (-2.47e-3) + 4 * 2.7e-6)
    load = 100e3
    density = 4 * BOLTZMANN * 300.15 * load * (1 + load / (2 * segment) + load / (5 * segment))
    assert vn_10k == pytest.approx(math.sqrt(density) * 1e9, rel=0.005)
