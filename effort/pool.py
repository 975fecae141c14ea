import multiprocessing
import os
import sys
import time
from collections import defaultdict
from multiprocessing.connection import wait
from pathlib import Path

from .session import worker_main

LOAD_STEPS = 200_000  # a model load costs about as much as this many time steps
POINT_STEPS = 2_000  # and a reset, a few commands and the measurement as this many
# idle workers that keep their circuit for a later job of it (about 90 MB each), least recently used stopped first:
# a sample build loaded 17 circuits 48 times when a worker that changed circuit was always replaced
IDLE_HELD = 16


def cost(point):
    """Time steps of a point's analysis, the measure of its run time."""
    words = point.analysis.split()
    if words[0] != "tran":
        return POINT_STEPS
    return POINT_STEPS + float(words[2]) / float(words[-1])


class SimulationError(RuntimeError):
    pass


def chunks(costs, size, floor):
    """Runs of consecutive indices into costs, each worth about a size-th of the whole and at least floor.

    The floor is a model load's worth for a session that no worker holds yet, so that a load is spread over enough
    points; for a session that a worker already holds it is one point's overhead, so a round of a few long points (the
    probes of side-by-side bisections) still goes to every worker."""
    if size < 1 or floor <= 0:
        raise ValueError(f"{size!r} workers and a floor of {floor!r} steps cannot split a job")
    target = max(sum(costs) / size, floor)
    found, chunk, accumulated = [], [], 0.0
    for index, steps in enumerate(costs):
        chunk.append(index)
        accumulated += steps
        if accumulated >= target:
            found.append(chunk)
            chunk, accumulated = [], 0.0
    if chunk:
        found.append(chunk)
    return found


class Worker:
    def __init__(self, context, index, run_root):
        self.index = index
        self.run_dir = Path(run_root) / f"worker-{index}"
        self.connection, child = context.Pipe()
        self.process = context.Process(target=worker_main, args=(child, str(self.run_dir)), daemon=True)
        self.process.start()
        child.close()
        self.session_key = None
        self.job = None
        self.last_job = 0

    def stop(self):
        try:
            self.connection.send(None)
        except (BrokenPipeError, OSError):
            pass
        self.process.join(timeout=5)
        if self.process.is_alive():
            self.process.kill()
            self.process.join()


