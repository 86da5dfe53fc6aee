import math

import numpy as np
import pytest

from kaygap.lookup import MosTable, interpolate, load_mos
from kaygap.store import TableError, save

CORNERS = np.array(["tt", "ss", "ff"])
TEMPS = np.array([-40.0, 27.0, 125.0])
LENGTHS = np.array([0.15, 0.5, 1.0, 4.0])
VSBS = np.array([0.0, 0.2, 0.4])
VDSS = np.linspace(0.0, 1.8, 7)
VGSS = np.linspace(0.0, 1.8, 73)
NOISE_VDSS = np.linspace(0.0, 1.8, 4)
NOISE_VGSS = np.linspace(0.0, 1.8, 19)
WIDTH = 2.0
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd", "cgso", "cgdo", "capbd", "capbs", "vth")
NOISE = ("thermal_1k", "thermal_10k", "flicker_1k", "flicker_10k")


def grid(vds, vgs):
    shape = (len(CORNERS), len(TEMPS), len(LENGTHS), len(VSBS), len(vds), len(vgs))
    axes = (np.arange(len(CORNERS)), TEMPS, LENGTHS, VSBS, vds, vgs)
    return [axis.reshape([-1 if k == n else 1 for k in range(6)]) for n, axis in enumerate(axes)], shape


def multilinear(scale, corner, temp, length, vsb, vds, vgs):
    """Linear in every axis (in log(length) for length), with cross terms."""
    return scale * (3 + corner + 0.01 * temp + 0.5 * np.log(length) + 2 * vsb + 0.7 * vds + 1.3 * vgs
                    + 0.4 * vds * vgs + 0.002 * temp * np.log(length) + 0.3 * vsb * vgs)


def ekv(vgs, vt, n=1.3, thermal=0.02585, current=1e-6):
    """id of an EKV-style curve from weak to strong inversion, and its exact gm."""
    x = (vgs - vt) / (2 * n * thermal)
    softplus = np.logaddexp(0.0, x)
    return current * softplus**2, current * softplus / (n * thermal) / (1 + np.exp(-x))


def table_arrays():
    axes, shape = grid(VDSS, VGSS)
    arrays = {"corner": CORNERS, "temp": TEMPS, "length": LENGTHS, "vsb": VSBS, "vds": VDSS, "vgs": VGSS,
              "noise_vds": NOISE_VDSS, "noise_vgs": NOISE_VGSS}
    for number, name in enumerate(QUANTITIES):
        arrays[name] = np.broadcast_to(multilinear(number + 1, *axes), shape).copy()
    noise_axes, noise_shape = grid(NOISE_VDSS, NOISE_VGSS)
    for number, name in enumerate(NOISE):
        arrays[name] = np.broadcast_to(multilinear(1e-24 * (number + 1), *noise_axes), noise_shape).copy()
    return arrays


def ekv_arrays():
    arrays = table_arrays()
    axes, shape = grid(VDSS, VGSS)
    vt = 0.45 + 0.02 * axes[2] ** -0.5 + 0.1 * axes[3] - 0.001 * axes[1]
    current, gm = ekv(axes[5], vt)
    arrays["id"] = np.broadcast_to(current, shape).copy()
    arrays["gm"] = np.broadcast_to(gm, shape).copy()
    return arrays


def write(path, arrays, polarity="n", **meta):
    description = {"kind": "mos", "device": "nfet_01v8" if polarity == "n" else "pfet_01v8",
                   "model": "sky130_fd_pr__nfet_01v8", "polarity": polarity, "width": WIDTH}
    description.update(meta)
    return save(path, arrays, description)


@pytest.fixture
def table(tmp_path):
    return MosTable.load(write(tmp_path / "mos" / "nfet_01v8.npz", table_arrays()))


@pytest.fixture
def ekv_table(tmp_path):
    return MosTable.load(write(tmp_path / "ekv.npz", ekv_arrays()))


def test_grid_points_exact(table):
    arrays = table_arrays()
    for c, t, l, s, d, g in ((0, 0, 0, 0, 0, 0), (2, 2, 3, 2, 6, 72), (1, 1, 2, 1, 3, 40), (0, 2, 1, 0, 5, 7)):
        for name in ("id", "cgd", "vth"):
            value = table.lookup(name, LENGTHS[l], VDSS[d], VSBS[s], TEMPS[t], CORNERS[c], vgs=VGSS[g])
            assert value == arrays[name][c, t, l, s, d, g]


