import re
import sys

import pytest

from conftest import ROOT, SPICEINIT, bench_deck, block_cells, corner_header, run_ngspice, run_post

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402


def run_deck(folder, bench, header):
    return run_ngspice(folder, bench_deck(folder, bench, header, block_cells()))


def printed(result, name):
    assert result.returncode == 0, result.stderr
    return float(re.fullmatch(rf"{name} = (\S+)\n", result.stdout).group(1))


# an op before the ac left both points without a crossing: "the feedback is not negative there"
@pytest.mark.parametrize("process, res, temp, margin", [("ff", "high", -40, 57.96), ("fs", "typical", 27, 64.17)],
                         ids=["ff_rhigh_cold", "fs_typical"])
def test_loop_at_high_supply(tmp_path, capsys, process, res, temp, margin):
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "header.spice").write_text(corner_header(process, res, res, temp, 1.98))
    (tmp_path / "cells.spice").write_text(block_cells())
    code = loop.main(["--netlist", str(tmp_path / "cells.spice"), "--header", str(tmp_path / "header.spice"),
                      "--dir", str(tmp_path / "run"), "--design", str(ROOT / "design/bandgap_hand.json")])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert float(re.search(r"^pm_deg = (\S+)$", out, re.M).group(1)) == pytest.approx(margin, abs=1.0)


# an op before the noise left the noise on a false point at 1.98 V: 439 nV/rtHz against 210 at 1.99 V
def test_noise_at_fs_low_hot(tmp_path):
    figures = []
    for vdd in (1.98, 1.99):
        folder = tmp_path / str(vdd)
        folder.mkdir()
        run_deck(folder, "noise", corner_header("fs", "low", "low", 125, vdd))
        figures.append(printed(run_post("noise", folder), "vn_10k"))
    assert figures[0] == pytest.approx(figures[1], rel=0.02)
    assert figures[0] < 300


def test_psrr_at_fs_low_hot(tmp_path):
    run_deck(tmp_path, "psrr", corner_header("fs", "low", "low", 125, 1.98))
    assert printed(run_post("psrr", tmp_path), "psrr_1k") > 40
