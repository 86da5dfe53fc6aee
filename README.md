# kaygap

kaygap is a sizing tool for a current-mode bandgap reference on the SKY130 1.8 V devices, and the reference block that proves it. The tool extracts gm/ID, PNP, resistor and mismatch tables from sky130_fd_pr by batch ngspice, sizes the bandgap with the bandgap equations, carries the amplifier offset through the PTAT term, and predicts tempco, noise and spread before the block is simulated. The block is a Banba core with N = 48 (pnp_05v5_W3p40L3p40, res_xhigh_po), laid out in Magic and signed off with `signoff`. Its output vref is the unbuffered tap of R4, so it drives only MOS gates and capacitance and takes no dc current.

This revision holds the design targets in design/bandgap.toml, the block's sizing written from them by `kaygap size`, its schematic written from that sizing, the layout of the arrays, the four subcells and the whole block drawn from the same sizing, every testbench of the specification, and six stages of the tool: `kaygap tables`, `kaygap size`, `kaygap netlist`, `kaygap predict` for the DC, temperature and small-signal figures, `kaygap corners`, which prunes the full corner set to the points that set each figure's worst value, and `kaygap compare`, which holds the predictions against ngspice. The hand sizing of the hand calculation (N = 24), design/bandgap_hand.json, is the input of the unit tests; the N = 24 candidate of `kaygap size` reproduces its unit counts, and lands R3 and the tap of R4 with trim segments of their own where the hand rounded them to whole units. signoff runs every row of the specification on the extracted netlist of the whole block. What is missing is listed in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | extracts the device tables (`kaygap tables`), sizes the block from design/bandgap.toml (`kaygap size`), builds every layout and LEF from that sizing, writes the schematic from it (`kaygap netlist`), predicts the DC, temperature and small-signal figures (`kaygap predict`), prunes the full corner set for each figure (`kaygap corners`), runs each testbench of signoff/bandgap.toml once on the schematic at tt, and prints every figure with its unit and the limit of its row |
| `make test` | runs the unit tests on every core, holds the predictions against runs of the schematic (`kaygap compare --schematic`), runs `signoff run signoff/bandgap.toml` whole, prints signoff/pending, and then holds the predictions against the figures that signoff left (`kaygap compare --extracted`) |
| `make sweep` | outside CI: runs every bench but the mc bench at the 135 points of the full corner set into build/sweep/ and writes tests/cases/sweep.csv from the runs |
| `make crossings` | outside CI: prints every bench's figures at the crossings of doc/crossings.rst, from the same runs |

Both commands first make a Python virtual environment in build/venv from requirements.txt, install the kaygap package into it (editable, from pyproject.toml), and put build/venv/bin ahead of PATH for every recipe, so the post scripts that signoff starts run in it too. The venv is made again whenever requirements.txt or pyproject.toml changes. The figures of `make` are shown as `signoff sim` prints them, each beside the limit of its row, and none is held against that limit, which is left to signoff. The raw output of each testbench is kept in build/figures/. `make` fails when a testbench does not run, prints no figure, or prints a line that cannot be read. The testbenches run without mismatch samples, except the mc bench, whose figure is the spread of its 40 samples; the samples of the other rows are left to the sign-off of `make test`. In the run of .ci/run on a clean clone of commit cf24920 held to 2 cores (`taskset -c 0,1`), `make` took 428 s of wall time and 11.1 CPU minutes. On two idle cores `kaygap size --jobs 2` alone took 137 s at the same commit (three candidates, two at a time), and at commit 5bbf378 `kaygap tables --jobs 2` took 138 s and `kaygap predict` 39 s on one core; the testbenches took 102 s in the run of .ci/run at 5bbf378, and the venv and the two layouts take the rest. In the run of .ci/run on a clean clone of commit a67f420 held to 2 cores, `make` took 544 s, `make test` 1852 s, of which `kaygap compare --schematic` took 610 s of wall time and 20.3 CPU minutes, and the whole run 2412 s of wall time and 70.1 CPU minutes. In a run of .ci/run on a clean clone of commit 5269cc7 held to 2 cores, `make` took 621 s of wall time and 16.5 CPU minutes, of which `kaygap corners --jobs 2` took 100 s.

## kaygap

`kaygap tables` (or `python -m kaygap tables`) extracts gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt, tables of the MOS units that a sizing file draws or a design file can draw (`--sizing`), a PNP table of pnp_05v5_W3p40L3p40 per process and sheet corner, a res_xhigh_po table in its simulated and card views, and mismatch coefficients, from the kit's combined model library under PDK_ROOT into build/tables. `--jobs` sets the ngspice runs at once (default: the core count), and `--only` builds some stages alone. doc/tables.rst describes the tables and their lookup. `make tables` rebuilds them for the design file DESIGN (design/bandgap.toml by default) whenever a module that builds them or the design changes. The extraction is 39 ngspice runs; on this machine, at commit 5bbf378, it took 46 s of wall time and 4.4 CPU minutes with 8 cores (`--jobs 8`), and 138 s with 2 cores (`--jobs 2`).

