import re
import sys

import pytest

from conftest import ROOT, SPICEINIT, bandgap_cell, bench_deck, block_cells, corner_header, run_ngspice, run_post

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from test_startup_sim import ramp, started  # noqa: E402

REFUSAL = "more than 5% from the designed 0.483 V"


def held_off(text):
    """The netlist with the start-up's kick device held off, so the core rests in its dead state."""
    dead = text.replace("xmk_1 vg su vss vss ", "xmk_1 vg vss vss vss ")
    assert dead != text
    return dead


def dead_cells():
    return held_off(block_cells())


def run_deck(folder, bench):
    return run_ngspice(folder, bench_deck(folder, bench, corner_header("tt"), dead_cells()))


@pytest.mark.parametrize("bench, post", [("supply", "operating"), ("mc", "mc"), ("noise", "noise"),
                                         ("psrr", "psrr"), ("line", "line")])
def test_posts_refuse_the_dead_core(tmp_path, bench, post):
    run_deck(tmp_path, bench)
    result = run_post(post, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert REFUSAL in result.stderr


# the temperature post refuses with a figure that fails the tempco row, so the row can still be caught failing
def test_temp_post_fails_the_dead_core(tmp_path):
    run_deck(tmp_path, "temp")
    result = run_post("temp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert REFUSAL in result.stdout
    assert float(re.search(r"^tc_ppm = (\S+)$", result.stdout, re.M).group(1)) > 280


def test_loop_refuses_the_dead_core(tmp_path, capsys):
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "header.spice").write_text(corner_header("tt"))
    (tmp_path / "cells.spice").write_text(dead_cells())
    code = loop.main(["--netlist", str(tmp_path / "cells.spice"), "--header", str(tmp_path / "header.spice"),
                      "--dir", str(tmp_path / "run"), "--design", str(ROOT / "design/bandgap_hand.json")])
    out, err = capsys.readouterr()
    assert code != 0
    assert "pm_deg" not in out
    assert REFUSAL in err


def test_startup_refuses_the_dead_core(tmp_path, library, capsys):
    ramp(tmp_path, library, held_off(bandgap_cell()))
    assert started(tmp_path, capsys) == 0
