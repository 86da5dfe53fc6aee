import re

import pytest

from conftest import bench_deck, block_cells, corner_header, ngspice, run_post

TEMPERATURES = [-40.0 + 5 * index for index in range(34)]
SUPPLIES = [1.62 + 0.04 * index for index in range(10)]
COLUMNS = {"temp": "temperature", "line": "supply"}
FIGURES = {"temp": "tc_ppm", "line": "line_sens"}

# the swept points must match separate solutions of the block to this
MATCH = 10e-6

INNER = "".join(f"r{net} {net} vss 1k\n" for net in ["va", "vb", "ve2", "vtop"])
STAND_IN_HEADER = ".option noopiter gminsteps=0\n.temp 27\n.param vdd=1.8\n"


def simulate(folder, deck):
    # the temperature deck of the block takes about a minute on a slow machine
    return ngspice(folder, deck, timeout=900)


def run_sweep(folder, bench, header, cells):
    return simulate(folder, bench_deck(folder, bench, header, cells))


def read_table(path, columns):
    lines = path.read_text().split("\n")
    assert lines[0].split() == columns
    return [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]


def swept(folder, bench, header, cells):
    code, log = run_sweep(folder, bench, header, cells)
    assert code == 0, log
    assert "error" not in log.lower(), log
    return read_table(folder / f"{bench}.txt", [COLUMNS[bench], "vref", "vdd", "va", "vb", "ve2", "vtop"])


def drifts(folder, bench):
    return [row[1] for row in read_table(folder / f"{bench}_settling.txt", [COLUMNS[bench], "drift"])]


def figure(folder, bench):
    result = run_post(bench, folder)
    assert result.returncode == 0, result.stderr
    # the temp post prints the swing of vref after its figure
    tail = r"vref_swing = \S+\n" if bench == "temp" else ""
    match = re.fullmatch(rf"{FIGURES[bench]} = (\S+)\n{tail}", result.stdout)
    assert match, result.stdout
    return float(match.group(1))


def separate_point(folder, temperature, supply, analysis):
    """vref of the block from its own ngspice run at one temperature and supply."""
    folder.mkdir()
    control = {"op": "op\nprint v(vref)\n",
               "held": "tran 100n 20u\nlet final = v(vref)[length(v(vref)) - 1]\nprint final\n"}[analysis]
    deck = (f"* one point of the block\n{corner_header('tt', temp=temperature, vdd=supply)}"
            f"{block_cells()}xdut vdd 0 vref bandgap\nvsup vdd 0 {supply}\n"
            f".control\nset numdgt=12\n{control}.endc\n.end\n")
    code, log = simulate(folder, deck)
    assert code == 0, log
    assert "error" not in log.lower(), log

    # a point that source stepping cannot solve would fall back to a transient without a word
    assert "transient op" not in log.lower(), log
    match = re.search(r"^(?:v\(vref\)|final) = (\S+)$", log, re.MULTILINE)
    assert match, log
    return float(match.group(1))


def assert_matches(table, references):
    points = {round(row[0], 3): row[1] for row in table}
    misses = {round(point, 3): points[round(point, 3)] - value for point, value in references.items()
              if abs(points[round(point, 3)] - value) > MATCH}
    assert not misses, f"vref minus the separate solution, in V: {misses}"


# the block at tt

@pytest.fixture(scope="module")
def block_temp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("temp")
    return folder, swept(folder, "temp", corner_header("tt"), block_cells())


def test_temp_grid_and_post(block_temp):
    folder, table = block_temp
    assert [row[0] for row in table] == pytest.approx(TEMPERATURES, abs=1e-9)
    assert [row[2] for row in table] == pytest.approx([1.8] * 34, abs=1e-9)
    assert max(drifts(folder, "temp")) < 1e-6
    assert figure(folder, "temp") < 50


# the power-up transient of the earlier deck read up to 239 uV high (120 C)
def test_temp_against_separate_operating_points(block_temp, tmp_path):
    _, table = block_temp
    references = {temperature: separate_point(tmp_path / f"at_{temperature:g}", temperature, 1.8, "op")
                  for temperature in TEMPERATURES}
    assert_matches(table, references)


