from pathlib import Path

import numpy as np

from kaygap.design import Design, DesignError
from kaygap.kit import PROCESSES, header
from kaygap.lookup import unit_name
from kaygap.netlist import PREFIX, Sizing, number as spice_size
from kaygap.raw import RawError, read_raw
from kaygap.runner import Deck
from kaygap.store import TableError, save

WIDTH = 10.0
SHORT = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 6.0, 10.0, 20.0)
DEVICES = {
    "nfet_01v8": ("n", SHORT),
    "nfet_01v8_lvt": ("n", SHORT),
    "pfet_01v8": ("p", SHORT),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 0.7, 1.0, 2.0, 4.0, 6.0, 10.0, 20.0)),
}
TEMPS = (-40.0, 27.0, 125.0)
VSB = (0.0, 0.2, 0.4)
VGS = np.round(np.arange(73) * 0.025, 3)
# drain sweeps (start, stop, step): 25 mV steps across the triode edge, where a 0.1 V grid put a false
# offset into the amplifier pair at low supply, and 0.1 V steps above it, up to 2 V, because a device of
# the start-up sees nearly the whole supply of 1.98 V
DRAIN_SWEEPS = ((0.0, 0.3, 0.025), (0.4, 2.0, 0.1))
VDS = np.concatenate([np.round(np.arange(round((stop - start) / step) + 1) * step + start, 3)
                      for start, stop, step in DRAIN_SWEEPS])
NOISE_VGS = np.round(0.05 + np.arange(36) * 0.05, 3)
NOISE_VDS = np.array([0.1, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.0])
FREQUENCIES = (1e3, 1e4)

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd", "cgso", "cgdo", "capbd", "capbs", "vth")
NOISE = ("thermal_1k", "thermal_10k", "flicker_1k", "flicker_10k")

# ngspice names of the BSIM4 operating-point quantities; ngspice gives id, vth and the
# conductances of a p device as magnitudes already, while cgs, cgd and cdg are the
# transcapacitances -dQg/dVs, -dQg/dVd and -dQd/dVg and so change sign. cdg is kept apart
# from cgd because the drain charge of a saturated device follows its gate, not the reverse.
# These are the intrinsic charges alone; the overlaps (cgso, cgdo) and the junctions (capbd,
# capbs) come apart, and the overlap of a wide pair outweighs its intrinsic cgd
SAVED = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "cdg": "cdg",
         "cdd": "cdd", "cgso": "cgso", "cgdo": "cgdo", "capbd": "capbd", "capbs": "capbs", "vth": "vth"}
SIGN = {"cgs": -1.0, "cgd": -1.0, "cdg": -1.0}


def instance(device, index):
    return f"m.xm{index}.msky130_fd_pr__{device}"


def devices_of(device):
    """(index, length, vsb) of every transistor of the grid in a deck, in deck order."""
    _, lengths = DEVICES[device]
    return [(index, length, vsb) for index, (length, vsb) in
            enumerate(((length, vsb) for length in lengths for vsb in VSB), start=1)]


def units_of(device, units):
    """(index, width, length) of every drawn unit of the device in a deck, after the grid."""
    first = len(devices_of(device)) + 1
    return [(index, width, length) for index, (width, length) in
            enumerate(((width, length) for name, width, length in units if name == device), start=first)]


def read_units(path):
    """Every distinct (device, width, length) of the MOS groups of a sizing file, or of every group that a
    design file for kaygap size can draw, in sorted order."""
    if Path(path).suffix == ".toml":
        try:
            shapes = Design(path).units()
        except DesignError as error:
            raise TableError(str(error)) from None
        for device, _, _ in shapes:
            if device.removeprefix(PREFIX) not in DEVICES:
                raise TableError(f"{path}: {device} has no MOS table (the tables hold {', '.join(DEVICES)})")
        return sorted((device.removeprefix(PREFIX), float(width), float(length)) for device, width, length in shapes)
    sizing = Sizing(path)
    units = set()
    for key, group in sizing.table(sizing.data, "mos", "mos").items():
        name = f"mos.{key}"
        device = sizing.device(group, "device", f"{name}.device").removeprefix(PREFIX)
        if device not in DEVICES:
            raise TableError(f"{path}: {name} draws {PREFIX}{device}, which has no MOS table "
                             f"(the tables hold {', '.join(DEVICES)})")
        units.add((device, float(sizing.size(group, "w", f"{name}.w")), float(sizing.size(group, "l", f"{name}.l"))))
    return sorted(units)


def values(numbers, sign):
    return " ".join(f"{sign * number:.4g}" for number in numbers)


def sweep_name(number, part):
    return f"sweep{number}_{part}.raw"


