import json
import math
import tomllib
from pathlib import Path

import numpy as np

from kaygap.core import PARAMETERS, STRINGS, Core, Point, PredictError, Tables, load_design, thermal_voltage
from kaygap.mismatch import BODY, EMITTER_SPREAD, HEAD
from kaygap.smallsignal import Model

TEMPS = (-40.0, 27.0, 125.0)
SWEEP = tuple(float(temp) for temp in range(-40, 126, 5))
SUPPLIES = tuple(round(1.62 + 0.04 * step, 2) for step in range(10))
LOW_SUPPLY = SUPPLIES[0]
HEADROOMS = ("tail", "output", "mirror")
SPREAD_TEMP = 27.0
VIEWS = ("simulated", "card")

# figures judged against a row of the specification, and the row that holds its limit
ROWS = {"tempco": "tempco", "tempco_card": "tempco_card", "supply_current": "supply_current",
        "supply_current_card": "supply_current_card", "line": "line", "spread": "spread", "noise": "noise",
        "noise_card": "noise_card", "psrr": "psrr", "phase_margin": "phase_margin"}
UNITS = {"vref": "V", "tempco": "ppm/C", "tempco_card": "ppm/C", "vref_swing": "mV", "vref_swing_card": "mV",
         "supply_current": "uA", "supply_current_card": "uA", "line": "mV/V", "spread": "sigma/mean", "offset": "mV",
         "offset_gain_top": "V/V", "offset_gain_tap": "V/V", "tail_headroom": "V", "output_headroom": "V",
         "mirror_headroom": "V", "tail_headroom_low_supply": "V", "output_headroom_low_supply": "V",
         "mirror_headroom_low_supply": "V", "zero_tc_ratio": "", "zero_tc_ratio_card": "", "noise": "nV/rtHz",
         "noise_without_body": "nV/rtHz", "noise_card": "nV/rtHz", "psrr": "dB", "phase_margin": "deg",
         "crossing": "kHz", "loop_gain_dc": "dB", "node_a_impedance": "kohm", "node_b_impedance": "kohm",
         "supply_gain_real": "uV/V", "supply_gain_imag": "uV/V"}
SMALL_SIGNAL = ("noise", "noise_without_body", "noise_card", "psrr", "supply_gain_real", "supply_gain_imag",
                "phase_margin", "crossing", "loop_gain_dc", "node_a_impedance", "node_b_impedance")

# noise sources whose names end so are the resistor bodies that the noise bench restores
BODY_NOISE = " body"
LARGEST = 3

# ideal-amplifier scan of the zero-TC ratio
RATIO_STEPS = np.arange(3.0, 12.0, 0.0005)


def key(temp):
    return f"{temp:g}"


