import math
from pathlib import Path

import numpy as np

from kaygap.kit import header
from kaygap.raw import RawError, read_raw
from kaygap.runner import Deck
from kaygap.store import TableError, load as load_table, save

SEED = 7
COUNT = 200
RAW = "mismatch.raw"

# 30 C is the tref of the PNP card. The card's xti takes its own mismatch draw, apart from the IS draw,
# and only at tref does it drop out of the collector current.
TEMPERATURE = 30

GATE = 0.9
EMITTER = 0.7
SUPPLY = 1.8
SEGMENT_CURRENT = 10e-6

# width and length in microns, the hand design's geometry first. The mismatch term of nfet_01v8 sits inside
# swx_vth, which the kit scales with W and L, so its coefficient changes with geometry.
MOS = {
    "nfet_01v8": {"hand": (10, 2), "other": (2, 1)},
    "nfet_01v8_lvt": {"hand": (20, 6), "other": (2, 1)},
    "pfet_01v8": {"hand": (0.5, 20), "other": (2, 1)},
    "pfet_01v8_lvt": {"hand": (4, 20), "other": (2, 1)},
}

# drain current of one diode unit at the hand geometry, the hand design's bias. The other geometry runs at the same
# current per square (I*L/W).
DIODE_CURRENT = {"nfet_01v8": 1.2e-6, "nfet_01v8_lvt": 0.3e-6, "pfet_01v8": 20e-9, "pfet_01v8_lvt": 0.6e-6}

SEGMENTS = {"hand": (2.85, 28), "other": (1.41, 10)}
PNP_DEVICE = "pnp_05v5_W3p40L3p40"
PNP_SIZE = (3.4, 3.4)

BODY = "res_xhigh_po"
HEAD = "res_xhigh_po_head"
SATURATION = PNP_DEVICE
EMITTER_SPREAD = PNP_DEVICE + "_emitter"


def vgs_item(kind):
    return f"{kind}_vgs"


UNITS = {**{name: "V*um" for name in MOS}, **{vgs_item(name): "V*um" for name in MOS}, BODY: "relative*um",
         HEAD: "relative*sqrt(um)", SATURATION: "relative", EMITTER_SPREAD: "relative"}
DESCRIPTIONS = {
    **{name: "sigma(vth) of one device times sqrt(W*L)" for name in MOS},
    **{vgs_item(name): "sigma(VGS) of one diode-connected device at a fixed drain current times sqrt(W*L), the offset "
                       "of a pair or the current mismatch of a mirror over gm/ID at that current" for name in MOS},
    BODY: "sigma(R)/R of the body between the heads times sqrt(w*l)",
    HEAD: "sigma(R)/R of one head times sqrt(w)",
    SATURATION: "sigma(IS)/IS of one unit, from IC at a common VEB",
    EMITTER_SPREAD: "sigma(IE)/IE of one unit at a common VEB, which is sigma(delta VEB)/(Vt*sqrt(2)) of a pair "
                    "at equal emitter currents and holds the base current spread as well as IS",
}


def mos_name(kind, geometry, index):
    return f"x{kind}_{geometry}_{index}"


def diode_name(kind, geometry, index):
    return f"x{kind}_{geometry}_diode_{index}"


def diode_node(kind, geometry, index):
    return f"d_{kind}_{geometry}_{index}"


def diode_current(kind, geometry):
    """Drain current of one diode unit (A), rounded as the deck writes it."""
    (hand_width, hand_length), (width, length) = MOS[kind]["hand"], MOS[kind][geometry]
    return float(f"{DIODE_CURRENT[kind] * hand_length / hand_width * width / length:.6g}")


def drain_currents():
    return {vgs_item(kind): {geometry: diode_current(kind, geometry) for geometry in geometries}
            for kind, geometries in MOS.items()}


# device quantities are saved by their bare name, and ngspice writes them as v(...) or i(...)
def vth_quantity(kind, geometry, index):
    return f"@m.{mos_name(kind, geometry, index)}.msky130_fd_pr__{kind}[vth]"


def pnp_quantity(index, name):
    return f"@q.xq_{index}.qsky130_fd_pr__{PNP_DEVICE.lower()}[{name}]"


def segment_vectors(geometry, index):
    return (f"v(r_{geometry}_{index})", f"v(xr_{geometry}_{index}.t1)", f"v(xr_{geometry}_{index}.t2)")


