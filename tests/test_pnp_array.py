import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "design" / "bandgap_hand.json").read_text())["pnp"]


def schematic_instances():
    lines = (ROOT / "cells" / "pnp_array.spice").read_text().lower().splitlines()
    return [line.split() for line in lines if line.startswith("x")]


def test_schematic_ports():
    text = (ROOT / "cells" / "pnp_array.spice").read_text()
    assert re.search(r"^\.subckt pnp_array e1 e2 vss\s*$", text, re.MULTILINE)


def test_schematic_has_q1_and_ratio_units_of_q2():
    instances = schematic_instances()
    assert len(instances) == 1 + SIZING["ratio"]
    assert all(fields[4] == SIZING["device"].lower() for fields in instances)
    assert all(fields[1:3] == ["vss", "vss"] for fields in instances)
    emitters = [fields[3] for fields in instances]
    assert emitters.count("e1") == 1
    assert emitters.count("e2") == SIZING["ratio"]


def test_schematic_repeats_instances_without_multipliers():
    for fields in schematic_instances():
        assert len(fields) == 5
        assert not any(re.match(r"(m|mult)=", field) for field in fields)


needs_magic = pytest.mark.skipif(
    shutil.which("magic") is None or not os.environ.get("PDK_ROOT"),
    reason="magic or PDK_ROOT is missing",
)


def run_generator(folder, pnp):
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "design").mkdir()
    (folder / "design" / "sizing.json").write_text(json.dumps({"pnp": pnp}))
    return subprocess.run(
        ["bash", "layout/magic.sh", "pnp_array", "design/sizing.json"],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )


@needs_magic
def test_generator_follows_sizing(tmp_path):
    pnp = dict(SIZING, ratio=8, rows=5, columns=5)
    result = run_generator(tmp_path, pnp)
    assert result.returncode == 0, result.stderr

    mag = (tmp_path / "build" / "mag" / "pnp_array.mag").read_text()
    names = re.findall(r"^use \S+\s+(\S+)", mag, re.MULTILINE)
    assert len(names) == 25
    assert [name for name in names if name.startswith("q1_")] == ["q1_r2_c2"]
    assert sum(name.startswith("q2_") for name in names) == 8
    assert sum(name.startswith("dummy_") for name in names) == 16


@needs_magic
def test_generator_refuses_ratio_that_does_not_fill_the_array(tmp_path):
    pnp = dict(SIZING, ratio=SIZING["ratio"] - 1)
    result = run_generator(tmp_path, pnp)
    assert result.returncode != 0
    assert not (tmp_path / "build" / "gds" / "pnp_array.gds").exists()
