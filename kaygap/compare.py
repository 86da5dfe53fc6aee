import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kaygap.bounds import load as load_bounds
from kaygap.kit import combined_library, header as kit_header
from kaygap.netlist import NetlistError, Sizing, block_files
from kaygap.predict import TEMPS, corner_points, key, read_config
from kaygap.runner import RunError

BENCHES = Path("benches")
VALUES = Path("build/signoff/bandgap/spec/values.csv")

# prediction figure, bound of signoff/prediction.bounds.toml, and whether it is given per temperature
FIGURES = {
    "vref": ("vref", True),
    "tempco": ("tempco", False),
    "vref_swing": ("vref_swing", False),
    "tempco_card": ("tempco", False),
    "vref_swing_card": ("vref_swing", False),
    "supply_current": ("supply_current", True),
    "supply_current_card": ("supply_current", True),
    "noise": ("noise", True),
    "noise_card": ("noise", True),
    "line": ("line", True),
    "psrr": ("psrr", True),
    "phase_margin": ("phase_margin", True),
    "spread": ("spread", True),
    "offset": ("offset", True),
    "offset_gain_tap": ("offset_gain", True),
}

# vref and the spread are compared at tt, 27 C alone, as the mc row of signoff draws its samples there
TYPICAL = ("tt", "27")

# spread: ten runs of a deck that holds twenty copies, each copy drawing its own mismatch
COPIES = 20
SPREAD_SEEDS = tuple(range(7001, 7011))

# offset gain: a source in series with the pair gate on node A, stepped by this much without mismatch
OFFSET_STEP = 1e-3

# signoff's rows of values.csv and the prediction that each is held against
VALUE_ROWS = {"tempco": "tempco", "tempco_card": "tempco_card", "noise": "noise", "noise_card": "noise_card",
              "supply_current": "supply_current", "supply_current_card": "supply_current_card", "line": "line",
              "psrr": "psrr", "phase_margin": "phase_margin", "spread": "spread"}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# ngspice's start-up file as signoff writes it for the sky130 kit, found through SPICE_USERINIT_DIR by every
# ngspice that a run starts, including those that loop.py and card.py start
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# the failures that the benches themselves refuse a log for; the singular-matrix warnings that the power-up
# transient passes through are not among them
NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                           r"no such vector|unable to open|could not find a valid modelname")


def say(text):
    print(text, flush=True)


class CompareError(Exception):
    pass


# predictions

def load_predictions(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"no predictions at {path}; run kaygap predict") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict):
        raise CompareError(f"{path} holds no figures")
    return data


