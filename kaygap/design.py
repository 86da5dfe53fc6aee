import math
import tomllib
from pathlib import Path

from kaygap.netlist import DEVICE

# the block's topology: section, role, what the group does, and its drain, gate, source and body
TOPOLOGY = {
    "m1": ("mirrors", "mirror", "mirror output into node A", "va", "vg", "vdd", "vdd"),
    "m2": ("mirrors", "mirror", "mirror output into node B", "vb", "vg", "vdd", "vdd"),
    "m3": ("mirrors", "mirror", "output mirror into R4", "vtop", "vg", "vdd", "vdd"),
    "m4": ("mirrors", "mirror", "bias output into the tail diode", "vbn", "vg", "vdd", "vdd"),
    "mla": ("amplifier", "mirror", "amplifier load, diode side", "vd", "vd", "vdd", "vdd"),
    "mlb": ("amplifier", "mirror", "amplifier load, output side", "vg", "vd", "vdd", "vdd"),
    "mia": ("amplifier", "pair", "input pair, node A side, body at the common source", "vg", "va", "vt", "vt"),
    "mib": ("amplifier", "pair", "input pair, node B side, body at the common source", "vd", "vb", "vt", "vt"),
    "mt": ("amplifier", "tail", "amplifier tail", "vt", "vbn", "vss", "vss"),
    "mb": ("amplifier", "tail", "tail bias diode", "vbn", "vbn", "vss", "vss"),
    "mc": ("compensation", "compensation", "gate capacitor from vg to vdd", "vdd", "vg", "vdd", "vdd"),
    "ms": ("start-up", "startup", "pull-up stack of the start-up output", "su", "vbn", "vdd", "vdd"),
    "msa": ("start-up", "startup", "comparator input on node A", "su", "va", "vsc", "vsc"),
    "mse": ("start-up", "startup", "comparator input on the Q2 emitter", "vsd", "ve2", "vsc", "vsc"),
    "msd": ("start-up", "startup", "comparator load, diode side", "vsd", "vsd", "vdd", "vdd"),
    "mso": ("start-up", "startup", "comparator load, output side", "su", "vsd", "vdd", "vdd"),
    "mst": ("start-up", "startup", "comparator tail", "vsc", "vbn", "vss", "vss"),
    "mk": ("start-up", "startup", "kick device, pulls vg low while su is high", "vg", "su", "vss", "vss"),
}
SERIES = ("ms",)

# the subcell of the layout that draws each group
CELL_OF = {"m1": "mirror", "m2": "mirror", "m3": "mirror", "m4": "mirror", "mla": "mirror", "mlb": "mirror",
           "mia": "ota", "mib": "ota", "mt": "ota", "mb": "ota", "mc": "ccomp",
           **dict.fromkeys(("ms", "msa", "mse", "msd", "mso", "mst", "mk"), "startup")}


class DesignError(Exception):
    pass


class Design:
    """Checked access to design/bandgap.toml, each refusal naming the file and the key."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise DesignError(f"no design file at {self.path}")
        try:
            self.data = tomllib.loads(self.path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise DesignError(f"{self.path} is not TOML: {error}") from None
        self.check()

    def fail(self, name, problem):
        raise DesignError(f"{self.path}: {name} {problem}")

    def get(self, name):
        table = self.data
        for part in name.split("."):
            if not isinstance(table, dict) or part not in table:
                raise DesignError(f"{self.path}: no key {name}")
            table = table[part]
        return table

    def number(self, name, least=0.0, most=math.inf):
        value = self.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not least < value < most:
            self.fail(name, f"must be a finite number above {least:g}" + (f" and below {most:g}" if most < math.inf
                                                                              else "") + f", not {value!r}")
        return float(value)

    def integer(self, name, least=1):
        value = self.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            self.fail(name, f"must be an integer of {least} or more, not {value!r}")
        return value

    def text(self, name):
        value = self.get(name)
        if not isinstance(value, str) or not value.strip():
            self.fail(name, f"must be a name, not {value!r}")
        return value

    def device(self, name):
        value = self.text(name)
        if not DEVICE.fullmatch(value):
            self.fail(name, f"must be a device of sky130_fd_pr, not {value!r}")
        return value

    def unit(self, name):
        return {"device": self.device(f"{name}.device"), "w": self.number(f"{name}.w"),
                "l": self.number(f"{name}.l")}

    def check(self):
        self.text("kit")
        self.text("config")
        for name in ("vref", "pnp_current", "supply_current", "phase_margin", "headroom"):
            self.number(f"targets.{name}")
        self.number("targets.margin", most=1.0)
        for name in ("vref_tolerance", "pnp_current_tolerance"):
            self.number(f"targets.{name}", most=1.0)
        self.device("pnp.device")
        start = self.integer("pnp.ratio", least=2)
        candidates = self.get("pnp.candidates")
        if not isinstance(candidates, list) or not candidates:
            self.fail("pnp.candidates", "must be a list of PNP ratios")
        for index in range(len(candidates)):
            value = candidates[index]
            if isinstance(value, bool) or not isinstance(value, int) or value < 2:
                self.fail(f"pnp.candidates[{index}]", f"must be a ratio of 2 or more, not {value!r}")
            side = round(math.sqrt(value + 1))
            if side ** 2 != value + 1 or side % 2 == 0:
                self.fail(f"pnp.candidates[{index}]", f"must fill a square array with Q1 at its centre, "
                                                      f"so N + 1 must be the square of an odd number, not {value + 1}")
        if len(set(candidates)) != len(candidates):
            self.fail("pnp.candidates", "gives a ratio twice")
        if start not in candidates:
            self.fail("pnp.ratio", f"is the starting ratio and must be one of pnp.candidates, not {start}")
        self.device("resistor.device")
        for name in ("width", "unit_length", "trim_least", "trim_step"):
            self.number(f"resistor.{name}")
        self.integer("resistor.dummies_each_end", least=0)
        for role in ("mirror", "pair", "tail", "compensation"):
            self.unit(role)
        for role in ("mirror", "pair", "tail"):
            self.number(f"{role}.gm_id", most=40.0)
        self.number("mirror.bias", most=4.0)
        self.number("tail.current", most=4.0)
        least = self.integer("compensation.least")
        if self.integer("compensation.most") < least:
            self.fail("compensation.most", f"must not be below compensation.least ({least})")
        startup = self.get("startup")
        missing = [name for name, entry in TOPOLOGY.items() if entry[1] == "startup" and name not in startup]
        if missing:
            self.fail("startup", f"has no group {', '.join(missing)}")
        for name in startup:
            if name not in TOPOLOGY or TOPOLOGY[name][1] != "startup":
                self.fail(f"startup.{name}", "is not a start-up group of the block")
            self.unit(f"startup.{name}")
            self.integer(f"startup.{name}.count", least=2 if name in SERIES else 1)

    def ratios(self):
        """The candidate PNP ratios, the starting one first."""
        start = self.get("pnp.ratio")
        return [start] + [ratio for ratio in self.get("pnp.candidates") if ratio != start]

    def units(self):
        """Every (device, w, l) that a sizing of this design can draw, for kaygap tables."""
        shapes = [self.unit(role) for role in ("mirror", "pair", "tail", "compensation")]
        shapes += [self.unit(f"startup.{name}") for name in self.get("startup")]
        return sorted({(shape["device"], shape["w"], shape["l"]) for shape in shapes})
