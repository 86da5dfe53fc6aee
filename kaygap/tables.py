import importlib
import json
import os
import time
from pathlib import Path

from kaygap.kit import combined_library
from kaygap.lookup import unit_name
from kaygap.mos import read_units
from kaygap.pnp import configurations
from kaygap.runner import run_decks
from kaygap.store import TableError

# stage name and the module that writes its decks and assembles its table
STAGES = {"mos": "kaygap.mos", "pnp": "kaygap.pnp", "res": "kaygap.resistor", "mismatch": "kaygap.mismatch"}


def build(out, stages=None, jobs=None, kit=None, report=print, sizing=None):
    """Runs the decks of every stage asked for in one pool, then assembles each table.

    A sizing or design file adds a table of every MOS unit that it can draw to the mos stage, and a
    configuration of every PNP ratio that it can draw to the pnp stage.
    """
    out = Path(out)
    stages = list(stages or STAGES)
    units = []
    if sizing is not None:
        if "mos" not in stages and "pnp" not in stages:
            raise TableError(f"a sizing file ({sizing}) adds to the mos and pnp stages, neither of which is built here")
        if "mos" in stages:
            units = read_units(sizing)
    ratios = configurations(sizing) if "pnp" in stages else ()
    library = combined_library(kit)
    modules = {name: importlib.import_module(STAGES[name]) for name in stages}
    options = {name: {"units": units} if name == "mos" else {"units": ratios} if name == "pnp" else {}
               for name in stages}
    jobs = jobs or os.cpu_count() or 1

    decks = {name: module.decks(library, **options[name]) for name, module in modules.items()}
    every = [deck for stage in decks.values() for deck in stage]
    report(f"tables: {len(every)} ngspice runs, {jobs} at a time")
    start = time.monotonic()
    folders = run_decks(every, out / "runs", jobs=jobs, report=report)
    extraction = time.monotonic() - start

    manifest_path = out / "manifest.json"
    manifest = json.loads(manifest_path.read_text()) if manifest_path.is_file() else {"stages": {}}
    for name, module in modules.items():
        stage_folders = {deck.name: folders[deck.name] for deck in decks[name]}
        files = module.assemble(stage_folders, out, library, **options[name])
        manifest["stages"][name] = {"files": [str(Path(file).relative_to(out)) for file in files],
                                    "runs": len(decks[name])}
        if name == "pnp":
            manifest["stages"][name]["configurations"] = list(ratios)
        if name == "mos":
            manifest["stages"][name]["sizing"] = None if sizing is None else str(sizing)
            manifest["stages"][name]["units"] = [{"device": device, "w": width, "l": length,
                                                  "file": f"units/{unit_name(device, width, length)}"}
                                                 for device, width, length in units]
        report(f"tables: {name} written to {', '.join(str(file) for file in files)}")
    manifest.update(library=str(library), cores=os.cpu_count(), jobs=jobs)
    manifest["last"] = {"stages": stages, "runs": len(every), "seconds": round(extraction, 1)}
    manifest_path.write_text(json.dumps(manifest, indent=1, sort_keys=True) + "\n")
    return manifest
