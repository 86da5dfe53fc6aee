import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kaygap.corners import (FAILED, PROCESSES, SHEETS, SUPPLIES, SWEEP_COLUMNS, margin, netlist_digest,
                            point_text)
from kaygap.kit import combined_library, header as kit_header
from kaygap.netlist import block_files
from kaygap.predict import TEMPS, read_config

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "cells"
SIZING = "build/sizing/bandgap.json"

# the settings of signoff's own runs: one thread, the seed of a run without mismatch
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SEED = 1
OPTIONS = "noopiter gminsteps=0"

NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                           r"no such vector|unable to open|could not find a valid modelname")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
INJECTORS = "$ROOT/build/cells/body_noise.spice"

# bench: (deck or command, figures as {sweep figure: printed name}, axes that its runs step)
BENCHES = {
    "noise": ("deck", {"noise": "vn_10k"}, ("temp", "vdd")),
    "psrr": ("deck", {"psrr": "psrr_1k"}, ("temp", "vdd")),
    "loop": ("command", {"phase_margin": "pm_deg"}, ("temp", "vdd")),
    "supply": ("deck", {"supply_current": "idd"}, ("temp", "vdd")),
    "card": ("command", {"supply_current_card": "idd", "noise_card": "vn_10k"}, ("temp", "vdd")),
    "line": ("deck", {"line": "line_sens"}, ("temp",)),
    "temp": ("deck", {"tempco": "tc_ppm"}, ("vdd",)),
    "card_temp": ("command", {"tempco_card": "tc_ppm"}, ("vdd",)),
    "startup": ("deck", {"starts": "started", "startup_time": "t_start"}, ("temp", "vdd")),
}
POSTS = {"noise": ["noise.py"], "psrr": ["psrr.py"], "supply": ["operating.py"], "line": ["line.py"],
         "temp": ["temp.py"], "startup": ["startup.py", "ramp_1us.txt", "ramp_100us.txt"]}
SWEPT = [bench for bench in BENCHES if bench != "startup"]

# a block that never started prints no start-up time
OPTIONAL = {"startup_time"}

# the crossings of the specification's ranges, each with res low and res high
CROSSINGS = [(process, sheet, temp, vdd) for process, temp, vdd in (("ss", -40.0, 1.62), ("ff", 125.0, 1.62),
                                                                    ("ff", 125.0, 1.98)) for sheet in ("low", "high")]
CROSSING_BENCHES = ["supply", "noise", "psrr", "loop", "card", "startup", "line", "temp", "card_temp"]
COMMANDS = {"loop": ["benches/loop.py"], "card": ["benches/card.py", "supply", "noise"],
            "card_temp": ["benches/card.py", "temp"]}

# a run that sweeps an axis itself is placed at the nominal value of that axis
NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.8


def points(bench):
    axes = BENCHES[bench][2]
    temps = TEMPS if "temp" in axes else (None,)
    supplies = SUPPLIES if "vdd" in axes else (None,)
    return list(itertools.product(PROCESSES, SHEETS, temps, supplies))


def folder_name(point):
    process, sheet, temp, vdd = point
    parts = [process, sheet]
    if temp is not None:
        parts.append(f"t{temp:g}")
    if vdd is not None:
        parts.append(f"v{vdd:g}")
    return "_".join(parts)


def header(point, library):
    """Model includes of the combined library at one point with signoff's options, and the supply."""
    process, sheet, temp, vdd = point
    temp = NOMINAL_TEMP if temp is None else temp
    vdd = NOMINAL_VDD if vdd is None else vdd
    includes = kit_header(library, process, sheet, sheet)
    return (f"* {process} res {sheet} cap {sheet} temp={temp:g} vdd={vdd:g}\n{includes}"
            f".option seed={SEED} {OPTIONS}\n.temp {temp:g}\n.param vdd={vdd:g}\n"), vdd


def figures_of(text, names):
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names.values():
            found.setdefault(name, []).append(value)
    result = {}
    for figure, name in names.items():
        values = found.get(name, [])
        if not values and figure in OPTIONAL:
            continue
        if len(values) != 1:
            raise ValueError(f"{len(values)} values of {name}, expected one")
        result[figure] = float(values[0])
    return result