def test_line_against_separate_operating_points(tmp_path):
    table = swept(tmp_path, "line", corner_header("tt"), block_cells())
    assert [row[0] for row in table] == pytest.approx(SUPPLIES, abs=1e-9)
    assert [row[2] for row in table] == pytest.approx(SUPPLIES, abs=1e-9)
    assert figure(tmp_path, "line") < 5

    references = {supply: separate_point(tmp_path / f"at_{supply:.2f}", 27, f"{supply:.2f}", "op")
                  for supply in SUPPLIES}
    assert_matches(table, references)


# At -40 C and 1.62 V a lone op stops about 0.48 mV short of the solution, so the
# reference there is a source-stepping point held for 20 us in its own run.
def test_line_at_minus_40_against_held_points(tmp_path):
    table = swept(tmp_path, "line", corner_header("tt", temp=-40), block_cells())
    references = {supply: separate_point(tmp_path / f"at_{supply:.2f}", -40, f"{supply:.2f}", "held")
                  for supply in SUPPLIES}
    assert_matches(table, references)


# stand-in cells

def stand_in(*lines):
    return ".subckt bandgap vdd vss vref\n" + "".join(f"{line}\n" for line in lines) + INNER + ".ends\n"


# vref ramps through the hold, and the posts accept a span of 1 uV over its last 10 us
@pytest.mark.parametrize("bench", ["temp", "line"])
@pytest.mark.parametrize("slope, settles", [(0.09, True), (-0.09, True), (0.11, False), (-0.11, False)],
                         ids=["rising_in", "falling_in", "rising_out", "falling_out"])
def test_drift_limit(tmp_path, bench, slope, settles):
    cells = stand_in(f"bref vref vss v = 0.483 + {slope} * time")
    code, log = run_sweep(tmp_path, bench, STAND_IN_HEADER, cells)
    assert code == 0, log

    # read at the end of the 20 us hold, with the span from the first step past 10 us
    table = read_table(tmp_path / f"{bench}.txt", [COLUMNS[bench], "vref", "vdd", "va", "vb", "ve2", "vtop"])
    for row in table:
        assert row[1] == pytest.approx(0.483 + slope * 20e-6, abs=1e-10)
    for drift in drifts(tmp_path, bench):
        assert 0.99 * abs(slope) * 10e-6 < drift <= abs(slope) * 10e-6

    result = run_post(bench, tmp_path)
    assert (result.returncode == 0) == settles, result.stderr
    if not settles:
        assert "has not settled" in result.stderr


# one point that cannot be solved ends the run, so no value of another point stands in for it
@pytest.mark.parametrize("bench, condition, where", [("temp", "temper > 47", "at 50 C"),
                                                     ("line", "v(vdd) > 1.85", "at 1.86 V")])
def test_unsolved_point_ends_the_run(tmp_path, bench, condition, where):
    cells = stand_in("rtop vdd vref 2.7267k", "rbottom vref vss 1k", "cn n vss 1p",
                     f"bfail n vss i = {condition} ? v(n) * v(n) + 1 : v(n) / 1k")
    code, log = run_sweep(tmp_path, bench, STAND_IN_HEADER, cells)
    assert code != 0
    assert f"no operating point held for 20 us {where}" in log
    assert not (tmp_path / f"{bench}.txt").exists()
    assert not (tmp_path / f"{bench}_settling.txt").exists()


@pytest.mark.parametrize("bench", ["temp", "line"])
def test_hold_cut_short(tmp_path, bench):
    cells = stand_in("rtop vdd vref 2.7267k", "rbottom vref vss 1k", "cn n vss 1p",
                     "bfail n vss i = time > 15u ? v(n) * v(n) + 1 : v(n) / 1k")
    code, log = run_sweep(tmp_path, bench, STAND_IN_HEADER, cells)
    assert code != 0
    assert "no operating point held for 20 us" in log
    assert not (tmp_path / f"{bench}.txt").exists()


@pytest.mark.parametrize("bench", ["temp", "line"])
def test_missing_probed_net(tmp_path, bench):
    cells = stand_in("rtop vdd vref 2.7267k", "rbottom vref vss 1k").replace("rvtop vtop vss 1k\n", "")
    code, log = run_sweep(tmp_path, bench, STAND_IN_HEADER, cells)
    assert code != 0
    assert "no operating point held for 20 us" in log
    assert not (tmp_path / f"{bench}.txt").exists()
