import pytest

from effort import benchmark

POINTS = {"load": 7.0, "in_session": 0.1, "standalone": 8.0, "repeats": 5, "analysis": "tran 1e-12 1e-9 0 1e-12",
          "parts": {"alterparam": 0.004, "reset": 0.03, "transient": 0.05, "measures": 0.006}}


STAGES = {"set-up": 60.0, "sample build": 600.0, "flip-flop constraints": 300.0, "unit tests": 100.0,
          "flow tests": 500.0, "signoff": 200.0, "the rest": 100.0}
CONFIRMED = {"sky130_fd_sc_hd__dfxtp_1": {"searches": 630, "probes": 1260, "searched_again": 1, "start_checks": 12,
                                          "start_probes": 170, "largest_start_difference": 0.1e-12}}


def test_table_gives_ratio_to_the_simulator_bound_limit(tmp_path):
    builds = [{"jobs": 8, "cores": "all", "tree": "0123abc", "wall": 500.0, "loads": 50, "transients": 4000,
               "solve": 2400.0, "limit": 300.0},
              {"jobs": 2, "cores": "0,1", "tree": "0123abc", "wall": 1500.0, "loads": 20, "transients": 4000,
               "solve": 2400.0, "limit": 1200.0}]
    runs = [{"cores": "all", "tree": "0123abc", "wall": 900.0, "verdict": "SIGNOFF OPEN effort", "stages": STAGES,
             "unit": 140.0, "confirmation": CONFIRMED},
            {"cores": "0,1", "tree": "0123abc", "wall": 2400.0, "verdict": "SIGNOFF OPEN effort", "stages": STAGES,
             "unit": 190.0, "confirmation": CONFIRMED}]
    history = [{"tree": "f52529d", "wall": 2851.0, "transients": 37024, "loads": 183, "jobs": 8, "constraints": []},
               {"tree": "0123abc", "wall": 4000.0, "transients": 60000, "loads": 190, "jobs": 8, "constraints": [
                   {"cell": "sky130_fd_sc_hd__dfxtp_1", "group": "D setup_rising", "grid": "14 by 10",
                    "searches": 280, "median": 6, "largest": 13, "left_out": False}]}]
    output = tmp_path / "benchmark.rst"
    benchmark.write(builds, POINTS, runs, history, output)
    text = output.read_text()
    assert "1.67" in text and "1.25" in text
    assert "80 times as long" in text
    assert "0,1         0123abc   2400      40.0      60            600           300                    100" in text
    # every column of the CI table is as wide as its heading, so the table parses
    header = next(line for line in text.splitlines() if line.startswith("cores       tree      wall (s)"))
    rule = text.splitlines()[text.splitlines().index(header) - 1]
    assert "=" * len("flip-flop constraints") + "  " in rule
    assert header.index("flip-flop constraints") == rule.index("=" * len("flip-flop constraints"))
    assert "reset                             0.0300" in text
    assert "f52529d   8     2851" in text and "dfxtp_1    D setup_rising        14 by 10  280       6" in text
    assert "confirmed 630 committed constraint searches of dfxtp_1 with 1260 probes, searched 1 again" in text
    assert "On cores 0,1, the unit tests took 190 s by pytest's count, beside the sample build." in text


def test_parts_not_run_are_said_so(tmp_path):
    output = tmp_path / "benchmark.rst"
    benchmark.write([], None, [], [], output)
    text = output.read_text()
    assert "(steps all and two) were not run" in text and "(steps ci-all and ci-two) were not run" in text
    assert "(step points) was not run" in text


def log_lines(*texts):
    return [(10.0 * k, text) for k, text in enumerate(texts)]


BUILT = ("wrote build/lib/tt_025C_1v80/effort_tt_025C_1v80.lib: 3 cells characterised (7938 transients, 48 model "
         "loads, 1752 s), 5 carried from lib/tt_025C_1v80/effort_tt_025C_1v80.lib")
UNIT = ".venv/bin/python -m pytest -q -n 2 --dist loadscope tests --ignore=tests/flow (beside the sample build)"


def test_stage_times_from_the_first_line_of_each_stage():
    lines = log_lines("pip install", ".venv/bin/effort --jobs 2 build --sample", "  pin capacitance",
                      "flip-flop constraints", BUILT, UNIT, "...", "1000 passed in 186.89s (0:03:06)",
                      ".venv/bin/python -m pytest -q -n 2 tests/flow", "signoff run signoff/effort.toml", "SIGNOFF OPEN",
                      ".venv/bin/effort --jobs 2 standin", "Open items")
    found = benchmark.stage_times(lines, 130.0)
    assert found == {"set-up": 10.0, "sample build": 20.0, "flip-flop constraints": 10.0, "unit tests": 40.0,
                     "flow tests": 10.0, "signoff": 20.0, "the rest": 20.0}
    assert benchmark.unit_time(lines) == 186.89