def drains(part):
    start, stop, step = DRAIN_SWEEPS[part]
    return VDS[(VDS >= start - 1e-9) & (VDS <= stop + 1e-9)]


def deck(library, device, process, units=()):
    polarity, _ = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    lines = [f"gm/ID table of {device} at {process}", header(library, process).rstrip(),
             "vg g 0 dc 0 ac 1", "vd d 0 0", "hsense out 0 vd 1"]
    for index, length, vsb in devices_of(device):
        lines.append(f"vb{index} b{index} 0 {-sign * vsb:g}")
        lines.append(f"xm{index} d g 0 b{index} sky130_fd_pr__{device} w={WIDTH:g} l={length:g}")
    drawn = units_of(device, units)
    for index, width, length in drawn:
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={spice_size(width)} l={spice_size(length)}")
    indices = [index for index, _, _ in devices_of(device)] + [index for index, _, _ in drawn]

    # noise first, since the save list of the sweeps would also thin the noise plots
    lines += [".control", "set filetype=binary", "set appendwrite"]
    generators = " ".join(f"onoise.{instance(device, index)}.{kind}" for index in indices
                          for kind in ("id", "1overf"))
    for number, temp in enumerate(TEMPS):
        lines += [f"option temp={temp:g}",
                  f"foreach vds {values(NOISE_VDS, sign)}", "alter vd dc=$vds",
                  f"foreach vgs {values(NOISE_VGS, sign)}", "alter vg dc=$vgs",
                  "noise v(out) vg dec 1 1k 10k 1", "setplot noise1", f"write noise{number}.raw {generators}", "destroy all",
                  "end", "end"]
    lines += ["alter vg dc=0", "alter vd dc=0"]
    saved = ["v(g)", "v(d)"] + [f"@{instance(device, index)}[{SAVED[name]}]" for index in indices
                                for name in QUANTITIES]
    lines.append("save " + " ".join(saved))
    for number, temp in enumerate(TEMPS):
        lines.append(f"option temp={temp:g}")
        for part, (start, stop, step) in enumerate(DRAIN_SWEEPS):
            lines += [f"dc vg 0 {sign * VGS[-1]:g} {sign * 0.025:g} vd {sign * start:g} {sign * stop:g} {sign * step:g}",
                      f"write {sweep_name(number, part)}", "destroy all"]
    lines += [".endc", ".end"]
    outputs = [sweep_name(number, part) for number in range(len(TEMPS)) for part in range(len(DRAIN_SWEEPS))]
    outputs += [f"noise{number}.raw" for number in range(len(TEMPS))]
    return Deck(f"mos_{device}_{process}", "\n".join(lines) + "\n", tuple(outputs))


def decks(library, units=()):
    return [deck(library, device, process, units) for device in DEVICES for process in PROCESSES]


def check_grid(name, found, expected, folder):
    if found.shape != expected.shape or not np.allclose(found, expected, atol=1e-6):
        raise TableError(f"{folder}: {name} does not hold the grid of the table")


def read_sweeps(folder, device, sign, units=()):
    """Quantities of one deck as arrays of temp x length x vsb x vds x vgs, for the grid and each unit."""
    _, lengths = DEVICES[device]
    shape = (len(TEMPS), len(lengths), len(VSB), len(VDS), len(VGS))
    tables = {name: np.empty(shape) for name in QUANTITIES}
    drawn = units_of(device, units)
    unit_tables = {(width, length): {name: np.empty((len(TEMPS), 1, 1, len(VDS), len(VGS))) for name in QUANTITIES}
                   for _, width, length in drawn}
    for number in range(len(TEMPS)):
        places = [(tables, index, (number, lengths.index(length), VSB.index(vsb)))
                  for index, length, vsb in devices_of(device)]
        places += [(unit_tables[width, length], index, (number, 0, 0)) for index, width, length in drawn]
        first = 0
        for part in range(len(DRAIN_SWEEPS)):
            path = folder / sweep_name(number, part)
            plots = read_raw(path)
            if len(plots) != 1:
                raise TableError(f"{path}: {len(plots)} plots, expected one sweep")
            plot = plots[0]
            part_vds = drains(part)
            check_grid("v(g)", plot["v(g)"], np.tile(VGS, len(part_vds)) * sign, path)
            check_grid("v(d)", plot["v(d)"], np.repeat(part_vds, len(VGS)) * sign, path)

            # units are found by their place in the deck, so a run made for other units must not be read
            found = sum(f"[{SAVED['id']}]" in name for name in plot.vectors)
            if found != len(places):
                raise TableError(f"{path}: {found} transistors, expected {len(places)}; the run was made for "
                                 f"other units")
            drain = slice(first, first + len(part_vds))
            for target, index, where in places:
                for name in QUANTITIES:
                    column = plot[f"@{instance(device, index)}[{SAVED[name]}]"]
                    column = column * SIGN.get(name, 1.0)
                    target[name][where + (drain,)] = column.reshape(len(part_vds), len(VGS))
            first += len(part_vds)
    return tables, unit_tables


