import subprocess
import sys
from pathlib import Path

import pytest

import spice_host as host
from effort.extract import extract_cell
from effort.kit import Kit

HERE = Path(__file__).parent


def in_child(code):
    """What a fresh interpreter prints, run with the tests' folder on its path."""
    found = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=HERE, timeout=600)
    assert found.returncode == 0, found.stderr
    return found.stdout.split()


@pytest.mark.parametrize("cores", [{0}, {0, 1}])
def test_worker_count_follows_the_cores_the_process_may_use(cores):
    printed = in_child(f"import os; os.sched_setaffinity(0, {cores!r}); from effort import cli; "
                       "print(cli.usable_cores(), cli.build_parser().parse_args(['pending']).jobs)")
    assert printed == [str(len(cores))] * 2


def test_two_processes_in_one_build_folder_keep_their_run_folders_and_cache_entries_apart(tmp_path):
    kit = Kit()
    netlist = extract_cell(host.CELL, tmp_path / "extract", kit)
    build = tmp_path / "build"
    code = ("import os, sys; import spice_host as host; from effort.cache import Cache; from effort.kit import Kit; "
            "from effort.pool import Pool; kit = Kit(); spec = host.arc_spec(kit, sys.argv[1]); "
            "pool = Pool(1, sys.argv[2] + '/run', Cache(sys.argv[2] + '/cache'), 'two processes', "
            "host.thresholds(kit), progress=False); "
            "point = host.arc_point(spec, float(sys.argv[3]), 2e-15, 1e-9, 'two processes'); "
            "pool.run([point]); pool.close(); print(os.getpid(), point.key(pool.environment))")
    children = [subprocess.Popen([sys.executable, "-c", code, str(netlist), str(build), slew], cwd=HERE,
                                 stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
                for slew in ("1e-11", "2e-11")]
    printed = []
    for child in children:
        out, err = child.communicate(timeout=600)
        assert child.returncode == 0, err
        printed.append(out.split())
    pids = {pid for pid, _ in printed}
    assert {path.name for path in (build / "run").iterdir()} == pids
    for pid in pids:
        assert [path.name for path in (build / "run" / pid).iterdir()] == ["worker-0"]
        assert (build / "run" / pid / "worker-0" / "bench.sp").exists()
    for _, key in printed:
        assert (build / "cache" / key[:2] / f"{key}.json").exists()
    assert not list((build / "cache").rglob("*.partial"))


def test_two_processes_extract_one_cell_in_one_build_folder(tmp_path):
    """Each extracts, writes the kit netlist and runs netgen in folders of its own, and publishes its netlists whole:
    two partial builds of inv_1 started together once failed in netgen, which read the kit netlist while the other
    process was writing it."""
    build = tmp_path / "build"
    code = ("import os, sys; from effort.extract import extract_all; "
            "extract_all(['sky130_fd_sc_hd__inv_1'] * 3, sys.argv[1]); print(os.getpid())")
    children = [subprocess.Popen([sys.executable, "-c", code, str(build)], cwd=HERE, stdout=subprocess.PIPE,
                                 stderr=subprocess.PIPE, text=True) for _ in range(2)]
    pids = set()
    for child in children:
        out, err = child.communicate(timeout=600)
        assert child.returncode == 0, err
        pids.add(out.strip())
    for folder in ("scratch", "lvs"):
        assert {path.name for path in (build / folder).iterdir()} == pids
    assert [path.name for path in (build / "extracted").iterdir()] == ["sky130_fd_sc_hd__inv_1.spice"]
    assert [path.name for path in (build / "plain").iterdir()] == ["sky130_fd_sc_hd__inv_1.spice"]
