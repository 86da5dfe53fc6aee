import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import startup  # noqa: E402

DESIGN = 0.479


def waveform(folder, name, vref, ramp=1e-6, stop=200e-6, step=0.1e-6):
    times = sorted({round(time, 12) for time in (ramp, *(index * step for index in range(round((ramp + stop) / step) + 1)))})
    lines = ["time v(vdd) v(vref)"]
    for time in times:
        lines.append(f"{time:.9e} {1.8 * min(time / ramp, 1.0):.9e} {vref(time, ramp):.9e}")
    (folder / name).write_text("\n".join(lines) + "\n")
    return name


def settling(final, tau):
    return lambda time, ramp: 0.0 if time < ramp else final * (1 - math.exp(-(time - ramp) / tau))


def run(folder, files, capsys, design=DESIGN):
    (folder / "hand.json").write_text(json.dumps({"vref_design": design}))
    code = startup.main([*files, "--dir", str(folder), "--design", str(folder / "hand.json")])
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    return code, figures


def test_settling_core_starts(tmp_path, capsys):
    name = waveform(tmp_path, "ramp_1us.txt", settling(DESIGN, 2e-6))
    code, figures = run(tmp_path, [name], capsys)
    assert code == 0
    assert figures["started"] == 1
    assert figures["t_start"] == pytest.approx(2 * math.log(100), abs=0.05)


def test_stuck_core_does_not_start(tmp_path, capsys):
    name = waveform(tmp_path, "ramp_1us.txt", lambda time, ramp: DESIGN / 3)
    code, figures = run(tmp_path, [name], capsys)
    assert code == 0
    assert figures["started"] == 0
    assert "t_start" not in figures


def test_zero_vref_does_not_start(tmp_path, capsys):
    name = waveform(tmp_path, "ramp_1us.txt", lambda time, ramp: 0.0)
    code, figures = run(tmp_path, [name], capsys)
    assert code == 0
    assert figures["started"] == 0


@pytest.mark.parametrize("ratio, expected", [(1.049, 1), (1.051, 0), (0.951, 1), (0.949, 0)])
def test_design_band(tmp_path, capsys, ratio, expected):
    name = waveform(tmp_path, "ramp_1us.txt", settling(DESIGN * ratio, 1e-6))
    code, figures = run(tmp_path, [name], capsys)
    assert code == 0
    assert figures["started"] == expected


@pytest.mark.parametrize("bump, expected", [(0.009, 1), (0.011, 0)])
def test_settle_band(tmp_path, capsys, bump, expected):
    # a late excursion inside the last quarter of the run
    def vref(time, ramp):
        return DESIGN * (1 + bump) if 180e-6 < time < 182e-6 else DESIGN

    name = waveform(tmp_path, "ramp_1us.txt", vref)
    code, figures = run(tmp_path, [name], capsys)
    assert code == 0
    assert figures["started"] == expected


@pytest.mark.parametrize("order", [("fast.txt", "slow.txt"), ("slow.txt", "fast.txt")])
def test_later_ramp_is_reported(tmp_path, capsys, order):
    waveform(tmp_path, "fast.txt", settling(DESIGN, 3e-6 / math.log(100)))
    waveform(tmp_path, "slow.txt", settling(DESIGN, 7e-6 / math.log(100)), ramp=100e-6)
    code, figures = run(tmp_path, list(order), capsys)
    assert code == 0
    assert figures["started"] == 1
    assert figures["t_start"] == pytest.approx(7, abs=0.05)


@pytest.mark.parametrize("order", [("good.txt", "stuck.txt"), ("stuck.txt", "good.txt")])
def test_every_ramp_must_start(tmp_path, capsys, order):
    waveform(tmp_path, "good.txt", settling(DESIGN, 1e-6))
    waveform(tmp_path, "stuck.txt", lambda time, ramp: DESIGN / 3, ramp=100e-6)
    code, figures = run(tmp_path, list(order), capsys)
    assert code == 0
    assert figures["started"] == 0
    assert "t_start" not in figures


@pytest.mark.parametrize("damage", ["missing", "words", "nan", "short", "columns"])
def test_bad_waveform_fails(tmp_path, capsys, damage):
    name = waveform(tmp_path, "ramp_1us.txt", settling(DESIGN, 1e-6))
    path = tmp_path / name
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "words":
        path.write_text("\n".join(lines[:50] + ["ngspice stopped here"] + lines[50:]))
    elif damage == "nan":
        path.write_text("\n".join(lines[:-1] + ["2.01e-04 1.8 nan"]))
    elif damage == "short":
        path.write_text("\n".join(lines[:2]))
    else:
        path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines))
    code, figures = run(tmp_path, [name], capsys)
    assert code != 0
    assert figures == {}


def test_missing_design_value_fails(tmp_path, capsys):
    name = waveform(tmp_path, "ramp_1us.txt", settling(DESIGN, 1e-6))
    (tmp_path / "hand.json").write_text("{}")
    code = startup.main([name, "--dir", str(tmp_path), "--design", str(tmp_path / "hand.json")])
    assert code != 0
    assert " = " not in capsys.readouterr().out