`kaygap size` sizes the bandgap from design/bandgap.toml: for each PNP ratio of the design (N = 8, 24 and 48) it sets R3, R2 and the tap of R4, each as whole units and a trim segment, from the bandgap equations and the tables, counts the units of the mirrors, amplifier, tail and compensation from their gm/ID, predicts every figure at every corner, holds the vref and PNP current reached at tt, 27 °C against the design's targets and tolerances, prints both beside their targets for every candidate, and keeps one ratio. It writes the sizing to build/sizing/bandgap.json, every candidate's figures and the reason for the one kept to build/sizing/candidates.json, and every candidate's sizing, kept or not, to build/sizing/bandgap_nN.json; a candidate that an error stops is a miss of its own; doc/kaygap.rst gives the method. `kaygap netlist` writes the bandgap schematic build/cells/bandgap.spice and, beside it, its arrays pnp_array.spice and res_array.spice and its subcells mirror.spice, ota.spice, ccomp.spice and startup.spice from a sizing file, one instance a unit, each MOS group in the subcell that its key `cell` names; signoff reads those files. Beside them it writes body_noise.spice, the body-noise injectors of the noise bench for the same resistor strings, which benches/noise.sp includes. `kaygap predict` solves the block's operating point from the tables at every corner of signoff/bandgap.toml, prints vref, tempco, the signed swing of vref from -40 to 125 °C and supply current in both resistor views, line sensitivity, spread, offset gain, headroom at the corner's supply and at 1.62 V, and from a small-signal model of the block the noise at 10 kHz (with and without the resistor bodies, and in the card view), PSRR at 1 kHz and the phase margin with its crossing, with a column per corner, judges each against its row, and writes build/sizing/predictions.json. doc/kaygap.rst gives the method and the predictions beside the schematic figures of signoff. `kaygap compare --schematic` runs the benches of signoff/bandgap.toml on the written schematic at every corner in run folders of its own under build/compare, with fixed seeds, draws 200 mismatch samples at tt from ten decks of 20 copies of the block, steps a source in series with the amplifier input of its own copy of the netlist, and prints each bounded prediction beside its simulation, the bound of signoff/prediction.bounds.toml and a verdict; it exits non-zero on any miss or on a run that gives no figure. A run whose deck and inputs are unchanged is taken from its folder rather than simulated again, and `--fresh` simulates every run. `kaygap compare --extracted` holds the predictions against build/signoff/bandgap/spec/values.csv in the same way and fails when that file, a row or a corner is missing or a value cannot be read. `kaygap corners` evaluates the same predictions over the full corner set (five processes, three sheet corners, three temperatures and three supplies) and writes the points that set each figure's worst value to build/sizing/corners.json; the tests hold it against the committed ngspice sweep of the same set, tests/cases/sweep.csv.

CI runs `bash .ci/run`, which installs the Debian packages it needs, checks the tools, runs `make` and then `make test`, and reports the wall and CPU time of each and of the whole run.

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine, and `signoff help` describes it. It runs the kit's DRC and LVS, extracts parasitics, runs the testbenches in benches/ at the corners of signoff/bandgap.limits.toml, and holds each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on signoff/pending, with its reason. signoff/bandgap.limits.toml and signoff/prediction.bounds.toml are copies of the locked files and are never edited here.

## Repository

| Path | Contents |
|---|---|
| cells/ | hand-drawn schematics of pnp_array, res_array, the subcells mirror, ota, ccomp and startup, and the bandgap (flat, for the runs of the hand calculation), which the written ones are held equal to for the hand sizing |
| design/ | design targets and starting choices (bandgap.toml), read by `kaygap size`; the hand sizing (bandgap_hand.json), which the tests read; the ngspice runs behind the hand calculation (design/runs/, run by `make hand`) |
| layout/ | Magic Tcl generators of the arrays and subcells, and their batch runner; doc/layout.rst describes them |
| lef/ | LEF abstracts written by Magic through `make layout`; signoff's rebuilt check compares them with fresh ones |
| kaygap/ | the Python package: table extraction and lookup, the netlist writer and the predictions |
| benches/ | ngspice testbenches and their post scripts |
| signoff/ | signoff configuration, locked limits and bounds, pending list |
| doc/ | hand calculation, device tables, the tool's method with its corner pruning, the crossings, and design review |
| tests/ | pytest; tests/cases/ for inputs the project writes, tests/fixtures/ for files taken from elsewhere, tests/faults/ for planted patches |

## Tools

ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 and the sky130A PDK under PDK_ROOT are used as installed on the machine. Python 3.11 or later runs kaygap, the post scripts and the tests, with pytest, pytest-xdist and NumPy installed into the venv by pip. pytest-xdist spreads the tests over the cores a file at a time, so the fixtures that simulate a whole sweep run once. The python3 on PATH must be able to make a venv, which on Debian takes the package python3-venv. kaygap is installed with the setuptools wheel of the Debian package python3-setuptools-whl (from /usr/share/python-wheels, without asking a registry).
