import json
import re
from collections import defaultdict
from pathlib import Path

import pytest

from conftest import run_layout

ROOT = Path(__file__).resolve().parents[1]
HAND = json.loads((ROOT / "design" / "bandgap_hand.json").read_text())
GROUPS = ["m1", "m2", "m3", "m4", "mla", "mlb"]
PORTS = ["vdd", "vss", "vg", "va", "vb", "vtop", "vd", "vbn"]


def run_generator(folder, sizing):
    return run_layout(folder, "mirror", sizing)


def with_counts(**counts):
    sizing = json.loads(json.dumps(HAND))
    for name, count in counts.items():
        sizing["mos"][name]["count"] = count
    return sizing


def placements(mag):
    """Instance name to the placed centre of its device, in Magic's internal units."""
    found = re.findall(r"^use \S+\s+(\S+)\n(?:timestamp .*\n)?transform (\S+ ){2}(\S+) (\S+ ){2}(\S+)$",
                       mag, re.MULTILINE)
    return {name: (int(x), int(y)) for name, _, x, _, y in found}


@pytest.fixture(scope="module")
def hand_layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    result = run_generator(folder, HAND)
    assert result.returncode == 0, result.stderr
    return folder


def test_unit_count_of_every_group_follows_the_sizing(hand_layout):
    mag = (hand_layout / "build" / "mag" / "mirror.mag").read_text()
    units = defaultdict(list)
    for name in placements(mag):
        units[name.rsplit("_", 1)[0]].append(name)
    assert set(units) == set(GROUPS) | {"dummy"}
    for group in GROUPS:
        assert len(units[group]) == HAND["mos"][group]["count"], group
    # a dummy at both ends of three rows, and one on the axis of the middle row
    assert len(units["dummy"]) == 7


def test_groups_share_the_centroid_of_the_array(hand_layout):
    mag = (hand_layout / "build" / "mag" / "mirror.mag").read_text()
    placed = placements(mag)
    xs = [x for x, _ in placed.values()]
    ys = [y for _, y in placed.values()]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for group in GROUPS:
        points = [point for name, point in placed.items() if name.rsplit("_", 1)[0] == group]
        centroid = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
        assert centroid == pytest.approx(centre, abs=1), group


def test_rows_are_written_in_the_log(hand_layout):
    log = (hand_layout / "build" / "layout" / "mirror" / "magic.log").read_text()
    rows = [line.split()[2:] for line in log.splitlines() if line.startswith("mirror: row ")]
    assert rows[0] == rows[2] == "m1 m2 m3 m3 m2 m1 m1 m2 m3 m3 m2 m1".split()
    assert rows[1] == "m4 m4 mla mlb mlb dummy mla mla mlb m4 m4".split()


def test_ports_in_the_order_of_the_schematic(hand_layout):
    mag = (hand_layout / "build" / "mag" / "mirror.mag").read_text()
    ports = re.findall(r"^rlabel (\S+) .* (\S+)\nport (\d+) ", mag, re.MULTILINE)
    assert [name for _, name, _ in sorted(ports, key=lambda port: int(port[2]))] == PORTS
    assert all(layer.startswith("metal") for layer, _, _ in ports)


@pytest.mark.parametrize("counts, message", [
    ({"m1": 7}, "m1 has 7 units"),
    ({"m1": 6, "m2": 6}, "m1 and m2 both have an odd count a row"),
    ({"mla": 1}, "mla has 1 unit"),
    ({"m4": 5, "mla": 4}, "m4 has 5 units"),
])
def test_generator_refuses_counts_without_a_common_centroid(tmp_path, counts, message):
    result = run_generator(tmp_path, with_counts(**counts))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build" / "gds" / "mirror.gds").exists()


def test_generator_refuses_a_group_that_the_sizing_puts_elsewhere(tmp_path):
    sizing = json.loads(json.dumps(HAND))
    sizing["mos"]["m4"]["cell"] = "ota"
    result = run_generator(tmp_path, sizing)
    assert result.returncode != 0
    assert "the sizing puts m1, m2, m3, mla, mlb in mirror" in result.stderr
