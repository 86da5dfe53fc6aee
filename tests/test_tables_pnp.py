import math
import re
from pathlib import Path

import numpy as np
import pytest

from kaygap import pnp
from kaygap.store import TableError, save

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
    assert [deck.name for deck in decks] == ["pnp_tt", "pnp_ss", "pnp_ff", "pnp_sf", "pnp_fs"]
    for deck in decks:
        lines = deck.text.splitlines()
        for count in pnp.UNITS:
            units = [line for line in lines if line.startswith(f"xu{count}_")]
            assert len(units) == count
            assert all(line.split()[1:4] == [f"c{count}", f"b{count}", f"e{count}"] for line in units)
            assert not any(re.search(r"\b(m|mult)\s*=", line) for line in units)
        assert deck.text.count("dc temp -40 125 5") == len(pnp.CURRENTS)
        assert sum(line.startswith("noise ") for line in lines) == len(pnp.UNITS) * len(pnp.CURRENTS) * 3


# built table against hand figures

def test_veb_tempco_at_2ua(table):
    slope = (table.lookup("veb", 2e-6, 32) - table.lookup("veb", 2e-6, 22)) / 10
    assert -2.1e-3 < slope < -1.6e-3


def test_veb_step_of_24_units(table):
    step = table.lookup("veb", 2e-6, 27) - table.lookup("veb", 2e-6, 27, units=24)
    assert step == pytest.approx(thermal_voltage(27) * math.log(24), rel=0.015)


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
    corner = table.arrays["veb"][0, 0]
    expected = corner[0, 0] if current == 1e-8 else corner[-1, -1]
    assert table.lookup("veb", current, temp) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("label", [{"corner": "typ"}, {"units": 3}, {"units": True}])
def test_unknown_label_raises(table, label):
    with pytest.raises(TableError, match="has no"):
        table.lookup("veb", 2e-6, 27, **label)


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


def small_arrays():
    rising = np.array([[0.6, 0.8], [0.6, 0.8]])
    arrays = {"corner": np.array(["tt", "ss"], dtype="<U8"), "units": np.array([1, 8]),
              "current": np.array([1e-8, 1e-6]), "temp": np.array([0.0, 100.0]), "noise_temp": np.array([0.0, 100.0])}
    for name in pnp.QUANTITIES + pnp.NOISE:
        arrays[name] = np.broadcast_to(rising[:, None, None, :] if name == "veb" else 1.0, (2, 2, 2, 2)).copy()
    return arrays


def write_small(path, arrays):
    return save(path, arrays, {"kind": "pnp", "device": pnp.DEVICE})


def test_table_without_veb_raises(tmp_path):
    arrays = small_arrays()
    del arrays["veb"]
    with pytest.raises(TableError, match="lacks veb"):
        pnp.load(write_small(tmp_path / "pnp.npz", arrays))


def test_table_of_wrong_shape_raises(tmp_path):
    arrays = small_arrays()
    arrays["flicker_1k"] = arrays["flicker_1k"][:, :, :1]
    with pytest.raises(TableError, match="flicker_1k has shape"):
        pnp.load(write_small(tmp_path / "pnp.npz", arrays))


# interpolation between unequal values, in both orders

@pytest.mark.parametrize("low, high", [(0.6, 0.8), (0.8, 0.6)])
def test_veb_is_linear_in_log_current_and_temp(tmp_path, low, high):
    arrays = small_arrays()
    arrays["veb"][1, 1] = [[low, low], [high, high]]
    arrays["veb"][0, 0] = 0.0
    table = pnp.load(write_small(tmp_path / "pnp.npz", arrays))
    assert table.lookup("veb", 1e-7 * 10 ** -0.5, 50.0, "ss", 8) == pytest.approx(low + (high - low) / 4)

    arrays["veb"][1, 1] = [[low, high], [low, high]]
    table = pnp.load(write_small(tmp_path / "pnp.npz", arrays))
    assert table.lookup("veb", 1e-7, 25.0, "ss", 8) == pytest.approx(low + (high - low) / 4)


@pytest.mark.parametrize("low, high", [(1e-9, 1e-7), (1e-7, 1e-9)])
def test_spanning_quantities_interpolate_as_logarithms(tmp_path, low, high):
    arrays = small_arrays()
    arrays["ib"][0, 1] = [[low, low], [high, high]]
    arrays["noise_1k"][0, 1] = [[low, high], [low, high]]
    table = pnp.load(write_small(tmp_path / "pnp.npz", arrays))
    quarter = low * (high / low) ** 0.25
    assert table.lookup("ib", 1e-7 * 10 ** -0.5, 50.0, "tt", 8) == pytest.approx(quarter)
    assert table.lookup("noise_1k", 1e-7, 25.0, "tt", 8) == pytest.approx(quarter)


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
    assert veb.shape == (3, 21, 34)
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
    assert total.shape == flicker.shape == (3, 21, 3, 2)
    assert flicker[2, 0, 0, 0] == pytest.approx(1e-8 * math.sqrt(24))


def test_noise_plot_missing_a_unit_raises(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(b"".join(noise_plots(generators=1)))
    with pytest.raises(TableError, match="1 flicker generators for 8 units"):
        pnp.read_noise(path)


def test_assembly_without_a_run_raises(tmp_path, library):
    with pytest.raises(TableError, match="no run folder for pnp_tt"):
        pnp.assemble({}, tmp_path, library.parent)
