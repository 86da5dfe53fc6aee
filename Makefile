SIZING ?= design/bandgap_hand.json
CELLS := pnp_array res_array
BENCHES := temp noise supply line psrr loop startup mc

GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all layout figures hand test pytest signoff pending clean

all: layout figures

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/sizing.tcl layout/magic.sh $(SIZING)
	layout/magic.sh $* $(SIZING)

# figures of the schematic at tt, one bench at a time
figures: layout
	@mkdir -p build/figures
	@for bench in $(BENCHES); do \
	  signoff sim signoff/bandgap.toml $$bench --corner tt --schematic > build/figures/$$bench.txt 2>&1 \
	    || { tail -20 build/figures/$$bench.txt; echo "make: bench $$bench failed"; exit 1; }; \
	  echo "== $$bench"; grep -E '^[A-Za-z_0-9.]+ *= *[-+0-9.eE]+' build/figures/$$bench.txt; \
	done

# hand-sizing runs of design/runs, two ngspice runs at a time
hand:
	python3 design/runs/hand.py --jobs 2

pytest:
	python3 -m pytest -q tests

# pending is printed whatever the verdict, then the verdict decides
signoff: layout
	@status=0; signoff run signoff/bandgap.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

test: pytest signoff

clean:
	rm -rf build
