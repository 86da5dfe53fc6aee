import copy
import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kaygap.core import Point, PredictError, Tables
from kaygap.design import CELL_OF, SERIES, TOPOLOGY, Design
from kaygap.kit import combined_library
from kaygap.predict import ROWS, TEMPS, VIEWS, Predictor, box_tempco, corner_points, evaluate, read_config
from kaygap.store import TableError

STRING_NETS = {"r2a": ("va", "vss"), "r2b": ("vb", "vss"), "r3": ("vb", "ve2"), "r4a": ("vtop", "vref"),
               "r4b": ("vref", "vss")}
NETS = {"supply": "vdd", "ground": "vss", "output": "vref", "amplifier_output": "vg", "node_a": "va",
        "node_b": "vb", "q2_emitter": "ve2", "r4_top": "vtop", "amplifier_diode": "vd", "tail": "vt",
        "bias": "vbn"}
CELLS = {"pnp": {"cell": "pnp_array", "nets": ["va", "ve2", "vss"]},
         "res": {"cell": "res_array", "nets": ["va", "vb", "ve2", "vtop", "vref", "vss"]}}

# the bias at which a unit's current is read for its gm/ID: drain-source voltage of the pair and the tail
PAIR_VDS = 0.6
TAIL_VDS = 0.3
NOMINAL = ("tt", "typical", 1.8, 27.0)

# the trim is placed from box tempcos on this coarser grid, then every figure is predicted on the full one
TRIM_TEMPS = tuple(float(temp) for temp in range(-40, 126, 15))
TRIM_STEPS = 12
BALANCE = 0.05
PASSES = 4

# the least K error that the trim's rounding may leave
RATIO_TOLERANCE = 0.002

# a start-up whose kick device carries more than this share of the branch current at rest has not released
KICK_SHARE = 0.01

# a candidate whose least margin is within this of the best is as good, and the smaller ratio is kept
TIE = 0.01

HEADROOM_FIGURES = ("tail_headroom", "output_headroom", "mirror_headroom", "tail_headroom_low_supply",
                    "output_headroom_low_supply", "mirror_headroom_low_supply")


class SizeError(PredictError):
    pass


class Miss(SizeError):
    """A candidate that misses a figure before it is predicted at every corner, with the sizing that it had
    reached, if any."""

    def __init__(self, figure, problem, sizing=None):
        super().__init__(f"{figure}: {problem}")
        self.figure = figure
        self.sizing = sizing


# sizing

def pnp_side(ratio):
    """Rows and columns of the PNP array: Q1 at the centre, Q2 around it, a ring of dummies."""
    return round(math.sqrt(ratio + 1)) + 2


def unit_current(tables, shape, gm_id, vds, point):
    """The current of one unit at a gm/ID, from the unit's own table."""
    table = tables.unit(shape["device"], shape["w"], shape["l"])
    try:
        return float(table.lookup("id", shape["l"], vds, temp=point.temp, corner=point.process, gm_id=gm_id))
    except (ValueError, IndexError):
        raise SizeError(f"{shape['device']} w={shape['w']:g} l={shape['l']:g} does not reach gm/ID {gm_id:g} "
                        f"at a drain-source voltage of {vds:g} V") from None


def sizing_of(design, ratio, counts, strings, trim, vref, trims=None):
    """The sizing file's contents, with the keys of design/bandgap_hand.json. The R2 pair shares the trim
    length trim; trims gives R3 and R4b their own."""
    trims = trims or {}
    resistor = design.get("resistor")
    mos = {}
    for name, (section, role, about, drain, gate, source, body) in TOPOLOGY.items():
        shape = design.unit(f"startup.{name}" if role == "startup" else role)
        count = design.get(f"startup.{name}.count") if role == "startup" else counts[name]
        mos[name] = {"section": section, "cell": CELL_OF[name], "about": about, "device": shape["device"], "w": shape["w"],
                     "l": shape["l"], "count": int(count), "drain": drain, "gate": gate, "source": source,
                     "body": body}
        if name in SERIES:
            mos[name]["series"] = True
    side = pnp_side(ratio)
    return {
        "source": f"kaygap size from {design.path}",
        "pnp": {"device": design.get("pnp.device"), "ratio": ratio, "rows": side, "columns": side},
        "resistor": {"device": resistor["device"], "width": float(resistor["width"]),
                     "unit_length": float(resistor["unit_length"]), "trim_length": float(trim),
                     "dummies_each_end": int(resistor["dummies_each_end"]),
                     "strings": {name: {"from": STRING_NETS[name][0], "to": STRING_NETS[name][1],
                                        "units": int(units),
                                        "trim": name in ("r2a", "r2b") or trims.get(name, False)}
                                 for name, units in strings.items()}},
        "mos": mos,
        "vref_design": round(float(vref), 3),
        "nets": dict(NETS),
        "cells": copy.deepcopy(CELLS),
    }


