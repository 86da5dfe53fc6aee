import json
import re
from pathlib import Path

import pytest

from conftest import run_layout

ROOT = Path(__file__).resolve().parents[1]
HAND = json.loads((ROOT / "design" / "bandgap_hand.json").read_text())
GROUPS = ("mia", "mib", "mt", "mb")

# magic's internal unit in the written .mag (magscale 1 2)
UNIT = 0.005


def run_generator(folder, sizing):
    return run_layout(folder, "ota", sizing)


def with_counts(**counts):
    sizing = json.loads(json.dumps(HAND))
    for name, count in counts.items():
        sizing["mos"][name]["count"] = count
    return sizing


def read_units(folder):
    """Instance name to (x, y, w, l) in um, from the written .mag files."""
    mag = folder / "build" / "mag"
    text = (mag / "ota.mag").read_text()
    units = {}
    pattern = r"^use (\S+)\s+(\S+)\n(?:timestamp .*\n)?transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)"
    for match in re.finditer(pattern, text, re.MULTILINE):
        cell, name = match.group(1, 2)
        x, y = int(match.group(5)) * UNIT, int(match.group(8)) * UNIT
        parameters = re.search(r"^string parameters (.*)$", (mag / f"{cell}.mag").read_text(),
                               re.MULTILINE).group(1).split()
        values = dict(zip(parameters[::2], parameters[1::2]))
        units[name] = (x, y, float(values["w"]), float(values["l"]))
    return units


def members(units, group):
    return {name: unit for name, unit in units.items() if re.fullmatch(rf"{group}_\d+", name)}


def centroid(units):
    return (sum(u[0] for u in units.values()) / len(units),
            sum(u[1] for u in units.values()) / len(units))


@pytest.fixture(scope="module")
def hand_layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    result = run_generator(folder, HAND)
    assert result.returncode == 0, result.stderr
    return folder, read_units(folder)


def test_units_follow_the_hand_sizing(hand_layout):
    _, units = hand_layout
    for group in GROUPS:
        drawn = members(units, group)
        sized = HAND["mos"][group]
        assert len(drawn) == sized["count"], group
        assert {(u[2], u[3]) for u in drawn.values()} == {(sized["w"], sized["l"])}, group


def test_pair_shares_its_centroid(hand_layout):
    _, units = hand_layout
    a = centroid(members(units, "mia"))
    b = centroid(members(units, "mib"))
    assert a == pytest.approx(b, abs=UNIT)


def test_pair_rows_hold_half_of_each_side_between_dummies(hand_layout):
    _, units = hand_layout
    pair = {**members(units, "mia"), **members(units, "mib")}
    rows = sorted({round(u[1], 3) for u in pair.values()})
    assert len(rows) == 2
    for row in rows:
        in_row = {n: u for n, u in units.items() if round(u[1], 3) == row}
        for group in ("mia", "mib"):
            assert len(members(in_row, group)) == HAND["mos"][group]["count"] // 2
        ends = sorted(in_row, key=lambda name: in_row[name][0])
        assert ends[0].startswith("dummy_") and ends[-1].startswith("dummy_")
        assert all(not name.startswith("dummy_") for name in ends[1:-1])


def test_tail_and_bias_share_one_row_below_the_pair(hand_layout):
    _, units = hand_layout
    tail = {**members(units, "mt"), **members(units, "mb")}
    assert len({round(u[1], 3) for u in tail.values()}) == 1
    lowest_pair = min(u[1] for u in {**members(units, "mia"), **members(units, "mib")}.values())
    assert all(u[1] < lowest_pair for u in tail.values())


def test_views_are_written(hand_layout):
    folder, _ = hand_layout
    lef = (folder / "build" / "lef" / "ota.lef").read_text()
    assert (folder / "build" / "gds" / "ota.gds").stat().st_size > 0
    pins = re.findall(r"^\s*PIN (\S+)", lef, re.MULTILINE)
    assert sorted(pins) == sorted(["vdd", "vss", "vg", "va", "vb", "vd", "vbn"])


def test_generator_follows_a_moved_sizing(tmp_path):
    result = run_generator(tmp_path, with_counts(mia=4, mib=4, mt=2, mb=3))
    assert result.returncode == 0, result.stderr
    units = read_units(tmp_path)
    assert [len(members(units, g)) for g in GROUPS] == [4, 4, 2, 3]
    assert centroid(members(units, "mia")) == pytest.approx(centroid(members(units, "mib")), abs=UNIT)


def test_odd_pair_count_stops_with_its_group_and_count(tmp_path):
    result = run_generator(tmp_path, with_counts(mia=5, mib=5))
    assert result.returncode != 0
    assert "mia has 5 units" in result.stderr
    assert not (tmp_path / "build" / "gds" / "ota.gds").exists()


def test_a_group_the_layout_does_not_draw_stops_it(tmp_path):
    sizing = json.loads(json.dumps(HAND))
    sizing["mos"]["mc"]["cell"] = "ota"
    result = run_generator(tmp_path, sizing)
    assert result.returncode != 0
    assert "puts mia, mib, mt, mb, mc in ota" in result.stderr