def read_config(path, root="."):
    """Corners and specification rows of a signoff configuration and the files it includes, whose paths are
    relative to the project's root."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PredictError(f"no configuration {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PredictError(f"{path} is not TOML: {error}") from None
    included = config.get("include", [])
    corners, specs = [], {}
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_specs = read_config(Path(root) / name, root)
        corners += more_corners
        specs.update(more_specs)
    corners += config.get("corner", [])
    for spec in config.get("spec", []):
        if "name" not in spec:
            raise PredictError(f"{path}: a spec row has no name")
        specs[spec["name"]] = spec
    return corners, specs


def corner_points(corners):
    """(name, process, sheet, vdd) of every corner, refusing one that the tables cannot place."""
    points = []
    for corner in corners:
        try:
            name, process = corner["name"], corner["process"]
        except KeyError as error:
            raise PredictError(f"a corner gives no {error.args[0]}") from None
        if corner.get("res", "typical") != corner.get("cap", "typical"):
            raise PredictError(f"corner {name} moves res and cap apart, which the combined library cannot pair")
        points.append((name, process, corner.get("res", "typical"), float(corner.get("vdd", 1.8))))
    if not points:
        raise PredictError("the configuration gives no corner")
    return points


def swing(temps, values):
    """vref at the hottest point less vref at the coldest, in mV, signed."""
    temps = list(temps)
    return float(values[temps.index(max(temps))] - values[temps.index(min(temps))]) * 1e3


def box_tempco(temps, values):
    values = np.asarray(values, dtype=float)
    return float((values.max() - values.min()) / values.mean() / (max(temps) - min(temps)) * 1e6)


class Predictor:
    def __init__(self, design, tables):
        self.design = design
        self.tables = tables
        self.core = Core(design, tables)

    def solve(self, process, sheet, vdd, temp, view="simulated", mismatch=None):
        return self.core.solve(Point(process, sheet, vdd, temp, view), mismatch)

    # temperature

    def tempco(self, process, sheet, vdd, view):
        vref = [self.solve(process, sheet, vdd, temp, view)["vref"] for temp in SWEEP]
        return box_tempco(SWEEP, vref), vref

    def ideal_point(self, process, sheet, temp, view="simulated"):
        """(Iq, VEB1, R3, R4) of the core with an ideal amplifier and ideal mirrors, where Iq = dVEB/R3."""
        core, pnp = self.core, self.tables.pnp
        point = Point(process, sheet, 1.8, temp, view)
        r3, r4 = core.string("r3", point), core.string("r4a", point) + core.string("r4b", point)
        current = thermal_voltage(temp) * math.log(core.ratio) / r3
        for _ in range(100):
            moved = (pnp.lookup("veb", current, temp, process, 1, sheet)
                     - pnp.lookup("veb", current, temp, process, core.ratio, sheet)) / r3 - current
            current += moved
            if abs(moved) < 1e-16:
                break
        else:
            raise PredictError(f"the ideal core did not settle at {process}, {temp:g} C")
        return current, pnp.lookup("veb", current, temp, process, 1, sheet), r3, r4

    def zero_tc_ratio(self, process, sheet, view):
        """The R2/R3 of least box tempco with an ideal amplifier and ideal mirrors, along Iq(T)."""
        rows = [self.ideal_point(process, sheet, temp, view) for temp in SWEEP]
        current, veb, r3, r4 = (np.array(column)[:, None] for column in zip(*rows))
        vtop = r4 * (current + veb / (RATIO_STEPS[None, :] * r3))
        spread = (vtop.max(axis=0) - vtop.min(axis=0)) / vtop.mean(axis=0)
        best = int(np.argmin(spread))
        if best in (0, len(RATIO_STEPS) - 1):
            raise PredictError(f"the zero-TC ratio lies outside {RATIO_STEPS[0]:g} to {RATIO_STEPS[-1]:g}")
        return float(RATIO_STEPS[best])

    # supply

    def line(self, process, sheet, temp):
        vref = [self.solve(process, sheet, vdd, temp)["vref"] for vdd in SUPPLIES]
        return (max(vref) - min(vref)) / (SUPPLIES[-1] - SUPPLIES[0]) * 1e3

    # mismatch

    def sigmas(self, process, sheet, vdd, temp):
        """One sigma of every mismatch parameter at the operating point."""
        core, table = self.core, self.tables.mismatch
        point = Point(process, sheet, vdd, temp)
        state = core.solve(point)
        groups = core.groups

        def offset(group):
            device = group.device.removeprefix("sky130_fd_pr__")
            return table.coefficient_at(f"{device}_vgs", group.width, group.length) / math.sqrt(group.area())

        def gm_id(name, vgs, vds):
            return groups[name].gm_id(vgs, vds, point)

        result = {"pair": math.sqrt(offset(groups["mia"]) ** 2 + offset(groups["mib"]) ** 2)}
        load = gm_id("mla", state["vsgd"], state["vsgd"])
        result["load"] = load * math.sqrt(offset(groups["mla"]) ** 2 + offset(groups["mlb"]) ** 2)
        for name, node in (("m1", "va"), ("m2", "vb"), ("m3", "vtop"), ("m4", "vbn")):
            result[name] = gm_id(name, state["vsg"], vdd - state[node]) * offset(groups[name])
        tail = gm_id("mt", state["vbn"], state["vtail"])
        result["tail"] = tail * math.sqrt(offset(groups["mt"]) ** 2 + offset(groups["mb"]) ** 2)

        emitter = table.coefficient(EMITTER_SPREAD)
        result["q1"] = emitter
        result["q2"] = emitter / math.sqrt(core.ratio)

        for name in STRINGS:
            result[name] = self.string_sigma(name, point)
        return result

    def string_sigma(self, name, point):
        """sigma(R)/R of a resistor string from the body and head mismatch of each segment."""
        core, resistor = self.core, self.tables.resistor
        width = core.res_width
        lengths = core.segments(name)
        head = resistor.head(width, point.temp, point.sheet)
        variance, total = 0.0, 0.0
        for length in lengths:
            whole = resistor.resistance(width, length, point.temp, point.sheet, point.view)
            body = whole - 2 * head
            variance += (body * self.tables.mismatch.coefficient_at(BODY, width, length) / math.sqrt(width * length)) ** 2
            variance += 2 * (head * self.tables.mismatch.coefficient_at(HEAD, width, length) / math.sqrt(width)) ** 2
            total += whole
        return math.sqrt(variance) / total

    def spread(self, process, sheet, vdd, temp):
        """sigma(Vref)/mean, sigma(VA - VB) and each parameter's share, from a one-sigma step either way."""
        sigmas = self.sigmas(process, sheet, vdd, temp)
        nominal = self.solve(process, sheet, vdd, temp)
        terms = {}
        for name in PARAMETERS:
            high = self.solve(process, sheet, vdd, temp, mismatch={name: sigmas[name]})
            low = self.solve(process, sheet, vdd, temp, mismatch={name: -sigmas[name]})
            terms[name] = {"sigma": sigmas[name], "vref": (high["vref"] - low["vref"]) / 2,
                           "offset": (high["offset"] - low["offset"]) / 2}
        vref = math.sqrt(sum(term["vref"] ** 2 for term in terms.values()))
        offset = math.sqrt(sum(term["offset"] ** 2 for term in terms.values()))
        return vref / nominal["vref"], offset, terms

    def offset_gain(self, process, sheet, vdd, temp, step=0.5e-3):
        """dVtop/dVoff and dVref/dVoff of the linearised core, Voff = VA - VB, from a step of the pair offset."""
        high = self.solve(process, sheet, vdd, temp, mismatch={"pair": step})
        low = self.solve(process, sheet, vdd, temp, mismatch={"pair": -step})
        moved = high["offset"] - low["offset"]
        return (high["vtop"] - low["vtop"]) / moved, (high["vref"] - low["vref"]) / moved

    # small signal

    def model(self, process, sheet, vdd, temp, view="simulated"):
        point = Point(process, sheet, vdd, temp, view)
        return Model(self.core, self.core.solve(point), point, split=True)

    def small_signal(self, process, sheet, vdd, temp):
        """Noise in both views, with the sources of the simulated view, PSRR and the loop at one point."""
        model = self.model(process, sheet, vdd, temp)
        noise, sources = model.noise()
        margin, crossing, gain = model.loop()

        # the rejection in dB hides the sign of vref/vdd, which passes through zero near 27 C
        supply = model.supply_gain()
        figures = {"noise": noise, "noise_without_body": without_body(sources), "psrr": model.psrr(),
                   "supply_gain_real": supply.real * 1e6, "supply_gain_imag": supply.imag * 1e6,
                   "phase_margin": margin, "crossing": crossing / 1e3, "loop_gain_dc": gain,
                   "node_a_impedance": model.node_impedance(model.nets["node_a"]).real / 1e3,
                   "node_b_impedance": model.node_impedance(model.nets["node_b"]).real / 1e3,
                   "noise_card": self.model(process, sheet, vdd, temp, "card").noise()[0]}
        return figures, sources

    def headroom(self, process, sheet, vdd, temp):
        point = Point(process, sheet, vdd, temp)
        return self.core.headroom(self.core.solve(point), point)


