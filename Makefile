# ==============================================================================
# Makefile    Set-up, build, checks and sign-off
# ==============================================================================

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python

.PHONY: all setup build check sizing offset-bench montecarlo signoff test clean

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
BENCH_TESTS := tests/test_benches.py tests/test_trim_bench.py
OTHER_TESTS  = $(filter-out $(BENCH_TESTS),$(wildcard tests/test_*.py))

check: build
	$(PY) -m lustrum check build/gds/*.gds
	$(PY) -m pytest -q -p no:cacheprovider $(BENCH_TESTS) > build/pytest-benches.out 2>&1 & \
	benches=$$!; \
	$(PY) -m pytest -q $(OTHER_TESTS); others=$$?; \
	wait $$benches; status=$$?; \
	cat build/pytest-benches.out; \
	[ $$status -eq 0 ] && [ $$others -eq 0 ]

sizing: build
	$(PY) -m lustrum size --checks

# outside CI: the offset bench over the sizing's seeds, against its sigma
offset-bench: sizing
	$(PY) -m lustrum size --offset-bench

# outside CI: 300 mismatch samples of the offset and calibrate benches at tt
montecarlo: build
	mkdir -p build/montecarlo
	for bench in offset calibrate; do \
	    signoff sim signoff/comparator.toml $$bench --corner tt --samples 300 \
	        > build/montecarlo/$$bench.txt || exit 1; \
	    cp build/signoff/comparator.sim.$$bench/spec/table.md build/montecarlo/$$bench.md; \
	    cp build/signoff/comparator.sim.$$bench/spec/values.csv build/montecarlo/$$bench.csv; \
	done
	tail -n 3 build/montecarlo/*.txt

# the comparator's verdict is OPEN while its rows are held on the schematic
signoff: build
	signoff run signoff/primitives.toml
	signoff run signoff/comparator.toml

test: check sizing signoff
	@echo "open items (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
