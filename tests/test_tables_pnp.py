import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from kaygap import pnp
from kaygap.store import TableError, save
from kaygap.tables import build

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "tables" / "pnp.npz"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


@pytest.fixture(scope="module")
def table():
    if not TABLE.is_file():
        pytest.fail(f"no {TABLE}; build it with kaygap tables --only pnp")
    return pnp.load(TABLE)


def card_value(library, name):
    text = (library.parent / "continuous" / "models_bjt.spice").read_text()
    block = re.search(rf"^\.subckt\s+{pnp.DEVICE}\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        pytest.fail(f"no subcircuit {pnp.DEVICE} in models_bjt.spice")
    value = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", block.group(1))
    if not value:
        pytest.fail(f"no {name} on the card of {pnp.DEVICE}")
    return float(value.group(1))


# decks

def test_decks_repeat_instances_per_corner(library):
    decks = pnp.decks(library.parent)
    runs = [(process, sheet) for process in ("tt", "ss", "ff", "sf", "fs") for sheet in ("typical", "low", "high")]
    assert [deck.name for deck in decks] == [f"pnp_{process}_{sheet}" for process, sheet in runs]
    files = {"typical": "nom", "low": "low", "high": "high"}
    for deck, (process, sheet) in zip(decks, runs):
        lines = deck.text.splitlines()
        includes = [line.split("/combined/")[1] for line in lines if line.startswith(".include")]
        assert f"continuous/parameters_fet_{process}.spice" in includes
        assert f"continuous/parameters_res_{files[sheet]}.spice" in includes
        assert f"rescap/res_{sheet}__cap_{sheet}.spice" in includes
        for count in pnp.UNITS:
            units = [line for line in lines if line.startswith(f"xu{count}_")]
            assert len(units) == count
            assert all(line.split()[1:4] == [f"c{count}", f"b{count}", f"e{count}"] for line in units)
            assert not any(re.search(r"\b(m|mult)\s*=", line) for line in units)
        assert deck.text.count("dc temp -40 125 5") == len(pnp.CURRENTS)
        assert sum(line.startswith("noise ") for line in lines) == len(pnp.UNITS) * len(pnp.CURRENTS) * 3


# configurations

def test_configurations_take_every_candidate_of_a_design(tmp_path):
    text = (ROOT / "design" / "bandgap.toml").read_text()
    assert pnp.configurations(ROOT / "design" / "bandgap.toml") == pnp.UNITS
    path = tmp_path / "bandgap.toml"
    path.write_text(text.replace("candidates = [8, 24, 48]\n", "candidates = [8, 24, 80]\n", 1))
    assert pnp.configurations(path) == (1, 8, 24, 48, 80)
    sizing = json.loads((ROOT / "design" / "bandgap_hand.json").read_text())
    sizing["pnp"]["ratio"] = 120
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    assert pnp.configurations(path) == (1, 8, 24, 48, 120)
    assert pnp.configurations() == pnp.UNITS


def test_configurations_refuse_a_garbled_design(tmp_path):
    path = tmp_path / "bandgap.toml"
    path.write_text("[pnp\n")
    with pytest.raises(TableError, match="is not TOML"):
        pnp.configurations(path)


def test_build_draws_every_candidate_of_the_design(tmp_path, monkeypatch):
    text = (ROOT / "design" / "bandgap.toml").read_text()
    path = tmp_path / "bandgap.toml"
    path.write_text(text.replace("candidates = [8, 24, 48]\n", "candidates = [8, 24, 80]\n", 1))
    drawn = []

    def capture(decks, *arguments, **options):
        drawn.extend(decks)
        raise RuntimeError("captured")
    monkeypatch.setattr("kaygap.tables.run_decks", capture)
    with pytest.raises(RuntimeError, match="captured"):
        build(tmp_path / "out", ["pnp"], sizing=path, report=lambda line: None)
    assert len(drawn) == 15
    for deck in drawn:
        for count in (1, 8, 24, 48, 80):
            assert sum(line.startswith(f"xu{count}_") for line in deck.text.splitlines()) == count


# built table against hand figures

def test_veb_tempco_at_2ua(table):
    slope = (table.lookup("veb", 2e-6, 32) - table.lookup("veb", 2e-6, 22)) / 10
    assert -2.1e-3 < slope < -1.6e-3


def test_veb_step_of_24_units(table):
    step = table.lookup("veb", 2e-6, 27) - table.lookup("veb", 2e-6, 27, units=24)
    assert step == pytest.approx(thermal_voltage(27) * math.log(24), rel=0.015)


# single-device op runs at tt, 27 C, 2 uA, seed 1, one per sheet corner
@pytest.mark.parametrize("sheet, veb", [("low", 0.69329), ("high", 0.70154)])
def test_veb_at_the_sheet_corners(table, sheet, veb):
    assert table.lookup("veb", 2e-6, 27, sheet=sheet) == pytest.approx(veb, abs=0.2e-3)


# the card divides is by sw_func_rdp of the res corner, which moves VEB by Vt ln of the ratio
@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_sheet_shift_goes_as_absolute_temperature(table, temp):
    def shift(at):
        return table.lookup("veb", 2e-6, at, sheet="high") - table.lookup("veb", 2e-6, at)
    assert shift(temp) / shift(27) == pytest.approx((temp + KELVIN) / (27 + KELVIN), rel=0.05)


def test_sheet_keeps_the_step_of_24_units(table):
    steps = [table.lookup("veb", 2e-6, 27, sheet=sheet) - table.lookup("veb", 2e-6, 27, units=24, sheet=sheet)
             for sheet in ("typical", "low", "high")]
    assert max(steps) - min(steps) < 0.1e-3


def test_flicker_against_card(table, library):
    kf, af = card_value(library, "kf"), card_value(library, "af")
    ib, ic = table.lookup("ib", 2e-6, 27), table.lookup("ic", 2e-6, 27)
    emitter = ib + ic
    vt = thermal_voltage(27)

    # base flicker current i (i^2 = kf*IB^af/f) from b' to e' with IE held, so the junction sees 1/(gm + gpi) = Vt/IE
    # and IC/IE of it returns through rb: v = i*(Vt - rb*IC)/IE, taken as i*Vt/IE because rb*IC is near 0.15 mV
    flicker = math.sqrt(kf * ib ** af / 1e3) * vt / emitter
    assert table.lookup("flicker_1k", 2e-6, 27) == pytest.approx(flicker, rel=0.3)

    # shot noise of IC and IB is 2q*Vt^2/IE, near 10 nV/sqrt(Hz) against about 30 nV/sqrt(Hz) of flicker at 10 kHz,
    # so the flicker corner lies near 100 kHz
    shot = math.sqrt(2 * CHARGE * vt ** 2 / emitter)
    assert shot < table.lookup("flicker_10k", 2e-6, 27) < table.lookup("noise_10k", 2e-6, 27)


# lookup limits

@pytest.mark.parametrize("current, temp", [(1e-9, 27.0), (2e-6, 150.0), (1e-8 * (1 - 1e-6), 27.0),
                                           (1e-4 * (1 + 1e-6), 27.0), (2e-6, -40.001), (2e-6, 125.001)])
@pytest.mark.parametrize("quantity", ["veb", "flicker_1k"])
def test_lookup_outside_raises(table, quantity, current, temp):
    with pytest.raises(TableError, match="outside the table"):
        table.lookup(quantity, current, temp)


@pytest.mark.parametrize("current, temp", [(1e-8, -40.0), (1e-4, 125.0)])
def test_lookup_at_the_edges(table, current, temp):
    grid = table.arrays["veb"][table.corners.index("tt"), table.sheets.index("typical"), table.units.index(1)]
    expected = grid[0, 0] if current == 1e-8 else grid[-1, -1]
    assert table.lookup("veb", current, temp) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("label", [{"corner": "typ"}, {"units": 3}, {"units": True}])
def test_unknown_label_raises(table, label):
    with pytest.raises(TableError, match="has no"):
        table.lookup("veb", 2e-6, 27, **label)


@pytest.mark.parametrize("sheet", ["nokit", "nom", "Typical", "tt", None])
def test_unknown_sheet_raises(table, sheet):
    with pytest.raises(TableError, match=f"has no sheet {sheet!r}, only typical, low, high$"):
        table.lookup("veb", 2e-6, 27, sheet=sheet)


def test_unknown_quantity_raises(table):
    with pytest.raises(TableError, match="no quantity 'vbe'"):
        table.lookup("vbe", 2e-6, 27)


# damaged files

def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError, match="no table at"):
        pnp.load(tmp_path / "pnp.npz")


