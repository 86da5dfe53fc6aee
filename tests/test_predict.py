import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import SPICEINIT, bench_deck, block_cells, corner_header, ngspice, run_post
from kaygap import bounds as prediction_bounds
from kaygap.core import Core, Point, PredictError, Tables, load_design, thermal_voltage
from kaygap.kit import KitError
from kaygap.predict import SUPPLIES, SWEEP, TEMPS, Predictor, box_tempco, judge, predict, read_config, swing
from kaygap.store import TableError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import card  # noqa: E402

SIZING = ROOT / "design" / "bandgap_hand.json"
CONFIG = ROOT / "signoff" / "bandgap.toml"
CORNERS = ("tt", "ss_rhigh", "ss_rlow", "ff_rhigh", "ff_rlow", "sf", "fs")


@pytest.fixture(scope="module")
def predictor(tables):
    return Predictor(load_design(SIZING), Tables(tables))


@pytest.fixture(scope="module")
def bounds():
    return prediction_bounds.load(ROOT / "signoff" / "prediction.bounds.toml")


@pytest.fixture(scope="module")
def printed(tables, tmp_path_factory):
    """One run of kaygap predict on the hand sizing, as CI runs it."""
    out = tmp_path_factory.mktemp("predict") / "predictions.json"
    result = subprocess.run([sys.executable, "-m", "kaygap", "predict", "--sizing", str(SIZING), "--tables", str(tables),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return result.stdout, json.loads(out.read_text())


# hand calculations of doc/hand_calculation.rst

def test_offset_gain_against_equation_5(predictor):
    # R2 = 12 units + trim, R3 = 2 units, R4 = 7 units, Iq from delta VEB over R3, at tt, 27 C
    r2, r3, r4, iq = 255.09e3, 40.18e3, 140.63e3, 2.071e-6
    re = thermal_voltage(27) / iq
    factor = 1 + re / r2
    top = -r4 * factor * (factor / r3 + 1 / r2)
    assert top == pytest.approx(-4.43, abs=0.01)
    predicted_top, predicted_tap = predictor.offset_gain("tt", "typical", 1.8, 27)
    assert predicted_top == pytest.approx(top, rel=0.03)
    assert predicted_tap == pytest.approx(top * 5 / 7, rel=0.03)


def test_zero_tc_ratio_against_ideal_amplifier_run(predictor):
    # the ideal-amplifier ngspice run of the core put the least box tempco at K = 6.41
    assert predictor.zero_tc_ratio("tt", "typical", "simulated") == pytest.approx(6.41, rel=0.02)


def test_vref_at_tt_against_hand_value(predictor):
    # eq. (1) to (4): Iq = delta VEB / R3, I = Iq + VA / R2, vref = k R4 I
    iq = 83.21e-3 / 40.18e3
    branch = iq + 0.6986 / 255.09e3
    vref = 5 / 7 * 140.63e3 * branch
    assert vref == pytest.approx(0.4832, abs=2e-4)
    assert predictor.solve("tt", "typical", 1.8, 27)["vref"] == pytest.approx(vref, rel=0.003)


@pytest.mark.parametrize("view", ["simulated", "card"])
def test_supply_current_at_ff_res_low_hot_against_equation_6(predictor, tables, view):
    # eq. (6) with the unit resistors and the PNP of the tables at ff, res low, 125 C
    table = predictor.tables
    unit = table.resistor.resistance(2.85, 28, 125, "low", view)
    trim = table.resistor.resistance(2.85, 19.5, 125, "low", view)
    r2, r3 = 12 * unit + trim, 2 * unit
    iq = thermal_voltage(125) * math.log(24) / r3
    for _ in range(20):
        iq = (table.pnp.lookup("veb", iq, 125, "ff", 1, "low") - table.pnp.lookup("veb", iq, 125, "ff", 24, "low")) / r3
    branch = iq + table.pnp.lookup("veb", iq, 125, "ff", 1, "low") / r2
    bias = branch * 4 / 8
    supply = 3 * branch + bias + 1.5 * bias + 4.5 / 20 * bias
    predicted = predictor.solve("ff", "low", 1.8, 125, view)["idd"]
    assert predicted == pytest.approx(supply, rel=0.03)


def test_card_view_draws_more_when_hot(predictor, bounds):
    # the card's body tempco is negative, so the card view carries more current at 125 C than at -40 C; the
    # schematic's card bench drew 26.68 and 17.64 uA at tt
    cold = predictor.solve("tt", "typical", 1.8, -40, "card")["idd"]
    hot = predictor.solve("tt", "typical", 1.8, 125, "card")["idd"]
    assert hot / cold == pytest.approx(26.7 / 17.6, rel=0.05)
    assert bounds["supply_current"].agrees(cold * 1e6, 17.64)
    assert bounds["supply_current"].agrees(hot * 1e6, 26.68)


def test_spread_holds_the_offset(predictor):
    spread, offset, terms = predictor.spread("tt", "typical", 1.8, 27)
    assert offset > 0
    assert terms["pair"]["offset"] ** 2 + terms["load"]["offset"] ** 2 > 0.99 * offset ** 2
    assert 0 < spread < 0.02


# the printed run

def test_every_figure_at_every_corner(printed):
    text, result = printed
    assert tuple(result["corners"]) == CORNERS
    for figure, values in result["figures"].items():
        assert set(values) == set(CORNERS), figure
    header = next(line for line in text.splitlines() if line.startswith("figure")).split()
    for corner in CORNERS:
        assert corner in header
    for temp in ("-40", "27", "125"):
        assert set(result["figures"]["supply_current_card"]["tt"]) == {"-40", "27", "125"}
        assert f"line at {temp} C" in text


def test_printed_verdicts(printed):
    text, result = printed
    for figure in ("tempco", "tempco_card", "supply_current", "supply_current_card", "line", "spread", "noise",
                   "noise_card", "psrr", "phase_margin"):
        assert figure in result["verdicts"]
    for field in ("tail", "output", "mirror"):
        assert f"{field}_headroom_low_supply" in result["verdicts"]
    for figure in result["verdicts"]:
        assert any(line.startswith(figure + " ") for line in text.splitlines()), figure


def test_printed_small_signal_rows(printed):
    text, result = printed
    for temp in ("-40", "27", "125"):
        for label in (f"noise at {temp} C", f"noise, no body noise, {temp} C", f"noise, card view, {temp} C",
                      f"PSRR at 1 kHz, {temp} C", f"vref/vdd at 1 kHz, real, {temp} C",
                      f"vref/vdd at 1 kHz, imag, {temp} C", f"phase margin at {temp} C",
                      f"loop crossing at {temp} C", f"DC loop gain at {temp} C"):
            assert any(line.startswith(label) for line in text.splitlines()), label
    worst = result["verdicts"]["noise"]
    named = re.search(r"^largest noise sources at (\w+), (\S+) C: (.+) nV/rtHz$", text, re.MULTILINE)
    assert named and named.groups()[:2] == (worst["corner"], worst["temp"])
    sources = result["noise_sources"][worst["corner"]][worst["temp"]]
    printed_sources = [part.rsplit(" ", 1) for part in named.group(3).split(", ")]
    assert len(printed_sources) == 3
    assert [float(value) for _, value in printed_sources] == sorted((float(value) for _, value in printed_sources),
                                                                    reverse=True)
    assert float(printed_sources[0][1]) == pytest.approx(max(sources.values()), abs=0.05)
    for corner in CORNERS:
        for temp in ("-40", "27", "125"):
            assert result["figures"]["noise_without_body"][corner][temp] < result["figures"]["noise"][corner][temp]

    # the psrr bench at tt, 27 C gave vref/vdd of +6.397 - 4.722j uV/V at 1 kHz
    for part, simulated, tolerance in (("real", 6.397, 2.0), ("imag", -4.722, 0.5)):
        cells = re.split(r"\s{2,}", next(line for line in text.splitlines()
                                          if line.startswith(f"vref/vdd at 1 kHz, {part}, 27 C")).strip())
        assert float(cells[1 + CORNERS.index("tt")]) == pytest.approx(simulated, abs=tolerance)
    gain = complex(result["figures"]["supply_gain_real"]["tt"]["27"], result["figures"]["supply_gain_imag"]["tt"]["27"])
    assert -20 * math.log10(abs(gain) * 1e-6) == pytest.approx(result["figures"]["psrr"]["tt"]["27"], abs=1e-9)


def test_printed_swing_keeps_its_sign(printed):
    text, result = printed
    rows = {cells[0]: cells[1:] for cells in (re.split(r"\s{2,}", line.strip()) for line in text.splitlines()
                                              if line.startswith("vref 125 C less"))}
    assert set(rows) == {"vref 125 C less -40 C (mV)", "vref 125 C less -40 C, card (mV)"}
    for corner, simulated, card in zip(CORNERS, rows["vref 125 C less -40 C (mV)"],
                                       rows["vref 125 C less -40 C, card (mV)"]):
        assert float(simulated) == pytest.approx(result["figures"]["vref_swing"][corner], abs=1e-3)
        assert float(simulated) < 0 < float(card)


# verdicts

LIMITS = [("tempco", {"name": "tempco", "max": 50}, 50.0), ("supply_current", {"name": "supply_current", "max": 40}, 40.0),
          ("line", {"name": "line", "max": 5}, 5.0), ("spread", {"name": "spread", "max": 0.0066666}, 0.0066666),
          ("noise", {"name": "noise", "max": 300}, 300.0), ("noise_card", {"name": "noise_card", "max": 300}, 300.0)]
FLOORS = [("psrr", {"name": "psrr", "min": 40}, 40.0), ("phase_margin", {"name": "phase_margin", "min": 45}, 45.0)]


@pytest.mark.parametrize("figure, spec, limit", LIMITS)
def test_just_past_a_limit_is_a_miss(figure, spec, limit):
    assert not judge({"tt": limit * 1.001, "sf": limit * 0.5}, spec)["meets"]
    assert judge({"tt": limit * 0.999, "sf": limit * 0.5}, spec)["meets"]


@pytest.mark.parametrize("figure, spec, limit", FLOORS)
def test_just_below_a_minimum_is_a_miss(figure, spec, limit):
    assert not judge({"tt": {"27": limit * 0.999}, "sf": {"27": limit * 2}}, spec)["meets"]
    assert judge({"tt": {"27": limit * 1.001}, "sf": {"27": limit * 2}}, spec)["meets"]


def test_just_below_a_floor_is_a_miss():
    spec = {"name": "tail_headroom", "min": 0.0}
    assert not judge({"tt": {"27": -0.001}, "sf": {"27": 0.2}}, spec)["meets"]
    assert judge({"tt": {"27": 0.001}, "sf": {"27": 0.2}}, spec)["meets"]


@pytest.mark.parametrize("values, corner", [((30.0, 45.0), "sf"), ((45.0, 30.0), "tt")])
def test_worst_corner_in_both_orders(values, corner):
    verdict = judge({"tt": values[0], "sf": values[1]}, {"name": "tempco", "max": 50})
    assert verdict["corner"] == corner and verdict["value"] == 45.0


@pytest.mark.parametrize("values, corner", [((0.1, 0.3), "tt"), ((0.3, 0.1), "sf")])
def test_least_corner_in_both_orders(values, corner):
    verdict = judge({"tt": {"27": values[0]}, "sf": {"27": values[1]}}, {"name": "tail_headroom", "min": 0.0})
    assert verdict["corner"] == corner and verdict["value"] == 0.1


def test_worst_temperature_in_both_orders():
    spec = {"name": "supply_current", "max": 40}
    assert judge({"tt": {"-40": 20.0, "125": 21.0}}, spec)["temp"] == "125"
    assert judge({"tt": {"-40": 21.0, "125": 20.0}}, spec)["temp"] == "-40"


def test_judged_temperatures_only():
    spec = {"name": "spread", "max": 0.0066666}
    verdict = judge({"tt": {"-40": 0.009, "27": 0.005}}, spec, temps=("27",))
    assert verdict["meets"] and verdict["temp"] == "27"


def test_box_tempco_by_hand():
    # 1 mV of 0.5 V over 165 C is 12.12 ppm/C, whichever end holds the extreme
    assert box_tempco((-40, 125), (0.5005, 0.4995)) == pytest.approx(12.1212, rel=1e-4)
    assert box_tempco((-40, 125), (0.4995, 0.5005)) == pytest.approx(12.1212, rel=1e-4)


@pytest.mark.parametrize("figure", [{}, {"tt": {}}, {"tt": float("nan")}, {"tt": "12"}, {"tt": {"27": None}}])
def test_garbled_figure_fails(figure):
    with pytest.raises(PredictError):
        judge(figure, {"name": "tempco", "max": 50})


def test_row_without_a_bound_fails():
    with pytest.raises(PredictError, match="neither max nor min"):
        judge({"tt": 1.0}, {"name": "tempco"})


# inputs

def test_missing_design_file(tables, tmp_path):
    with pytest.raises(PredictError, match="no sizing file"):
        predict(tmp_path / "missing.json", tables, CONFIG, report=lambda *_: None, root=ROOT)


def test_garbled_design_file(tables, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(SIZING.read_text()[:-40])
    with pytest.raises(PredictError, match="is not JSON"):
        predict(path, tables, CONFIG, report=lambda *_: None, root=ROOT)


@pytest.mark.parametrize("edit, key", [
    (lambda design: design["resistor"]["strings"].pop("r3"), "resistor.strings.r3"),
    (lambda design: design["mos"].pop("mt"), "mt"),
    (lambda design: design["pnp"].update(ratio=1), "pnp.ratio"),
    (lambda design: design["resistor"]["strings"]["r4a"].update(units=0), "r4a.units"),
    (lambda design: design["resistor"]["strings"]["r4a"].update(trim="long"), "r4a.trim"),
    (lambda design: design["resistor"].update(trim_length=-1), "trim_length"),
])
def test_design_file_missing_a_key(tmp_path, edit, key):
    design = json.loads(SIZING.read_text())
    edit(design)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(PredictError, match=key.replace(".", r"\.")):
        load_design(path)


def test_ratio_without_a_pnp_table(tables, tmp_path):
    design = json.loads(SIZING.read_text())
    design["pnp"]["ratio"] = 13
    with pytest.raises(PredictError, match="not the ratio 13"):
        Core(design, Tables(tables))


def test_missing_table(tables, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(tables, folder, ignore=shutil.ignore_patterns("runs"))
    (folder / "pnp.npz").unlink()
    with pytest.raises(TableError, match="pnp.npz"):
        Tables(folder)


def test_missing_manifest(tmp_path):
    with pytest.raises(TableError, match="no manifest"):
        Tables(tmp_path)


def test_tables_of_another_library(tables, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(tables, folder, ignore=shutil.ignore_patterns("runs"))
    manifest = json.loads((folder / "manifest.json").read_text())
    (folder / "manifest.json").write_text(json.dumps(dict(manifest, library="/elsewhere/libs.tech/combined")))
    with pytest.raises(TableError, match="/elsewhere"):
        Tables(folder)


def test_kit_nokit(tables):
    with pytest.raises(KitError, match="nokit"):
        Tables(tables, kit="nokit")


def test_kit_nokit_on_the_command_line(tables, tmp_path):
    result = subprocess.run([sys.executable, "-m", "kaygap", "predict", "--kit", "nokit", "--tables", str(tables),
                             "--out", str(tmp_path / "out.json")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("kaygap:") and "nokit" in result.stderr
    assert not (tmp_path / "out.json").exists()


def test_configuration_without_corners(tmp_path, tables):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(PredictError, match="no corner"):
        predict(SIZING, tables, path, report=lambda *_: None, root=ROOT)


def test_garbled_configuration(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(PredictError, match="not TOML"):
        read_config(path)


def test_configuration_reads_the_locked_limits():
    corners, specs = read_config(CONFIG, ROOT)
    assert [corner["name"] for corner in corners] == list(CORNERS)
    assert specs["tempco"]["max"] == 50 and specs["tempco_card"]["max"] == 50
    assert specs["spread"]["max"] == pytest.approx(0.0066666)


def test_point_outside_the_tables(predictor):
    with pytest.raises(TableError):
        predictor.solve("tt", "typical", 1.8, 150)


def test_unknown_mismatch_parameter(predictor):
    with pytest.raises(PredictError, match="unknown mismatch"):
        predictor.solve("tt", "typical", 1.8, 27, mismatch={"r5": 0.01})


def test_sweeps_match_the_benches():
    # the temp bench steps 5 C from -40 to 125 C, the line bench 0.04 V from 1.62 to 1.98 V
    assert SWEEP[0] == -40 and SWEEP[-1] == 125 and len(SWEEP) == 34
    assert SUPPLIES[0] == 1.62 and SUPPLIES[-1] == 1.98 and len(SUPPLIES) == 10
    assert TEMPS == (-40.0, 27.0, 125.0)


# second simulations: signoff run signoff/bandgap.toml on the schematic (temp, card_temp, supply, line and mc
# benches), and the hand calculation's closed-loop runs of design/runs; each is held to the tolerance written
# here and to its bound in signoff/prediction.bounds.toml

def test_vref_at_tt_against_the_operating_point_run(predictor, bounds):
    # bandgap_op.sp gave 0.48323 V
    predicted = predictor.solve("tt", "typical", 1.8, 27)["vref"]
    assert bounds["vref"].agrees(predicted, 0.48323)


def test_tempco_at_tt_against_the_temperature_bench(predictor, bounds):
    predicted = predictor.tempco("tt", "typical", 1.8, "simulated")[0]
    assert predicted == pytest.approx(34.47, rel=0.10)
    assert bounds["tempco"].agrees(predicted, 34.47)


def test_card_tempco_at_ff_res_high_against_the_card_bench(predictor, bounds):
    predicted = predictor.tempco("ff", "high", 1.8, "card")[0]
    assert predicted == pytest.approx(36.92, rel=0.10)
    assert bounds["tempco"].agrees(predicted, 36.92)


# vref at 125 C less vref at -40 C at tt: -2.163 mV from the temp bench, +2.686 mV from the card_temp bench

def test_swing_at_tt_against_the_temperature_bench(predictor, bounds):
    predicted = swing(SWEEP, predictor.tempco("tt", "typical", 1.8, "simulated")[1])
    assert predicted < 0
    assert bounds["vref_swing"].agrees(predicted, -2.163)


def test_card_swing_at_tt_against_the_card_bench(predictor, bounds):
    predicted = swing(SWEEP, predictor.tempco("tt", "typical", 1.8, "card")[1])
    assert predicted > 0
    assert bounds["vref_swing"].agrees(predicted, 2.686)


# the box tempco cannot tell the two views apart, the swing can
def test_card_swing_misses_the_simulated_bench(predictor, bounds):
    card = predictor.tempco("tt", "typical", 1.8, "card")
    simulated = predictor.tempco("tt", "typical", 1.8, "simulated")
    assert bounds["tempco"].agrees(card[0], 34.47)
    assert not bounds["vref_swing"].agrees(swing(SWEEP, card[1]), -2.163)
    assert not bounds["vref_swing"].agrees(swing(SWEEP, simulated[1]), 2.686)


# Off the locked corners: sf with res and cap high at 1.62 V, where the card view rises by 2.85 mV
def test_card_swing_off_the_corners_against_the_card_bench(predictor, bounds, tmp_path, monkeypatch, capsys):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(SPICEINIT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    (tmp_path / "header.spice").write_text(corner_header("sf", res="high", cap="high", vdd=1.62))
    (tmp_path / "cells.spice").write_text(block_cells())
    code = card.main(["temp", "--netlist", str(tmp_path / "cells.spice"), "--header", str(tmp_path / "header.spice"),
                      "--dir", str(tmp_path / "run"), "--vdd", "1.62"])
    out = capsys.readouterr().out
    assert code == 0, out
    simulated = float(re.search(r"^vref_swing = (\S+)$", out, re.MULTILINE).group(1))
    assert simulated > 0

    predicted = swing(SWEEP, predictor.tempco("sf", "high", 1.62, "card")[1])
    assert bounds["vref_swing"].agrees(predicted, simulated)
    assert not bounds["vref_swing"].agrees(swing(SWEEP, predictor.tempco("sf", "high", 1.62, "simulated")[1]),
                                           simulated)


def test_swing_by_hand():
    assert swing((-40, 27, 125), (0.4840, 0.4835, 0.4818)) == pytest.approx(-2.2)
    assert swing((125, 27, -40), (0.4840, 0.4835, 0.4818)) == pytest.approx(2.2)


def test_supply_current_at_tt_against_the_supply_bench(predictor, bounds):
    # the supply bench at tt gave 20.718, 20.782 and 20.695 uA at -40, 27 and 125 C
    for temp, simulated in zip(TEMPS, (20.718, 20.782, 20.695)):
        predicted = predictor.solve("tt", "typical", 1.8, temp)["idd"] * 1e6
        assert bounds["supply_current"].agrees(predicted, simulated), temp


def test_line_at_cold_and_hot_against_the_line_bench(predictor, bounds):
    # 0.2787 and 0.3853 mV/V at tt; 0.0091 at 27 C, where the floor of the bound applies
    assert predictor.line("tt", "typical", -40) == pytest.approx(0.2787, rel=0.20)
    assert predictor.line("tt", "typical", 125) == pytest.approx(0.3853, rel=0.20)
    assert predictor.line("tt", "typical", 27) == pytest.approx(0.0091, abs=0.02)
    for temp, simulated in ((-40, 0.2787), (125, 0.3853), (27, 0.0091)):
        assert bounds["line"].agrees(predictor.line("tt", "typical", temp), simulated), temp


# The pair's drain sits near 0.18 V at 1.62 V there, where a 0.1 V drain grid put a false step of 0.6 mV into
# the predicted vref (1.85 mV/V against 0.197 from the bench).
def test_line_at_low_supply_against_the_line_bench(predictor, bounds, tmp_path):
    state = predictor.solve("sf", "low", SUPPLIES[0], -40)
    assert state["vg"] - state["vtail"] < 0.2

    deck = bench_deck(tmp_path, "line", corner_header("sf", res="low", cap="low", temp=-40), block_cells())
    code, log = ngspice(tmp_path, deck, timeout=600)
    assert code == 0, log
    result = run_post("line", tmp_path)
    assert result.returncode == 0, result.stderr
    simulated = float(re.fullmatch(r"line_sens = (\S+)\n", result.stdout).group(1))

    predicted = predictor.line("sf", "low", -40)
    assert predicted == pytest.approx(simulated, rel=0.20)
    assert bounds["line"].agrees(predicted, simulated)


# The slope of vref against the supply passes through zero near 27 C: the psrr bench at tt gave +6.672e-6 V/V at
# 10 Hz, where drain splines with secant slopes had put the core at -9.0e-6.
def test_supply_slope_at_tt_against_the_psrr_bench(predictor):
    high = predictor.solve("tt", "typical", 1.81, 27)["vref"]
    low = predictor.solve("tt", "typical", 1.79, 27)["vref"]
    assert (high - low) / 0.02 == pytest.approx(6.672e-6, abs=2e-6)


# a drain current rises with its drain voltage, across the knee as well
def test_drain_spline_rises_across_the_knee(predictor):
    point = Point("sf", "low", SUPPLIES[0], -40)
    state = predictor.core.solve(point)
    pair = predictor.core.groups["mia"]
    drains = [0.005 * step for step in range(1, 81)]
    currents = [pair.current(state["va"] - state["vtail"], drain, point) for drain in drains]
    assert all(later >= earlier for earlier, later in zip(currents, currents[1:]))
    assert pair.table.axes["vds"][:13].tolist() == pytest.approx([0.025 * step for step in range(13)])


def test_spread_against_the_mismatch_bench(predictor, bounds):
    # 40 samples at tt gave sigma/mean 0.489 %, and sigma(VA - VB) 0.315 mV in bandgap_mc.sp
    spread, offset, _ = predictor.spread("tt", "typical", 1.8, 27)
    assert spread == pytest.approx(0.004886, rel=0.25)
    assert offset == pytest.approx(0.315e-3, rel=0.25)
    assert bounds["spread"].agrees(spread, 0.004886)
    assert bounds["offset"].agrees(offset, 0.315e-3)


def test_offset_gain_against_the_offset_run(predictor, bounds):
    # bandgap_offset.sp: -4.42 V/V at the top of R4 and -3.16 at the tap
    top, tap = predictor.offset_gain("tt", "typical", 1.8, 27)
    assert bounds["offset_gain"].agrees(top, -4.42)
    assert bounds["offset_gain"].agrees(tap, -3.16)


def test_card_view_moves_the_zero_tc_ratio_by_equation_9(predictor):
    # eq. (9): the card's body tempco calls for 0.26 less K
    simulated = predictor.zero_tc_ratio("tt", "typical", "simulated")
    card = predictor.zero_tc_ratio("tt", "typical", "card")
    assert simulated - card == pytest.approx(0.26, rel=0.2)


def test_headroom_against_the_operating_point(predictor):
    # bandgap_op.sp: the tail's drain at 0.320 V, VA at 0.6987 V; 2/(gm/ID) of the mirror unit at 5.73 /V
    state = predictor.solve("tt", "typical", 1.8, 27)
    assert state["vtail"] == pytest.approx(0.320, abs=0.005)
    headroom = predictor.headroom("tt", "typical", 1.8, 27)
    assert headroom["mirror"] == pytest.approx(1.8 - 0.6987 - 2 / 5.73, abs=0.02)
    assert 0 < headroom["tail"] < headroom["tail_vds"] == state["vtail"]


# the mirror outputs are one geometry, so the least headroom is that of the highest drain, 0.3 V above the next
@pytest.mark.parametrize("drains", [(0.3, 0.6, 0.9), (0.9, 0.6, 0.3), (0.6, 0.9, 0.3)])
def test_least_mirror_headroom_in_every_order(predictor, drains):
    point = Point("tt", "typical", 1.8, 27)
    # the tail's drain is moved down with them, so that the pair still sees a gate above its source
    state = dict(predictor.solve("tt", "typical", 1.8, 27), va=drains[0], vb=drains[1], vtop=drains[2], vtail=0.1)
    unit = predictor.core.groups["m1"]
    expected = 1.8 - 0.9 - 2 / unit.gm_id(state["vsg"], 0.9, point)
    others = [1.8 - drain - 2 / unit.gm_id(state["vsg"], 1.8 - drain, point) for drain in (0.3, 0.6)]
    assert min(others) - expected > 0.25
    assert predictor.core.headroom(state, point)["mirror"] == pytest.approx(expected, abs=0.01)


def test_headroom_at_low_supply(predictor):
    # the amplifier output loses what the supply loses: 0.18 V less at 1.62 V than at 1.8 V
    low = predictor.headroom("sf", "typical", SUPPLIES[0], -40)
    nominal = predictor.headroom("sf", "typical", 1.8, -40)
    assert nominal["output"] - low["output"] == pytest.approx(0.18, abs=0.03)
    assert 0 < low["output"] < nominal["output"]


# offset terms of sigma(VA - VB) apart, against eq. (7) with the tables' own coefficients: the pair
# sqrt(2) An / sqrt(WL) and the load sqrt(2) Ap / sqrt(WL) (gm/ID)p / (gm/ID)n, each within 5 %

def closed_form_offsets(predictor):
    point = Point("tt", "typical", 1.8, 27)
    state = predictor.solve("tt", "typical", 1.8, 27)
    groups, table = predictor.core.groups, predictor.tables.mismatch
    pair, load = groups["mib"], groups["mla"]
    an = table.coefficient_at("nfet_01v8_lvt_vgs", pair.width, pair.length)
    ap = table.coefficient_at("pfet_01v8_lvt_vgs", load.width, load.length)
    vgs_b = state["vb"] - state["vtail"]
    ratio = load.gm_id(state["vsgd"], state["vsgd"], point) / pair.gm_id(vgs_b, 1.8 - state["vsgd"] - state["vtail"],
                                                                          point)
    return math.sqrt(2) * an / math.sqrt(pair.area()), math.sqrt(2) * ap / math.sqrt(load.area()) * ratio


def offsets_agree(terms, closed):
    return all(abs(abs(terms[name]["offset"]) / value - 1) <= 0.05 for name, value in zip(("pair", "load"), closed))


def test_offset_terms_against_equation_7(predictor):
    closed = closed_form_offsets(predictor)
    assert closed[0] == pytest.approx(0.262e-3, rel=0.05)
    assert closed[1] == pytest.approx(0.196e-3, rel=0.05)
    _, _, terms = predictor.spread("tt", "typical", 1.8, 27)
    assert terms["pair"]["offset"] > 0
    assert offsets_agree(terms, closed)


# a load term halved, or a pair term without its sqrt(2), is a miss
@pytest.mark.parametrize("name, scale", [("load", 0.5), ("load", 2.0), ("pair", 1 / math.sqrt(2))])
def test_offset_term_off_by_a_factor_is_a_miss(predictor, name, scale):
    closed = closed_form_offsets(predictor)
    _, _, terms = predictor.spread("tt", "typical", 1.8, 27)
    scaled = dict(terms, **{name: dict(terms[name], offset=terms[name]["offset"] * scale)})
    assert not offsets_agree(scaled, closed)


def test_pair_term_of_vref_against_the_hand_offset_gain(predictor):
    # eq. (5) at the tap gives -3.16 V/V, times the pair's sigma of eq. (7)
    r2, r3, r4, iq = 255.09e3, 40.18e3, 140.63e3, 2.071e-6
    factor = 1 + thermal_voltage(27) / iq / r2
    gain = -r4 * factor * (factor / r3 + 1 / r2) * 5 / 7
    assert gain == pytest.approx(-3.16, abs=0.01)
    pair = closed_form_offsets(predictor)[0]
    _, _, terms = predictor.spread("tt", "typical", 1.8, 27)
    assert terms["pair"]["vref"] == pytest.approx(gain * pair, rel=0.05)
