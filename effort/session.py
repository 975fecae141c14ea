import os
import time
import traceback
from pathlib import Path

from . import bench, measure
from .ngspice import NgSpice, SpiceError

MAX_EXTENSIONS = 2


class PointError(RuntimeError):
    pass


def run_transient(simulate, analysis, measure_spec):
    """Figures of a transient point whose window is widened until every output settles, and whose step is made
    finer once where a measured output edge spans fewer than bench.STEPS_PER_EDGE steps. A point whose verdict needs
    only the output's levels (measure "levels_only") is not made finer."""
    extensions = 0
    refined = False
    while True:
        result = simulate(analysis, measure_spec)
        if measure_spec.get("window") and not measure.settled(result):
            if extensions == MAX_EXTENSIONS:
                raise PointError(f"outputs not settled after {MAX_EXTENSIONS} extensions of the window")
            analysis, measure_spec = bench.widened(analysis, measure_spec)
            extensions += 1
            continue
        step = None if refined or measure_spec.get("levels_only") else bench.finer(analysis, result)
        if step is None:
            result.update(attempts=extensions + 1, refined=refined, step=bench.step_of(analysis))
            return result
        analysis, refined = step, True


class Session:
    """A worker's libngspice with one bench loaded."""

    def __init__(self, spec, run_dir):
        self.spec = spec
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        os.chdir(self.run_dir)
        self.spice = NgSpice()
        # ngspice starts two OpenMP threads per instance unless told, which stalls a full pool
        self.spice.command("set num_threads=1")
        self.spice.command("set ngbehavior=hsa")
        self.spice.command("set ng_nomodcheck")
        self.deck = spec.render()
        (self.run_dir / "bench.sp").write_text(self.deck)
        self.spice.load(self.deck)

    def run(self, point, thresholds):
        # every parameter is set, so nothing is left over from the previous point
        values = {**self.spec.defaults(), **point.values}
        measure_spec = dict(point.measure)
        analysis = point.analysis
        started = time.perf_counter()

        def simulate(analysis, measure_spec):
            for name, value in values.items():
                self.spice.command(f"alterparam {name}={value:.9e}")
            self.spice.command("reset")
            try:
                self.spice.command(analysis)
                return self.collect(analysis, measure_spec, thresholds)
            finally:
                self.spice.command("destroy all", check=False)

        if analysis == "op":
            result = simulate(analysis, measure_spec)
            result["attempts"] = 1
        else:
            result = run_transient(simulate, analysis, measure_spec)
        result["solve_seconds"] = time.perf_counter() - started
        return result

    def collect(self, analysis, spec, thresholds):
        if analysis == "op":
            current = self.spice.vector("i(vvpwr)")
            return {"supply_current": -float(current[0])}
        names = ["time", "i(vvpwr)", f"i(v{spec['related'].lower()})"]
        names += [pin.lower() for pin in self.spec.inputs] + [pin.lower() for pin in self.spec.outputs]
        vectors = {name: self.spice.vector(name) for name in names}
        figures = measure.tran_figures(vectors, thresholds, spec)
        if spec.get("quiet"):
            figures["supply_current"] = measure.mean_current(vectors["time"], vectors["i(vvpwr)"], *spec["quiet"])
        return figures


def worker_main(connection, run_dir):
    """Serve points for one session until told to stop."""
    os.environ["OMP_NUM_THREADS"] = "1"
    session = None
    while True:
        try:
            message = connection.recv()
        except EOFError:
            return
        if message is None:
            return
        spec, points, thresholds = message
        replies = []
        try:
            if session is None:
                session = Session(spec, run_dir)
            elif session.spec != spec:
                raise PointError("worker asked to change circuit")
            for point in points:
                replies.append(("ok", session.run(point, thresholds)))
        except (SpiceError, measure.MeasureError, PointError) as error:
            replies.append(("error", f"{error}"))
        except Exception:
            replies.append(("error", traceback.format_exc()))
        connection.send(replies)
