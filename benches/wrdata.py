import json
import math
import os
import sys

# a vref this far from its designed value is a core that never started
DESIGN_BAND = 0.05

# a point whose vref spans more than this over the last 10 us of its hold has not settled
SETTLED = 1e-6


def fail(message):
    sys.exit(f"{os.path.basename(sys.argv[0])}: {message}")


def read_table(name, columns):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error}")

    if not lines or lines[0] != columns:
        fail(f"{path}: expected the columns {' '.join(columns)}")
    table = [[] for _ in columns]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            fail(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        for column, field in zip(table, fields):
            try:
                value = float(field)
            except ValueError:
                fail(f"{path}:{number}: '{field}' is not a number")
            if not math.isfinite(value):
                fail(f"{path}:{number}: '{field}' is not finite")
            column.append(value)
    if not table[0]:
        fail(f"{path}: no data rows")
    return table


def check_sweep(values, start, stop, step):
    # endpoints are matched to a millionth of the span, as ngspice accumulates its steps
    tolerance = 1e-6 * (stop - start)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        fail("the sweep is not increasing")
    if abs(values[0] - start) > tolerance or abs(values[-1] - stop) > tolerance:
        fail(f"the sweep runs from {values[0]:g} to {values[-1]:g}, not {start:g} to {stop:g}")
    widest = max(later - earlier for earlier, later in zip(values, values[1:]))
    if widest > step + tolerance:
        fail(f"a sweep step of {widest:g} is wider than {step:g}")


def spot_row(frequencies, target):
    for row, frequency in enumerate(frequencies):
        if abs(frequency / target - 1) <= 1e-3:
            return row
    fail(f"no point at {target:g} Hz")


def check_rails(supplies, nets):
    # a solved net more than 0.1 V outside the rails is a numerical artefact, not a design point
    for row, supply in enumerate(supplies):
        for name, values in nets.items():
            if not -0.1 <= values[row] <= supply + 0.1:
                fail(f"{name} is {values[row]:g} V with a supply of {supply:g} V (row {row + 1})")


def read_design(path):
    """vref_design of a sizing file; ValueError when it has none or a bad one."""
    try:
        with open(path) as handle:
            value = float(json.load(handle)["vref_design"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"no vref_design in {path}: {error}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"vref_design in {path} is {value:g}")
    return value


def design_vref():
    try:
        return read_design(os.environ.get("KAYGAP_SIZING", "build/sizing/bandgap.json"))
    except ValueError as error:
        fail(str(error))


def off_design(vref, design=None):
    """Why vref is refused, or an empty string."""
    design = design_vref() if design is None else design
    for row, value in enumerate(vref):
        if abs(value - design) > DESIGN_BAND * design:
            return f"vref is {value:g} V, more than {DESIGN_BAND:.0%} from the designed {design:g} V (row {row + 1})"
    return ""


def check_design(vref):
    refused = off_design(vref)
    if refused:
        fail(refused)


def check_settled(name, column, sweep, unit=""):
    held, drift = read_table(name, [column, "drift"])
    if held != sweep:
        fail(f"{name} does not hold the points of the sweep")
    for point, span in zip(held, drift):
        if not 0 <= span <= SETTLED:
            where = f" at {point:g} {unit}" if unit else ""
            fail(f"vref spans {span:g} V over the end of the hold{where}, so the point has not settled")


def check_operating_point(name="operating.txt"):
    _, vref, vdd, va, vb, ve2, vtop = read_table(name, ["point", "vref", "vdd", "va", "vb", "ve2", "vtop"])
    check_rails(vdd, {"vref": vref, "va": va, "vb": vb, "ve2": ve2, "vtop": vtop})
    check_design(vref)