class Sizer:
    """Sizes the block for one PNP ratio from the tables and the design file."""

    def __init__(self, design, tables, points):
        self.design, self.tables, self.points = design, tables, points
        self.width = design.number("resistor.width")
        self.unit_length = design.number("resistor.unit_length")
        self.trim_least = design.number("resistor.trim_least")
        self.trim_step = design.number("resistor.trim_step")
        self.nominal = Point(*NOMINAL)

    def resistance(self, length, point=None):
        point = point or self.nominal
        return self.tables.resistor.resistance(self.width, length, point.temp, point.sheet, point.view)

    # resistor strings

    def r3_wanted(self, ratio):
        """R3 from Iq = dVEB/R3 at the target current, tt, 27 C."""
        pnp, current = self.tables.pnp, self.design.number("targets.pnp_current")
        step = pnp.lookup("veb", current, 27.0, "tt", 1) - pnp.lookup("veb", current, 27.0, "tt", ratio)
        return step / current

    def split(self, resistance, name, even=False):
        """A resistance as whole units and a trim segment between trim_least and one unit longer; a string
        shorter than one unit and the least trim is its trim segment alone.

        With even, an odd count gives one unit to its trim, which then lies up to two units above trim_least, so
        that the string leaves the middle slot of the array to the one string that may be odd.
        """
        unit = self.resistance(self.unit_length)
        units = math.floor((resistance - self.resistance(self.trim_least)) / unit)
        if units < 0:
            raise Miss("resistor_range", f"{name} of {resistance / 1e3:.2f} kohm is shorter than a trim segment of "
                                         f"{self.trim_least:g} um")
        if even and units % 2:
            units -= 1
        return units, self.trim_for(resistance - units * unit)

    def trimmed(self, resistance, name, even=False):
        """(units, trim length) of a string that must land on a resistance, the trim on the design's step."""
        units, trim = self.split(resistance, name, even)
        return units, round(trim / self.trim_step) * self.trim_step

    def tap(self, current, middle, strings):
        """R4 for an output current: R4b with a trim segment so that the tap gives the target vref, and R4a in
        whole units so that the top of R4 lies nearest to middle. Of R2, R3, R4a and R4b only one string may have
        an odd unit count, so R4b gives up a unit to its trim and R4a takes the nearest even count once another
        string is odd."""
        unit = self.resistance(self.unit_length)
        odd = any(strings[name] % 2 for name in ("r2a", "r3"))
        units, trim = self.trimmed(self.design.number("targets.vref") / current, "R4b", even=odd)
        wanted = (middle / current - units * unit - self.resistance(trim)) / unit
        if odd or units % 2:
            top = max(2, 2 * math.floor(wanted / 2 + 0.5))
        else:
            top = max(1, math.floor(wanted + 0.5))
        return top, units, trim

    def place_tap(self, sizing, middle):
        """R4a, R4b and R4b's trim from the output current solved at tt, 27 C, again until they stay, because
        the top of R4 moves the output mirror's drain voltage and so its current."""
        strings = sizing["resistor"]["strings"]
        for _ in range(PASSES):
            state = Predictor(sizing, self.tables).solve(*NOMINAL)
            top, units, trim = self.tap(state["i3"], middle,
                                        {name: entry["units"] for name, entry in strings.items()})
            if (top, units, trim) == (strings["r4a"]["units"], strings["r4b"]["units"], strings["r4b"]["trim"]):
                return state
            strings["r4a"]["units"], strings["r4b"]["units"], strings["r4b"]["trim"] = top, units, trim
        raise SizeError(f"the tap of R4 did not settle in {PASSES} passes")

    def trim_for(self, resistance):
        """The trim length of a resistance, by the table's linear form in length."""
        short, long = self.trim_least, self.trim_least + self.unit_length
        low, high = self.resistance(short), self.resistance(long)
        return short + (resistance - low) / (high - low) * (long - short)

    def counts(self, branch, vdd_less_va, compensation):
        """Unit counts of the mirrors, amplifier and tail from the gm/ID of each unit at tt, 27 C."""
        design, tables, point = self.design, self.tables, self.nominal
        mirror = unit_current(tables, design.unit("mirror"), design.number("mirror.gm_id"), vdd_less_va, point)
        tail = unit_current(tables, design.unit("tail"), design.number("tail.gm_id"), TAIL_VDS, point)
        pair = unit_current(tables, design.unit("pair"), design.number("pair.gm_id"), PAIR_VDS, point)
        outputs = max(1, round(branch / mirror))
        density = branch / outputs
        bias = max(1, round(design.number("mirror.bias") * outputs))
        diode = max(1, round(bias * density / tail))
        tails = max(1, round(design.number("tail.current") * branch / tail))
        side = tails / diode * bias * density / 2
        return {"m1": outputs, "m2": outputs, "m3": outputs, "m4": bias, "mla": max(1, round(side / density)),
                "mlb": max(1, round(side / density)), "mia": max(1, round(side / pair)),
                "mib": max(1, round(side / pair)), "mt": tails, "mb": diode, "mc": compensation}

    # closed loop

    def worst_tempcos(self, predictor):
        """The greatest box tempco over the corners, in each resistor view, on the coarse grid."""
        worst = {}
        for view in VIEWS:
            worst[view] = max(box_tempco(TRIM_TEMPS, [predictor.solve(process, sheet, vdd, temp, view)["vref"]
                                                      for temp in TRIM_TEMPS])
                              for _, process, sheet, vdd in self.points)
        return worst

    def place_trim(self, sizing):
        """The R2 length at which both views reach the same worst tempco, as units and a trim segment.

        The simulated view's tempco falls as R2 grows towards its optimum and the card view's rises, so their
        difference is solved for over one unit of trim, and a crossing outside it moves a unit in or out. An odd
        count then gives a unit to the trim, as split does with even.
        """
        predictor = Predictor(sizing, self.tables)
        strings = sizing["resistor"]["strings"]

        def difference(trim):
            predictor.core.trim_length = trim
            worst = self.worst_tempcos(predictor)
            return worst["simulated"] - worst["card"], worst

        for _ in range(PASSES):
            short, long = self.trim_least, self.trim_least + self.unit_length
            low, high = difference(short)[0], difference(long)[0]
            if low < 0 and high < 0:
                self.move_unit(strings, predictor, -1)
            elif low > 0 and high > 0:
                self.move_unit(strings, predictor, +1)
            else:
                break
        else:
            raise SizeError("no trim length gives both resistor views the same worst tempco")
        # false position with the Illinois halving, because the difference is nearly straight in the trim
        side = 0
        for _ in range(TRIM_STEPS):
            middle = long - high * (long - short) / (high - low)
            value, _ = difference(middle)
            if value > 0:
                short, low = middle, value
                high, side = (high / 2, 1) if side == 1 else (high, 1)
            else:
                long, high = middle, value
                low, side = (low / 2, -1) if side == -1 else (low, -1)
            if long - short < BALANCE:
                break
        balance = (short + long) / 2
        balance = self.fold(strings, predictor, balance)
        trim = round(balance / self.trim_step) * self.trim_step
        units = strings["r2a"]["units"]
        r3 = predictor.core.string("r3", self.nominal)
        target = (units * self.resistance(self.unit_length) + self.resistance(balance)) / r3
        ratio = (units * self.resistance(self.unit_length) + self.resistance(trim)) / r3
        if abs(ratio / target - 1) > RATIO_TOLERANCE:
            raise SizeError(f"the trim step of {self.trim_step:g} um sets R2/R3 to {ratio:.4f} against "
                            f"{target:.4f}, more than {RATIO_TOLERANCE:.1%} apart")
        _, worst = difference(trim)
        predictor.core.trim_length = trim
        return trim, {"balance": balance, "ratio_target": target, "ratio": ratio, "worst_tempco": worst}

    def fold(self, strings, predictor, trim):
        """The R2 trim length once an odd count of R2 has given a unit to it: R2a and R2b cannot both take the
        middle slot of the array, so their shared trim then lies up to two units above trim_least."""
        if strings["r2a"]["units"] % 2 == 0:
            return trim
        self.move_unit(strings, predictor, -1)
        return self.trim_for(self.resistance(trim) + self.resistance(self.unit_length))

    def move_unit(self, strings, predictor, step):
        units = strings["r2a"]["units"] + step
        if units < 0:
            raise SizeError("R2 would need less than its trim segment alone to balance the two views' tempco")
        for name in ("r2a", "r2b"):
            strings[name]["units"] = units
        predictor.core.strings = strings

    def compensation(self, sizing):
        """The least count of compensation units whose worst phase margin meets the design's target."""
        target = self.design.number("targets.phase_margin")
        least, most = self.design.get("compensation.least"), self.design.get("compensation.most")
        order = [(process, sheet, vdd, temp) for _, process, sheet, vdd in self.points for temp in TEMPS]
        for count in range(least, most + 1):
            sizing["mos"]["mc"]["count"] = count
            predictor = Predictor(sizing, self.tables)
            for index, (process, sheet, vdd, temp) in enumerate(order):
                margin = predictor.model(process, sheet, vdd, temp).loop()[0]
                if margin < target:
                    # the corner that failed is tried first with the next count
                    order.insert(0, order.pop(index))
                    break
            else:
                return count
        raise Miss("phase_margin_target", f"{most} compensation units leave less than {target:g} deg", sizing)

    def check_supply(self, sizing):
        """Refuses a first sizing whose supply current at tt, 27 C already exceeds the design's target in
        either view, before the trim and the corners are worked out."""
        target = self.design.number("targets.supply_current")
        predictor = Predictor(sizing, self.tables)
        for view in VIEWS:
            current = predictor.solve(*NOMINAL, view=view)["idd"] * 1e6
            if current > target:
                raise Miss("supply_current_card_target" if view == "card" else "supply_current_target",
                           f"draws {current:.2f} uA at tt, 27 C in the {view} view, above the target of "
                           f"{target:g} uA", sizing)

    def size(self, ratio):
        """(sizing, notes) for one PNP ratio."""
        design, tables = self.design, self.tables
        r3_units, r3_trim = self.trimmed(self.r3_wanted(ratio), "R3")
        trims = {"r3": r3_trim, "r4b": self.trim_least}
        r3 = r3_units * self.resistance(self.unit_length) + self.resistance(r3_trim)
        vref = design.number("targets.vref")

        # zero-TC ratio of the ideal core along Iq(T), both views, and R2 from their mean
        provisional = sizing_of(design, ratio, dict.fromkeys(TOPOLOGY, 1),
                                {"r2a": 1, "r2b": 1, "r3": r3_units, "r4a": 1, "r4b": 1}, self.trim_least, vref, trims)
        ideal = Predictor(provisional, tables)
        zero_tc = {view: ideal.zero_tc_ratio("tt", "typical", view) for view in VIEWS}
        r2_units, trim = self.split(r3 * sum(zero_tc.values()) / 2, "R2", even=True)

        # R4 puts its top at the middle of VA over temperature, and the tap gives vref
        along = {temp: ideal.ideal_point("tt", "typical", temp)[:2] for temp in (-40.0, 27.0, 125.0)}
        iq, va = along[27.0]
        r2 = r2_units * self.resistance(self.unit_length) + self.resistance(trim)
        branch = iq + va / r2
        middle = (along[-40.0][1] + along[125.0][1]) / 2
        strings = {"r2a": r2_units, "r2b": r2_units, "r3": r3_units}
        strings["r4a"], strings["r4b"], trims["r4b"] = self.tap(branch, middle, strings)

        # counts and trim until neither moves; the compensation follows the loop it closes
        compensation = design.get("compensation.least")
        counts = self.counts(branch, 1.8 - va, compensation)
        self.check_supply(sizing_of(design, ratio, counts, strings, trim, vref, trims))
        notes = {}
        for _ in range(PASSES):
            sizing = sizing_of(design, ratio, counts, strings, trim, vref, trims)
            trim, notes = self.place_trim(sizing)
            strings = {name: entry["units"] for name, entry in sizing["resistor"]["strings"].items()}
            sizing["resistor"]["trim_length"] = trim
            state = Predictor(sizing, tables).solve(*NOMINAL)
            moved = self.counts(state["i1"], 1.8 - state["va"], compensation)
            if moved == counts:
                break
            counts = moved
        else:
            raise SizeError(f"N = {ratio}: the unit counts did not settle in {PASSES} passes")
        # the tap first, which leaves the loop as it was, so that a compensation miss carries the final R4
        state = self.place_tap(sizing, middle)
        sizing["mos"]["mc"]["count"] = self.compensation(sizing)
        sizing["vref_design"] = round(state["vref"], 3)
        sizing["targets"] = landing(design, state)
        notes.update(zero_tc_ideal=zero_tc, r3_wanted=self.r3_wanted(ratio), branch_current=state["i1"],
                     iq=state["iq1"])
        return sizing, notes