def test_multilinear_between_grid_points(table):
    bias = dict(length=0.7, vds=0.95, vsb=0.13, temp=61.0, corner="ss")
    for vgs in (0.0123, 0.8, 1.79):
        expected = multilinear(2, 1, 61.0, 0.7, 0.13, 0.95, vgs)
        assert table.lookup("gm", vgs=vgs, **bias) == pytest.approx(expected, rel=1e-12)
    noise = table.lookup("flicker_10k", vgs=0.42, **bias)
    assert noise == pytest.approx(multilinear(4e-24, 1, 61.0, 0.7, 0.13, 0.95, 0.42), rel=1e-12)


def test_ratios(table):
    bias = dict(length=1.0, vds=0.6, vgs=0.9)
    values = {name: table.lookup(name, **bias) for name in ("id", "gm", "gds", "cgg")}
    assert table.lookup("gm_id", **bias) == pytest.approx(values["gm"] / values["id"], rel=1e-14)
    assert table.lookup("gm_gds", **bias) == pytest.approx(values["gm"] / values["gds"], rel=1e-14)
    assert table.lookup("ft", **bias) == pytest.approx(values["gm"] / (2 * math.pi * values["cgg"]), rel=1e-14)
    assert table.lookup("id_w", **bias) == pytest.approx(values["id"] / WIDTH, rel=1e-14)
    assert table.lookup("cgg_w", **bias) == pytest.approx(values["cgg"] / WIDTH, rel=1e-14)


def test_array_in_array_out(table):
    vgs = np.array([0.1, 0.55, 1.3])
    values = table.lookup("gds", 0.5, 0.9, vgs=vgs)
    assert isinstance(values, np.ndarray) and values.shape == (3,)
    assert values == pytest.approx([table.lookup("gds", 0.5, 0.9, vgs=v) for v in vgs], rel=1e-14)
    assert isinstance(table.lookup("gds", 0.5, 0.9, vgs=0.55), float)
    with pytest.raises(ValueError, match="vgs must be a single value or a 1-D array"):
        table.lookup("gds", 0.5, 0.9, vgs=np.zeros((2, 2)))
    with pytest.raises(ValueError, match="length must be a single value"):
        table.lookup("gds", np.array([0.5, 1.0]), 0.9, vgs=0.55)
    with pytest.raises(TableError, match="vgs 1.9 is outside the table"):
        table.lookup("vgs", 0.5, 0.9, vgs=1.9)


@pytest.mark.parametrize("name, bias, shown", [
    ("temp", dict(temp=125.0 + 1e-6), "temp 125"),
    ("temp", dict(temp=-40.0 - 1e-6), "temp -40"),
    ("length", dict(length=0.149), "length 0.149"),
    ("length", dict(length=4.0001), "length 4.0001"),
    ("vsb", dict(vsb=-1e-6), "vsb -1e-06"),
    ("vsb", dict(vsb=0.41), "vsb 0.41"),
    ("vds", dict(vds=1.8 + 1e-8), "vds 1.8"),
    ("vgs", dict(vgs=-1e-8), "vgs -1e-08"),
    ("vgs", dict(vgs=np.array([0.5, 1.81])), "vgs 1.81"),
])
def test_out_of_range_names_axis(table, name, bias, shown):
    arguments = dict(length=1.0, vds=0.9, vgs=0.9)
    arguments.update(bias)
    with pytest.raises(TableError, match=f"{shown}.* is outside the table"):
        table.lookup("id", **arguments)


def test_within_tolerance_of_axis_end(table):
    assert table.lookup("id", 4.0 * (1 + 1e-12), 1.8 + 1e-10, vgs=1.8) == table.lookup("id", 4.0, 1.8, vgs=1.8)


