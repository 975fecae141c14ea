import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy

from . import bench, measure
from .ngspice import BENIGN_PATTERNS, ERROR_PATTERNS, SpiceError
from .session import PointError, run_transient

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
DECK_NAME = "standalone.sp"
LOG_NAME = "standalone.log"
DATA_NAME = "vectors.txt"
TIMEOUT = 600
LOG_TAIL = 20
OP_CURRENT = re.compile(r"^\s*i\(vvpwr\)\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def tran_vectors(spec, related):
    """Vectors that session.Session.collect reads, time excepted (wrdata writes it as the scale)."""
    names = ["i(vvpwr)", f"i(v{bench.node(related)})"]
    return names + [bench.node(pin) for pin in spec.inputs] + [bench.node(pin) for pin in spec.outputs]


def control_block(analysis, vectors):
    lines = [".control", "set num_threads=1", "set numdgt=15", analysis]
    if analysis == "op":
        lines.append("print i(vvpwr)")
    else:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {DATA_NAME} {' '.join(vectors)}"]
    return lines + ["quit", ".endc"]


def batch_deck(deck, control):
    lines = deck.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SpiceError("rendered deck does not finish with .end")
    return "\n".join(lines[:-1] + control + [".end", ""])


def error_lines(text):
    return [line for line in text.splitlines()
            if any(pattern.search(line) for pattern in ERROR_PATTERNS)
            and not any(pattern.search(line) for pattern in BENIGN_PATTERNS)]


def run_batch(text, work_dir):
    """Run one deck with ngspice -b in work_dir and return its output."""
    work_dir = Path(work_dir)
    deck = work_dir / DECK_NAME
    log = work_dir / LOG_NAME
    deck.write_text(text)
    (work_dir / DATA_NAME).unlink(missing_ok=True)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError(f"{deck}: ngspice not found on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", DECK_NAME], cwd=work_dir, env=environment,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not finish in {TIMEOUT} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-LOG_TAIL:])
        raise SpiceError(f"{deck}: ngspice exited with status {result.returncode} (log {log}):\n{tail}")
    errors = error_lines(result.stdout)
    if errors:
        raise SpiceError(f"{deck}: ngspice error: {errors[0].strip()} (log {log})")
    return result.stdout


def read_vectors(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: ngspice wrote no data file")
    rows = [row for row in path.read_text().splitlines() if row.strip()]
    header = rows[0].split() if rows else []
    expected = ["time"] + list(names)
    if header != expected:
        raise SpiceError(f"{path}: columns {header}, expected {expected}")
    if len(rows) < 3:
        raise SpiceError(f"{path}: data file holds {len(rows) - 1} samples")
    try:
        table = numpy.array([[float(item) for item in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable sample ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(expected):
        raise SpiceError(f"{path}: ragged data, expected {len(expected)} columns")
    return {name: table[:, index] for index, name in enumerate(expected)}


def run_standalone(point, thresholds, work_dir):
    """Figures of one point from its own ngspice -b process, measured as session.Session measures them."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    (work_dir / ".spiceinit").write_text(SPICEINIT)
    spec = point.session
    values = dict(point.values)
    measure_spec = dict(point.measure)
    analysis = point.analysis

    if analysis == "op":
        output = run_batch(batch_deck(spec.render(values), control_block("op", [])), work_dir)
        found = OP_CURRENT.findall(output)
        if len(found) != 1:
            raise SpiceError(f"{work_dir / LOG_NAME}: expected one i(vvpwr) line, found {len(found)}")
        return {"supply_current": -float(found[0]), "attempts": 1}

    names = tran_vectors(spec, measure_spec["related"])

    def simulate(analysis, measure_spec):
        run_batch(batch_deck(spec.render(values), control_block(analysis, names)), work_dir)
        vectors = read_vectors(work_dir / DATA_NAME, names)
        figures = measure.tran_figures(vectors, thresholds, measure_spec)
        if measure_spec.get("quiet"):
            # a flip-flop's leakage, as session.Session takes it
            figures["supply_current"] = measure.mean_current(vectors["time"], vectors["i(vvpwr)"],
                                                             *measure_spec["quiet"])
        return figures

    try:
        return run_transient(simulate, analysis, measure_spec)
    except PointError as error:
        raise PointError(f"{spec.cell} {measure_spec.get('label', '')}: {error}") from None