def run_point(bench, point, out, library, environment):
    folder = out / bench / folder_name(point)
    result_path = folder / "result.json"
    if result_path.is_file():
        return json.loads(result_path.read_text()), 0.0
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kind, names, _ = BENCHES[bench]
    text, vdd = header(point, library)
    cells = "".join((CELLS / name).read_text() for name in block_files(ROOT / SIZING))
    (folder / "cells.spice").write_text(cells)
    start = time.monotonic()

    if kind == "deck":
        title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
        body = body.replace(INJECTORS, str(CELLS / "body_noise.spice"))
        (folder / "run.sp").write_text(f"{title}\n{text}.include cells.spice\n{body}")
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=environment)
        log = (folder / "run.log").read_text(errors="replace")
        post = subprocess.run([sys.executable, f"benches/{POSTS[bench][0]}", *POSTS[bench][1:]], cwd=ROOT, capture_output=True, text=True,
                              env=environment | {"SIGNOFF_DIR": str(folder)})
        printed = log + post.stdout
        bad = NGSPICE_ERROR.search(log)
        failure = (f"ngspice exit code {done.returncode}" if done.returncode else
                   f"ngspice: {bad.group(0)}" if bad else
                   f"post: {(post.stdout + post.stderr).strip()}" if post.returncode else None)
    else:
        (folder / "header.spice").write_text(text)
        process, sheet, temp, _ = point
        settings = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                    "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": f"{vdd:g}",
                    "SIGNOFF_PROCESS": process, "SIGNOFF_CORNER": f"{process}_{sheet}",
                    "SIGNOFF_TEMP": f"{NOMINAL_TEMP if temp is None else temp:g}", "SIGNOFF_SEED": str(SEED)}
        done = subprocess.run([sys.executable, *COMMANDS[bench]], cwd=ROOT, capture_output=True, text=True,
                              env=environment | settings)
        (folder / "command.log").write_text(done.stdout + done.stderr)
        printed = done.stdout
        failure = f"command: {(done.stdout + done.stderr).strip()[-400:]}" if done.returncode else None

    seconds = time.monotonic() - start
    if failure is None:
        try:
            result = {"figures": figures_of(printed, names)}
        except ValueError as error:
            result = {"failed": str(error)}
    else:
        result = {"failed": failure}
    result["seconds"] = round(seconds, 1)
    result_path.write_text(json.dumps(result) + "\n")
    return result, seconds


def launch(jobs, out, workers):
    """Runs each (bench, point) not yet run in out, workers at a time; returns {(bench, point): result}."""
    if not (CELLS / "bandgap.spice").is_file():
        raise SystemExit(f"sweep: no schematic in {CELLS}; run make netlist")
    library = combined_library()
    home = out / "home"
    home.mkdir(parents=True, exist_ok=True)
    (home / ".spiceinit").write_text(SPICEINIT)
    environment = os.environ | {"HOME": str(home.resolve()), "OMP_NUM_THREADS": "1", "KAYGAP_SIZING": SIZING}
    digest = netlist_digest(CELLS / "bandgap.spice")
    stamp = out / "netlist.sha256"
    if stamp.is_file() and stamp.read_text().strip() != digest:
        raise SystemExit(f"sweep: {out} holds runs of another schematic; remove it or give another --out")
    stamp.write_text(digest + "\n")

    print(f"sweep: {len(jobs)} runs, {workers} at a time", flush=True)
    start = time.monotonic()
    results, failures = {}, 0
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(run_point, bench, point, out, library, environment) for bench, point in jobs]
        for number, ((bench, point), future) in enumerate(zip(jobs, futures), start=1):
            result, seconds = future.result()
            results[bench, point] = result
            state = "failed: " + result["failed"] if "failed" in result else \
                ", ".join(f"{name} {value:.5g}" for name, value in result["figures"].items())
            failures += "failed" in result
            print(f"sweep: {number}/{len(jobs)} {bench} at {point_text(point)} ({seconds:.1f} s) {state}", flush=True)
    print(f"sweep: {len(jobs)} runs in {time.monotonic() - start:.0f} s, {failures} failed", flush=True)
    return results


def run(arguments):
    jobs = [(bench, point) for bench in arguments.benches for point in points(bench)]
    if arguments.only:
        jobs = [(bench, point) for bench, point in jobs if point[:2] in arguments.only]
    launch(jobs, Path(arguments.out), arguments.jobs)


