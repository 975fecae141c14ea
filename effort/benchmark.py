import json
import os
import platform
import shutil
import subprocess
import sys
import time
from datetime import date
from pathlib import Path

from . import characterise, extract, logic, session
from .kit import Kit
from .standalone import run_standalone


class BenchmarkError(RuntimeError):
    pass


def cold_build(folder, jobs, cores=None):
    """Time one build from an empty folder; cores pins it with taskset."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    command = [sys.executable, "-m", "effort.cli", "--build", str(folder), "--jobs", str(jobs), "build"]
    if cores:
        if shutil.which("taskset") is None:
            raise BenchmarkError("taskset not found, so the pinned build cannot run")
        command = ["taskset", "-c", cores] + command
    started = time.perf_counter()
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.perf_counter() - started
    (folder / "benchmark.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchmarkError(f"build in {folder} failed (status {result.returncode}); see {folder / 'benchmark.log'}")
    stats = json.loads((folder / "char" / "tt_025C_1v80" / "effort.json").read_text())["stats"]
    return {"jobs": jobs, "cores": cores or "all", "wall": wall, "loads": stats["model_loads"],
            "transients": stats["transients"], "solve": stats["solve_seconds"],
            "limit": stats["solve_seconds"] / jobs}


def point_timing(folder, repeats=5):
    """One arc point in a loaded session against the same point as its own ngspice process."""
    kit = Kit()
    folder = Path(folder).resolve()
    extract.extract_all([characterise.UNIT_INVERTER], folder, kit)
    here = os.getcwd()
    runner = characterise.Characteriser(kit, folder, [characterise.UNIT_INVERTER], jobs=1, progress=False)
    try:
        cell = characterise.UNIT_INVERTER
        spec = runner.session(cell)
        state = logic.arc_states(runner.specs[cell])[0]
        point = runner.arc_point(spec, state, 78e-12, 10e-15, characterise.SLOPE_GUESS, "benchmark", True)
        started = time.perf_counter()
        loaded = session.Session(spec, Path(folder) / "run" / "benchmark-session")
        load = time.perf_counter() - started
        started = time.perf_counter()
        for _ in range(repeats):
            loaded.run(point, runner.thresholds)
        in_session = (time.perf_counter() - started) / repeats
        work = Path(folder) / "run" / "benchmark-standalone"
        work.mkdir(parents=True, exist_ok=True)
        started = time.perf_counter()
        for _ in range(repeats):
            run_standalone(point, runner.thresholds, work)
        standalone = (time.perf_counter() - started) / repeats
    finally:
        runner.close()
        # the session moved into its run folder
        os.chdir(here)
    return {"load": load, "in_session": in_session, "standalone": standalone, "repeats": repeats}


def write(results, points, output):
    machine = f"{os.cpu_count()} cores, {platform.machine()}, Python {platform.python_version()}"
    lines = ["Build benchmark", "===============", "",
             f"Run by ``python -m effort.benchmark`` (``make bench``) on {date.today().isoformat()}, on a machine with "
             f"{machine}. Each build starts from an empty build folder, so every point is simulated and no cache "
             "entry is used. The simulator-bound limit is the summed transient solve time over the number of workers, "
             "which is the wall time the build would take with no model loads, no job control and no idle worker.", "",
             "==========  =====  ==========  ===========  ==========  =============  ===============  =========",
             "cores       jobs   wall (s)    transients   loads       solve sum (s)  limit (s)        ratio",
             "==========  =====  ==========  ===========  ==========  =============  ===============  ========="]
    for item in results:
        lines.append(f"{str(item['cores']):<10}  {item['jobs']:<5}  {item['wall']:<10.0f}  {item['transients']:<11}  "
                     f"{item['loads']:<10}  {item['solve']:<13.0f}  {item['limit']:<15.0f}  {item['wall'] / item['limit']:.2f}")
    lines += ["==========  =====  ==========  ===========  ==========  =============  ===============  =========", "",
              "One point (inv_1, 78 ps input transition, 10 fF load, rising input from DC) was also run "
              f"{points['repeats']} times in a loaded session and as its own ngspice process, which loads the models "
              "each time.", "",
              "=========================  ========",
              "way                        time (s)",
              "=========================  ========",
              f"model load of a session    {points['load']:.2f}",
              f"point in a loaded session  {points['in_session']:.3f}",
              f"point as its own process   {points['standalone']:.3f}",
              "=========================  ========", "",
              f"A point as its own process took {points['standalone'] / points['in_session']:.0f} times as long as "
              "the same point in a loaded session.", ""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))


def main(argv=None):
    """Run the benchmark steps named on the command line (default: all of them) and write the table."""
    steps = (argv if argv is not None else sys.argv[1:]) or ["all", "two", "points"]
    root = Path(os.environ.get("EFFORT_BENCH_DIR", "build/bench"))
    root.mkdir(parents=True, exist_ok=True)
    for step in steps:
        if step == "all":
            result = cold_build(root / "all", os.cpu_count() or 1)
        elif step == "two":
            result = cold_build(root / "two", 2, "0,1")
        elif step == "points":
            result = point_timing(root / "points")
        else:
            raise BenchmarkError(f"unknown benchmark step {step!r} (all, two, points)")
        (root / f"{step}.json").write_text(json.dumps(result))
    parts = {}
    for step in ("all", "two", "points"):
        path = root / f"{step}.json"
        if not path.exists():
            raise BenchmarkError(f"{path} missing: run the '{step}' step")
        parts[step] = json.loads(path.read_text())
    write([parts["all"], parts["two"]], parts["points"], "doc/results/benchmark.rst")
    print("wrote doc/results/benchmark.rst")


if __name__ == "__main__":
    main()
