import json
import math
from pathlib import Path

import numpy as np

from kaygap.kit import combined_library
from kaygap.lookup import clamp, interpolate, load_unit
from kaygap.mismatch import load as load_mismatch
from kaygap.netlist import NetlistError, Sizing, text as netlist_text
from kaygap.pnp import load as load_pnp
from kaygap.resistor import load as load_resistor
from kaygap.store import TableError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# the fixed-point solution stops when no voltage moves by more than VOLTS and no current by more than AMPS
VOLTS = 1e-10
AMPS = 1e-16
ITERATIONS = 200

# groups of the topology of cells/bandgap.spice that the core equations name
MIRRORS = ("m1", "m2", "m3", "m4")
AMPLIFIER = ("mla", "mlb", "mia", "mib", "mt", "mb")
STARTUP = ("mst", "mse")
STRINGS = ("r2a", "r2b", "r3", "r4a", "r4b")

# mismatch parameters: relative current factors of MOS groups and PNPs, relative resistor factors, and the
# offset of the input pair in volts
PARAMETERS = ("pair", "load", "m1", "m2", "m3", "m4", "tail", "q1", "q2") + STRINGS
ZERO = dict.fromkeys(PARAMETERS, 0.0)


class PredictError(Exception):
    pass


def load_design(path):
    """The sizing file, with every check of the netlist writer and of the keys the core equations read."""
    try:
        netlist_text(path)
        sizing = Sizing(path)
        data = sizing.data
        resistor = sizing.table(data, "resistor", "resistor")
        for name in ("width", "unit_length", "trim_length"):
            sizing.size(resistor, name, f"resistor.{name}")
        strings = sizing.table(resistor, "strings", "resistor.strings")
        for name in STRINGS:
            entry = sizing.table(strings, name, f"resistor.strings.{name}")
            trim = sizing.trim(entry, f"resistor.strings.{name}.trim", resistor["trim_length"])
            sizing.integer(entry, "units", f"resistor.strings.{name}.units", least=1 if trim is None else 0)
        sizing.integer(sizing.table(data, "pnp", "pnp"), "ratio", "pnp.ratio", least=2)
        groups = sizing.table(data, "mos", "mos")
        for name in MIRRORS + AMPLIFIER + STARTUP:
            sizing.table(groups, name, f"mos.{name}")
    except NetlistError as error:
        raise PredictError(str(error)) from None
    return data


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


class Tables:
    """Every table the predictions read, loaded once, refused if another kit's library built them."""

    def __init__(self, folder, kit=None):
        folder = Path(folder)
        manifest = folder / "manifest.json"
        if not manifest.is_file():
            raise TableError(f"no tables in {folder} (no manifest.json); run kaygap tables")
        try:
            built = json.loads(manifest.read_text()).get("library")
        except (json.JSONDecodeError, UnicodeDecodeError, AttributeError):
            raise TableError(f"{manifest} is not a table manifest") from None
        library = str(combined_library(kit))
        if built != library:
            raise TableError(f"the tables in {folder} were built from {built}, not from {library}")
        self.folder = folder
        self.pnp = load_pnp(folder / "pnp.npz")
        self.resistor = load_resistor(folder / "res_xhigh_po.npz")
        self.mismatch = load_mismatch(folder / "mismatch.npz")
        self.mos = {}

    def unit(self, name, width, length):
        """The table of a drawn unit, which kaygap tables --sizing writes for every group of the sizing."""
        key = (name.removeprefix("sky130_fd_pr__"), float(width), float(length))
        if key not in self.mos:
            self.mos[key] = load_unit(*key, self.folder)
        return self.mos[key]


