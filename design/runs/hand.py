#!/usr/bin/env python3
"""Runs the hand-sizing decks of the bandgap and prints their figures beside the hand calculation."""

import argparse
import json
import math
import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "design" / "runs"
CELLS = ROOT / "cells"
SIZING = ROOT / "design" / "bandgap_hand.json"
BUILD = ROOT / "build" / "hand"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
BOLTZMANN_OVER_Q = 8.617333262e-5
RATIO = 24
TEMPERATURE_SPAN = 165.0

# mismatch coefficients of the kit, threshold sigma of one device times sqrt(area)
AVT_NFET_LVT = 5.46e-3 * 1e-6
AVT_PFET_LVT = 10.89e-3 * 1e-6


@dataclass
class Run:
    name: str
    deck: str
    corner: str = ""
    files: dict = field(default_factory=dict)


def box_tempco(values, span=TEMPERATURE_SPAN):
    values = list(values)
    return (max(values) - min(values)) / statistics.fmean(values) / span * 1e6


def parse_records(text):
    records = []
    for line in text.splitlines():
        words = line.strip().strip('"').split()
        if len(words) < 2 or words[0] != "hand":
            continue
        record = {"kind": words[1]}
        for word in words[2:]:
            key, _, value = word.partition("=")
            try:
                record[key] = float(value)
            except ValueError:
                raise ValueError(f"unreadable value in: {line.strip()}") from None
        records.append(record)
    return records


def merge_records(records, *keys):
    merged = {}
    for record in records:
        index = (record["kind"],) + tuple(record.get(key) for key in keys)
        merged.setdefault(index, {}).update(record)
    return list(merged.values())


def design_trim(path=SIZING):
    return float(json.loads(path.read_text())["resistor"]["trim_length"])


def committed_trim(netlist):
    lengths = {float(length) for length in re.findall(r"^x\S+_trim\s.*\sl=(\S+)", netlist, flags=re.M)}
    if len(lengths) != 1:
        raise RuntimeError(f"res_array: trim segments of {sorted(lengths)} um, expected one length")
    return lengths.pop()


def replace_trim(netlist, length="{trim}"):
    return re.sub(r"^(x\S+_trim\s.*\sl=)\S+", rf"\g<1>{length}", netlist, flags=re.M)


def replace_device(netlist, old, new):
    return re.sub(rf"^(x\S+\s.*\s){re.escape(old)}(\s)", rf"\g<1>{new}\g<2>", netlist, flags=re.M)


def set_trim(deck, trim):
    """Sets the trim parameter of a deck and adds the trim to its sweep."""
    deck = re.sub(r"^(\.param\s+trim=)\S+", rf"\g<1>{trim:g}", deck, flags=re.M)

    def sweep(match):
        lengths = sorted({float(word) for word in match.group(2).split()} | {trim})
        return match.group(1) + " ".join(f"{length:g}" for length in lengths)

    return re.sub(r"^(\s*foreach\s+length\s+)(.+)$", sweep, deck, flags=re.M)


def trim_ratio(trim, unit, segment, segment_length, unit_length=28.0):
    """K of a trim length, from the resistance of the unit and of one trim segment."""
    per_length = (unit - segment) / (unit_length - segment_length)
    r2 = 12 * unit + segment + (trim - segment_length) * per_length
    return r2 / (2 * unit)


