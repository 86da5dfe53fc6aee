import math
from pathlib import Path

import numpy as np

from kaygap.store import TableError, check_axis, check_labels, check_shapes, load

AXES = ("corner", "temp", "length", "vsb", "vds", "vgs")
NOISE_AXES = ("corner", "temp", "length", "vsb", "noise_vds", "noise_vgs")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd", "cgso", "cgdo", "capbd", "capbs", "vth")
NOISE = ("thermal_1k", "thermal_10k", "flicker_1k", "flicker_10k")
RATIOS = {"gm_id": ("gm", "id"), "gm_gds": ("gm", "gds"), "ft": ("gm", "cgg"), "id_w": ("id", None),
          "cgg_w": ("cgg", None)}
OUTPUTS = QUANTITIES + tuple(RATIOS) + NOISE + ("vgs",)
TOLERANCE = 1e-9


def interpolate(axes, values, point, log=()):
    """Multilinear interpolation of values on the grid of axes at point, never beyond the grid.

    axes maps every axis name to its ascending coordinates, in the order of the dimensions of values.
    point gives a coordinate for every axis. A 1-D array as coordinate keeps that axis as a dimension
    of the result. Axes named in log are interpolated linearly in the logarithm of the coordinate.
    """
    values = np.asarray(values, dtype=float)
    if set(point) != set(axes):
        raise ValueError(f"point names {', '.join(sorted(point))}, the axes are {', '.join(axes)}")
    shape = tuple(len(coordinates) for coordinates in axes.values())
    if values.shape != shape:
        raise TableError(f"values of shape {values.shape} on axes of shape {shape}")

    position = 0
    for name, coordinates in axes.items():
        grid = np.asarray(coordinates, dtype=float)
        wanted = clamp(name, grid, point[name], name in log)
        if len(grid) == 1:
            values = np.take(values, np.zeros(wanted.shape, dtype=int), axis=position)
            position += wanted.ndim
            continue
        if name in log:
            if grid[0] <= 0:
                raise TableError(f"axis {name} starts at {grid[0]:g}, so it has no logarithm")
            grid, wanted = np.log(grid), np.log(wanted)
        index = np.clip(np.searchsorted(grid, wanted, side="right") - 1, 0, len(grid) - 2)
        weight = (wanted - grid[index]) / (grid[index + 1] - grid[index])
        weight = weight.reshape(weight.shape + (1,) * (values.ndim - position - 1))
        lower, upper = np.take(values, index, axis=position), np.take(values, index + 1, axis=position)

        # take a grid point as it is, so an undefined neighbour (nan) with no weight stays out
        values = np.where(weight == 0, lower, np.where(weight == 1, upper, lower * (1 - weight) + upper * weight))
        position += wanted.ndim
    return float(values) if values.ndim == 0 else values


def clamp(name, grid, coordinate, logarithmic=False):
    """The coordinate as an array, refused beyond the grid and pulled onto its ends within the tolerance."""
    wanted = np.asarray(coordinate, dtype=float)
    if wanted.ndim > 1:
        raise ValueError(f"{name} must be a single value or a 1-D array")
    if not np.all(np.isfinite(wanted)):
        raise TableError(f"{name} {coordinate} is not a finite number")
    low, high = grid[0], grid[-1]
    if logarithmic and low > 0:
        # the slack of a log axis is a ratio, so a decade axis is held as tightly at its low end
        if np.any(wanted <= 0):
            raise TableError(f"{name} {coordinate} is not above zero")
        slack = TOLERANCE * (math.log(high / low) or 1.0)
        outside = (np.log(wanted) < math.log(low) - slack) | (np.log(wanted) > math.log(high) + slack)
    else:
        slack = TOLERANCE * ((high - low) or max(abs(low), 1.0))
        outside = (wanted < low - slack) | (wanted > high + slack)
    if np.any(outside):
        value = wanted[outside].flat[0] if wanted.ndim else wanted
        raise TableError(f"{name} {value:g} is outside the table, {low:g} to {high:g}")
    return np.clip(wanted, low, high)


def load_mos(device, folder="build/tables"):
    """The table of one MOS device from the table folder."""
    table = MosTable.load(Path(folder) / "mos" / f"{device}.npz")
    if table.device != device:
        raise TableError(f"{table.path} holds {table.device}, not {device}")
    return table