def test_noise_axes_out_of_range():
    axes = {"noise_vds": NOISE_VDSS, "noise_vgs": NOISE_VGSS}
    values = np.zeros((len(NOISE_VDSS), len(NOISE_VGSS)))
    with pytest.raises(TableError, match="noise_vgs 1.9 is outside the table, 0 to 1.8"):
        interpolate(axes, values, {"noise_vds": 0.3, "noise_vgs": 1.9})
    with pytest.raises(TableError, match="noise_vds nan is not a finite number"):
        interpolate(axes, values, {"noise_vds": math.nan, "noise_vgs": 0.3})
    with pytest.raises(ValueError, match="point names noise_vds, the axes are noise_vds, noise_vgs"):
        interpolate(axes, values, {"noise_vds": 0.3})


def test_single_point_and_logarithmic_axes():
    axes = {"temp": np.array([27.0]), "length": np.array([0.5, 2.0])}
    values = np.array([[1.0, 3.0]])
    assert interpolate(axes, values, {"temp": 27.0, "length": 1.0}, log=("length",)) == pytest.approx(2.0, rel=1e-15)
    assert interpolate(axes, values, {"temp": 27.0, "length": np.array([0.5, 2.0])}).tolist() == [1.0, 3.0]
    with pytest.raises(TableError, match="temp 27.001 is outside the table, 27 to 27"):
        interpolate(axes, values, {"temp": 27.001, "length": 1.0})
    with pytest.raises(TableError, match="axis temp starts at -27, so it has no logarithm"):
        interpolate({"temp": np.array([-27.0, 28.0])}, np.zeros(2), {"temp": 0.5}, log=("temp",))


def test_log_axis_slack_is_a_ratio():
    # a decade axis from 10 nA holds its low end to a part in 1e8, not to 1e-9 of its span in amperes
    axes = {"current": np.array([1e-8, 1e-6, 1e-4])}
    values = np.array([1.0, 2.0, 3.0])
    assert interpolate(axes, values, {"current": 1e-8 * (1 - 1e-12)}, log=("current",)) == 1.0
    for current in (1e-8 * (1 - 1e-6), 1e-4 * (1 + 1e-6)):
        with pytest.raises(TableError, match="current"):
            interpolate(axes, values, {"current": current}, log=("current",))
    with pytest.raises(TableError, match="not above zero"):
        interpolate(axes, values, {"current": -1e-6}, log=("current",))


def test_unknown_corner_and_output(table):
    with pytest.raises(TableError, match="no corner 'sf', only tt, ss, ff"):
        table.lookup("id", 1.0, 0.9, corner="sf", vgs=0.9)
    with pytest.raises(TableError, match="no output 'gain'"):
        table.lookup("gain", 1.0, 0.9, vgs=0.9)


def test_exactly_one_bias(table):
    with pytest.raises(ValueError, match="exactly one of vgs and gm_id"):
        table.lookup("id", 1.0, 0.9, vgs=0.9, gm_id=10.0)
    with pytest.raises(ValueError, match="exactly one of vgs and gm_id"):
        table.lookup("id", 1.0, 0.9)


def bisect(function, target, low, high):
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if function(middle) > target else (low, middle)
    return 0.5 * (low + high)


def test_gm_id_inversion_ekv(ekv_table):
    # on grid points of every other axis, so only the vgs interpolation is tested
    length, vsb, temp = 0.5, 0.2, 125.0
    vt = 0.45 + 0.02 * length ** -0.5 + 0.1 * vsb - 0.001 * temp
    for target in (24.0, 15.0, 8.0, 4.0):
        expected = bisect(lambda v: (lambda i, g: g / i)(*ekv(v, vt)), target, 0.0, 1.8)
        found = ekv_table.lookup("vgs", length, 0.9, vsb, temp, gm_id=target)
        assert found == pytest.approx(expected, abs=1e-3)
        assert ekv_table.lookup("gm_id", length, 0.9, vsb, temp, vgs=found) == pytest.approx(target, rel=1e-12)

    targets = np.array([20.0, 10.0])
    values = ekv_table.lookup("id", length, 0.9, vsb, temp, gm_id=targets)
    assert values == pytest.approx([ekv_table.lookup("id", length, 0.9, vsb, temp, gm_id=t) for t in targets])
    noise = ekv_table.lookup("thermal_1k", length, 0.9, vsb, temp, gm_id=10.0)
    vgs = ekv_table.lookup("vgs", length, 0.9, vsb, temp, gm_id=10.0)
    assert noise == ekv_table.lookup("thermal_1k", length, 0.9, vsb, temp, vgs=vgs)


