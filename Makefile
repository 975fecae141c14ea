PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
CORNER := tt_025C_1v80

.PHONY: library check unit flow signoff report plots pending clean bench

library: $(VENV)/installed
	$(BIN)/effort --jobs $(JOBS) build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

check: library unit flow signoff report plots pending

unit: $(VENV)/installed
	$(BIN)/python -m pytest -q tests --ignore=tests/flow

flow: $(VENV)/installed
	$(BIN)/python -m pytest -q tests/flow

report: $(VENV)/installed
	$(BIN)/effort report

plots: $(VENV)/installed
	$(BIN)/effort plots

signoff:
	signoff run signoff/effort.toml

pending: $(VENV)/installed
	@echo "Open items (signoff/pending):"
	$(BIN)/effort pending signoff/pending

clean:
	rm -rf build

bench: $(VENV)/installed
	$(BIN)/python -m effort.benchmark
