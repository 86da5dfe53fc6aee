import json
import shutil

import numpy as np
import pytest

from conftest import ROOT
from kaygap import mos
from kaygap.cli import main
from kaygap.kit import combined_library
from kaygap.lookup import MosTable, load_mos, load_unit, unit_name
from kaygap.netlist import PREFIX, NetlistError
from kaygap.store import TableError, load, save
from kaygap.tables import build

HAND = ROOT / "design" / "bandgap_hand.json"

# terminal current of a lone pfet_01v8_lvt W4 L20 at VSG 0.906 V, tt, -40 C and seed 1, by VSD
SINGLE = {0.81: 6.16285e-07, 0.94: 6.17306e-07, 1.17: 6.18929e-07, 1.30: 6.19800e-07}


def hand_units():
    groups = json.loads(HAND.read_text())["mos"].values()
    return {(group["device"].removeprefix(PREFIX), float(group["w"]), float(group["l"])) for group in groups}


def drain_step(current):
    return current[1.30] / current[1.17] - current[0.94] / current[0.81]


@pytest.fixture(scope="module")
def mirror(tables):
    return load_unit("pfet_01v8_lvt", 4, 20, tables)


def test_every_group_of_the_hand_sizing_has_its_unit_table(tables):
    for device, width, length in hand_units():
        table = load_unit(device, width, length, tables)
        assert table.unit and table.width == width and table.axes["length"].tolist() == [length]
        assert table.corners == mos.PROCESSES and table.axes["temp"].tolist() == list(mos.TEMPS)
    stage = json.loads((tables / "manifest.json").read_text())["stages"]["mos"]
    assert stage["sizing"] == "design/bandgap.toml"
    assert {(unit["device"], unit["w"], unit["l"]) for unit in stage["units"]} == hand_units()
    assert sorted(path.name for path in (tables / "units").glob("*.npz")) == sorted(
        unit_name(*unit) for unit in hand_units())


def test_mirror_unit_matches_a_single_device(mirror):
    current = {vsd: mirror.lookup("id", 20, vsd, 0, -40, "tt", vgs=0.906) for vsd in SINGLE}
    for vsd, single in SINGLE.items():
        assert current[vsd] == pytest.approx(single, rel=5e-3), vsd
    assert drain_step(current) == pytest.approx(drain_step(SINGLE), rel=0.15)


def test_grid_width_misses_the_mirror_unit(tables):
    # the W10 table scaled to 4 um is the estimate that the unit tables replace
    grid = load_mos("pfet_01v8_lvt", tables)
    current = {vsd: 0.4 * grid.lookup("id", 20, vsd, 0, -40, "tt", vgs=0.906) for vsd in SINGLE}
    assert current[0.81] < 0.98 * SINGLE[0.81]
    assert abs(drain_step(current)) < 0.7 * abs(drain_step(SINGLE))


def test_unit_at_the_grid_width_reads_as_the_grid(tables):
    unit = load_unit("nfet_01v8", 10, 2, tables)
    grid = load_mos("nfet_01v8", tables)
    at = list(grid.axes["length"]).index(2.0)
    for name in mos.QUANTITIES + mos.NOISE:
        expected = grid.arrays[name][:, :, at, 0]
        assert np.allclose(unit.arrays[name][:, :, 0, 0], expected, rtol=1e-9, atol=1e-12 * np.abs(expected).max()), name


def test_unit_lookup_only_at_its_length_and_vsb(mirror):
    point = {"vds": 1.1, "temp": 27.0, "corner": "tt"}
    assert mirror.lookup("id", 20, vsb=0, vgs=0.9, **point) > 0
    assert mirror.lookup("gm_id", 20, vsb=0, gm_id=8.0, **point) == pytest.approx(8.0, rel=1e-2)
    assert mirror.lookup("flicker_1k", 20, vsb=0, vgs=0.9, **point) > 0
    for length in (20 * (1 - 1e-6), 20 * (1 + 1e-6)):
        with pytest.raises(TableError, match="length .* is outside the table, 20 to 20"):
            mirror.lookup("id", length, vsb=0, vgs=0.9, **point)
    with pytest.raises(TableError, match="length 6 is outside the table"):
        mirror.lookup("thermal_1k", 6, vsb=0, vgs=0.9, **point)
    for vsb in (-1e-6, 1e-6, 0.2):
        with pytest.raises(TableError, match="vsb .* is outside the table, 0 to 0"):
            mirror.lookup("id", 20, vsb=vsb, vgs=0.9, **point)


def test_unit_names():
    assert unit_name("pfet_01v8_lvt", 4, 20) == unit_name("pfet_01v8_lvt", 4.0, 20.0) == "pfet_01v8_lvt_w4_l20.npz"
    assert unit_name("pfet_01v8", 0.5, 20) == "pfet_01v8_w0p5_l20.npz"
    assert unit_name("nfet_01v8", 4.5, 0.15) == "nfet_01v8_w4p5_l0p15.npz"


def test_missing_unit_names_the_file_and_the_command(tables):
    with pytest.raises(TableError, match=r"no unit table at \S*units/pfet_01v8_lvt_w4p5_l20.npz; "
                                         r"run kaygap tables --sizing FILE"):
        load_unit("pfet_01v8_lvt", 4.5, 20, tables)


