# ==============================================================================
# Makefile    Set-up, build, checks and sign-off
# ==============================================================================

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python

.PHONY: all setup build check sizing offset-bench signoff test clean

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

# the comparator's verdict is OPEN while its rows are held on the schematic
signoff: build
	signoff run signoff/primitives.toml
	signoff run signoff/comparator.toml

test: check sizing signoff
	@echo "open items (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
