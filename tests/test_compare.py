import csv
import json
import math

import pytest

from conftest import ROOT, bandgap_cell, corner_header, ngspice
from kaygap import compare
from kaygap.bounds import load as load_bounds
from kaygap.predict import TEMPS, key

BOUNDS = load_bounds(ROOT / "signoff/prediction.bounds.toml")
CONFIG = ROOT / "signoff/bandgap.toml"
CORNERS = ["tt", "ss_rhigh", "ss_rlow", "ff_rhigh", "ff_rlow", "sf", "fs"]
TEMPERATURES = [key(temp) for temp in TEMPS]

# a simulated value of each figure, near what the block gives, away from any floor
TYPICAL = {"vref": 0.4794, "tempco": 33.6, "vref_swing": -2.2, "tempco_card": 32.6, "vref_swing_card": 2.9,
           "supply_current": 20.04, "supply_current_card": 20.14, "noise": 188.0, "noise_card": 187.3,
           "line": 0.30, "psrr": 94.0, "phase_margin": 62.9, "spread": 0.0046, "offset": 0.33,
           "offset_gain_tap": -2.65}

# a thousandth of the bound either side of its edge
EDGE = 1e-3


def entry(figure, prediction, simulation):
    predictions = {"figures": {figure: {"tt": {"27": prediction} if compare.FIGURES[figure][1] else prediction}}}
    temp = "27" if compare.FIGURES[figure][1] else None
    return compare.entries_for(predictions, BOUNDS, {(figure, "tt", temp): (simulation, "")})[0]


def test_every_figure_has_a_locked_bound():
    assert {name for name, _ in compare.FIGURES.values()} <= set(BOUNDS)


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("share, agrees", [(1 - EDGE, True), (1 + EDGE, False)], ids=["inside", "past"])
@pytest.mark.parametrize("figure", list(compare.FIGURES))
def test_bound_edge(figure, share, agrees, side):
    simulation = TYPICAL[figure]
    bound = BOUNDS[compare.FIGURES[figure][0]]
    allowed = bound.absolute if bound.absolute is not None else bound.relative * abs(simulation)
    assert allowed > bound.floor
    assert entry(figure, simulation + side * share * allowed, simulation).agrees is agrees


# a simulated figure small enough that the floor is wider than the share
@pytest.mark.parametrize("figure, simulation, floor", [("tempco", 5.0, 3.0), ("line", 0.03, 0.02)])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("share, agrees", [(1 - EDGE, True), (1 + EDGE, False)], ids=["inside", "past"])
def test_floor_edge(figure, simulation, floor, share, agrees, side):
    bound = BOUNDS[compare.FIGURES[figure][0]]
    assert bound.floor == floor
    assert bound.relative * simulation < floor
    assert entry(figure, simulation + side * share * floor, simulation).agrees is agrees


def test_ratio_is_simulation_over_prediction():
    assert entry("noise", 200.0, 210.0).ratio == pytest.approx(1.05)


# worst

def test_worst_in_both_orders():
    near = entry("noise", 188.0, 190.0)
    far = entry("noise", 150.0, 190.0)
    far.corner = "sf"
    for order in ([near, far], [far, near]):
        assert compare.worst(order)["noise"] is far


def test_a_miss_is_listed_in_both_orders():
    good = entry("psrr", 94.0, 95.0)
    bad = entry("psrr", 90.0, 95.0)
    for order in ([good, bad], [bad, good]):
        _, misses = compare.table(order)
        assert len(misses) == 1 and "psrr at tt, 27 C" in misses[0]


def test_a_run_without_figure_is_a_miss():
    _, misses = compare.table([entry("psrr", 94.0, 95.0)], ["run psrr_tt_27 gave no figure: ngspice exited with 1"])
    assert misses == ["MISS run psrr_tt_27 gave no figure: ngspice exited with 1"]


def test_missing_prediction_fails():
    with pytest.raises(compare.CompareError, match="no noise at sf, 27 C"):
        compare.predicted({"figures": {"noise": {"tt": {"27": 1.0}}}}, "noise", "sf", "27")


# values.csv of signoff

def values_rows():
    rows = [("tempco", corner, 33.6) for corner in CORNERS] + [("tempco_card", corner, 32.6) for corner in CORNERS]
    for name in ("noise", "noise_card", "supply_current", "supply_current_card", "line", "psrr", "phase_margin"):
        rows += [(name, f"{corner} temp={temp}", TYPICAL[name]) for corner in CORNERS for temp in TEMPERATURES]
    rows.append(("spread", "tt, sigma/mean of 40 samples", 0.0046))
    rows.append(("starts", "tt temp=27", 1))
    return rows


def write_values(path, rows, netlist="schematic"):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(compare.VALUE_COLUMNS)
        for name, where, value in rows:
            writer.writerow([name, where, value, "", netlist])
    return path


def write_predictions(path, scale=1.0):
    figures = {}
    for figure in compare.VALUE_ROWS.values():
        if compare.FIGURES[figure][1]:
            figures[figure] = {corner: {temp: TYPICAL[figure] * scale for temp in TEMPERATURES} for corner in CORNERS}
        else:
            figures[figure] = {corner: TYPICAL[figure] * scale for corner in CORNERS}
    path.write_text(json.dumps({"figures": figures}))
    return path


def run_extracted(tmp_path, rows, scale=1.0, lines=None):
    values = write_values(tmp_path / "values.csv", rows) if rows is not None else tmp_path / "values.csv"
    predictions = write_predictions(tmp_path / "predictions.json", scale)
    report = (lines if lines is not None else []).append
    return compare.extracted(predictions, CONFIG, ROOT / "signoff/prediction.bounds.toml", values, report=report)