def test_truncated_table_raises(tmp_path):
    if not TABLE.is_file():
        pytest.fail(f"no {TABLE}; build it with kaygap tables --only pnp")
    damaged = tmp_path / "pnp.npz"
    damaged.write_bytes(TABLE.read_bytes()[:5000])
    with pytest.raises(TableError, match="not a readable table"):
        pnp.load(damaged)


def small_arrays(sheets=("typical", "low", "high")):
    rising = np.array([[0.6, 0.8], [0.6, 0.8]])
    shape = (2, len(sheets), 2, 2, 2)
    arrays = {"corner": np.array(["tt", "ss"], dtype="<U8"), "sheet": np.array(sheets, dtype="<U8"),
              "units": np.array([1, 8]), "current": np.array([1e-8, 1e-6]), "temp": np.array([0.0, 100.0]),
              "noise_temp": np.array([0.0, 100.0])}
    for name in pnp.QUANTITIES + pnp.NOISE:
        arrays[name] = np.broadcast_to(rising[:, None, None, None, :] if name == "veb" else 1.0, shape).copy()
    return arrays


def write_small(path, arrays, **meta):
    description = {"kind": "pnp", "device": pnp.DEVICE, "axes": list(pnp.AXES), "noise_axes": list(pnp.NOISE_AXES)}
    return save(path, arrays, {**description, **meta})


