import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import HAND, ROOT, bench_deck, corner_header, ngspice, run_ngspice
from kaygap.core import Tables, load_design
from kaygap.design import Design
from kaygap.netlist import block_files, injector_text, res_text, write
from kaygap.predict import Predictor, corner_points, read_config
from kaygap.size import Sizer

BOLTZMANN = 1.380649e-23
DECK = ROOT / "benches/noise.sp"
CASES = ROOT / "tests" / "cases"

# kit body of one 2.85 um res_xhigh_po segment at tt (models_resistors.spice), without
# the card's tempco, which ngspice drops from the behavioural body
SHEET = 2000.0


def body(length, width=2.85):
    return SHEET * (length - 0.0592) / (width - 0.056)


def injector():
    lines = DECK.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".func xhigh_body"))
    end = lines.index(".ends body_noise")
    return "\n".join(lines[start:end + 1])


def values(log, name):
    return [float(value) for value in re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)]


def test_injector_restores_body_noise(tmp_path, library):
    # segment a carries the injector, segment b is bare; both carry 1 uA
    deck = f"""body noise injector on one segment
.lib {library} tt
{injector()}
ia 0 a dc 1u ac 1
xsegment_a a 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=28
xbody a 0 body_noise rbody={{xhigh_body(2.85, 28)}}
ib 0 b dc 1u ac 1
xsegment_b b 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=28
.control
op
print v(a) v(b) i(v.xbody.vsense)
noise v(a) ia lin 1 10k 10k
print noise1.onoise_spectrum
noise v(b) ib lin 1 10k 10k
print noise2.onoise_spectrum
option temp=125
op
print v(b)
noise v(a) ia lin 1 10k 10k
print noise3.onoise_spectrum
noise v(b) ib lin 1 10k 10k
print noise4.onoise_spectrum
.endc
.end
"""
    log = run_ngspice(tmp_path, deck)
    [va], [vb, vb_hot], [current] = values(log, "v(a)"), values(log, "v(b)"), values(log, "i(v.xbody.vsense)")
    spectra = [values(log, f"noise{index}.onoise_spectrum")[0] for index in range(1, 5)]

    # no DC current through the injector
    assert current == 0.0
    assert va == pytest.approx(vb, rel=1e-9, abs=0)

    # at 27 C the injected noise is 4kTR of the segment as ngspice solves it
    resistance = vb / 1e-6
    injected = spectra[0] ** 2 - spectra[1] ** 2
    assert injected / (4 * BOLTZMANN * 300.15 * resistance) == pytest.approx(1, rel=0.03)
    assert spectra[1] ** 2 < 0.05 * injected

    # The injected current follows the body as ngspice simulates it, flat over temperature, so
    # the noise bench stays in one view. The card's tc1 would put the body 22 % lower at 125 C.
    assert vb_hot == pytest.approx(vb, rel=2e-3)
    for spectrum_a, spectrum_b, kelvin, volts in [
            (spectra[0], spectra[1], 300.15, vb), (spectra[2], spectra[3], 398.15, vb_hot)]:
        current_density = (spectrum_a ** 2 - spectrum_b ** 2) / (volts / 1e-6) ** 2
        expected = 4 * BOLTZMANN * kelvin / body(28)
        assert current_density / expected == pytest.approx(1, rel=0.01)


def written_strings(text):
    """Each injector of a written body_noise.spice as (its two nets, its segment lengths)."""
    pattern = re.compile(r"^xbody_(\w+) (\S+) (\S+) body_noise rbody=\{(.+)\}$", re.MULTILINE)
    strings = {}
    for name, first, second, body in pattern.findall(text):
        segments = []
        for term in body.split("+"):
            count, width, length = re.fullmatch(r"(\d+)\*xhigh_body\(([\d.]+),([\d.]+)\)", term).groups()
            assert float(width) == 2.85
            segments += [float(length)] * int(count)
        strings[name] = ({first, second}, sorted(segments))
    assert len(strings) == len(re.findall(r"^x", text, re.MULTILINE))
    return strings


def bench_net(name):
    return {"vss": "0", "vref": "vref"}.get(name, f"xdut.{name}")


