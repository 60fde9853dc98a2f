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

check: build
	$(PY) -m lustrum check build/gds/*.gds
	$(PY) -m pytest -q tests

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
