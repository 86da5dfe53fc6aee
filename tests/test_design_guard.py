import re
import sys

import pytest

from conftest import ROOT, run_post
from test_bench_posts import OPERATING_HEADER, TEMP_HEADER, grid, write_table

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

DESIGN = 0.483


def write_vref(folder, vref):
    write_table(folder, "operating.txt", OPERATING_HEADER, [(0.0, vref, 1.8, 0.70, 0.70, 0.62, 0.67)])


# 5 % of 0.483 V is 24.15 mV
@pytest.mark.parametrize("vref, passes", [(0.4589, True), (0.4588, False), (0.5071, True), (0.5072, False)])
def test_operating_point_design_band(tmp_path, vref, passes):
    write_vref(tmp_path, vref)
    result = run_post("operating", tmp_path)
    assert (result.returncode == 0) == passes
    if not passes:
        assert "more than 5% from the designed 0.483 V" in result.stderr


@pytest.mark.parametrize("text", [None, "{", '{"vref_design": "x"}', '{"vref_design": -0.483}', '{"other": 1}'],
                         ids=["missing", "garbled", "not_a_number", "negative", "no_key"])
def test_design_file_must_be_read(tmp_path, monkeypatch, text):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    monkeypatch.setenv("KAYGAP_SIZING", str(path))
    write_vref(tmp_path, DESIGN)
    result = run_post("operating", tmp_path)
    assert result.returncode != 0
    assert "vref_design" in result.stderr


# a flat vref just outside the band still fails the 50 ppm/C row by far
@pytest.mark.parametrize("scale", [0.9499, 1.0501], ids=["low", "high"])
def test_temp_refusal_fails_the_row(tmp_path, scale):
    temperatures = grid(-40, 125, 5)
    rows = [(t, DESIGN * scale, 1.8, 0.70, 0.70, 0.62, 0.67) for t in temperatures]
    write_table(tmp_path, "temp.txt", TEMP_HEADER, rows)
    result = run_post("temp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "more than 5%" in result.stdout
    tc_ppm = float(re.search(r"^tc_ppm = (\S+)$", result.stdout, re.M).group(1))
    # 34 points at the scaled value and the designed value as the 35th
    assert tc_ppm == pytest.approx(abs(scale - 1) / ((34 * scale + 1) / 35) / 165 * 1e6, rel=1e-6)
    assert tc_ppm > 280


def test_temp_inside_the_band_is_the_plain_box(tmp_path):
    temperatures = grid(-40, 125, 5)
    rows = [(t, DESIGN * (1.04 if t > 40 else 0.96), 1.8, 0.70, 0.70, 0.62, 0.67) for t in temperatures]
    write_table(tmp_path, "temp.txt", TEMP_HEADER, rows)
    write_table(tmp_path, "temp_settling.txt", ["temperature", "drift"], [(t, 0.0) for t in temperatures])
    result = run_post("temp", tmp_path)
    mean = sum(row[1] for row in rows) / len(rows)
    assert "more than 5%" not in result.stdout
    match = re.fullmatch(r"tc_ppm = (\S+)\nvref_swing = (\S+)\n", result.stdout)
    assert match, result.stdout
    assert float(match.group(1)) == pytest.approx(0.08 * DESIGN / mean / 165 * 1e6, rel=1e-6)
    assert float(match.group(2)) == pytest.approx(0.08 * DESIGN * 1e3, rel=1e-6)


POINT = (DESIGN, 1.2, 1.2, 1.8)


@pytest.mark.parametrize("index, step, passes", [(0, 9e-6, True), (0, 11e-6, False), (1, 11e-6, False),
                                                 (2, -11e-6, False), (3, 11e-6, False)],
                         ids=["vref_inside", "vref", "amplifier_output", "amplifier_side", "supply"])
def test_two_runs_one_point(index, step, passes):
    moved = list(POINT)
    moved[index] += step
    for first, second in ((POINT, tuple(moved)), (tuple(moved), POINT)):
        if passes:
            assert loop.check_points(first, second, DESIGN) == first[1]
        else:
            with pytest.raises(loop.BenchError, match="different points"):
                loop.check_points(first, second, DESIGN)


@pytest.mark.parametrize("vref", [0.4588, 0.5072])
def test_loop_points_in_the_design_band(vref):
    point = (vref, *POINT[1:])
    with pytest.raises(loop.BenchError, match="more than 5%"):
        loop.check_points(point, point, DESIGN)


def test_loop_point_file(tmp_path):
    path = tmp_path / "voltage_point.txt"
    with pytest.raises(loop.BenchError):
        loop.operating_point(path, "vref", "vdd")
    path.write_text(" vdd v(vref) v(probe_load) v(probe_amp) v(vdd)\n 1.8 0.483 1.2 1.2 1.8\n")
    assert loop.operating_point(path, "vref", "vdd") == [0.483, 1.2, 1.2, 1.8]
    path.write_text(" vdd v(vref) v(probe_amp) v(probe_load) v(vdd)\n 1.8 0.483 1.2 1.2 1.8\n")
    with pytest.raises(loop.BenchError):
        loop.operating_point(path, "vref", "vdd")
    path.write_text(" vdd v(vref) v(probe_load) v(probe_amp) v(vdd)\n 1.8 0.483 1.2 1.2 1.8\n 1.8 0.483 1.2 1.2 1.8\n")
    with pytest.raises(loop.BenchError):
        loop.operating_point(path, "vref", "vdd")
