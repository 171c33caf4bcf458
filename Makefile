PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff

PAIRS := pair_interdigitated pair_ratio
SOURCES := $(shell find moutra -name '*.py')

NETLISTS := $(PAIRS:%=build/netlist/%.spice)
LAYOUTS := $(PAIRS:%=build/gds/%.gds)

.DELETE_ON_ERROR:

.PHONY: all netlists layouts check-layout test signoff-primitives pending ci clean

all: netlists layouts

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

build/device_table.tcl: moutra/samples.py
	$(PYTHON) -m moutra.samples $@

build/netlist/%.spice: xschem/%.sch build/device_table.tcl xschem/xschemrc
	mkdir -p build/netlist
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl "source build/device_table.tcl; set lvs_netlist 1; set undo_type memory" -o build/netlist -N $*.spice $<
	@# xschem exits 0 and writes "=?" when a size is missing from the table
	@! grep -n '=?' $@ || { echo "$@: a size has no value"; exit 1; }

# one Magic batch draws the devices of every pair
$(LAYOUTS) &: $(SOURCES)
	$(PYTHON) -m moutra.build build/gds $(PAIRS)

check-layout: $(LAYOUTS)
	status=0; for cell in $(PAIRS); do $(PYTHON) -m moutra.checks matched_pair build/gds/$$cell.gds || status=1; done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff-primitives: all
	$(SIGNOFF) run signoff/primitives.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

ci:
	@status=0; $(MAKE) --no-print-directory all test check-layout signoff-primitives || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
