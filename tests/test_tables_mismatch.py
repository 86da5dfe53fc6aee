import math

import numpy as np
import pytest

from conftest import run_ngspice
from kaygap import mismatch
from kaygap.kit import KitError, combined_library, header
from kaygap.raw import read_raw
from kaygap.store import TableError, save

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

PAIRS = 200
PAIR_SEED = 29
EMITTER_CURRENT = 2.7e-6
MARGIN = 0.10

# the hand calculation's unit run: current spread of 960 units over gm/ID, at the hand geometry
UNIT_RUN = {"pfet_01v8_lvt": 8.12e-3, "nfet_01v8_lvt": 5.53e-3}
UNIT_SAMPLES = 960


@pytest.fixture(scope="module")
def table(tables):
    path = tables / "mismatch.npz"
    if not path.is_file():
        pytest.fail(f"no {path}; build it with kaygap tables --only mismatch")
    return mismatch.load(path)


def pair_deck(library):
    lines = [f"mismatch pairs at tt, {mismatch.TEMPERATURE} C", header(library, mismatch=True).rstrip(),
             f".temp {mismatch.TEMPERATURE}", f".option seed={PAIR_SEED}",
             f"vg g 0 {mismatch.GATE}", f"vs s 0 {mismatch.GATE}"]
    saves = []
    for kind, geometries in mismatch.MOS.items():
        width, length = geometries["hand"]
        pins = "g g 0 0" if kind.startswith("n") else "0 0 s s"
        for index in range(PAIRS):
            for side in "ab":
                name = f"x{kind}_{side}{index}"
                lines.append(f"{name} {pins} sky130_fd_pr__{kind} w={width} l={length}")
                saves.append(f"@m.{name}.msky130_fd_pr__{kind}[vth]")
    for index in range(PAIRS):
        for side in "ab":
            lines += [f"ie_{side}{index} 0 e_{side}{index} {EMITTER_CURRENT:g}",
                      f"xq_{side}{index} 0 0 e_{side}{index} sky130_fd_pr__{mismatch.PNP_DEVICE}"]
            saves += [f"v(e_{side}{index})", f"@q.xq_{side}{index}.qsky130_fd_pr__{mismatch.PNP_DEVICE.lower()}[ic]"]
    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += ["op", "write pairs.raw all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the seed goes in as an option because rndseed in .spiceinit does not fix the kit's draws, and two runs of this
# deck wrote equal vectors
@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    try:
        library = combined_library()
    except KitError as error:
        pytest.fail(str(error))
    folder = tmp_path_factory.mktemp("mismatch_pairs")
    run_ngspice(folder, pair_deck(library))
    plots = read_raw(folder / "pairs.raw")
    if len(plots) != 1:
        pytest.fail(f"pairs.raw holds {len(plots)} plots")
    plot = plots[0]

    def side(name):
        return np.array([[plot[name.format(side=side, index=index)][0] for index in range(PAIRS)] for side in "ab"])
    return side


def within(stage, stage_error, pair, pair_error):
    return abs(stage / pair - 1) <= stage_error + pair_error + MARGIN


# stage table against a pair run

@pytest.mark.parametrize("kind", list(mismatch.MOS))
def test_mos_coefficient_matches_pairs(table, pairs, kind):
    width, length = mismatch.MOS[kind]["hand"]
    vth = pairs(f"v(@m.x{kind}_{{side}}{{index}}.msky130_fd_pr__{kind}[vth])")
    pair = np.std(vth[0] - vth[1], ddof=1) / math.sqrt(2) * math.sqrt(width * length)
    stage = table.coefficient(kind, "hand")
    assert within(stage, table.error(kind, "hand"), pair, mismatch.sampling_error(PAIRS)), \
        f"{kind}: stage {stage * 1e3:.3f} mV*um, pairs {pair * 1e3:.3f} mV*um"


def pnp_pairs(pairs, temp):
    thermal = BOLTZMANN * (temp + KELVIN) / CHARGE
    veb = pairs("v(e_{side}{index})")
    collector = -pairs(f"i(@q.xq_{{side}}{{index}}.qsky130_fd_pr__{mismatch.PNP_DEVICE.lower()}[ic])")
    assert np.all(collector > 0)
    return (veb[0] - veb[1]) / thermal, np.log(collector[0] / collector[1])


def test_pnp_emitter_spread_matches_pairs(table, pairs):
    veb, _ = pnp_pairs(pairs, mismatch.TEMPERATURE)
    pair = np.std(veb, ddof=1) / math.sqrt(2)
    stage = table.coefficient(mismatch.EMITTER_SPREAD)
    assert within(stage, table.error(mismatch.EMITTER_SPREAD), pair, mismatch.sampling_error(PAIRS)), \
        f"stage {stage:.5f}, pairs {pair:.5f}"


# at equal emitter currents the base current spread moves VEB as well, so IS alone is the VEB step less the
# step in ln(IC)
def test_pnp_saturation_current_matches_pairs(table, pairs):
    veb, collector = pnp_pairs(pairs, mismatch.TEMPERATURE)
    pair = np.std(collector - veb, ddof=1) / math.sqrt(2)
    stage = table.coefficient(mismatch.SATURATION)
    assert within(stage, table.error(mismatch.SATURATION), pair, mismatch.sampling_error(PAIRS)), \
        f"stage {stage:.5f}, pairs {pair:.5f}"


def test_resistor_body_geometries_match(table):
    hand, other = (table.coefficient(mismatch.BODY, geometry) for geometry in ("hand", "other"))
    errors = [table.error(mismatch.BODY, geometry) for geometry in ("hand", "other")]
    assert within(hand, errors[0], other, errors[1]), f"hand {hand:.5f}, other {other:.5f}"


def test_table_states_counts_errors_and_decisions(table):
    for item, entry in table.items.items():
        rows = table.rows(item)
        assert np.all(table.arrays["count"][rows] >= 200)
        assert np.allclose(table.arrays["error"][rows], 1 / np.sqrt(2 * (table.arrays["count"][rows] - 1)))
        if len(rows) == 2:
            first, second = ((table.arrays["coefficient"][row], table.arrays["error"][row]) for row in rows)
            assert entry["agree"] == mismatch.agree(first, second)
            assert ("pooled" in entry) == entry["agree"]


# gate voltage at a fixed drain current

def test_every_kind_has_vgs_rows(table):
    for kind, geometries in mismatch.MOS.items():
        item = mismatch.vgs_item(kind)
        hand_width, hand_length = geometries["hand"]
        assert table.current(item, "hand") == pytest.approx(mismatch.DIODE_CURRENT[kind])
        for geometry in ("hand", "other"):
            width, length = table.size(item, geometry)
            assert (width, length) == geometries[geometry]
            assert table.coefficient(item, geometry) > 0
            assert table.count(item, geometry) == 200
            assert table.current(item, geometry) * length / width == pytest.approx(
                mismatch.DIODE_CURRENT[kind] * hand_length / hand_width)


@pytest.mark.parametrize("kind", list(UNIT_RUN))
def test_vgs_matches_unit_run(table, kind):
    item = mismatch.vgs_item(kind)
    stage, unit = table.coefficient(item, "hand"), UNIT_RUN[kind]
    error = math.hypot(stage * table.error(item, "hand"), unit * mismatch.sampling_error(UNIT_SAMPLES))
    assert abs(stage - unit) <= 2 * error, f"{item}: table {stage * 1e3:.3f} mV*um, unit run {unit * 1e3:.2f} mV*um"


def test_pfet_lvt_vgs_is_below_its_threshold_spread(table):
    vgs, vth = (table.coefficient(item, "hand") for item in ("pfet_01v8_lvt_vgs", "pfet_01v8_lvt"))
    error = math.hypot(vgs * table.error("pfet_01v8_lvt_vgs", "hand"), vth * table.error("pfet_01v8_lvt", "hand"))
    assert vth - vgs > error, f"vgs {vgs * 1e3:.3f} mV*um, vth {vth * 1e3:.3f} mV*um"


# decisions

def threshold(error):
    """The step d at which 1 and 1 + d lie exactly at their combined sampling error."""
    square = error ** 2
    return (square + math.sqrt(square ** 2 + (1 - square) * 2 * square)) / (1 - square)


@pytest.mark.parametrize("scale, expected", [(0.999, True), (1.001, False)])
def test_agreement_edge_in_both_orders(scale, expected):
    error = 0.05
    step = threshold(error) * scale
    first, second = (1.0, error), (1.0 + step, error)
    assert mismatch.agree(first, second) is expected
    assert mismatch.agree(second, first) is expected


def synthetic(path, values, counts=(200, 200)):
    rows = [("x", geometry, 1.0, 1.0, value, count)
            for geometry, value, count in zip(("hand", "other"), values, counts)]
    return mismatch.load(mismatch.write(path, rows, {"seed": 0}))


@pytest.mark.parametrize("values, counts", [((1.0, 2.0), (200, 800)), ((2.0, 1.0), (800, 200))])
def test_disagreeing_geometries_give_the_greater(tmp_path, values, counts):
    loaded = synthetic(tmp_path / "mismatch.npz", values, counts)
    assert loaded.items["x"]["agree"] is False and "pooled" not in loaded.items["x"]
    assert loaded.coefficient("x") == 2.0
    assert loaded.error("x") == pytest.approx(1 / math.sqrt(2 * 799))
    assert loaded.coefficient("x", "other") == values[1]


@pytest.mark.parametrize("values", [(1.0, 1.02), (1.02, 1.0)])
def test_agreeing_geometries_give_the_pool(tmp_path, values):
    loaded = synthetic(tmp_path / "mismatch.npz", values)
    assert loaded.coefficient("x") == pytest.approx(math.sqrt((1.0 + 1.02 ** 2) / 2))
    assert loaded.error("x") == pytest.approx(1 / math.sqrt(2 * 398))


# refusals

def test_unknown_item_and_geometry(table):
    with pytest.raises(TableError, match="unknown item nokit_fet"):
        table.coefficient("nokit_fet")
    with pytest.raises(TableError, match="no geometry wide"):
        table.coefficient(mismatch.BODY, "wide")


def test_garbled_missing_and_inconsistent_tables(tmp_path):
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"mismatch table\x00\x01")
    with pytest.raises(TableError, match="not a readable table"):
        mismatch.load(garbled)
    with pytest.raises(TableError, match="no table"):
        mismatch.load(tmp_path / "absent.npz")

    lopsided = tmp_path / "lopsided.npz"
    arrays = {"item": np.array(["x", "y"]), "geometry": np.array(["hand", "hand"]), "width": np.ones(2),
              "length": np.ones(2), "coefficient": np.ones(2), "count": np.array([200, 200]), "error": np.ones(2)}
    save(lopsided, arrays, {"kind": "mismatch", "items": {"x": {}}})
    with pytest.raises(TableError, match="items of the description and the rows differ"):
        mismatch.load(lopsided)


