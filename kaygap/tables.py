import importlib
import json
import os
import time
from pathlib import Path

from kaygap.kit import combined_library
from kaygap.runner import run_decks

# stage name and the module that writes its decks and assembles its table
STAGES = {"mos": "kaygap.mos", "pnp": "kaygap.pnp", "res": "kaygap.resistor", "mismatch": "kaygap.mismatch"}


def build(out, stages=None, jobs=None, kit=None, report=print):
    """Runs the decks of every stage asked for in one pool, then assembles each table."""
    out = Path(out)
    library = combined_library(kit)
    stages = list(stages or STAGES)
    modules = {name: importlib.import_module(STAGES[name]) for name in stages}
    jobs = jobs or os.cpu_count() or 1

    decks = {name: module.decks(library) for name, module in modules.items()}
    every = [deck for stage in decks.values() for deck in stage]
    report(f"tables: {len(every)} ngspice runs, {jobs} at a time")
    start = time.monotonic()
    folders = run_decks(every, out / "runs", jobs=jobs, report=report)
    extraction = time.monotonic() - start

    manifest_path = out / "manifest.json"
    manifest = json.loads(manifest_path.read_text()) if manifest_path.is_file() else {"stages": {}}
    for name, module in modules.items():
        stage_folders = {deck.name: folders[deck.name] for deck in decks[name]}
        files = module.assemble(stage_folders, out, library)
        manifest["stages"][name] = {"files": [str(Path(file).relative_to(out)) for file in files],
                                    "runs": len(decks[name])}
        report(f"tables: {name} written to {', '.join(str(file) for file in files)}")
    manifest.update(library=str(library), cores=os.cpu_count(), jobs=jobs)
    manifest["last"] = {"stages": stages, "runs": len(every), "seconds": round(extraction, 1)}
    manifest_path.write_text(json.dumps(manifest, indent=1, sort_keys=True) + "\n")
    return manifest
