PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
CORNER := tt_025C_1v80
BUILT := build/lib/$(CORNER)/effort_$(CORNER)

.PHONY: library sample check unit flow signoff standin report report-check plots pending clean bench constraints

# FULL BUILD, WHICH RENEWS THE COMMITTED LIBRARY AND FIGURES
library: $(VENV)/installed
	$(BIN)/effort --jobs $(JOBS) build
	cp $(BUILT).lib $(BUILT).json lib/$(CORNER)/

# CI BUILD: THE SAMPLE AFRESH, THE OTHER CELLS FROM lib/
sample: $(VENV)/installed
	$(BIN)/effort --jobs $(JOBS) build --sample

$(VENV)/installed: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -c constraints.txt -e ".[test]"
	touch $@

# EXACT VERSIONS, RENEWED FROM A FRESH ENVIRONMENT
constraints:
	rm -rf build/constraints-venv
	$(PYTHON) -m venv build/constraints-venv
	build/constraints-venv/bin/pip install --quiet --upgrade pip
	build/constraints-venv/bin/pip install --quiet -e ".[test]"
	{ sed -n '1,2p' constraints.txt; build/constraints-venv/bin/pip freeze --exclude-editable; } > constraints.new
	mv constraints.new constraints.txt

check: sample unit flow signoff standin report-check plots pending

# TESTS SIDE BY SIDE, ONE PROCESS PER CORE THE RUN MAY USE
unit: $(VENV)/installed
	$(BIN)/python -m pytest -q -n $(JOBS) tests --ignore=tests/flow

flow: $(VENV)/installed
	$(BIN)/python -m pytest -q -n $(JOBS) tests/flow

report: $(VENV)/installed
	$(BIN)/effort report

# the report written from the assembled figures must equal the committed one
report-check: $(VENV)/installed
	$(BIN)/effort report --output build/reports/$(CORNER).rst
	diff -u doc/results/$(CORNER).rst build/reports/$(CORNER).rst

plots: $(VENV)/installed
	$(BIN)/effort plots

signoff:
	signoff run signoff/effort.toml

# our own re-simulation of the three-state arcs at signoff's points, which stands in for its ebufn_4 items
standin: $(VENV)/installed
	$(BIN)/effort --jobs $(JOBS) standin

pending: $(VENV)/installed
	@echo "Open items (signoff/pending):"
	$(BIN)/effort pending signoff/pending

clean:
	rm -rf build

bench: $(VENV)/installed
	$(BIN)/python -m effort.benchmark
