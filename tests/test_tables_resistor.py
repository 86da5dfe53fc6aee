import numpy as np
import pytest

from kaygap import resistor
from kaygap.store import TableError, save

# reshead and resbody cards of the combined library, at rs = 2000 ohm/sq
TNOM = 25.0
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5
BODY_TC1, BODY_TC2 = -1.47e-3 - 5e-7 * 2000, 2.7e-6
LEFF_OFFSET = 0.0592


def card_head(width):
    weff = width - 0.056
    return 188.2 / (weff - 0.0672 * max(0.69 - width, 0) + 1.41)


def quadratic(tc1, tc2, temp):
    delta = temp - TNOM
    return 1 + tc1 * delta + tc2 * delta ** 2


@pytest.fixture(scope="module")
def table(tables):
    path = tables / "res_xhigh_po.npz"
    if not path.is_file():
        pytest.fail(f"no {path}; build it with kaygap tables --only res")
    return resistor.load(path)


@pytest.fixture
def kit(library):
    return library.parent


def test_decks_cover_every_sheet_and_segment(kit):
    decks = resistor.decks(kit)
    assert [deck.name for deck in decks] == ["res_typical", "res_low", "res_high"]
    for deck in decks:
        segments = [line for line in deck.text.splitlines() if line.startswith("xn")]
        sources = [line for line in deck.text.splitlines() if line.startswith("in")]
        assert len(segments) == len(sources) == 15
        assert all(line.endswith("dc 1e-06") for line in sources)
        assert "dc temp -40 125 5" in deck.text


# built table against the card

def test_head_follows_reshead_card(table):
    for sheet in table.sheets:
        for width in table.widths:
            ratio = table.head(width, table.temps, sheet) / table.head(width, TNOM, sheet)
            assert ratio == pytest.approx(quadratic(HEAD_TC1, HEAD_TC2, table.temps), rel=0.01), (sheet, width)


def test_simulated_body_is_flat(table):
    for sheet in table.sheets:
        for width in table.widths:
            body = table.body_per_length(width, table.temps, sheet)
            assert np.ptp(body) / body.mean() < 0.002, (sheet, width)


def test_card_body_follows_hand_tempco(table):
    assert table.arrays["rs"][table.sheets.index("typical")] == pytest.approx(2000)
    for width in table.widths:
        reference = table.body_per_length(width, TNOM)
        for temp in (-40.0, 125.0):
            expected = reference * quadratic(BODY_TC1, BODY_TC2, temp)
            assert table.body_per_length(width, temp, view="card") == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("temp", [25.0, 27.0])
def test_head_matches_card_equation(table, temp):
    for width in table.widths:
        expected = card_head(width) * quadratic(HEAD_TC1, HEAD_TC2, temp)
        assert table.head(width, temp) == pytest.approx(expected, rel=0.05), width


def test_lookup_returns_measured_resistance(table):
    measured = table.arrays["resistance"][table.sheets.index("typical")]
    for i, width in enumerate(table.widths):
        for j, length in enumerate(table.lengths):
            looked_up = table.resistance(width, length, table.temps)
            assert looked_up == pytest.approx(measured[i, j], rel=1e-3)
    assert table.offset == pytest.approx(LEFF_OFFSET)


def test_lookup_interpolates_in_temperature(table):
    middle = (table.head(2.85, 25.0) + table.head(2.85, 30.0)) / 2
    assert table.head(2.85, 27.5) == pytest.approx(middle, rel=1e-12)


def test_body_noise_is_thermal_noise_of_body(table):
    temp, length = 27.0, 28.0
    body = table.body_per_length(2.85, temp) * (length - table.offset)
    expected = 4 * 1.380649e-23 * (temp + 273.15) / body
    assert table.body_noise(2.85, length, temp) == pytest.approx(expected, rel=1e-9)


# lookups refused

def test_lookup_at_temperature_limits(table):
    table.resistance(2.85, 28, -40.0)
    table.resistance(2.85, 28, 125.0)
    for temp in (-40.01, 125.01):
        with pytest.raises(TableError, match="outside the table"):
            table.resistance(2.85, 28, temp)


def test_lookup_at_length_limits(table):
    table.resistance(2.85, 7.0, 27)
    table.resistance(2.85, 84.0, 27)
    for length in (6.99, 84.01):
        with pytest.raises(TableError, match="outside the fitted lengths"):
            table.resistance(2.85, length, 27)


