import copy
import json
import re
from pathlib import Path

import pytest

from conftest import run_layout

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "design" / "bandgap_hand.json").read_text())
GROUPS = ["ms", "msa", "mse", "msd", "mso", "mst", "mk"]


def run_generator(folder, sizing):
    return run_layout(folder, "startup", sizing)


def placements(mag):
    """Instance name to (x, y) of its origin in the cell, in magic units."""
    found = {}
    pattern = re.compile(r"^use \S+\s+(\S+)\n(?:timestamp .*\n)?transform (.*)$", re.MULTILINE)
    for name, transform in pattern.findall(mag):
        a, b, c, d, e, f = (int(value) for value in transform.split())
        found[name] = (c, f)
    return found


@pytest.fixture(scope="module")
def hand_layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    result = run_generator(folder, SIZING)
    assert result.returncode == 0, result.stderr
    return placements((folder / "build" / "mag" / "startup.mag").read_text())


@pytest.mark.parametrize("group", GROUPS)
def test_unit_count_matches_sizing(hand_layout, group):
    units = [name for name in hand_layout if re.fullmatch(rf"{group}_\d+", name)]
    expected = SIZING["mos"][group]["count"]
    assert sorted(units) == sorted(f"{group}_{index}" for index in range(1, expected + 1))


def test_series_stack_runs_in_order(hand_layout):
    count = SIZING["mos"]["ms"]["count"]
    heights = [hand_layout[f"ms_{index}"][1] for index in range(1, count + 1)]
    assert heights == sorted(heights)
    assert len(set(heights)) == count
    assert len({hand_layout[f"ms_{index}"][0] for index in range(1, count + 1)}) == 1


def test_input_pair_shares_centroid(hand_layout):
    def centroid(group):
        places = [place for name, place in hand_layout.items() if re.fullmatch(rf"{group}_\d+", name)]
        return sum(x for x, _ in places) / len(places), {y for _, y in places}

    a_x, a_rows = centroid("msa")
    e_x, e_rows = centroid("mse")
    assert a_x == pytest.approx(e_x)
    assert a_rows == e_rows


def refused(tmp_path, sizing, message):
    result = run_generator(tmp_path, sizing)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build" / "gds" / "startup.gds").exists()


def test_refuses_series_stack_of_one_unit(tmp_path):
    sizing = copy.deepcopy(SIZING)
    sizing["mos"]["ms"]["count"] = 1
    refused(tmp_path, sizing, "the series stack ms needs 2 or more units, not 1")


def test_refuses_missing_group(tmp_path):
    sizing = copy.deepcopy(SIZING)
    del sizing["mos"]["mk"]
    refused(tmp_path, sizing, "the sizing has no MOS group mk")


def test_refuses_stack_that_is_not_series(tmp_path):
    sizing = copy.deepcopy(SIZING)
    del sizing["mos"]["ms"]["series"]
    refused(tmp_path, sizing, "ms must be a series stack")
