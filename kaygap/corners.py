import csv
import hashlib
import itertools
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kaygap.core import PredictError, Tables, load_design
from kaygap.predict import SPREAD_TEMP, SWEEP, TEMPS, Predictor, box_tempco, read_config, write

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SHEETS = ("low", "typical", "high")
SUPPLIES = (1.62, 1.8, 1.98)

# a point is kept when its margin lies within BAND of the worst margin
BAND = 0.10

# the worst on the pruned set may differ from the worst on the full set by this share of the limit
SWEEP_TOLERANCE = 0.05

# figure: (row, temperatures, supplies); None stands for an axis that the figure spans, as tempco spans
# -40 to 125 C and line spans 1.62 to 1.98 V
FIGURES = {
    "tempco": ("tempco", (None,), SUPPLIES),
    "tempco_card": ("tempco_card", (None,), SUPPLIES),
    "supply_current": ("supply_current", TEMPS, SUPPLIES),
    "supply_current_card": ("supply_current_card", TEMPS, SUPPLIES),
    "line": ("line", TEMPS, (None,)),
    "spread": ("spread", (SPREAD_TEMP,), SUPPLIES),
    "noise": ("noise", TEMPS, SUPPLIES),
    "noise_card": ("noise_card", TEMPS, SUPPLIES),
    "psrr": ("psrr", TEMPS, SUPPLIES),
    "phase_margin": ("phase_margin", TEMPS, SUPPLIES),
}

SWEEP_COLUMNS = ["figure", "process", "res", "temp", "vdd", "value"]

# a sweep value that names a point where the bench refused the block, which is worse than any number
FAILED = "failed"


class SweepError(Exception):
    pass


def full_set(figure):
    """(process, sheet, temp, vdd) of every point of a figure, temp or vdd None where the figure spans it."""
    _, temps, supplies = FIGURES[figure]
    return list(itertools.product(PROCESSES, SHEETS, temps, supplies))


def point_text(point):
    process, sheet, temp, vdd = point
    parts = [process, f"res {sheet}"]
    if temp is not None:
        parts.append(f"{temp:g} C")
    if vdd is not None:
        parts.append(f"{vdd:g} V")
    return ", ".join(parts)


def point_record(point):
    process, sheet, temp, vdd = point
    return {"process": process, "res": sheet, "temp": temp, "vdd": vdd}


# pruning

def margin(value, spec):
    """How far a value lies inside the row's limit; below zero it misses."""
    if "max" in spec and "min" in spec:
        return min(spec["max"] - value, value - spec["min"])
    if "max" in spec:
        return spec["max"] - value
    if "min" in spec:
        return value - spec["min"]
    raise PredictError(f"row {spec.get('name', '?')} gives neither max nor min")


def prune(entries, spec, band=BAND):
    """(worst entry, kept entries) of [(point, value)], kept in the order given."""
    if not entries:
        raise PredictError(f"row {spec.get('name', '?')}: no point to prune")
    for point, value in entries:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictError(f"the value at {point_text(point)} is {value!r}, not a finite number")
    margins = [margin(value, spec) for _, value in entries]
    least = min(margins)
    reach = least + band * abs(least)
    worst = entries[margins.index(least)]
    return worst, [entry for entry, each in zip(entries, margins) if each <= reach]


# evaluation

def combination(predictor, process, sheet):
    """{figure: [(point, value)]} at one process and sheet corner."""
    found = {figure: [] for figure in FIGURES}
    for vdd in SUPPLIES:
        for view, suffix in (("simulated", ""), ("card", "_card")):
            states = {temp: predictor.solve(process, sheet, vdd, temp, view) for temp in SWEEP + TEMPS}
            found["tempco" + suffix].append(((process, sheet, None, vdd),
                                             box_tempco(SWEEP, [states[temp]["vref"] for temp in SWEEP])))
            for temp in TEMPS:
                found["supply_current" + suffix].append(((process, sheet, temp, vdd), float(states[temp]["idd"]) * 1e6))
        found["spread"].append(((process, sheet, SPREAD_TEMP, vdd),
                                float(predictor.spread(process, sheet, vdd, SPREAD_TEMP)[0])))
        for temp in TEMPS:
            point = (process, sheet, temp, vdd)
            model = predictor.model(process, sheet, vdd, temp)
            found["noise"].append((point, float(model.noise()[0])))
            found["psrr"].append((point, float(model.psrr())))
            found["phase_margin"].append((point, float(model.loop()[0])))
            found["noise_card"].append((point, float(predictor.model(process, sheet, vdd, temp, "card").noise()[0])))
    for temp in TEMPS:
        found["line"].append(((process, sheet, temp, None), float(predictor.line(process, sheet, temp))))
    return found


_predictor = None


def _start(sizing, tables_folder, kit):
    global _predictor
    _predictor = Predictor(load_design(sizing), Tables(tables_folder, kit))


def _combination(process, sheet):
    return combination(_predictor, process, sheet)


def evaluate(sizing, tables_folder, jobs=1, kit=None):
    """{figure: [(point, value)]} over the full set, in the order of full_set."""
    pairs = list(itertools.product(PROCESSES, SHEETS))
    jobs = min(jobs, len(pairs))
    if jobs == 1:
        _start(sizing, tables_folder, kit)
        parts = [_combination(*pair) for pair in pairs]
    else:
        with ProcessPoolExecutor(jobs, initializer=_start, initargs=(str(sizing), str(tables_folder), kit)) as pool:
            parts = list(pool.map(_combination, *zip(*pairs)))
    found = {figure: {} for figure in FIGURES}
    for part in parts:
        for figure, entries in part.items():
            found[figure].update(entries)
    return {figure: [(point, found[figure][point]) for point in full_set(figure)] for figure in FIGURES}


