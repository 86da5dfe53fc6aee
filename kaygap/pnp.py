from pathlib import Path

import numpy as np

from kaygap.design import Design, DesignError
from kaygap.kit import PROCESSES, SHEETS as SHEET_FILES, header
from kaygap.lookup import interpolate
from kaygap.netlist import Sizing
from kaygap.raw import RawError, read_raw
from kaygap.runner import Deck
from kaygap.store import TableError, check_axis, check_labels, check_shapes, load as load_table, save

DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
SHEETS = tuple(SHEET_FILES)
# Q1 alone and the ratios that the tests size; a design file or a sizing adds its own
UNITS = (1, 8, 24, 48)
CURRENTS = np.array([float(f"{value:.6e}") for value in np.logspace(-8, -4, 21)])
TEMP_START, TEMP_STOP, TEMP_STEP = -40, 125, 5
TEMPS = np.arange(TEMP_START, TEMP_STOP + TEMP_STEP / 2, TEMP_STEP, dtype=float)
NOISE_TEMPS = np.array([-40.0, 27.0, 125.0])
FREQUENCIES = np.array([1e3, 1e4])

AXES = ("corner", "sheet", "units", "current", "temp")
NOISE_AXES = ("corner", "sheet", "units", "current", "noise_temp")
QUANTITIES = ("veb", "beta", "ic", "ib")
NOISE = ("noise_1k", "noise_10k", "flicker_1k", "flicker_10k")
UNIT_NAMES = {"veb": "V", "beta": "IC/IB", "ic": "A", "ib": "A", "noise_1k": "V/sqrt(Hz)",
              "noise_10k": "V/sqrt(Hz)", "flicker_1k": "V/sqrt(Hz)", "flicker_10k": "V/sqrt(Hz)"}

# quantities other than veb go as powers of the current, so their logarithm is interpolated
LOGARITHMIC = ("beta", "ic", "ib") + NOISE

# labels are written from the same strings as the sources, and the sensed currents meet the solver's reltol
LABEL_TOLERANCE = 1e-9
CURRENT_TOLERANCE = 1e-3


def number(value):
    return f"{value:.6e}"


def configurations(path=None):
    """The unit counts of the table: UNITS and every PNP ratio of a design file's candidates or of a sizing."""
    if path is None:
        return UNITS
    if Path(path).suffix == ".toml":
        try:
            ratios = Design(path).ratios()
        except DesignError as error:
            raise TableError(str(error)) from None
    else:
        sizing = Sizing(path)
        ratios = [sizing.integer(sizing.table(sizing.data, "pnp", "pnp"), "ratio", "pnp.ratio")]
    return tuple(sorted(set(UNITS) | set(ratios)))


def netlist(units):
    lines = []
    for count in units:
        lines += [f"ie{count} 0 e{count} dc {number(CURRENTS[0])} ac 1", f"vc{count} c{count} 0 0",
                  f"vb{count} b{count} 0 0"]
        lines += [f"xu{count}_{index} c{count} b{count} e{count} {DEVICE}" for index in range(1, count + 1)]
    return lines


def set_current(current, units):
    return [f"alter ie{count} dc = {number(current)}" for count in units]


def control(units):
    lines = [".control", "set filetype=binary", "set appendwrite"]

    # temperature sweeps, one per current
    vectors = " ".join(f"v(e{count}) i(vc{count}) i(vb{count})" for count in units)
    for current in CURRENTS:
        lines += set_current(current, units)
        lines += [f"dc temp {TEMP_START} {TEMP_STOP} {TEMP_STEP}",
                  f"let current = v(e1)*0 + {number(current)}",
                  f"write dc.raw {vectors} current", "destroy all"]

    # the plots are destroyed after each write, so every noise run fills noise1 again
    for count in units:
        for current in CURRENTS:
            lines += set_current(current, units)
            for temp in NOISE_TEMPS:
                lines += [f"option temp = {temp:g}",
                          f"noise v(e{count}) ie{count} dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g} 1",
                          "setplot noise1",
                          f"let units = frequency*0 + {count}",
                          f"let current = frequency*0 + {number(current)}",
                          f"let noise_temp = frequency*0 + {temp:g}",
                          "write noise.raw all", "destroy all"]
    return lines + ["quit", ".endc"]


def run_name(process, sheet):
    return f"pnp_{process}_{sheet}"


def decks(library, units=UNITS):
    result = []
    for process in PROCESSES:
        # the card's is goes with sw_rdp of the res corner, and the library pairs a res corner with the same cap
        for sheet in SHEETS:
            lines = [f"{DEVICE} diode-connected units at {process}, res and cap {sheet}",
                     header(library, process, res=sheet, cap=sheet).rstrip()]
            lines += netlist(units) + control(units) + [".end"]
            result.append(Deck(run_name(process, sheet), "\n".join(lines) + "\n", outputs=("dc.raw", "noise.raw")))
    return result