def test_table_without_veb_raises(tmp_path):
    arrays = small_arrays()
    del arrays["veb"]
    with pytest.raises(TableError, match="lacks veb"):
        pnp.load(write_small(tmp_path / "pnp.npz", arrays))


def test_table_of_wrong_shape_raises(tmp_path):
    arrays = small_arrays()
    arrays["flicker_1k"] = arrays["flicker_1k"][:, :, :, :1]
    with pytest.raises(TableError, match="flicker_1k has shape"):
        pnp.load(write_small(tmp_path / "pnp.npz", arrays))


def test_table_without_sheet_axis_raises(tmp_path):
    arrays = small_arrays()
    del arrays["sheet"]
    with pytest.raises(TableError, match="lacks sheet"):
        pnp.load(write_small(tmp_path / "pnp.npz", arrays))


def test_table_of_the_layout_without_sheets_raises(tmp_path):
    arrays = small_arrays()
    for name in pnp.QUANTITIES + pnp.NOISE:
        arrays[name] = arrays[name][:, 0]
    with pytest.raises(TableError, match=r"veb has shape \(2, 2, 2, 2\)"):
        pnp.load(write_small(tmp_path / "pnp.npz", arrays))


@pytest.mark.parametrize("meta, message", [
    ({"axes": ["corner", "units", "current", "temp"]}, "gives axes"),
    ({"axes": ["corner", "units", "sheet", "current", "temp"]}, "gives axes"),
    ({"noise_axes": None}, "gives noise_axes None"),
])
def test_table_of_other_axes_raises(tmp_path, meta, message):
    with pytest.raises(TableError, match=message):
        pnp.load(write_small(tmp_path / "pnp.npz", small_arrays(), **meta))


