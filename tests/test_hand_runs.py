import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "design" / "runs" / "hand.py"

spec = importlib.util.spec_from_file_location("hand", DRIVER)
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)


def instance_lines(netlist):
    return [line for line in netlist.splitlines() if line.startswith("x")]


def test_box_tempco_of_a_straight_line():
    temperatures = range(-40, 130, 5)
    values = [0.5 * (1 + 20e-6 * (t - 27)) for t in temperatures]
    assert hand.box_tempco(values) == pytest.approx(20.0 / (1 + 20e-6 * 15.5), rel=1e-9)


def test_box_tempco_of_a_flat_curve_is_zero():
    assert hand.box_tempco([0.478] * 34) == 0.0


def test_box_tempco_uses_the_extremes_not_the_ends():
    bowed = [0.477, 0.478, 0.477]
    assert hand.box_tempco(bowed) == pytest.approx(0.001 / (1.432 / 3) / 165 * 1e6)


def test_records_are_read_from_a_log():
    log = "\n".join([
        "Note: Starting dynamic gmin stepping",
        "hand core trim=26.5 temp=-40 vtop=0.66601 r4=140593",
        '"hand op vref=0.477963 idd=2.05552E-05"',
        "handle=3",
    ])
    records = hand.parse_records(log)
    assert records == [
        {"kind": "core", "trim": 26.5, "temp": -40.0, "vtop": 0.66601, "r4": 140593.0},
        {"kind": "op", "vref": 0.477963, "idd": 2.05552e-05},
    ]


def test_an_empty_value_is_an_error():
    with pytest.raises(ValueError, match="vsg="):
        hand.parse_records("hand device temp=27 vsg= gmid_p=5.7")


def test_records_merge_on_their_keys():
    records = hand.parse_records("hand core_room trim=22 va=0.7\nhand core_room trim=22 iq1=2e-6\n"
                                 "hand core_room trim=24 va=0.69")
    merged = hand.merge_records(records, "trim")
    assert merged == [
        {"kind": "core_room", "trim": 22.0, "va": 0.7, "iq1": 2e-6},
        {"kind": "core_room", "trim": 24.0, "va": 0.69},
    ]


def test_trim_copy_changes_the_two_trim_segments_only():
    original = (ROOT / "cells" / "res_array.spice").read_text()
    trimmed = hand.replace_trim(original)
    changed = [(a, b) for a, b in zip(original.splitlines(), trimmed.splitlines()) if a != b]
    assert [a.split()[0] for a, _ in changed] == ["xr2a_trim", "xr2b_trim"]
    assert all(b.endswith(" l={trim}") for _, b in changed)
    assert len(original.splitlines()) == len(trimmed.splitlines())


def test_card_copy_swaps_every_segment_and_keeps_the_nets():
    original = (ROOT / "cells" / "res_array.spice").read_text()
    card = hand.replace_device(original, "sky130_fd_pr__res_xhigh_po_2p85", "res_xhigh_po_2p85_card")
    assert "sky130_fd_pr__res_xhigh_po_2p85" not in card
    pairs = list(zip(instance_lines(original), instance_lines(card)))
    assert len(pairs) == original.count("sky130_fd_pr__res_xhigh_po_2p85")
    for a, b in pairs:
        assert a.split()[:4] == b.split()[:4] and a.split()[5:] == b.split()[5:]
        assert b.split()[4] == "res_xhigh_po_2p85_card"


