"""What the clocked-use cases of dfxtp_1 share: one flop in a run of its own, a clock pulse that loads Q before the
measured clock edge, and a boundary found by halving to the search's resolution."""
from pathlib import Path
from string import Template

import numpy

from effort import pending, search, sequential, table
from effort.fit import within
from effort.kit import Kit
from effort.measure import crossing
from effort.standalone import SPICEINIT, read_vectors, run_batch
from conftest import CORNER, library_cell
from sweep import MAX_STEP, VDD, flop_netlist, ramp_source, state_lines

CELL = "sky130_fd_sc_hd__dfxtp_1"
DECK = Path(__file__).parent.parent / "cases" / "flop" / "dfxtp_1_clocked.sp"
PENDING = Path(__file__).parent.parent.parent / "signoff" / "pending"
PULSE_START = 0.1e-9
TAIL = 1.5e-9  # run time after the measured clock edge's 50% point


def pulse_then_edge(pulse_ramp, pulse_high, clock_ramp, edge):
    """A clock pulse from PULSE_START, pulse_ramp edges and pulse_high at the top, then the measured rising edge
    whose 50% point is at edge."""
    fall = PULSE_START + pulse_ramp + pulse_high
    measured = edge - clock_ramp / 2
    return [(0, 0), (PULSE_START, 0), (PULSE_START + pulse_ramp, VDD), (fall, VDD), (fall + pulse_ramp, 0),
            (measured, 0), (measured + clock_ramp, VDD)]


def clocked_run(work, netlist, load, clock, data, loaded, edge, label):
    """Clock-to-Q of the measured clock edge (None where Q does not cross 50% towards the other rail) and Q's last
    level. Q starts at the other level than loaded, and clock's pulse must load Q to loaded before the edge."""
    path, nodes = netlist
    lines = [f"xflop clk d vgnd vgnd vpwr vpwr q {CELL}", f"cq q 0 {load:.6e}"] + state_lines("flop", nodes,
                                                                                             1 - loaded)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    text = Template(DECK.read_text()).substitute(
        models=Kit().models, netlist=path, label=label,
        sources="\n".join([ramp_source("clk", "clk", clock), ramp_source("d", "d", data)]), instances="\n".join(lines),
        vectors="clk q", step=f"{MAX_STEP:.4e}", stop=f"{edge + TAIL:.6e}")
    run_batch(text, work)
    vectors = read_vectors(work / "probe.txt", ["clk", "q"])
    time = vectors["time"]
    measured = clock[-2][0]
    level = numpy.interp(measured, time, vectors["q"])
    assert abs(level - loaded * VDD) < 0.02 * VDD, f"the clock pulse did not load Q to {loaded} ({level:.3f} V)"
    start = crossing(time, vectors["clk"], VDD / 2, True, measured, time[-1])
    end = crossing(time, vectors["q"], VDD / 2, not loaded, start, time[-1])
    return (None if end is None else end - start), float(vectors["q"][-1])


def violated(result, relaxed, degrade, final):
    """The kit's criterion: Q takes the other level no later than the relaxed clock-to-Q times degrade, and ends
    within 2% of that rail."""
    delay, last = result
    return delay is None or delay > relaxed * degrade or abs(last - final * VDD) > 0.02 * VDD


def boundary(probe, failing, passing):
    """The least passing value to the search's resolution, by halving between a failing and a passing one
    (probe(value, name) is True where violated), and the number of runs."""
    assert probe(failing, "low"), f"{failing * 1e12:.2f} ps still passes"
    assert not probe(passing, "high"), f"{passing * 1e12:.2f} ps still fails"
    runs = 2
    while abs(passing - failing) > search.RESOLUTION:
        middle = (passing + failing) / 2
        runs += 1
        if probe(middle, f"run{runs}"):
            failing = middle
        else:
            passing = middle
    return passing, runs


def case_of(library_cells, library_path, build, timing_type, clock, data):
    """The written fall_constraint of dfxtp_1's D group of timing_type at the case's clock and D transitions (20% to
    80%, in seconds), bilinear between entries; the extracted netlist, four times CLK's rise capacitance and the kit's
    push-out factor."""
    flop = library_cell(library_cells, library_path, CELL)
    found = [item for item in flop["constraints"] if item["pin"] == "D" and item["timing_type"] == timing_type]
    assert len(found) == 1, f"dfxtp_1 has one {timing_type} group on D"
    group = found[0]
    written = table.interpolate(group["index_1"], group["index_2"], group["fall_constraint"], clock * 1e9,
                                data * 1e9) * 1e-9
    load = 4 * flop["pins"]["CLK"]["rise_capacitance"] * 1e-12
    degrade = 1 + sequential.degrade_pct(Kit().liberty(CORNER).read_text(), CELL) / 100
    return written, flop_netlist(build, CELL), load, degrade


def judged(key, table_name, clock, data, written, found, runs, relaxed):
    """The case's line, and its verdict against 5% or 2 ps: a miss must stand on signoff/pending as key, and a listed
    case that holds must leave the list."""
    error = written - found
    message = (f"dfxtp_1 D {table_name} at {clock * 1e12:g} ps / {data * 1e12:g} ps: written {written * 1e12:.2f} ps, "
               f"clocked use {found * 1e12:.2f} ps after {runs} runs (relaxed clock-to-Q {relaxed * 1e12:.2f} ps), "
               f"error {error * 1e12:+.2f} ps ({100 * error / abs(found):+.2f}%)")
    print(message)
    listed = key in dict(pending.read(PENDING))
    if within(written, found, 5.0, 2.0):
        assert not listed, f"{message} holds 5% or 2 ps, so {key} must leave signoff/pending"
    else:
        assert listed, f"{message} misses 5% or 2 ps and is not on signoff/pending as {key}"