def landing(design, state):
    """Vref and the current of each PNP branch at tt, 27 C beside the design's targets and tolerances."""
    found = {}
    for name, reached in (("vref", [state["vref"]]), ("pnp_current", [state["iq1"], state["iq2"]])):
        target, tolerance = design.number(f"targets.{name}"), design.number(f"targets.{name}_tolerance", most=1.0)
        error = max((value / target - 1 for value in reached), key=abs)
        found[name] = {"target": target, "reached": reached[0] if len(reached) == 1 else reached,
                       "error": error, "tolerance": tolerance}
    return found


# judging the candidates

def kick_shares(predictor, points):
    """The kick device's current at rest as a share of the branch current, at every corner and temperature."""
    shares = {}
    for name, process, sheet, vdd in points:
        for temp in TEMPS:
            model = predictor.model(process, sheet, vdd, temp)
            shares.setdefault(name, {})[f"{temp:g}"] = model.values["mk"]["id"] / model.state["i1"]
    return shares


def margins(result, design, kicks):
    """Each row's margin as a share of its limit, and each budget's as a share of its target, signed so
    that a negative margin is a miss."""
    rows = {}
    for figure, verdict in result["verdicts"].items():
        if figure not in ROWS:
            continue
        limit, value = verdict["limit"], verdict["value"]
        rows[figure] = (limit - value) / limit if verdict["bound"] == "max" else (value - limit) / limit
    figures = result["figures"]
    budgets = {}
    supply = design.number("targets.supply_current")
    for figure in ("supply_current", "supply_current_card"):
        worst = max(value for corner in figures[figure].values() for value in corner.values())
        budgets[f"{figure}_target"] = (supply - worst) / supply
    target = design.number("targets.phase_margin")
    worst = min(value for corner in figures["phase_margin"].values() for value in corner.values())
    budgets["phase_margin_target"] = (worst - target) / target
    headroom = design.number("targets.headroom")
    least = min(value for figure in HEADROOM_FIGURES for corner in figures[figure].values()
                for value in corner.values())
    budgets["headroom"] = (least - headroom) / headroom
    worst = max(value for corner in kicks.values() for value in corner.values())
    budgets["startup_release"] = (KICK_SHARE - worst) / KICK_SHARE
    return rows, budgets


