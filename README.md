# kata-effort

kata-effort characterises sky130_fd_sc_hd standard cells from their own layouts. Magic 8.3 re-extracts each cell with its wiring and coupling capacitance, ngspice runs the extracted netlist through libngspice, and the tool writes a Liberty library that OpenSTA and Yosys read. Beside the usual delay tables it fits every arc to the logical-effort form d = τ(g·h + p), with h = Cout/Cin, so a timing engineer can see how much of a delay is effort and how much is parasitic.

The package is `effort` and its command is `effort`.

## Commands

On a fresh clone, with the PDK at `$PDK_ROOT/sky130A` and the tools below on PATH:

| command | what it does |
| --- | --- |
| `make library` | the full build: makes a virtual environment in `.venv`, installs the package, characterises every cell of the library (`[build] library` in `effort/cells.toml`) and copies the Liberty file and its figures file into `lib/tt_025C_1v80/` |
| `make check` | the tests, as CI runs them: rebuilds the corner's sample of cells (`[build.sample]`) with the unit tests beside it at a low priority (nice 10: they need no build, and take the cores that the build's pool leaves idle and a tenth of a busy one), assembles the library from the sample and the committed one, runs the flow tests side by side (pytest-xdist, one test process per core that the run may use, each flow test's ngspice workers a share of the cores) and `signoff run signoff/effort.toml`, re-simulates the three-state cell at the points of signoff's arcs check with its own output capacitance out of the external load (`effort standin`, an accuracy gate that stands in for signoff's ebufn_4 delay and slew items), checks that the report written from the assembled figures equals `doc/results/tt_025C_1v80.rst`, writes the plots and prints `signoff/pending` |

Both commands install the Python packages at the exact versions of `constraints.txt`. `make constraints` renews that file from a fresh environment with the newest releases that `pyproject.toml` allows. Run it, then `make library` and `make check`, and commit the file with any rebuilt views.

`.venv/bin/effort build CELL ...` characterises only the cells named, as a partial build in `build/partial/`, and leaves the library in `build/lib/` as it was.

`make library JOBS=2` limits the number of ngspice workers (default: one per core that the process may use, so `taskset` narrows it; `make check` takes the same count for its test processes). `.venv/bin/effort bisection CELL` runs a bisection from the whole span to the same 0.25 ps on every committed constraint search of a flip-flop and compares the two (`--table "DE setup_rising/fall_constraint"` takes one table). `make bench` times the full build cold on all cores and pinned to two with taskset, and `.ci/run` on a fresh clone both ways, and writes `doc/results/benchmark.rst`.

### Full build and the CI sample

CI cannot afford the full build on two cores, so `make check` rebuilds a fixed sample at each corner (at tt: inv_1, mux2i_2 and dfxtp_1) from ngspice and carries every other cell's groups and figures as they stand in `lib/`. Every gate of the effort fit runs on the sample. The assembled library has the same cells in the same order as the committed one. signoff's `[[rebuilt]]` check therefore compares a real reproduction only for the sample cells; for the carried cells it compares the committed groups with themselves. signoff's logic, liberty, arcs and reference checks simulate every cell of the assembled library again on every run, carried cells included. The sample does not search dfxtp_1's constraint tables afresh: the full build commits every search's own value in the figures file, and the sample confirms each one with two probes side by side, at the value and 0.25 ps short of it, searches again from the whole span any value whose verdicts differ, and searches one point of every table from the whole span, which must agree with the committed value within 0.5 ps. edfxtp_1's tables are carried, and its keep-Q rule (a falling DE before the clock must leave Q where it was) runs in CI as one table entry searched afresh by the build's own search (`tests/flow/test_enable_flop_constraints.py`). sdfbbp_1's tables are carried too, and one entry of its select pin's setup (SCE rising, the larger over storing either level) is searched afresh in CI and held to the committed entry within 0.5 ps (`tests/flow/test_scan_flop_constraints.py`).

The header comment of each written library holds the method digest: one SHA-256 for each package file that shapes a figure, for each kit file that the build reads (device models, layouts, kit netlist, LEF, the tt Liberty, the Magic and netgen set-up) and the version strings of ngspice, Magic and netgen. The sample build compares the digest of the committed library with the tree's before any simulation and stops, naming each file that changed, when they differ. A change that shapes a figure therefore lands only with a full rebuild and its committed library, figures and report:

```
make library                # full build, renews lib/tt_025C_1v80/
make signoff report plots   # signoff on the full library, doc/results/tt_025C_1v80.rst
make check                  # what CI runs
```

A build leaves the Liberty and figures files under `build/lib/`, the characterisation and effort results of the cells it simulated under `build/char/`, and, after `make check`, one datasheet per cell under `build/reports/datasheet/` and a histogram of every error kind under `build/reports/histograms/`. `doc/results/tt_025C_1v80.rst` is the report of the full build, written by `effort report` from the figures file.

## Tools

| tool | used for |
| --- | --- |
| Magic 8.3 | extraction of each cell from the kit's .mag (`effort/extract.tcl`) |
| netgen | comparison of each extraction with the kit's netlist before any simulation |
| ngspice 45 and libngspice | every simulation, through our own ctypes binding (`effort/ngspice.py`) |
| OpenSTA (`sta`) and Yosys | reading the written Liberty in the tests |
| `signoff` | the project's sign-off |

`signoff` is a tool the project needs and does not contain. CI runs `signoff run signoff/effort.toml` on what it has just built. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands on `signoff/pending` with its reason, and the library is not released while any row is there.

InSpice was tried first. Its newest release for Python 3.11 (1.6.3.3) fails to import with a syntax error in Shared.py, so the ngspice binding is our own ctypes code.

## Layout

| path | contents |
| --- | --- |
| `effort/` | the package, its cell functions (`cells.toml`), Magic script and deck templates (`decks/`) |
| `lib/` | the committed copy of the written Liberty, generated by `effort build` |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `doc/` | method notes, the design review table and the generated results |
| `tests/` | unit tests, flow tests (`tests/flow`, which need a build), planted faults (`tests/faults`) |
