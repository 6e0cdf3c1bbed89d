PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
SIGNOFF ?= signoff

.PHONY: libs test unit misses signoff pending function arcs refine sample clean

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $(STAMP)

# CELLS names a cell list of your own, run in the build folder that EGAD_BUILD names
libs: $(STAMP)
	$(VENV)/bin/egad $(if $(CELLS),--cells-file $(CELLS)) libs

function: $(STAMP)
	$(VENV)/bin/egad function

arcs: $(STAMP)
	$(VENV)/bin/egad arcs

# renews config/grids on the extracted netlists; not run by CI
refine: $(STAMP)
	$(VENV)/bin/egad extract
	$(VENV)/bin/egad refine

# committed samples, compared with the build by signoff's rebuilt checks
sample: libs
	cp build/lib/fresh/tt_025C_1v80/egad.lib libs/egad_fresh_tt_025C_1v80.lib
	cp build/lib/aged/tt_025C_1v80/egad.lib libs/egad_aged_tt_025C_1v80.lib

unit: $(STAMP)
	$(PY) -m pytest -q -m "not listed_miss" tests

# failing cases that stand on signoff/pending: each must still fail, and none may pass unlisted
misses: $(STAMP)
	$(PY) tests/misses.py

signoff: $(STAMP)
	$(SIGNOFF) run signoff/egad.toml
	$(SIGNOFF) run signoff/egad_aged.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# each stage timed for the CI log
test: $(STAMP)
	@for stage in unit misses libs signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
