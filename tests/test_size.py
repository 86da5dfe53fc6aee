import json
import re
import subprocess
import sys

import pytest

from conftest import ROOT, block_operating_point
from kaygap.core import Tables
from kaygap.kit import KitError
from kaygap.netlist import pnp_text
from kaygap.predict import corner_points, read_config
from kaygap.design import Design, DesignError
from kaygap.size import (HEADROOM_FIGURES, RATIO_TOLERANCE, TIE, SizeError, Sizer, candidate as size_candidate, least,
                         margins, misses, pick, size)

DESIGN = ROOT / "design" / "bandgap.toml"
HAND = ROOT / "design" / "bandgap_hand.json"


def hand():
    return json.loads(HAND.read_text())


def ratio_of(sizing, tables):
    """R2/R3 of a sizing at tt, 27 C, from the segment resistances of the table."""
    resistor = sizing["resistor"]
    table = Tables(tables).resistor

    def string(name):
        entry = resistor["strings"][name]
        value = entry["units"] * table.resistance(resistor["width"], resistor["unit_length"], 27.0)
        if entry["trim"] is not False:
            trim = resistor["trim_length"] if entry["trim"] is True else entry["trim"]
            value += table.resistance(resistor["width"], trim, 27.0)
        return value
    return string("r2a") / string("r3"), string("r3")


@pytest.fixture(scope="module")
def sized(tables):
    """The sizing and the candidates that kaygap size wrote from design/bandgap.toml, which make test builds
    before the tests."""
    folder = ROOT / "build" / "sizing"
    if not (folder / "candidates.json").is_file() or not (folder / "bandgap.json").is_file():
        pytest.fail(f"no sizing in {folder}; run make size")
    record = json.loads((folder / "candidates.json").read_text())
    assert record["design"] == "design/bandgap.toml"
    return json.loads((folder / "bandgap.json").read_text()), record


def by_ratio(record, ratio):
    return next(entry for entry in record["candidates"] if entry["ratio"] == ratio)


def variant(tmp_path, change):
    """A copy of the design file with one line changed."""
    text = DESIGN.read_text()
    old, new = change
    assert old in text
    path = tmp_path / "bandgap.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# the hand design against its candidate N = 24

def test_keeps_n_48_with_every_string_even(sized):
    sizing, record = sized
    assert record["kept"] == sizing["pnp"]["ratio"] == 48
    assert all(entry["units"] % 2 == 0 for entry in sizing["resistor"]["strings"].values())


def test_n_24_keeps_the_hand_counts_and_r2_and_trims_r3_to_the_target_current(sized, tables):
    _, record = sized
    sizing = by_ratio(record, 24)["sizing"]
    expected = hand()
    assert {name: group["count"] for name, group in sizing["mos"].items()} == \
        {name: group["count"] for name, group in expected["mos"].items()}
    strings, hand_strings = sizing["resistor"]["strings"], expected["resistor"]["strings"]
    assert strings["r2a"]["units"] == strings["r2b"]["units"] == hand_strings["r2a"]["units"] == 12
    # the hand's R3 of two whole units sets 2.07 uA; one unit and a trim of about a unit sets 2.0 uA
    ratio, r3 = ratio_of(sizing, tables)
    hand_ratio, hand_r3 = ratio_of(expected, tables)
    assert r3 / hand_r3 == pytest.approx(2.07 / 2.0, abs=0.01)
    assert ratio == pytest.approx(hand_ratio, rel=0.01)
    assert sizing["targets"]["pnp_current"]["reached"][0] == pytest.approx(2.0e-6, rel=0.005)
    assert set(sizing) == set(expected) | {"targets"}


def test_n_24_draws_the_hand_pnp_cell(sized, tmp_path):
    _, record = sized
    path = tmp_path / "bandgap.json"
    path.write_text(json.dumps(by_ratio(record, 24)["sizing"]))
    assert pnp_text(path) == (ROOT / "cells" / "pnp_array.spice").read_text()


