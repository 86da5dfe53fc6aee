import ast
import operator
import re
from pathlib import Path

import numpy as np

from kaygap.kit import SHEETS as SHEET_FILES, header
from kaygap.raw import RawError, read_raw
from kaygap.runner import Deck
from kaygap.store import TableError, load as load_table, save

DEVICE = "sky130_fd_pr__res_xhigh_po"
MODELS = "continuous/models_resistors.spice"
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
HEAD_PARAMETER = "sw_poly_head_res"

SHEETS = ("typical", "low", "high")
VIEWS = ("simulated", "card")
WIDTHS = (0.69, 1.41, 2.85)
# up to three units of 28 um, because a trim segment that takes a unit from a string with an odd count reaches
# two units above the least trim
LENGTHS = (7.0, 14.0, 28.0, 56.0, 84.0)
TEMP_START, TEMP_STOP, TEMP_STEP = -40, 125, 5
TEMPS = np.arange(TEMP_START, TEMP_STOP + TEMP_STEP / 2, TEMP_STEP, dtype=float)

# at 1 uA the longest, narrowest body drops under 0.2 V, where the card's voltage coefficient moves it by about 1e-6
CURRENT = 1e-6
RESIDUAL_LIMIT = 1e-3
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# card switches of a nominal corner, as kaygap.kit.header sets them
SWITCHES = {"corner_factor": 1.0, "process_mc_factor": 1.0, "mismatch_factor": 1.0, "mc_pr_switch": 0.0,
            "mc_mm_switch": 0.0}

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}
SIGNS = {ast.USub: operator.neg, ast.UAdd: operator.pos}


def node(width_index, length_index):
    return f"n{width_index}_{length_index}"


def decks(library):
    result = []
    vectors = " ".join(f"v({node(i, j)})" for i in range(len(WIDTHS)) for j in range(len(LENGTHS)))
    for sheet in SHEETS:
        # the library pairs a low or high sheet with a low or high cap only, and the cap plays no part here
        lines = [f"{DEVICE} segments at res {sheet}", header(library, "tt", res=sheet, cap=sheet).rstrip()]
        for i, width in enumerate(WIDTHS):
            for j, length in enumerate(LENGTHS):
                name = node(i, j)
                lines.append(f"i{name} 0 {name} dc {CURRENT:g}")
                lines.append(f"x{name} {name} 0 0 {DEVICE} w={width:g} l={length:g}")
        lines += [".control", "set filetype=binary", f"dc temp {TEMP_START} {TEMP_STOP} {TEMP_STEP}",
                  f"write res_{sheet}.raw {vectors}", ".endc", ".end"]
        result.append(Deck(f"res_{sheet}", "\n".join(lines) + "\n", outputs=(f"res_{sheet}.raw",)))
    return result


# card text

def evaluate(expression, names):
    """The value of a card expression, with the names given (in lower case) and GAUSS or AGAUSS read as their mean."""
    text = expression.strip().replace("{", "(").replace("}", ")")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise TableError(f"cannot read the card expression '{expression.strip()}'") from None

    def value(item):
        if isinstance(item, ast.Constant) and isinstance(item.value, (int, float)):
            return float(item.value)
        if isinstance(item, ast.UnaryOp) and type(item.op) in SIGNS:
            return SIGNS[type(item.op)](value(item.operand))
        if isinstance(item, ast.BinOp) and type(item.op) in OPERATORS:
            return OPERATORS[type(item.op)](value(item.left), value(item.right))
        if isinstance(item, ast.Name) and item.id.lower() in names:
            return float(names[item.id.lower()])
        if (isinstance(item, ast.Call) and isinstance(item.func, ast.Name)
                and item.func.id.lower() in ("gauss", "agauss") and item.args):
            return value(item.args[0])
        raise TableError(f"cannot evaluate '{ast.unparse(item)}' in the card expression '{expression.strip()}'")

    return value(tree.body)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None


