PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff

PAIRS := pair_interdigitated pair_ratio
SAMPLES := $(PAIRS) mirror_ratio starved_stage mim_bank

# the size sweep: fixed seeds, two in CI and twenty under make characterise
PRIMITIVES := matched_pair guard_ring current_mirror starved_inverter mim_array stack
SEEDS := 1 2
CHARACTERISE_SEEDS := $(shell seq 1 20)
SWEPT := $(foreach primitive,$(PRIMITIVES),$(foreach seed,$(SEEDS),$(primitive)_s$(seed)))
CELLS := $(SAMPLES) $(SWEPT)

# layout check of each cell
CHECKED_matched_pair := $(PAIRS) $(filter matched_pair_%,$(SWEPT))
CHECKED_guard_ring := $(filter guard_ring_%,$(SWEPT))
CHECKED_current_mirror := mirror_ratio $(filter current_mirror_%,$(SWEPT))
CHECKED_starved_inverter := starved_stage $(filter starved_inverter_%,$(SWEPT))
CHECKED_mim_array := mim_bank $(filter mim_array_%,$(SWEPT))
CHECKED_stack := $(filter stack_%,$(SWEPT))
SOURCES := $(shell find moutra -name '*.py')
SIZING_SOURCES := $(shell find moutra/sizing -type f -not -path '*/__pycache__/*') moutra/devices.py $(wildcard tests/fixtures/*.csv)
SIZING := build/sizing/device_table.csv build/sizing/device_table.tcl build/sizing/sizing.rst

# cells drawn as schematics from the device table, none of them laid out yet
SCHEMATICS := ptat_bias tco_ring dco_ring phase_detector

# committed copy, then the file it is built as
GENERATED := design/device_table.csv:build/sizing/device_table.csv doc/sizing.rst:build/sizing/sizing.rst \
	$(foreach cell,$(SCHEMATICS),xschem/$(cell).sch:build/schematics/$(cell).sch)

NETLISTS := $(SAMPLES:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)
SWEPT_NETLISTS := $(SWEPT:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.DELETE_ON_ERROR:

.PHONY: all sizing netlists layouts check-layout check-generated update-generated test signoff-primitives signoff-sensor characterise bias-plot pending ci clean

all: sizing netlists layouts

sizing: $(SIZING)

netlists: $(NETLISTS) $(SWEPT_NETLISTS)
layouts: $(LAYOUTS)

$(SIZING) &: $(SIZING_SOURCES)
	$(PYTHON) -m moutra.sizing build/sizing

# schematics drawn from the device table, committed under xschem/
$(SCHEMATICS:%=build/schematics/%.sch) &: build/sizing/device_table.csv $(wildcard moutra/schematics/*.py)
	$(PYTHON) -m moutra.schematics build/schematics --table $<

build/netlist/%.spice: xschem/%.sch build/sizing/device_table.tcl xschem/xschemrc
	mkdir -p build/netlist
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl "source build/sizing/device_table.tcl; set lvs_netlist 1; set undo_type memory" -o build/netlist -N $*.spice $<
	@# xschem exits 0 and writes "?" where an entry is missing from the table
	@! grep -nE '=\?|__\?$$' $@ || { echo "$@: a model or size has no value"; exit 1; }

# the swept cells' netlists are written with their layouts, from the same parameters
$(LAYOUTS) $(SWEPT_NETLISTS) &: $(SOURCES) build/sizing/device_table.csv
	$(PYTHON) -m moutra.build --table build/sizing/device_table.csv --netlists build/netlist build/gds $(CELLS) --seeds $(SEEDS)

check-layout: $(LAYOUTS) $(NETLISTS) $(SWEPT_NETLISTS)
	@status=0; \
	$(foreach kind,$(PRIMITIVES),for cell in $(CHECKED_$(kind)); do \
	  $(PYTHON) -m moutra.checks $(kind) build/gds/$$cell.gds --netlist build/netlist/$$cell.spice || status=1; \
	done;) \
	exit $$status

check-generated: $(SIZING) $(SCHEMATICS:%=build/schematics/%.sch)
	@status=0; for pair in $(GENERATED); do \
	  committed=$${pair%%:*}; built=$${pair#*:}; \
	  diff -u $$committed $$built || { echo "$$committed differs from $$built; refresh it with make update-generated"; status=1; }; \
	done; exit $$status

update-generated: $(SIZING) $(SCHEMATICS:%=build/schematics/%.sch)
	@for pair in $(GENERATED); do \
	  committed=$${pair%%:*}; built=$${pair#*:}; \
	  mkdir -p $$(dirname $$committed) && cp $$built $$committed && echo "$$committed"; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff-primitives: all
	$(SIGNOFF) run signoff/primitives.toml

signoff-sensor: all
	$(SIGNOFF) run signoff/temp_sensor.toml

# twenty parameter sets a primitive, outside CI; the table is committed
characterise: build/sizing/device_table.csv
	$(PYTHON) -m moutra.characterise --table build/sizing/device_table.csv build/characterise doc/primitive_sweep.rst --seeds $(CHARACTERISE_SEEDS)

# I_t/I_s of the bias schematic over temperature at the five corners, outside CI; the plot is committed
bias-plot: build/netlist/ptat_bias.spice
	$(PYTHON) -m moutra.bias_curve doc/bias_ratio.png doc/bias_ratio.csv

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

ci:
	@status=0; $(MAKE) --no-print-directory all test check-layout signoff-primitives signoff-sensor || status=1; \
	$(MAKE) --no-print-directory check-generated || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
