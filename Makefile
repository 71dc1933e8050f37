SIGNOFF := signoff
CONFIG := signoff/cuyver.toml
PYTHON := python3
PYTHON_EXE ?= python3

include rtl/ctrl.mk

.PHONY: all typ corners tester test crossings layout lvs flow datasheet clean

all: ctrl

# whole converter at typical: trim search, then codes for 0.9, 0.2 and 0.5 ns
typ: ctrl
	$(SIGNOFF) sim $(CONFIG) conversion --corner typical

# every bench at every corner and the mismatch runs, as sign-off runs them
corners: ctrl
	$(SIGNOFF) run $(CONFIG)

# test-mode counts of each ring, then the trim code from them
tester: ctrl
	$(SIGNOFF) sim $(CONFIG) tester --corner typical --at ring_sel=0,1 | tee build/tester.log
	$(PYTHON) -m cuyver.counts build/tester.log build/counts.csv
	$(PYTHON) -m cuyver.trim build/counts.csv

test: ctrl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# each block's shortest bench at the crossings of the specification's ranges, outside ci;
# the corners of one bench run in turn, because they share its run folder, so use make -j
CROSSING_BENCHES := supply ring detector blk_levelup blk_receiver release
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low_supply tt_high_passives tt_low_passives

crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)
	@grep -H "^row \|^exit " $^

build/crossings/%.log: ctrl
	@mkdir -p build/crossings
	@rm -f $@
	for corner in $(CROSSING_CORNERS); do \
		echo "=== $* $$corner" >> $@; \
		$(SIGNOFF) sim benches/crossings.toml $* --corner $$corner >> $@ 2>&1; \
		echo "exit $$? at $$corner" >> $@; \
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

datasheet:
	@echo "datasheet: not written yet (signoff/pending: datasheet)"; exit 1

clean:
	rm -rf build