def netlist():
    lines = [f"vg g 0 {GATE}", f"vs s 0 {GATE}", f"ve e 0 {EMITTER}", f"vdd dd 0 {SUPPLY}"]
    saves = []

    # vth moves one for one with the instance's delvto. A run of 200 instances of each type that read both gave a
    # slope of 0.9993 to 1.0000 in magnitude.
    for kind, geometries in MOS.items():
        for geometry, (width, length) in geometries.items():
            for index in range(COUNT):
                pins = "g g 0 0" if kind.startswith("n") else "0 0 s s"
                lines.append(f"{mos_name(kind, geometry, index)} {pins} sky130_fd_pr__{kind} w={width} l={length}")
                saves.append(vth_quantity(kind, geometry, index))

    # the two heads and the body take separate draws, so the body is read between its inner nodes t1 and t2
    for geometry, (width, length) in SEGMENTS.items():
        for index in range(COUNT):
            lines += [f"ir_{geometry}_{index} 0 r_{geometry}_{index} {SEGMENT_CURRENT:g}",
                      f"xr_{geometry}_{index} r_{geometry}_{index} 0 0 sky130_fd_pr__res_xhigh_po "
                      f"w={width} l={length}"]
            saves += segment_vectors(geometry, index)

    for index in range(COUNT):
        lines.append(f"xq_{index} 0 0 e sky130_fd_pr__{PNP_DEVICE}")
        saves += [pnp_quantity(index, "ic"), pnp_quantity(index, "ib")]

    # The drain current of a pfet_01v8_lvt moves by less than gm/ID times its vth shift in this kit, so the offset
    # of a pair and the spread of a mirror are read from VGS at a fixed current as well. The diode units go last
    # because the kit's draws follow the order of the netlist, and this keeps the draws of the units above.
    for kind, geometries in MOS.items():
        for geometry, (width, length) in geometries.items():
            current = diode_current(kind, geometry)
            for index in range(COUNT):
                node = diode_node(kind, geometry, index)
                if kind.startswith("n"):
                    pins, source = f"{node} {node} 0 0", f"0 {node}"
                else:
                    pins, source = f"{node} {node} dd dd", f"{node} 0"
                lines += [f"i_{kind}_{geometry}_{index} {source} {current:g}",
                          f"{diode_name(kind, geometry, index)} {pins} sky130_fd_pr__{kind} w={width} l={length}"]
                saves.append(f"v({node})")

    return lines, saves


