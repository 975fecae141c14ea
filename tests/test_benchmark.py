import pytest

from effort import benchmark


def test_table_gives_ratio_to_the_simulator_bound_limit(tmp_path):
    results = [{"jobs": 8, "cores": "all", "wall": 500.0, "loads": 50, "transients": 4000, "solve": 2400.0,
                "limit": 300.0},
               {"jobs": 2, "cores": "0,1", "wall": 1500.0, "loads": 20, "transients": 4000, "solve": 2400.0,
                "limit": 1200.0}]
    points = {"load": 7.0, "in_session": 0.1, "standalone": 8.0, "repeats": 5}
    output = tmp_path / "benchmark.rst"
    benchmark.write(results, points, output)
    text = output.read_text()
    assert "1.67" in text and "1.25" in text
    assert "80 times as long" in text


def test_pinned_build_needs_taskset(tmp_path, monkeypatch):
    monkeypatch.setattr(benchmark.shutil, "which", lambda name: None)
    with pytest.raises(benchmark.BenchmarkError, match="taskset not found"):
        benchmark.cold_build(tmp_path / "two", 2, "0,1")