class Group:
    """A MOS group of repeated unit devices, from the table of its unit."""

    def __init__(self, name, entry, tables):
        self.name = name
        self.device = entry["device"]
        self.width, self.length, self.count = float(entry["w"]), float(entry["l"]), int(entry["count"])
        self.table = tables.unit(self.device, self.width, self.length)
        self.scale = self.count * self.width / self.table.width
        self.planes = {}

    def current(self, vgs, vds, point):
        grid, currents = self.along_gate(vds, point)
        return float(np.exp(np.interp(vgs, grid, np.log(currents))))

    def gate_voltage(self, current, vds, point):
        """The vgs (vsg of a p device) at which the group carries current."""
        grid, currents = self.along_gate(vds, point)
        if not currents[0] <= current <= currents[-1]:
            raise PredictError(f"{self.name} cannot carry {current:.4g} A at a drain-source voltage of {vds:.3f} V "
                               f"({point})")
        return float(np.interp(math.log(current), np.log(currents), grid))

    def along_gate(self, vds, point):
        """The group's current along the table's vgs axis, from where it first rises above zero.

        The current is interpolated in its logarithm along vgs, which follows the exponential of weak
        inversion between the grid points.
        """
        grid = self.table.axes["vgs"]
        currents = self.scale * self.plane(point)(vds)
        rising = np.concatenate(([True], np.diff(currents) > 0)) & (currents > 0)
        falling = np.flatnonzero(~rising)
        first = int(falling[-1]) + 1 if len(falling) else 0
        if first > len(grid) - 2:
            raise PredictError(f"{self.name} carries no rising current along vgs ({point})")
        return grid[first:], currents[first:]

    def plane(self, point):
        """The table's current over vds and vgs at the group's length and the point's temperature, as a
        function of vds.

        The current is a cubic Hermite spline along vds whose slope at each grid point is the table's own gds,
        so that gds/ID changes smoothly between the grid points and equals ngspice's at them. Line sensitivity
        and PSRR come from how gds/ID of the mirrors moves with their drain voltages; slopes taken from
        secants across the neighbours put the supply slope of vref off by about 1.5e-5 V/V at 27 C, where
        the slope passes through zero.
        """
        key = (point.process, point.temp)
        if key not in self.planes:
            table = self.table
            if point.process not in table.corners:
                raise TableError(f"{table.path} has no corner {point.process!r}")
            axes = table.axes
            where = {"temp": point.temp, "length": self.length, "vsb": 0.0, "vds": axes["vds"], "vgs": axes["vgs"]}
            corner = table.corners.index(point.process)
            values = interpolate(axes, table.grid_values("id")[corner], where, log=("length",))
            slopes = interpolate(axes, table.grid_values("gds")[corner], where, log=("length",))
            drains = axes["vds"]

            def along(vds):
                vds = float(clamp("vds", drains, vds))
                index = min(int(np.searchsorted(drains, vds, side="right")) - 1, len(drains) - 2)
                width = drains[index + 1] - drains[index]
                step = (vds - drains[index]) / width
                square, cube = step * step, step * step * step
                return ((2 * cube - 3 * square + 1) * values[index] + (cube - 2 * square + step) * width * slopes[index]
                        + (-2 * cube + 3 * square) * values[index + 1] + (cube - square) * width * slopes[index + 1])
            self.planes[key] = along
        return self.planes[key]

    def gm_id(self, vgs, vds, point):
        return self.table.lookup("gm_id", self.length, vds, temp=point.temp, corner=point.process, vgs=vgs)

    def area(self):
        return self.width * self.length * self.count


class Point:
    """One operating condition: process, resistor sheet and view, supply and temperature."""

    def __init__(self, process, sheet, vdd, temp, view="simulated"):
        self.process, self.sheet, self.vdd, self.temp, self.view = process, sheet, vdd, temp, view

    def __str__(self):
        return f"{self.process}, res {self.sheet}, {self.view} view, {self.vdd:g} V, {self.temp:g} C"


