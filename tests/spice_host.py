import multiprocessing
import os

from effort import bench

CELL = "sky130_fd_sc_hd__inv_1"
CORNER = bench.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
POLL = 1.0  # seconds between looks at a host that has not answered yet


def side_by_side():
    """How many ngspice runs a test may start at once: the cores that the run may use, shared among the test
    processes that pytest-xdist runs side by side."""
    return max(1, len(os.sched_getaffinity(0)) // int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1")))


def serve(connection, kind, argument, run_dir):
    """Child side: hold one session or one bare NgSpice and call its methods on request."""
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        if kind == "session":
            from effort.session import Session
            target = Session(argument, run_dir)
        else:
            from effort.ngspice import NgSpice
            os.chdir(run_dir)
            target = NgSpice()
            target.command("set num_threads=1")
        connection.send(("ok", None))
    except Exception as error:
        connection.send(("raise", error))
        return
    while True:
        try:
            message = connection.recv()
        except EOFError:
            return
        if message is None:
            return
        method, arguments = message
        try:
            if method == "new_instance":
                from effort.ngspice import NgSpice
                connection.send(("ok", repr(NgSpice())))
            else:
                connection.send(("ok", getattr(target, method)(*arguments)))
        except Exception as error:
            connection.send(("raise", error))


class Host:
    """A session.Session or ngspice.NgSpice in its own spawned process.

    libngspice keeps one global state per process, so every test circuit is
    given a process of its own.
    """

    def __init__(self, kind, argument, run_dir):
        context = multiprocessing.get_context("spawn")
        self.connection, child = context.Pipe()
        self.process = context.Process(target=serve, args=(child, kind, argument, str(run_dir)), daemon=True)
        self.process.start()
        child.close()
        self.started = False

    def _reply(self):
        # no limit in seconds: a busy machine only slows the host, and a host that died fails the test
        while not self.connection.poll(POLL) and self.process.is_alive():
            pass
        try:
            status, value = self.connection.recv()
        except EOFError:
            self.process.join()
            raise RuntimeError(f"ngspice host died (exit code {self.process.exitcode}) before it answered") from None
        if status == "raise":
            raise value
        return value

    def ready(self):
        if not self.started:
            self._reply()
            self.started = True
        return self

    def call(self, method, *arguments):
        self.ready()
        self.connection.send((method, arguments))
        return self._reply()

    def close(self):
        try:
            self.connection.send(None)
        except (BrokenPipeError, OSError):
            pass
        self.process.join(timeout=5)
        if self.process.is_alive():
            self.process.kill()
            self.process.join()


# BENCHES OF THE UNIT INVERTER
def thresholds(kit):
    # the Liberty parser takes a second to import, which every spawned host would pay
    from effort.header import read_header
    from effort.measure import Thresholds

    return Thresholds(read_header(kit.liberty(CORNER.name)), CORNER.vdd)


def arc_spec(kit, netlist):
    return bench.Session("arc", CELL, "extracted", CORNER, str(netlist), str(kit.models),
                         tuple(kit.ports(CELL)), ("A",), ("Y",))


def fanout_spec(kit, netlist, copies=2):
    return bench.Session("fanout", CELL, "extracted", CORNER, str(netlist), str(kit.models),
                         tuple(kit.ports(CELL)), ("A",), ("Y",), pin="A", copies=copies)


def arc_point(spec, slew, load, window, label, input_rising=True, history=False):
    ramp = slew / 0.6
    values, analysis, edges = bench.drive_values(spec, "A", ramp, window, {}, CORNER.vdd, input_rising, history)
    values[bench.load_param("Y")] = load
    return bench.Point(spec, values, analysis, {
        "related": "A", "outputs": ["Y"], "edges": edges, "window": window, "ramp": ramp, "label": label})


def leakage_point(spec, level, label):
    values = {}
    for name in bench.pin_params("A")[:3]:
        values[name] = level * CORNER.vdd
    return bench.Point(spec, values, "op", {"label": label})
