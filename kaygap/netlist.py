import json
import math
import re
from pathlib import Path

PORTS = ("vdd", "vss", "vref")
TERMINALS = ("drain", "gate", "source", "body")
PREFIX = "sky130_fd_pr__"
IDENTIFIER = re.compile(r"[a-z][a-z0-9_]*")
DEVICE = re.compile(re.escape(PREFIX) + r"\w+")
NET = re.compile(r"[^\s=]+")


class NetlistError(Exception):
    pass


class Sizing:
    """Checked access to the keys of one sizing file, each refusal naming the file and the key."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise NetlistError(f"no sizing file at {self.path}")
        try:
            source = self.path.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {self.path}: {error.strerror}") from None
        try:
            self.data = json.loads(source, object_pairs_hook=self.unique)
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise NetlistError(f"{self.path} is not JSON: {error}") from None
        if not isinstance(self.data, dict):
            raise NetlistError(f"{self.path} does not hold a JSON object")

    def unique(self, pairs):
        # json keeps the last of two equal keys, which would drop a group without a word
        keys = [key for key, _ in pairs]
        for key in keys:
            if keys.count(key) > 1:
                raise NetlistError(f"{self.path}: key {key} is given twice")
        return dict(pairs)

    def fail(self, key, problem):
        raise NetlistError(f"{self.path}: {key} {problem}")

    def get(self, table, key, name):
        if not isinstance(table, dict):
            self.fail(name.rpartition(".")[0], "is not an object")
        if key not in table:
            raise NetlistError(f"{self.path}: no key {name}")
        return table[key]

    def table(self, table, key, name):
        value = self.get(table, key, name)
        if not isinstance(value, dict) or not value:
            self.fail(name, "is not an object with at least one entry")
        return value

    def count(self, table, name):
        return self.integer(table, "count", name)

    def integer(self, table, key, name, least=1):
        value = self.get(table, key, name)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            wanted = "a positive integer" if least == 1 else f"an integer of {least} or more"
            self.fail(name, f"must be {wanted}, not {value!r}")
        return value

    def flag(self, table, key, name, default=None):
        value = table.get(key, default) if default is not None else self.get(table, key, name)
        if not isinstance(value, bool):
            self.fail(name, f"must be true or false, not {value!r}")
        return value

    def trim(self, entry, name, shared):
        """The trim length of one string: none for false, the shared resistor.trim_length for true (the matched
        R2 pair), or the string's own length in um."""
        value = self.get(entry, "trim", name)
        if value is False:
            return None
        if value is True:
            return shared
        try:
            finite = math.isfinite(value)
        except (TypeError, OverflowError):
            finite = False
        if not isinstance(value, (int, float)) or not finite or value <= 0:
            self.fail(name, f"must be false, true (resistor.trim_length) or a length in um, not {value!r}")
        return value

    def size(self, table, key, name):
        value = self.get(table, key, name)
        try:
            finite = math.isfinite(value)
        except (TypeError, OverflowError):
            finite = False
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not finite or value <= 0:
            self.fail(name, f"must be a positive finite number, not {value!r}")
        return value

    def device(self, table, key, name):
        value = self.get(table, key, name)
        if not isinstance(value, str) or not DEVICE.fullmatch(value):
            self.fail(name, f"must be a device name starting with {PREFIX}, not {value!r}")
        return value

    def net(self, value, name):
        if not isinstance(value, str) or not NET.fullmatch(value):
            self.fail(name, f"must be a net name without whitespace or =, not {value!r}")
        return value

    def identifier(self, value, name, what):
        if not IDENTIFIER.fullmatch(value):
            self.fail(name, f"must be a lower-case identifier for the {what}, not {value!r}")
        return value

    def text(self, table, key, name):
        value = self.get(table, key, name)
        if not isinstance(value, str) or not value.strip() or "\n" in value:
            self.fail(name, f"must be one line of text, not {value!r}")
        return value.strip()