@pytest.mark.parametrize("ratio", [24, 48])
def test_trim_leaves_both_views_the_same_margin(sized, ratio):
    _, record = sized
    notes = by_ratio(record, ratio)["notes"]
    worst = notes["worst_tempco"]
    # half a micrometre of trim moves each view by about 2 ppm/C, in opposite directions
    assert abs(worst["simulated"] - worst["card"]) < 2.0
    assert abs(notes["ratio"] / notes["ratio_target"] - 1) <= RATIO_TOLERANCE
    # the trim lies between the optima of the ideal core in the two views
    ideal = notes["zero_tc_ideal"]
    assert ideal["card"] < notes["ratio"] < ideal["simulated"]


def test_every_candidate_is_recorded_with_its_reason(sized):
    _, record = sized
    assert [entry["ratio"] for entry in record["candidates"]] == [8, 24, 48]
    small = record["candidates"][0]
    # with R3 of one unit, the start-up drawn for the block does not release at N = 8
    assert "startup_release" in small["misses"]
    assert not record["candidates"][1]["misses"]
    # with R3 trimmed to the target current, N = 48 draws every string even and meets every row
    assert not record["candidates"][2]["misses"]
    assert record["reason"].startswith("kept N = 48")
    for entry in record["candidates"]:
        for name in ("vref", "pnp_current"):
            assert abs(entry["targets"][name]["error"]) <= entry["targets"][name]["tolerance"]
        assert set(entry["rows"]) >= {"tempco", "tempco_card", "noise", "noise_card", "spread", "psrr",
                                      "phase_margin", "line", "supply_current", "supply_current_card"}


def test_kept_sizing_pairs_its_box_tempcos_with_signed_swings(sized):
    _, record = sized
    kept = next(entry for entry in record["candidates"] if entry["ratio"] == record["kept"])
    # the simulated view falls from -40 to 125 C and the card view rises, at every corner
    assert len(kept["swings"]["simulated"]) == len(kept["swings"]["card"]) == 7
    assert all(value < 0 for value in kept["swings"]["simulated"].values())
    assert all(value > 0 for value in kept["swings"]["card"].values())


# picking a candidate

def candidate(ratio, least, missed=()):
    return {"ratio": ratio, "least": least, "misses": list(missed)}


def test_pick_takes_the_greater_least_margin_in_either_order():
    small, large = candidate(24, 0.12), candidate(48, 0.12 + 3 * TIE)
    assert pick([small, large])["ratio"] == 48
    assert pick([large, small])["ratio"] == 48
    small, large = candidate(24, 0.12 + 3 * TIE), candidate(48, 0.12)
    assert pick([small, large])["ratio"] == 24
    assert pick([large, small])["ratio"] == 24


def test_pick_keeps_the_smaller_ratio_within_the_tie():
    small, large = candidate(24, 0.120), candidate(48, 0.120 + TIE / 2)
    assert pick([small, large])["ratio"] == 24
    assert pick([large, small])["ratio"] == 24


def test_pick_passes_over_a_candidate_that_misses():
    best, meeting = candidate(8, 0.5, ["noise"]), candidate(24, 0.11)
    assert pick([best, meeting])["ratio"] == 24
    assert pick([meeting, best])["ratio"] == 24


def test_pick_names_every_miss_when_none_meets():
    with pytest.raises(SizeError) as error:
        pick([candidate(8, -0.2, ["noise", "spread"]), candidate(24, 0.05, ["psrr"])])
    assert "N = 8 misses noise, spread" in str(error.value)
    assert "N = 24 misses psrr" in str(error.value)


def test_margin_just_below_the_design_margin_misses():
    rows = {"noise": 0.0999, "tempco": 0.5}
    assert misses(rows, {"headroom": 0.2}, 0.1) == ["noise"]
    rows["noise"] = 0.1001
    assert misses(rows, {"headroom": 0.2}, 0.1) == []
    assert misses(rows, {"headroom": -0.001}, 0.1) == ["headroom"]


def test_least_margin_row_in_either_order():
    assert least({"noise": 0.13, "spread": 0.18}) == "noise"
    assert least({"spread": 0.18, "noise": 0.13}) == "noise"
    assert least({"spread": -0.5, "noise": 0.13}) == "spread"
    with pytest.raises(SizeError, match="no row"):
        least({})


