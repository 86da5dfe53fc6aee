import math
import re

import pytest

from conftest import run_post

BOLTZMANN = 1.380649e-23


def write_table(folder, name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


# the temp post prints the swing of vref after the box tempco; every other post prints one figure
PRINTED = {"tc_ppm": ("tc_ppm", "vref_swing"), "vref_swing": ("tc_ppm", "vref_swing")}


def figure(result, name):
    """The value of name, from a post that printed its figures and nothing else."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines), result.stdout
    pairs = [line.split(" = ") for line in lines]
    assert tuple(key for key, _ in pairs) == PRINTED.get(name, (name,)), result.stdout
    return float(dict(pairs)[name])


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""


def grid(start, stop, step):
    count = round((stop - start) / step)
    return [start + step * index for index in range(count + 1)]


# temp

TEMP_HEADER = ["temperature", "vref", "vdd", "va", "vb", "ve2", "vtop"]
LINE_HEADER = ["supply", "vref", "vdd", "va", "vb", "ve2", "vtop"]
OPERATING_HEADER = ["point", "vref", "vdd", "va", "vb", "ve2", "vtop"]
SETTLING_HEADERS = {"temp": ["temperature", "drift"], "line": ["supply", "drift"]}

# the designed vref of design/bandgap_hand.json
DESIGN = 0.483


def nets(sweep, vref, vdd=1.8):
    # inner nets at their tt, 27 C values
    return [(point, reference, vdd, 0.70, 0.70, 0.62, 0.67) for point, reference in zip(sweep, vref)]


def write_settling(folder, bench, sweep, drift=0.0):
    write_table(folder, f"{bench}_settling.txt", SETTLING_HEADERS[bench], [(point, drift) for point in sweep])


def write_sweep(folder, bench, sweep, vref):
    header = {"temp": TEMP_HEADER, "line": LINE_HEADER}[bench]
    write_table(folder, f"{bench}.txt", header, nets(sweep, vref))
    write_settling(folder, bench, sweep)


def write_operating(folder, **changes):
    row = dict(zip(OPERATING_HEADER, (0.0, 0.478, 1.8, 0.70, 0.70, 0.62, 0.67)), **changes)
    write_table(folder, "operating.txt", OPERATING_HEADER, [row.values()])


def test_temp_box_tempco_by_hand(tmp_path):
    temperatures = grid(-40, 125, 5)
    vref = [0.47 + 1e-4 * (t + 40) for t in temperatures]
    write_sweep(tmp_path, "temp", temperatures, vref)

    # 16.5 mV over 165 C about a mean of 478.25 mV
    assert figure(run_post("temp", tmp_path), "tc_ppm") == pytest.approx(209.0957, rel=1e-5)


@pytest.mark.parametrize("slope, swing", [(1e-4, 16.5), (-1e-4, -16.5)], ids=["rising", "falling"])
def test_temp_swing_keeps_its_sign(tmp_path, slope, swing):
    # the box tempco of a ramp and of its mirror image is the same; the swing is not
    temperatures = grid(-40, 125, 5)
    vref = [DESIGN + slope * (t - 42.5) for t in temperatures]
    write_sweep(tmp_path, "temp", temperatures, vref)
    result = run_post("temp", tmp_path)
    assert figure(result, "vref_swing") == pytest.approx(swing, rel=1e-6)
    assert figure(result, "tc_ppm") == pytest.approx(16.5e-3 / DESIGN / 165 * 1e6, rel=1e-6)


def test_temp_extremes_in_either_order(tmp_path):
    temperatures = grid(-40, 125, 5)
    bowed = [0.48 + 2e-7 * (t - 20) ** 2 for t in temperatures]
    results = []
    for vref in (bowed, bowed[::-1]):
        write_sweep(tmp_path, "temp", temperatures, vref)
        results.append(figure(run_post("temp", tmp_path), "tc_ppm"))

    spread = 2e-7 * (105 ** 2 - 0)
    expected = spread / (sum(bowed) / len(bowed)) / 165 * 1e6
    assert results[0] == pytest.approx(expected, rel=1e-6)
    assert results[1] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("temperatures", [
    grid(-39.9, 125, 5.0) + [125.0],
    grid(-40, 120, 5) + [124.9],
    [-40.0, -35.0, -29.9, -25.0] + grid(-20, 125, 5),
], ids=["starts_late", "stops_early", "wide_step"])
def test_temp_sweep_just_short(tmp_path, temperatures):
    temperatures = sorted(set(temperatures))
    write_sweep(tmp_path, "temp", temperatures, [DESIGN] * len(temperatures))
    assert_fails(run_post("temp", tmp_path))


# 34 points at the designed value, one of them dead, and the designed value as the 35th
def test_temp_dead_point_fails_the_row(tmp_path):
    temperatures = grid(-40, 125, 5)
    vref = [DESIGN] * len(temperatures)
    vref[10] = 0.0
    write_sweep(tmp_path, "temp", temperatures, vref)
    result = run_post("temp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "more than 5%" in result.stdout
    tc_ppm = float(re.search(r"^tc_ppm = (\S+)$", result.stdout, re.M).group(1))
    assert tc_ppm == pytest.approx(35 / 34 / 165 * 1e6, rel=1e-6)


# a core off its designed value is refused with its figure whether or not it settled
@pytest.mark.parametrize("settling", ["unsettled", "missing"])
def test_temp_refusal_before_settling(tmp_path, settling):
    temperatures = grid(-40, 125, 5)
    write_table(tmp_path, "temp.txt", TEMP_HEADER, nets(temperatures, [0.44] * 34))
    if settling == "unsettled":
        write_settling(tmp_path, "temp", temperatures, 1e-3)
    result = run_post("temp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "more than 5%" in result.stdout
    assert float(re.search(r"^tc_ppm = (\S+)$", result.stdout, re.M).group(1)) > 280


# line

@pytest.mark.parametrize("slope", [2e-3, -2e-3], ids=["rising", "falling"])
def test_line_sensitivity_by_hand(tmp_path, slope):
    supplies = grid(1.62, 1.98, 0.01)
    vref = [DESIGN + slope * (v - 1.62) for v in supplies]
    write_sweep(tmp_path, "line", supplies, vref)
    assert figure(run_post("line", tmp_path), "line_sens") == pytest.approx(2.0, rel=1e-5)


@pytest.mark.parametrize("supplies", [
    grid(1.63, 1.98, 0.01),
    grid(1.62, 1.97, 0.01),
    [1.62, 1.66, 1.701] + grid(1.74, 1.98, 0.04),
], ids=["starts_late", "stops_early", "wide_step"])
def test_line_sweep_just_short(tmp_path, supplies):
    write_sweep(tmp_path, "line", supplies, [DESIGN] * len(supplies))
    assert_fails(run_post("line", tmp_path))


# settling: the span of vref over the last 10 us of each point's hold

SWEEPS = {"temp": grid(-40, 125, 5), "line": grid(1.62, 1.98, 0.04)}


@pytest.mark.parametrize("bench", ["temp", "line"])
@pytest.mark.parametrize("row", [0, -1], ids=["first", "last"])
@pytest.mark.parametrize("drift, passes", [(0.99e-6, True), (1.01e-6, False)])
def test_settling_limit(tmp_path, bench, row, drift, passes):
    sweep = SWEEPS[bench]
    write_sweep(tmp_path, bench, sweep, [DESIGN] * len(sweep))
    drifts = [0.5e-6] * len(sweep)
    drifts[row] = drift
    write_table(tmp_path, f"{bench}_settling.txt", SETTLING_HEADERS[bench], list(zip(sweep, drifts)))
    result = run_post(bench, tmp_path)
    if passes:
        assert figure(result, {"temp": "tc_ppm", "line": "line_sens"}[bench]) == 0.0
    else:
        assert_fails(result)
        assert "has not settled" in result.stderr


@pytest.mark.parametrize("bench", ["temp", "line"])
@pytest.mark.parametrize("damage", ["missing", "negative", "other_points", "short", "header", "nan"])
def test_settling_file_must_hold_every_point(tmp_path, bench, damage):
    sweep = SWEEPS[bench]
    write_sweep(tmp_path, bench, sweep, [DESIGN] * len(sweep))
    path = tmp_path / f"{bench}_settling.txt"
    rows = [(point, 0.0) for point in sweep]
    if damage == "missing":
        path.unlink()
    else:
        if damage == "negative":
            rows[3] = (rows[3][0], -1.0)
        elif damage == "other_points":
            rows[3] = (rows[3][0] + 0.01, 0.0)
        elif damage == "short":
            rows = rows[:-1]
        write_table(tmp_path, path.name, SETTLING_HEADERS[bench], rows)
        lines = path.read_text().splitlines()
        if damage == "header":
            lines[0] = lines[0].replace("drift", "span")
        elif damage == "nan":
            lines[2] = lines[2].split()[0] + " nan"
        path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post(bench, tmp_path))


# psrr

PSRR_HEADER = ["frequency", "vref_re", "vref_im", "vdd_re", "vdd_im"]


def test_psrr_at_1k_by_hand(tmp_path):
    write_operating(tmp_path)
    rows = [(100.0, 1e-3, 0.0, 1.0, 0.0), (1e3, 6e-3, 8e-3, 0.5, 0.0), (1e4, 0.5, 0.0, 1.0, 0.0)]
    write_table(tmp_path, "psrr.txt", PSRR_HEADER, rows)

    # |vref/vdd| = 0.01/0.5
    assert figure(run_post("psrr", tmp_path), "psrr_1k") == pytest.approx(33.9794, abs=1e-4)


@pytest.mark.parametrize("frequency, passes", [(1000.9, True), (1001.1, False), (999.1, True), (998.9, False)])
def test_psrr_spot_frequency(tmp_path, frequency, passes):
    write_operating(tmp_path)
    write_table(tmp_path, "psrr.txt", PSRR_HEADER, [(frequency, 0.01, 0.0, 1.0, 0.0)])
    result = run_post("psrr", tmp_path)
    if passes:
        assert figure(result, "psrr_1k") == pytest.approx(40.0)
    else:
        assert_fails(result)


@pytest.mark.parametrize("row", [(1e3, 0.0, 0.0, 1.0, 0.0), (1e3, 0.01, 0.0, 0.0, 0.0)],
                         ids=["no_output", "no_supply"])
def test_psrr_rejects_missing_transfer(tmp_path, row):
    write_operating(tmp_path)
    write_table(tmp_path, "psrr.txt", PSRR_HEADER, [row])
    assert_fails(run_post("psrr", tmp_path))


# noise

NOISE_HEADER = ["frequency", "onoise_spectrum"]


def test_noise_in_nanovolts(tmp_path):
    write_operating(tmp_path)
    # 4kTR of 1 Mohm at 27 C
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 1e6)
    write_table(tmp_path, "noise.txt", NOISE_HEADER, [(1e3, 1e-6), (1e4, density), (1e5, 1e-9)])
    assert figure(run_post("noise", tmp_path), "vn_10k") == pytest.approx(128.748, abs=0.001)


@pytest.mark.parametrize("frequency, passes", [(10009.0, True), (10011.0, False), (9991.0, True), (9989.0, False)])
def test_noise_spot_frequency(tmp_path, frequency, passes):
    write_operating(tmp_path)
    write_table(tmp_path, "noise.txt", NOISE_HEADER, [(frequency, 2.5e-8)])
    result = run_post("noise", tmp_path)
    if passes:
        assert figure(result, "vn_10k") == pytest.approx(25.0)
    else:
        assert_fails(result)


def test_noise_rejects_zero_density(tmp_path):
    write_operating(tmp_path)
    write_table(tmp_path, "noise.txt", NOISE_HEADER, [(1e4, 0.0)])
    assert_fails(run_post("noise", tmp_path))


# broken input, for every script

BENCHES = {
    "temp": ("temp.txt", TEMP_HEADER, nets(grid(-40, 125, 5), [DESIGN] * 34)),
    "line": ("line.txt", LINE_HEADER, nets(grid(1.62, 1.98, 0.01), [DESIGN] * 37)),
    "psrr": ("psrr.txt", PSRR_HEADER, [(1e3, 0.01, 0.0, 1.0, 0.0)]),
    "noise": ("noise.txt", NOISE_HEADER, [(1e4, 2.5e-8)]),
}


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_file(tmp_path, bench):
    write_operating(tmp_path)
    if bench in SETTLING_HEADERS:
        write_settling(tmp_path, bench, [row[0] for row in BENCHES[bench][2]])
    assert_fails(run_post(bench, tmp_path))


@pytest.mark.parametrize("bench", ["psrr", "noise"])
def test_missing_operating_point(tmp_path, bench):
    name, header, rows = BENCHES[bench]
    write_table(tmp_path, name, header, rows)
    assert_fails(run_post(bench, tmp_path))


DAMAGES = ["header", "field", "nan", "short_row", "empty"]


def garble(path, damage):
    """Damages a written table in one of the ways of DAMAGES."""
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = "x" + lines[0].lstrip()
    elif damage == "field":
        lines[1] = lines[1].replace("e", "x", 1)
    elif damage == "nan":
        fields = lines[1].split()
        lines[1] = " ".join(fields[:-1] + ["nan"])
    elif damage == "short_row":
        lines[1] = " ".join(lines[1].split()[:-1])
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file(tmp_path, bench, damage):
    name, header, rows = BENCHES[bench]
    write_operating(tmp_path)
    write_table(tmp_path, name, header, rows)
    if bench in SETTLING_HEADERS:
        write_settling(tmp_path, bench, [row[0] for row in rows])
    garble(tmp_path / name, damage)
    assert_fails(run_post(bench, tmp_path))


# nets outside the rails

@pytest.mark.parametrize("voltage, passes", [(1.89, True), (1.91, False), (-0.09, True), (-0.11, False)])
def test_temp_rails(tmp_path, voltage, passes):
    temperatures = grid(-40, 125, 5)
    rows = nets(temperatures, [DESIGN] * 34)
    rows[20] = rows[20][:4] + (voltage,) + rows[20][5:]
    write_table(tmp_path, "temp.txt", TEMP_HEADER, rows)
    write_settling(tmp_path, "temp", temperatures)
    result = run_post("temp", tmp_path)
    if passes:
        assert figure(result, "tc_ppm") == 0.0
    else:
        assert_fails(result)


@pytest.mark.parametrize("voltage, passes", [(1.71, True), (1.73, False)])
def test_line_rails_follow_the_supply(tmp_path, voltage, passes):
    # the supply is 1.62 V in the first row
    supplies = grid(1.62, 1.98, 0.01)
    rows = nets(supplies, [DESIGN] * 37)
    rows = [(supply, vref, supply, *rest) for supply, vref, _, *rest in rows]
    rows[0] = rows[0][:6] + (voltage,)
    write_table(tmp_path, "line.txt", LINE_HEADER, rows)
    write_settling(tmp_path, "line", supplies)
    result = run_post("line", tmp_path)
    if passes:
        assert figure(result, "line_sens") == 0.0
    else:
        assert_fails(result)


@pytest.mark.parametrize("bench", ["psrr", "noise"])
@pytest.mark.parametrize("voltage, passes", [(1.89, True), (1.91, False), (-0.09, True), (-0.11, False)])
def test_operating_point_rails(tmp_path, bench, voltage, passes):
    name, header, rows = BENCHES[bench]
    write_table(tmp_path, name, header, rows)
    write_operating(tmp_path, ve2=voltage)
    result = run_post(bench, tmp_path)
    assert (result.returncode == 0) == passes
    assert bool(result.stdout) == passes


# supply and mc judge nothing but their operating point
@pytest.mark.parametrize("voltage, passes", [(1.89, True), (1.91, False), (-0.09, True), (-0.11, False)])
def test_operating_post_rails(tmp_path, voltage, passes):
    write_operating(tmp_path, va=voltage)
    assert (run_post("operating", tmp_path).returncode == 0) == passes


def test_operating_post_needs_its_file(tmp_path):
    assert_fails(run_post("operating", tmp_path))