def test_gm_id_beyond_curve(ekv_table):
    top = ekv_table.lookup("gm_id", 1.0, 0.9, vgs=0.0)
    bottom = ekv_table.lookup("gm_id", 1.0, 0.9, vgs=1.8)
    assert ekv_table.lookup("vgs", 1.0, 0.9, gm_id=top) == 0.0
    assert ekv_table.lookup("vgs", 1.0, 0.9, gm_id=bottom) == pytest.approx(1.8, abs=1e-12)
    with pytest.raises(TableError, match="gm_id .* is outside .* the falling side of gm/ID"):
        ekv_table.lookup("vgs", 1.0, 0.9, gm_id=top * (1 + 1e-6))
    with pytest.raises(TableError, match="gm_id .* is outside"):
        ekv_table.lookup("vgs", 1.0, 0.9, gm_id=bottom * (1 - 1e-6))


def tent_arrays(peaks, tail=False):
    """gm/ID that rises to 30 /V at a peak vgs per length and falls by 10 /V per volt above it."""
    arrays = table_arrays()
    axes, shape = grid(VDSS, VGSS)
    peak = np.array([peaks[0], peaks[0], peaks[1], peaks[1]]).reshape(1, 1, -1, 1, 1, 1)
    ratio = 30 - 10 * np.abs(axes[5] - peak)
    if tail:
        ratio = np.where(axes[5] > 1.2, ratio + 20 * (axes[5] - 1.2), ratio)
    arrays["id"] = np.full(shape, 1e-6)
    arrays["gm"] = np.broadcast_to(1e-6 * ratio, shape).copy()
    return arrays


@pytest.mark.parametrize("peaks", [(0.3, 0.6), (0.6, 0.3)])
def test_peak_picking(tmp_path, peaks):
    tent = MosTable.load(write(tmp_path / "tent.npz", tent_arrays(peaks)))
    for length, peak in ((0.5, peaks[0]), (1.0, peaks[1])):
        for target in (29.0, 25.0):
            found = tent.lookup("vgs", length, 0.9, gm_id=target)
            assert found == pytest.approx(peak + (30 - target) / 10, abs=1e-9)
        with pytest.raises(TableError, match="gm_id 30.1 is outside"):
            tent.lookup("vgs", length, 0.9, gm_id=30.1)


def test_falling_side_ends_where_gm_id_rises(tmp_path):
    tent = MosTable.load(write(tmp_path / "tail.npz", tent_arrays((0.3, 0.3), tail=True)))
    assert tent.lookup("vgs", 1.0, 0.9, gm_id=22.0) == pytest.approx(1.1, abs=1e-9)
    with pytest.raises(TableError, match="gm_id 20.5 is outside 21 to 30"):
        tent.lookup("vgs", 1.0, 0.9, gm_id=20.5)


def test_ripple_on_the_falling_side_does_not_end_it(tmp_path):
    # at vgs 0.5 the tent rises by a part in 1e4 over its value at 0.475, as the solver's
    # ripple does on a subthreshold plateau
    arrays = tent_arrays((0.3, 0.3))
    arrays["gm"][..., np.isclose(VGSS, 0.5)] = 1e-6 * 28.25 * 1.0001
    rippled = MosTable.load(write(tmp_path / "ripple.npz", arrays))
    assert rippled.lookup("vgs", 1.0, 0.9, gm_id=22.0) == pytest.approx(1.1, abs=1e-9)
    assert rippled.lookup("vgs", 1.0, 0.9, gm_id=29.0) == pytest.approx(0.4, abs=1e-9)
    assert rippled.lookup("vgs", 1.0, 0.9, gm_id=28.0) == pytest.approx(0.5, abs=1e-9)


def test_ratio_undefined_without_current(tmp_path):
    arrays = ekv_arrays()
    arrays["id"][:, :, :, :, 0, :] = 0.0
    dead = MosTable.load(write(tmp_path / "dead.npz", arrays))
    with pytest.raises(TableError, match="gm_id is undefined where id is not positive"):
        dead.lookup("gm_id", 1.0, 0.0, vgs=0.9)
    with pytest.raises(TableError, match="gm_id is undefined where id is not positive"):
        dead.lookup("gm_id", 1.0, 0.1, vgs=0.9)
    with pytest.raises(TableError, match="no drain current anywhere along vgs"):
        dead.lookup("vgs", 1.0, 0.0, gm_id=10.0)
    expected = arrays["gm"][0, 1, 2, 0, 1, 36] / arrays["id"][0, 1, 2, 0, 1, 36]
    assert dead.lookup("gm_id", 1.0, VDSS[1], vgs=VGSS[36]) == expected
    assert isinstance(dead.lookup("id", 1.0, 0.3, gm_id=10.0), float)