def without_body(sources):
    """Total noise in nV/rtHz of the sources other than the resistor bodies."""
    return math.sqrt(sum(value ** 2 for source, value in sources.items() if not source.endswith(BODY_NOISE)))


def largest(sources, count=LARGEST):
    return sorted(sources.items(), key=lambda item: (-item[1], item[0]))[:count]


def predict(sizing, tables_folder, config, report=print, root=".", kit=None):
    """Every DC, temperature and small-signal figure at every corner of the configuration."""
    design = load_design(sizing)
    corners, specs = read_config(config, root)
    points = corner_points(corners)
    result = evaluate(Predictor(design, Tables(tables_folder, kit)), points, specs, report)
    return {"sizing": str(sizing), "tables": str(tables_folder), "config": str(config), **result}


def evaluate(predictor, points, specs, report=print):
    """The figures of a predictor's design at the points of corner_points, with the verdict of each row."""
    figures = {name: {} for name in UNITS}
    terms, noise_sources = {}, {}
    for name, process, sheet, vdd in points:
        for view, suffix in zip(VIEWS, ("", "_card")):
            figures["tempco" + suffix][name], vref = predictor.tempco(process, sheet, vdd, view)
            figures["vref_swing" + suffix][name] = swing(SWEEP, vref)
            figures["zero_tc_ratio" + suffix][name] = predictor.zero_tc_ratio(process, sheet, view)
            figures["supply_current" + suffix][name] = {
                key(temp): predictor.solve(process, sheet, vdd, temp, view)["idd"] * 1e6 for temp in TEMPS}
        figures["vref"][name] = {key(temp): predictor.solve(process, sheet, vdd, temp)["vref"] for temp in TEMPS}
        figures["line"][name] = {key(temp): predictor.line(process, sheet, temp) for temp in TEMPS}
        figures["spread"][name], figures["offset"][name] = {}, {}
        figures["offset_gain_top"][name], figures["offset_gain_tap"][name] = {}, {}
        for field in HEADROOMS:
            figures[f"{field}_headroom"][name], figures[f"{field}_headroom_low_supply"][name] = {}, {}
        terms[name], noise_sources[name] = {}, {}
        for figure in SMALL_SIGNAL:
            figures[figure][name] = {}
        for temp in TEMPS:
            small, noise_sources[name][key(temp)] = predictor.small_signal(process, sheet, vdd, temp)
            for figure in SMALL_SIGNAL:
                figures[figure][name][key(temp)] = small[figure]
            spread, offset, parts = predictor.spread(process, sheet, vdd, temp)
            figures["spread"][name][key(temp)] = spread
            figures["offset"][name][key(temp)] = offset * 1e3
            terms[name][key(temp)] = parts
            top, tap = predictor.offset_gain(process, sheet, vdd, temp)
            figures["offset_gain_top"][name][key(temp)] = top
            figures["offset_gain_tap"][name][key(temp)] = tap
            headroom = predictor.headroom(process, sheet, vdd, temp)
            low = predictor.headroom(process, sheet, LOW_SUPPLY, temp)
            for field in HEADROOMS:
                figures[f"{field}_headroom"][name][key(temp)] = headroom[field]
                figures[f"{field}_headroom_low_supply"][name][key(temp)] = low[field]
        report(f"predict: {name} done")

    verdicts = {}
    for figure, row in ROWS.items():
        if row not in specs:
            raise PredictError(f"the configuration has no row {row}")
        temps = (key(SPREAD_TEMP),) if figure == "spread" else None
        verdicts[figure] = judge(figures[figure], specs[row], temps)
    for field in HEADROOMS:
        for figure in (f"{field}_headroom", f"{field}_headroom_low_supply"):
            verdicts[figure] = judge(figures[figure], {"name": figure, "min": 0.0})

    return {"corners": {name: {"process": process, "res": sheet, "vdd": vdd} for name, process, sheet, vdd in points},
            "temps": list(TEMPS), "units": UNITS, "figures": figures, "verdicts": verdicts,
            "spread_terms": terms, "noise_sources": noise_sources}