def number(value):
    """A size as the hand schematic writes it (w=4, w=0.5)."""
    value = float(value)
    return str(int(value)) if value.is_integer() else repr(value)


def cell_lines(sizing):
    lines = []
    for key, cell in sizing.table(sizing.data, "cells", "cells").items():
        name = f"cells.{key}"
        sizing.identifier(key, name, "instance")
        model = sizing.get(cell, "cell", f"{name}.cell")
        if not isinstance(model, str):
            sizing.fail(f"{name}.cell", f"must be a cell name, not {model!r}")
        sizing.identifier(model, f"{name}.cell", "cell")
        nets = sizing.get(cell, "nets", f"{name}.nets")
        if not isinstance(nets, list) or not nets:
            sizing.fail(f"{name}.nets", "must be a list of nets in port order")
        nets = [sizing.net(net, f"{name}.nets[{index}]") for index, net in enumerate(nets)]
        lines.append(f"x{key} {' '.join(nets)} {model}")
    return lines


def group_lines(sizing, name, group):
    device = sizing.device(group, "device", f"{name}.device")
    width = number(sizing.size(group, "w", f"{name}.w"))
    length = number(sizing.size(group, "l", f"{name}.l"))
    count = sizing.count(group, f"{name}.count")
    drain, gate, source, body = (sizing.net(sizing.get(group, terminal, f"{name}.{terminal}"), f"{name}.{terminal}")
                                 for terminal in TERMINALS)
    series = sizing.flag(group, "series", f"{name}.series", default=False)
    if series and count < 2:
        sizing.fail(f"{name}.count", f"must be 2 or more for a series stack, not {count}")

    key = name.partition(".")[2]
    lines = []
    for index in range(1, count + 1):
        if series:
            low = source if index == 1 else f"{key}{index - 1}"
            high = drain if index == count else f"{key}{index}"
        else:
            low, high = source, drain
        lines.append(f"x{key}_{index} {high} {gate} {low} {body} {device} w={width} l={length}")
    return lines


RESERVED = ("bandgap", "pnp_array", "res_array", "body_noise")


def groups_of(sizing):
    """The MOS groups of the sizing file by the subcell that draws them, each checked and written as lines,
    in the order of the file."""
    cells = {}
    for key, group in sizing.table(sizing.data, "mos", "mos").items():
        name = f"mos.{key}"
        sizing.identifier(key, name, "group")
        sizing.text(group, "section", f"{name}.section")
        cell = sizing.text(group, "cell", f"{name}.cell")
        sizing.identifier(cell, f"{name}.cell", "cell")
        if cell in RESERVED:
            sizing.fail(f"{name}.cell", f"names {cell}, a cell that the writer draws apart")
        cells.setdefault(cell, []).append((key, group, group_lines(sizing, name, group)))
    return cells


def nets_of(groups):
    """The nets that a subcell's groups reach, a stack's inner nets aside."""
    return {group[terminal] for _, group, _ in groups for terminal in TERMINALS}


def subcell_ports(sizing, cells, array_lines):
    """The ports of each subcell: vdd and vss, then every net that the rest of the block reaches too, in the
    order of the sizing file's nets."""
    order = list(dict.fromkeys([*PORTS, *(value for value in sizing.data.get("nets", {}).values()
                                          if isinstance(value, str))]))
    outside_arrays = {net for line in array_lines for net in line.split()[1:-1]}
    ports = {}
    for cell, groups in cells.items():
        own = nets_of(groups)
        outside = set(PORTS) | outside_arrays
        for other, others in cells.items():
            if other != cell:
                outside |= nets_of(others)
        shared = [net for net in own if net in outside and net not in PORTS[:2]]
        shared.sort(key=lambda net: (order.index(net) if net in order else len(order), net))
        ports[cell] = [*PORTS[:2], *shared]
    return ports