def predicted(predictions, figure, corner, temp):
    """The predicted value of a figure at a corner, and at a temperature where the figure has one."""
    try:
        value = predictions["figures"][figure][corner]
        if temp is not None:
            value = value[temp]
    except (KeyError, TypeError):
        where = corner + (f", {temp} C" if temp is not None else "")
        raise CompareError(f"the predictions hold no {figure} at {where}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"the predicted {figure} at {corner} is {value!r}, not a finite number")
    return float(value)


# verdicts

@dataclass
class Entry:
    figure: str
    corner: str
    temp: str | None
    prediction: float
    simulation: float
    bound: object
    note: str = ""

    @property
    def where(self):
        return self.corner + (f", {self.temp} C" if self.temp is not None else "")

    @property
    def agrees(self):
        return self.bound.agrees(self.prediction, self.simulation)

    @property
    def ratio(self):
        return self.simulation / self.prediction if self.prediction else math.inf

    @property
    def used(self):
        """The distance between prediction and simulation as a share of the bound."""
        allowed = self.bound.allowed(self.simulation)
        distance = abs(self.prediction - self.simulation)
        return distance / allowed if allowed else (0.0 if distance == 0 else math.inf)


def bound_text(bound):
    unit = f" {bound.unit}" if bound.unit else ""
    if bound.absolute is not None:
        return f"±{bound.absolute:g}{unit}"
    text = f"±{bound.relative * 100:g} %"
    return text + (f" or ±{bound.floor:g}{unit}" if bound.floor else "")


def worst(entries):
    """The entry of each figure that uses most of its bound, in the order the figures first appear."""
    found = {}
    for entry in entries:
        if entry.figure not in found or entry.used > found[entry.figure].used:
            found[entry.figure] = entry
    return found


def table(entries, failures=()):
    """(lines of the table, lines of the misses) for a list of entries and the runs that gave no figure."""
    rows = [("figure", "where", "prediction", "simulation", "ratio", "bound", "verdict")]
    for entry in entries:
        rows.append((entry.figure, entry.where, f"{entry.prediction:.6g}", f"{entry.simulation:.6g}",
                     f"{entry.ratio:.4f}", bound_text(entry.bound), "pass" if entry.agrees else "MISS"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]

    lines += ["", "worst of each figure, by the share of its bound used:"]
    for figure, entry in worst(entries).items():
        lines.append(f"  {figure:20} {entry.where:16} ratio {entry.ratio:.4f}, {entry.used:4.0%} of its bound")

    misses = [f"MISS {entry.figure} at {entry.where}: predicted {entry.prediction:.6g}, simulated "
              f"{entry.simulation:.6g}, bound {bound_text(entry.bound)}" for entry in entries if not entry.agrees]
    misses += [f"MISS {failure}" for failure in failures]
    return lines, misses


def entries_for(predictions, bounds, simulated):
    """Entries of every simulated figure: simulated maps (figure, corner, temp) to (value, note)."""
    entries = []
    for (figure, corner, temp), (value, note) in simulated.items():
        name = FIGURES[figure][0]
        if name not in bounds:
            raise CompareError(f"signoff/prediction.bounds.toml has no bound [{name}]")
        entries.append(Entry(figure, corner, temp, predicted(predictions, figure, corner, temp), value, bounds[name],
                             note))
    return entries


# runs

@dataclass
class Run:
    name: str
    kind: str
    corner: str
    temp: str | None
    seed: int = 1
    parts: tuple = ()
    cost: float = 1.0
    figures: dict = field(default_factory=dict)
    reused: bool = False
    seconds: float = 0.0


class Setup:
    """What every run of one comparison shares: the written block, the kit and the configuration."""

    def __init__(self, sizing, config, kit=None):
        self.sizing = Path(sizing)
        try:
            self.files = block_files(self.sizing)
            self.vref_design = float(Sizing(self.sizing).data["vref_design"])
        except (NetlistError, KeyError, TypeError, ValueError) as error:
            raise CompareError(f"cannot read the sizing {sizing}: {error}") from None
        self.cells_folder = Path("build/cells")
        missing = [name for name in self.files + ["body_noise.spice"] if not (self.cells_folder / name).is_file()]
        if missing:
            raise CompareError(f"no {', '.join(missing)} in {self.cells_folder}; run kaygap netlist")
        self.cells = "".join((self.cells_folder / name).read_text() for name in self.files)
        self.injectors = (self.cells_folder / "body_noise.spice").read_text()
        self.library = combined_library(kit)
        corners, _ = read_config(config)
        self.corners = {name: (process, sheet, vdd) for name, process, sheet, vdd in corner_points(corners)}
        try:
            spice = tomllib.loads(Path(config).read_text()).get("spice", {})
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CompareError(f"cannot read {config}: {error}") from None
        self.options = spice.get("options", "")
        self.sizing_text = self.sizing.read_text()

    def header(self, corner, temp, seed, mismatch=False):
        process, sheet, vdd = self.corners[corner]
        return (f"* {corner} temp={temp}\n" + kit_header(self.library, process, sheet, sheet, mismatch)
                + f".option seed={seed} {self.options}\n.temp {temp}\n.param vdd={vdd}\n")

    def vdd(self, corner):
        return self.corners[corner][2]


def figure_lines(text, names, source):
    """The value of each named figure printed as 'name = value', exactly once each."""
    found = {}
    for name in names:
        values = [value for printed, value in FIGURE_LINE.findall(text) if printed == name]
        if len(values) != 1:
            raise RunError(f"{source} printed {len(values)} values of {name}, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise RunError(f"{source} printed {name} = {values[0]}, not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{source} printed {name} = {values[0]}")
        found[name] = value
    return found


def environment(setup, corner, temp, folder, seed):
    return dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()), KAYGAP_SIZING=str(setup.sizing.resolve()),
                SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(setup.vdd(corner)),
                SIGNOFF_TEMP=str(temp), SIGNOFF_SEED=str(seed))


def ngspice(folder, deck):
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve())))
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {done.returncode}")
    bad = NGSPICE_ERROR.search(log)
    if bad:
        raise RunError(f"{folder}: ngspice reported {bad.group(0).strip()}")
    return log


