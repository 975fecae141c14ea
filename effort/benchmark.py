import json
import os
import platform
import re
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


# the first line of each stage of make check in its log, in order. The unit tests run beside the sample build, so
# their stage is the time from the build's last line to the flow tests: what they outlast the build by, and their log
UNIT_LOG = r"pytest .*--ignore=tests/flow"
STAGES = (("sample build", r"build --sample"), ("flip-flop constraints", r"^flip-flop constraints$"),
          ("unit tests", r"^wrote build/lib/\S+: \d+ cells characterised"),
          ("flow tests", r"pytest .* tests/flow$"), ("signoff", r"^signoff run"), ("the rest", r"effort .*standin$"))
PASSED = re.compile(r"^(\d+) passed.* in ([\d.]+)s")


def ci_run(folder, cores=None):
    """Time .ci/run on a fresh clone of HEAD with an empty HOME, as CI runs it, and each stage of it; cores pins it
    with taskset."""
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
    lines = []
    with subprocess.Popen(command, cwd=clone, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append((time.perf_counter() - started, line.rstrip("\n")))
    wall = time.perf_counter() - started
    (folder / "ci.log").write_text("".join(f"{at:9.1f} {line}\n" for at, line in lines) + f"{wall:9.1f} \n")
    if process.returncode != 0:
        raise BenchmarkError(f"CI run in {clone} failed (status {process.returncode}); see {folder / 'ci.log'}")
    log = "\n".join(line for _, line in lines)
    figures = json.loads((clone / "build" / "lib" / "tt_025C_1v80" / "effort_tt_025C_1v80.json").read_text())
    return {"cores": cores or "all", "wall": wall, "tree": tree, "verdict": verdict(log),
            "stages": stage_times(lines, wall), "unit": unit_time(lines), "confirmation": confirmation(figures)}


def unit_time(lines):
    """The unit tests' own time by pytest's count, from the summary line that follows their command in the log."""
    pattern = re.compile(UNIT_LOG)
    start = next((k for k, (_, line) in enumerate(lines) if pattern.search(line)), None)
    if start is None:
        raise BenchmarkError(f"the CI log has no line matching {UNIT_LOG!r}, where the unit tests' log starts")
    found = next((PASSED.match(line.strip()) for _, line in lines[start:] if PASSED.match(line.strip())), None)
    if found is None:
        raise BenchmarkError("the CI log has no summary line of the unit tests after their command")
    return float(found.group(2))


def stage_times(lines, wall):
    """Seconds of each stage of make check, from the first line of one stage to the first line of the next, each
    stage looked for after the one before."""
    starts, index = [], 0
    for name, marker in STAGES:
        pattern = re.compile(marker)
        found = next((k for k in range(index, len(lines)) if pattern.search(lines[k][1].strip())), None)
        if found is None:
            raise BenchmarkError(f"the CI log has no line matching {marker!r} after the stage before, where the "
                                 f"stage '{name}' starts")
        starts.append((name, lines[found][0]))
        index = found + 1
    ends = [at for _, at in starts[1:]] + [wall]
    return {name: end - at for (name, at), end in zip(starts, ends)} | {"set-up": starts[0][1]}


def read_log(path):
    """A CI log that ci_run saved, each line after its time in seconds, as (time, line), and the run's wall time
    on its last line."""
    lines = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        at, _, line = text.strip("\n").lstrip().partition(" ")
        try:
            lines.append((float(at), line))
        except ValueError:
            raise BenchmarkError(f"{path}:{number}: no time before the line: {text!r}") from None
    if not lines:
        raise BenchmarkError(f"{path} is empty")
    return lines[:-1], lines[-1][0]


def confirmation(figures):
    """What the sample's confirmation of each flip-flop's committed constraint searches cost."""
    found = {}
    for cell, flop in figures.get("flops", {}).items():
        if "confirmation" not in flop:
            continue
        starts = flop.get("start_checks", [])
        found[cell] = {"searches": flop["confirmation"]["searches"], "probes": flop["confirmation"]["probes"],
                       "searched_again": len(flop["confirmation"]["searched_again"]),
                       "start_checks": len(starts), "start_probes": sum(item["probes"] for item in starts),
                       "largest_start_difference": max((abs(item["searched"] - item["committed"]) for item in starts),
                                                       default=None)}
    if not found:
        raise BenchmarkError("the CI run's figures hold no confirmation of a flip-flop's constraint searches")
    return found


def full_build(revision):
    """The figures of the full build committed at a revision: its time, transients, model loads and workers."""
    text = subprocess.run(["git", "show", f"{revision}:lib/tt_025C_1v80/effort_tt_025C_1v80.json"],
                          capture_output=True, text=True)
    if text.returncode != 0:
        raise BenchmarkError(f"no committed figures at {revision}: {text.stderr.strip()}")
    figures = json.loads(text.stdout)
    stats = figures["stats"]
    return {"tree": figures["tree"], "wall": stats["seconds"], "transients": stats["transients"],
            "loads": stats["model_loads"], "jobs": stats["jobs"], "constraints": grid_figures(figures)}


def grid_figures(figures):
    """Per flip-flop and constraint group: the grid written and the probes of its searches."""
    rows = []
    for cell, flop in figures.get("flops", {}).items():
        for item in flop.get("grids", []):
            searches = [entry for entry in flop["searches"] if entry["group"] == item["group"]]
            near = sorted(entry["probes"] for entry in searches if entry["start"] == "near")
            shape = f"{len(item['index_1'])}" + (f" by {len(item['index_2'])}" if item["index_2"] else "")
            rows.append({"cell": cell, "group": item["group"], "grid": shape, "searches": len(searches),
                         "median": near[len(near) // 2] if near else None, "largest": max(near, default=None),
                         "left_out": item["left_out"]})
    return rows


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


def write(builds, points, runs, history, output):
    """The benchmark's tables from the results at hand; a part that was not run says so."""
    machine = f"{os.cpu_count()} cores, {platform.machine()}, Python {platform.python_version()}"
    rule = "==========  =====  ========  ==========  ===========  =====  =============  =========  ====="
    lines = ["Build benchmark", "===============", "",
             f"Run by ``python -m effort.benchmark`` (``make bench``) on {date.today().isoformat()}, on a machine with "
             f"{machine}. Each build starts from an empty build folder, so every point is simulated and no cache "
             "entry is used. The simulator-bound limit is the summed transient solve time over the number of workers, "
             "which is the wall time the build would take with no model loads, no job control and no idle worker.", "",
             "Full build", "----------", ""]
    if builds:
        lines += [rule, "cores       jobs   tree      wall (s)    transients   loads  solve sum (s)  limit (s)  ratio",
                  rule]
        for item in builds:
            lines.append(f"{str(item['cores']):<10}  {item['jobs']:<5}  {item['tree']:<8}  {item['wall']:<10.0f}  "
                         f"{item['transients']:<11}  {item['loads']:<5}  {item['solve']:<13.0f}  "
                         f"{item['limit']:<9.0f}  {item['wall'] / item['limit']:.2f}")
        lines.append(rule)
        beside = [item["cores"] for item in builds if item["cores"] not in ("all", "0,1")]
        if beside:
            lines += ["", f"The build pinned to cores {', '.join(beside)} ran beside the pinned CI run, which takes "
                      "cores 0,1, so the two shared the memory bandwidth of the machine."]
    else:
        lines.append("The cold builds of this benchmark (steps all and two) were not run this time.")
    if history:
        lines += ["", "The full builds committed with the library (``make library``, from the figures file of each, "
                  "whose stats the build wrote), each on all cores:", "",
                  "========  ====  ==========  ===========  =====",
                  "tree      jobs  wall (s)    transients   loads",
                  "========  ====  ==========  ===========  ====="]
        for item in history:
            lines.append(f"{item['tree'].split()[0][:8]:<8}  {item['jobs']:<4}  {item['wall']:<10.0f}  {item['transients']:<11}  "
                         f"{item['loads']}")
        lines += ["========  ====  ==========  ===========  =====", "",
                  "A full build takes every point that its cache holds from there, so a build on a warm cache counts "
                  "only the transients that it ran, and its time is mostly the replay of cached searches.", ""]
        newest = history[-1]
        lines += [f"Constraint grids of the full build of {newest['tree'].split()[0][:8]}, and the probes of their searches that "
                  "started from the value of the points next to them (the first point of each grid starts from the "
                  "whole span):", "",
                  "=========  ====================  ========  ========  ======  =======  ========",
                  "cell       group                 grid      searches  median  largest  left out",
                  "=========  ====================  ========  ========  ======  =======  ========"]
        for row in newest["constraints"]:
            lines.append(f"{row['cell'].replace('sky130_fd_sc_hd__', ''):<9}  {row['group']:<20}  {row['grid']:<8}  "
                         f"{row['searches']:<8}  {str(row['median']):<6}  {str(row['largest']):<7}  "
                         f"{'yes' if row['left_out'] else 'no'}")
        lines += ["=========  ====================  ========  ========  ======  =======  ========"]
    lines += ["", "CI", "--", "",
              "``.ci/run`` on a fresh clone of the tree, with an empty HOME and the shared folder beside the clone, "
              "as CI runs it. It rebuilds the sample of each corner from an empty build folder and carries the other "
              "cells from the committed library. Each stage runs from its first line in the log to the first line "
              "of the next. The unit tests run beside the sample build at a low priority (nice 10), so their stage is "
              "the time from the build's last line to the flow tests, what they outlast the build by; their own "
              "time, by pytest's count, follows the table.", ""]
    if runs:
        names = ["set-up"] + [name for name, _ in STAGES]
        widths = [max(12, len(name)) for name in names]
        rule = "==========  ========  ========  ========  " + "  ".join("=" * width for width in widths) \
            + "  ====================="
        lines += [rule, "cores       tree      wall (s)  wall (m)  "
                  + "  ".join(f"{name:<{width}}" for name, width in zip(names, widths)) + "  verdict", rule]
        for item in runs:
            lines.append(f"{str(item['cores']):<10}  {item['tree']:<8}  {item['wall']:<8.0f}  "
                         f"{item['wall'] / 60:<8.1f}  "
                         + "  ".join(f"{item['stages'][name]:<{width}.0f}" for name, width in zip(names, widths))
                         + f"  {item['verdict']}")
        lines += [rule, ""]
        beside = [str(item["cores"]) for item in runs if item["cores"] not in ("all", "0,1")]
        if beside:
            lines += [f"The run on cores {', '.join(beside)} left cores 0 and 1 to the pinned run, and the two ran at "
                      "the same time.", ""]
        for item in runs:
            if "unit" in item:
                lines.append(f"On cores {item['cores']}, the unit tests took {item['unit']:.0f} s by pytest's count, "
                             "beside the sample build.")
            for cell, found in item["confirmation"].items():
                largest = found["largest_start_difference"]
                lines.append(f"On cores {item['cores']}, the sample confirmed {found['searches']} committed "
                             f"constraint searches of {cell.replace('sky130_fd_sc_hd__', '')} with "
                             f"{found['probes']} probes, searched {found['searched_again']} again, and searched "
                             f"{found['start_checks']} points from the whole span with {found['start_probes']} probes"
                             + ("" if largest is None else f" (largest difference from the committed value "
                                                            f"{largest * 1e12:.3f} ps)") + ".")
        lines.append("")
    else:
        lines += ["The CI runs of this benchmark (steps ci-all and ci-two) were not run this time.", ""]
    lines += ["Cost of a point", "---------------", ""]
    if points:
        lines += ["One point (inv_1, 78 ps input transition, 10 fF load, rising input from DC, "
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
                  f"A point as its own process took {points['standalone'] / points['in_session']:.0f} times as long "
                  "as the same point in a loaded session.", ""]
    else:
        lines += ["The timing of one point (step points) was not run this time.", ""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))


STEPS = ("all", "two", "points", "ci-all", "ci-two", "history")


def main(argv=None):
    """Run the benchmark steps named on the command line (default: all of them) and write the tables.

    The step "table" runs nothing and writes the tables from the results of earlier steps; a step never run is left
    out of them, and the text says so. The step "history" reads the full builds committed at the revisions of
    EFFORT_BENCH_HISTORY (comma-separated, default HEAD)."""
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
            result = ci_run(root / "ci-all", os.environ.get("EFFORT_BENCH_ALL_CORES"))
        elif step == "ci-two":
            result = ci_run(root / "ci-two", "0,1")
        elif step == "history":
            result = [full_build(revision) for revision in
                      os.environ.get("EFFORT_BENCH_HISTORY", "HEAD").split(",")]
        elif step == "table":
            continue
        else:
            raise BenchmarkError(f"unknown benchmark step {step!r} ({', '.join(STEPS)})")
        (root / f"{step}.json").write_text(json.dumps(result))
    parts = {step: json.loads((root / f"{step}.json").read_text()) for step in STEPS
             if (root / f"{step}.json").exists()}
    # the stages come again from each saved CI log, so that the table takes the stages named here now
    for step in ("ci-all", "ci-two"):
        if step in parts and (root / step / "ci.log").exists():
            lines, wall = read_log(root / step / "ci.log")
            parts[step]["stages"] = stage_times(lines, wall)
            parts[step]["unit"] = unit_time(lines)
    if not parts:
        raise BenchmarkError(f"no benchmark results in {root}: run a step first ({', '.join(STEPS)})")
    write([parts[step] for step in ("all", "two") if step in parts], parts.get("points"),
          [parts[step] for step in ("ci-all", "ci-two") if step in parts], parts.get("history", []),
          "doc/results/benchmark.rst")
    print("wrote doc/results/benchmark.rst (from " + ", ".join(parts) + ")")


if __name__ == "__main__":
    main()
