import json
import math
import re

import pytest

from conftest import ROOT, run_ngspice

BOLTZMANN = 1.380649e-23
DECK = ROOT / "benches/noise.sp"

# kit body of one 2.85 um res_xhigh_po segment at tt (models_resistors.spice), without
# the card's tempco, which ngspice drops from the behavioural body
SHEET = 2000.0


def body(length, width=2.85):
    return SHEET * (length - 0.0592) / (width - 0.056)


def injector():
    lines = DECK.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".param xhigh_width"))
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
xbody a 0 body_noise rbody={{xhigh_body(unit_length)}}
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


def deck_strings():
    text = DECK.read_text()
    lengths = dict(re.findall(r"(\w+_length) = (\S+)", text))
    pattern = re.compile(r"^xbody_(\w+) (\S+) (\S+) body_noise "
                         r"rbody=\{(\d+)\*xhigh_body\(unit_length\)(\+xhigh_body\(trim_length\))?\}$",
                         re.MULTILINE)
    strings = {}
    for name, first, second, units, trim in pattern.findall(text):
        segments = [float(lengths["unit_length"])] * int(units)
        if trim:
            segments.append(float(lengths["trim_length"]))
        strings[name] = ({first, second}, sorted(segments))
    return strings


def test_injectors_follow_the_sizing():
    sizing = json.loads((ROOT / "design/bandgap_hand.json").read_text())["resistor"]
    assert f".param xhigh_width = {sizing['width']:g} " in DECK.read_text()

    def net(name):
        return {"vss": "0", "vref": "vref"}.get(name, f"xdut.{name}")

    expected = {}
    for name, string in sizing["strings"].items():
        segments = [sizing["unit_length"]] * string["units"] + [sizing["trim_length"]] * string["trim"]
        expected[name] = ({net(string["from"]), net(string["to"])}, sorted(segments))
    assert deck_strings() == expected


def test_injectors_follow_the_netlist():
    # each string of res_array is a chain, so its ends are the nets that occur once
    netlist = (ROOT / "cells/res_array.spice").read_text()
    segments = re.findall(r"^xr(\w+?)_\w+ (\S+) (\S+) vss sky130_fd_pr__res_xhigh_po_2p85 l=(\S+)$",
                          netlist, re.MULTILINE)
    strings = {}
    for name, first, second, length in segments:
        nets, lengths = strings.setdefault(f"r{name}", ([], []))
        nets += [first, second]
        lengths.append(float(length))

    def net(name):
        return {"vss": "0", "vref": "vref"}.get(name, f"xdut.{name}")

    found = {name: ({net(node) for node in nets if nets.count(node) == 1}, sorted(lengths))
             for name, (nets, lengths) in strings.items()}
    assert found == deck_strings()
