# kaygap

kaygap is a sizing tool for a current-mode bandgap reference on the SKY130 1.8 V devices, and the reference block that proves it. The tool extracts gm/ID, PNP, resistor and mismatch tables from sky130_fd_pr by batch ngspice, sizes the bandgap with the bandgap equations, carries the amplifier offset through the PTAT term, and predicts tempco, noise and spread before the block is simulated. The block is a Banba core with N = 24 (pnp_05v5_W3p40L3p40, res_xhigh_po), laid out in Magic and signed off with `signoff`.

This revision holds the block's schematic, sized from the hand calculation, the PNP and resistor arrays laid out, and every testbench of the specification. The tool itself and the layout of the whole block follow in later issues; what is missing is listed in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout and LEF from source and prints the bandgap's figures at tt from each testbench |
| `make test` | runs the unit tests, runs `signoff run signoff/bandgap.toml` whole, and prints signoff/pending |

CI runs `bash .ci/run`, which installs what it uses and runs `make test`.

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine, and `signoff help` describes it. It runs the kit's DRC and LVS, extracts parasitics, runs the testbenches in benches/ at the corners of signoff/bandgap.limits.toml, and holds each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on signoff/pending, with its reason. signoff/bandgap.limits.toml and signoff/prediction.bounds.toml are copies of the locked files and are never edited here.

## Repository

| Path | Contents |
|---|---|
| cells/ | schematics: bandgap, pnp_array, res_array |
| design/ | hand sizing (bandgap_hand.json), read by the layout generators, and the ngspice runs behind the hand calculation (design/runs/, run by `make hand`) |
| layout/ | Magic Tcl generators and their batch runner |
| lef/ | LEF abstracts written by Magic through `make layout`; signoff's rebuilt check compares them with fresh ones |
| benches/ | ngspice testbenches and their post scripts |
| signoff/ | signoff configuration, locked limits and bounds, pending list |
| doc/ | hand calculation and design review |
| tests/ | pytest; tests/cases/ for inputs the project writes, tests/fixtures/ for files taken from elsewhere, tests/faults/ for planted patches |

## Tools

ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 and the sky130A PDK under PDK_ROOT are used as installed on the machine. Python 3.11 with pytest and NumPy runs the post scripts and tests.