# assembly

def plots(path, count):
    try:
        found = read_raw(Path(path))
    except RawError as error:
        raise TableError(str(error)) from None
    if len(found) != count:
        raise TableError(f"{path} holds {len(found)} plots, expected {count}")
    return found


def vector(plot, name, path, length):
    try:
        values = np.real(plot[name])
    except RawError as error:
        raise TableError(f"{path}: {error}") from None
    if values.shape != (length,):
        raise TableError(f"{path}: {name} holds {values.size} points, expected {length}")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: {name} holds a value that is not finite")
    return values


def expect(values, wanted, what, path, tolerance=LABEL_TOLERANCE):
    values, wanted = np.broadcast_arrays(values, wanted)
    wrong = ~np.isclose(values, wanted, rtol=tolerance, atol=0)
    if np.any(wrong):
        index = np.argmax(wrong)
        raise TableError(f"{path}: {what} is {values[index]:.7g}, expected {wanted[index]:.7g}")


def read_dc(path, units=UNITS):
    shape = (len(units), len(CURRENTS), len(TEMPS))
    veb, ic, ib = np.empty(shape), np.empty(shape), np.empty(shape)
    for column, (current, plot) in enumerate(zip(CURRENTS, plots(path, len(CURRENTS)))):
        where = f"dc plot {column + 1}"
        expect(vector(plot, "temp-sweep", path, len(TEMPS)), TEMPS, f"{where} temperature", path)
        expect(vector(plot, "current", path, len(TEMPS)), current, f"{where} current", path)
        for row, count in enumerate(units):
            veb[row, column] = vector(plot, f"v(e{count})", path, len(TEMPS))
            ic[row, column] = vector(plot, f"i(vc{count})", path, len(TEMPS))
            ib[row, column] = vector(plot, f"i(vb{count})", path, len(TEMPS))
            expect(ic[row, column] + ib[row, column], current, f"{where} emitter current of {count} units", path,
                   CURRENT_TOLERANCE)
    if np.any(ic <= 0) or np.any(ib <= 0):
        raise TableError(f"{path}: a collector or base current is not positive")
    return veb, ic, ib


def flicker_names(plot, count, path):
    """The flicker generators of the units of one configuration."""
    prefix = f"onoise_q.xu{count}_"
    names = [name for name in plot.vectors if name.startswith(prefix) and name.endswith("_1overf")]
    if len(names) != count:
        raise TableError(f"{path}: {len(names)} flicker generators for {count} units")
    return names


def read_noise(path, units=UNITS):
    shape = (len(units), len(CURRENTS), len(NOISE_TEMPS), len(FREQUENCIES))
    total, flicker = np.empty(shape), np.empty(shape)
    found = iter(plots(path, len(units) * len(CURRENTS) * len(NOISE_TEMPS)))
    points = len(FREQUENCIES)
    for row, count in enumerate(units):
        for column, current in enumerate(CURRENTS):
            for layer, temp in enumerate(NOISE_TEMPS):
                plot = next(found)
                where = f"noise plot of {count} units at {current:g} A, {temp:g} C"
                expect(vector(plot, "frequency", path, points), FREQUENCIES, f"{where} frequency", path)
                expect(vector(plot, "units", path, points), count, f"{where} unit count", path)
                expect(vector(plot, "current", path, points), current, f"{where} current", path)
                expect(vector(plot, "noise_temp", path, points), temp, f"{where} temperature", path)
                total[row, column, layer] = vector(plot, "onoise_spectrum", path, points)
                parts = [vector(plot, name, path, points) for name in flicker_names(plot, count, path)]
                flicker[row, column, layer] = np.sqrt(np.sum(np.square(parts), axis=0))
    if np.any(total <= 0) or np.any(flicker <= 0):
        raise TableError(f"{path}: a noise density is not positive")
    return total, flicker


def assemble(folders, out, library, units=UNITS):
    runs = [(process, sheet) for process in PROCESSES for sheet in SHEETS]
    missing = [run_name(*run) for run in runs if run_name(*run) not in folders]
    if missing:
        raise TableError(f"no run folder for {', '.join(missing)}")

    shape = (len(PROCESSES), len(SHEETS), len(units), len(CURRENTS))
    arrays = {name: np.empty(shape + (len(TEMPS),)) for name in ("veb", "ic", "ib")}
    arrays.update({name: np.empty(shape + (len(NOISE_TEMPS),)) for name in NOISE})
    for process, sheet in runs:
        index = (PROCESSES.index(process), SHEETS.index(sheet))
        folder = Path(folders[run_name(process, sheet)])
        arrays["veb"][index], arrays["ic"][index], arrays["ib"][index] = read_dc(folder / "dc.raw", units)
        total, flicker = read_noise(folder / "noise.raw", units)
        arrays["noise_1k"][index], arrays["noise_10k"][index] = total[..., 0], total[..., 1]
        arrays["flicker_1k"][index], arrays["flicker_10k"][index] = flicker[..., 0], flicker[..., 1]
    arrays["beta"] = arrays["ic"] / arrays["ib"]

    arrays.update(corner=np.array(PROCESSES, dtype="<U8"), sheet=np.array(SHEETS, dtype="<U8"),
                  units=np.array(units), current=CURRENTS.copy(), temp=TEMPS.copy(), noise_temp=NOISE_TEMPS.copy())
    meta = {"kind": "pnp", "device": DEVICE, "library": str(library), "units_of": UNIT_NAMES,
            "axes": list(AXES), "noise_axes": list(NOISE_AXES),
            "sheet": "res and cap corner of the combined library, both at the same sheet",
            "connection": "diode, base and collector at ground, emitter fed by the total current"}
    return [save(Path(out) / "pnp.npz", arrays, meta)]