def test_unknown_labels(table):
    with pytest.raises(TableError, match="no width 1"):
        table.resistance(1.0, 28, 27)
    with pytest.raises(TableError, match="no sheet corner 'slow'"):
        table.resistance(2.85, 28, 27, sheet="slow")
    with pytest.raises(TableError, match="no view 'measured'"):
        table.resistance(2.85, 28, 27, view="measured")


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no table"):
        resistor.load(tmp_path / "res_xhigh_po.npz")


def test_garbled_table(tmp_path):
    path = tmp_path / "res_xhigh_po.npz"
    path.write_bytes(b"not a zip archive")
    with pytest.raises(TableError, match="not a readable table"):
        resistor.load(path)


def test_table_without_head(table, tmp_path):
    arrays = {name: values for name, values in table.arrays.items() if name != "head"}
    path = save(tmp_path / "res_xhigh_po.npz", arrays, table.meta)
    with pytest.raises(TableError, match="lacks head"):
        resistor.load(path)


def test_table_with_short_head(table, tmp_path):
    arrays = dict(table.arrays, head=table.arrays["head"][:, :, :-1])
    path = save(tmp_path / "res_xhigh_po.npz", arrays, table.meta)
    with pytest.raises(TableError, match="head has shape"):
        resistor.load(path)


# fit over length

def synthetic(heads, bodies, offset=LEFF_OFFSET):
    """Resistance sheet x width x length x temp of exact heads and bodies (sheet x width x temp)."""
    lengths = np.array(resistor.LENGTHS)[:, None]
    return 2 * heads[:, :, None, :] + bodies[:, :, None, :] * (lengths - offset)


def grid_values(start):
    shape = (len(resistor.SHEETS), len(resistor.WIDTHS), len(resistor.TEMPS))
    return start * (1 + 0.01 * np.arange(np.prod(shape)).reshape(shape) / np.prod(shape))


def test_fit_recovers_head_and_body():
    heads, bodies = grid_values(45.0), grid_values(716.0)
    head, body, residual = resistor.fit_lengths(resistor.LENGTHS, synthetic(heads, bodies), LEFF_OFFSET)
    assert head == pytest.approx(heads, rel=1e-9)
    assert body == pytest.approx(bodies, rel=1e-9)
    assert residual.max() < 1e-12


def check(residual):
    return resistor.check_fit(residual, resistor.SHEETS, resistor.WIDTHS, resistor.LENGTHS, resistor.TEMPS)


def residual_grid(*points):
    residual = np.zeros((len(resistor.SHEETS), len(resistor.WIDTHS), len(resistor.LENGTHS), len(resistor.TEMPS)))
    for index, value in points:
        residual[index] = value
    return residual


def test_fit_residual_limit():
    assert check(residual_grid(((0, 2, 1, 3), 0.99e-3))) == pytest.approx(0.99e-3)
    with pytest.raises(TableError, match="misses by 0.101%"):
        check(residual_grid(((0, 2, 1, 3), 1.01e-3)))


def test_fit_residual_names_worst_point_in_either_order():
    low, high = (1, 0, 2, 0), (2, 1, 3, 33)
    for first, second in ((0.5e-3, 2e-3), (2e-3, 0.5e-3)):
        worst = high if second > first else low
        with pytest.raises(TableError) as error:
            check(residual_grid((low, first), (high, second)))
        sheet, width, length, temp = worst
        place = (f"res {resistor.SHEETS[sheet]}, w={resistor.WIDTHS[width]:g} l={resistor.LENGTHS[length]:g} "
                 f"{resistor.TEMPS[temp]:g} C")
        assert "0.200%" in str(error.value) and place in str(error.value)
    assert check(residual_grid((low, 0.2e-3), (high, 0.6e-3))) == pytest.approx(0.6e-3)
    assert check(residual_grid((low, 0.6e-3), (high, 0.2e-3))) == pytest.approx(0.6e-3)


def test_fit_residual_not_finite():
    with pytest.raises(TableError, match="not finite"):
        check(residual_grid(((0, 0, 0, 0), np.nan)))


# card text

