PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
SIGNOFF ?= signoff

.PHONY: libs test unit signoff pending function arcs refine sample clean

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $(STAMP)

libs: $(STAMP)
	$(VENV)/bin/egad libs

function: $(STAMP)
	$(VENV)/bin/egad function

arcs: $(STAMP)
	$(VENV)/bin/egad arcs

# renews config/grids on the extracted netlists; not run by CI
refine: $(STAMP)
	$(VENV)/bin/egad extract
	$(VENV)/bin/egad refine

# committed sample, compared with the fresh build by signoff's rebuilt check
sample: libs
	cp build/lib/fresh/tt_025C_1v80/egad.lib libs/egad_fresh_tt_025C_1v80.lib

unit: $(STAMP)
	$(PY) -m pytest -q tests

signoff: $(STAMP)
	$(SIGNOFF) run signoff/egad.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# each stage timed for the CI log
test: $(STAMP)
	@for stage in unit libs signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