def size_name(value):
    """A size for a file name, with p for the point as the kit names its cells (0.5 gives 0p5)."""
    value = float(value)
    return str(int(value)) if value.is_integer() else repr(value).replace(".", "p")


def unit_name(device, width, length):
    """The file name of the table of one unit that a sizing draws (pfet_01v8_lvt_w4_l20.npz)."""
    return f"{device}_w{size_name(width)}_l{size_name(length)}.npz"


def load_unit(device, width, length, folder="build/tables"):
    """The table of one drawn unit of a MOS device, which kaygap tables --sizing writes."""
    path = Path(folder) / "units" / unit_name(device, width, length)
    if not path.is_file():
        raise TableError(f"no unit table at {path}; run kaygap tables --sizing FILE with a sizing that "
                         f"draws {device} at W {width:g} L {length:g}")
    table = MosTable.load(path)
    if not table.unit:
        raise TableError(f"{path} is not marked as a unit table")
    drawn = (table.device, float(table.width), float(table.axes["length"][0]))
    if drawn != (device, float(width), float(length)):
        raise TableError(f"{path} holds {drawn[0]} at W {drawn[1]:g} L {drawn[2]:g}, "
                         f"not {device} at W {width:g} L {length:g}")
    return table


class MosTable:
    """The gm/ID table of one MOS device, held in memory."""

    def __init__(self, path, arrays, meta):
        self.path = Path(path)
        self.arrays = arrays
        self.device = meta["device"]
        self.model = meta.get("model")
        self.polarity = meta["polarity"]
        self.width = meta["width"]
        self.unit = meta.get("unit_table", False)
        self.corners = tuple(str(corner) for corner in arrays["corner"])
        self.axes = {name: arrays[name].astype(float) for name in AXES[1:]}
        self.noise_axes = {name: arrays[name].astype(float) for name in NOISE_AXES[1:]}
        self.ratios = {}

    @classmethod
    def load(cls, path):
        """Reads a MOS table file and refuses one whose axes or arrays do not fit together."""
        axis_names = sorted(set(AXES + NOISE_AXES))
        arrays, meta = load(path, "mos", axis_names + list(QUANTITIES + NOISE))

        for key in ("device", "polarity", "width"):
            if key not in meta:
                raise TableError(f"{path} gives no {key} in its description")
        if meta["polarity"] not in ("n", "p"):
            raise TableError(f"{path} gives polarity {meta['polarity']!r}, not n or p")
        width = meta["width"]
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0 or math.isinf(width):
            raise TableError(f"{path} gives width {width!r}, not a positive number of um")

        check_labels(path, arrays, "corner")
        for name in axis_names:
            if name != "corner":
                check_axis(path, arrays, name)
        if arrays["length"][0] <= 0:
            raise TableError(f"{path}: axis length starts at {arrays['length'][0]:g}, not above zero")
        # a unit table holds its one drawn length with the body at the source
        unit = meta.get("unit_table", False)
        if not isinstance(unit, bool):
            raise TableError(f"{path} gives unit_table {unit!r}, not true or false")
        if unit and (len(arrays["length"]) != 1 or arrays["vsb"].tolist() != [0.0]):
            raise TableError(f"{path} is a unit table, so its axes must hold one length and vsb 0 alone, "
                             f"not length {arrays['length'].tolist()} and vsb {arrays['vsb'].tolist()}")
        check_shapes(path, arrays, QUANTITIES, AXES)
        check_shapes(path, arrays, NOISE, NOISE_AXES)
        return cls(path, arrays, meta)

    def lookup(self, out, length, vds, vsb=0.0, temp=27.0, corner="tt", vgs=None, gm_id=None):
        """One quantity at a bias given by exactly one of vgs and gm_id; an array of either gives an array.

        For p devices every voltage is a magnitude (VSG, VSD, VBS), as in the table.
        """
        if (vgs is None) == (gm_id is None):
            raise ValueError("give exactly one of vgs and gm_id")
        if out not in OUTPUTS:
            raise TableError(f"no output {out!r}; the outputs are {', '.join(OUTPUTS)}")
        if corner not in self.corners:
            raise TableError(f"{self.path} has no corner {corner!r}, only {', '.join(self.corners)}")
        bias = {"temp": temp, "length": length, "vsb": vsb, "vds": vds}
        for name, value in bias.items():
            if np.ndim(value) != 0:
                raise ValueError(f"{name} must be a single value")
        index = self.corners.index(corner)

        if gm_id is not None:
            vgs = self.solve_vgs(index, bias, gm_id)
        elif np.ndim(vgs) > 1:
            raise ValueError("vgs must be a single value or a 1-D array")
        if out == "vgs":
            vgs = clamp("vgs", self.axes["vgs"], vgs)
            return float(vgs) if vgs.ndim == 0 else vgs

        if out in NOISE:
            point = {"temp": temp, "length": length, "vsb": vsb, "noise_vds": vds, "noise_vgs": vgs}
            return interpolate(self.noise_axes, self.arrays[out][index], point, log=("length",))
        if out in QUANTITIES:
            return self.value(out, index, bias, vgs)

        # ratios are formed on the grid and then interpolated, which follows gm/ID closer than a ratio
        # of interpolated values where id is exponential in vgs
        values = self.value(out, index, bias, vgs)
        if np.any(np.isnan(values)):
            raise TableError(f"{out} is undefined where {RATIOS[out][1]} is not positive "
                             f"({self.device}, {corner}, length {length:g}, vds {vds:g}, vsb {vsb:g})")
        return values

    def grid_values(self, name):
        """A tabulated quantity or a ratio on the whole main grid, nan where the ratio is undefined."""
        if name in self.arrays:
            return self.arrays[name]
        if name not in self.ratios:
            numerator, denominator = RATIOS[name]
            top = self.arrays[numerator].astype(float)
            if denominator is None:
                values = top / self.width
            else:
                bottom = self.arrays[denominator].astype(float)
                values = np.full(top.shape, np.nan)
                np.divide(top, bottom, out=values, where=bottom > 0)
                if name == "ft":
                    values /= 2 * math.pi
            self.ratios[name] = values
        return self.ratios[name]

    def value(self, name, index, bias, vgs):
        """One quantity on the main grid."""
        return interpolate(self.axes, self.grid_values(name)[index], dict(bias, vgs=vgs), log=("length",))

    def solve_vgs(self, index, bias, gm_id):
        """The vgs at which gm/ID reaches gm_id, on the falling side of the gm/ID peak."""
        grid = self.axes["vgs"]
        ratio = self.value("gm_id", index, bias, grid)
        where = (f"{self.device}, {self.corners[index]}, length {bias['length']:g}, vds {bias['vds']:g}, "
                 f"vsb {bias['vsb']:g}, temp {bias['temp']:g}")
        usable = np.isfinite(ratio)
        if not np.any(usable):
            raise TableError(f"no drain current anywhere along vgs ({where}), so gm_id is undefined")

        # the falling side runs from the peak to the lowest gm/ID past it; a point that does not
        # fall below every point before it is left out, because the solver's ripple on a
        # subthreshold plateau (a part in 1e4) would otherwise end the side there
        peak = int(np.nanargmax(ratio))
        end = peak + int(np.argmin(np.where(usable[peak:], ratio[peak:], np.inf)))
        kept = [peak]
        for point in range(peak + 1, end + 1):
            if usable[point] and ratio[point] < ratio[kept[-1]]:
                kept.append(point)
        branch, steps = ratio[kept], grid[kept]

        wanted = np.asarray(gm_id, dtype=float)
        if wanted.ndim > 1:
            raise ValueError("gm_id must be a single value or a 1-D array")
        if not np.all(np.isfinite(wanted)):
            raise TableError(f"gm_id {gm_id} is not a finite number")
        high, low = branch[0], branch[-1]
        slack = TOLERANCE * ((high - low) or abs(high))
        outside = (wanted > high + slack) | (wanted < low - slack)
        if np.any(outside):
            value = wanted[outside].flat[0] if wanted.ndim else wanted
            raise TableError(f"gm_id {value:g} is outside {low:g} to {high:g} /V, the falling side of gm/ID ({where})")
        wanted = np.clip(wanted, low, high)
        if len(branch) == 1:
            vgs = np.full(wanted.shape, steps[0])
            return float(vgs) if vgs.ndim == 0 else vgs

        segment = np.clip(np.searchsorted(-branch, -wanted, side="left") - 1, 0, len(branch) - 2)
        fraction = (branch[segment] - wanted) / (branch[segment] - branch[segment + 1])
        vgs = steps[segment] + fraction * (steps[segment + 1] - steps[segment])
        return float(vgs) if vgs.ndim == 0 else vgs