def placed(bench, point):
    """The point of a bench's own run at a crossing; a bench that sweeps an axis itself drops it."""
    process, sheet, temp, vdd = point
    axes = BENCHES[bench][2]
    return process, sheet, temp if "temp" in axes else None, vdd if "vdd" in axes else None


def crossings(arguments):
    """Every bench but the mc bench at each crossing, as a table against the rows' limits."""
    jobs = list(dict.fromkeys((bench, placed(bench, point)) for point in CROSSINGS for bench in CROSSING_BENCHES))
    results = launch(jobs, Path(arguments.out), arguments.jobs)
    _, specs = read_config(ROOT / "signoff" / "bandgap.toml", ROOT)
    figures = [(bench, figure) for bench in CROSSING_BENCHES for figure in BENCHES[bench][1]]
    lines = [["process", "res", "temp", "vdd", *(figure for _, figure in figures)]]
    misses = []
    for point in CROSSINGS:
        process, sheet, temp, vdd = point
        cells = [process, sheet, f"{temp:g}", f"{vdd:g}"]
        for bench, figure in figures:
            result = results[bench, placed(bench, point)]
            if "failed" in result:
                cells.append(FAILED)
                misses.append(f"{point_text(point)}: {bench} failed: {result['failed']}")
                continue
            value = result["figures"].get(figure)
            if value is None:
                cells.append("none")
                continue
            cells.append(f"{value:.4g}")
            spec = specs[figure]
            if margin(value, spec) < 0:
                misses.append(f"{point_text(point)}: {figure} {value:.4g} misses its row "
                              f"({'max' if 'max' in spec else 'min'} {spec.get('max', spec.get('min')):g})")
        lines.append(cells)
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    for line in lines:
        print("  ".join(cell.rjust(width) for cell, width in zip(line, widths)))
    for miss in misses:
        print(f"crossings: {miss}")
    print(f"crossings: {len(misses)} misses")


def table(arguments):
    """The sweep file: every figure of every bench asked for, from the runs in the sweep folder."""
    out = Path(arguments.out)
    digest = netlist_digest(CELLS / "bandgap.spice")
    stamp = out / "netlist.sha256"
    if not stamp.is_file() or stamp.read_text().strip() != digest:
        raise SystemExit(f"sweep: the runs in {out} are not of the schematic in {CELLS}")
    rows, seconds, missing = [], 0.0, []
    for bench in arguments.benches:
        for point in points(bench):
            path = out / bench / folder_name(point) / "result.json"
            if not path.is_file():
                missing.append(f"{bench} at {point_text(point)}")
                continue
            result = json.loads(path.read_text())
            seconds += result["seconds"]
            process, sheet, temp, vdd = point
            for figure in BENCHES[bench][1]:
                value = FAILED if "failed" in result else f"{result['figures'][figure]:.6g}"
                rows.append([figure, process, sheet, "" if temp is None else f"{temp:g}",
                             "" if vdd is None else f"{vdd:g}", value])
    if missing:
        raise SystemExit(f"sweep: {len(missing)} runs missing, the first {missing[0]}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    lines = [f"# generated by python3 benches/sweep.py table from build/sweep at commit {commit}, schematic "
             f"sha256 {digest}, {seconds / 60:.0f} CPU minutes of runs; do not edit",
             ",".join(SWEEP_COLUMNS), *(",".join(row) for row in rows)]
    Path(arguments.table).write_text("\n".join(lines) + "\n")
    print(f"sweep: {len(rows)} rows written to {arguments.table}")


def main():
    parser = argparse.ArgumentParser(description="the project's benches at every point of the full corner set")
    parser.add_argument("action", choices=("run", "table", "crossings"))
    parser.add_argument("--benches", nargs="+", choices=SWEPT, default=SWEPT)
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--only", nargs="+", type=lambda text: tuple(text.split("/")), default=None,
                        help="process/sheet pairs to run, such as ss/high")
    parser.add_argument("--table", default="tests/cases/sweep.csv")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    {"run": run, "table": table, "crossings": crossings}[arguments.action](arguments)


if __name__ == "__main__":
    main()
