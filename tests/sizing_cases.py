"""Checks shared by the tests of the design cases of tests/cases that move targets.vref or targets.pnp_current
(design review R31): each is sized with N = 24 alone and judged at every corner, as kaygap size does."""
import functools
import math

import pytest

from conftest import ROOT
from kaygap.core import Core, Point, Tables, thermal_voltage
from kaygap.design import Design
from kaygap.predict import Predictor
from kaygap.size import NOMINAL, candidate

CASES = ROOT / "tests" / "cases"
TARGETS = ("vref_target", "pnp_current_target")
ODD_SLOTS = 1


@functools.cache
def sized(name, tables):
    """The candidate N = 24 of a design case, sized and predicted at every corner, once a test process."""
    return candidate(CASES / name, tables, "signoff/bandgap.toml", 24, root=ROOT)


def check_lands(entry, expected):
    """The case lands on both targets within their tolerances, and misses only the rows named."""
    assert "sizing" in entry, entry.get("problem")
    for name in ("vref", "pnp_current"):
        landing = entry["targets"][name]
        assert abs(landing["error"]) <= landing["tolerance"], (name, landing)
    assert not set(TARGETS) & set(entry["misses"])
    assert entry["misses"] == expected, entry.get("problem") or entry["misses"]


def step(tables, design, length):
    """The resistance of one trim step at a length, tt, 27 C."""
    table = Tables(tables).resistor
    width = design.number("resistor.width")
    return table.resistance(width, length + design.number("resistor.trim_step"), 27.0) - \
        table.resistance(width, length, 27.0)


def check_strings(name, entry, tables):
    """R3 from dVEB/Iq, R2 between the zero-TC ratios of the two views, and R4 from the output current, each
    within half a trim step, and a layout that the array can draw."""
    design = Design(CASES / name)
    sizing = entry["sizing"]
    folder = Tables(tables)
    strings = sizing["resistor"]["strings"]
    core = Core(sizing, folder)
    point = Point(*NOMINAL)
    half = step(tables, design, design.number("resistor.trim_least")) / 2 * 1.001

    # R3: Iq = dVEB / R3 at the target current, and about Vt ln N / Iq by hand
    current = design.number("targets.pnp_current")
    veb = [folder.pnp.lookup("veb", current, 27.0, "tt", units) for units in (1, 24)]
    r3 = core.string("r3", point)
    assert abs(r3 - (veb[0] - veb[1]) / current) <= half
    assert r3 == pytest.approx(thermal_voltage(27.0) * math.log(24) / current, rel=0.03)

    # the array draws one odd string at most and its trim segments in pairs; R2a and R2b, alike, are even
    assert sum(entry["units"] % 2 for entry in strings.values()) <= ODD_SLOTS
    assert strings["r2a"]["units"] % 2 == 0
    assert sum(entry["trim"] is not False for entry in strings.values()) % 2 == 0
    if "notes" not in entry:
        # a candidate stopped by a budget before its trim and tap were placed
        return

    # R2: K between the zero-TC ratios of the ideal core in the card and the simulated view
    ideal = entry["notes"]["zero_tc_ideal"]
    assert ideal["card"] < core.string("r2a", point) / r3 < ideal["simulated"]

    # R4: the tap at the output current gives vref, and the top lies within one unit of the middle of VA
    state = Predictor(sizing, folder).solve(*NOMINAL)
    assert abs(state["r4b"] - design.number("targets.vref") / state["i3"]) <= half
    ideal = Predictor(sizing, folder)
    middle = sum(ideal.ideal_point("tt", "typical", temp)[1] for temp in (-40.0, 125.0)) / 2
    unit = folder.resistor.resistance(design.number("resistor.width"), design.number("resistor.unit_length"), 27.0)
    # R4a is a whole count of at least one unit, two and even once another string is odd, so the top lies
    # within one unit of the middle, or above it where the least count of R4a already reaches past it
    others_odd = any(strings[name]["units"] % 2 for name in ("r2a", "r3", "r4b"))
    if strings["r4a"]["units"] == (2 if others_odd else 1):
        assert state["vtop"] >= middle - unit * state["i3"]
    else:
        assert abs(state["vtop"] - middle) <= unit * state["i3"]
    for name in ("r3", "r4b"):
        assert design.number("resistor.trim_least") <= strings[name]["trim"] <= \
            design.number("resistor.trim_least") + 2 * design.number("resistor.unit_length")
