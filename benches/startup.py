import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from wrdata import DESIGN_BAND, read_design

SETTLE_BAND = 0.01

# vref must stay inside its band for the last quarter of the time after the ramp
HOLD_SHARE = 0.25


class StartupError(Exception):
    pass


@dataclass
class Ramp:
    name: str
    ramp_end: float
    vref_end: float
    settled: bool
    t_start: float
    started: bool


def read_waveform(path):
    """(time, vdd, vref) columns of a wrdata file with vector names."""
    if not path.exists():
        raise StartupError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or len(lines[0].split()) != 3:
        raise StartupError(f"{path} has no header of three columns")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise StartupError(f"{path} line {number} is not numeric: {line.strip()[:60]}") from None
        if len(row) != 3 or not all(map(math.isfinite, row)):
            raise StartupError(f"{path} line {number} is not three finite numbers")
        rows.append(row)
    if len(rows) < 3:
        raise StartupError(f"{path} holds {len(rows)} points")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StartupError(f"{path} has time going backwards")
    return times, [row[1] for row in rows], [row[2] for row in rows]


def ramp_end(times, vdd):
    final = vdd[-1]
    if final <= 0:
        raise StartupError(f"the supply ends at {final:g} V")
    for time, volts in zip(times, vdd):
        if volts >= final * (1 - 1e-4):
            return time
    raise StartupError("the supply never reaches its final value")


def settle_time(times, vref, target, band):
    """Time at which vref last enters target +- band, by interpolation. The end value is the target, so it always enters."""
    outside = [abs(volts - target) > band for volts in vref]
    if not any(outside):
        return times[0]
    last = max(index for index, out in enumerate(outside) if out)
    v1, v2 = vref[last], vref[last + 1]
    edge = target + math.copysign(band, v1 - target)
    share = (edge - v1) / (v2 - v1)
    return times[last] + share * (times[last + 1] - times[last])


def judge(name, times, vdd, vref, design):
    end = ramp_end(times, vdd)
    window = times[-1] - end
    if window <= 0:
        raise StartupError(f"{name} stops at the end of the ramp")
    target = vref[-1]
    entered = settle_time(times, vref, target, SETTLE_BAND * abs(target))
    settled = target > 0 and entered <= times[-1] - HOLD_SHARE * window
    near_design = abs(target - design) <= DESIGN_BAND * design
    return Ramp(name, end, target, settled, max(0.0, entered - end), settled and near_design)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waveforms", nargs="+", help="wrdata files of time, v(vdd), v(vref), one per ramp")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--design", default=os.environ.get("KAYGAP_SIZING", "build/sizing/bandgap.json"))
    options = parser.parse_args(arguments)

    try:
        design = read_design(options.design)
        ramps = [judge(Path(file).stem, *read_waveform(Path(options.dir, file)), design) for file in options.waveforms]
    except (StartupError, ValueError) as problem:
        print(f"startup post failed: {problem}", file=sys.stderr)
        return 1

    for ramp in ramps:
        state = "started" if ramp.started else "settled away from the design value" if ramp.settled else "not settled"
        print(f"{ramp.name}: supply up at {ramp.ramp_end * 1e6:.4g} us, vref ends at {ramp.vref_end:.5g} V, {state}")
        print(f"vref_{ramp.name} = {ramp.vref_end:.6g}")
    started = all(ramp.started for ramp in ramps)
    print(f"started = {int(started)}")

    # a core that never started has no start-up time, so none is printed
    if started:
        print(f"t_start = {max(ramp.t_start for ramp in ramps) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
