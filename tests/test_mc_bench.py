import pytest

from conftest import ROOT, bench_deck, block_cells, corner_header, ngspice, run_post
from test_bench_posts import DAMAGES, OPERATING_HEADER, garble, write_operating, write_table
from test_settled_sweeps import STAND_IN_HEADER, stand_in

# the mc deck before the power-up, a lone op by source stepping
LONE_OP = ROOT / "tests/cases/mc_lone_op.sp"
POWER_UP = ROOT / "benches/mc.sp"

# Samples of `signoff sim signoff/bandgap.toml mc --corner ss_rhigh,sf,ff_rlow --schematic
# --samples 200 --seed 25001` on which the lone op missed. signoff draws sample n of that run
# with the seed 250010000 + n, and each entry gives what the lone op left there. The cells are
# those of the hand sizing, whose netlist is the one that run simulated.
SAMPLES = {
    "ss_rhigh_100": ("ss", "high", 250010100, "post", "vb is -12101.4 V with a supply of 1.8 V"),
    "ff_rlow_107": ("ff", "low", 250010107, "log", "Error: -8.74467e+155, 2 out of range for ^"),
    "sf_166": ("sf", "typical", 250010166, "post", "vref is 1.11839 V, more than 5% from the designed 0.483 V"),
}

# a thousandth of the sigma of vref over the samples at tt (2.4 mV)
MATCH = 2e-6

SETTLING_HEADER = ["point", "drift"]


def sample_header(sample, gmin=False):
    process, sheet, seed = SAMPLES[sample][:3]
    header = corner_header(process, sheet, sheet, seed=seed)
    return header.replace("noopiter gminsteps=0", "noopiter") if gmin else header


def operating_point(folder):
    lines = (folder / "operating.txt").read_text().split("\n")
    assert lines[0].split() == OPERATING_HEADER
    return dict(zip(OPERATING_HEADER, map(float, lines[1].split())))


def run_sample(folder, path, sample, gmin=False):
    folder.mkdir()
    code, log = ngspice(folder, bench_deck(folder, "mc", sample_header(sample, gmin), block_cells(), source=path))
    assert code == 0, log
    return log


# The true point is the op that gmin stepping reaches on the same draw. That holds for these
# samples only: on samples 120 at ss_rhigh and 129 at sf gmin stepping lands on false points too.
@pytest.fixture(scope="module")
def true_point(tmp_path_factory):
    found = {}

    def point(sample):
        if sample not in found:
            folder = tmp_path_factory.mktemp("gmin") / sample
            log = run_sample(folder, LONE_OP, sample, gmin=True)
            assert "error" not in log.lower(), log
            assert "gmin stepping completed" in log, log
            found[sample] = operating_point(folder)["vref"]
        return found[sample]

    return point


