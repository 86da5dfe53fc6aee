import math

import numpy as np
import pytest

from conftest import run_ngspice
from kaygap import mos
from kaygap.kit import combined_library, header
from kaygap.lookup import MosTable, load_unit
from kaygap.raw import read_raw

BOLTZMANN_OVER_Q = 8.617333262e-5


@pytest.fixture(scope="module")
def mos_tables(tables):
    return {device: MosTable.load(tables / "mos" / f"{device}.npz") for device in mos.DEVICES}


def slope_factor(table, length, temp=27.0):
    """n of the weak-inversion peak of gm/ID, in saturation at VDS 0.9 V."""
    vgs = np.array(mos.VGS)
    current = table.lookup("id", length=length, vds=0.9, vgs=vgs, temp=temp)
    ratio = table.lookup("gm_id", length=length, vds=0.9, vgs=vgs[current > 1e-12], temp=temp)
    return 1.0 / (ratio.max() * BOLTZMANN_OVER_Q * (temp + 273.15))


@pytest.mark.parametrize("device", list(mos.DEVICES))
def test_weak_inversion_gm_id_gives_a_slope_factor_of_a_bulk_device(mos_tables, device):
    table = mos_tables[device]
    factors = {length: slope_factor(table, length) for length in mos.DEVICES[device][1]}
    assert all(1.1 <= factor <= 1.7 for factor in factors.values()), factors


@pytest.mark.parametrize("device", list(mos.DEVICES))
def test_gm_id_of_10_is_reached_at_every_corner_temperature_and_length(mos_tables, device):
    table = mos_tables[device]
    for corner in table.corners:
        for temp in table.axes["temp"]:
            for length in table.axes["length"]:
                point = {"length": length, "vds": 0.9, "temp": temp, "corner": corner}
                vgs = table.lookup("vgs", gm_id=10.0, **point)
                assert table.lookup("gm_id", vgs=vgs, **point) == pytest.approx(10.0, rel=1e-2)


def test_table_grid_is_the_one_asked_for(mos_tables):
    for device, table in mos_tables.items():
        lengths = table.axes["length"]
        assert len(lengths) >= 8 and lengths[-1] == 20.0
        assert lengths[0] == (0.35 if device == "pfet_01v8_lvt" else 0.15)
        assert np.allclose(np.diff(table.axes["vgs"]), 0.025) and table.axes["vgs"][-1] == pytest.approx(1.8)
        assert np.diff(table.axes["vds"]).max() <= 0.1 + 1e-9 and table.axes["vds"][-1] == pytest.approx(2.0)
        assert list(table.axes["vsb"]) == [0.0, 0.2, 0.4]
        assert list(table.axes["temp"]) == [-40.0, 27.0, 125.0]
        assert table.corners == ("tt", "ss", "ff", "sf", "fs")


# one bias of every type, on the grid, solved again by a plain operating point and a
# noise run of its own; the table holds the channel current, while i(vd) would add the
# drain junction and its gmin, which is 0.5 % of the 0.2 nA of pfet_01v8 here
BIAS = {"length": 2.0, "vgs": 0.7, "vds": 0.9, "vsb": 0.2}