def budget_result(supply, margin, headroom):
    """A result of kaygap predict with two corners, reduced to the figures that the budgets read."""
    figures = {"supply_current": {"a": {"27": supply[0]}, "b": {"27": supply[1]}},
               "supply_current_card": {"a": {"27": 10.0}, "b": {"27": 10.0}},
               "phase_margin": {"a": {"27": margin[0]}, "b": {"27": margin[1]}}}
    for figure in HEADROOM_FIGURES:
        figures[figure] = {"a": {"27": headroom[0]}, "b": {"27": headroom[1]}}
    verdicts = {"noise": {"limit": 300.0, "value": 270.0, "bound": "max"},
                "psrr": {"limit": 40.0, "value": 60.0, "bound": "min"},
                "tail_headroom": {"limit": 0.0, "value": 0.2, "bound": "min"}}
    return {"figures": figures, "verdicts": verdicts}


@pytest.mark.parametrize("order", [0, 1])
def test_budgets_take_the_worst_corner_in_either_order(order):
    design = Design(DESIGN)
    pairs = [(20.0, 36.0), (70.0, 50.0), (0.3, 0.04), {"a": {"27": 1e-5}, "b": {"27": 0.02}}]
    if order:
        pairs = [pair[::-1] for pair in pairs[:3]] + [{"a": pairs[3]["b"], "b": pairs[3]["a"]}]
    rows, budgets = margins(budget_result(*pairs[:3]), design, pairs[3])
    # rows: 10 % below the noise limit, 50 % above the psrr limit; the headroom verdict is not a row
    assert rows == {"noise": pytest.approx(0.1), "psrr": pytest.approx(0.5)}
    assert budgets["supply_current_target"] == pytest.approx((35.0 - 36.0) / 35.0)
    assert budgets["phase_margin_target"] == pytest.approx((50.0 - 55.0) / 55.0)
    assert budgets["headroom"] == pytest.approx((0.04 - 0.05) / 0.05)
    assert budgets["startup_release"] == pytest.approx((0.01 - 0.02) / 0.01)
    assert misses(rows, budgets, 0.1) == ["headroom", "phase_margin_target", "startup_release",
                                          "supply_current_target"]


def test_two_odd_strings_cannot_be_laid_out():
    sizing = hand()
    assert misses({}, {}, 0.1, sizing) == []
    sizing["resistor"]["strings"]["r3"]["units"] = 3
    assert misses({}, {}, 0.1, sizing) == ["res_array_layout"]


# targets that no ratio meets

def test_supply_budget_of_5_ua_names_the_figure(tables, tmp_path):
    path = variant(tmp_path, ("supply_current = 35.0", "supply_current = 5.0"))
    with pytest.raises(SizeError) as error:
        size(path, tables, tmp_path / "bandgap.json", jobs=1, report=lambda line: None, root=ROOT)
    message = str(error.value)
    for ratio in (8, 24, 48):
        assert f"N = {ratio} misses supply_current_target: draws" in message
        # the first sizing, which the miss stopped, is written for a simulation of its own
        assert json.loads((tmp_path / f"bandgap_n{ratio}.json").read_text())["pnp"]["ratio"] == ratio
    assert not (tmp_path / "bandgap.json").exists()
    assert json.loads((tmp_path / "candidates.json").read_text())["kept"] is None


def test_compensation_that_cannot_reach_the_target_names_the_figure(tables, tmp_path):
    path = variant(tmp_path, ("phase_margin = 55.0", "phase_margin = 89.0"))
    design = Design(path)
    corners, _ = read_config(ROOT / "signoff" / "bandgap.toml", ROOT)
    sizer = Sizer(design, Tables(tables), corner_points(corners)[:1])
    sizing = hand()
    sizer.design.data["compensation"]["most"] = 2
    with pytest.raises(SizeError, match="phase_margin_target: 2 compensation units leave less than 89 deg"):
        sizer.compensation(sizing)


# candidates that an error stops