def subcircuit(text):
    match = re.search(rf"^\.subckt\s+{DEVICE}\s.*?^\.ends\s+{DEVICE}\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise TableError(f"no subckt {DEVICE} in the card text")
    return match.group(0)


def length_offset(card):
    match = re.search(r"\bleff\s*=\s*\{\s*l\s*-\s*(\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*\}", card, re.IGNORECASE)
    if not match:
        raise TableError(f"{DEVICE}: no 'leff = {{l-...}}' in the card")
    return float(match.group(1))


def model_card(card, name):
    """The tc1, tc2 and tnom expressions of one resistor .model line of the card."""
    match = re.search(rf"^\.model\s+{name}\s+r\b(.*)$", card, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise TableError(f"{DEVICE}: no .model {name} in the card")
    fields = {key.lower(): value.strip("{}") for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)",
                                                                           match.group(1))}
    missing = [key for key in ("tc1", "tc2", "tnom") if key not in fields]
    if missing:
        raise TableError(f"{DEVICE}: .model {name} has no {', '.join(missing)}")
    return {key: fields[key] for key in ("tc1", "tc2", "tnom")}


def sheet_parameter(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(.+)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise TableError(f"no .param {name} in the sheet parameters")
    return evaluate(match.group(1), SWITCHES)


def card_constants(library):
    """Length offset, head card and per-sheet body card of the device, as the library writes them."""
    card = subcircuit(read_text(Path(library) / MODELS))
    head = {key: evaluate(value, {}) for key, value in model_card(card, "reshead").items()}
    body = model_card(card, "resbody")
    sheets = {}
    for sheet in SHEETS:
        text = read_text(Path(library) / f"continuous/parameters_res_{SHEET_FILES[sheet]}.spice")
        rs = sheet_parameter(text, SHEET_PARAMETER)
        names = dict(SWITCHES, **{SHEET_PARAMETER: rs})
        sheets[sheet] = {"rs": rs, "head_scale": sheet_parameter(text, HEAD_PARAMETER),
                         **{key: evaluate(value, names) for key, value in body.items()}}
    tnoms = {values["tnom"] for values in sheets.values()}
    if len(tnoms) != 1:
        raise TableError(f"{DEVICE}: the body card tnom differs between sheets ({sorted(tnoms)})")
    return length_offset(card), head, sheets


# fit over length

def fit_lengths(lengths, resistance, offset):
    """Head, body per micron and relative residual of R = 2 head + body (l - offset), lengths on axis -2."""
    x = (np.asarray(lengths, dtype=float) - offset)[:, None]
    centred = x - x.mean()
    body = (centred * resistance).sum(axis=-2) / (centred ** 2).sum()
    twice_head = resistance.mean(axis=-2) - body * x.mean()
    fitted = twice_head[..., None, :] + body[..., None, :] * x
    return twice_head / 2, body, np.abs(resistance - fitted) / np.abs(resistance)


def check_fit(residual, sheets, widths, lengths, temps):
    if not np.all(np.isfinite(residual)):
        raise TableError(f"{DEVICE}: the fit over length has a residual that is not finite")
    worst = np.unravel_index(np.argmax(residual), residual.shape)
    if residual[worst] > RESIDUAL_LIMIT:
        sheet, width, length, temp = worst
        raise TableError(f"{DEVICE}: the fit over length misses by {residual[worst]:.3%} of R at res {sheets[sheet]}, "
                         f"w={widths[width]:g} l={lengths[length]:g} {temps[temp]:g} C "
                         f"(limit {RESIDUAL_LIMIT:.1%})")
    return float(residual[worst])


def along_temperature(temps, values, temp):
    """values interpolated linearly in temperature (last axis), refused outside the table."""
    temp = np.asarray(temp, dtype=float)
    if not np.all(np.isfinite(temp)) or np.any(temp < temps[0]) or np.any(temp > temps[-1]):
        raise TableError(f"temperature {temp} C is outside the table ({temps[0]:g} to {temps[-1]:g} C)")
    index = np.clip(np.searchsorted(temps, temp, side="right") - 1, 0, len(temps) - 2)
    fraction = (temp - temps[index]) / (temps[index + 1] - temps[index])
    return values[..., index] * (1 - fraction) + values[..., index + 1] * fraction


# table

def measured(folders):
    """Resistance of every segment, sheet x width x length x temp, from the raw files of the runs."""
    resistance = np.empty((len(SHEETS), len(WIDTHS), len(LENGTHS), len(TEMPS)))
    for s, sheet in enumerate(SHEETS):
        name = f"res_{sheet}"
        if name not in folders:
            raise TableError(f"{DEVICE}: no run {name}")
        path = Path(folders[name]) / f"{name}.raw"
        try:
            plots = read_raw(path)
            if len(plots) != 1:
                raise TableError(f"{path}: {len(plots)} plots, expected one temperature sweep")
            sweep = plots[0]["temp-sweep"]
            if sweep.shape != TEMPS.shape or not np.allclose(sweep, TEMPS, atol=1e-9):
                raise TableError(f"{path}: the temperature grid is not {TEMP_START} to {TEMP_STOP} C "
                                 f"in {TEMP_STEP} C steps")
            for i in range(len(WIDTHS)):
                for j in range(len(LENGTHS)):
                    resistance[s, i, j] = plots[0][f"v({node(i, j)})"] / CURRENT
        except RawError as error:
            raise TableError(str(error)) from None
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise TableError(f"{DEVICE}: a segment has a resistance that is not positive")
    return resistance


def assemble(folders, out, library):
    offset, head_card, sheet_cards = card_constants(library)
    resistance = measured(folders)
    head, body, residual = fit_lengths(LENGTHS, resistance, offset)
    worst = check_fit(residual, SHEETS, WIDTHS, LENGTHS, TEMPS)

    tnom = sheet_cards["typical"]["tnom"]
    tc1 = np.array([sheet_cards[sheet]["tc1"] for sheet in SHEETS])
    tc2 = np.array([sheet_cards[sheet]["tc2"] for sheet in SHEETS])
    delta = TEMPS - tnom
    card = along_temperature(TEMPS, body, tnom)[..., None] * (
        1 + tc1[:, None, None] * delta + tc2[:, None, None] * delta ** 2)
    views = np.stack([body, card])
    noise = 4 * BOLTZMANN * (TEMPS + KELVIN) / views

    arrays = {
        "sheet": np.array(SHEETS), "width": np.array(WIDTHS), "length": np.array(LENGTHS), "temp": TEMPS,
        "view": np.array(VIEWS), "resistance": resistance, "residual": residual, "head": head,
        "body_per_length": views, "body_noise": noise, "length_offset": np.array(offset),
        "rs": np.array([sheet_cards[sheet]["rs"] for sheet in SHEETS]), "card_tc1": tc1, "card_tc2": tc2,
        "head_scale": np.array([sheet_cards[sheet]["head_scale"] for sheet in SHEETS]),
    }
    meta = {
        "kind": "res", "device": DEVICE, "process": "tt", "library": str(library), "current": CURRENT,
        "card_tnom": tnom, "head_card": head_card, "worst_residual": worst,
        "units": {"width": "um", "length": "um", "temp": "C", "resistance": "ohm", "head": "ohm",
                  "body_per_length": "ohm/um", "body_noise": "A^2/Hz um", "length_offset": "um", "rs": "ohm/sq"},
        "fit": "R = 2 head + body_per_length (l - length_offset) by least squares over length",
        "views": {"simulated": "body as ngspice runs it, which drops the resbody card tc1 and tc2",
                  "card": "simulated body at card_tnom times 1 + card_tc1 (T - card_tnom) + card_tc2 (T - card_tnom)^2"},
        "body_noise": "4kT over the body resistance of 1 um of length, computed and not simulated because ngspice "
                      ".noise has the body noiseless; divide by the body length in um",
    }
    return [save(Path(out) / "res_xhigh_po.npz", arrays, meta)]


REQUIRED = ("sheet", "width", "length", "temp", "view", "resistance", "head", "body_per_length", "body_noise",
            "length_offset", "rs", "card_tc1", "card_tc2")


class ResistorTable:
    def __init__(self, arrays, meta, path):
        self.path = path
        self.meta = meta
        self.sheets = [str(value) for value in arrays["sheet"]]
        self.views = [str(value) for value in arrays["view"]]
        self.widths = np.asarray(arrays["width"], dtype=float)
        self.lengths = np.asarray(arrays["length"], dtype=float)
        self.temps = np.asarray(arrays["temp"], dtype=float)
        self.offset = float(arrays["length_offset"])
        if len(self.temps) < 2 or np.any(np.diff(self.temps) <= 0):
            raise TableError(f"{path}: the temperature axis is not rising")
        sizes = (len(self.sheets), len(self.widths), len(self.lengths), len(self.temps))
        shapes = {"resistance": sizes, "head": (sizes[0], sizes[1], sizes[3]),
                  "body_per_length": (len(self.views), sizes[0], sizes[1], sizes[3]),
                  "body_noise": (len(self.views), sizes[0], sizes[1], sizes[3]), "rs": (sizes[0],),
                  "card_tc1": (sizes[0],), "card_tc2": (sizes[0],), "length_offset": ()}
        for name, shape in shapes.items():
            if arrays[name].shape != shape:
                raise TableError(f"{path}: {name} has shape {arrays[name].shape}, expected {shape}")
        self.arrays = arrays

    def _sheet(self, sheet):
        if sheet not in self.sheets:
            raise TableError(f"{self.path}: no sheet corner '{sheet}' (has {', '.join(self.sheets)})")
        return self.sheets.index(sheet)

    def _view(self, view):
        if view not in self.views:
            raise TableError(f"{self.path}: no view '{view}' (has {', '.join(self.views)})")
        return self.views.index(view)

    def _width(self, width):
        matches = np.flatnonzero(np.isclose(self.widths, width, rtol=0, atol=1e-6))
        if len(matches) != 1:
            raise TableError(f"{self.path}: no width {width} um (has {', '.join(f'{w:g}' for w in self.widths)})")
        return int(matches[0])

    def _body_length(self, length):
        length = np.asarray(length, dtype=float)
        if not np.all(np.isfinite(length)) or np.any(length < self.lengths[0]) or np.any(length > self.lengths[-1]):
            raise TableError(f"{self.path}: length {length} um is outside the fitted lengths "
                             f"({self.lengths[0]:g} to {self.lengths[-1]:g} um)")
        return length - self.offset

    def head(self, width, temp, sheet="typical"):
        values = self.arrays["head"][self._sheet(sheet), self._width(width)]
        return along_temperature(self.temps, values, temp)

    def body_per_length(self, width, temp, sheet="typical", view="simulated"):
        values = self.arrays["body_per_length"][self._view(view), self._sheet(sheet), self._width(width)]
        return along_temperature(self.temps, values, temp)

    def resistance(self, width, length, temp, sheet="typical", view="simulated"):
        body = self._body_length(length)
        return 2 * self.head(width, temp, sheet) + self.body_per_length(width, temp, sheet, view) * body

    def body_noise(self, width, length, temp, sheet="typical", view="simulated"):
        """Thermal noise current density of the body in A^2/Hz, computed from 4kT/R."""
        body = self._body_length(length)
        values = self.arrays["body_noise"][self._view(view), self._sheet(sheet), self._width(width)]
        return along_temperature(self.temps, values, temp) / body


def load(path):
    arrays, meta = load_table(path, "res", REQUIRED)
    return ResistorTable(arrays, meta, Path(path))