def test_p_device_reads_the_same(tmp_path, ekv_table):
    arrays = ekv_arrays()
    pfet = MosTable.load(write(tmp_path / "pfet.npz", arrays, polarity="p", model="sky130_fd_pr__pfet_01v8"))
    assert pfet.polarity == "p"
    for out in ("id", "gm_id", "vth", "thermal_10k", "vgs"):
        assert pfet.lookup(out, 0.5, 1.2, 0.2, gm_id=12.0) == ekv_table.lookup(out, 0.5, 1.2, 0.2, gm_id=12.0)
        assert pfet.lookup(out, 0.5, 1.2, 0.2, vgs=0.7) == ekv_table.lookup(out, 0.5, 1.2, 0.2, vgs=0.7)


def test_load_mos_by_device(tmp_path):
    write(tmp_path / "mos" / "nfet_01v8.npz", table_arrays())
    assert load_mos("nfet_01v8", folder=tmp_path).device == "nfet_01v8"
    write(tmp_path / "mos" / "nfet_03v3_nvt.npz", table_arrays())
    with pytest.raises(TableError, match="holds nfet_01v8, not nfet_03v3_nvt"):
        load_mos("nfet_03v3_nvt", folder=tmp_path)
    with pytest.raises(TableError, match="no table at"):
        load_mos("pfet_01v8", folder=tmp_path)


def test_garbled_file(tmp_path):
    path = write(tmp_path / "cut.npz", table_arrays())
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(TableError, match="is not a readable table"):
        MosTable.load(path)


def test_file_lacking_gm(tmp_path):
    arrays = table_arrays()
    del arrays["gm"]
    with pytest.raises(TableError, match="lacks gm"):
        MosTable.load(write(tmp_path / "nogm.npz", arrays))


def test_array_of_wrong_shape(tmp_path):
    arrays = table_arrays()
    arrays["cgs"] = arrays["cgs"][:, :, :, :, :, :-1]
    with pytest.raises(TableError, match=r"cgs has shape \(3, 3, 4, 3, 7, 72\), .* give \(3, 3, 4, 3, 7, 73\)"):
        MosTable.load(write(tmp_path / "shape.npz", arrays))
    arrays = table_arrays()
    arrays["flicker_1k"] = arrays["flicker_1k"][:, :, :, :, :-1]
    with pytest.raises(TableError, match="flicker_1k has shape"):
        MosTable.load(write(tmp_path / "noise.npz", arrays))


@pytest.mark.parametrize("name, axis", [
    ("vds", VDSS[::-1]),
    ("length", np.array([0.15, 0.5, 0.5, 4.0])),
    ("noise_vgs", np.concatenate([NOISE_VGSS[:5], NOISE_VGSS[4:5] - 0.01, NOISE_VGSS[6:]])),
])
def test_axis_not_ascending(tmp_path, name, axis):
    arrays = table_arrays()
    arrays[name] = axis
    with pytest.raises(TableError, match=f"axis {name} is not strictly ascending"):
        MosTable.load(write(tmp_path / "order.npz", arrays))


@pytest.mark.parametrize("meta, message", [
    ({"polarity": "x"}, "polarity 'x', not n or p"),
    ({"width": 0}, "width 0, not a positive number"),
    ({"width": "2"}, "width '2', not a positive number"),
    ({"kind": "pnp"}, "holds a pnp table, not a mos table"),
])
def test_garbled_description(tmp_path, meta, message):
    with pytest.raises(TableError, match=message):
        MosTable.load(write(tmp_path / "meta.npz", table_arrays(), **meta))


def test_corner_labels_checked(tmp_path):
    arrays = table_arrays()
    arrays["corner"] = np.array(["tt", "ss", "tt"])
    with pytest.raises(TableError, match="corner repeats a label"):
        MosTable.load(write(tmp_path / "corner.npz", arrays))
