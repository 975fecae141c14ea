PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# one worker per core that the process may use (taskset narrows it); nproc also follows OMP_NUM_THREADS, which
# gave one worker in a shell that had set it to 1
JOBS ?= $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')
CORNER := tt_025C_1v80
BUILT := build/lib/$(CORNER)/effort_$(CORNER)

.PHONY: library sample sample-and-unit check unit flow signoff standin report report-check plots pending clean bench constraints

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

check: sample-and-unit flow signoff standin report-check plots pending

# TESTS SIDE BY SIDE, ONE PROCESS PER CORE THE RUN MAY USE
# a module's tests stay in one process, so that a fixture shared by a module's tests runs once
UNIT := $(BIN)/python -m pytest -q -n $(JOBS) --dist loadscope tests --ignore=tests/flow
unit: $(VENV)/installed
	$(UNIT)

# The unit tests need no build, so in make check they run beside the sample build at a low priority: they take the
# cores that its pool leaves idle (a circuit with few points runs on one worker, a round of searches waits for its
# slowest probe) and about a tenth of a busy core. A test's host waits for its ngspice as long as it lives, and a test
# starts no more ngspice runs at once than its share of the cores, so that a tool run within a unit test still ends
# well inside its time-out. Their log follows the build's.
sample-and-unit: $(VENV)/installed
	@mkdir -p build
	@nice -n 10 $(UNIT) > build/unit-tests.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory sample; built=$$?; \
	wait $$unit; tested=$$?; \
	echo "$(UNIT) (beside the sample build, at nice 10)"; cat build/unit-tests.log; \
	[ $$built = 0 ] && [ $$tested = 0 ]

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