def split_net(netlist, prefixes, terminal, old, new):
    """Moves one terminal of the named instances from net old to net new, and brings both out as ports."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "bandgap":
            line = f"{line} {old} {new}"
        elif words and any(words[0].startswith(prefix) for prefix in prefixes):
            assert words[terminal] == old, line
            words[terminal] = new
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def render(run):
    text = set_trim((RUNS / run.deck).read_text(), design_trim())
    if run.corner:
        text = re.sub(r"^(\.lib\s+\S+sky130\.lib\.spice\s+)\S+", rf"\g<1>{run.corner}", text, flags=re.M)

    def absolute(match):
        return match.group(1) + str((RUNS / match.group(2)).resolve())

    return re.sub(r"^(\.include\s+)(\.\.?/\S+)", absolute, text, flags=re.M)


def plan():
    res_array = (CELLS / "res_array.spice").read_text()
    bandgap = (CELLS / "bandgap.spice").read_text()
    committed, sized = committed_trim(res_array), design_trim()
    if committed != sized:
        raise RuntimeError(f"cells/res_array.spice has a {committed:g} um trim, {SIZING.name} {sized:g} um")
    trimmed = {"res_array_trim.spice": replace_trim(res_array)}
    card = {"res_array_card.spice": replace_device(replace_trim(res_array), "sky130_fd_pr__res_xhigh_po_2p85",
                                                   "res_xhigh_po_2p85_card")}

    # longest first, so the two workers finish together
    runs = [
        Run("bandgap_trim", "bandgap_trim.sp", files=trimmed),
        Run("bandgap_card", "bandgap_card.sp", files=card),
        Run("core_ideal", "core_ideal.sp", files=trimmed),
    ]
    runs += [Run(f"devices_{corner}", "devices.sp", corner) for corner in ("tt", "ss", "ff", "sf", "fs")]
    runs += [
        Run("bandgap_op", "bandgap_op.sp"),
        Run("bandgap_mc", "bandgap_mc.sp"),
        Run("mismatch_units", "mismatch_units.sp"),
        Run("bandgap_offset", "bandgap_offset.sp",
            files={"bandgap_offset.spice": split_net(bandgap, ["xmia_"], 2, "va", "vin")}),
        Run("bandgap_loop", "bandgap_loop.sp",
            files={"bandgap_loop.spice": split_net(bandgap, ["xmia_", "xmlb_"], 1, "vg", "vgx")}),
    ]
    return runs


def execute(run):
    folder = BUILD / run.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, text in run.files.items():
        (folder / name).write_text(text)
    (folder / run.deck).write_text(render(run))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", run.deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=900)
    elapsed = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"{run.name}: ngspice exited with {result.returncode}, see {folder}/ngspice.log")
    return run.name, parse_records(log), elapsed


def read_sweep(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return [float(row[0]) for row in rows], [[float(value) for value in row[1::2]] for row in rows]


def check_vref(name, values, low=0.40, high=0.55):
    """A closed-loop point outside this window sits at a false operating point."""
    outside = [value for value in values if not low < value < high]
    if outside:
        raise RuntimeError(f"{name}: vref at {outside[0]:.4g} V, outside {low} to {high} V")


def unit_spread(records, kind, columns):
    deviations = []
    for column in columns:
        currents = [r[column] for r in records if r["kind"] == kind]
        mean = statistics.fmean(currents)
        deviations += [current / mean - 1 for current in currents]
    return statistics.pstdev(deviations)


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def analyse(records, trim):
    figures = {}

    # single devices
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for record in merge_records(records[f"devices_{corner}"], "temp"):
            celsius = int(record["temp"])
            for key in ("vsg", "gmid_p", "vgs_n", "gmid_n", "vgs_tail", "veb1", "dveb", "r_unit", "r_trim"):
                figures[f"device.{corner}.{celsius}.{key}"] = record[key]

    # ideal-amplifier core
    core = [r for r in records["core_ideal"] if r["kind"] == "core"]
    for length in sorted({r["trim"] for r in core}):
        points = [r for r in core if r["trim"] == length]
        r4 = [p["r4"] for p in points]
        if max(r4) / min(r4) > 1.005:
            raise RuntimeError(f"core_ideal: trim {length:g} has points off the solution "
                               f"(R4 {min(r4):.0f} to {max(r4):.0f})")
        figures[f"core.trim.{length:g}.tempco"] = box_tempco(p["vtop"] for p in points)
        if length == trim:
            branch = [p["vtop"] / p["r4"] for p in points]
            figures["core.branch_min"], figures["core.branch_max"] = min(branch), max(branch)
            figures["core.iq_cold"] = min(points, key=lambda p: p["temp"])["iq2"]
            figures["core.iq_hot"] = max(points, key=lambda p: p["temp"])["iq2"]
    for room in merge_records(records["core_ideal"], "trim"):
        if room["kind"] == "core_room":
            resistance = room["va"] / (room["ibranch"] - room["iq1"]), (room["vb"] - room["ve2"]) / room["iq2"]
            figures[f"core.trim.{room['trim']:g}.vtop"] = room["vtop"]
            figures[f"core.trim.{room['trim']:g}.k"] = resistance[0] / resistance[1]
    room = next(r for r in merge_records(records["core_ideal"], "trim") if r["kind"] == "core_room" and r["trim"] == trim)
    figures.update({f"core.{key}": room[key] for key in ("va", "vb", "ve2", "vtop", "vref", "ibranch", "iq1", "iq2", "r4")})
    figures["core.r2"] = room["va"] / (room["ibranch"] - room["iq1"])
    figures["core.r3"] = (room["vb"] - room["ve2"]) / room["iq2"]
    figures["core.k"] = figures["core.r2"] / figures["core.r3"]
    offset = next(r for r in records["core_ideal"] if r["kind"] == "core_offset")
    figures["core.offset_top"] = offset["vtop_slope"]
    figures["core.offset_tap"] = offset["vref_slope"]

    # closed loop
    op = merge_records(records["bandgap_op"])[0]
    figures.update({f"bandgap.{key}": value for key, value in op.items() if key != "kind"})
    temperatures, columns = read_sweep(BUILD / "bandgap_op" / "bandgap_temp.txt")
    if (temperatures[0], temperatures[-1]) != (-40, 125):
        raise RuntimeError(f"bandgap_op: temperature sweep runs from {temperatures[0]} to {temperatures[-1]}")
    check_vref("bandgap_op", (column[0] for column in columns))
    figures["bandgap.tempco"] = box_tempco(column[0] for column in columns)
    figures["bandgap.tempco_top"] = box_tempco(column[1] for column in columns)
    figures["bandgap.idd_cold"] = -columns[0][2]
    figures["bandgap.idd_hot"] = -columns[-1][2]
    for run, view in (("bandgap_trim", "bandgap"), ("bandgap_card", "card")):
        for path in sorted((BUILD / run).glob(f"{run}_*")):
            length = float(path.name.rsplit("_", 1)[1])
            vref = [column[0] for column in read_sweep(path)[1]]
            check_vref(path.name, vref)
            figures[f"{view}.trim.{length:g}.tempco"] = box_tempco(vref)

    offset = records["bandgap_offset"][0]
    figures["bandgap.offset_top"] = offset["vtop_slope"]
    figures["bandgap.offset_tap"] = offset["vref_slope"]

    loop = merge_records(records["bandgap_loop"])
    for record in loop:
        figures.update({f"loop.{key}": value for key, value in record.items() if key != "kind"})
    figures["loop.margin"] = 180.0 + figures["loop.phase_unity"]

    samples = records["bandgap_mc"]
    vref = [s["vref"] for s in samples]
    check_vref("bandgap_mc", vref)
    figures["mc.samples"] = len(samples)
    figures["mc.vref_mean"] = statistics.fmean(vref)
    figures["mc.vref_spread"] = statistics.stdev(vref) / statistics.fmean(vref)
    figures["mc.offset_sigma"] = statistics.stdev(s["va"] - s["vb"] for s in samples)

    units = records["mismatch_units"]
    branches = [r for r in units if r["kind"] == "branches"]
    figures["mc.mirror_sigma"] = statistics.stdev(b["p2"] / b["p1"] - 1 for b in branches)
    figures["mc.output_sigma"] = statistics.stdev(b["p3"] / b["p1"] - 1 for b in branches)
    figures["mc.pair_sigma"] = statistics.stdev(b["n2"] / b["n1"] - 1 for b in branches)
    figures["mc.pfet_unit_sigma"] = unit_spread(units, "pfet", ("i1", "i2", "i3"))
    figures["mc.nfet_unit_sigma"] = unit_spread(units, "nfet", ("i1", "i2"))
    return figures


def hand(figures):
    """The hand calculation: every input comes from a single-device run, every check from a circuit run."""
    vt = thermal_voltage(27)
    unit = figures["device.tt.27.r_unit"]
    r2 = 12 * unit + figures["device.tt.27.r_trim"]
    r3 = 2 * unit
    r4 = 7 * unit
    tap = 5 / 7
    iq = vt * math.log(RATIO) / r3
    iq_measured = figures["device.tt.27.dveb"] / r3
    va = figures["device.tt.27.veb1"] + vt * math.log(iq_measured / 2e-6)
    branch = iq_measured + va / r2
    vtop = r4 * branch
    emitter = vt / iq_measured
    spread = 1 + emitter / r2
    offset_top = -r4 * spread * (spread / r3 + 1 / r2)

    # supply: three branches, M4 at half, tail 3:2 from M4, comparator tail 4.5:20 from M4
    m4 = branch * 4 / 8
    supply = 3 * branch + m4 + m4 * 3 / 2 + m4 * 4.5 / 20

    # offset and mirror mismatch, with the listed coefficients and with those of the unit spread
    gmid_p = figures["device.tt.27.gmid_p"]
    gmid_n = figures["device.tt.27.gmid_n"]
    kit_n = figures["mc.nfet_unit_sigma"] / gmid_n * math.sqrt(20 * 6e-12)
    kit_p = figures["mc.pfet_unit_sigma"] / gmid_p * math.sqrt(4 * 20e-12)

    def offset(avt_n, avt_p):
        pair = math.sqrt(2) * avt_n / math.sqrt(6 * 20 * 6e-12)
        load = math.sqrt(2) * avt_p / math.sqrt(3 * 4 * 20e-12) * gmid_p / gmid_n
        return pair, load, math.hypot(pair, load)

    def mirror(avt_p):
        return gmid_p * math.sqrt(2) * avt_p / math.sqrt(8 * 4 * 20e-12)

    pair, load, voff = offset(AVT_NFET_LVT, AVT_PFET_LVT)
    voff_kit = offset(kit_n, kit_p)[2]

    return [
        ("R3 (kOhm)", "2 units", r3 / 1e3, figures["core.r3"] / 1e3),
        ("R2 (kOhm)", "12 units + trim", r2 / 1e3, figures["core.r2"] / 1e3),
        ("R4 (kOhm)", "7 units", r4 / 1e3, figures["core.r4"] / 1e3),
        ("K = R2/R3", "R2/R3", r2 / r3, figures["core.k"]),
        ("Iq (uA)", "Vt ln N / R3", iq * 1e6, figures["core.iq2"] * 1e6),
        ("Iq (uA)", "dVEB / R3", iq_measured * 1e6, figures["core.iq2"] * 1e6),
        ("VA (V)", "VEB1(Iq)", va, figures["bandgap.va"]),
        ("branch (uA)", "Iq + VA/R2", branch * 1e6, figures["bandgap.m1"] * 1e6),
        ("top of R4 (V)", "R4 (Iq + VA/R2)", vtop, figures["bandgap.vtop"]),
        ("vref (V)", "k R4 (Iq + VA/R2)", tap * vtop, figures["bandgap.vref"]),
        ("M4 (uA)", "branch/2", m4 * 1e6, figures["bandgap.m4"] * 1e6),
        ("tail (uA)", "3/2 M4", 1.5 * m4 * 1e6, figures["bandgap.tail"] * 1e6),
        ("supply (uA)", "sum", supply * 1e6, figures["bandgap.idd"] * 1e6),
        ("dVtop/dVoff (V/V)", "-R4 F (F/R3 + 1/R2)", offset_top, figures["bandgap.offset_top"]),
        ("dVref/dVoff (V/V)", "k times the above", tap * offset_top, figures["bandgap.offset_tap"]),
        ("sigma Voff (mV)", "listed Avt", voff * 1e3, figures["mc.offset_sigma"] * 1e3),
        ("sigma Voff (mV)", "Avt of the unit spread", voff_kit * 1e3, figures["mc.offset_sigma"] * 1e3),
        ("sigma M2/M1 (%)", "listed Avt", mirror(AVT_PFET_LVT) * 100, figures["mc.mirror_sigma"] * 100),
        ("sigma M2/M1 (%)", "Avt of the unit spread", mirror(kit_p) * 100, figures["mc.mirror_sigma"] * 100),
    ], {"pair_sigma": pair, "load_sigma": load, "voff_sigma": voff, "voff_sigma_kit": voff_kit,
        "avt_nfet_lvt_kit": kit_n, "avt_pfet_lvt_kit": kit_p,
        "emitter_resistance": emitter, "spread_factor": spread}


def report(figures, rows, trim):
    print(f"{'corner':<8}{'temp':>6}{'VSG':>8}{'gm/ID p':>9}{'VGS n':>8}{'gm/ID n':>9}{'VGS tail':>10}"
          f"{'VEB1':>8}{'dVEB mV':>9}{'unit kOhm':>11}")
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for celsius in (-40, 27, 125):
            value = {key: figures[f"device.{corner}.{celsius}.{key}"] for key in
                     ("vsg", "gmid_p", "vgs_n", "gmid_n", "vgs_tail", "veb1", "dveb", "r_unit")}
            print(f"{corner:<8}{celsius:>6}{value['vsg']:>8.3f}{value['gmid_p']:>9.2f}{value['vgs_n']:>8.3f}"
                  f"{value['gmid_n']:>9.2f}{value['vgs_tail']:>10.3f}{value['veb1']:>8.4f}"
                  f"{value['dveb'] * 1e3:>9.2f}{value['r_unit'] / 1e3:>11.3f}")

    # K of a trim that the ideal core did not run is scaled from the two segments of devices.sp
    print(f"\n{'trim um':<10}{'K':>12}{'ideal ppm/C':>12}{'ideal vtop':>12}{'loop ppm/C':>12}{'card ppm/C':>12}")
    trims = sorted({float(key.split(".trim.")[1].rsplit(".", 1)[0]) for key in figures if ".trim." in key})
    for length in trims:
        cells = [figures.get(f"core.trim.{length:g}.{key}") for key in ("k", "tempco", "vtop")]
        if cells[0] is None:
            cells[0] = trim_ratio(length, figures["device.tt.27.r_unit"], figures["device.tt.27.r_trim"], trim)
        cells += [figures.get(f"{view}.trim.{length:g}.tempco") for view in ("bandgap", "card")]
        text = "".join(f"{cell:>12.4g}" if cell is not None else f"{'':>12}" for cell in cells)
        print(f"{length:<10g}{text}")

    print(f"\n{'figure':<24}{'value':>14}")
    for key in sorted(figures):
        if not key.startswith(("device.", "core.trim.", "bandgap.trim.", "card.trim.")):
            print(f"{key:<24}{figures[key]:>14.6g}")

    print(f"\n{'quantity':<22}{'equation':<26}{'hand':>11}{'run':>11}{'diff %':>9}")
    for name, equation, value, run in rows:
        print(f"{name:<22}{equation:<26}{value:>11.5g}{run:>11.5g}{(value / run - 1) * 100:>9.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    parser.add_argument("--only", nargs="*", help="run names to rerun; the others are read from build/hand")
    arguments = parser.parse_args()

    runs = plan()
    wanted = [run for run in runs if arguments.only is None or run.name in arguments.only]
    start = time.monotonic()
    records = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for name, parsed, elapsed in pool.map(execute, wanted):
            records[name] = parsed
            print(f"{name:<16}{elapsed:6.1f} s", file=sys.stderr)
    for run in runs:
        if run.name not in records:
            records[run.name] = parse_records((BUILD / run.name / "ngspice.log").read_text())

    trim = design_trim()
    figures = analyse(records, trim)
    figures["hand.trim"] = trim
    rows, intermediate = hand(figures)
    figures.update({f"hand.{key}": value for key, value in intermediate.items()})
    (BUILD / "results.json").write_text(json.dumps({"figures": figures, "hand": rows}, indent=1) + "\n")
    report(figures, rows, trim)
    print(f"\nwall time {time.monotonic() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