def parts(path):
    """(array lines, subcells with their groups, ports of each subcell) of the sizing file at path."""
    sizing = Sizing(path)
    array_lines = cell_lines(sizing)
    cells = groups_of(sizing)
    named = set(PORTS)
    for line in array_lines:
        named.update(line.split()[1:-1])
    inner = []
    for groups in cells.values():
        for key, group, _ in groups:
            named.update(group[terminal] for terminal in TERMINALS)
            if group.get("series"):
                inner += [(f"{key}{index}", f"mos.{key}") for index in range(1, group["count"])]

    # a stack's inner nets are named after its group, so a net of the same name elsewhere would short to them
    inner_names = [net for net, _ in inner]
    for net, name in inner:
        if net in named or inner_names.count(net) > 1:
            sizing.fail(name, f"has an inner net {net} whose name is taken by another net of the block")

    instances = [line.split()[0] for groups in cells.values() for _, _, lines in groups for line in lines]
    for instance in instances:
        if instances.count(instance) > 1:
            raise NetlistError(f"{path}: instance {instance} is written twice")
    return array_lines, cells, subcell_ports(sizing, cells, array_lines)


def text(path):
    """The bandgap subcircuit written from the sizing file at path: the two arrays and one instance of each
    subcell."""
    array_lines, cells, ports = parts(path)
    lines = [f"* generated by kaygap netlist from {path}, edit the sizing file instead", ".subckt bandgap "
             + " ".join(PORTS), "", "* core", *array_lines, "", "* subcells"]
    lines += [f"x{cell} {' '.join(ports[cell])} {cell}" for cell in cells]
    return "\n".join(lines + ["", ".ends bandgap"]) + "\n"


def subcell_texts(path):
    """Each subcell's subcircuit, one instance a unit, under the section headings of its groups."""
    _, cells, ports = parts(path)
    texts = {}
    for cell, groups in cells.items():
        lines = [f"* generated by kaygap netlist from {path}, edit the sizing file instead",
                 f".subckt {cell} {' '.join(ports[cell])}"]
        section = None
        for _, group, group_lines in groups:
            if group["section"] != section:
                section = group["section"]
                lines += ["", f"* {section}"]
            lines += group_lines
        texts[cell] = "\n".join(lines + ["", f".ends {cell}"]) + "\n"
    return texts


def pnp_text(path):
    """The PNP array: Q1 and the N units of Q2, without the shorted dummies of the outer ring."""
    sizing = Sizing(path)
    pnp = sizing.table(sizing.data, "pnp", "pnp")
    device = sizing.device(pnp, "device", "pnp.device")
    ratio = sizing.integer(pnp, "ratio", "pnp.ratio")
    lines = ["* pnp array of the bandgap core, without the shorted dummies of the outer ring",
             ".subckt pnp_array e1 e2 vss", f"xq1 vss vss e1 {device}"]
    lines += [f"xq2_{index} vss vss e2 {device}" for index in range(1, ratio + 1)]
    return "\n".join(lines + [".ends pnp_array"]) + "\n"


def strings_of(sizing):
    """(device, unit length, dummies each end, strings) of a sizing, each string as (name, from, to, segments)
    with its segments as (label, length) in the order of the chain.

    The layout splits every string into two mirrored halves and puts the trim segments of a pair of
    strings on either side of the middle slot, which an odd string takes, so the first trim of a pair
    follows the left half and the second follows the middle unit as well. The trim segments are paired in
    the order of the strings, so their count must be even.
    """
    resistor = sizing.table(sizing.data, "resistor", "resistor")
    device = sizing.device(resistor, "device", "resistor.device")
    unit = sizing.size(resistor, "unit_length", "resistor.unit_length")
    shared = sizing.size(resistor, "trim_length", "resistor.trim_length")
    dummies = sizing.integer(resistor, "dummies_each_end", "resistor.dummies_each_end", least=0)
    strings = sizing.table(resistor, "strings", "resistor.strings")
    trims = {name: sizing.trim(entry, f"resistor.strings.{name}.trim", shared) for name, entry in strings.items()}
    trimmed = [name for name, length in trims.items() if length is not None]
    if len(trimmed) % 2:
        sizing.fail("resistor.strings", f"must have trim segments in pairs, not on {', '.join(trimmed)}")
    found = []
    for name, entry in strings.items():
        key = f"resistor.strings.{name}"
        sizing.identifier(name, key, "string")
        # a trimmed string shorter than a unit and the least trim is its trim segment alone
        units = sizing.integer(entry, "units", f"{key}.units", least=0 if name in trimmed else 1)
        start = sizing.net(sizing.get(entry, "from", f"{key}.from"), f"{key}.from")
        end = sizing.net(sizing.get(entry, "to", f"{key}.to"), f"{key}.to")
        segments = [(str(index), unit) for index in range(1, units + 1)]
        if name in trimmed:
            place = units // 2 + (units % 2 if trimmed.index(name) % 2 else 0)
            segments.insert(place, ("trim", trims[name]))
        found.append((name, start, end, segments))
    return device, unit, dummies, found