def test_candidate_missing_from_the_pnp_table_is_a_miss(tables):
    entry = size_candidate(DESIGN, tables, "signoff/bandgap.toml", 80, root=ROOT)
    assert entry["misses"] == ["sizing"]
    assert entry["problem"] == f"N = 80 misses sizing: {tables}/pnp.npz has no configuration of 80 units, " \
                               f"only 1, 8, 24, 48"
    assert "sizing" not in entry and entry["least"] is None


def test_a_failed_candidate_leaves_the_others_sized(sized, tables, tmp_path):
    path = variant(tmp_path, ("candidates = [8, 24, 48]\n", "candidates = [24, 80]\n"))
    path.write_text(path.read_text().replace("ratio = 8\n", "ratio = 24\n", 1))
    lines = []
    record = size(path, tables, tmp_path / "bandgap.json", jobs=1, report=lines.append, root=ROOT)
    assert record["kept"] == 24
    assert [entry["misses"] for entry in record["candidates"]] == [[], ["sizing"]]
    assert any(line.startswith("N = 80 misses sizing: ") for line in lines)
    written = json.loads((tmp_path / "bandgap.json").read_text())
    _, full = sized
    kept = by_ratio(full, 24)["sizing"]
    assert {key: value for key, value in written.items() if key != "source"} == \
        {key: value for key, value in kept.items() if key != "source"}
    assert json.loads((tmp_path / "bandgap_n24.json").read_text())["resistor"] == kept["resistor"]
    assert not (tmp_path / "bandgap_n80.json").exists()


def test_command_names_every_candidate_when_all_fail(tables, tmp_path):
    path = variant(tmp_path, ("candidates = [8, 24, 48]\n", "candidates = [80, 120]\n"))
    path.write_text(path.read_text().replace("ratio = 8\n", "ratio = 80\n", 1))
    (tmp_path / "bandgap.json").write_text("{}")
    result = kaygap(str(path), "--out", str(tmp_path / "bandgap.json"))
    assert result.returncode == 1
    assert result.stderr.startswith("kaygap: no candidate meets every row and budget: N = 80 misses sizing: ")
    assert "; N = 120 misses sizing: " in result.stderr
    # a sizing left from an earlier run is removed, so the flow cannot build from it
    assert not (tmp_path / "bandgap.json").exists()
    record = json.loads((tmp_path / "candidates.json").read_text())
    assert record["kept"] is None and [entry["ratio"] for entry in record["candidates"]] == [80, 120]


# the design file

@pytest.mark.parametrize("change, message", [
    (("ratio = 8\n", ""), "no key pnp.ratio"),
    (("candidates = [8, 24, 48]", "candidates = [8, 10, 24]"), "pnp.candidates[1] must fill a square array"),
    (("candidates = [8, 24, 48]", "candidates = [8, 24, 35]"), "pnp.candidates[2] must fill a square array with Q1 "
                                                               "at its centre, so N + 1 must be the square of an odd "
                                                               "number, not 36"),
    (("candidates = [8, 24, 48]", "candidates = [24, 48]"), "pnp.ratio is the starting ratio"),
    (("candidates = [8, 24, 48]", "candidates = [8, 8, 24]"), "pnp.candidates gives a ratio twice"),
    (("gm_id = 5.73", "gm_id = -5.73"), "mirror.gm_id must be a finite number above 0"),
    (("margin = 0.1 ", "margin = 1.5 "), "targets.margin must be a finite number above 0 and below 1"),
    (("vref_tolerance = 0.01", "vref_tolerance = 1.5"), "targets.vref_tolerance must be a finite number above 0 "
                                                         "and below 1"),
    (("pnp_current_tolerance = 0.02", "pnp_current_tolerance = 0"), "targets.pnp_current_tolerance must be a finite "
                                                                   "number above 0"),
    (("pnp_current_tolerance = 0.02\n", ""), "no key targets.pnp_current_tolerance"),
    (("width = 2.85", 'width = "wide"'), "resistor.width must be a finite number"),
    (("device = \"sky130_fd_pr__nfet_01v8_lvt\"\nw = 20", "device = \"nfet_01v8_lvt\"\nw = 20"),
     "pair.device must be a device of sky130_fd_pr"),
    (("least = 1\nmost = 12", "least = 4\nmost = 2"), "compensation.most must not be below"),
    (("[startup.mk]", "[startup.mq]"), "startup has no group mk"),
    (("count = 4\n", "count = 1\n"), "startup.ms.count must be an integer of 2 or more"),
], ids=["no_ratio", "not_square", "even_side", "start_not_candidate", "twice", "negative_gm_id", "margin",
        "vref_tolerance", "iq_tolerance_zero", "no_iq_tolerance", "width_text",
        "device_prefix", "compensation_range", "startup_group", "stack"])
