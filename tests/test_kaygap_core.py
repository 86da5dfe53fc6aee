import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from kaygap import kit, store
from kaygap.raw import RawError, read_raw
from kaygap.runner import Deck, RunError, check_log, run_decks

RESISTOR = """divider of two resistors
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
set filetype=binary
op
write divider.raw v(b)
.endc
.end
"""


def kaygap(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "kaygap", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=environment if environment is not None else os.environ, timeout=120)


def test_missing_pdk_root_fails_with_a_clear_message(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = kaygap("tables", "--out", str(tmp_path), environment=environment)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


def test_unknown_kit_fails_with_a_clear_message(tmp_path):
    result = kaygap("tables", "--kit", "nokit", "--out", str(tmp_path))
    assert result.returncode == 1
    assert "no kit nokit under PDK_ROOT" in result.stderr


def test_header_refuses_an_unknown_corner(library):
    with pytest.raises(kit.KitError, match="process corner nokit"):
        kit.header(library.parent, "nokit")
    with pytest.raises(kit.KitError, match="sheet corner"):
        kit.header(library.parent, "tt", res="nominal")


def test_header_switches_mismatch_on_only_when_asked(library):
    assert ".param MC_MM_SWITCH=0" in kit.header(library.parent, "tt")
    assert ".param MC_MM_SWITCH=1" in kit.header(library.parent, "tt", mismatch=True)


def test_a_deck_is_run_in_its_own_folder_with_a_progress_line(tmp_path):
    lines = []
    folders = run_decks([Deck("divider", RESISTOR, ("divider.raw",), seed=7)], tmp_path, jobs=1, report=lines.append)
    plot = read_raw(folders["divider"] / "divider.raw")[0]
    assert plot["v(b)"][0] == pytest.approx(0.75)
    assert "set rndseed=7" in (tmp_path / "divider" / ".spiceinit").read_text()
    assert lines == [lines[0]] and lines[0].startswith("tables: 1/1 divider")


def test_an_ngspice_error_line_fails_the_run_and_names_its_folder(tmp_path):
    broken = RESISTOR.replace("r2 b 0 3k", "x2 b 0 nosuchcell")
    with pytest.raises(RunError, match=str(tmp_path / "broken")):
        run_decks([Deck("divider", RESISTOR, ("divider.raw",)), Deck("broken", broken, ("divider.raw",))],
                  tmp_path, jobs=2, report=lambda line: None)


def test_a_missing_output_fails_the_run(tmp_path):
    with pytest.raises(RunError, match="no other.raw written"):
        run_decks([Deck("divider", RESISTOR, ("other.raw",))], tmp_path, jobs=1, report=lambda line: None)


def test_two_decks_may_not_share_a_folder(tmp_path):
    with pytest.raises(RunError, match="share"):
        run_decks([Deck("divider", RESISTOR), Deck("divider", RESISTOR)], tmp_path, jobs=1)


@pytest.mark.parametrize("line", ["Error: unknown subckt: x2 b 0 nosuchcell",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "Warning: Too many iterations without convergence",
                                  "measure vref failed!",
                                  "Warning: vector v(b) is not available"])
def test_log_lines_of_a_failed_analysis_are_refused(tmp_path, line):
    with pytest.raises(RunError, match="ngspice reported"):
        check_log(f"Circuit: divider\n{line}\nNo. of Data Rows : 1\n", tmp_path)


def test_a_clean_log_passes(tmp_path):
    check_log("Circuit: divider\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              "No. of Data Rows : 1387\nbinary raw file \"sweep0.raw\"\n", tmp_path)


def test_a_cut_raw_file_is_refused(tmp_path):
    run_decks([Deck("divider", RESISTOR, ("divider.raw",))], tmp_path, jobs=1, report=lambda line: None)
    whole = (tmp_path / "divider" / "divider.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[:-4])
    with pytest.raises(RawError, match="cut short"):
        read_raw(cut)
    text = tmp_path / "text.raw"
    text.write_bytes(whole.split(b"Binary:")[0] + b"Values:\n 0 0.75\n")
    with pytest.raises(RawError, match="ascii"):
        read_raw(text)


def test_store_round_trip_and_refusals(tmp_path):
    path = store.save(tmp_path / "table.npz", {"x": np.arange(3.0), "corner": np.array(["tt", "ss"])}, {"kind": "demo"})
    arrays, meta = store.load(path, "demo", required=("x",))
    assert list(arrays["corner"]) == ["tt", "ss"] and meta["kind"] == "demo"

    with pytest.raises(store.TableError, match="not a other table"):
        store.load(path, "other")
    with pytest.raises(store.TableError, match="lacks y"):
        store.load(path, "demo", required=("y",))
    with pytest.raises(store.TableError, match="no table at"):
        store.load(tmp_path / "none.npz", "demo")

    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(path.read_bytes()[: len(path.read_bytes()) // 2])
    with pytest.raises(store.TableError, match="not a readable table"):
        store.load(garbled, "demo")

    store.save(tmp_path / "nan.npz", {"x": np.array([1.0, np.nan])}, {"kind": "demo"})
    with pytest.raises(store.TableError, match="not finite"):
        store.load(tmp_path / "nan.npz", "demo")

    np.savez(tmp_path / "bare.npz", x=np.arange(3.0))
    with pytest.raises(store.TableError, match="no description"):
        store.load(tmp_path / "bare.npz", "demo")


DRAW = """one mismatch draw of a resistor
.param spread = {agauss(0, 1, 1)}
v1 a 0 1
r1 a 0 {1000 * (1 + 0.1 * spread)}
.control
set filetype=binary
op
write draw.raw i(v1)
.endc
.end
"""


def test_the_seed_of_a_deck_fixes_its_draws(tmp_path):
    decks = [Deck("first", DRAW, ("draw.raw",), seed=3), Deck("again", DRAW, ("draw.raw",), seed=3),
             Deck("other", DRAW, ("draw.raw",), seed=4)]
    folders = run_decks(decks, tmp_path, jobs=1, report=lambda line: None)
    current = {name: read_raw(folder / "draw.raw")[0]["i(v1)"][0] for name, folder in folders.items()}
    assert current["first"] == current["again"]
    assert current["first"] != current["other"]
