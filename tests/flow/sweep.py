"""What the second simulations of flip-flop constraints share: one ngspice run with one flop per probe, stepped at
the search's resolution either side of the written value."""
from pathlib import Path

import pytest

from effort import bench, sequential
from effort.measure import crossing as crossing_time

VDD = 1.8
STEP = 0.25e-12  # sweep step, the search's resolution
RESOLUTION = 1e-12  # bound of a sweep's crossing, or of a search afresh, against the written value
# sweep points either side of the written value: one step past the bound, so that a crossing more than RESOLUTION
# from the written value falls outside the sweep or on its first point, and fails, as with a wider sweep
SPAN = round(RESOLUTION / STEP) + 1
TAIL = 1.5e-9  # run time after the clock edge
MAX_STEP = 1e-12


def ramp_source(name, node, points):
    return f"v{name} {node} 0 PWL(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def offsets_around(written):
    return [written + k * STEP for k in range(-SPAN, SPAN + 1)]


def clock_start(clock_ramp, data_ramp, lags):
    """Start of the measured clock edge of a sweep whose data edges cross 50% each of lags after the clock's
    (negative: before it). As in the build's probes, a clock pulse loads Q again (clock_source), the data then move
    from where a clock edge would keep Q over data_ramp from sequential.history_end, and the earliest probed edge
    starts sequential.DATA_LEAD after that."""
    return sequential.clock_edge_start(clock_ramp, data_ramp, min(lags), moved=True)


def clock_source(begin, clock_ramp):
    """A sweep's clock, as in the build's probes: a pulse from the build's settle time with edges of clock_ramp and
    sequential.HISTORY_HIGH at the top, then the measured rising edge from begin."""
    top = bench.SETTLE_START + clock_ramp
    fall = top + sequential.HISTORY_HIGH
    return [(0, 0), (bench.SETTLE_START, 0), (top, VDD), (fall, VDD), (fall + clock_ramp, 0), (begin, 0),
            (begin + clock_ramp, VDD)]


def from_kept(kept, first, data_ramp, clock_ramp):
    """The first points of a data source: at kept, the level at which a clock edge keeps Q, through the clock pulse,
    then to first, the probe's starting level, over data_ramp from sequential.history_end (the same level where the
    two agree)."""
    moved = sequential.history_end(clock_ramp)
    return [(0, kept), (moved, kept), (moved + data_ramp, first)]


def moved_to(points, begin, ramp, level):
    """points followed by an edge to level that starts at begin."""
    return points + [(begin, points[-1][1]), (begin + ramp, level)]


def pulse_start():
    """Start of the pulse of a pulse-width sweep: the data moves at the build's settle time, and the pulse
    sequential.DATA_LEAD after it, as in the build's probe."""
    return bench.SETTLE_START + sequential.DATA_LEAD


def least_passing(offsets, passes):
    """The least offset from which every probe passes."""
    passing = [offset for offset, ok in zip(offsets, passes) if ok]
    assert passing, "no probe of the sweep passes"
    least = min(passing)
    assert all(ok for offset, ok in zip(offsets, passes) if offset >= least), "the sweep passes, fails and passes"
    return least


def flop_netlist(build, cell):
    """The extracted netlist of a flip-flop in the build and its storage nodes (effort.sequential.storage_nodes)."""
    path = (Path(build) / "extracted" / f"{cell}.spice").resolve()
    if not path.exists():
        pytest.fail(f"{path} is missing: the build extracts every library cell")
    return path, sequential.storage_nodes(path.read_text(), cell, "Q")


def state_lines(name, nodes, previous, master=None):
    """.ic of one swept instance: Q's latch at previous (0 or 1), and where the netlist names the master too, the
    master at its level."""
    lines = [f".ic v(x{name}.{nodes[0]})={previous * VDD:g} v(x{name}.{nodes[1]})={(1 - previous) * VDD:g}"]
    if len(nodes) == 4:
        assert master in (0, 1), f"{name}: the master's level is needed"
        lines.append(f".ic v(x{name}.{nodes[2]})={master * VDD:g} v(x{name}.{nodes[3]})={(1 - master) * VDD:g}")
    return lines


def crossing_text(offsets, found):
    """How a sweep's least passing offset reads: a crossing, or a pass over the whole sweep."""
    return "passes at every offset" if found == min(offsets) else f"crosses at {found * 1e12:.2f} ps"


def middle_of(constraint, key):
    """A constraint table's middle: its index, both ramps (0 to 100%) and the entry there, in seconds."""
    middle = len(constraint["index_1"]) // 2
    return (middle, constraint["index_1"][middle] * 1e-9 / 0.6, constraint["index_2"][middle] * 1e-9 / 0.6,
            constraint[key][middle][middle] * 1e-9)


def edge(begin, ramp, rising):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return [(0, low), (begin, low), (begin + ramp, high)]


def clock_to_q(vectors, name, previous, since):
    """From the clock's first rising 50% crossing after since (after the pulse of clock_source) to Q's 50% crossing
    towards the other rail, or None."""
    time = vectors["time"]
    start = crossing_time(time, vectors["clk"], VDD / 2, True, since, time[-1])
    assert start is not None, "the clock never rises"
    end = crossing_time(time, vectors[f"q{name}"], VDD / 2, previous == 0, start, time[-1])
    return None if end is None else end - start