CARD = """.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param leff = {l-0.0592}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""


def test_card_text_is_read():
    card = resistor.subcircuit("* other cells\n" + CARD)
    assert resistor.length_offset(card) == pytest.approx(0.0592)
    body = resistor.model_card(card, "resbody")
    assert resistor.evaluate(body["tc1"], {resistor.SHEET_PARAMETER: 2300.0}) == pytest.approx(-2.62e-3)
    assert resistor.model_card(card, "reshead")["tnom"] == "25"


def test_garbled_card_text():
    with pytest.raises(TableError, match="no subckt"):
        resistor.subcircuit(CARD.replace(".ends", "* ends"))
    with pytest.raises(TableError, match="no 'leff"):
        resistor.length_offset(CARD.replace("leff", "lbody"))
    with pytest.raises(TableError, match="reshead has no tnom"):
        resistor.model_card(CARD.replace("tnom = 25\n.ends", "\n.ends"), "reshead")
    with pytest.raises(TableError, match="cannot evaluate 'rs_unknown'"):
        resistor.evaluate("{2000+rs_unknown}", {})
    with pytest.raises(TableError, match="cannot read the card expression"):
        resistor.evaluate("{2000+*3}", {})


def test_sheet_parameters_of_the_kit(kit):
    offset, head, sheets = resistor.card_constants(kit)
    assert offset == pytest.approx(LEFF_OFFSET)
    assert (head["tc1"], head["tc2"], head["tnom"]) == pytest.approx((HEAD_TC1, HEAD_TC2, TNOM))
    assert [sheets[sheet]["rs"] for sheet in resistor.SHEETS] == pytest.approx([2000, 1700, 2300])
    assert sheets["typical"]["tc1"] == pytest.approx(BODY_TC1)


# assemble from raw files

def write_raw(path, temps, voltages):
    names = ["temp-sweep", *voltages]
    lines = ["Title: synthetic sweep", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(temps)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([temps, *voltages.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def run_folders(root, resistance, temps=resistor.TEMPS, drop=None):
    folders = {}
    for s, sheet in enumerate(resistor.SHEETS):
        folder = root / f"res_{sheet}"
        folder.mkdir()
        voltages = {f"v({resistor.node(i, j)})": resistance[s, i, j, :len(temps)] * resistor.CURRENT
                    for i in range(len(resistor.WIDTHS)) for j in range(len(resistor.LENGTHS))}
        voltages.pop(drop, None)
        write_raw(folder / f"res_{sheet}.raw", temps, voltages)
        folders[folder.name] = folder
    return folders


def test_assemble_recovers_planted_segments(kit, tmp_path):
    heads, bodies = grid_values(45.0), grid_values(716.0)
    folders = run_folders(tmp_path, synthetic(heads, bodies))
    (path,) = resistor.assemble(folders, tmp_path / "tables", kit)
    table = resistor.load(path)
    assert table.arrays["head"] == pytest.approx(heads, rel=1e-9)
    assert table.arrays["body_per_length"][0] == pytest.approx(bodies, rel=1e-9)
    assert table.meta["worst_residual"] < 1e-9


def test_assemble_refuses_bent_segments(kit, tmp_path):
    resistance = synthetic(grid_values(45.0), grid_values(716.0))
    resistance[1, 2, 0, 10] *= 1.005
    with pytest.raises(TableError, match="misses by .* at res low, w=2.85 l=7 10 C"):
        resistor.assemble(run_folders(tmp_path, resistance), tmp_path / "tables", kit)


def test_assemble_refuses_other_grid(kit, tmp_path):
    resistance = synthetic(grid_values(45.0), grid_values(716.0))
    folders = run_folders(tmp_path, resistance, temps=resistor.TEMPS[:-1])
    with pytest.raises(TableError, match="temperature grid"):
        resistor.assemble(folders, tmp_path / "tables", kit)


def test_assemble_refuses_missing_segment(kit, tmp_path):
    resistance = synthetic(grid_values(45.0), grid_values(716.0))
    folders = run_folders(tmp_path, resistance, drop="v(n2_3)")
    with pytest.raises(TableError, match=r"no vector v\(n2_3\)"):
        resistor.assemble(folders, tmp_path / "tables", kit)


def test_assemble_refuses_missing_run(kit, tmp_path):
    folders = run_folders(tmp_path, synthetic(grid_values(45.0), grid_values(716.0)))
    del folders["res_high"]
    with pytest.raises(TableError, match="no run res_high"):
        resistor.assemble(folders, tmp_path / "tables", kit)