def target_budgets(targets):
    """The margin of Vref and of the PNP branch current against their tolerances, as a share of each
    tolerance, negative where the sizing lands outside it."""
    return {f"{name}_target": (targets[name]["tolerance"] - abs(targets[name]["error"])) / targets[name]["tolerance"]
            for name in ("vref", "pnp_current")}


def landing_text(targets):
    """Vref and Iq reached beside their targets, as kaygap size prints them."""
    vref, current = targets["vref"], targets["pnp_current"]
    reached = current["reached"] if isinstance(current["reached"], list) else [current["reached"]]
    return (f"vref {vref['reached']:.4f} V for {vref['target']:g} V ({vref['error']:+.2%}, tolerance "
            f"{vref['tolerance']:.1%}), Iq {' and '.join(f'{value * 1e6:.3f}' for value in reached)} uA for "
            f"{current['target'] * 1e6:g} uA ({current['error']:+.2%}, tolerance {current['tolerance']:.1%})")


def least(rows):
    """The row of least margin, the first by name on a tie."""
    if not rows:
        raise SizeError("no row to judge the candidate by")
    return min(rows, key=lambda figure: (rows[figure], figure))


def misses(rows, budgets, margin, sizing=None):
    """The figures that miss: a row below the design's margin, a budget below zero, and a resistor array
    that the layout cannot draw, because its strings are mirrored about one middle slot that a single odd
    string may take."""
    found = [figure for figure, value in rows.items() if value < margin]
    found += [figure for figure, value in budgets.items() if value < 0]
    if sizing is not None:
        odd = [name for name, entry in sizing["resistor"]["strings"].items() if entry["units"] % 2]
        if len(odd) > 1:
            found.append("res_array_layout")
    return sorted(found)


