import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "bandgap_hand.json"
SCHEMATIC = ROOT / "cells" / "res_array.spice"


def load_resistor():
    return json.loads(SIZING.read_text())["resistor"]


def load_instances():
    instances = []
    inside = False
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "res_array":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            instances.append({
                "name": words[0].lower(),
                "nets": nets[:-1],
                "model": nets[-1],
                "parameters": parameters,
            })
    return instances


RESISTOR = load_resistor()
INSTANCES = load_instances()


def string_members(name):
    pattern = re.compile(rf"x{name}_(\d+|trim)$")
    return [instance for instance in INSTANCES if pattern.match(instance["name"])]


def length(instance):
    return float(instance["parameters"]["l"])


@pytest.mark.parametrize("name", sorted(RESISTOR["strings"]))
def test_unit_count_matches_sizing(name):
    members = string_members(name)
    units = [m for m in members if not m["name"].endswith("_trim")]
    assert len(units) == RESISTOR["strings"][name]["units"]
    assert all(length(m) == pytest.approx(RESISTOR["unit_length"]) for m in units)


@pytest.mark.parametrize("name", sorted(RESISTOR["strings"]))
def test_trim_matches_sizing(name):
    trims = [m for m in string_members(name) if m["name"].endswith("_trim")]
    if RESISTOR["strings"][name]["trim"]:
        assert len(trims) == 1
        assert length(trims[0]) == pytest.approx(RESISTOR["trim_length"])
    else:
        assert trims == []


@pytest.mark.parametrize("name", sorted(RESISTOR["strings"]))
def test_string_runs_between_its_nets(name):
    string = RESISTOR["strings"][name]
    remaining = string_members(name)
    node = string["from"]
    while remaining:
        step = [m for m in remaining if node in m["nets"][:2]]
        assert len(step) == 1, f"{name} branches or breaks at {node}"
        first, second = step[0]["nets"][:2]
        node = second if first == node else first
        remaining.remove(step[0])
    assert node == string["to"]


def test_every_segment_is_a_single_device():
    for instance in INSTANCES:
        assert instance["model"] == RESISTOR["device"]
        assert instance["nets"][2] == "vss"
        assert "m" not in instance["parameters"]
        assert "mult" not in instance["parameters"]


def test_dummies_are_shorted_to_vss():
    dummies = [i for i in INSTANCES if i["name"].startswith("xdummy_")]
    assert len(dummies) == 2 * RESISTOR["dummies_each_end"]
    assert all(set(d["nets"]) == {"vss"} for d in dummies)