def test_assemble_refuses_missing_and_garbled_runs(tmp_path):
    with pytest.raises(TableError, match="no .*mismatch.raw"):
        mismatch.assemble({"mismatch_tt": tmp_path}, tmp_path, None)
    (tmp_path / mismatch.RAW).write_bytes(b"Title: cut\n")
    with pytest.raises(TableError, match="header ends before its data"):
        mismatch.assemble({"mismatch_tt": tmp_path}, tmp_path, None)


def unit_vectors():
    """Every vector that assembly reads, drawn about plausible values of one operating point."""
    draw = np.random.default_rng(3)
    vectors = {}
    for kind, geometries in mismatch.MOS.items():
        gate = 0.6 if kind.startswith("n") else mismatch.SUPPLY - 0.6
        for geometry in geometries:
            for index in range(mismatch.COUNT):
                vectors[f"v({mismatch.vth_quantity(kind, geometry, index)})"] = 0.4 + 1e-3 * draw.standard_normal()
                vectors[f"v({mismatch.diode_node(kind, geometry, index)})"] = gate + 1e-3 * draw.standard_normal()
    for geometry in mismatch.SEGMENTS:
        for index in range(mismatch.COUNT):
            top, inner, outer = mismatch.segment_vectors(geometry, index)
            vectors[outer] = 1e-3 * (1 + 0.05 * draw.standard_normal())
            vectors[inner] = vectors[outer] + 0.2 * (1 + 0.01 * draw.standard_normal())
            vectors[top] = vectors[inner] + 1e-3 * (1 + 0.05 * draw.standard_normal())
    for index in range(mismatch.COUNT):
        vectors[f"i({mismatch.pnp_quantity(index, 'ic')})"] = -1e-5 * (1 + 0.002 * draw.standard_normal())
        vectors[f"i({mismatch.pnp_quantity(index, 'ib')})"] = -1e-7 * (1 + 0.01 * draw.standard_normal())
    return vectors


