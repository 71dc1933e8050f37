SIGNOFF := signoff
CONFIG := signoff/cuyver.toml
PYTHON := python3
PYTHON_EXE ?= python3

include rtl/ctrl.mk

.PHONY: all tools typ corners tester test crossings layout lvs flow datasheet clean

all: ctrl

# tools that this machine kind provides, and the kit; none of them can be installed from here
tools:
	@for tool in $(SIGNOFF) ngspice yosys iverilog vvp $(PYTHON); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A under PDK_ROOT ('$(PDK_ROOT)')"; exit 1; }

ctrl: tools

# whole converter at typical: trim search, then codes for 0.9, 0.2 and 0.5 ns
typ: ctrl
	$(SIGNOFF) sim $(CONFIG) conversion --corner typical

# every bench at every corner and the mismatch runs, as sign-off runs them
corners: ctrl
	$(SIGNOFF) run $(CONFIG)

# test-mode counts of the fast ring at two coarse codes and of the slow ring at two codes, then both codes from them
tester: SHELL := /bin/bash
tester: .SHELLFLAGS := -o pipefail -c
tester: ctrl
	$(SIGNOFF) sim $(CONFIG) tester --corner typical --at ring_sel=0 --at trim_fast_code=3,5 \
		| tee build/tester.log
	$(SIGNOFF) sim $(CONFIG) tester --corner typical --at ring_sel=1 --at trim_code=16,48 \
		| tee -a build/tester.log
	$(PYTHON) -m cuyver.counts build/tester.log build/counts.csv
	$(PYTHON) -m cuyver.trim build/counts.csv

test: ctrl
	@$(PYTHON) -c "import pytest" 2>/dev/null || \
		PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# each block's shortest bench at the crossings of the specification's ranges, outside ci;
# the corners of one bench run in turn, because they share its run folder, so use make -j
CROSSING_BENCHES := supply ring detector blk_levelup blk_receiver release
CROSSING_CORNERS := ss_hot ss_cold_low_passives ff_cold ff_hot_low_supply tt_high_passives \
	tt_low_passives
# the trim bench, longest of all, only where the fast ring is slowest: slow transistors at low
# supply and -20 C with both passives low
CROSSING_CORNERS_trim := ss_cold_low_passives

crossings: $(CROSSING_BENCHES:%=build/crossings/%.log) build/crossings/gaps.log \
	build/crossings/trim.log
	@grep -H "^row \|^exit " $^

build/crossings/%.log: ctrl
	@mkdir -p build/crossings
	@rm -f $@
	for corner in $(or $(CROSSING_CORNERS_$*),$(CROSSING_CORNERS)); do \
		echo "=== $* $$corner" >> $@; \
		$(SIGNOFF) sim benches/crossings.toml $* --corner $$corner >> $@ 2>&1; \
		echo "exit $$? at $$corner" >> $@; \
	done

# both rings at the lowest codes where their swing is least: fast and hot at low supply and with
# high passives, and fast_hot at both ends of the vref range
GAP_CROSSINGS := "--corner ff_hot_low_supply" "--corner ff_hot_high_passives" \
	"--corner fast_hot --at vref=1.55,1.65"

build/crossings/gaps.log: ctrl
	@mkdir -p build/crossings
	@rm -f $@
	for case in $(GAP_CROSSINGS); do \
		echo "=== gaps $$case" >> $@; \
		$(SIGNOFF) sim benches/crossings.toml gaps $$case >> $@ 2>&1; \
		echo "exit $$? at $$case" >> $@; \
	done

# the core drawn from its netlist, then the sign-off DRC and LVS of it
layout:
	$(PYTHON_EXE) layout/core.py

lvs: layout
	$(SIGNOFF) run signoff/core.toml --only drc,lvs

# controller through the kit's stock OpenROAD flow, then timed at the slow and fast corner
flow:
	$(PYTHON) -m cuyver.bench_flow

doc/cuyver_core_layout.png: layout
	$(PYTHON_EXE) layout/plot.py build/gds/cuyver_core.gds $@

# doc/datasheet.rst and its plots from the last whole run
DATASHEET_RUN := build/signoff/cuyver

datasheet:
	@test -f $(DATASHEET_RUN)/report.json || \
		{ echo "datasheet: no finished whole run in $(DATASHEET_RUN); run make corners first"; exit 1; }
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
		PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/datasheet.py $(DATASHEET_RUN)

clean:
	rm -rf build
