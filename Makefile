# ==============================================================================
# Makefile    Set-up, build, checks and sign-off
# ==============================================================================

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python

.PHONY: all setup build check sizing offset-bench montecarlo characterise signoff test clean

all: build

# ------------------------------------------------------------------------------
# Project venv
# ------------------------------------------------------------------------------

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Cells, own checks, sign-off
# ------------------------------------------------------------------------------

build: setup
	$(PY) -m lustrum size
	$(PY) -m lustrum build

# pytest in two processes, the bench tests in one, to use both cores of CI
BENCH_TESTS := tests/test_benches.py tests/test_trim_bench.py tests/test_discharge_deck.py \
               tests/test_settling_deck.py
OTHER_TESTS  = $(filter-out $(BENCH_TESTS),$(wildcard tests/test_*.py))

check: build
	$(PY) -m lustrum check build/gds/*.gds
	$(PY) -m pytest -q -p no:cacheprovider $(BENCH_TESTS) > build/pytest-benches.out 2>&1 & \
	benches=$$!; \
	$(PY) -m pytest -q $(OTHER_TESTS); others=$$?; \
	wait $$benches; status=$$?; \
	cat build/pytest-benches.out; \
	[ $$status -eq 0 ] && [ $$others -eq 0 ]

# outside CI: the sizing's schematic checks, design-time figures of the
# Comparator Sizing report
sizing: build
	$(PY) -m lustrum size --checks

# outside CI: the offset bench over the sizing's seeds, against its sigma
offset-bench: sizing
	$(PY) -m lustrum size --offset-bench

# outside CI: 300 mismatch samples of the offset and calibrate benches at tt,
# the calibrate bench with its window ends; signoff prints each figure's
# range and sigma, and each sample's log stays in its run folder
montecarlo: build
	rm -rf build/montecarlo
	mkdir -p build/montecarlo
	for bench in offset calibrate_window; do \
	    signoff sim signoff/comparator.toml $$bench --corner tt --samples 300 \
	        --out build/montecarlo/runs/$$bench > build/montecarlo/$$bench.txt || exit 1; \
	done
	tail -n 3 build/montecarlo/*.txt

# outside CI: the long benches and the offset ramp at every corner and
# temperature, for the datasheet
CHARACTERISED := delay_overdrive calibrate_window offset
CORNERS       := tt ss ff sf fs

characterise: build
	rm -rf build/characterise
	mkdir -p build/characterise
	for bench in $(CHARACTERISED); do \
	    for corner in $(CORNERS); do \
	        signoff sim signoff/comparator.toml $$bench --corner $$corner --at temp=-40,27,125 \
	            --out build/characterise/runs/$$bench.$$corner \
	            >> build/characterise/$$bench.txt || exit 1; \
	    done; \
	    $(PY) -m lustrum.characterise $$bench build/characterise/$$bench.txt \
	        > build/characterise/$$bench.csv || exit 1; \
	done
	wc -l build/characterise/*.csv

# the comparator's verdict is OPEN while its rows are held on the schematic
signoff: build
	signoff run signoff/primitives.toml
	signoff run signoff/comparator.toml

test: check signoff
	@echo "open items (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
