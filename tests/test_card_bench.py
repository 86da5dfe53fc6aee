import math
import re
import sys
from pathlib import Path

import pytest

from conftest import ROOT, SPICEINIT, run_ngspice

sys.path.insert(0, str(ROOT / "benches"))
import card  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23

# kit resistance of one res_xhigh_po segment with the card's tempco (models_resistors.spice)
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5


def card_segment(width, length, celsius, sheet=2000.0, head=1.0):
    weff = width - 0.056
    crowding = 0.0672 * max(0.69 - width, 0)
    rbody = sheet * (length - 0.0592) / (weff - crowding)
    rhead = 188.2 / (weff - crowding + 1.41) * head
    delta = celsius - 25.0
    body_tc1 = -1.47e-3 - 5e-7 * sheet
    return (2 * rhead * (1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)
            + rbody * (1 + body_tc1 * delta + 2.7e-6 * delta ** 2))


def card_lines(text):
    netlist, count = card.card_netlist(text)
    return netlist.split(card.CARD_SUBCIRCUIT)[0].splitlines(), count


# rewrite

def test_rewrite_of_every_form():
    lines, count = card_lines((CASES / "card_forms.spice").read_text())
    assert count == 5
    cell = card.CARD_CELL
    for expected in [f"xr1 a n1 vss {cell} w=0.35 l=10",
                     f"xr2 n1 n2 vss {cell} w=2.85 l=28 mult=2",
                     f"XR3 n2 n3 vss {cell} w=5.73 l=40",
                     f"xr4 n3 b vss {cell} w=1.41 l=12.5",
                     f"xr6 a vss vss {cell} w=1.41 l=7"]:
        assert expected in lines

    # other devices and the hierarchy stay as they were
    for kept in ["xr5 b c vss sky130_fd_pr__res_high_po_2p85 l=28", "rplain c d 10k",
                 "xm1 d a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1", "xs a a a a vss strings",
                 ".subckt strings a b c d vss", ".ends strings"]:
        assert kept in lines
    assert ".end" not in lines


def test_no_body_is_left():
    lines, _ = card_lines((CASES / "card_forms.spice").read_text())
    assert not [line for line in lines if card.XHIGH.search(line)]
    instances = [line.split() for line in lines if line.lower().startswith("x")]
    assert sum(words[4] == card.CARD_CELL for words in instances if len(words) > 4) == 5


@pytest.mark.parametrize("line, reason", [
    ("xr1 a n1 vss sky130_fd_pr__res_xhigh_po_1p00 l=10", "left after the rewrite"),
    ("r1 a n1 sky130_fd_pr__res_xhigh_po l=10", "left after the rewrite"),
    ("xr1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 m=2", "cannot rewrite m="),
    ("xr1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10", "cannot rewrite w="),
    ("xr1 a n1 sky130_fd_pr__res_xhigh_po_0p35 l=10", "three nodes"),
    ("xr1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35", "has no l="),
    ("xr1 a n1 vss sky130_fd_pr__res_xhigh_po l=10", "has no w="),
    ("xr1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 params:", "cannot read the parameter"),
])
def test_unknown_form_fails(line, reason):
    text = (CASES / "card_forms.spice").read_text()
    original = "xr1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10"
    assert original in text
    with pytest.raises(card.BenchError, match=reason):
        card.card_netlist(text.replace(original, line))


def test_own_copy_of_the_kit_cell_fails():
    text = (CASES / "card_forms.spice").read_text()
    copy = ".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1\nrbody r0 r1 1k\n.ends\n"
    with pytest.raises(card.BenchError, match="left after the rewrite"):
        card.card_netlist(copy + text)


def test_netlist_without_res_xhigh_po_fails():
    with pytest.raises(card.BenchError, match="no res_xhigh_po instance"):
        card.card_netlist(".subckt bandgap vdd vss vref\nrtop vdd vref 1k\nrbottom vref vss 1k\n.ends\n")


# one segment in both views

@pytest.mark.parametrize("section, sheet, head", [("tt", 2000.0, 1.0), ("hh", 2300.0, 1.125)])
def test_segment_follows_the_card(tmp_path, library, section, sheet, head):
    segments = [(2.85, 28), (0.35, 10), (5.73, 40)]
    kit = "".join(f"xkit{index} kit{index} 0 0 sky130_fd_pr__res_xhigh_po_{f'{width:.2f}'.replace('.', 'p')} l={length}\n"
                  for index, (width, length) in enumerate(segments))
    netlist, count = card.card_netlist(kit.replace("xkit", "xcard").replace(" kit", " card"))
    assert count == len(segments)
    sources = "".join(f"i{view}{index} 0 {view}{index} dc 1u\n"
                      for view in ("kit", "card") for index in range(len(segments)))
    probes = " ".join(f"v({view}{index})" for view in ("kit", "card") for index in range(len(segments)))
    deck = f"""res_xhigh_po segments, kit and card view
.lib {library} {section}
{netlist}
{kit}{sources}.control
foreach celsius -40 25 27 125
  option temp=$celsius
  op
  print {probes}
end
.endc
.end
"""
    log = run_ngspice(tmp_path, deck)

    def resistances(view, index):
        volts = re.findall(rf"^v\({view}{index}\) = (\S+)$", log, re.MULTILINE)
        assert len(volts) == 4, log
        return dict(zip([-40, 25, 27, 125], (float(value) / 1e-6 for value in volts)))

    for index, (width, length) in enumerate(segments):
        kit_view, card_view = resistances("kit", index), resistances("card", index)

        # the two views agree at the card's tnom of 25 C, and the kit's body is flat
        assert card_view[25] == pytest.approx(kit_view[25], rel=1e-3)
        assert kit_view[125] == pytest.approx(kit_view[25], rel=2e-3)
        for celsius in (-40, 27, 125):
            expected = card_segment(width, length, celsius, sheet, head)
            assert card_view[celsius] == pytest.approx(expected, rel=5e-3)