class Core:
    """The bandgap of a sizing, solved from the tables at one point."""

    def __init__(self, design, tables):
        self.design = design
        self.tables = tables
        resistor = design["resistor"]
        self.res_width = float(resistor["width"])
        self.unit_length = float(resistor["unit_length"])
        self.trim_length = float(resistor["trim_length"])
        self.strings = resistor["strings"]
        self.ratio = int(design["pnp"]["ratio"])
        if self.ratio not in tables.pnp.units:
            raise PredictError(f"the PNP table holds {', '.join(map(str, tables.pnp.units))} units, not "
                               f"the ratio {self.ratio}")
        self.groups = {name: Group(name, design["mos"][name], tables) for name in MIRRORS + AMPLIFIER + STARTUP}

    # resistors

    def trim(self, name):
        """The trim length of a string, None where it has none: true is the shared trim of the R2 pair, and a
        number is the string's own length."""
        value = self.strings[name]["trim"]
        if value is False:
            return None
        return self.trim_length if value is True else float(value)

    def segments(self, name):
        """The segment lengths of a string: its units, then its trim segment where it has one."""
        trim = self.trim(name)
        return [self.unit_length] * self.strings[name]["units"] + ([trim] if trim is not None else [])

    def string(self, name, point):
        entry = self.strings[name]
        table = self.tables.resistor
        value = entry["units"] * table.resistance(self.res_width, self.unit_length, point.temp, point.sheet, point.view)
        trim = self.trim(name)
        if trim is not None:
            value += table.resistance(self.res_width, trim, point.temp, point.sheet, point.view)
        return value

    def resistors(self, point, mismatch):
        return {name: self.string(name, point) * (1 + mismatch[name]) for name in STRINGS}

    # devices

    def emitter_voltage(self, current, units, shift, point):
        if not current > 0:
            raise PredictError(f"a PNP emitter current of {current:.4g} A is not above zero ({point})")
        return self.tables.pnp.lookup("veb", current / (1 + shift), point.temp, point.process, units, point.sheet)

    def solve(self, point, mismatch=None):
        """The operating point by fixed-point iteration: VEB depends on Iq, Iq on VEB and the amplifier."""
        mismatch = dict(ZERO, **(mismatch or {}))
        unknown = set(mismatch) - set(PARAMETERS)
        if unknown:
            raise PredictError(f"unknown mismatch parameters {', '.join(sorted(unknown))}")
        r = self.resistors(point, mismatch)
        g = self.groups
        vt = thermal_voltage(point.temp)
        vdd = point.vdd

        iq1 = iq2 = vt * math.log(self.ratio) / r["r3"]
        offset = 0.0
        vbn = vtail = None
        state = None
        for _ in range(ITERATIONS):
            va = self.emitter_voltage(iq1, 1, mismatch["q1"], point)
            vb = va - offset
            iq2 = (vb - self.emitter_voltage(iq2, self.ratio, mismatch["q2"], point)) / r["r3"]
            if not iq2 > 0:
                raise PredictError(f"no current flows in R3 ({point})")

            # mirrors share vg; each output sits at its own drain voltage
            i2 = iq2 + vb / r["r2b"]
            vsg = g["m2"].gate_voltage(i2 / (1 + mismatch["m2"]), vdd - vb, point)
            i1 = g["m1"].current(vsg, vdd - va, point) * (1 + mismatch["m1"])
            iq1 = i1 - va / r["r2a"]

            vtop_guess = va if state is None else state["vtop"]
            i3 = g["m3"].current(vsg, vdd - vtop_guess, point) * (1 + mismatch["m3"])
            vtop = i3 * (r["r4a"] + r["r4b"])
            i3 = g["m3"].current(vsg, vdd - vtop, point) * (1 + mismatch["m3"])
            vtop = i3 * (r["r4a"] + r["r4b"])

            # bias branch and tail
            vbn = 0.5 if vbn is None else vbn
            i4 = g["m4"].current(vsg, vdd - vbn, point) * (1 + mismatch["m4"])
            vbn = g["mb"].gate_voltage(i4, vbn, point)
            vtail = 0.2 if vtail is None else vtail
            itail = g["mt"].current(vbn, vtail, point) * (1 + mismatch["tail"])

            # amplifier: diode load, mirrored output at vg, pair currents and their gate voltages
            vg = vdd - vsg
            ib = itail / 2 if state is None else state["ib"]
            for _ in range(ITERATIONS):
                vsgd = g["mla"].gate_voltage(ib, state["vsgd"] if state else vsg, point)
                vsgd = g["mla"].gate_voltage(ib, vsgd, point)
                ia = g["mlb"].current(vsgd, vsg, point) / g["mla"].current(vsgd, vsgd, point) * ib
                ia *= 1 + mismatch["load"]
                moved = itail - ia - ib
                ib += moved / 2
                if abs(moved) <= AMPS:
                    break
            else:
                raise PredictError(f"the amplifier load did not settle in {ITERATIONS} steps ({point})")
            vd = vdd - vsgd
            vgs_a = g["mia"].gate_voltage(ia, vg - vtail, point) + mismatch["pair"]
            vgs_b = g["mib"].gate_voltage(ib, vd - vtail, point)
            vtail = va - vgs_a
            if not vtail > 0:
                raise PredictError(f"the tail has no headroom, its drain at {vtail:.3f} V ({point})")
            offset = vgs_a - vgs_b

            new = {"iq1": iq1, "iq2": iq2, "va": va, "vb": vb, "i1": i1, "i2": i2, "i3": i3, "i4": i4,
                   "vtop": vtop, "vsg": vsg, "vbn": vbn, "vtail": vtail, "itail": itail, "ia": ia, "ib": ib,
                   "vsgd": vsgd, "offset": offset}
            if state is not None and all(abs(new[key] - state[key]) <= (AMPS if key[0] == "i" else VOLTS)
                                         for key in new):
                state = new
                break
            state = new
        else:
            raise PredictError(f"the core did not settle in {ITERATIONS} steps ({point})")

        state.update(r)
        state["vref"] = state["i3"] * r["r4b"]
        state["vg"] = vdd - state["vsg"]
        state["ve2"] = state["vb"] - state["iq2"] * r["r3"]
        state.update(self.startup(state, point))
        state["idd"] = state["i1"] + state["i2"] + state["i3"] + state["i4"] + state["itail"] + state["istartup"]
        return state

    def startup(self, state, point):
        """Comparator tail current. Half of it, less the small pull-up current, flows in the three units on ve2,
        which sit in saturation and so set the tail's drain voltage."""
        g = self.groups
        ve2 = state["ve2"]
        vsc = 0.2
        for _ in range(ITERATIONS):
            current = g["mst"].current(state["vbn"], vsc, point)
            moved = ve2 - g["mse"].gate_voltage(current / 2, point.vdd / 2, point) - vsc
            vsc += moved
            if abs(moved) <= VOLTS:
                break
        else:
            raise PredictError(f"the start-up comparator did not settle in {ITERATIONS} steps ({point})")
        if not vsc > 0:
            raise PredictError(f"the start-up tail has no headroom ({point})")
        return {"istartup": g["mst"].current(state["vbn"], vsc, point), "vsc": vsc}

    def headroom(self, state, point):
        """Drain-source voltage less 2/(gm/ID) of the tail, the input pair on the output side, and the mirrors."""
        g = self.groups
        tail = state["vtail"] - 2 / g["mt"].gm_id(state["vbn"], state["vtail"], point)
        vgs_a = state["va"] - state["vtail"]
        output = state["vg"] - state["vtail"] - 2 / g["mia"].gm_id(vgs_a, state["vg"] - state["vtail"], point)
        mirror = min(point.vdd - state[node] - 2 / g[name].gm_id(state["vsg"], point.vdd - state[node], point)
                     for name, node in (("m1", "va"), ("m2", "vb"), ("m3", "vtop")))
        return {"tail": tail, "output": output, "mirror": mirror, "tail_vds": state["vtail"]}
