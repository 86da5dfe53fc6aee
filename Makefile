DESIGN ?= design/bandgap.toml
SIZING ?= build/sizing/bandgap.json
CELLS := pnp_array res_array mirror ota startup ccomp bandgap

GDS := $(CELLS:%=build/gds/%.gds)

# the venv is made by the first python3 on PATH outside the venv, so that a shell
# with the venv activated can still rebuild it
VENV := build/venv
BASE_PYTHON := $(shell PATH='$(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))'; command -v python3)
INSTALLED := $(VENV)/requirements.txt
WHEELS := /usr/share/python-wheels
JOBS ?= $(shell nproc)
TABLES := build/tables/manifest.json
# the modules that build the tables; the rest of the package only reads them
TABLE_SOURCES := $(addprefix kaygap/,kit.py runner.py raw.py store.py lookup.py tables.py mos.py pnp.py resistor.py mismatch.py netlist.py \
  design.py)
NETLIST := build/cells/bandgap.spice
PREDICTIONS := build/sizing/predictions.json
CORNERS := build/sizing/corners.json

# recipes, signoff's post scripts and design/runs/hand.py all run the venv's python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# the benches that signoff starts read the sizing's designed vref and nets
export KAYGAP_SIZING := $(SIZING)

.PHONY: all venv layout tables size netlist predict corners figures sweep crossings hand test pytest compare compare-extracted signoff pending clean

all: layout tables size netlist predict corners figures

# the venv is made afresh when requirements.txt or pyproject.toml changes, and its copy of
# requirements.txt is written last, so that an install that failed halfway is redone
venv: $(INSTALLED)

# kaygap is installed editable; its build backend comes from the Debian wheel of setuptools,
# so that no registry is asked for a package that the project does not import
$(INSTALLED): requirements.txt pyproject.toml
	@[ -n "$(BASE_PYTHON)" ] && $(BASE_PYTHON) -c 'import venv, ensurepip' 2>/dev/null || \
	  { echo "make: python3 cannot make a venv; install the Debian package python3-venv" >&2; exit 1; }
	@ls $(WHEELS)/setuptools-*.whl >/dev/null 2>&1 || \
	  { echo "make: no setuptools wheel in $(WHEELS); install the Debian package python3-setuptools-whl" >&2; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-index --find-links $(WHEELS) 'setuptools>=70.1'
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-index --no-build-isolation --no-deps -e .
	cp requirements.txt $@

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/sizing.tcl layout/magic.sh $(SIZING)
	layout/magic.sh $* $(SIZING)

# the top cell reads every subcell's .mag and LEF, which their own runs write beside the GDS
build/gds/bandgap.gds: $(filter-out build/gds/bandgap.gds,$(GDS))

# device tables and the tables of every MOS unit that the design can draw, rebuilt whole whenever a
# module that builds them or the design changes
tables: $(TABLES)

$(TABLES): $(INSTALLED) $(TABLE_SOURCES) $(DESIGN)
	rm -rf build/tables
	kaygap tables --jobs $(JOBS) --sizing $(DESIGN)

# the block sized from the design file, one candidate PNP ratio a worker
size: $(SIZING)

build/sizing/bandgap.json: $(TABLES) $(DESIGN) signoff/bandgap.toml signoff/bandgap.limits.toml $(wildcard kaygap/*.py)
	kaygap size $(DESIGN) --out $@ --jobs $(JOBS)

# the bandgap schematic and its two arrays, written from the sizing file
netlist: $(NETLIST)

$(NETLIST): $(INSTALLED) $(SIZING) kaygap/netlist.py
	kaygap netlist --sizing $(SIZING) --out $@

# DC, temperature and small-signal figures of the sizing at every corner of the configuration
predict: $(PREDICTIONS)

$(PREDICTIONS): $(TABLES) $(SIZING) signoff/bandgap.toml signoff/bandgap.limits.toml $(wildcard kaygap/*.py)
	kaygap predict --sizing $(SIZING) --out $@

# the points of the full corner set that set each figure's worst value, from the same predictions
corners: $(CORNERS)

$(CORNERS): $(TABLES) $(SIZING) signoff/bandgap.toml signoff/bandgap.limits.toml $(wildcard kaygap/*.py)
	kaygap corners --sizing $(SIZING) --out $@ --jobs $(JOBS)

# every figure of every bench, on the schematic at tt
figures: layout netlist $(INSTALLED)
	python3 benches/figures.py signoff/bandgap.toml

# the project's benches at the 135 points of the full corner set, one ngspice thread a run, outside CI;
# tests/cases/sweep.csv is written from the runs, which are kept in build/sweep and not run again
sweep: netlist $(INSTALLED)
	python3 benches/sweep.py run --jobs $(JOBS)
	python3 benches/sweep.py table

# the point benches and the start-up bench at the crossings of the specification's ranges, outside CI
crossings: netlist $(INSTALLED)
	python3 benches/sweep.py crossings --jobs $(JOBS)

# hand-sizing runs of design/runs, two ngspice runs at a time
hand: $(INSTALLED)
	python3 design/runs/hand.py --jobs 2

pytest: $(INSTALLED) $(TABLES) $(SIZING) $(CORNERS)
	python3 -m pytest -q -n auto --dist loadfile --durations=10 tests

# the predictions against runs of the written schematic at every corner; a run whose deck and inputs are
# unchanged is taken from build/compare, which the drop_voff fault's clean and planted copies also read
compare: netlist predict
	kaygap compare --schematic --sizing $(SIZING) --jobs $(JOBS)

# the predictions against the figures that the last signoff run left
compare-extracted: $(INSTALLED)
	kaygap compare --extracted

# pending is printed whatever the verdict, then the verdict decides
signoff: layout netlist $(INSTALLED)
	@status=0; signoff run signoff/bandgap.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

test: pytest compare signoff compare-extracted

clean:
	rm -rf build
