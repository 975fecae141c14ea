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
    tree = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    return {"jobs": jobs, "cores": cores or "all", "tree": tree, "wall": wall, "loads": stats["model_loads"],
            "transients": stats["transients"], "solve": stats["solve_seconds"],
            "limit": stats["solve_seconds"] / jobs}


def ci_run(folder, cores=None):
    """Time .ci/run on a fresh clone of HEAD with an empty HOME, as CI runs it; cores pins it with taskset."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    source = Path.cwd()
    tree = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    clone = folder / "main"
    subprocess.run(["git", "clone", "--quiet", str(source), str(clone)], check=True)

    # CI has the shared folder beside its clone, without write bits
    shared = source.parent / "shared"
    if shared.is_dir():
        shutil.copytree(shared, folder / "shared", symlinks=True)
    home = folder / "home"
    home.mkdir()
    command = ["bash", ".ci/run"]
    if cores:
        if shutil.which("taskset") is None:
            raise BenchmarkError("taskset not found, so the pinned CI run cannot run")
        command = ["taskset", "-c", cores] + command
    environment = {name: value for name, value in os.environ.items() if not name.startswith("VIRTUAL_ENV")}
    environment.update(HOME=str(home), CI="true")
    started = time.perf_counter()
    result = subprocess.run(command, cwd=clone, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    wall = time.perf_counter() - started
    (folder / "ci.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchmarkError(f"CI run in {clone} failed (status {result.returncode}); see {folder / 'ci.log'}")
    return {"cores": cores or "all", "wall": wall, "tree": tree, "verdict": verdict(result.stdout)}


def verdict(log):
    """signoff's last line in a CI log."""
    lines = [line for line in log.splitlines() if line.startswith("SIGNOFF ")]
    if not lines:
        raise BenchmarkError("the CI log holds no signoff verdict")
    return lines[-1].split(" (")[0]


def overhead_timing(loaded, point, thresholds, repeats):
    """Seconds per point of the commands around a transient in a loaded session, each on its own."""
    values = {**loaded.spec.defaults(), **point.values}
    spent = {"alterparam": 0.0, "reset": 0.0, "transient": 0.0, "measures": 0.0}
    for _ in range(repeats):
        started = time.perf_counter()
        for name, value in values.items():
            loaded.spice.command(f"alterparam {name}={value:.9e}")
        altered = time.perf_counter()
        loaded.spice.command("reset")
        reset = time.perf_counter()
        loaded.spice.command(point.analysis)
        simulated = time.perf_counter()
        loaded.collect(point.analysis, point.measure, thresholds)
        measured = time.perf_counter()
        loaded.spice.command("destroy all", check=False)
        spent["alterparam"] += altered - started
        spent["reset"] += reset - altered
        spent["transient"] += simulated - reset
        spent["measures"] += measured - simulated
    return {name: value / repeats for name, value in spent.items()}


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
        parts = overhead_timing(loaded, point, runner.thresholds, repeats)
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
    return {"load": load, "in_session": in_session, "standalone": standalone, "repeats": repeats, "parts": parts,
            "analysis": point.analysis}


