import math

import numpy as np

from kaygap.core import BOLTZMANN, KELVIN, STRINGS, Group, PredictError
from kaygap.lookup import interpolate
from kaygap.store import TableError

NOISE_FREQUENCY = 1e4
PSRR_FREQUENCY = 1e3

# the loop bench sweeps 40 points a decade from 1 mHz to 10 GHz
LOOP_FREQUENCIES = np.logspace(-3, 10, 13 * 40 + 1)

# state keys of the operating point that give the voltage of each named net of the sizing
NET_STATE = {"node_a": "va", "node_b": "vb", "q2_emitter": "ve2", "r4_top": "vtop", "output": "vref",
             "amplifier_output": "vg", "tail": "vtail", "bias": "vbn"}

# gds is taken across this step either side of the drain voltage
GDS_STEP = 1e-4

# a noise density below this is taken as no noise in its logarithm
NOISE_FLOOR = 1e-60

# the pull-up stack of the start-up, whose inner nets the netlist names ms1, ms2 and so on, and the
# comparator's groups
STACK = "ms"
COMPARATOR = (STACK, "msa", "mse", "msd", "mso", "mst")

# bisection steps of the start-up's operating point
STEPS = 20

# the comparator's common source is sought this far either side of the core's estimate
WINDOW = 0.15

# no group carries a rising current along vgs at a vds of exactly zero
LEAST_VDS = 1e-4