class Pool:
    """Spawned ngspice workers, each holding one circuit. At most jobs of them run at once; a job goes to an idle
    worker that holds its circuit, or else to a new worker, and up to IDLE_HELD idle workers keep theirs."""

    def __init__(self, jobs, run_root, cache, environment, thresholds, progress=True, idle_held=IDLE_HELD):
        # Workers inherit these at start; libgomp reads them once, when libngspice loads
        os.environ["OMP_NUM_THREADS"] = "1"
        os.environ["OPENBLAS_NUM_THREADS"] = "1"
        self.context = multiprocessing.get_context("spawn")
        self.size = max(1, jobs)
        self.idle_held = idle_held
        # a run root of the process's own, so that two processes in one build folder never share a worker's folder
        self.run_root = Path(run_root) / str(os.getpid())
        self.cache = cache
        self.environment = environment
        self.thresholds = thresholds
        self.progress = progress
        self.workers = []
        self.next_index = 0
        self.jobs_sent = 0
        self.loads = 0
        self.transients = 0
        self.solve_seconds = 0.0
        # per stage label and cell: points, transients, core-seconds of busy workers (model loads included), wall
        self.profile = defaultdict(lambda: {"points": 0, "cached": 0, "transients": 0, "loads": 0,
                                            "core_seconds": 0.0, "solve_seconds": 0.0})
        self.walls = defaultdict(float)

    def _spawn(self):
        worker = Worker(self.context, self.next_index, self.run_root)
        self.next_index += 1
        self.workers.append(worker)
        self.loads += 1
        return worker

    def _drop(self, worker):
        worker.stop()
        self.workers.remove(worker)

    def _trim(self):
        """Stop the least recently used idle workers past idle_held."""
        idle = sorted((worker for worker in self.workers if not worker.job), key=lambda worker: worker.last_job)
        for worker in idle[:max(0, len(idle) - self.idle_held)]:
            self._drop(worker)

    def close(self):
        for worker in self.workers:
            worker.stop()
        self.workers = []

    def _dispatch(self, queue, points):
        """Send queued jobs while fewer than size workers run: first a job whose circuit an idle worker holds, else
        a job of a circuit that no running worker holds (queue order otherwise) to a new worker."""
        while queue and sum(1 for worker in self.workers if worker.job) < self.size:
            idle = {worker.session_key: worker for worker in self.workers if not worker.job}
            job = next((item for item in queue if item["session"].key in idle), None)
            if job is not None:
                worker = idle[job["session"].key]
            else:
                running = {worker.session_key for worker in self.workers if worker.job}
                job = next((item for item in queue if item["session"].key not in running), queue[0])
                worker = self._spawn()
                self.profile[(job["label"], job["session"].cell)]["loads"] += 1
            job["sent"] = time.perf_counter()
            queue.remove(job)
            worker.session_key = job["session"].key
            worker.job = job
            self.jobs_sent += 1
            worker.last_job = self.jobs_sent
            worker.connection.send((job["session"], [points[i] for i in job["indices"]], self.thresholds))
            self._trim()

    def _retry(self, worker, job, queue):
        # a dead worker is dropped and its job retried once, on a new worker
        self._drop(worker)
        job["tries"] += 1
        if job["tries"] > 1:
            raise SimulationError(f"worker died twice on {job['session'].key}")
        queue.insert(0, job)

    def run(self, points, label="points"):
        """Figures for every point, from the cache or from ngspice, in the order given."""
        results = [None] * len(points)
        keys = [point.key(self.environment) for point in points]
        pending = defaultdict(list)
        for index, (point, key) in enumerate(zip(points, keys)):
            cached = self.cache.get(key)
            if cached is not None:
                results[index] = cached
                self.profile[(label, point.session.cell)]["cached"] += 1
            else:
                pending[point.session.key].append(index)
        total = sum(len(items) for items in pending.values())
        if total == 0:
            return results

        # JOBS, LONGEST SESSION FIRST
        jobs = []
        for session_key, indices in sorted(pending.items(), key=lambda item: -sum(cost(points[i]) for i in item[1])):
            held = any(worker.session_key == session_key for worker in self.workers)
            for chunk in chunks([cost(points[i]) for i in indices], self.size, POINT_STEPS if held else LOAD_STEPS):
                jobs.append({"session": points[indices[0]].session, "indices": [indices[i] for i in chunk],
                             "tries": 0, "label": label})

        done = 0
        started = time.time()
        last_report = 0.0
        queue = list(jobs)
        while queue or any(worker.job for worker in self.workers):
            self._dispatch(queue, points)

            # COLLECT
            busy = {worker.connection: worker for worker in self.workers if worker.job}
            for connection in wait(list(busy), timeout=1.0):
                worker = busy[connection]
                job = worker.job
                try:
                    replies = connection.recv()
                except (EOFError, OSError):
                    self._retry(worker, job, queue)
                    continue
                worker.job = None
                entry = self.profile[(label, job["session"].cell)]
                entry["core_seconds"] += time.perf_counter() - job["sent"]
                for index, (status, figures) in zip(job["indices"], replies):
                    if status != "ok":
                        point = points[index]
                        raise SimulationError(
                            f"{point.session.cell} ({point.session.kind}) point {keys[index][:12]} "
                            f"{point.measure.get('label', '')}: {figures}")
                    self.cache.put(keys[index], figures)
                    results[index] = figures
                    transients = figures.get("attempts", 1) + figures.get("refined", False)
                    self.transients += transients
                    self.solve_seconds += figures.get("solve_seconds", 0.0)
                    entry["points"] += 1
                    entry["transients"] += transients
                    entry["solve_seconds"] += figures.get("solve_seconds", 0.0)
                    done += 1
                if len(replies) < len(job["indices"]):
                    index = job["indices"][len(replies)]
                    raise SimulationError(f"{points[index].session.cell}: worker returned no result for point {keys[index][:12]}")
            for worker in list(self.workers):
                if worker.job and not worker.process.is_alive():
                    self._retry(worker, worker.job, queue)

            if self.progress and time.time() - last_report > 5:
                last_report = time.time()
                print(f"  {label}: {done}/{total} simulated, {time.time() - started:.0f} s, "
                      f"{self.loads} model loads", file=sys.stderr, flush=True)
        self.walls[label] += time.time() - started
        if self.progress:
            print(f"  {label}: {total} simulated in {time.time() - started:.0f} s", file=sys.stderr, flush=True)
        return results

    def profile_rows(self):
        """The profile as rows of stage, cell and figures, in the order first met."""
        return [{"stage": label, "cell": cell, **entry, "stage_wall": self.walls.get(label, 0.0)}
                for (label, cell), entry in self.profile.items()]
