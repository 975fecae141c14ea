import pytest

from effort import benchmark

POINTS = {"load": 7.0, "in_session": 0.1, "standalone": 8.0, "repeats": 5, "analysis": "tran 1e-12 1e-9 0 1e-12",
          "parts": {"alterparam": 0.004, "reset": 0.03, "transient": 0.05, "measures": 0.006}}


def test_table_gives_ratio_to_the_simulator_bound_limit(tmp_path):
    builds = [{"jobs": 8, "cores": "all", "tree": "0123abc", "wall": 500.0, "loads": 50, "transients": 4000,
               "solve": 2400.0, "limit": 300.0},
              {"jobs": 2, "cores": "0,1", "tree": "0123abc", "wall": 1500.0, "loads": 20, "transients": 4000,
               "solve": 2400.0, "limit": 1200.0}]
    runs = [{"cores": "all", "tree": "0123abc", "wall": 900.0, "verdict": "SIGNOFF OPEN effort"},
            {"cores": "0,1", "tree": "0123abc", "wall": 2400.0, "verdict": "SIGNOFF OPEN effort"}]
    output = tmp_path / "benchmark.rst"
    benchmark.write(builds, POINTS, runs, output)
    text = output.read_text()
    assert "1.67" in text and "1.25" in text
    assert "80 times as long" in text
    assert "0,1         0123abc   2400      40.0      SIGNOFF OPEN effort" in text
    assert "reset                             0.0300" in text


def test_pinned_build_needs_taskset(tmp_path, monkeypatch):
    monkeypatch.setattr(benchmark.shutil, "which", lambda name: None)
    with pytest.raises(benchmark.BenchmarkError, match="taskset not found"):
        benchmark.cold_build(tmp_path / "two", 2, "0,1")


def test_unknown_step_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("EFFORT_BENCH_DIR", str(tmp_path))
    with pytest.raises(benchmark.BenchmarkError, match="unknown benchmark step 'nokit'"):
        benchmark.main(["nokit"])


def test_missing_step_result_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("EFFORT_BENCH_DIR", str(tmp_path))
    with pytest.raises(benchmark.BenchmarkError, match="all.json missing"):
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