def test_load_unit_refuses_a_table_of_another_unit(tmp_path, tables):
    (tmp_path / "units").mkdir()
    shutil.copy(tables / "units" / "pfet_01v8_lvt_w4_l20.npz", tmp_path / "units" / "pfet_01v8_lvt_w20_l20.npz")
    with pytest.raises(TableError, match="holds pfet_01v8_lvt at W 4 L 20, not pfet_01v8_lvt at W 20 L 20"):
        load_unit("pfet_01v8_lvt", 20, 20, tmp_path)
    shutil.copy(tables / "mos" / "pfet_01v8_lvt.npz", tmp_path / "units" / "pfet_01v8_lvt_w10_l20.npz")
    with pytest.raises(TableError, match="is not marked as a unit table"):
        load_unit("pfet_01v8_lvt", 10, 20, tmp_path)


@pytest.mark.parametrize("axes, message", [
    ({"length": np.array([2.0, 20.0])}, r"is a unit table, so its axes must hold one length and vsb 0 alone"),
    ({"length": np.array([0.0])}, "axis length starts at 0, not above zero"),
    ({"length": np.array(["20"])}, "axis length is not a 1-D list"),
    ({"length": np.array([[20.0]])}, "axis length is not a 1-D list"),
    ({"length": np.array([])}, "axis length is not a 1-D list of at least 1 numbers"),
    ({"vsb": np.array([0.2])}, r"is a unit table, so its axes must hold one length and vsb 0 alone"),
])
def test_garbled_unit_axes_fail_to_load(tmp_path, tables, axes, message):
    arrays, meta = load(tables / "units" / "pfet_01v8_lvt_w4_l20.npz", "mos")
    with pytest.raises(TableError, match=message):
        MosTable.load(save(tmp_path / "garbled.npz", dict(arrays, **axes), meta))


def test_unit_marker_must_be_true_or_false(tmp_path, tables):
    arrays, meta = load(tables / "units" / "pfet_01v8_lvt_w4_l20.npz", "mos")
    with pytest.raises(TableError, match="gives unit_table 'yes', not true or false"):
        MosTable.load(save(tmp_path / "marker.npz", arrays, dict(meta, unit_table="yes")))


def sizing_with(tmp_path, device):
    data = json.loads(HAND.read_text())
    data["mos"]["mc"]["device"] = device
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("build ran ngspice")
    monkeypatch.setattr("kaygap.tables.run_decks", refuse)


def test_device_without_a_table_fails_before_ngspice(tmp_path, no_ngspice, capsys):
    sizing = sizing_with(tmp_path, "sky130_fd_pr__nokit")
    with pytest.raises(TableError, match="mos.mc draws sky130_fd_pr__nokit, which has no MOS table"):
        build(tmp_path / "out", ["mos"], sizing=sizing, report=lambda line: None)
    assert main(["tables", "--out", str(tmp_path / "out"), "--only", "mos", "--sizing", str(sizing)]) == 1
    assert "draws sky130_fd_pr__nokit" in capsys.readouterr().err and not (tmp_path / "out").exists()


def test_bad_sizing_files_fail_before_ngspice(tmp_path, no_ngspice):
    broken = tmp_path / "broken.json"
    broken.write_text('{"mos": {"m1": ')
    with pytest.raises(NetlistError, match="is not JSON"):
        build(tmp_path / "out", ["mos"], sizing=broken)
    with pytest.raises(NetlistError, match="no sizing file at"):
        build(tmp_path / "out", ["mos"], sizing=tmp_path / "absent.json")
    with pytest.raises(TableError, match="adds to the mos and pnp stages, neither of which is built here"):
        build(tmp_path / "out", ["res"], sizing=HAND)


def test_units_no_longer_drawn_are_removed(tmp_path, tables):
    library = combined_library()
    units = mos.read_units(HAND)
    folders = {deck.name: tables / "runs" / deck.name for deck in mos.decks(library, units)}
    stale = save(tmp_path / "units" / "pfet_01v8_lvt_w8_l20.npz", {"id": np.zeros(1)}, {"kind": "mos"})
    written = mos.assemble(folders, tmp_path, library, units)
    assert not stale.exists()
    assert sorted(path.name for path in (tmp_path / "units").iterdir()) == sorted(unit_name(*unit) for unit in units)
    assert len(written) == len(mos.DEVICES) + len(units)
    with pytest.raises(TableError, match="the run was made for other units"):
        mos.assemble(folders, tmp_path / "fewer", library, units[1:])


def test_units_of_the_design_file_are_those_of_the_hand_sizing():
    assert mos.read_units(ROOT / "design" / "bandgap.toml") == sorted(hand_units())


def test_design_file_with_a_device_without_a_table_is_refused(tmp_path):
    path = tmp_path / "bandgap.toml"
    text = (ROOT / "design" / "bandgap.toml").read_text()
    path.write_text(text.replace('[compensation]\ndevice = "sky130_fd_pr__pfet_01v8_lvt"',
                                 '[compensation]\ndevice = "sky130_fd_pr__pfet_g5v0d10v5"', 1))
    with pytest.raises(TableError, match="sky130_fd_pr__pfet_g5v0d10v5 has no MOS table"):
        mos.read_units(path)
    path.write_text(text.replace("[pair]", "[pair", 1))
    with pytest.raises(TableError, match="is not TOML"):
        mos.read_units(path)
