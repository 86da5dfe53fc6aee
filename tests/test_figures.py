import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

CONFIG = """\
include = "signoff/limits.toml"

[[bench]]
name = "temp"
deck = "benches/temp.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "loop"
command = "python3 benches/loop.py"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "mc"
deck = "benches/mc.sp"

[[bench]]
name = "card"
command = "python3 benches/card.py"

[[spec]]
name = "tempco_card"
figure = "card.tc_ppm"
max = 50
unit = "ppm/C"
"""

LIMITS = """\
kind = "analog"

[[spec]]
name = "tempco"
figure = "temp.tc_ppm"
max = 50
unit = "ppm/C"

[[spec]]
name = "noise"
figure = "noise.vn_10k"
max = 300
unit = "nV/rtHz"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"

{started}

[[spec]]
name = "startup_time"
figure = "startup.t_start"
max = 20
unit = "us"
stretch = true

[[spec]]
name = "spread"
figure = "mc.vref"
max = 0.0066666
statistic = "sigma/mean"
samples = 40
"""

STARTS = """\
[[spec]]
name = "starts"
figure = "startup.started"
min = 1
"""

STARTS_MISMATCH = """\
[[spec]]
name = "starts_mismatch"
figure = "startup.started"
min = 0.5
samples = 20
"""

OUTPUT = {
    "temp": """\
temp tt: tc_ppm=35.365
row tempco, met on the schematic: 35.3648 ppm/C (at most 50) at tt
Not a sign-off. Schematic of bandgap; runs in build/signoff/bandgap.sim.temp/spec
""",
    "noise": """\
noise tt temp=-40: vn_10k=194.35
noise tt temp=27: vn_10k=208.59
noise tt temp=125: vn_10k=238.87
row noise, met on the schematic: 238.8662 nV/rtHz (at most 300) at tt temp=125; 3 values from 194.35 to 238.87
Not a sign-off. Schematic of bandgap; runs in build/signoff/bandgap.sim.noise/spec
""",
    "loop": """\
loop tt temp=-40: pm_deg=58.28, ugf_khz=259.4
loop tt temp=125: pm_deg=68.098, ugf_khz=136.3
row phase_margin, met on the schematic: 58.28 deg (at least 45) at tt temp=-40; 2 values from 58.28 to 68.098
Not a sign-off. Schematic of bandgap; runs in build/signoff/bandgap.sim.loop/spec
""",
    "startup": """\
startup tt temp=-40: started=1, t_start=8.55
startup tt temp=-40 mismatch: started=1, t_start=8.454..8.608(sigma 0.0439)
row starts, met on the schematic: 1 (at least 1) at tt temp=-40; 1 values from 1 to 1
Not a sign-off. Schematic of bandgap; runs in build/signoff/bandgap.sim.startup/spec
""",
    "mc": """\
mc tt mismatch: vref=0.47818..0.48879(sigma 0.00236)
row spread, met on the schematic: 0.004885935 (at most 0.0066666) at tt, sigma/mean of 40 samples
Not a sign-off. Schematic of bandgap; runs in build/signoff/bandgap.sim.mc/spec
""",
    "card": """\
card tt: tc_ppm=41.2, idd=20.5e0
Not a sign-off. Schematic of bandgap; runs in build/signoff/bandgap.sim.card/spec
""",
}

EXPECTED = [
    ("temp", "tc_ppm", "tt", "35.365", "ppm/C", "max 50"),
    ("noise", "vn_10k", "tt temp=-40", "194.35", "nV/rtHz", "max 300"),
    ("noise", "vn_10k", "tt temp=27", "208.59", "nV/rtHz", "max 300"),
    ("noise", "vn_10k", "tt temp=125", "238.87", "nV/rtHz", "max 300"),
    ("loop", "pm_deg", "tt temp=-40", "58.28", "deg", "min 45"),
    ("loop", "ugf_khz", "tt temp=-40", "259.4", "-", "no row"),
    ("loop", "pm_deg", "tt temp=125", "68.098", "deg", "min 45"),
    ("loop", "ugf_khz", "tt temp=125", "136.3", "-", "no row"),
    ("startup", "started", "tt temp=-40", "1", "-", "min 1"),
    ("startup", "t_start", "tt temp=-40", "8.55", "us", "max 20, stretch"),
    ("startup", "started", "tt temp=-40 mismatch", "1", "-", "min 0.5"),
    ("startup", "t_start", "tt temp=-40 mismatch", "8.454..8.608(sigma 0.0439)", "us", "max 20, stretch"),
    ("mc", "vref", "tt mismatch", "0.47818..0.48879(sigma 0.00236)", "-", "max 0.0066666, sigma/mean"),
    ("card", "tc_ppm", "tt", "41.2", "ppm/C", "max 50"),
    ("card", "idd", "tt", "20.5e0", "-", "no row"),
]