def res_text(path):
    """The resistor strings as chains of unit segments, each trim segment where the layout places it."""
    sizing = Sizing(path)
    device, unit, dummies, strings = strings_of(sizing)
    lines = ["* resistor strings of the bandgap core", ".subckt res_array va vb ve2 vtop vref vss"]
    for name, start, end, segments in strings:
        lines += ["", f"* {name}"]
        for index, (label, length) in enumerate(segments):
            low = start if index == 0 else f"{name}_{index}"
            high = end if index == len(segments) - 1 else f"{name}_{index + 1}"
            lines.append(f"x{name}_{label} {low} {high} vss {device} l={number(length)}")
    lines.append("* dummies")
    lines += [f"xdummy_{index} vss vss vss {device} l={number(unit)}" for index in range(1, 2 * dummies + 1)]
    return "\n".join(lines + [".ends res_array"]) + "\n"


def injector_text(path):
    """The body-noise injectors of the noise bench, one across each resistor string of the sizing at path.

    benches/noise.sp includes them with its block as xdut, so an inner net is reached as xdut.NET and a port as
    the bench's own net. Each injector's body is the sum of its string's segments, as res_array draws them.
    """
    sizing = Sizing(path)
    resistor = sizing.table(sizing.data, "resistor", "resistor")
    width = number(sizing.size(resistor, "width", "resistor.width"))
    ports = {"vdd": "vdd", "vss": "0", "vref": "vref"}
    _, _, _, strings = strings_of(sizing)
    lines = [f"* generated by kaygap netlist from {path}, edit the sizing file instead"]
    for name, start, end, segments in strings:
        lengths = [length for _, length in segments]
        body = "+".join(f"{lengths.count(length)}*xhigh_body({width},{number(length)})"
                        for length in sorted(set(lengths)))
        nets = [ports.get(net, f"xdut.{net}") for net in (start, end)]
        lines.append(f"xbody_{name} {nets[0]} {nets[1]} body_noise rbody={{{body}}}")
    return "\n".join(lines) + "\n"


def block_files(sizing):
    """The files that write puts beside the block, in the order a deck includes them, the block last."""
    return ["pnp_array.spice", "res_array.spice", *(f"{cell}.spice" for cell in subcell_texts(sizing)), "bandgap.spice"]


def write(sizing, out="build/cells/bandgap.spice"):
    """Writes the subcircuit of the sizing file to out, with each subcell's, pnp_array.spice, res_array.spice
    and the noise bench's body_noise.spice beside it, and returns out."""
    out = Path(out)
    cells = {out.with_name(f"{cell}.spice"): netlist for cell, netlist in subcell_texts(sizing).items()}
    cells |= {out: text(sizing), out.with_name("pnp_array.spice"): pnp_text(sizing),
             out.with_name("res_array.spice"): res_text(sizing),
             out.with_name("body_noise.spice"): injector_text(sizing)}
    for path, netlist in cells.items():
        temporary = path.with_name(path.name + ".part")
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary.write_text(netlist)
            temporary.replace(path)
        except OSError as error:
            raise NetlistError(f"cannot write {path}: {error.strerror}") from None
    return out