# lookup

class PnpTable:
    """The diode-connected PNP table, held in memory."""

    def __init__(self, path, arrays, meta):
        self.path = Path(path)
        self.arrays = arrays
        self.device = meta.get("device")
        self.corners = tuple(str(corner) for corner in arrays["corner"])
        self.sheets = tuple(str(sheet) for sheet in arrays["sheet"])
        self.units = tuple(int(count) for count in arrays["units"])
        self.axes = {"current": arrays["current"].astype(float), "temp": arrays["temp"].astype(float)}
        self.noise_axes = {"current": arrays["current"].astype(float),
                           "temp": arrays["noise_temp"].astype(float)}

    def lookup(self, quantity, current, temp, corner="tt", units=1, sheet="typical"):
        """One quantity at a total emitter current (A) and temperature (C), never beyond the table."""
        if quantity not in QUANTITIES + NOISE:
            raise TableError(f"no quantity {quantity!r}; the quantities are {', '.join(QUANTITIES + NOISE)}")
        if corner not in self.corners:
            raise TableError(f"{self.path} has no corner {corner!r}, only {', '.join(self.corners)}")
        if sheet not in self.sheets:
            raise TableError(f"{self.path} has no sheet {sheet!r}, only {', '.join(self.sheets)}")
        if isinstance(units, bool) or units not in self.units:
            raise TableError(f"{self.path} has no configuration of {units!r} units, only "
                             f"{', '.join(str(count) for count in self.units)}")
        for name, value in (("current", current), ("temp", temp)):
            if np.ndim(value) != 0:
                raise ValueError(f"{name} must be a single value")
        try:
            current = float(current)
        except (TypeError, ValueError):
            raise TableError(f"current {current!r} is not a number") from None
        if not current > 0:
            raise TableError(f"current {current:g} A is not above zero")

        index = (self.corners.index(corner), self.sheets.index(sheet), self.units.index(units))
        values = self.arrays[quantity][index]
        axes = self.noise_axes if quantity in NOISE else self.axes
        point = {"current": current, "temp": temp}
        if quantity in LOGARITHMIC:
            return float(np.exp(interpolate(axes, np.log(values), point, log=("current",))))
        return float(interpolate(axes, values, point, log=("current",)))


def load(path="build/tables/pnp.npz"):
    """Reads a PNP table file and refuses one whose axes or arrays do not fit together."""
    arrays, meta = load_table(path, "pnp", AXES + ("noise_temp",) + QUANTITIES + NOISE)

    axes = {"axes": list(AXES), "noise_axes": list(NOISE_AXES)}
    for name, wanted in axes.items():
        if meta.get(name) != wanted:
            raise TableError(f"{path}: the description gives {name} {meta.get(name)!r}, not {', '.join(wanted)}")
    for name, known in (("corner", PROCESSES), ("sheet", SHEETS)):
        check_labels(path, arrays, name)
        strange = [label for label in arrays[name].tolist() if label not in known]
        if strange:
            raise TableError(f"{path}: {name} {', '.join(map(repr, strange))} is none of {', '.join(known)}")
    units = arrays["units"]
    if units.ndim != 1 or units.dtype.kind not in "iu" or len(units) == 0 or np.any(units < 1):
        raise TableError(f"{path}: units is not a list of unit counts")
    if len(set(units.tolist())) != len(units):
        raise TableError(f"{path}: units repeats a count")
    for name in ("current", "temp", "noise_temp"):
        check_axis(path, arrays, name, least=2)
    if arrays["current"][0] <= 0:
        raise TableError(f"{path}: axis current starts at {arrays['current'][0]:g}, not above zero")
    check_shapes(path, arrays, QUANTITIES, AXES)
    check_shapes(path, arrays, NOISE, NOISE_AXES)
    for name in LOGARITHMIC:
        if np.any(arrays[name] <= 0):
            raise TableError(f"{path}: {name} holds a value that is not above zero")
    return PnpTable(path, arrays, meta)
