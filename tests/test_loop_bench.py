import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MODELS = CASES / "loop_ideal_models.spice"


def two_pole_margin():
    """Phase margin, unity-gain frequency and DC gain of the loop in loop_two_pole.spice."""
    load = 1 / (1 / 100e3 + 1 / 100e3 + 1 / 100e6)
    dc = 1e-3 * load * 1e-3 * 20e3
    first, second = 1 / (2 * math.pi * load * 32e-9), 1 / (2 * math.pi * 20e3 * 80e-12)
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - dc**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return margin, unity, 20 * math.log10(dc)


def run(tmp_path, capsys, netlist):
    code = loop.main(["--netlist", str(netlist), "--header", str(MODELS), "--dir", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    return code, out + err, figures


@pytest.mark.parametrize("case", ["loop_two_pole.spice", "loop_two_pole_hier.spice"])
def test_two_pole_margin(tmp_path, capsys, case):
    margin, unity, dc_db = two_pole_margin()
    code, out, figures = run(tmp_path, capsys, CASES / case)
    assert code == 0
    assert "Tian" in out
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["ugf_khz"] == pytest.approx(unity / 1e3, rel=0.02)
    assert figures["dc_gain_db"] == pytest.approx(dc_db, abs=0.1)


@pytest.mark.parametrize("change, reason", [
    (("gsecond vss vin vg vss 1m", "gsecond vss vin vg vss 0.1u"), "never crosses"),
    (("gsecond vss vin vg vss 1m", "gsecond vin vss vg vss 1m"), "not negative"),
    (("xamp vg vin", "xamp vx vin"), "no amplifier output device"),
    (("ebuffer vref vlevel vin vss 1", "xbad vref vss nosuchcell"), "ngspice failed"),
])
def test_broken_loop_fails(tmp_path, capsys, change, reason):
    netlist = tmp_path / "case.spice"
    text = (CASES / "loop_two_pole.spice").read_text()
    assert change[0] in text
    netlist.write_text(text.replace(*change))
    code, out, figures = run(tmp_path, capsys, netlist)
    assert code != 0
    assert "pm_deg" not in out
    assert reason in out


FLAT = """\
.subckt bandgap vdd vss vref
X0 vdd vb vg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
X1 tail va vg tail sky130_fd_pr__nfet_01v8_lvt w=20 l=1
X2 vg ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
C0 vg vdd 10p
.ends
"""

HIERARCHICAL = """\
.subckt half out in tail vdd
Xload out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
Xin out in tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=1
.ends
.subckt ota plus minus out vdd vss
xa out minus tail vdd half
xb mid plus tail vdd half
Xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
.ends
.subckt bandgap vdd vss vref
xamp va vb vg vdd vss ota
Xm1 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
Xstart vg ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_split_flat_either_order():
    netlist, ports, moved = loop.split_netlist(FLAT, "bandgap", "vg")
    assert ports == ["vdd", "vss", "vref"]
    assert sorted(moved) == ["X0", "X1"]
    top = loop.parse(netlist)[0]["bandgap_loop"]
    assert top.ports == ["vdd", "vss", "vref", "vg_amp", "vg"]
    assert "X0 vdd vb vg_amp vdd" in top.lines[0]
    assert "X1 tail va vg_amp tail" in top.lines[1]
    assert top.lines[2:] == ["X2 vg ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=1", "X3 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8",
                             "C0 vg vdd 10p"]


def test_split_hierarchical():
    netlist, _, moved = loop.split_netlist(HIERARCHICAL, "bandgap", "vg")
    assert sorted(moved) == ["xamp.xa.Xin", "xamp.xa.Xload"]
    cells = loop.parse(netlist)[0]
    assert cells["bandgap_loop"].lines[0] == "xamp va vb vg vdd vss vg_amp ota_out_split"
    assert cells["ota_out_split"].lines[:2] == ["xa out minus tail vdd out_amp half_out_split", "xb mid plus tail vdd half"]
    assert cells["half_out_split"].ports == ["out", "in", "tail", "vdd", "out_amp"]
    assert cells["bandgap"].lines == loop.parse(HIERARCHICAL)[0]["bandgap"].lines


def test_split_without_amplifier_fails():
    with pytest.raises(loop.BenchError):
        loop.split_netlist(FLAT.replace("vg vdd sky130_fd_pr__pfet", "vx vdd sky130_fd_pr__pfet").replace("va vg tail", "va vx tail"),
                           "bandgap", "vg")


@pytest.mark.parametrize("bias, passes", [(1.89, True), (1.91, False), (-0.09, True), (-0.11, False)])
def test_bias_inside_the_rails(bias, passes):
    if passes:
        loop.check_bias(bias, 1.8)
    else:
        with pytest.raises(loop.BenchError):
            loop.check_bias(bias, 1.8)