class Network:
    """Conductances, capacitances, controlled currents and noise currents between named nodes.

    The supply is a driven node and the ground is the reference. An element from a to b carries
    the current sum(g * (v(plus) - v(minus))) out of a and into b.
    """

    def __init__(self, nodes, supply, ground):
        self.supply, self.ground = supply, ground
        self.nodes = [node for node in dict.fromkeys(nodes) if node not in (supply, ground)]
        self.index = {node: number for number, node in enumerate(self.nodes)}
        self.elements = []
        self.sources = []
        self.noise = []

    def column(self, node):
        if node == self.ground:
            return None
        if node == self.supply:
            return "supply"
        if node not in self.index:
            raise PredictError(f"the small-signal model has no node {node}")
        return self.index[node]

    def current(self, a, b, terms, reactive=False):
        """Current from a to b of terms [(g, plus, minus)], jwg instead of g when reactive."""
        for value, plus, minus in terms:
            if not math.isfinite(value):
                raise PredictError(f"an element between {a} and {b} has the value {value!r}")
            self.elements.append((a, b, value, plus, minus, reactive))

    def conductance(self, a, b, value):
        self.current(a, b, [(value, a, b)])

    def capacitance(self, a, b, value):
        self.current(a, b, [(value, a, b)], reactive=True)

    def noise_current(self, name, a, b, density):
        if not (math.isfinite(density) and density >= 0):
            raise PredictError(f"the noise source {name} has the density {density!r}")
        self.noise.append((name, a, b, density))

    def voltage_source(self, plus, minus):
        """A source held at the value each solve gives; its current flows from plus through it to minus."""
        self.sources.append((plus, minus))

    def matrices(self):
        """(G, C, supply column of G, supply column of C) of the nodes and the voltage sources' currents."""
        size = len(self.nodes) + len(self.sources)
        conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
        supply = np.zeros((2, size))
        for a, b, value, plus, minus, reactive in self.elements:
            target = capacitance if reactive else conductance
            for row, sign in ((self.column(a), 1.0), (self.column(b), -1.0)):
                if row is None or row == "supply":
                    continue
                for node, polarity in ((plus, 1.0), (minus, -1.0)):
                    column = self.column(node)
                    if column is None:
                        continue
                    if column == "supply":
                        supply[1 if reactive else 0, row] += sign * polarity * value
                    else:
                        target[row, column] += sign * polarity * value
        for number, (plus, minus) in enumerate(self.sources):
            branch = len(self.nodes) + number
            for node, sign in ((plus, 1.0), (minus, -1.0)):
                column = self.column(node)
                if column == "supply":
                    raise PredictError("a probe source may not touch the supply")
                if column is not None:
                    conductance[column, branch] += sign
                    conductance[branch, column] += sign
        return conductance, capacitance, supply

    def solve(self, frequencies, supply=0.0, injections=(), held=()):
        """Node voltages and source currents at each frequency, for a supply amplitude, currents injected
        into nodes [(node, amps)] and source values in the order of the sources."""
        conductance, capacitance, supply_columns = self.matrices()
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        omega = 2j * math.pi * frequencies
        matrix = conductance[None] + omega[:, None, None] * capacitance[None]
        right = np.zeros((len(frequencies), conductance.shape[0]), dtype=complex)
        right -= supply * (supply_columns[0][None] + omega[:, None] * supply_columns[1][None])
        for node, amps in injections:
            column = self.column(node)
            if column not in (None, "supply"):
                right[:, column] += amps
        for number, value in enumerate(held):
            right[:, len(self.nodes) + number] += value
        try:
            return np.linalg.solve(matrix, right[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise PredictError("the small-signal model is singular; a node floats") from None

    def voltage(self, solution, node):
        column = self.column(node)
        if column is None:
            return np.zeros(solution.shape[0], dtype=complex)
        if column == "supply":
            raise PredictError("the supply is driven, not solved")
        return solution[:, column]

    def gains(self, frequency, output):
        """v(output) per amp of each noise source, driven from a into b as the source's own current."""
        conductance, capacitance, _ = self.matrices()
        matrix = conductance + 2j * math.pi * frequency * capacitance
        right = np.zeros((conductance.shape[0], len(self.noise)), dtype=complex)
        for number, (_, a, b, _) in enumerate(self.noise):
            for node, amps in ((a, -1.0), (b, 1.0)):
                column = self.column(node)
                if column not in (None, "supply"):
                    right[column, number] += amps
        column = self.column(output)
        if column in (None, "supply"):
            raise PredictError(f"the output {output} is driven, not solved")
        try:
            solution = np.linalg.solve(matrix, right)
        except np.linalg.LinAlgError:
            raise PredictError("the small-signal model is singular; a node floats") from None
        return solution[column]

    def output_noise(self, frequency, output):
        """{source: V^2/Hz at the output} of every noise source."""
        gains = self.gains(frequency, output)
        return {name: float(abs(gain) ** 2 * density) for gain, (name, _, _, density) in zip(gains, self.noise)}


def supply_gain(network, output, frequency):
    solution = network.solve([frequency], supply=1.0)
    return complex(network.voltage(solution, output)[0])


def rejection(gain):
    if not abs(gain) > 0:
        raise PredictError("no supply signal reaches the output")
    return -20 * math.log10(abs(gain))


def tian(points):
    """Loop gain from the two runs of Tian's method, as the loop bench forms it: each point gives (load,
    amplifier) of the voltage run and the probe current of the current run."""
    gains = []
    for load, amplifier, probe in points:
        denominator = probe * (load - amplifier) - load
        if denominator == 0:
            raise PredictError("the loop gain is undefined where the two runs cancel")
        gains.append((amplifier * (1 + probe) - load * probe) / denominator)
    return np.array(gains)


def margins(frequencies, gains):
    """(phase margin in degrees, unity-gain frequency, DC loop gain in dB) at the worst crossing of |T| = 1."""
    gains = np.asarray(gains, dtype=complex)
    if gains[0].real <= 0:
        raise PredictError(f"the loop gain at {frequencies[0]:g} Hz is {gains[0]:.4g}, so the feedback is not "
                           f"negative there")
    phases = np.degrees(np.unwrap(np.angle(gains)))
    phases -= 360 * round(phases[0] / 360)
    magnitudes = np.log10(np.maximum(np.abs(gains), 1e-300))
    crossings = []
    for index in range(len(gains) - 1):
        if (magnitudes[index] >= 0) != (magnitudes[index + 1] >= 0):
            share = magnitudes[index] / (magnitudes[index] - magnitudes[index + 1])
            low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            crossings.append((180 + phase, 10 ** (low + share * (high - low))))
    if not crossings:
        raise PredictError(f"|T| never crosses 1 between {frequencies[0]:g} and {frequencies[-1]:g} Hz "
                           f"(DC loop gain {abs(gains[0]):.4g})")
    if magnitudes[-1] >= 0:
        raise PredictError(f"|T| is still {abs(gains[-1]):.3g} at {frequencies[-1]:g} Hz")
    margin, frequency = min(crossings)
    return float(margin), float(frequency), float(20 * magnitudes[0])


def loop_gain(network, amplifier, load, frequencies=LOOP_FREQUENCIES):
    """Loop gain broken between the amplifier side and the load side of a net, by Tian's method with a 0 V
    probe from load to amplifier and a current injected into the amplifier side."""
    if (load, amplifier) not in network.sources:
        raise PredictError(f"the network has no probe from {load} to {amplifier}")
    branch = len(network.nodes) + network.sources.index((load, amplifier))
    held = [0.0] * len(network.sources)
    held[network.sources.index((load, amplifier))] = 1.0
    voltage = network.solve(frequencies, held=held)
    current = network.solve(frequencies, injections=[(amplifier, 1.0)])

    probe = current[:, branch]
    return tian(zip(network.voltage(voltage, load), network.voltage(voltage, amplifier), probe))


def bisect(function, low, high, steps=STEPS):
    """The root of a rising function between low and high."""
    if function(low) > 0 or function(high) < 0:
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def unit_group(core, name, entry):
    """The group of a sizing entry, one unit a group for a series stack."""
    if name in core.groups and not entry.get("series"):
        return core.groups[name]
    try:
        return Group(name, dict(entry, count=1) if entry.get("series") else entry, core.tables)
    except TableError as error:
        raise PredictError(f"{name}: {error}") from None


def stack_nodes(group, count, top, gate, bottom, point):
    """(current, inner node voltages) of a series stack of p units from top down to bottom, gates at gate."""

    def walk(current):
        nodes, source = [], top
        for _ in range(count):
            high = min(source, group.table.axes["vds"][-1])
            if group.current(source - gate, high, point) < current:
                return None
            drop = bisect(lambda vsd: group.current(source - gate, vsd, point) - current, LEAST_VDS, high)
            source -= LEAST_VDS if drop is None else drop
            nodes.append(source)
        return nodes

    def reaches(logarithm):
        nodes = walk(math.exp(logarithm))
        return 1.0 if nodes is None else bottom - nodes[-1]

    most = group.current(top - gate, top - bottom, point)
    logarithm = bisect(reaches, math.log(most) - 40, math.log(most))
    if logarithm is None:
        raise PredictError(f"the {group.name} stack finds no current that reaches {bottom:.3f} V ({point})")
    current = math.exp(logarithm)
    return current, walk(current)[:-1]


def startup_point(core, state, point):
    """The comparator and pull-up stack of the start-up at rest: vsc, vsd, su and the stack's inner nodes.

    The core's own solve gives the comparator only its tail; here msa carries what mso and the stack
    feed into su, which sits low, so mk is off.
    """
    design = core.design["mos"]
    missing = [name for name in COMPARATOR if name not in design]
    if missing:
        raise PredictError(f"the sizing has no start-up group {', '.join(missing)}")
    groups = {name: unit_group(core, name, design[name]) for name in COMPARATOR}
    vdd, vbn, va, ve2 = point.vdd, state["vbn"], state["va"], state["ve2"]
    count = int(design[STACK]["count"])

    def bias_of_vsc(vsc, pulled):
        vsd = vdd / 2
        for _ in range(6):
            emitter = groups["mse"].current(ve2 - vsc, max(vsd - vsc, LEAST_VDS), point)
            vsd = vdd - groups["msd"].gate_voltage(emitter, vdd - vsd, point)

        def into_su(su):
            return (groups["msa"].current(va - vsc, su - vsc, point)
                    - groups["mso"].current(vdd - vsd, vdd - su, point) - pulled)
        su = bisect(into_su, vsc + LEAST_VDS, vdd - LEAST_VDS)
        if su is None:
            return None
        return {"vsc": vsc, "vsd": vsd, "su": su, "emitter": emitter,
                "tail": groups["mst"].current(vbn, vsc, point), "side": groups["msa"].current(va - vsc, su - vsc, point)}

    # the search stays within a window around the core's estimate, outside which the tables run out
    near = state["vsc"]
    low, high = max(near - WINDOW, LEAST_VDS), min(near + WINDOW, ve2 - LEAST_VDS)

    def balance(vsc, pulled):
        try:
            found = bias_of_vsc(vsc, pulled)
        except PredictError:
            found = None
        if found is None:
            return 1.0 if vsc > near else -1.0
        return found["tail"] - found["side"] - found["emitter"]

    # the stack's lowest unit is saturated, so its current barely moves with su and one pass settles it
    pulled, _ = stack_nodes(groups[STACK], count, vdd, vbn, near + 0.03, point)
    vsc = bisect(lambda vsc: balance(vsc, pulled), low, high)
    if vsc is None:
        raise PredictError(f"the start-up comparator has no resting point ({point})")
    found = bias_of_vsc(vsc, pulled)
    found["stack"], found["inner"] = stack_nodes(groups[STACK], count, vdd, vbn, found["su"], point)
    return found


class Model:
    """The small-signal model of the block at one operating point of the core."""

    def __init__(self, core, state, point, split=False):
        self.core, self.state, self.point = core, state, point
        design = core.design
        self.nets = design.get("nets", {})
        missing = sorted((set(NET_STATE) | {"supply", "ground", "amplifier_diode"}) - set(self.nets))
        if missing:
            raise PredictError(f"the sizing names no net for {', '.join(missing)}")
        self.supply, self.ground = self.nets["supply"], self.nets["ground"]
        self.output = self.nets["output"]
        self.voltages = {self.supply: point.vdd, self.ground: 0.0}
        for name, key in NET_STATE.items():
            self.voltages[self.nets[name]] = state[key]
        self.voltages[self.nets["amplifier_diode"]] = point.vdd - state["vsgd"]
        self.startup = startup_point(core, state, point)
        mos = design["mos"]
        for key, name, role in (("vsc", "msa", "source"), ("su", "msa", "drain"), ("vsd", "mse", "drain")):
            self.voltages[mos[name][role]] = self.startup[key]
        for index, voltage in enumerate(self.startup["inner"], start=1):
            self.voltages[f"{STACK}{index}"] = voltage

        # the loop bench moves the amplifier's output devices onto a net of their own
        self.amplifier = self.nets["amplifier_output"]
        self.probe = f"{self.amplifier}_amp" if split else None
        nodes = list(self.voltages) + ([self.probe] if split else [])
        self.network = Network(nodes, self.supply, self.ground)
        if split:
            self.network.voltage_source(self.amplifier, self.probe)

        self.values = {}
        self.kt = BOLTZMANN * (point.temp + KELVIN)
        for name, entry in design["mos"].items():
            if entry.get("series"):
                inner = [f"{name}{index}" for index in range(1, int(entry["count"]))]
                nets = [entry["source"]] + inner + [entry["drain"]]
                for index in range(int(entry["count"])):
                    # the stack's lower units sit up to 0.17 V above their body; the tables hold VSB 0 alone
                    unit = dict(entry, source=nets[index], drain=nets[index + 1], body=nets[index])
                    self.transistor(f"{name}_{index + 1}", unit, unit_group(core, name, entry))
            else:
                self.transistor(name, entry, unit_group(core, name, entry))
        self.pnp("q1", self.nets["node_a"], 1, state["iq1"])
        self.pnp("q2", self.nets["q2_emitter"], core.ratio, state["iq2"])
        for name in STRINGS:
            self.resistor(name)

    def terminal(self, name, entry, role):
        net = entry[role]
        if net not in self.voltages:
            raise PredictError(f"mos.{name}.{role} is on {net}, which the operating point does not solve")
        if self.probe and role == "drain" and net == self.amplifier and entry.get("section") == "amplifier":
            return self.probe
        return net

    def transistor(self, name, entry, group):
        point, table = self.point, group.table
        drain, gate, source, body = (self.terminal(name, entry, role) for role in ("drain", "gate", "source", "body"))
        sign = 1.0 if table.polarity == "n" else -1.0
        voltage = {net: self.voltages[net] for net in (entry["drain"], entry["gate"], entry["source"], entry["body"])}
        vgs = sign * (voltage[entry["gate"]] - voltage[entry["source"]])
        vds = sign * (voltage[entry["drain"]] - voltage[entry["source"]])
        if vds < 0:
            raise PredictError(f"{name} sits with its drain below its source ({vds:.3f} V, {point})")
        if body != source:
            raise PredictError(f"{name} has its body on {body}, apart from its source on {source}, which the unit "
                               f"tables do not hold")

        def looked(quantity):
            try:
                return table.lookup(quantity, group.length, vds, temp=point.temp, corner=point.process, vgs=vgs)
            except TableError as error:
                raise PredictError(f"{name}: {error} ({point})") from None

        # with the body at the source, the intrinsic charges follow vgs and vds alone and gmb carries no signal
        capacitances = {quantity: looked(quantity) * group.scale
                        for quantity in ("cgg", "cgd", "cdg", "cdd", "cgso", "cgdo", "capbd", "capbs")}
        values = dict(capacitances, vgs=vgs, vds=vds, gmb=looked("gmb") * group.scale)
        self.network.current(gate, source, [(capacitances["cgg"], gate, source), (-capacitances["cgd"], drain, source)],
                             reactive=True)
        self.network.capacitance(gate, source, capacitances["cgso"])
        self.network.capacitance(gate, drain, capacitances["cgdo"])
        self.network.capacitance(drain, body, capacitances["capbd"])
        if drain == source:
            self.values[name] = values
            return
        self.network.current(drain, source, [(capacitances["cdd"], drain, source), (-capacitances["cdg"], gate, source)],
                             reactive=True)

        # gds is the slope of the same drain spline that the operating point reads
        current = group.current(vgs, vds, point)
        low, high = max(vds - GDS_STEP, 0.0), vds + GDS_STEP
        gds = (group.current(vgs, high, point) - group.current(vgs, low, point)) / (high - low)
        # gm/ID is undefined between the zero-current row of vds 0 and the first step of the grid, where the
        # triode units of the pull-up stack sit, so gm is read there itself
        first_step = table.axes["vds"][1]
        gm = looked("gm_id") * current if vds >= first_step else looked("gm") * group.scale
        self.network.current(drain, source, [(gm, gate, source), (gds, drain, source)])
        for kind in ("thermal", "flicker"):
            density = self.mos_noise(name, group, f"{kind}_10k", vgs, vds)
            self.network.noise_current(f"{name} {kind}", drain, source, density)
            values[kind] = density
        values.update(id=current, gm=gm, gds=gds)
        self.values[name] = values

    def mos_noise(self, name, group, quantity, vgs, vds):
        """Drain noise current density of the group in A^2/Hz, interpolated in its logarithm, which follows
        the exponential of weak inversion between the 50 mV steps of the noise grid."""
        table, point = group.table, self.point
        if point.process not in table.corners:
            raise PredictError(f"{name}: {table.path} has no corner {point.process!r}")
        if quantity not in table.arrays:
            raise PredictError(f"{name}: {table.path} holds no {quantity}")
        values = table.arrays[quantity][table.corners.index(point.process)]

        # the noise grid starts at a vds of 0.1 V; the triode units of the pull-up stack are read there
        vds = max(vds, table.noise_axes["noise_vds"][0])
        try:
            logarithm = interpolate(table.noise_axes, np.log(np.maximum(values, NOISE_FLOOR)),
                                    {"temp": point.temp, "length": group.length, "vsb": 0.0, "noise_vds": vds,
                                     "noise_vgs": vgs}, log=("length",))
        except TableError as error:
            raise PredictError(f"{name}: {error} ({point})") from None
        return float(np.exp(logarithm)) * group.scale

    def pnp(self, name, emitter, units, current):
        """The emitter as its small-signal resistance re to ground with the emitter noise of the table as a
        current of v/re, the Norton form of the voltage that an ideal current source sees."""
        point, table = self.point, self.core.tables.pnp

        def looked(quantity, amps):
            try:
                return table.lookup(quantity, amps, point.temp, point.process, units, point.sheet)
            except TableError as error:
                raise PredictError(f"{name}: {error} ({point})") from None

        step = 1e-3
        re = (looked("veb", current * (1 + step)) - looked("veb", current * (1 - step))) / (2 * step * current)
        if not re > 0:
            raise PredictError(f"{name} has an emitter resistance of {re:.4g} ohm ({point})")
        total, flicker = looked("noise_10k", current), looked("flicker_10k", current)
        if flicker > total:
            raise PredictError(f"{name}: the flicker noise of the table exceeds its total ({point})")
        self.network.conductance(emitter, self.ground, 1 / re)
        self.network.noise_current(f"{name} shot", emitter, self.ground, (total ** 2 - flicker ** 2) / re ** 2)
        self.network.noise_current(f"{name} flicker", emitter, self.ground, flicker ** 2 / re ** 2)
        self.values[name] = {"re": re, "noise": total, "flicker": flicker, "current": current}

    def resistor(self, name):
        """A string as its resistance, with the thermal noise of its heads and of its body.

        The noise bench restores the noise of the flat body in the simulated view with a 4kT/R current across
        the whole string, R being the sum of the bodies; in the card view the body is a plain resistor in
        series with its heads.
        """
        core, point = self.core, self.point
        entry = core.strings[name]
        total = self.state[name]
        heads = 2 * len(core.segments(name)) * core.tables.resistor.head(core.res_width, point.temp, point.sheet)
        body = total - heads
        if not (0 < heads < total):
            raise PredictError(f"{name}: heads of {heads:.4g} ohm in a string of {total:.4g} ohm ({point})")
        start, end = entry.get("from"), entry.get("to")
        if start not in self.voltages or end not in self.voltages:
            raise PredictError(f"resistor.strings.{name} runs from {start} to {end}, not between nets of the model")
        self.network.conductance(start, end, 1 / total)
        self.network.noise_current(f"{name} heads", start, end, 4 * self.kt * heads / total ** 2)
        density = 4 * self.kt / body if point.view == "simulated" else 4 * self.kt * body / total ** 2
        self.network.noise_current(f"{name} body", start, end, density)
        self.values[name] = {"resistance": total, "heads": heads, "body": body}

    # figures

    def noise(self, output=None, frequency=NOISE_FREQUENCY):
        """(total in nV/rtHz, {source: nV/rtHz}) at the output."""
        parts = self.network.output_noise(frequency, output or self.output)
        total = math.sqrt(sum(parts.values())) * 1e9
        return total, {source: math.sqrt(value) * 1e9 for source, value in parts.items()}

    def supply_gain(self, frequency=PSRR_FREQUENCY):
        """v(output) per volt of supply, complex."""
        return supply_gain(self.network, self.output, frequency)

    def psrr(self, frequency=PSRR_FREQUENCY):
        """Rejection from the supply to the output in dB."""
        return rejection(self.supply_gain(frequency))

    def transimpedance(self, node, output=None, frequency=1.0):
        """v(output) per amp injected into node, complex."""
        solution = self.network.solve([frequency], injections=[(node, 1.0)])
        return complex(self.network.voltage(solution, output or self.output)[0])

    def node_impedance(self, node, frequency=1.0):
        """Impedance into a node with the loop open, the mirror gates held at vg's bias."""
        self.network.voltage_source(self.amplifier, self.ground)
        try:
            return self.transimpedance(node, node, frequency)
        finally:
            self.network.sources.pop()

    def loop(self, frequencies=LOOP_FREQUENCIES):
        """(phase margin, unity-gain frequency, DC gain in dB) broken at the amplifier output."""
        if not self.probe:
            raise PredictError("the model was built without the loop probe")
        return margins(frequencies, loop_gain(self.network, self.probe, self.amplifier, frequencies))
