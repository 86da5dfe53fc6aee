import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUBCELLS = ["pnp_array", "res_array", "mirror", "ota", "startup", "ccomp"]


def magic(folder, cell):
    return subprocess.run(
        ["bash", "layout/magic.sh", cell, "design/bandgap_hand.json"],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )


@pytest.fixture(scope="module")
def subcells(tmp_path_factory):
    """A folder with the layout generators and every subcell built from the hand sizing."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    folder = tmp_path_factory.mktemp("subcells")
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "design").mkdir()
    shutil.copy(ROOT / "design" / "bandgap_hand.json", folder / "design")
    for cell in SUBCELLS:
        result = magic(folder, cell)
        assert result.returncode == 0, f"{cell}: {result.stderr}"
    return folder


def copy_of(subcells, folder):
    shutil.copytree(subcells / "layout", folder / "layout")
    shutil.copytree(subcells / "design", folder / "design")
    for kind in ["mag", "lef", "gds"]:
        shutil.copytree(subcells / "build" / kind, folder / "build" / kind)
    return folder


def test_top_cell_holds_each_subcell_once_and_the_ports_in_order(subcells, tmp_path):
    folder = copy_of(subcells, tmp_path)
    result = magic(folder, "bandgap")
    assert result.returncode == 0, result.stderr

    mag = (folder / "build" / "mag" / "bandgap.mag").read_text()
    used = re.findall(r"^use (\S+)\s+(\S+)", mag, re.MULTILINE)
    assert sorted(cell for cell, _ in used) == sorted(SUBCELLS)

    ports = re.findall(r"^[rf]label (\S+) .* (\S+)\nport (\d+) \S+ (\S+)", mag, re.MULTILINE)
    assert sorted(ports, key=lambda port: int(port[2])) == [
        ("metal2", "vdd", "1", "power"), ("metal2", "vss", "2", "ground"), ("metal2", "vref", "3", "signal")]
    lef = (folder / "build" / "lef" / "bandgap.lef").read_text()
    assert re.findall(r"^\s*PIN (\S+)", lef, re.MULTILINE) == ["vdd", "vss", "vref"]


def test_missing_subcell_view_stops_the_top_cell(subcells, tmp_path):
    folder = copy_of(subcells, tmp_path)
    (folder / "build" / "mag" / "ota.mag").unlink()
    result = magic(folder, "bandgap")
    assert result.returncode != 0
    assert "the subcell ota has no view build/mag/ota.mag" in result.stderr
    assert not (folder / "build" / "gds" / "bandgap.gds").exists()