def read_noise(folder, device, units=()):
    """Drain noise current densities of one deck, in A^2/Hz, as temp x length x vsb x vds x vgs, for the
    grid and each unit."""
    _, lengths = DEVICES[device]
    shape = (len(TEMPS), len(lengths), len(VSB), len(NOISE_VDS), len(NOISE_VGS))
    tables = {name: np.empty(shape) for name in NOISE}
    drawn = units_of(device, units)
    unit_tables = {(width, length): {name: np.empty((len(TEMPS), 1, 1, len(NOISE_VDS), len(NOISE_VGS)))
                                     for name in NOISE} for _, width, length in drawn}
    for number in range(len(TEMPS)):
        path = folder / f"noise{number}.raw"
        plots = read_raw(path)
        if len(plots) != len(NOISE_VDS) * len(NOISE_VGS):
            raise TableError(f"{path}: {len(plots)} noise plots, expected {len(NOISE_VDS) * len(NOISE_VGS)}")
        for point, plot in enumerate(plots):
            check_grid("frequency", plot["frequency"].real, np.array(FREQUENCIES), path)
            drain, gate = divmod(point, len(NOISE_VGS))
            places = [(tables, index, (number, lengths.index(length), VSB.index(vsb), drain, gate))
                      for index, length, vsb in devices_of(device)]
            places += [(unit_tables[width, length], index, (number, 0, 0, drain, gate))
                       for index, width, length in drawn]
            for target, index, where in places:
                thermal = plot[f"onoise.{instance(device, index)}.id"].real ** 2
                flicker = plot[f"onoise.{instance(device, index)}.1overf"].real ** 2
                target["thermal_1k"][where], target["thermal_10k"][where] = thermal
                target["flicker_1k"][where], target["flicker_10k"][where] = flicker
    return tables, unit_tables


def table_file(path, arrays, device, width, lengths, vsb, library, unit=False):
    polarity, _ = DEVICES[device]
    arrays = {name: np.stack(stack) for name, stack in arrays.items()}
    arrays.update(corner=np.array(PROCESSES), temp=np.array(TEMPS), length=np.array(lengths, dtype=float),
                  vsb=np.array(vsb, dtype=float), vds=VDS, vgs=VGS, noise_vds=NOISE_VDS, noise_vgs=NOISE_VGS)
    meta = {
        "kind": "mos", "device": device, "model": f"sky130_fd_pr__{device}", "polarity": polarity,
        "width": width, "unit_table": unit, "library": str(library),
        "units": {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F", "cdg": "F", "cdd": "F",
                  "cgso": "F", "cgdo": "F", "capbd": "F", "capbs": "F", "vth": "V",
                  "noise": "A^2/Hz", "length": "um", "width": "um", "temp": "C"},
        "note": "voltages, currents and vth of p devices are magnitudes (VSG, VSD, VBS)",
    }
    return save(path, arrays, meta)


def assemble(folders, out, library, units=()):
    written = []
    for device, (polarity, lengths) in DEVICES.items():
        sign = 1 if polarity == "n" else -1
        drawn = [(width, length) for _, width, length in units_of(device, units)]
        arrays = {name: [] for name in QUANTITIES + NOISE}
        unit_arrays = {unit: {name: [] for name in QUANTITIES + NOISE} for unit in drawn}
        for process in PROCESSES:
            folder = folders[f"mos_{device}_{process}"]
            try:
                sweeps, unit_sweeps = read_sweeps(folder, device, sign, units)
                noise, unit_noise = read_noise(folder, device, units)
            except RawError as error:
                raise TableError(str(error)) from None
            found = [(arrays, sweeps | noise)] + [(unit_arrays[unit], unit_sweeps[unit] | unit_noise[unit])
                                                  for unit in drawn]
            for target, tables in found:
                for name, table in tables.items():
                    target[name].append(table)
        written.append(table_file(out / "mos" / f"{device}.npz", arrays, device, WIDTH, lengths, VSB, library))
        for width, length in drawn:
            path = out / "units" / unit_name(device, width, length)
            written.append(table_file(path, unit_arrays[width, length], device, width, [length], [0.0], library,
                                      unit=True))

    # remove the tables of units that the sizing no longer draws, so that none of them loads
    for stale in sorted((out / "units").glob("*.npz")):
        if stale not in written:
            stale.unlink()
    return written
