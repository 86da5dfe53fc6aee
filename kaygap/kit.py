import os
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SHEETS = {"typical": "nom", "low": "low", "high": "high"}
MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


class KitError(Exception):
    pass


def combined_library(kit=None):
    """The folder of the kit's combined model library, which signoff also simulates."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = kit or os.environ.get("PDK") or "sky130A"
    folder = Path(root) / kit / "libs.tech" / "combined"
    if not (Path(root) / kit).is_dir():
        raise KitError(f"no kit {kit} under PDK_ROOT ({root})")
    if not (folder / "sky130.lib.spice").is_file():
        raise KitError(f"kit {kit} has no combined model library at {folder}")
    return folder


def header(library, process="tt", res="typical", cap="typical", mismatch=False):
    """Includes of the combined library at one corner, the same files as its .lib sections."""
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process}")
    if res not in SHEETS or cap not in SHEETS:
        raise KitError(f"unknown sheet corner res {res} cap {cap}")
    rescap = f"rescap/res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{SHEETS[res]}.spice",
             f"continuous/parameters_cap_{SHEETS[cap]}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in MODEL_FILES]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice", f"{rescap}.spice",
              f"{rescap}__lin.spice"]
    for name in files:
        if not (library / name).is_file():
            raise KitError(f"no {name} in {library}")
    switches = {"MC_MM_SWITCH": int(mismatch), "MC_PR_SWITCH": 0, "corner_factor": 1, "process_mc_factor": 1,
                "mismatch_factor": 1}
    lines = [f".param {name}={value}" for name, value in switches.items()]
    lines += [f".include {library / name}" for name in files]
    return "\n".join(lines) + "\n"
