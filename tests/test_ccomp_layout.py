import json
import re
from pathlib import Path

import pytest

from conftest import run_layout

ROOT = Path(__file__).resolve().parents[1]
HAND = json.loads((ROOT / "design" / "bandgap_hand.json").read_text())["mos"]


def run_generator(folder, mos):
    return run_layout(folder, "ccomp", {"mos": mos})


def drawn_units(folder):
    """(instance name, w, l, nf) of every unit that the generator placed."""
    mag = folder / "build" / "mag"
    units = []
    for cell, name in re.findall(r"^use (\S+)\s+(\S+)", (mag / "ccomp.mag").read_text(), re.MULTILINE):
        text = (mag / f"{cell}.mag").read_text()
        assert re.search(r"^string gencell (\S+)", text, re.MULTILINE).group(1) == HAND["mc"]["device"]
        words = re.search(r"^string parameters (.*)$", text, re.MULTILINE).group(1).split()
        parameters = dict(zip(words[0::2], words[1::2]))
        assert parameters["m"] == "1"
        units.append((name, float(parameters["w"]), float(parameters["l"]), int(parameters["nf"])))
    return units


@pytest.mark.parametrize("count", [HAND["mc"]["count"], 8])
def test_generator_draws_the_sized_units(tmp_path, count):
    mc = dict(HAND["mc"], count=count)
    result = run_generator(tmp_path, {"mc": mc})
    assert result.returncode == 0, result.stderr

    units = drawn_units(tmp_path)
    assert sorted(name for name, *_ in units) == sorted(f"mc_{index}" for index in range(1, count + 1))
    assert all((w, l, nf) == (mc["w"], mc["l"], 1) for _, w, l, nf in units)
    assert (tmp_path / "build" / "gds" / "ccomp.gds").stat().st_size > 0


def test_generator_labels_the_ports_in_order(tmp_path):
    result = run_generator(tmp_path, {"mc": HAND["mc"]})
    assert result.returncode == 0, result.stderr

    lef = (tmp_path / "build" / "lef" / "ccomp.lef").read_text()
    assert re.findall(r"^\s*PIN (\S+)", lef, re.MULTILINE) == ["vdd", "vss", "vg"]
    mag = (tmp_path / "build" / "mag" / "ccomp.mag").read_text()
    ports = re.findall(r"^[rf]label \S+ .* (\S+)\nport (\d+) \S+ (\S+)", mag, re.MULTILINE)
    assert sorted(ports, key=lambda port: int(port[1])) == [
        ("vdd", "1", "power"), ("vss", "2", "ground"), ("vg", "3", "signal")]


@pytest.mark.parametrize("mos, message", [
    ({"mc": dict(HAND["mc"], count=0)}, "mos group mc has a count of 0"),
    ({key: group for key, group in HAND.items() if key != "mc"}, "the sizing has no mos group mc"),
], ids=["count_zero", "no_group"])
def test_generator_refuses_a_sizing_without_units(tmp_path, mos, message):
    result = run_generator(tmp_path, mos)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build" / "gds" / "ccomp.gds").exists()
