import re
import sys

from conftest import ROOT, bandgap_cell, run_ngspice

sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402


def ramp(folder, library, bandgap_text):
    (folder / "bandgap.spice").write_text(bandgap_text)
    deck = [
        "* start-up of the bandgap after a 1 us ramp",
        f".lib {library} tt",
        f".include {ROOT / 'cells/pnp_array.spice'}",
        f".include {ROOT / 'cells/res_array.spice'}",
        ".include bandgap.spice",
        ".option noopiter gminsteps=0",
        "vsupply vdd 0 pwl(0 0 1u 1.8)",
        "xdut vdd 0 vref bandgap",
        "cload vref 0 2p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 10n 60u 0 200n",
        "wrdata ramp_1us.txt v(vdd) v(vref)",
        ".endc",
        ".end",
    ]
    run_ngspice(folder, "\n".join(deck) + "\n")


def started(folder, capsys):
    code = startup.main(["ramp_1us.txt", "--dir", str(folder), "--design", str(ROOT / "design/bandgap_hand.json")])
    out = capsys.readouterr().out
    assert code == 0, out
    return int(re.search(r"^started = (\d)", out, re.M).group(1))


# the block starts, and the same block with its kick device removed stays at vref = 0
def test_block_starts(tmp_path, library, capsys):
    ramp(tmp_path, library, bandgap_cell())
    assert started(tmp_path, capsys) == 1


def test_block_without_kick_does_not_start(tmp_path, library, capsys):
    text = bandgap_cell()
    stripped = "\n".join(line for line in text.splitlines() if not line.startswith("xmk_")) + "\n"
    assert stripped != text
    ramp(tmp_path, library, stripped)
    assert started(tmp_path, capsys) == 0
