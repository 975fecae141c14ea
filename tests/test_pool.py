import multiprocessing
import os
import signal
import threading
import time
from contextlib import contextmanager

import pytest

import spice_host as host
from effort.cache import Cache
from effort.extract import extract_cell
from effort.kit import Kit
from effort.pool import Pool, SimulationError


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    kit = Kit()
    build = tmp_path_factory.mktemp("pool")
    spec = host.arc_spec(kit, extract_cell(host.CELL, build, kit))
    return kit, build, spec


def kill_when_busy(pool, kills, finished):
    """Kill the worker that holds a job, as many times as asked, once its model has loaded, until the pool's run
    has finished."""
    done = 0
    seen = set()
    while done < kills and not finished.is_set():
        for worker in list(pool.workers):
            pid = worker.process.pid
            if worker.job and pid not in seen and (worker.run_dir / "bench.sp").exists():
                seen.add(pid)
                os.kill(pid, signal.SIGKILL)
                done += 1
        time.sleep(0.05)


@contextmanager
def killing(pool, kills):
    """kill_when_busy beside the block, until the block ends."""
    finished = threading.Event()
    killer = threading.Thread(target=kill_when_busy, args=(pool, kills, finished))
    killer.start()
    try:
        yield
    finally:
        finished.set()
        killer.join()


def slow_points(spec, count):
    # heavy loads keep the worker busy long enough to be killed mid-job
    return [host.arc_point(spec, 1e-11, 50e-15 + index * 1e-15, 6e-9, f"slow {index}") for index in range(count)]


def test_dead_worker_replaced_and_its_job_retried_once(bench):
    kit, build, spec = bench
    pool = Pool(1, build / "run-once", Cache(build / "cache-once"), "pool test", host.thresholds(kit), progress=False)
    try:
        with killing(pool, 1):
            results = pool.run(slow_points(spec, 4))
        assert all(result["edges"] for result in results)
        assert pool.loads == 2
    finally:
        pool.close()


def test_worker_dying_twice_fails_the_job(bench):
    kit, build, spec = bench
    pool = Pool(1, build / "run-twice", Cache(build / "cache-twice"), "pool test", host.thresholds(kit), progress=False)
    try:
        with killing(pool, 2), pytest.raises(SimulationError, match="died twice"):
            pool.run(slow_points(spec, 4))
    finally:
        pool.close()


def test_chunks_of_a_fresh_session_carry_a_model_load_each():
    from effort.pool import LOAD_STEPS, chunks
    # 12 points of 7,000 steps: 84,000 in all, under one load's worth, so one job
    assert chunks([7000.0] * 12, 7, LOAD_STEPS) == [list(range(12))]


def test_chunks_of_a_held_session_go_to_every_worker():
    from effort.pool import POINT_STEPS, chunks
    found = chunks([7000.0] * 14, 7, POINT_STEPS)
    assert found == [[2 * k, 2 * k + 1] for k in range(7)]


def test_chunks_keep_order_and_cover_every_point_of_unequal_costs():
    from effort.pool import chunks
    costs = [5.0, 1.0, 1.0, 9.0, 2.0, 2.0, 8.0]
    found = chunks(costs, 3, 1.0)
    assert [index for chunk in found for index in chunk] == list(range(len(costs)))
    # each chunk but the last reaches a third of the whole, 28/3
    assert all(sum(costs[i] for i in chunk) >= 28 / 3 for chunk in found[:-1])
    assert found == [[0, 1, 2, 3], [4, 5, 6]]
    assert chunks(list(reversed(costs)), 3, 1.0) == [[0, 1], [2, 3], [4, 5, 6]]


@pytest.mark.parametrize("size, floor", [(0, 1.0), (2, 0.0)])
def test_chunks_need_workers_and_a_floor(size, floor):
    from effort.pool import chunks
    with pytest.raises(ValueError):
        chunks([1.0], size, floor)


# IDLE WORKERS THAT KEEP THEIR CIRCUIT, WITH A WORKER THAT ANSWERS AT ONCE IN A THREAD
class Circuit:
    def __init__(self, key):
        self.key = key
        self.cell = key
        self.kind = "test"


class Probe:
    def __init__(self, circuit, number):
        self.session = circuit
        self.analysis = "op"
        self.measure = {}
        self.number = number

    def key(self, environment):
        return f"{self.session.key}-{self.number}"


class NoCache:
    def get(self, key):
        return None

    def put(self, key, figures):
        pass


class ThreadWorker:
    """The pool's Worker with a thread in place of a process: it holds the first circuit it is sent, and refuses
    another, as session.worker_main does."""

    def __init__(self, context, index, run_root):
        self.index = index
        self.connection, child = multiprocessing.Pipe()
        self.thread = threading.Thread(target=self.serve, args=(child,), daemon=True)
        self.thread.start()
        self.process = self.thread
        self.session_key = None
        self.job = None
        self.last_job = 0
        self.held = None

    def serve(self, connection):
        while True:
            message = connection.recv()
            if message is None:
                return
            circuit, points, _ = message
            if self.held not in (None, circuit.key):
                connection.send([("error", "worker asked to change circuit")])
                continue
            self.held = circuit.key
            connection.send([("ok", {"circuit": circuit.key, "worker": self.index}) for _ in points])

    def stop(self):
        self.connection.send(None)
        self.thread.join()


@pytest.fixture
def thread_pool(monkeypatch, tmp_path):
    monkeypatch.setattr("effort.pool.Worker", ThreadWorker)

    def make(idle_held):
        return Pool(1, tmp_path, NoCache(), "pool test", None, progress=False, idle_held=idle_held)
    return make


def run_circuit(pool, key, count=2):
    results = pool.run([Probe(Circuit(key), number) for number in range(count)])
    assert all(result["circuit"] == key for result in results)
    return results[0]["worker"]


def test_idle_worker_keeps_its_circuit_for_a_later_job(thread_pool):
    pool = thread_pool(idle_held=4)
    try:
        first = run_circuit(pool, "A")
        run_circuit(pool, "B")
        assert run_circuit(pool, "A") == first
        assert pool.loads == 2
    finally:
        pool.close()


def test_without_idle_workers_a_changed_circuit_loads_again(thread_pool):
    pool = thread_pool(idle_held=0)
    try:
        for key in ("A", "B", "A"):
            run_circuit(pool, key)
        assert pool.loads == 3
    finally:
        pool.close()


def test_least_recently_used_idle_worker_is_stopped_first(thread_pool):
    """One idle worker kept: the oldest goes first, then one made later but used less recently than another."""
    pool = thread_pool(idle_held=1)
    try:
        run_circuit(pool, "A")
        run_circuit(pool, "B")
        run_circuit(pool, "C")  # A, the least recently used, is stopped
        assert {worker.session_key for worker in pool.workers} == {"B", "C"} and pool.loads == 3
        run_circuit(pool, "B")  # held
        assert pool.loads == 3
        run_circuit(pool, "A")  # C, used before B's second job, is stopped
        assert {worker.session_key for worker in pool.workers} == {"A", "B"} and pool.loads == 4
        run_circuit(pool, "B")
        assert pool.loads == 4
        run_circuit(pool, "C")
        assert pool.loads == 5
    finally:
        pool.close()