def values_of(figure, temps=None):
    """(value, corner, temp) of every entry of a figure, temp None for a figure of the whole sweep."""
    found = []
    for corner, value in figure.items():
        if isinstance(value, dict):
            found += [(entry, corner, temp) for temp, entry in value.items() if temps is None or temp in temps]
        else:
            found.append((value, corner, None))
    if not found:
        raise PredictError("a figure has no value to judge")
    for value, corner, temp in found:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictError(f"the value at {corner} {temp or ''} is {value!r}, not a finite number")
    return found


def judge(figure, spec, temps=None):
    """The worst entry against the row's max or min: the greatest for a max, the least for a min."""
    found = values_of(figure, temps)
    verdict = {"row": spec["name"]}
    if "max" in spec:
        value, corner, temp = max(found, key=lambda entry: entry[0])
        verdict.update(limit=spec["max"], bound="max", meets=bool(value <= spec["max"]))
    elif "min" in spec:
        value, corner, temp = min(found, key=lambda entry: entry[0])
        verdict.update(limit=spec["min"], bound="min", meets=bool(value >= spec["min"]))
    else:
        raise PredictError(f"row {spec['name']} gives neither max nor min")
    verdict.update(value=value, corner=corner, temp=temp)
    return verdict


def table_text(result):
    """The predictions as a table with a column per corner."""
    corners = list(result["corners"])
    figures = result["figures"]
    rows = [("vref at 27 C (V)", lambda corner: f"{figures['vref'][corner]['27']:.5f}")]
    rows.append(("tempco (ppm/C)", lambda corner: f"{figures['tempco'][corner]:.2f}"))
    rows.append(("tempco, card view (ppm/C)", lambda corner: f"{figures['tempco_card'][corner]:.2f}"))
    rows.append(("vref 125 C less -40 C (mV)", lambda corner: f"{figures['vref_swing'][corner]:+.3f}"))
    rows.append(("vref 125 C less -40 C, card (mV)", lambda corner: f"{figures['vref_swing_card'][corner]:+.3f}"))
    rows.append(("zero-TC R2/R3, ideal core", lambda corner: f"{figures['zero_tc_ratio'][corner]:.3f}"))
    rows.append(("zero-TC R2/R3, card view", lambda corner: f"{figures['zero_tc_ratio_card'][corner]:.3f}"))
    for temp in map(key, TEMPS):
        rows.append((f"supply current at {temp} C (uA)",
                     lambda corner, temp=temp: f"{figures['supply_current'][corner][temp]:.3f}"))
    for temp in map(key, TEMPS):
        rows.append((f"supply current, card, {temp} C (uA)",
                     lambda corner, temp=temp: f"{figures['supply_current_card'][corner][temp]:.3f}"))
    for temp in map(key, TEMPS):
        rows.append((f"line at {temp} C (mV/V)", lambda corner, temp=temp: f"{figures['line'][corner][temp]:.4f}"))
    rows.append(("sigma(vref)/mean at 27 C (%)", lambda corner: f"{figures['spread'][corner]['27'] * 100:.4f}"))
    rows.append(("sigma(VA - VB) at 27 C (mV)", lambda corner: f"{figures['offset'][corner]['27']:.4f}"))
    rows.append(("dVtop/dVoff at 27 C (V/V)", lambda corner: f"{figures['offset_gain_top'][corner]['27']:.3f}"))
    rows.append(("dVref/dVoff at 27 C (V/V)", lambda corner: f"{figures['offset_gain_tap'][corner]['27']:.3f}"))
    small = (("noise", "noise at {} C (nV/rtHz)", "{:.1f}"),
             ("noise_without_body", "noise, no body noise, {} C", "{:.1f}"),
             ("noise_card", "noise, card view, {} C", "{:.1f}"), ("psrr", "PSRR at 1 kHz, {} C (dB)", "{:.2f}"),
             ("phase_margin", "phase margin at {} C (deg)", "{:.2f}"), ("crossing", "loop crossing at {} C (kHz)", "{:.1f}"),
             ("loop_gain_dc", "DC loop gain at {} C (dB)", "{:.2f}"))
    for figure, label, form in small:
        for temp in map(key, TEMPS):
            rows.append((label.format(temp), lambda corner, figure=figure, temp=temp, form=form:
                         form.format(figures[figure][corner][temp])))
        if figure == "psrr":
            for part in ("real", "imag"):
                for temp in map(key, TEMPS):
                    rows.append((f"vref/vdd at 1 kHz, {part}, {temp} C (uV/V)", lambda corner, part=part, temp=temp:
                                 f"{figures['supply_gain_' + part][corner][temp]:+.2f}"))
    for node in ("a", "b"):
        rows.append((f"node {node.upper()} impedance at 27 C (kohm)",
                     lambda corner, node=node: f"{figures[f'node_{node}_impedance'][corner]['27']:.2f}"))
    for field in HEADROOMS:
        rows.append((f"least {field} headroom (V)",
                     lambda corner, field=field: f"{min(figures[field + '_headroom'][corner].values()):.3f}"))
    for field in HEADROOMS:
        rows.append((f"least {field} headroom, {LOW_SUPPLY:g} V (V)",
                     lambda corner, field=field:
                     f"{min(figures[field + '_headroom_low_supply'][corner].values()):.3f}"))

    width = max(len(label) for label, _ in rows)
    lines = ["".join([f"{'figure':{width}}"] + [f"  {corner:>9}" for corner in corners])]
    for label, cell in rows:
        lines.append("".join([f"{label:{width}}"] + [f"  {cell(corner):>9}" for corner in corners]))
    lines.append("")
    for figure, verdict in result["verdicts"].items():
        where = verdict["corner"] + (f", {verdict['temp']} C" if verdict["temp"] is not None else "")
        sign = "<=" if verdict["bound"] == "max" else ">="
        state = "meets" if verdict["meets"] else "MISS"
        lines.append(f"{figure:26} worst {verdict['value']:.6g} {UNITS[figure]} at {where}, limit {sign} "
                     f"{verdict['limit']:g}: {state}")
    worst = result["verdicts"]["noise"]
    sources = result["noise_sources"][worst["corner"]][worst["temp"]]
    lines.append(f"largest noise sources at {worst['corner']}, {worst['temp']} C: "
                 + ", ".join(f"{source} {value:.1f}" for source, value in largest(sources)) + " nV/rtHz")
    return "\n".join(lines)


def write(result, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_suffix(out.suffix + ".part")
    part.write_text(json.dumps(result, indent=1) + "\n")
    part.replace(out)
    return out


def run(sizing, tables_folder, config, out, report=print, kit=None):
    result = predict(sizing, tables_folder, config, report, kit=kit)
    report(table_text(result))
    write(result, out)
    report(f"predict: written to {out}")
    return result