def write_op(folder, vectors):
    lines = ["Title: mismatch units", "Date: none", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    data = np.array(list(vectors.values()), dtype="<f8")
    (folder / mismatch.RAW).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def test_assemble_reads_planted_gate_voltages(tmp_path):
    vectors = unit_vectors()
    write_op(tmp_path, vectors)
    (path,) = mismatch.assemble({"mismatch_tt": tmp_path}, tmp_path, None)
    table = mismatch.load(path)
    gate = [vectors[f"v({mismatch.diode_node('pfet_01v8_lvt', 'hand', index)})"] for index in range(mismatch.COUNT)]
    assert table.coefficient("pfet_01v8_lvt_vgs", "hand") == pytest.approx(np.std(gate, ddof=1) * math.sqrt(80))
    assert table.current("pfet_01v8_lvt_vgs", "other") == pytest.approx(6e-6)


@pytest.mark.parametrize("kind, voltage, fails", [("pfet_01v8_lvt", 0.0, True), ("pfet_01v8_lvt", 1e-3, False),
                                                  ("nfet_01v8", 1.8, True), ("nfet_01v8", 1.799, False),
                                                  ("nfet_01v8_lvt", 2.5, True)])
def test_assemble_refuses_a_node_outside_the_rails(tmp_path, kind, voltage, fails):
    vectors = unit_vectors()
    vectors[f"v({mismatch.diode_node(kind, 'hand', 17)})"] = voltage
    write_op(tmp_path, vectors)
    if not fails:
        mismatch.assemble({"mismatch_tt": tmp_path}, tmp_path, None)
        return
    with pytest.raises(TableError, match=mismatch.diode_name(kind, "hand", 17)):
        mismatch.assemble({"mismatch_tt": tmp_path}, tmp_path, None)


@pytest.mark.parametrize("current", [None, {"hand": 1e-6}, {"hand": 1e-6, "other": 0.0},
                                     {"hand": 1e-6, "other": "2u"}])
def test_load_refuses_a_garbled_drain_current(tmp_path, current):
    rows = [("y_vgs", geometry, 1.0, 1.0, 1e-3, 200) for geometry in ("hand", "other")]
    good = mismatch.load(mismatch.write(tmp_path / "good.npz", rows, {}, {"y_vgs": {"hand": 1e-6, "other": 2e-6}}))
    assert good.current("y_vgs", "other") == 2e-6
    currents = None if current is None else {"y_vgs": current}
    with pytest.raises(TableError, match="y_vgs does not give a positive drain current"):
        mismatch.load(mismatch.write(tmp_path / "garbled.npz", rows, {}, currents))


def test_equal_samples_mean_mismatch_is_off():
    with pytest.raises(TableError, match="not switched on"):
        mismatch.spread(np.full(200, 0.4), "nfet_01v8 hand")


def test_coefficient_at_a_drawn_size(table):
    # the hand segment and mirror unit have rows of their own; a trim segment falls back to the general figure
    assert table.coefficient_at(mismatch.BODY, 2.85, 28) == table.coefficient(mismatch.BODY, "hand")
    assert table.coefficient_at(mismatch.BODY, 2.85, 19.5) == table.coefficient(mismatch.BODY)
    assert table.coefficient_at("pfet_01v8_lvt_vgs", 4, 20) == table.coefficient("pfet_01v8_lvt_vgs", "hand")
    with pytest.raises(TableError):
        table.coefficient_at("nokit_vgs", 4, 20)
