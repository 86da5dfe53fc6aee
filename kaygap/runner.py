import os
import re
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset rndseed={seed}\n"

# ngspice reports a failed analysis, measure or lookup on a line of its log, and often exits 0
TROUBLE = re.compile(r"error|fail|abort|too many iterations|timestep too small|iteration limit|singular"
                     r"|not available|not found|no such|unknown|cannot|can't|could not", re.IGNORECASE)


class RunError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    outputs: tuple = ()
    seed: int = 1
    files: dict = field(default_factory=dict)


def check_log(log, folder):
    for line in log.splitlines():
        if TROUBLE.search(line):
            raise RunError(f"{folder}: ngspice reported: {line.strip()}")


def run_deck(deck, folder):
    """Runs one deck in its own folder, and returns the folder once every output is written."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT.format(seed=deck.seed))
    for name, text in deck.files.items():
        (folder / name).write_text(text)
    # the seed goes in as an option too, because rndseed in .spiceinit does not fix the
    # draws that the kit's AGAUSS makes while the netlist is read
    title, _, body = deck.text.partition("\n")
    (folder / "run.sp").write_text(f"{title}\n.option seed={deck.seed}\n{body}")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise RunError(f"{folder}: ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {result.returncode}")
    check_log(log, folder)
    for name in deck.outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"{folder}: no {name} written")
    return folder


def run_decks(decks, root, jobs=None, report=print, stage="tables"):
    """Runs the decks, up to jobs at once, and returns their folders by name."""
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise RunError("two decks share a run folder name")
    jobs = jobs or os.cpu_count() or 1
    root = Path(root)
    folders = {}
    lock = threading.Lock()

    def work(deck):
        start = time.monotonic()
        folder = run_deck(deck, root / deck.name)
        with lock:
            folders[deck.name] = folder
            report(f"{stage}: {len(folders)}/{len(decks)} {deck.name} ({time.monotonic() - start:.1f} s)")
        return folder

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(work, deck) for deck in decks]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        failures = [future.exception() for future in futures if future.done() and not future.cancelled()
                    and future.exception()]
    if failures:
        raise RunError("; ".join(str(failure) for failure in failures))
    return folders