FAKE_SIGNOFF = """\
#!/bin/sh
echo "$@" >> calls.txt
cat "output/$3.txt"
exit $(cat "output/$3.rc" 2>/dev/null || echo 0)
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/bandgap.toml").write_text(CONFIG)
    (tmp_path / "signoff/limits.toml").write_text(LIMITS.format(started=STARTS + "\n" + STARTS_MISMATCH))
    (tmp_path / "output").mkdir()
    for bench, text in OUTPUT.items():
        (tmp_path / "output" / f"{bench}.txt").write_text(text)
    (tmp_path / "bin").mkdir()
    signoff = tmp_path / "bin/signoff"
    signoff.write_text(FAKE_SIGNOFF)
    signoff.chmod(0o755)
    return tmp_path


def run(project, path=None):
    environment = dict(os.environ, PATH=path or f"{project / 'bin'}:{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(ROOT / "benches/figures.py"), "signoff/bandgap.toml"],
                          cwd=project, env=environment, capture_output=True, text=True, timeout=30)


def table(stdout):
    lines = stdout.splitlines()
    assert re.split(r"\s{2,}", lines[0]) == ["bench", "figure", "where", "value", "unit", "limit"]
    return [tuple(re.split(r"\s{2,}", line)) for line in lines[1:]]


def test_every_figure_of_every_bench(project):
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert table(result.stdout) == EXPECTED

    # only the mc bench, whose one row is a statistic of samples, draws mismatch
    calls = (project / "calls.txt").read_text().splitlines()
    assert calls == [f"sim signoff/bandgap.toml {bench} --corner tt --schematic" + ("" if bench == "mc" else " --samples 0")
                     for bench in OUTPUT]
    assert (project / "build/figures/noise.txt").read_text() == OUTPUT["noise"]


def test_a_row_without_samples_drops_the_samples_of_its_bench(project):
    limits = LIMITS.format(started=STARTS_MISMATCH).replace('name = "startup_time"', 'name = "startup_time"\nsamples = 20')
    (project / "signoff/limits.toml").write_text(limits)
    assert run(project).returncode == 0
    calls = (project / "calls.txt").read_text().splitlines()
    assert "sim signoff/bandgap.toml startup --corner tt --schematic" in calls

    (project / "signoff/limits.toml").write_text(LIMITS.format(started=STARTS).replace("samples = 40\n", ""))
    (project / "calls.txt").unlink()
    assert run(project).returncode == 0
    calls = (project / "calls.txt").read_text().splitlines()
    assert "sim signoff/bandgap.toml mc --corner tt --schematic --samples 0" in calls
    assert "sim signoff/bandgap.toml startup --corner tt --schematic --samples 0" in calls


def test_rows_in_either_order(project):
    (project / "signoff/limits.toml").write_text(LIMITS.format(started=STARTS_MISMATCH + "\n" + STARTS))
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert table(result.stdout) == EXPECTED


def test_two_rows_of_one_kind(project):
    both = STARTS + "\n" + STARTS.replace('"starts"', '"starts_cold"').replace("min = 1", "min = 2")
    (project / "signoff/limits.toml").write_text(LIMITS.format(started=both))
    result = run(project)
    assert result.returncode == 0, result.stderr
    rows = [row for row in table(result.stdout) if row[:2] == ("startup", "started")]
    assert [row[5] for row in rows] == ["starts min 1; starts_cold min 2"] * 2


def test_bench_without_figure_fails(project):
    (project / "output/noise.txt").write_text(
        "row noise, not measured: 3 of 3 runs gave no value\n"
        "Not a sign-off. Schematic of bandgap; runs in build/signoff/bandgap.sim.noise/spec\n")
    result = run(project)
    assert result.returncode != 0
    assert "noise: signoff sim printed no figure" in result.stderr
    assert ("temp", "tc_ppm", "tt", "35.365", "ppm/C", "max 50") in table(result.stdout)


@pytest.mark.parametrize("line", [
    "noise tt temp=27: vn_10k=2O8.59",
    "noise tt temp=27: vn_10k=",
    "noise tt temp=27: vn_10k=208.59 nV",
    "noise tt temp=27: vn_10k=208.59,  psrr=1",
    "noise tt temp=27 vn_10k=208.59",
    "noise ff temp=27: vn_10k=208.59",
    "temp tt: tc_ppm=35.365",
    "noise tt temp=27: the post of bench noise exited with 1: noise.py: no data rows",
    "warning: vn_10k=208.59",
])
def test_garbled_line_fails(project, line):
    (project / "output/noise.txt").write_text(OUTPUT["noise"].replace("noise tt temp=27: vn_10k=208.59", line))
    result = run(project)
    assert result.returncode != 0
    assert "noise: line 2" in result.stderr
    assert not [row for row in table(result.stdout) if row[0] == "noise"]


def test_failed_bench_fails(project):
    (project / "output/loop.rc").write_text("1\n")
    result = run(project)
    assert result.returncode != 0
    assert "loop: signoff sim exited with 1" in result.stderr
    assert "1 of 6 benches failed" in result.stderr
    assert not [row for row in table(result.stdout) if row[0] == "loop"]


def test_missing_signoff_fails(project):
    result = run(project, path=str(project / "output"))
    assert result.returncode != 0
    assert "cannot run signoff" in result.stderr


def test_missing_limits_fails(project):
    (project / "signoff/limits.toml").unlink()
    result = run(project)
    assert result.returncode != 0
    assert "cannot read signoff/limits.toml" in result.stderr
    assert result.stdout == ""


def test_garbled_config_fails(project):
    (project / "signoff/bandgap.toml").write_text(CONFIG.replace('name = "mc"', 'name = mc'))
    result = run(project)
    assert result.returncode != 0
    assert "cannot read signoff/bandgap.toml" in result.stderr
    assert result.stdout == ""


def test_garbled_limit_fails(project):
    (project / "signoff/limits.toml").write_text(LIMITS.format(started=STARTS).replace("max = 300", 'max = "300"'))
    result = run(project)
    assert result.returncode != 0
    assert "noise has max = '300'" in result.stderr


def test_row_without_figure_fails(project):
    (project / "signoff/limits.toml").write_text(LIMITS.format(started=STARTS).replace('figure = "loop.pm_deg"\n', ""))
    result = run(project)
    assert result.returncode != 0
    assert "signoff/limits.toml: a [[spec]] row has no figure" in result.stderr
    assert result.stdout == ""