def test_unit_time_needs_their_command_and_their_summary():
    with pytest.raises(benchmark.BenchmarkError, match="where the unit tests' log starts"):
        benchmark.unit_time(log_lines(BUILT, "1000 passed in 186.89s (0:03:06)"))
    with pytest.raises(benchmark.BenchmarkError, match="no summary line of the unit tests"):
        benchmark.unit_time(log_lines("1000 passed in 186.89s (0:03:06)", BUILT, UNIT, "...", "1 failed"))


def test_saved_log_gives_the_same_lines_back(tmp_path):
    path = tmp_path / "ci.log"
    path.write_text("      0.0 make check\n     12.5 flip-flop constraints\n     20.0 \n")
    assert benchmark.read_log(path) == ([(0.0, "make check"), (12.5, "flip-flop constraints")], 20.0)
    path.write_text("make check\n")
    with pytest.raises(benchmark.BenchmarkError, match="no time before the line"):
        benchmark.read_log(path)


def test_stage_missing_from_the_log_or_before_the_stage_before_fails():
    with pytest.raises(benchmark.BenchmarkError, match="stage 'signoff'"):
        benchmark.stage_times(log_lines("effort build --sample", "flip-flop constraints", BUILT, UNIT,
                                        "pytest -q tests/flow", "effort --jobs 2 standin"), 60.0)
    with pytest.raises(benchmark.BenchmarkError, match="stage 'flip-flop constraints'"):
        benchmark.stage_times(log_lines("flip-flop constraints", "effort build --sample", BUILT, UNIT,
                                        "pytest -q tests/flow", "signoff run x", "effort standin"), 70.0)


def test_ci_figures_without_a_confirmation_fail():
    with pytest.raises(benchmark.BenchmarkError, match="no confirmation"):
        benchmark.confirmation({"flops": {"sky130_fd_sc_hd__dfxtp_1": {"constraints": []}}})


@pytest.mark.parametrize("first, second", [(3, 9), (9, 3)])
def test_grid_figures_give_the_median_and_largest_probes_of_searches_from_neighbours(first, second):
    flop = {"grids": [{"group": "D setup_rising", "index_1": [1, 2, 3], "index_2": [1, 2], "left_out": False}],
            "searches": [{"group": "D setup_rising", "start": "span", "probes": 16},
                         {"group": "D setup_rising", "start": "near", "probes": first},
                         {"group": "D setup_rising", "start": "near", "probes": 5},
                         {"group": "D setup_rising", "start": "near", "probes": second},
                         {"group": "D hold_rising", "start": "near", "probes": 15}]}
    row, = benchmark.grid_figures({"flops": {"sky130_fd_sc_hd__dfxtp_1": flop}})
    assert row["grid"] == "3 by 2" and row["searches"] == 4 and row["median"] == 5 and row["largest"] == 9


def test_pinned_build_needs_taskset(tmp_path, monkeypatch):
    monkeypatch.setattr(benchmark.shutil, "which", lambda name: None)
    with pytest.raises(benchmark.BenchmarkError, match="taskset not found"):
        benchmark.cold_build(tmp_path / "two", 2, "0,1")


def test_unknown_step_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("EFFORT_BENCH_DIR", str(tmp_path))
    with pytest.raises(benchmark.BenchmarkError, match="unknown benchmark step 'nokit'"):
        benchmark.main(["nokit"])


def test_table_without_any_result_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("EFFORT_BENCH_DIR", str(tmp_path))
    with pytest.raises(benchmark.BenchmarkError, match="no benchmark results"):
        benchmark.main(["table"])


@pytest.mark.parametrize("log, found", [
    ("make check\nSIGNOFF OPEN effort (not signed off): 6 passed\nopen items\n", "SIGNOFF OPEN effort"),
    ("SIGNOFF FAIL effort (x)\nSIGNOFF PASS effort\n", "SIGNOFF PASS effort"),
])
def test_verdict_is_signoff_last_line(log, found):
    assert benchmark.verdict(log) == found


def test_log_without_a_verdict_fails():
    with pytest.raises(benchmark.BenchmarkError, match="no signoff verdict"):
        benchmark.verdict("make check\n5 passed\n")
