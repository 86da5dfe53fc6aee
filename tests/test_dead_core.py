import re
import sys

import pytest

from conftest import ROOT, SPICEINIT, block_cells, corner_header, run_ngspice, run_post

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import startup  # noqa: E402

REFUSAL = "more than 5% from the designed 0.483 V"


def dead_cells():
    """The block with the start-up's kick device held off, so the core rests in its dead state."""
    text = block_cells()
    dead = text.replace("xmk vg su vss vss ", "xmk vg vss vss vss ")
    assert dead != text
    return dead


def run_deck(folder, bench):
    title, body = (ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)
    (folder / "cells.spice").write_text(dead_cells())
    return run_ngspice(folder, f"{title}\n{corner_header('tt')}.include cells.spice\n{body}")


@pytest.mark.parametrize("bench, post", [("supply", "operating"), ("mc", "operating"), ("noise", "noise"),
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


def test_startup_refuses_the_dead_core(tmp_path, capsys):
    deck = f"""* start-up of the dead core after a 1 us ramp
{corner_header('tt')}.include cells.spice
vsupply vdd 0 pwl(0 0 1u 1.8)
xdut vdd 0 vref bandgap
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
tran 10n 60u 0 50n
wrdata ramp_1us.txt v(vdd) v(vref)
.endc
.end
"""
    (tmp_path / "cells.spice").write_text(dead_cells())
    run_ngspice(tmp_path, deck)
    code = startup.main(["ramp_1us.txt", "--dir", str(tmp_path), "--design", str(ROOT / "design/bandgap_hand.json")])
    out = capsys.readouterr().out
    assert code == 0, out
    assert re.search(r"^started = 0$", out, re.M)