def pick(candidates):
    """The candidate to keep: of those that miss nothing, the smallest ratio whose least row margin is within
    TIE of the greatest, because a larger array must buy margin. Each candidate is a dict of ratio, least
    (margin) and misses."""
    meeting = [candidate for candidate in candidates if not candidate["misses"]]
    if not meeting:
        reasons = "; ".join(candidate.get("problem") or f"N = {candidate['ratio']} misses "
                            f"{', '.join(candidate['misses'])}" for candidate in candidates)
        raise SizeError(f"no candidate meets every row and budget: {reasons}")
    best = max(candidate["least"] for candidate in meeting)
    return min((candidate for candidate in meeting if candidate["least"] >= best - TIE),
               key=lambda candidate: candidate["ratio"])


def candidate(design_path, tables_folder, config, ratio, root=".", kit=None):
    """One candidate sized and predicted at every corner; run in a worker of its own."""
    design = Design(design_path)
    corners, specs = read_config(Path(root) / config, root)
    points = corner_points(corners)
    tables = Tables(tables_folder, kit)
    sizer = Sizer(design, tables, points)
    try:
        sizing, notes = sizer.size(ratio)
    except Miss as miss:
        entry = failed(ratio, miss.figure, miss, miss.sizing)
        if miss.sizing is not None:
            # the Vref and Iq of the sizing that the candidate had reached when it missed
            try:
                entry["targets"] = landing(design, Predictor(miss.sizing, tables).solve(*NOMINAL))
            except (PredictError, TableError) as error:
                entry["problem"] += f"; its vref and Iq do not solve: {error}"
            else:
                entry["problem"] += f"; at the sizing it had reached, {landing_text(entry['targets'])}"
        return entry
    except (PredictError, TableError) as error:
        return failed(ratio, "sizing", error)
    try:
        predictor = Predictor(sizing, tables)
        result = evaluate(predictor, points, specs, report=lambda line: None)
        kicks = kick_shares(predictor, points)
        rows, budgets = margins(result, design, kicks)
        budgets.update(target_budgets(sizing["targets"]))
        least_row = least(rows)
    except (PredictError, TableError) as error:
        return failed(ratio, "prediction", error, sizing, notes)
    return {"ratio": ratio, "sizing": sizing, "notes": notes, "rows": rows, "budgets": budgets, "kicks": kicks,
            "least": rows[least_row], "least_row": least_row, "targets": sizing["targets"],
            "misses": misses(rows, budgets, design.number("targets.margin"), sizing),
            "verdicts": result["verdicts"], "figures": result["figures"],
            "swings": {view: result["figures"][f"vref_swing{suffix}"] for view, suffix in zip(VIEWS, ("", "_card"))}}


