import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import wrdata

AMPLIFIER_DEVICES = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}
GROUNDS = {"0", "gnd", "vss"}

# the two ac runs must linearise one point, to this many volts on every probed net
SAME_POINT = 10e-6

NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                           r"no such vector|unable to open|could not find a valid modelname")


class BenchError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports, options, lines):
        self.name = name
        self.ports = ports
        self.options = options
        self.lines = lines

    def text(self):
        header = " ".join([".subckt", self.name, *self.ports, *self.options])
        return "\n".join([header, *self.lines, f".ends {self.name}"])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"(\s\$\s|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_options(words):
    """Nodes and the model name come before the first parameter."""
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:index], words[index:]
    return words, []


def parse(text):
    subcircuits, outside, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports, options = split_options(words[2:])
            current = Subcircuit(words[1], ports, options, [])
        elif keyword == ".ends" and current is not None:
            subcircuits[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
        elif keyword != ".end":
            outside.append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    return subcircuits, outside


def device_terminals(words):
    """(terminal words, model index) of a MOSFET or subcircuit instance, or None."""
    first = words[0][0].lower()
    if first == "m" and len(words) >= 6:
        return words, 5
    if first == "x":
        nodes, _ = split_options(words)
        if len(nodes) >= 2:
            return nodes, len(nodes) - 1
    return None


class Splitter:
    """Moves the amplifier's output devices from a net onto a new net, through the hierarchy."""

    def __init__(self, subcircuits):
        self.subcircuits = subcircuits
        self.clones = {}

    def new_net(self, subcircuit, wanted):
        used = {word.lower() for line in subcircuit.lines for word in line.split()} | {port.lower() for port in subcircuit.ports}
        name, count = wanted, 1
        while name.lower() in used:
            name, count = f"{wanted}{count}", count + 1
        return name

    def split(self, subcircuit, nets):
        """(copy with the devices on nets moved to a new net, the new net, the moved devices); no copy if none moved."""
        nets = {net.lower() for net in nets}
        new = self.new_net(subcircuit, f"{sorted(nets)[0]}_amp")
        lines, moved = [], []
        for line in subcircuit.lines:
            words = line.split()
            found = device_terminals(words)
            if found is None:
                lines.append(line)
                continue
            model_index = found[1]
            model = words[model_index].lower()
            if model in AMPLIFIER_DEVICES and model_index == 5:
                terminals = [terminal for terminal in (1, 3) if words[terminal].lower() in nets]
                for terminal in terminals:
                    words[terminal] = new
                if terminals:
                    moved.append(words[0])
            elif model in self.subcircuits:
                for index in range(1, model_index):
                    if words[index].lower() not in nets:
                        continue
                    child = self.subcircuits[model]
                    if len(child.ports) != model_index - 1:
                        raise BenchError(f"{words[0]} gives {model} {model_index - 1} nodes for {len(child.ports)} ports")
                    copy, inner = self.clone(child, child.ports[index - 1])
                    if copy is not None:
                        words.insert(model_index, new)
                        model_index += 1
                        words[model_index] = copy.name
                        model = copy.name.lower()
                        moved += [f"{words[0]}.{name}" for name in inner]
            lines.append(" ".join(words))
        if not moved:
            return None, None, []
        return Subcircuit(subcircuit.name, subcircuit.ports, subcircuit.options, lines), new, moved

    def clone(self, child, port):
        key = (child.name.lower(), port.lower())
        if key not in self.clones:
            copy, new, moved = self.split(child, {port})
            if copy is not None:
                copy.name = f"{child.name}_{port}_split"
                copy.ports = [*child.ports, new]
                self.subcircuits[copy.name.lower()] = copy
            self.clones[key] = copy, moved
        return self.clones[key]


def split_netlist(text, cell, net):
    """The netlist with a copy of the cell named CELL_loop, whose last two ports are the amplifier side and the load side of net."""
    subcircuits, outside = parse(text)
    if cell.lower() not in subcircuits:
        raise BenchError(f"the netlist defines no subcircuit {cell}")
    top = subcircuits[cell.lower()]

    # an rc extraction cuts the net into pieces named NET__N, and devices on every piece move
    pieces = {net} | {word for line in top.lines for word in line.split() if re.fullmatch(rf"{re.escape(net)}__\w+", word, re.I)}
    copy, new, moved = Splitter(subcircuits).split(top, pieces)
    if copy is None:
        raise BenchError(f"no amplifier output device (lvt MOSFET with drain or source on {net}) was found in {cell}")
    copy.name = f"{cell}_loop"
    copy.ports = [*top.ports, new, net]
    subcircuits[copy.name.lower()] = copy
    body = "\n".join([*outside, *(each.text() for each in subcircuits.values())])
    return body + "\n", top.ports, moved


def deck(header, netlist, cell, ports, supply, ground, output):
    nodes = ["0" if port.lower() in GROUNDS or port.lower() == ground.lower() else port for port in ports]
    if output not in ports:
        raise BenchError(f"{cell} has no port {output}")
    probes = f"v({output}) v(probe_load) v(probe_amp) v({supply})"

    # Each ac starts from a reset circuit, because an ac that follows another
    # analysis can re-solve onto a false point. keepopinfo saves the point that
    # each ac linearised, and that point is the one checked.
    return f"""* loop gain of {cell} by Tian's method
.include "{header}"
.include "{netlist}"
vsupply {supply} 0 {{vdd}}
xdut {' '.join(nodes)} probe_amp probe_load {cell}_loop
vprobe probe_load probe_amp dc 0 ac 0
iprobe 0 probe_amp dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
option keepopinfo
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1m 10g
wrdata voltage_run.txt v(probe_load) v(probe_amp) i(vprobe)
setplot op1
wrdata voltage_point.txt {probes}
reset
option keepopinfo
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1m 10g
wrdata current_run.txt v(probe_load) v(probe_amp) i(vprobe)
setplot op2
wrdata current_point.txt {probes}
.endc
.end
"""


def read_table(path, columns):
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise BenchError(f"{path.name} has a row of {len(words)} columns, not {columns}")
        rows.append([float(word) for word in words])
    if not rows:
        raise BenchError(f"{path.name} is empty")
    return rows


def loop_gain(voltage_rows, current_rows):
    """[(frequency, T)]. T is positive at DC for negative feedback."""
    points = []
    for voltage, current in zip(voltage_rows, current_rows, strict=True):
        if abs(voltage[0] - current[0]) > 1e-9 * voltage[0]:
            raise BenchError("the two AC runs have different frequencies")
        load, amplifier = complex(voltage[1], voltage[2]), complex(voltage[3], voltage[4])
        probe = complex(current[5], current[6])

        # Tv = -amp/load and Ti = -(1 + probe)/probe combined as (Tv Ti - 1)/(Tv + Ti + 2), multiplied through
        denominator = probe * (load - amplifier) - load
        if denominator == 0:
            raise BenchError(f"the loop gain is undefined at {voltage[0]:g} Hz")
        points.append((voltage[0], (amplifier * (1 + probe) - load * probe) / denominator))
    return points


def margins(points):
    """(phase margin in degrees, unity-gain frequency, DC loop gain in dB) at the worst crossing of |T| = 1."""
    dc = points[0][1]
    if dc.real <= 0:
        raise BenchError(f"the loop gain at {points[0][0]:g} Hz is {dc:.4g}, so the feedback is not negative there")

    phases, previous = [], 0.0
    for _, gain in points:
        phase = math.degrees(cmath.phase(gain))
        phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase

    crossings = []
    for index in range(len(points) - 1):
        (f1, t1), (f2, t2) = points[index], points[index + 1]
        if (abs(t1) >= 1) != (abs(t2) >= 1):
            m1, m2 = math.log10(max(abs(t1), 1e-300)), math.log10(max(abs(t2), 1e-300))
            share = m1 / (m1 - m2)
            frequency = 10 ** (math.log10(f1) + share * (math.log10(f2) - math.log10(f1)))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            crossings.append((180 + phase, frequency))
    if not crossings:
        raise BenchError(f"|T| never crosses 1 between {points[0][0]:g} and {points[-1][0]:g} Hz (DC loop gain {abs(dc):.4g})")
    if abs(points[-1][1]) >= 1:
        raise BenchError(f"|T| is still {abs(points[-1][1]):.3g} at {points[-1][0]:g} Hz, the end of the sweep")
    margin, frequency = min(crossings)
    return margin, frequency, 20 * math.log10(abs(dc))


def check_bias(bias, supply):
    # a loop opened around a point outside the rails measures a numerical artefact
    if not -0.1 <= bias <= supply + 0.1:
        raise BenchError(f"the amplifier output sits at {bias:g} V with a supply of {supply:g} V")


def check_points(voltage_point, current_point, design):
    """The bias of the amplifier output, after checking the points that the two ac runs linearised."""
    names = ("vref", "amplifier output", "amplifier side", "supply")
    for run_name, point in (("voltage", voltage_point), ("current", current_point)):
        vref, load, _, supply = point
        check_bias(load, supply)
        refused = wrdata.off_design([vref], design)
        if refused:
            raise BenchError(f"at the point of the {run_name} run, {refused.removesuffix(' (row 1)')}")
    for name, first, second in zip(names, voltage_point, current_point):
        if abs(first - second) > SAME_POINT:
            raise BenchError(f"the two ac runs linearised different points: {name} at {first:.6g} and {second:.6g} V")
    return voltage_point[1]


def operating_point(path, output, supply):
    """(vref, amplifier output, amplifier side, supply) from a wrdata file of an op plot."""
    rows = read_table(path, 5)
    names = path.read_text().split("\n", 1)[0].split()[1:]
    if names != [f"v({output})", "v(probe_load)", "v(probe_amp)", f"v({supply})"]:
        raise BenchError(f"{path.name} holds {' '.join(names)}")
    if len(rows) != 1:
        raise BenchError(f"{path.name} holds {len(rows)} points, not one")
    return rows[0][1:]


def run(netlist_path, header_path, folder, cell, net, supply, ground, output, design):
    folder.mkdir(parents=True, exist_ok=True)
    netlist, ports, moved = split_netlist(Path(netlist_path).read_text(), cell, net)
    (folder / "loop_cells.spice").write_text(netlist)
    (folder / "loop.spice").write_text(deck(Path(header_path).resolve(), "loop_cells.spice", cell, ports, supply, ground,
                                            output))
    for name in ("voltage_point.txt", "current_point.txt", "voltage_run.txt", "current_run.txt"):
        (folder / name).unlink(missing_ok=True)

    with open(folder / "loop.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "loop.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = (folder / "loop.log").read_text(errors="replace")
    if done.returncode != 0 or (bad := NGSPICE_ERROR.search(text)):
        cause = bad.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed ({cause}); see {folder / 'loop.log'}")

    bias = check_points(operating_point(folder / "voltage_point.txt", output, supply),
                        operating_point(folder / "current_point.txt", output, supply), design)
    points = loop_gain(read_table(folder / "voltage_run.txt", 7), read_table(folder / "current_run.txt", 7))
    margin, frequency, dc_db = margins(points)
    return moved, bias, margin, frequency, dc_db


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cell", default="bandgap")
    parser.add_argument("--net", default="vg")
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--output", default="vref")
    parser.add_argument("--design", default=os.environ.get("KAYGAP_SIZING", "build/sizing/bandgap.json"))
    options = parser.parse_args(arguments)
    if not (options.netlist and options.header and options.dir):
        print("loop bench: netlist, header and run folder must be given (or SIGNOFF_NETLIST, _HEADER, _DIR)", file=sys.stderr)
        return 2

    try:
        design = wrdata.read_design(options.design)
        moved, bias, margin, frequency, dc_db = run(options.netlist, options.header, Path(options.dir), options.cell,
                                                    options.net, options.supply, options.ground, options.output, design)
    except (BenchError, OSError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"loop gain by Tian's method: 0 V probe and AC current injection between {options.net}_amp and {options.net}, two AC runs")
    print(f"amplifier side of {options.net}: {' '.join(moved)}")
    print(f"pm_deg = {margin:.3f}")
    print(f"ugf_khz = {frequency / 1e3:.4g}")
    print(f"dc_gain_db = {dc_db:.3f}")
    print(f"vg_bias = {bias:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