@pytest.mark.parametrize("name, labels, message", [
    ("sheet", np.array(["typical", "lw", "high"]), "sheet 'lw' is none of typical, low, high"),
    ("sheet", np.array(["typical", "nom", "high"]), "sheet 'nom' is none of"),
    ("sheet", np.array(["typical", "typical", "high"]), "sheet repeats a label"),
    ("sheet", np.array([0, 1, 2]), "sheet is not a list of labels"),
    ("sheet", np.array(["typical low high"]), "sheet 'typical low high' is none of"),
    ("corner", np.array(["tt", "nokit"]), "corner 'nokit' is none of"),
])
def test_table_of_garbled_labels_raises(tmp_path, name, labels, message):
    arrays = small_arrays()
    arrays[name] = labels
    with pytest.raises(TableError, match=message):
        pnp.load(write_small(tmp_path / "pnp.npz", arrays))


# interpolation between unequal values, in both orders

@pytest.mark.parametrize("low, high", [(0.6, 0.8), (0.8, 0.6)])
def test_veb_is_linear_in_log_current_and_temp(tmp_path, low, high):
    arrays = small_arrays()
    arrays["veb"][1, 0, 1] = [[low, low], [high, high]]
    arrays["veb"][0, 0, 0] = 0.0
    table = pnp.load(write_small(tmp_path / "pnp.npz", arrays))
    assert table.lookup("veb", 1e-7 * 10 ** -0.5, 50.0, "ss", 8) == pytest.approx(low + (high - low) / 4)

    arrays["veb"][1, 0, 1] = [[low, high], [low, high]]
    table = pnp.load(write_small(tmp_path / "pnp.npz", arrays))
    assert table.lookup("veb", 1e-7, 25.0, "ss", 8) == pytest.approx(low + (high - low) / 4)


@pytest.mark.parametrize("low, high", [(1e-9, 1e-7), (1e-7, 1e-9)])
def test_spanning_quantities_interpolate_as_logarithms(tmp_path, low, high):
    arrays = small_arrays()
    arrays["ib"][0, 0, 1] = [[low, low], [high, high]]
    arrays["noise_1k"][0, 0, 1] = [[low, high], [low, high]]
    table = pnp.load(write_small(tmp_path / "pnp.npz", arrays))
    quarter = low * (high / low) ** 0.25
    assert table.lookup("ib", 1e-7 * 10 ** -0.5, 50.0, "tt", 8) == pytest.approx(quarter)
    assert table.lookup("noise_1k", 1e-7, 25.0, "tt", 8) == pytest.approx(quarter)


@pytest.mark.parametrize("sheets", [("typical", "low", "high"), ("high", "typical", "low")])
def test_sheet_is_taken_by_label(tmp_path, sheets):
    arrays = small_arrays(sheets)
    levels = {"typical": 0.70, "low": 0.69, "high": 0.71}
    for index, sheet in enumerate(sheets):
        arrays["veb"][:, index] = levels[sheet]
        arrays["noise_10k"][:, index] = levels[sheet] * 1e-7
    table = pnp.load(write_small(tmp_path / "pnp.npz", arrays))
    for sheet, level in levels.items():
        assert table.lookup("veb", 1e-7, 50.0, "ss", 8, sheet) == pytest.approx(level)
        assert table.lookup("noise_10k", 1e-7, 50.0, "tt", 1, sheet=sheet) == pytest.approx(level * 1e-7)


# assembly of raw plots