def failed(ratio, figure, error, sizing=None, notes=None):
    """A candidate that an error stopped, missing the figure named after the step that failed."""
    problem = str(error)
    if not problem.startswith(f"{figure}: "):
        problem = f"{figure}: {problem}"
    entry = {"ratio": ratio, "misses": [figure], "problem": f"N = {ratio} misses {problem}", "least": None}
    if sizing is not None:
        entry["sizing"] = sizing
    if notes is not None:
        entry["notes"] = notes
    return entry


def candidate_path(out, ratio):
    """Where the sizing of one candidate is written, beside the kept one."""
    return out.with_name(f"{out.stem}_n{ratio}{out.suffix}")


def size(design_path, tables_folder, out, jobs=None, report=print, root=".", kit=None):
    design = Design(design_path)
    kit = kit or design.get("kit")
    combined_library(kit)
    Tables(tables_folder, kit)
    config = design.get("config")
    read_config(Path(root) / config, root)
    ratios = design.ratios()

    jobs = max(1, min(jobs or len(ratios), len(ratios)))
    if jobs == 1:
        found = [candidate(design_path, tables_folder, config, ratio, root, kit) for ratio in ratios]
    else:
        with ProcessPoolExecutor(jobs) as pool:
            futures = [pool.submit(candidate, design_path, tables_folder, config, ratio, root, kit)
                       for ratio in ratios]
            found = [future.result() for future in futures]
    for entry in found:
        report(candidate_line(entry) if "verdicts" in entry else entry["problem"])

    # every candidate's sizing is written, kept or not, so that a missed one can be netlisted and simulated
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    for stale in out.parent.glob(f"{out.stem}_n*{out.suffix}"):
        stale.unlink()
    for entry in found:
        if "sizing" in entry:
            entry["sizing"]["source"] = f"kaygap size from {design_path}, N = {entry['ratio']}"
            write_json(candidate_path(out, entry["ratio"]), entry["sizing"])

    try:
        kept = pick(found)
    except SizeError as error:
        kept, reason = None, str(error)
    else:
        reason = (f"kept N = {kept['ratio']}: every row keeps {design.number('targets.margin'):.0%} of its limit "
                  f"and every budget is met, and no larger ratio that does so has a least margin more than "
                  f"{TIE:.0%} above its {kept['least']:.1%} ({kept['least_row']})")
        report(reason)
    record = {"design": str(design_path), "kept": kept and kept["ratio"], "reason": reason,
              "candidates": [{name: entry[name] for name in ("ratio", "problem", "notes", "targets", "rows", "budgets",
                                                              "kicks", "least", "least_row", "misses", "verdicts",
                                                              "swings", "sizing")
                              if name in entry} for entry in found]}
    write_json(out.with_name("candidates.json"), record)
    if kept is None:
        out.unlink(missing_ok=True)
        raise SizeError(reason)

    sizing = dict(kept["sizing"])
    sizing["source"] = f"kaygap size from {design_path}, N = {kept['ratio']} of {', '.join(map(str, ratios))}"
    write_json(out, sizing)
    report(f"size: written to {out} and {out.with_name('candidates.json')}, each candidate's sizing beside them")
    return record


def candidate_line(entry):
    notes = entry["notes"]
    strings = entry["sizing"]["resistor"]["strings"]
    mos = entry["sizing"]["mos"]
    verdicts = entry["verdicts"]
    shown = ", ".join(f"{figure} {verdicts[figure]['value']:.4g}" for figure in ROWS)
    state = "misses " + ", ".join(entry["misses"]) if entry["misses"] else "meets every row and budget"
    return (f"N = {entry['ratio']}: R3 {strings['r3']['units']} units + {strings['r3']['trim']:g} um, R2 "
            f"{strings['r2a']['units']} units + {entry['sizing']['resistor']['trim_length']:g} um "
            f"(K {notes['ratio']:.4f}), R4 {strings['r4a']['units']} + {strings['r4b']['units']} units + "
            f"{strings['r4b']['trim']:g} um, mirrors {mos['m1']['count']}, pair {mos['mia']['count']}, Ccomp "
            f"{mos['mc']['count']}; {landing_text(entry['targets'])}; {shown}; least margin "
            f"{entry['least']:.1%} ({entry['least_row']}); {state}")


def write_json(path, data):
    part = path.with_suffix(path.suffix + ".part")
    part.write_text(json.dumps(data, indent=1, default=float) + "\n")
    part.replace(path)