def decks(library):
    lines, saves = netlist()
    text = [f"mismatch units at tt, {TEMPERATURE} C, {COUNT} of each", header(library, mismatch=True).rstrip(),
            f".temp {TEMPERATURE}"]
    text += lines
    text += [".control", "set filetype=binary"]
    text += ["save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    text += ["op", f"write {RAW} all", "quit", ".endc", ".end"]
    return [Deck("mismatch_tt", "\n".join(text) + "\n", outputs=(RAW,), seed=SEED)]


# statistics

def sampling_error(count):
    """Relative standard error of a sigma estimated from count normal samples."""
    if count < 2:
        raise TableError(f"a spread needs two samples or more, got {count}")
    return 1 / math.sqrt(2 * (count - 1))


def agree(first, second):
    """Whether two (coefficient, relative error) pairs lie within their combined sampling error."""
    (value, error), (other, other_error) = first, second
    return abs(value - other) <= math.hypot(value * error, other * other_error)


def pooled(first, second):
    """(coefficient, relative error) of two (coefficient, count) samples of one spread."""
    (value, count), (other, other_count) = first, second
    freedom = (count - 1) + (other_count - 1)
    return math.sqrt(((count - 1) * value ** 2 + (other_count - 1) * other ** 2) / freedom), 1 / math.sqrt(2 * freedom)


def spread(values, what, relative=False):
    sigma = float(np.std(values, ddof=1))
    if not sigma > 0:
        raise TableError(f"{what}: the {len(values)} samples are all equal, so mismatch was not switched on")
    if not relative:
        return sigma
    mean = float(np.mean(values))
    if not mean > 0:
        raise TableError(f"{what}: mean {mean:g} is not positive")
    return sigma / mean


# assembly

def read_vectors(path):
    try:
        plots = read_raw(Path(path))
    except RawError as error:
        raise TableError(str(error)) from None
    if len(plots) != 1:
        raise TableError(f"{path} holds {len(plots)} plots, expected one operating point")
    return plots[0]


def column(plot, names, path):
    values = []
    for name in names:
        try:
            vector = np.real(plot[name])
        except RawError as error:
            raise TableError(f"{path}: {error}") from None
        if vector.shape != (1,) or not np.isfinite(vector[0]):
            raise TableError(f"{path}: {name} is not one finite value")
        values.append(vector[0])
    return np.array(values)


def measure(plot, path):
    """Rows of (item, geometry, width, length, coefficient, count), and the heads' share of each segment."""
    rows = []
    for kind, geometries in MOS.items():
        for geometry, (width, length) in geometries.items():
            vth = column(plot, [f"v({vth_quantity(kind, geometry, index)})" for index in range(COUNT)], path)
            sigma = spread(vth, f"{path}: {kind} {geometry}")
            rows.append((kind, geometry, width, length, sigma * math.sqrt(width * length), COUNT))

    for kind, geometries in MOS.items():
        for geometry, (width, length) in geometries.items():
            gate = column(plot, [f"v({diode_node(kind, geometry, index)})" for index in range(COUNT)], path)
            for index, voltage in enumerate(gate):
                if not 0 < voltage < SUPPLY:
                    raise TableError(f"{path}: {diode_name(kind, geometry, index)} sits at {voltage:g} V, outside "
                                     f"the rails 0 and {SUPPLY} V, so its current source does not hold its node")
            sigma = spread(gate, f"{path}: {vgs_item(kind)} {geometry}")
            rows.append((vgs_item(kind), geometry, width, length, sigma * math.sqrt(width * length), COUNT))

    shares = {}
    for geometry, (width, length) in SEGMENTS.items():
        top, inner, outer = (column(plot, [segment_vectors(geometry, index)[part] for index in range(COUNT)], path)
                             for part in range(3))
        body = (inner - outer) / SEGMENT_CURRENT
        head = (top - inner) / SEGMENT_CURRENT
        whole = top / SEGMENT_CURRENT
        what = f"{path}: {BODY} {geometry}"
        rows.append((BODY, geometry, width, length, spread(body, what, True) * math.sqrt(width * length), COUNT))
        rows.append((HEAD, geometry, width, length, spread(head, what + " head", True) * math.sqrt(width), COUNT))
        shares[geometry] = float(np.var(whole - body) / np.var(whole))

    collector = -column(plot, [f"i({pnp_quantity(index, 'ic')})" for index in range(COUNT)], path)
    base = -column(plot, [f"i({pnp_quantity(index, 'ib')})" for index in range(COUNT)], path)
    if np.any(collector <= 0) or np.any(base <= 0):
        raise TableError(f"{path}: a PNP unit is not forward biased")
    rows.append((SATURATION, "hand", *PNP_SIZE, spread(collector, f"{path}: {SATURATION}", True), COUNT))
    rows.append((EMITTER_SPREAD, "hand", *PNP_SIZE, spread(collector + base, f"{path}: {EMITTER_SPREAD}", True),
                 COUNT))
    return rows, shares


def summarize(rows, currents=None):
    """Per item: its unit, whether its geometries agree, and the pooled coefficient where they do."""
    currents = currents or {}
    items = {}
    for item in dict.fromkeys(row[0] for row in rows):
        found = [(row[4], row[5]) for row in rows if row[0] == item]
        entry = {"unit": UNITS.get(item, ""), "description": DESCRIPTIONS.get(item, ""), "geometries": len(found)}
        if item in currents:
            entry["current"] = dict(currents[item])
        if len(found) == 1:
            entry.update(agree=None, pooled=found[0][0], pooled_error=sampling_error(found[0][1]))
        elif len(found) == 2:
            first, second = ((value, sampling_error(count)) for value, count in found)
            entry["agree"] = agree(first, second)
            if entry["agree"]:
                entry["pooled"], entry["pooled_error"] = pooled(*found)
            else:
                entry["note"] = ("the geometries differ by more than their combined sampling error, so the "
                                 "coefficient is kept per geometry")
        else:
            raise TableError(f"{item} has {len(found)} geometries, expected one or two")
        items[item] = entry
    return items


def write(path, rows, meta, currents=None):
    arrays = {
        "item": np.array([row[0] for row in rows], dtype="<U32"),
        "geometry": np.array([row[1] for row in rows], dtype="<U8"),
        "width": np.array([row[2] for row in rows], dtype=float),
        "length": np.array([row[3] for row in rows], dtype=float),
        "coefficient": np.array([row[4] for row in rows], dtype=float),
        "count": np.array([row[5] for row in rows], dtype=int),
    }
    arrays["error"] = np.array([sampling_error(count) for count in arrays["count"]])
    meta = dict(meta, kind="mismatch", items=summarize(rows, currents))
    return save(path, arrays, meta)


def assemble(folders, out, library):
    if "mismatch_tt" not in folders:
        raise TableError("no run folder mismatch_tt")
    path = Path(folders["mismatch_tt"]) / RAW
    if not path.is_file():
        raise TableError(f"no {path}")
    rows, shares = measure(read_vectors(path), path)
    meta = {"corner": "tt", "temperature": TEMPERATURE, "seed": SEED, "library": str(library),
            "head_share": shares,
            "head_note": "The body is read between the inner nodes, apart from the heads. head_share is the heads' "
                         "part of the variance of a whole segment."}
    return [write(Path(out) / "mismatch.npz", rows, meta, drain_currents())]


# lookup

class MismatchTable:
    def __init__(self, arrays, meta, path):
        self.arrays = arrays
        self.meta = meta
        self.path = path
        self.items = meta["items"]

    def rows(self, item):
        if item not in self.items:
            raise TableError(f"{self.path}: unknown item {item}; the table holds {', '.join(self.items)}")
        return np.flatnonzero(self.arrays["item"] == item)

    def row(self, item, geometry):
        for index in self.rows(item):
            if self.arrays["geometry"][index] == geometry:
                return index
        known = ", ".join(str(self.arrays["geometry"][index]) for index in self.rows(item))
        raise TableError(f"{self.path}: {item} has no geometry {geometry}; it has {known}")

    def coefficient(self, item, geometry=None):
        """The coefficient at a geometry, or else the pooled one, or the greatest where the geometries disagree."""
        rows = self.rows(item)
        if geometry is not None:
            return float(self.arrays["coefficient"][self.row(item, geometry)])
        if "pooled" in self.items[item]:
            return float(self.items[item]["pooled"])
        return float(np.max(self.arrays["coefficient"][rows]))

    def error(self, item, geometry=None):
        """The relative sampling error that goes with coefficient(item, geometry)."""
        rows = self.rows(item)
        if geometry is not None:
            return float(self.arrays["error"][self.row(item, geometry)])
        if "pooled_error" in self.items[item]:
            return float(self.items[item]["pooled_error"])
        return float(self.arrays["error"][rows[np.argmax(self.arrays["coefficient"][rows])]])

    def current(self, item, geometry):
        """Drain current (A) of the diode units of a VGS item."""
        self.row(item, geometry)
        if "current" not in self.items[item]:
            raise TableError(f"{self.path}: {item} is not read at a fixed drain current")
        return float(self.items[item]["current"][geometry])

    def coefficient_at(self, item, width, length):
        """The coefficient measured at a width and length where the table has one, else coefficient(item)."""
        for index in self.rows(item):
            geometry = str(self.arrays["geometry"][index])
            if self.size(item, geometry) == (width, length):
                return self.coefficient(item, geometry)
        return self.coefficient(item)

    def count(self, item, geometry):
        return int(self.arrays["count"][self.row(item, geometry)])

    def size(self, item, geometry):
        index = self.row(item, geometry)
        return float(self.arrays["width"][index]), float(self.arrays["length"][index])


def load(path):
    required = ("item", "geometry", "width", "length", "coefficient", "count", "error")
    arrays, meta = load_table(path, "mismatch", required)
    rows = len(arrays["item"])
    if any(arrays[name].shape != (rows,) for name in required):
        raise TableError(f"{path}: the columns differ in length")
    if not isinstance(meta.get("items"), dict) or set(meta["items"]) != set(arrays["item"].tolist()):
        raise TableError(f"{path}: the items of the description and the rows differ")
    if np.any(arrays["coefficient"] <= 0) or np.any(arrays["count"] < 2):
        raise TableError(f"{path}: a coefficient is not positive or a count is below two")
    for item, entry in meta["items"].items():
        if not item.endswith("_vgs"):
            continue
        geometries = set(arrays["geometry"][arrays["item"] == item].tolist())
        current = entry.get("current") if isinstance(entry, dict) else None
        if (not isinstance(current, dict) or set(current) != geometries
                or not all(type(value) in (int, float) and math.isfinite(value) and value > 0
                           for value in current.values())):
            raise TableError(f"{path}: {item} does not give a positive drain current for each of its geometries")
    return MismatchTable(arrays, meta, path)