@pytest.mark.parametrize("sample", SAMPLES)
def test_power_up_reaches_the_true_point(tmp_path, sample, true_point):
    log = run_sample(tmp_path / "run", POWER_UP, sample)
    assert "error" not in log.lower(), log

    result = run_post("mc", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert operating_point(tmp_path / "run")["vref"] == pytest.approx(true_point(sample), abs=MATCH)


@pytest.mark.parametrize("sample", SAMPLES)
def test_lone_op_misses_the_sample(tmp_path, sample):
    log = run_sample(tmp_path / "run", LONE_OP, sample)
    where, message = SAMPLES[sample][3:]
    if where == "log":
        # signoff voids a run on this error, although its op ends within 1 uV of the true point
        assert message in log
    else:
        result = run_post("operating", tmp_path / "run")
        assert result.returncode != 0
        assert message in result.stderr


# stand-in cells

def run_stand_in(folder, cells):
    return ngspice(folder, bench_deck(folder, "mc", STAND_IN_HEADER, cells))


# vref ramps through the hold, and the post accepts a span of 1 uV over its last 10 us
@pytest.mark.parametrize("slope, settles", [(0.09, True), (-0.09, True), (0.11, False), (-0.11, False)],
                         ids=["rising_in", "falling_in", "rising_out", "falling_out"])
def test_drift_limit(tmp_path, slope, settles):
    code, log = run_stand_in(tmp_path, stand_in(f"bref vref vss v = 0.483 + {slope} * time"))
    assert code == 0, log

    # read at the end of the 20 us hold, with the span from the first step past 10 us
    assert operating_point(tmp_path)["vref"] == pytest.approx(0.483 + slope * 20e-6, abs=1e-10)
    lines = (tmp_path / "mc_settling.txt").read_text().split("\n")
    assert lines[0].split() == SETTLING_HEADER
    drift = float(lines[1].split()[1])
    assert 0.99 * abs(slope) * 10e-6 < drift <= abs(slope) * 10e-6

    result = run_post("mc", tmp_path)
    assert (result.returncode == 0) == settles, result.stderr
    if not settles:
        assert "has not settled" in result.stderr


# a power-up that fails, and a hold that fails at 15 us
@pytest.mark.parametrize("condition", ["1", "time > 15u"], ids=["power_up", "hold"])
def test_unsolved_sample_ends_the_run(tmp_path, condition):
    cells = stand_in("rtop vdd vref 2.7267k", "rbottom vref vss 1k", "cn n vss 1p",
                     f"bfail n vss i = {condition} ? v(n) * v(n) + 1 : v(n) / 1k")
    code, log = run_stand_in(tmp_path, cells)
    assert code != 0
    assert "no operating point held for 20 us" in log
    assert "vref =" not in log
    assert not (tmp_path / "operating.txt").exists()
    assert not (tmp_path / "mc_settling.txt").exists()


def test_missing_probed_net(tmp_path):
    cells = stand_in("rtop vdd vref 2.7267k", "rbottom vref vss 1k").replace("rvtop vtop vss 1k\n", "")
    code, log = run_stand_in(tmp_path, cells)
    assert code != 0
    assert "no operating point held for 20 us" in log
    assert not (tmp_path / "operating.txt").exists()


# post

def write_settling(folder, drift=0.0, point=0.0):
    write_table(folder, "mc_settling.txt", SETTLING_HEADER, [(point, drift)])


@pytest.mark.parametrize("drift, passes", [(0.0, True), (1e-6, True), (1.01e-6, False), (-1.0, False)],
                         ids=["flat", "at_limit", "past_limit", "never_held"])
def test_post_drift(tmp_path, drift, passes):
    write_operating(tmp_path, vref=0.483)
    write_settling(tmp_path, drift)
    result = run_post("mc", tmp_path)
    assert (result.returncode == 0) == passes, result.stderr
    assert result.stdout == ""
    if not passes:
        assert "has not settled" in result.stderr


@pytest.mark.parametrize("name", ["operating.txt", "mc_settling.txt"])
def test_post_needs_both_files(tmp_path, name):
    write_operating(tmp_path, vref=0.483)
    write_settling(tmp_path)
    (tmp_path / name).unlink()
    result = run_post("mc", tmp_path)
    assert result.returncode != 0
    assert name in result.stderr


@pytest.mark.parametrize("name", ["operating.txt", "mc_settling.txt"])
@pytest.mark.parametrize("damage", DAMAGES)
def test_post_garbled_file(tmp_path, name, damage):
    write_operating(tmp_path, vref=0.483)
    write_settling(tmp_path)
    garble(tmp_path / name, damage)
    result = run_post("mc", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# the settling file holds the one point of the sample
@pytest.mark.parametrize("rows", [[(1.0, 0.0)], [(0.0, 0.0), (0.0, 0.0)]], ids=["other_point", "two_rows"])
def test_post_settling_point(tmp_path, rows):
    write_operating(tmp_path, vref=0.483)
    write_table(tmp_path, "mc_settling.txt", SETTLING_HEADER, rows)
    result = run_post("mc", tmp_path)
    assert result.returncode != 0
    assert "does not hold the points" in result.stderr