def test_design_refusal(tmp_path, change, message):
    path = variant(tmp_path, change)
    with pytest.raises(DesignError) as error:
        Design(path)
    assert message in str(error.value)
    assert str(path) in str(error.value)


def test_missing_design_file(tmp_path):
    with pytest.raises(DesignError, match="no design file at"):
        Design(tmp_path / "none.toml")


def test_garbled_design_file(tmp_path):
    path = tmp_path / "bandgap.toml"
    path.write_text("[targets\nvref = ")
    with pytest.raises(DesignError, match="is not TOML"):
        Design(path)


def test_kit_that_is_not_installed(tables, tmp_path):
    path = variant(tmp_path, ('kit = "sky130A"', 'kit = "nokit"'))
    with pytest.raises(KitError, match="no kit nokit under PDK_ROOT"):
        size(path, tables, tmp_path / "bandgap.json", report=lambda line: None, root=ROOT)


def test_units_of_the_design_cover_the_hand_sizing():
    shapes = {(device, width, length) for device, width, length in Design(DESIGN).units()}
    assert {(group["device"], float(group["w"]), float(group["l"])) for group in hand()["mos"].values()} == shapes


# command line

def kaygap(*arguments):
    return subprocess.run([sys.executable, "-m", "kaygap", "size", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def test_command_refuses_a_garbled_design(tmp_path):
    path = tmp_path / "bandgap.toml"
    path.write_text("kit = \n")
    result = kaygap(str(path), "--out", str(tmp_path / "bandgap.json"))
    assert result.returncode == 1
    assert result.stderr.startswith(f"kaygap: {path} is not TOML")
    assert not (tmp_path / "bandgap.json").exists()


def test_command_names_the_figure_that_no_ratio_meets(tmp_path):
    path = variant(tmp_path, ("supply_current = 35.0", "supply_current = 5.0"))
    result = kaygap(str(path), "--out", str(tmp_path / "bandgap.json"))
    assert result.returncode == 1
    assert result.stderr.startswith("kaygap: no candidate meets every row and budget: N = 8 misses "
                                    "supply_current_target: draws")
    assert not (tmp_path / "bandgap.json").exists()


def test_command_refuses_nokit(tmp_path):
    result = kaygap(str(DESIGN), "--kit", "nokit", "--out", str(tmp_path / "bandgap.json"))
    assert result.returncode == 1
    assert "no kit nokit under PDK_ROOT" in result.stderr


# second simulation of the start-up that does not release at N = 8

def test_kick_current_of_n_8_against_an_operating_point(sized, tmp_path):
    _, record = sized
    small = record["candidates"][0]
    assert small["ratio"] == 8
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(small["sizing"]))
    mos = small["sizing"]["mos"]
    probes = " ".join(f"@m.xdut.x{mos[name]['cell']}.x{name}_1.msky130_fd_pr__{device}[id]"
                      for name, device in (("mk", "nfet_01v8"), ("m1", "pfet_01v8_lvt")))
    log = block_operating_point(path, tmp_path, "sized bandgap at N = 8, tt, 27 C, 1.8 V", [f"print {probes}"])
    found = dict(re.findall(r"^@m\.xdut\.x\w+\.x(\w+)_1\.\S+ = (\S+)$", log, re.M))
    kick = float(found["mk"])
    branch = abs(float(found["m1"])) * small["sizing"]["mos"]["m1"]["count"]
    # the model solves the start-up at rest on a core that does not feel the kick's own current, which pulls
    # vg down and moves the comparator towards release, so the prediction is the larger
    share = kick / branch
    assert 0.5 * small["kicks"]["tt"]["27"] <= share <= small["kicks"]["tt"]["27"]
    assert share > 0.01
