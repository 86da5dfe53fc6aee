import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kaygap.kit import combined_library, header
from kaygap.netlist import block_files, injector_text, subcell_texts, text as netlist_text, write
from kaygap.runner import Deck, run_deck

ROOT = Path(__file__).resolve().parents[1]

# the hand sizing is the tests' input, whatever sizing the main job built
HAND = ROOT / "design" / "bandgap_hand.json"
os.environ["KAYGAP_SIZING"] = str(HAND)

# where the noise bench reads its injectors, which signoff resolves from the project's root
INJECTORS = "$ROOT/build/cells/body_noise.spice"

# the same ngspice settings as the sign-off runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def ngspice(folder, deck, timeout=300):
    """(exit code, log) of one batch run of the deck in the folder."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def run_ngspice(folder, deck):
    code, log = ngspice(folder, deck)
    assert code == 0, log
    assert "error" not in log.lower(), log
    return log


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, f"benches/{bench}.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=30)


@pytest.fixture
def library():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"no combined model library at {path}")
    return path


def corner_header(process, res="typical", cap="typical", temp=27, vdd=1.8, seed=None):
    """Model includes of the combined library at one corner, the solver options of signoff/bandgap.toml.
    A seed draws the mismatch sample that signoff draws with it."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    sheets = {"typical": "nom", "low": "low", "high": "high"}
    rescap = f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{sheets[res]}.spice",
             f"continuous/parameters_cap_{sheets[cap]}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice",
              f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (combined / name).is_file():
            pytest.fail(f"no {name} in the combined model library")
    switches = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", int(seed is not None)), ("MC_PR_SWITCH", 0),
                                                               ("corner_factor", 1), ("process_mc_factor", 1),
                                                               ("mismatch_factor", 1))]
    options = "noopiter gminsteps=0" if seed is None else f"seed={seed} noopiter gminsteps=0"
    return "\n".join([f"* {process} res {res} cap {cap} temp={temp} vdd={vdd}", *switches,
                      *(f".include {combined / name}" for name in files),
                      f".option {options}", f".temp {temp}", f".param vdd={vdd}"]) + "\n"


def bench_deck(folder, bench, header, cells, sizing=HAND, source=None):
    """A deck of benches/ (or the deck at source) behind its title, the header and the cells, which go to
    cells.spice in the folder. The noise bench's injectors are written from the sizing file to body_noise.spice
    in the folder, where signoff would read them from the build."""
    title, body = (source or ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)
    (folder / "cells.spice").write_text(cells)
    if INJECTORS in body:
        (folder / "body_noise.spice").write_text(injector_text(sizing))
        body = body.replace(INJECTORS, "body_noise.spice")
    return f"{title}\n{header}.include cells.spice\n{body}"


def bandgap_cell():
    """The bandgap subcircuit that kaygap netlist writes from the hand sizing with its subcells, as signoff
    reads them."""
    return netlist_text(HAND) + "".join(subcell_texts(HAND).values())


def block_cells():
    """The bandgap with its arrays, as one netlist."""
    return "".join((ROOT / f"cells/{name}.spice").read_text() for name in ("pnp_array", "res_array")) + bandgap_cell()


def block_operating_point(sizing, folder, title, lines):
    """The log of one ngspice op of the block that kaygap netlist writes from a sizing file, at tt and
    1.8 V, with the given control lines run after the op."""
    cells = write(sizing, folder / "cells" / "bandgap.spice").parent
    files = {name: (cells / name).read_text() for name in block_files(sizing)}
    deck = "\n".join([title, header(combined_library()).rstrip(), ".option noopiter gminsteps=0",
                      *(f".include {name}" for name in files), "vdd vdd 0 1.8", "xdut vdd 0 vref bandgap", ".control", "op", *lines, ".endc", ".end"]) + "\n"
    run = run_deck(Deck("op", deck, seed=1, files=files), folder / "run")
    return (run / "ngspice.log").read_text()


@pytest.fixture(scope="session")
def tables():
    """The folder of the tables that kaygap tables built, which make test builds first."""
    folder = ROOT / "build" / "tables"
    if not (folder / "manifest.json").is_file():
        pytest.fail(f"no tables in {folder}; run make tables")
    return folder


def run_layout(folder, cell, sizing):
    """layout/magic.sh on a copy of layout/ in folder, with the sizing written beside it; a missing magic or
    PDK_ROOT fails the test."""
    assert shutil.which("magic"), "magic is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "design").mkdir()
    (folder / "design" / "sizing.json").write_text(json.dumps(sizing))
    return subprocess.run(["bash", "layout/magic.sh", cell, "design/sizing.json"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