def test_design_trim_is_read_from_the_sizing_file(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text('{"resistor": {"trim_length": 21.25}}')
    assert hand.design_trim(sizing) == 21.25


def test_committed_cell_has_the_design_trim():
    netlist = (ROOT / "cells" / "res_array.spice").read_text()
    assert hand.committed_trim(netlist) == hand.design_trim()


def test_trim_segments_of_two_lengths_are_refused():
    netlist = (ROOT / "cells" / "res_array.spice").read_text()
    uneven = re.sub(r"^(xr2b_trim\s.*\sl=)\S+", r"\g<1>30", netlist, flags=re.M)
    with pytest.raises(RuntimeError, match="trim segments"):
        hand.committed_trim(uneven)


def test_deck_trim_follows_the_sizing():
    deck = ".param trim=26.5 celsius=27\n.control\nforeach length 22 26.5 28\n  alterparam trim=$length\nend\n"
    moved = hand.set_trim(deck, 19.5)
    assert ".param trim=19.5 celsius=27" in moved
    assert "foreach length 19.5 22 26.5 28\n" in moved
    assert "alterparam trim=$length" in moved
    assert hand.set_trim(deck, 26.5) == deck


def test_rendered_decks_run_the_design_trim():
    trim = hand.design_trim()
    for run in hand.plan():
        text = hand.render(run)
        for value in re.findall(r"^\.param\s+trim=(\S+)", text, re.M):
            assert float(value) == trim, run.name
        for sweep in re.findall(r"^\s*foreach\s+length\s+(.+)$", text, re.M):
            assert trim in [float(word) for word in sweep.split()], run.name


def test_trim_ratio_is_linear_in_length():
    unit, segment = 20090.0, 14000.0
    assert hand.trim_ratio(19.5, unit, segment, 19.5) == pytest.approx((12 * unit + segment) / (2 * unit))
    assert hand.trim_ratio(28.0, unit, segment, 19.5) == pytest.approx(13 / 2)
    step = hand.trim_ratio(23.0, unit, segment, 19.5) - hand.trim_ratio(22.0, unit, segment, 19.5)
    assert step == pytest.approx((unit - segment) / 8.5 / (2 * unit))


def test_offset_copy_moves_only_the_pair_gates_at_node_a():
    original = (ROOT / "cells" / "bandgap.spice").read_text()
    split = hand.split_net(original, ["xmia_"], 2, "va", "vin")
    assert re.search(r"^\.subckt bandgap vdd vss vref va vin$", split, re.M)
    changed = [(a, b) for a, b in zip(instance_lines(original), instance_lines(split)) if a != b]
    assert len(changed) == 6
    assert all(a.split()[0].startswith("xmia_") and b.split()[2] == "vin" for a, b in changed)


def test_loop_copy_moves_the_amplifier_output_drains():
    original = (ROOT / "cells" / "bandgap.spice").read_text()
    split = hand.split_net(original, ["xmia_", "xmlb_"], 1, "vg", "vgx")
    output = [line.split()[0] for line in instance_lines(split) if line.split()[1] == "vgx"]
    assert len(output) == 9 and all(name.startswith(("xmia_", "xmlb_")) for name in output)
    gates = [line.split()[0] for line in instance_lines(split) if line.split()[2] == "vg"]
    assert len(gates) == 28 + 6


def test_split_refuses_a_terminal_on_another_net():
    original = (ROOT / "cells" / "bandgap.spice").read_text()
    with pytest.raises(AssertionError):
        hand.split_net(original, ["xmia_"], 1, "va", "vin")


def test_rendered_decks_load_the_kit_and_committed_cells():
    for run in hand.plan():
        text = hand.render(run)
        lib = re.findall(r"^\.lib\s+(\S+)\s+(\S+)", text, re.M)
        assert lib and lib[0][0] == "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", run.name
        if run.corner:
            assert lib[0][1] == run.corner
        for path in re.findall(r"^\.include\s+(\S+)", text, re.M):
            assert Path(path).is_file() or path in run.files, (run.name, path)


def test_every_closed_loop_deck_steps_sources_only():
    closed = 0
    for run in hand.plan():
        text = (hand.RUNS / run.deck).read_text()
        includes = re.findall(r"^\.include\s+(\S+)", text, re.M)
        if any(Path(path).name.startswith("bandgap") for path in includes):
            closed += 1
            assert re.search(r"^\.option noopiter gminsteps=0$", text, re.M), run.deck
    assert closed == 6


def test_false_operating_points_are_refused():
    with pytest.raises(RuntimeError, match="false|outside"):
        hand.check_vref("deck", [0.478, 0.03, 0.478])
    hand.check_vref("deck", [0.4766, 0.4780])