def corners(sizing, tables_folder, config, jobs=1, root=".", kit=None):
    load_design(sizing)
    _, specs = read_config(config, root)
    for figure, (row, _, _) in FIGURES.items():
        if row not in specs:
            raise PredictError(f"the configuration has no row {row}")
    start = time.monotonic()
    values = evaluate(sizing, tables_folder, jobs, kit)
    wall = time.monotonic() - start

    figures = {}
    for figure, entries in values.items():
        spec = specs[FIGURES[figure][0]]
        (worst_point, worst), kept = prune(entries, spec)
        figures[figure] = {
            "row": spec["name"], "bound": "max" if "max" in spec else "min",
            "limit": spec["max"] if "max" in spec else spec["min"],
            "worst": worst, "worst_point": point_record(worst_point), "margin": margin(worst, spec),
            "full": len(entries), "pruned": len(kept),
            "kept": [dict(point_record(point), value=value) for point, value in kept],
            "values": [dict(point_record(point), value=value) for point, value in entries],
        }
    return {"sizing": str(sizing), "tables": str(tables_folder), "config": str(config), "band": BAND,
            "jobs": jobs, "seconds": round(wall, 1), "figures": figures}


def summary(result):
    lines = []
    for figure, entry in result["figures"].items():
        where = point_text(point_key(entry["worst_point"]))
        lines.append(f"{figure}: {entry['pruned']} of {entry['full']} points kept (ratio "
                     f"{entry['full'] / entry['pruned']:.1f}), worst {entry['worst']:.6g} at {where}, "
                     f"limit {'<=' if entry['bound'] == 'max' else '>='} {entry['limit']:g}")
        for kept in entry["kept"]:
            lines.append(f"  {point_text(point_key(kept)):32} {kept['value']:.6g}")
    return "\n".join(lines)


def point_key(record):
    return (record["process"], record["res"], record["temp"], record["vdd"])


def run(sizing, tables_folder, config, out, jobs=None, report=print, kit=None):
    jobs = jobs or min(os.cpu_count() or 1, len(PROCESSES) * len(SHEETS))
    start = time.monotonic()
    result = corners(sizing, tables_folder, config, jobs, kit=kit)
    report(summary(result))
    write(result, out)
    report(f"corners: written to {out} in {time.monotonic() - start:.0f} s, {jobs} at a time")
    return result


# the full ngspice sweep

def netlist_digest(path):
    """sha256 of a written schematic without its comment lines, so that its path in the title does not count."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"cannot read the schematic {path}: {error}") from None
    body = "\n".join(line for line in lines if not line.lstrip().startswith("*"))
    return hashlib.sha256(body.encode()).hexdigest()


def read_sweep(path):
    """(first line, {figure: {point: value or FAILED}}) of a sweep file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepError(f"no sweep file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated"):
        raise SweepError(f"{path}: the first line does not say how the file was generated")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != SWEEP_COLUMNS:
        raise SweepError(f"{path}: expected the columns {','.join(SWEEP_COLUMNS)}")
    sweep = {}
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(SWEEP_COLUMNS):
            raise SweepError(f"{path}:{number}: {len(row)} fields, expected {len(SWEEP_COLUMNS)}")
        figure, process, sheet, temp, vdd, value = row
        if figure not in FIGURES:
            raise SweepError(f"{path}:{number}: unknown figure {figure!r}")
        try:
            point = (process, sheet, None if temp == "" else float(temp), None if vdd == "" else float(vdd))
            if value != FAILED:
                value = float(value)
                if not math.isfinite(value):
                    raise ValueError
        except ValueError:
            raise SweepError(f"{path}:{number}: {row} holds a field that is not a number") from None
        if point not in full_set(figure):
            raise SweepError(f"{path}:{number}: {point_text(point)} is no point of {figure}")
        if point in sweep.setdefault(figure, {}):
            raise SweepError(f"{path}:{number}: {figure} at {point_text(point)} is given twice")
        sweep[figure][point] = value
    for figure, values in sweep.items():
        missing = [point for point in full_set(figure) if point not in values]
        if missing:
            raise SweepError(f"{path}: {figure} lacks {len(missing)} of its {len(full_set(figure))} points, the first "
                             f"{point_text(missing[0])}")
    return lines[0], sweep


def simulated_worst(values, points, spec):
    """(value, point) of the least margin among points; a refused point is worse than any number."""
    refused = [point for point in points if values[point] == FAILED]
    if refused:
        return FAILED, refused[0]
    return min(((values[point], point) for point in points), key=lambda entry: margin(entry[0], spec))


def hold(entry, values, tolerance=SWEEP_TOLERANCE):
    """The worst simulated value on the pruned set against the worst on the full set, for one figure of the
    corners file."""
    spec = {"name": entry["row"], entry["bound"]: entry["limit"]}
    kept = [point_key(record) for record in entry["kept"]]
    full, full_point = simulated_worst(values, list(values), spec)
    pruned, pruned_point = simulated_worst(values, kept, spec)
    allowed = tolerance * abs(entry["limit"])
    if FAILED in (full, pruned):
        difference = 0.0 if full == pruned else math.inf
    else:
        difference = abs(pruned - full)
    return {"full": full, "full_point": full_point, "pruned": pruned, "pruned_point": pruned_point,
            "difference": difference, "allowed": allowed, "holds": difference <= allowed}