# the whole bench on a divider

def header(folder, library, celsius):
    path = folder / "header.spice"
    path.write_text(f".lib {library} tt\n.temp {celsius}\n.param vdd=1.8\n")
    return path


def run_bench(folder, library, monkeypatch, capsys, parts, celsius=27, netlist=CASES / "card_divider.spice",
              header_path=None):
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(SPICEINIT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    header_path = header_path or header(folder, library, celsius)
    code = card.main([*parts, "--netlist", str(netlist), "--header", str(header_path),
                      "--dir", str(folder / "run"), "--vdd", "1.8"])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    return code, out + err, figures


def divider(celsius):
    """(top, bottom) of card_divider.spice in the card view."""
    return 55.78e3 + card_segment(2.85, 14, celsius), 24.15e3


def test_divider_tempco(tmp_path, library, monkeypatch, capsys):
    code, out, figures = run_bench(tmp_path, library, monkeypatch, capsys, ["temp"])
    assert code == 0, out
    vref = [1.8 * bottom / (top + bottom) for top, bottom in map(divider, range(-40, 130, 5))]
    expected = (max(vref) - min(vref)) / (sum(vref) / len(vref)) / 165 * 1e6

    # the card body falls with temperature in the top resistor, so vref rises
    swing = (vref[-1] - vref[0]) * 1e3
    assert swing > 0
    assert figures == {"tc_ppm": pytest.approx(expected, rel=5e-3), "vref_swing": pytest.approx(swing, rel=5e-3)}


def test_divider_current_and_noise(tmp_path, library, monkeypatch, capsys):
    code, out, figures = run_bench(tmp_path, library, monkeypatch, capsys, ["supply", "noise"], celsius=125)
    assert code == 0, out
    top, bottom = divider(125)
    assert figures["idd"] == pytest.approx(1.8 / (top + bottom) * 1e6, rel=1e-3)

    # every resistor, the plain body too, is a thermal noise source
    parallel = top * bottom / (top + bottom)
    assert figures["vn_10k"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 398.15 * parallel) * 1e9, rel=2e-3)
    assert "xbody_" not in (tmp_path / "run/noise/noise.sp").read_text()


# failures

def test_missing_netlist_fails(tmp_path, library, monkeypatch, capsys):
    code, out, figures = run_bench(tmp_path, library, monkeypatch, capsys, ["supply"], netlist=tmp_path / "none.spice")
    assert code != 0
    assert figures == {}
    assert "card bench failed" in out


@pytest.mark.parametrize("garble, reason", [
    (lambda text: text.replace("l=14", "l"), "left after the rewrite"),
    (lambda text: text[:text.index("rbottom")], "has no .ends"),
    (lambda text: text.encode("utf-16"), "decode"),
])
def test_garbled_netlist_fails(tmp_path, library, monkeypatch, capsys, garble, reason):
    netlist = tmp_path / "garbled.spice"
    garbled = garble((CASES / "card_divider.spice").read_text())
    netlist.write_bytes(garbled if isinstance(garbled, bytes) else garbled.encode())
    code, out, figures = run_bench(tmp_path, library, monkeypatch, capsys, ["supply"], netlist=netlist)
    assert code != 0
    assert figures == {}
    assert reason in out


def test_missing_header_fails(tmp_path, library, monkeypatch, capsys):
    code, out, figures = run_bench(tmp_path, library, monkeypatch, capsys, ["supply"],
                                   header_path=tmp_path / "none.spice")
    assert code != 0
    assert figures == {}


def test_ngspice_failure_fails(tmp_path, library, monkeypatch, capsys):
    netlist = tmp_path / "broken.spice"
    text = (CASES / "card_divider.spice").read_text()
    netlist.write_text(text.replace("rva va vss 1k", "xva va vss nosuchcell"))
    code, out, figures = run_bench(tmp_path, library, monkeypatch, capsys, ["supply", "noise"], netlist=netlist)
    assert code != 0
    assert figures == {}
    assert "ngspice failed" in out


def test_refused_point_fails(tmp_path, library, monkeypatch, capsys):
    # vref at 0.24 V, half the designed value, which operating.py refuses
    netlist = tmp_path / "off.spice"
    netlist.write_text((CASES / "card_divider.spice").read_text().replace("rbottom vref vss 24.15k",
                                                                          "rbottom vref vss 10k"))
    code, out, figures = run_bench(tmp_path, library, monkeypatch, capsys, ["supply"], netlist=netlist)
    assert code != 0
    assert figures == {}
    assert "refused" in out


def test_injector_left_in_the_deck_fails():
    with pytest.raises(card.BenchError, match="body_noise"):
        card.deck_body("noise.sp", None, {"bandgap"})


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert card.main(["temp"]) == 2


def test_garbled_supply_fails(tmp_path, capsys):
    code = card.main(["supply", "--netlist", str(CASES / "card_divider.spice"), "--header", str(tmp_path / "header.spice"),
                      "--dir", str(tmp_path / "run"), "--vdd", "1.8V"])
    assert code == 1
    assert "not a number" in capsys.readouterr().err