def python(script, arguments, folder, env):
    done = subprocess.run([sys.executable, str(BENCHES / script), *arguments], capture_output=True, text=True,
                          env=env)
    (folder / f"{Path(script).stem}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"benches/{script} failed in {folder}: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


# each kind of run: the bench deck or command it runs and the figures it gives

DECKS = {"temp": ("temp.py", ("tc_ppm", "vref_swing")), "noise": ("noise.py", ("vn_10k",)),
         "supply": ("operating.py", ()), "line": ("line.py", ("line_sens",)), "psrr": ("psrr.py", ("psrr_1k",))}
RESULTS = {"temp": {"tc_ppm": "tempco", "vref_swing": "vref_swing"},
           "card_temp": {"tc_ppm": "tempco_card", "vref_swing": "vref_swing_card"},
           "supply": {"idd": "supply_current"}, "card": {"idd": "supply_current_card", "vn_10k": "noise_card"},
           "noise": {"vn_10k": "noise"}, "line": {"line_sens": "line"}, "psrr": {"psrr_1k": "psrr"},
           "loop": {"pm_deg": "phase_margin"}}
INJECTORS = "$ROOT/build/cells/body_noise.spice"


def bench_deck(setup, run, folder):
    """A deck of benches/ as signoff writes it: title, corner header, the block, then the deck's body."""
    title, _, body = (BENCHES / f"{run.kind}.sp").read_text().partition("\n")
    if run.kind == "noise":
        if INJECTORS not in body:
            raise RunError(f"benches/noise.sp no longer includes {INJECTORS}")
        (folder / "body_noise.spice").write_text(setup.injectors)
        body = body.replace(INJECTORS, "body_noise.spice")
    (folder / "cells.spice").write_text(setup.cells)
    temp = run.temp if run.temp is not None else "27"
    return f"{title}\n{setup.header(run.corner, temp, run.seed)}.include cells.spice\n{body}"


def simulate_deck(setup, run, folder):
    log = ngspice(folder, bench_deck(setup, run, folder))
    post, names = DECKS[run.kind]
    printed = python(post, [], folder, environment(setup, run.corner, run.temp, folder, run.seed))
    figures = figure_lines(printed, names, f"benches/{post}")
    if run.kind == "supply":
        figures |= figure_lines(log, ("idd",), "ngspice")
        if (run.corner, run.temp) == TYPICAL:
            figures["vref"] = operating_vref(folder / "operating.txt")
    return figures


def operating_vref(path):
    point = read_point(path)
    if "vref" not in point:
        raise RunError(f"{path} holds no vref")
    return point["vref"]


def simulate_command(setup, run, folder):
    """loop.py or card.py, given the header and netlist that signoff would give them."""
    temp = run.temp if run.temp is not None else "27"
    (folder / "header.spice").write_text(setup.header(run.corner, temp, run.seed))
    (folder / "cells.spice").write_text(setup.cells)
    where = ["--netlist", str((folder / "cells.spice").resolve()), "--header", str((folder / "header.spice").resolve()),
             "--dir", str(folder.resolve())]
    env = environment(setup, run.corner, temp, folder, run.seed)
    if run.kind == "loop":
        printed = python("loop.py", where, folder, env)
    else:
        printed = python("card.py", [*run.parts, *where, "--vdd", str(setup.vdd(run.corner))], folder, env)
    return figure_lines(printed, tuple(RESULTS[run.kind]), f"benches/{run.kind}")


def spread_deck(setup, run):
    """Twenty copies of the block on one supply, powered up and held as benches/mc.sp holds its one copy."""
    copies = range(1, COPIES + 1)
    probes = " ".join(f"v(vref{index}) v(xdut{index}.va) v(xdut{index}.vb)" for index in copies)
    lines = [f"bandgap reference, {COPIES} copies with mismatch", setup.header(run.corner, run.temp, run.seed, True),
             ".include cells.spice", "vsup vdd 0 {vdd}"]
    lines += [f"xdut{index} vdd 0 vref{index} bandgap" for index in copies]
    lines += [".control", "option noinit", "optran 0 0 0 100n 50u 10u", "tran 100n 20u", "set wr_singlescale",
              "set wr_vecnames", f"wrdata hold.txt v(vdd) {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_hold(path):
    """Columns of a wrdata file by name."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if len(rows) < 3:
        raise RunError(f"{path} holds no hold")
    names = rows[0]
    try:
        columns = list(zip(*[[float(value) for value in row] for row in rows[1:]], strict=True))
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None
    if len(columns) != len(names) or not all(math.isfinite(value) for column in columns for value in column):
        raise RunError(f"{path} has a row that is not {len(names)} finite numbers")
    return dict(zip(names, columns))


def held(columns, name, vdd):
    """The value of a probe at the end of the hold, refused when it is outside the rails."""
    values = columns.get(name)
    if values is None:
        raise RunError(f"the hold has no {name}")
    if not -0.1 <= values[-1] <= vdd + 0.1:
        raise RunError(f"{name} ends the hold at {values[-1]:g} V with a supply of {vdd:g} V")
    return values[-1]


def bench_module(name):
    """A module of benches/, whose checks the posts share."""
    folder = str(BENCHES.resolve())
    if folder not in sys.path:
        sys.path.insert(0, folder)
    return __import__(name)


def simulate_spread(setup, run, folder):
    wrdata = bench_module("wrdata")
    (folder / "cells.spice").write_text(setup.cells)
    ngspice(folder, spread_deck(setup, run))
    columns = read_hold(folder / "hold.txt")
    times = columns.get("time")
    if times is None or times[-1] < 19.99e-6:
        raise RunError("the hold does not reach 20 us")
    vdd = setup.vdd(run.corner)
    samples = []
    for index in range(1, COPIES + 1):
        vref = held(columns, f"v(vref{index})", vdd)
        va = held(columns, f"v(xdut{index}.va)", vdd)
        vb = held(columns, f"v(xdut{index}.vb)", vdd)
        refused = wrdata.off_design([vref], setup.vref_design)
        if refused:
            raise RunError(f"copy {index}: {refused.removesuffix(' (row 1)')}")
        window = [value for moment, value in zip(times, columns[f"v(vref{index})"]) if moment >= 10e-6]
        if max(window) - min(window) > wrdata.SETTLED:
            raise RunError(f"copy {index}: vref spans {max(window) - min(window):g} V over the end of the hold")
        samples.append((vref, va - vb))
    return {"samples": samples}


def offset_cells(setup):
    """The block, and kaygap's own copy of it, bandgap_offset, with a source of value voff in series with the gates
    of the pair device on node A."""
    group = Sizing(setup.sizing).data["mos"]["mia"]
    cell, gate = group["cell"], group["gate"]
    copies = {cell: [], "bandgap": []}
    inside, found = None, 0
    for line in setup.cells.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in copies:
            inside = words[1]
            copies[inside].append(f"{line.replace(inside, inside + '_offset', 1)} voff=0")
            if inside == cell:
                copies[inside].append(f"voffset {gate} gate_offset dc {{voff}}")
            continue
        if inside is None:
            continue
        if words[:1] == [".ends"]:
            copies[inside].append(f".ends {inside}_offset")
            inside = None
            continue
        if inside == cell and words and words[0].startswith("xmia_"):
            if words[2] != gate:
                raise RunError(f"{words[0]} has its gate on {words[2]}, not {gate}")
            words[2] = "gate_offset"
            line, found = " ".join(words), found + 1
        elif inside == "bandgap" and words and words[-1] == cell:
            line = " ".join([*words[:-1], f"{cell}_offset", "voff={voff}"])
        copies[inside].append(line)
    if found != int(group["count"]) or not copies["bandgap"]:
        raise RunError(f"found {found} units of mia in {cell}, not {group['count']}, or no bandgap cell")
    return setup.cells + "\n" + "\n".join(copies[cell] + copies["bandgap"]) + "\n"


def offset_deck(setup, run):
    lines = [f"bandgap reference, offset source stepped by {OFFSET_STEP * 1e3:g} mV",
             setup.header(run.corner, run.temp, run.seed), ".include cells.spice", "vsup vdd 0 {vdd}",
             "xbase vdd 0 vref_base bandgap_offset voff=0", f"xstep vdd 0 vref_step bandgap_offset voff={OFFSET_STEP}",
             ".control", "op", "set wr_singlescale", "set wr_vecnames", "let point = 0", "setscale point",
             "wrdata offset.txt v(vdd) v(vref_base) v(vref_step) v(xbase.va) v(xbase.vb) v(xstep.va) v(xstep.vb)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_offset(setup, run, folder):
    wrdata = bench_module("wrdata")
    (folder / "cells.spice").write_text(offset_cells(setup))
    ngspice(folder, offset_deck(setup, run))
    columns = read_point(folder / "offset.txt")
    vdd = columns["v(vdd)"]
    for name, value in columns.items():
        if not -0.1 <= value <= vdd + 0.1:
            raise RunError(f"{name} is {value:g} V with a supply of {vdd:g} V")
    refused = wrdata.off_design([columns["v(vref_base)"], columns["v(vref_step)"]], setup.vref_design)
    if refused:
        raise RunError(refused)
    moved = (columns["v(xstep.va)"] - columns["v(xstep.vb)"]) - (columns["v(xbase.va)"] - columns["v(xbase.vb)"])
    return {"gain": (columns["v(vref_step)"] - columns["v(vref_base)"]) / OFFSET_STEP, "moved": moved / OFFSET_STEP}


def read_point(path):
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise RunError(f"{path} does not hold one point")
    try:
        values = [float(value) for value in lines[1]]
    except ValueError:
        raise RunError(f"{path} holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise RunError(f"{path} holds a value that is not finite")
    return dict(zip(lines[0], values))


SIMULATE = {"temp": simulate_deck, "noise": simulate_deck, "supply": simulate_deck, "line": simulate_deck,
            "psrr": simulate_deck, "loop": simulate_command, "card": simulate_command, "card_temp": simulate_command,
            "spread": simulate_spread, "offset": simulate_offset}

# the scripts whose text decides a run's result, beside its deck
SCRIPTS = {"temp": ("temp.sp", "temp.py"), "noise": ("noise.sp", "noise.py"), "supply": ("supply.sp", "operating.py"),
           "line": ("line.sp", "line.py"), "psrr": ("psrr.sp", "psrr.py"), "loop": ("loop.py",),
           "card": ("card.py", "loop.py", "supply.sp", "operating.py", "noise.sp", "noise.py"),
           "card_temp": ("card.py", "loop.py", "temp.sp", "temp.py"), "spread": (), "offset": ()}


def plan(setup):
    """Every run of the comparison, the longest first."""
    runs = []
    for corner in setup.corners:
        runs.append(Run(f"temp_{corner}", "temp", corner, None, cost=50))
        runs.append(Run(f"card_temp_{corner}", "card_temp", corner, None, parts=("temp",), cost=15))
        for temp in map(key, TEMPS):
            where = f"{corner}_{temp}"
            runs += [Run(f"line_{where}", "line", corner, temp, cost=17),
                     Run(f"supply_{where}", "supply", corner, temp),
                     Run(f"noise_{where}", "noise", corner, temp),
                     Run(f"psrr_{where}", "psrr", corner, temp),
                     Run(f"loop_{where}", "loop", corner, temp),
                     Run(f"card_{where}", "card", corner, temp, parts=("supply", "noise"), cost=2),
                     Run(f"offset_{where}", "offset", corner, temp)]
    if TYPICAL[0] not in setup.corners:
        raise CompareError("the configuration has no corner tt, at which the spread is drawn")
    runs += [Run(f"spread_{seed}", "spread", TYPICAL[0], TYPICAL[1], seed=seed, cost=40) for seed in SPREAD_SEEDS]
    return sorted(runs, key=lambda run: -run.cost)


def run_key(setup, run, deck_text):
    """A digest of everything a run's result depends on, so that an unchanged run need not be simulated again."""
    digest = hashlib.sha256()
    parts = [run.kind, run.corner, str(run.temp), str(run.seed), " ".join(run.parts), deck_text, setup.cells,
             setup.injectors, setup.sizing_text, str(setup.library), Path(__file__).read_text()]
    parts += [(BENCHES / name).read_text() for name in (*SCRIPTS[run.kind], "wrdata.py")]
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def execute(setup, run, root, fresh):
    folder = root / run.name
    folder.mkdir(parents=True, exist_ok=True)
    header = setup.header(run.corner, run.temp if run.temp is not None else "27", run.seed, run.kind == "spread")
    digest = run_key(setup, run, header)
    record = folder / "result.json"
    if not fresh and record.is_file():
        try:
            kept = json.loads(record.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError):
            kept = {}
        if kept.get("key") == digest and isinstance(kept.get("figures"), dict):
            run.figures, run.reused = kept["figures"], True
            return run
    record.unlink(missing_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    start = time.monotonic()
    run.figures = SIMULATE[run.kind](setup, run, folder)
    run.seconds = time.monotonic() - start
    record.write_text(json.dumps({"key": digest, "figures": run.figures}) + "\n")
    return run


def simulate_all(setup, root, jobs, fresh, report=say):
    """(runs that gave their figures, failures) of every run of the plan, up to jobs at once."""
    runs = plan(setup)
    lock = threading.Lock()
    done, failures = [], []

    def work(run):
        # whatever stops a run is that run's miss, and the others go on
        try:
            execute(setup, run, root, fresh)
        except Exception as error:
            with lock:
                failures.append(f"run {run.name} gave no figure: {error}")
                report(f"compare: {run.name} failed: {error}")
            return
        with lock:
            done.append(run)
            how = "reused" if run.reused else f"{run.seconds:.1f} s"
            report(f"compare: {len(done) + len(failures)}/{len(runs)} {run.name} ({how})")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(work, runs))
    return done, failures


def gather(runs):
    """(figure, corner, temp) -> (value, note) from the runs' figures."""
    simulated = {}
    spread = []
    for run in sorted(runs, key=lambda run: run.name):
        if run.kind == "spread":
            spread += run.figures["samples"]
            continue
        if run.kind == "offset":
            simulated[("offset_gain_tap", run.corner, run.temp)] = (run.figures["gain"], "")
            continue
        for name, figure in RESULTS[run.kind].items():
            simulated[(figure, run.corner, run.temp)] = (run.figures[name], "")
        if "vref" in run.figures:
            simulated[("vref",) + TYPICAL] = (run.figures["vref"], "")
    if spread:
        if len(spread) != COPIES * len(SPREAD_SEEDS):
            raise CompareError(f"{len(spread)} spread samples, not {COPIES * len(SPREAD_SEEDS)}")
        vref = [sample[0] for sample in spread]
        offset = [sample[1] for sample in spread]
        note = f"{len(spread)} samples"
        simulated[("spread",) + TYPICAL] = (sigma(vref) / (sum(vref) / len(vref)), note)
        simulated[("offset",) + TYPICAL] = (sigma(offset) * 1e3, note)
    return simulated


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def schematic(sizing, predictions_path, config, bounds_path, out, jobs=2, fresh=False, kit=None, report=say):
    """Simulates the written schematic at every corner and holds every bounded prediction against it. Returns
    whether every figure agrees."""
    bounds = load_bounds(bounds_path)
    predictions = load_predictions(predictions_path)
    setup = Setup(sizing, config, kit)
    start, cpu = time.monotonic(), os.times()
    runs, failures = simulate_all(setup, Path(out), jobs, fresh, report)
    entries = entries_for(predictions, bounds, gather(runs))
    order = list(FIGURES)
    corners = list(setup.corners)
    entries.sort(key=lambda entry: (order.index(entry.figure), corners.index(entry.corner),
                                    float(entry.temp) if entry.temp is not None else 0.0))
    lines, misses = table(entries, failures)
    used = os.times()
    report("\n".join(lines))
    offsets = [entry for entry in entries if entry.figure in ("spread", "offset")]
    for entry in offsets:
        report(f"{entry.figure} from {entry.note}: simulated {entry.simulation:.6g}, predicted {entry.prediction:.6g}")
    reused = sum(run.reused for run in runs)
    report(f"compare: {len(runs)} runs ({reused} reused from {out}), {time.monotonic() - start:.0f} s, "
           f"{used.children_user + used.children_system - cpu.children_user - cpu.children_system:.0f} s of "
           "ngspice and bench CPU")
    for miss in misses:
        report(f"compare: {miss}")
    verdict = not misses and bool(entries)
    report(f"compare --schematic: {'PASS' if verdict else 'FAIL'}, {len(entries)} figures, {len(misses)} misses")
    return verdict


# signoff's figures

def read_values(path):
    """The rows of signoff's values.csv, refused when the file is missing, unread or garbled."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"no {path}; signoff run has not left its figures") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUE_COLUMNS:
        raise CompareError(f"{path} does not start with the columns {','.join(VALUE_COLUMNS)}")
    found = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(VALUE_COLUMNS):
            raise CompareError(f"{path}:{number}: {len(row)} fields, not {len(VALUE_COLUMNS)}")
        found.append((number, dict(zip(VALUE_COLUMNS, row))))
    return found


def extracted_figures(rows, path, corners):
    """(figure, corner, temp) -> (value, netlist) of the bounded rows, every corner and temperature present."""
    simulated = {}
    for number, row in rows:
        figure = VALUE_ROWS.get(row["row"])
        if figure is None:
            continue
        where = row["where"]
        if figure == "spread":
            corner, temp = where.split(",")[0].strip(), TYPICAL[1]
        else:
            corner, _, rest = where.partition(" ")
            temp = rest.removeprefix("temp=") if rest else None
            if rest and not rest.startswith("temp="):
                raise CompareError(f"{path}:{number}: cannot read where '{where}'")
        try:
            value = float(row["value"])
        except ValueError:
            raise CompareError(f"{path}:{number}: {row['row']} at {where} is '{row['value']}', not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}:{number}: {row['row']} at {where} is {row['value']}")
        simulated[(figure, corner, temp)] = (value, row["netlist"])

    temps = list(map(key, TEMPS))
    for figure in VALUE_ROWS.values():
        if figure == "spread":
            wanted = [TYPICAL]
        elif FIGURES[figure][1]:
            wanted = [(corner, temp) for corner in corners for temp in temps]
        else:
            wanted = [(corner, None) for corner in corners]
        for corner, temp in wanted:
            if (figure, corner, temp) not in simulated:
                where = corner + (f" temp={temp}" if temp is not None else "")
                raise CompareError(f"{path} has no {figure} at {where}")
    return simulated


def extracted(predictions_path, config, bounds_path, values=VALUES, report=say):
    """Holds the predictions against the figures of signoff's last run. Returns whether every figure agrees."""
    bounds = load_bounds(bounds_path)
    predictions = load_predictions(predictions_path)
    corners, _ = read_config(config)
    names = [name for name, *_ in corner_points(corners)]
    simulated = extracted_figures(read_values(values), values, names)
    netlists = sorted({netlist for _, netlist in simulated.values()})
    if "schematic" in netlists:
        report(f"compare --extracted: not yet meaningful, because the bandgap has no layout: {values} holds figures "
               "of the schematic, and those are compared")
    entries = entries_for(predictions, bounds, simulated)
    order = list(FIGURES)
    entries.sort(key=lambda entry: (order.index(entry.figure), names.index(entry.corner) if entry.corner in names
                                    else len(names), float(entry.temp) if entry.temp is not None else 0.0))
    lines, misses = table(entries)
    report("\n".join(lines))
    spread = [entry for entry in entries if entry.figure == "spread"]
    for entry in spread:
        report(f"spread from signoff's samples (the bound is stated for 200): simulated {entry.simulation:.6g}")
    report("not in values.csv, so not compared here: vref, vref_swing, vref_swing_card, offset, offset_gain_tap")
    for miss in misses:
        report(f"compare: {miss}")
    verdict = not misses
    report(f"compare --extracted: {'PASS' if verdict else 'FAIL'}, {len(entries)} figures from {', '.join(netlists)} "
           f"netlists, {len(misses)} misses")
    return verdict