def test_extracted_agrees(tmp_path):
    lines = []
    assert run_extracted(tmp_path, values_rows(), lines=lines)
    assert any("not yet meaningful" in line for line in lines)
    assert lines[-1].startswith("compare --extracted: PASS, 162 figures")


def test_extracted_miss(tmp_path):
    lines = []
    assert not run_extracted(tmp_path, values_rows(), scale=1.5, lines=lines)
    assert lines[-1].startswith("compare --extracted: FAIL")


def test_missing_values_file(tmp_path):
    with pytest.raises(compare.CompareError, match="no .*values.csv"):
        run_extracted(tmp_path, None)


def test_unreadable_values_file(tmp_path):
    (tmp_path / "values.csv").write_bytes(b"row,where,value,unit,netlist\n\xff\xfe\n")
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.extracted(write_predictions(tmp_path / "predictions.json"), CONFIG,
                          ROOT / "signoff/prediction.bounds.toml", tmp_path / "values.csv", report=lambda line: None)


def test_missing_corner(tmp_path):
    rows = [row for row in values_rows() if row[:2] != ("psrr", "fs temp=125")]
    with pytest.raises(compare.CompareError, match="no psrr at fs temp=125"):
        run_extracted(tmp_path, rows)


def test_missing_row(tmp_path):
    rows = [row for row in values_rows() if row[0] != "tempco_card"]
    with pytest.raises(compare.CompareError, match="no tempco_card at tt"):
        run_extracted(tmp_path, rows)


@pytest.mark.parametrize("value", ["18x.5", "", "nan", "inf"])
def test_garbled_number(tmp_path, value):
    rows = [(name, where, value if (name, where) == ("noise", "sf temp=27") else number)
            for name, where, number in values_rows()]
    with pytest.raises(compare.CompareError, match="noise at sf temp=27"):
        run_extracted(tmp_path, rows)


def test_garbled_columns(tmp_path):
    path = write_values(tmp_path / "values.csv", values_rows())
    path.write_text(path.read_text().replace("row,where,value", "row,value,where", 1))
    with pytest.raises(compare.CompareError, match="columns"):
        run_extracted(tmp_path, None)


def test_cli_fails_without_values(tmp_path):
    from kaygap.cli import main
    predictions = write_predictions(tmp_path / "predictions.json")
    assert main(["compare", "--extracted", "--values", str(tmp_path / "values.csv"), "--predictions",
                 str(predictions), "--config", str(CONFIG)]) == 1


# spread samples

def test_sigma_of_samples():
    assert compare.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))


def test_spread_needs_every_sample():
    run = compare.Run("spread_1", "spread", "tt", "27", figures={"samples": [[0.48, 1e-4]] * 19})
    with pytest.raises(compare.CompareError, match="19 spread samples"):
        compare.gather([run])


# The kit draws the mismatch of each device instance apart, so copies in one deck are samples of their own.
# Twenty nfet units at one bias must give twenty currents whose spread is gm/ID times the kit's threshold
# coefficient (3.36 mV um for nfet_01v8, here w = l = 1 um), within the error of 20 samples.
def nfet_currents(folder, gates, seed=None):
    lines = [f"xm{index} d{index} g{index} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\nv{index} d{index} 0 0.9\n"
             f"vg{index} g{index} 0 {gate}" for index, gate in enumerate(gates)]
    deck = "\n".join(["nfet copies", corner_header("tt", seed=seed).rstrip(), *lines, ".control", "op",
                      *(f"print -i(v{index})" for index in range(len(gates))), ".endc", ".end"]) + "\n"
    folder.mkdir()
    code, log = ngspice(folder, deck)
    assert code == 0, log
    currents = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("-i(v")]
    assert len(currents) == len(gates)
    return currents


def test_copies_draw_their_own_mismatch(tmp_path):
    copies = 20
    currents = nfet_currents(tmp_path / "mismatch", [0.6] * copies, seed=7)
    assert len(set(currents)) == copies

    low, high = nfet_currents(tmp_path / "nominal", [0.6, 0.601])
    gm_id = (high - low) / 1e-3 / low
    spread = compare.sigma(currents) / (sum(currents) / copies)
    assert 0.6 < spread / (gm_id * 3.36e-3) < 1.5


# offset source

def test_offset_copy_has_one_source_on_the_pair():
    setup = compare.Setup.__new__(compare.Setup)
    setup.sizing = ROOT / "design/bandgap_hand.json"
    setup.cells = "".join((ROOT / f"cells/{name}.spice").read_text() for name in ("pnp_array", "res_array")) + bandgap_cell()
    text = compare.offset_cells(setup)
    lines = text.splitlines()
    assert sum(line.startswith("voffset ") for line in lines) == 1
    assert "voffset va gate_offset dc {voff}" in lines
    moved = [line for line in lines if line.startswith("xmia_") and " gate_offset " in line]
    assert moved and all(line.split()[2] == "gate_offset" for line in moved)
    assert any(line.startswith(".subckt bandgap_offset ") and line.endswith("voff=0") for line in lines)
    assert any(line.endswith("ota_offset voff={voff}") for line in lines)
    # the plain block is left as it was, and each copy is defined once
    assert text.startswith(setup.cells)
    names = [line.split()[1] for line in lines if line.startswith(".subckt ")]
    assert len(names) == len(set(names))
    assert {"ota_offset", "bandgap_offset"} <= set(names)