def direct_deck():
    lines = ["direct operating points of the four types", header(combined_library(), "tt").rstrip()]
    for index, device in enumerate(mos.DEVICES, start=1):
        sign = 1 if mos.DEVICES[device][0] == "n" else -1
        lines += [f"vg{index} g{index} 0 dc {sign * BIAS['vgs']:g} ac 1", f"vd{index} d{index} 0 {sign * BIAS['vds']:g}",
                  f"vb{index} b{index} 0 {-sign * BIAS['vsb']:g}", f"h{index} out{index} 0 vd{index} 1",
                  f"xm{index} d{index} g{index} 0 b{index} sky130_fd_pr__{device} w={mos.WIDTH:g} l={BIAS['length']:g}"]

    # noise before the operating point, so that no analysis starts from another's point
    lines += [".control", "option temp=27", "set filetype=binary", "set appendwrite"]
    for index, device in enumerate(mos.DEVICES, start=1):
        lines += [f"noise v(out{index}) vg{index} dec 1 1k 10k 1", "setplot noise1", "write noise.raw", "destroy all"]
    lines.append("op")
    for index, device in enumerate(mos.DEVICES, start=1):
        name = f"@m.xm{index}.msky130_fd_pr__{device}"
        lines.append(f"echo direct op {device} $&{name}[id] $&{name}[gm] $&{name}[gds]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("direct")
    log = run_ngspice(folder, direct_deck())
    records = {}
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ["direct", "op"]:
            records["op", words[2]] = [abs(float(word)) for word in words[3:]]
    plots = read_raw(folder / "noise.raw")
    assert len(plots) == len(mos.DEVICES) and len(records) == len(mos.DEVICES), log
    for index, (device, plot) in enumerate(zip(mos.DEVICES, plots), start=1):
        name = f"onoise.m.xm{index}.msky130_fd_pr__{device}"
        records["noise", device] = [*plot[f"{name}.id"].real, *plot[f"{name}.1overf"].real]
    return records


@pytest.mark.parametrize("device", list(mos.DEVICES))
def test_id_gm_gds_match_a_direct_operating_point(mos_tables, direct, device):
    looked = [mos_tables[device].lookup(name, **BIAS) for name in ("id", "gm", "gds")]
    assert looked == pytest.approx(direct["op", device], rel=5e-3)


@pytest.mark.parametrize("device", list(mos.DEVICES))
def test_drain_noise_matches_a_direct_noise_run(mos_tables, direct, device):
    # the noise run gives densities in A/sqrt(Hz), the table power densities
    thermal_1k, thermal_10k, flicker_1k, flicker_10k = (value ** 2 for value in direct["noise", device])
    names = ("thermal_1k", "thermal_10k", "flicker_1k", "flicker_10k")
    looked = [mos_tables[device].lookup(name, **BIAS) for name in names]
    assert looked == pytest.approx([thermal_1k, thermal_10k, flicker_1k, flicker_10k], rel=1e-2)


def test_flicker_falls_with_frequency_and_thermal_does_not(mos_tables):
    table = mos_tables["nfet_01v8_lvt"]
    point = {"length": 6.0, "vgs": 0.6, "vds": 0.9}
    flicker = table.lookup("flicker_1k", **point) / table.lookup("flicker_10k", **point)
    thermal = table.lookup("thermal_1k", **point) / table.lookup("thermal_10k", **point)
    assert 3.0 < flicker < 30.0
    assert thermal == pytest.approx(1.0, rel=0.05)


def test_capacitances_are_positive_and_near_cgg(mos_tables):
    for table in mos_tables.values():
        point = {"length": 1.0, "vgs": 1.2, "vds": 0.9}
        cgg, cgs, cgd = (table.lookup(name, **point) for name in ("cgg", "cgs", "cgd"))
        assert cgs > 0 and cgd > 0
        assert math.isclose(cgs + cgd, cgg, rel_tol=0.2)


# the drain admittance of one unit of the input pair at a grid point of its table, from a direct ac run: the
# intrinsic charges, the overlaps and the junction together, with the drain charge following the gate
PAIR = {"device": "nfet_01v8_lvt", "width": 20.0, "length": 6.0, "vgs": 0.375, "vds": 0.6}


def admittance_deck():
    drive = f"sky130_fd_pr__{PAIR['device']} w={PAIR['width']:g} l={PAIR['length']:g}"
    lines = ["drain admittance of one unit", header(combined_library(), "tt").rstrip(),
             f"vg g 0 dc {PAIR['vgs']:g} ac 0", f"vd d 0 dc {PAIR['vds']:g} ac 1", f"xm d g 0 0 {drive}",
             ".control", "option temp=27"]
    for drive, other in (("drain", "vg"), ("gate", "vd")):
        source = "vd" if drive == "drain" else "vg"
        lines += ["reset", f"alter {source} acmag=1", f"alter {other} acmag=0", "ac lin 1 10k 10k",
                  "let real_part = real(-i(vd))", "let imaginary_part = imag(-i(vd))",
                  f"echo {drive} drive $&real_part $&imaginary_part"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittances(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[1:2] == ["drive"]:
            found[words[0]] = complex(float(words[2]), float(words[3]))
    return found


def test_drain_capacitances_match_a_direct_ac_run(tables, tmp_path):
    table = load_unit(PAIR["device"], PAIR["width"], PAIR["length"], tables)
    found = admittances(run_ngspice(tmp_path, admittance_deck()))
    assert set(found) == {"drain", "gate"}, found
    omega = 2 * math.pi * 1e4
    looked = {name: table.lookup(name, PAIR["length"], PAIR["vds"], vgs=PAIR["vgs"])
              for name in ("gds", "gm", "cdd", "cdg", "cgdo", "capbd")}
    assert found["drain"].real == pytest.approx(looked["gds"], rel=5e-3)
    assert found["drain"].imag / omega == pytest.approx(looked["cdd"] + looked["capbd"] + looked["cgdo"], rel=0.02)
    assert found["gate"].real == pytest.approx(looked["gm"], rel=5e-3)
    assert -found["gate"].imag / omega == pytest.approx(looked["cdg"] + looked["cgdo"], rel=0.02)

    # the overlap outweighs the intrinsic cgd of a wide device, and the drain charge follows the gate
    assert looked["cgdo"] > 10 * table.lookup("cgd", PAIR["length"], PAIR["vds"], vgs=PAIR["vgs"])
    assert looked["cdg"] > 100 * table.lookup("cgd", PAIR["length"], PAIR["vds"], vgs=PAIR["vgs"])
