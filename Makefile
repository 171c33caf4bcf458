PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff

PAIRS := pair_interdigitated pair_ratio
SOURCES := $(shell find moutra -name '*.py')
SIZING_SOURCES := $(shell find moutra/sizing -type f -not -path '*/__pycache__/*') moutra/devices.py $(wildcard tests/fixtures/*.csv)
SIZING := build/sizing/device_table.csv build/sizing/device_table.tcl build/sizing/sizing.rst

# committed copy, then the file it is built as
GENERATED := design/device_table.csv:build/sizing/device_table.csv doc/sizing.rst:build/sizing/sizing.rst

NETLISTS := $(PAIRS:%=build/netlist/%.spice)
LAYOUTS := $(PAIRS:%=build/gds/%.gds)

.DELETE_ON_ERROR:

.PHONY: all sizing netlists layouts check-layout check-generated update-generated test signoff-primitives pending ci clean

all: sizing netlists layouts

sizing: $(SIZING)

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

$(SIZING) &: $(SIZING_SOURCES)
	$(PYTHON) -m moutra.sizing build/sizing

build/netlist/%.spice: xschem/%.sch build/sizing/device_table.tcl xschem/xschemrc
	mkdir -p build/netlist
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl "source build/sizing/device_table.tcl; set lvs_netlist 1; set undo_type memory" -o build/netlist -N $*.spice $<
	@# xschem exits 0 and writes "?" where an entry is missing from the table
	@! grep -nE '=\?|__\?$$' $@ || { echo "$@: a model or size has no value"; exit 1; }

# one Magic batch draws the devices of every pair
$(LAYOUTS) &: $(SOURCES) build/sizing/device_table.csv
	$(PYTHON) -m moutra.build --table build/sizing/device_table.csv build/gds $(PAIRS)

check-layout: $(LAYOUTS)
	status=0; for cell in $(PAIRS); do $(PYTHON) -m moutra.checks matched_pair build/gds/$$cell.gds || status=1; done; exit $$status

check-generated: $(SIZING)
	@status=0; for pair in $(GENERATED); do \
	  committed=$${pair%%:*}; built=$${pair#*:}; \
	  diff -u $$committed $$built || { echo "$$committed differs from $$built; refresh it with make update-generated"; status=1; }; \
	done; exit $$status

update-generated: $(SIZING)
	@for pair in $(GENERATED); do \
	  committed=$${pair%%:*}; built=$${pair#*:}; \
	  mkdir -p $$(dirname $$committed) && cp $$built $$committed && echo "$$committed"; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff-primitives: all
	$(SIGNOFF) run signoff/primitives.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

ci:
	@status=0; $(MAKE) --no-print-directory all test check-layout signoff-primitives || status=1; \
	$(MAKE) --no-print-directory check-generated || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