def raw_plot(vectors, name):
    points = len(next(iter(vectors.values())))
    lines = ["Title: pnp", "Date: now", f"Plotname: {name}", "Flags: real", f"No. Variables: {len(vectors)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{key}\tvoltage" for index, key in enumerate(vectors)]
    data = np.column_stack([np.asarray(values, dtype="<f8") for values in vectors.values()])
    return ("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes()


def dc_plots(temps=None, label=None, collector=0.9):
    plots = []
    for current in pnp.CURRENTS:
        temp = pnp.TEMPS if temps is None else temps
        flat = np.full(len(pnp.TEMPS), current)
        vectors = {"temp-sweep": temp}
        for count in pnp.UNITS:
            vectors[f"v(e{count})"] = np.full(len(pnp.TEMPS), 0.7)
            vectors[f"i(vc{count})"] = collector * flat
            vectors[f"i(vb{count})"] = 0.1 * flat
        vectors["current"] = flat if label is None else np.full(len(pnp.TEMPS), label)
        plots.append(raw_plot(vectors, "DC transfer characteristic"))
    return plots


def test_dc_plots_are_read(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_bytes(b"".join(dc_plots()))
    veb, ic, ib = pnp.read_dc(path)
    assert veb.shape == (len(pnp.UNITS), 21, 34)
    assert ic[2, 20, 0] == pytest.approx(0.9e-4)


@pytest.mark.parametrize("change, message", [
    ({"temps": pnp.TEMPS + 1}, "temperature is -39"),
    ({"label": 3e-8}, "current is 3e-08"),
    ({"collector": 0.91}, "emitter current of 1 units"),
])
def test_dc_plot_off_the_grid_raises(tmp_path, change, message):
    path = tmp_path / "dc.raw"
    path.write_bytes(b"".join(dc_plots(**change)))
    with pytest.raises(TableError, match=message):
        pnp.read_dc(path)


@pytest.mark.parametrize("keep, message", [(20, "holds 20 plots, expected 21"), (-1, "cut short")])
def test_dc_file_short_raises(tmp_path, keep, message):
    plots = dc_plots()
    path = tmp_path / "dc.raw"
    path.write_bytes(b"".join(plots[:keep]) if keep > 0 else b"".join(plots)[:-100])
    with pytest.raises(TableError, match=message):
        pnp.read_dc(path)


def noise_plots(generators=None):
    plots = []
    for count in pnp.UNITS:
        for current in pnp.CURRENTS:
            for temp in pnp.NOISE_TEMPS:
                vectors = {"frequency": pnp.FREQUENCIES, "units": [count, count], "current": [current, current],
                           "noise_temp": [temp, temp], "onoise_spectrum": [2e-8, 1e-8]}
                for index in range(1, (generators or count) + 1):
                    prefix = f"onoise_q.xu{count}_{index}.q{pnp.DEVICE.lower()}"
                    vectors[prefix] = [1e-8, 1e-8]
                    vectors[prefix + "_1overf"] = [1e-8, 3e-9]
                plots.append(raw_plot(vectors, "Noise Spectral Density Curves"))
    return plots


def test_noise_plots_sum_the_units(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(b"".join(noise_plots()))
    total, flicker = pnp.read_noise(path)
    assert total.shape == flicker.shape == (len(pnp.UNITS), 21, 3, 2)
    assert pnp.UNITS == (1, 8, 24, 48)
    assert flicker[2, 0, 0, 0] == pytest.approx(1e-8 * math.sqrt(24))
    assert flicker[3, 0, 0, 0] == pytest.approx(1e-8 * math.sqrt(48))


def test_noise_plot_missing_a_unit_raises(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(b"".join(noise_plots(generators=1)))
    with pytest.raises(TableError, match="1 flicker generators for 8 units"):
        pnp.read_noise(path)


def test_assembly_without_a_run_raises(tmp_path, library):
    with pytest.raises(TableError, match="no run folder for pnp_tt_typical, pnp_tt_low, "):
        pnp.assemble({}, tmp_path, library.parent)


@pytest.mark.parametrize("absent", ["pnp_tt_typical", "pnp_ss_high", "pnp_fs_low"])
def test_assembly_without_one_sheet_run_raises(tmp_path, library, absent):
    folders = {deck.name: tmp_path / deck.name for deck in pnp.decks(library.parent) if deck.name != absent}
    assert len(folders) == 14
    with pytest.raises(TableError, match=f"no run folder for {absent}$"):
        pnp.assemble(folders, tmp_path, library.parent)
    assert not (tmp_path / "pnp.npz").exists()
