SIGNOFF := signoff
CONFIG := signoff/cuyver.toml
PYTHON := python3

include rtl/ctrl.mk

.PHONY: all typ corners tester test layout lvs datasheet clean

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

layout lvs:
	@echo "$@: the core is not drawn yet (signoff/pending: layout)"; exit 1

datasheet:
	@echo "datasheet: not written yet (signoff/pending: datasheet)"; exit 1

clean:
	rm -rf build