def sizing_strings(path):
    resistor = json.loads(Path(path).read_text())["resistor"]
    expected = {}
    for name, string in resistor["strings"].items():
        trim = {True: [resistor["trim_length"]], False: []}.get(string["trim"], [string["trim"]])
        segments = [resistor["unit_length"]] * string["units"] + trim
        expected[name] = ({bench_net(string["from"]), bench_net(string["to"])}, sorted(segments))
    return expected


def netlist_strings(path):
    # each string of res_array is a chain, so its ends are the nets that occur once
    segments = re.findall(r"^xr(\w+?)_\w+ (\S+) (\S+) vss sky130_fd_pr__res_xhigh_po_2p85 l=(\S+)$",
                          res_text(path), re.MULTILINE)
    strings = {}
    for name, first, second, length in segments:
        nets, lengths = strings.setdefault(f"r{name}", ([], []))
        nets += [first, second]
        lengths.append(float(length))
    return {name: ({bench_net(node) for node in nets if nets.count(node) == 1}, sorted(lengths))
            for name, (nets, lengths) in strings.items()}


@pytest.fixture(scope="module")
def moved(tables, tmp_path_factory):
    """The sizing of tests/cases/design_iq_1ua.toml, whose strings all differ from the hand sizing's."""
    corners, _ = read_config(ROOT / "signoff" / "bandgap.toml", ROOT)
    sizer = Sizer(Design(CASES / "design_iq_1ua.toml"), Tables(tables), corner_points(corners))
    sizing, _ = sizer.size(24)
    path = tmp_path_factory.mktemp("moved") / "bandgap.json"
    path.write_text(json.dumps(sizing))
    return path


def test_injectors_follow_the_hand_sizing():
    assert written_strings(injector_text(HAND)) == sizing_strings(HAND) == netlist_strings(HAND)


def test_injectors_follow_a_moved_sizing(moved):
    strings = sizing_strings(moved)
    assert written_strings(injector_text(moved)) == strings == netlist_strings(moved)
    hand = sizing_strings(HAND)
    assert all(strings[name] != hand[name] for name in hand)


def test_no_bench_deck_holds_a_device_of_its_own():
    # sizes reach a bench only through the block and the files that kaygap netlist writes beside it
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        for line in deck.read_text().splitlines():
            if line[:1].lower() == "x":
                assert line.split()[-1] == "bandgap", f"{deck.name}: {line}"


def moved_noise(folder, sizing, source=None):
    """vn_10k of the noise bench at tt, 27 C on the block written from the sizing, its injectors too."""
    cells = write(sizing, folder / "cells" / "bandgap.spice").parent
    netlist = "".join((cells / name).read_text() for name in block_files(sizing))
    deck = bench_deck(folder, "noise", corner_header("tt"), netlist, sizing=sizing, source=source)
    code, log = ngspice(folder, deck)
    assert code == 0, log
    result = subprocess.run([sys.executable, "benches/noise.py"], cwd=ROOT, capture_output=True, text=True,
                            timeout=30, env=dict(os.environ, SIGNOFF_DIR=str(folder), KAYGAP_SIZING=str(sizing)))
    assert result.returncode == 0, result.stderr
    return float(re.fullmatch(r"vn_10k = (\S+)\n", result.stdout).group(1))


@pytest.fixture(scope="module")
def moved_prediction(moved, tables):
    return Predictor(load_design(moved), Tables(tables)).small_signal("tt", "typical", 1.8, 27.0)[0]["noise"]


def test_noise_bench_of_a_moved_sizing_against_the_prediction(moved, moved_prediction, tmp_path):
    # injectors copied from the hand sizing put this bench 8 % above the prediction
    assert moved_noise(tmp_path, moved) == pytest.approx(moved_prediction, rel=0.005)


def test_hand_injectors_miss_a_moved_sizing(moved, moved_prediction, tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(DECK, copy / "benches" / "noise.sp")
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/hand_injectors.patch")], cwd=copy,
                             capture_output=True, text=True, timeout=30)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    simulated = moved_noise(tmp_path, moved, source=copy / "benches" / "noise.sp")
    assert abs(simulated / moved_prediction - 1) > 0.005