def write(builds, points, runs, output):
    machine = f"{os.cpu_count()} cores, {platform.machine()}, Python {platform.python_version()}"
    rule = "==========  =====  ========  ==========  ===========  =====  =============  =========  ====="
    lines = ["Build benchmark", "===============", "",
             f"Run by ``python -m effort.benchmark`` (``make bench``) on {date.today().isoformat()}, on a machine with "
             f"{machine}. Each build starts from an empty build folder, so every point is simulated and no cache "
             "entry is used. The simulator-bound limit is the summed transient solve time over the number of workers, "
             "which is the wall time the build would take with no model loads, no job control and no idle worker.", "",
             "Full build", "----------", "",
             rule, "cores       jobs   tree      wall (s)    transients   loads  solve sum (s)  limit (s)  ratio", rule]
    for item in builds:
        lines.append(f"{str(item['cores']):<10}  {item['jobs']:<5}  {item['tree']:<8}  {item['wall']:<10.0f}  "
                     f"{item['transients']:<11}  {item['loads']:<5}  {item['solve']:<13.0f}  {item['limit']:<9.0f}  "
                     f"{item['wall'] / item['limit']:.2f}")
    lines.append(rule)
    beside = [item["cores"] for item in builds if item["cores"] not in ("all", "0,1")]
    if beside:
        lines += ["", f"The build pinned to cores {', '.join(beside)} ran beside the pinned CI run, which takes cores 0,1, "
                  "so the two shared the memory bandwidth of the machine."]
    lines += ["", "CI", "--", "",
              "``.ci/run`` on a fresh clone of the tree, with an empty HOME and the shared folder beside the clone, "
              "as CI runs it. It rebuilds the sample of each corner from an empty build folder and carries the other "
              "cells from the committed library.", "",
              "==========  ========  ========  ========  ===============",
              "cores       tree      wall (s)  wall (m)  signoff",
              "==========  ========  ========  ========  ==============="]
    for item in runs:
        lines.append(f"{str(item['cores']):<10}  {item['tree']:<8}  {item['wall']:<8.0f}  {item['wall'] / 60:<8.1f}  "
                     f"{item['verdict']}")
    lines += ["==========  ========  ========  ========  ===============", "", "Cost of a point", "---------------", "",
              "One point (inv_1, 78 ps input transition, 10 fF load, rising input from DC, "
              f"``{points['analysis']}``) was run {points['repeats']} times in a loaded session and as its own "
              "ngspice process, which loads the models each time. The commands around the transient were then "
              "timed one by one in the loaded session.", "",
              "================================  ========",
              "way                               time (s)",
              "================================  ========",
              f"model load of a session           {points['load']:.2f}",
              f"point in a loaded session         {points['in_session']:.4f}",
              f"point as its own process          {points['standalone']:.3f}",
              f"alterparam of every parameter     {points['parts']['alterparam']:.4f}",
              f"reset                             {points['parts']['reset']:.4f}",
              f"transient                         {points['parts']['transient']:.4f}",
              f"reading vectors and measuring     {points['parts']['measures']:.4f}",
              "================================  ========", "",
              f"A point as its own process took {points['standalone'] / points['in_session']:.0f} times as long as "
              "the same point in a loaded session.", ""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))


STEPS = ("all", "two", "points", "ci-all", "ci-two")


def main(argv=None):
    """Run the benchmark steps named on the command line (default: all of them) and write the tables.

    The step "table" runs nothing and writes the tables from the results of earlier steps."""
    steps = (argv if argv is not None else sys.argv[1:]) or list(STEPS)
    root = Path(os.environ.get("EFFORT_BENCH_DIR", "build/bench")).resolve()
    root.mkdir(parents=True, exist_ok=True)
    for step in steps:
        if step == "all":
            result = cold_build(root / "all", os.cpu_count() or 1)
        elif step == "two":
            # another pair of cores lets the pinned build run beside the pinned CI run
            result = cold_build(root / "two", 2, os.environ.get("EFFORT_BENCH_CORES", "0,1"))
        elif step == "points":
            result = point_timing(root / "points")
        elif step == "ci-all":
            result = ci_run(root / "ci-all")
        elif step == "ci-two":
            result = ci_run(root / "ci-two", "0,1")
        elif step == "table":
            continue
        else:
            raise BenchmarkError(f"unknown benchmark step {step!r} ({', '.join(STEPS)})")
        (root / f"{step}.json").write_text(json.dumps(result))
    parts = {}
    for step in STEPS:
        path = root / f"{step}.json"
        if not path.exists():
            raise BenchmarkError(f"{path} missing: run the '{step}' step")
        parts[step] = json.loads(path.read_text())
    write([parts["all"], parts["two"]], parts["points"], [parts["ci-all"], parts["ci-two"]],
          "doc/results/benchmark.rst")
    print("wrote doc/results/benchmark.rst")


if __name__ == "__main__":
    main()
