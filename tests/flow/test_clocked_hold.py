"""dfxtp_1's hold on a falling D as a flop in a clocked design meets it: a clock pulse has loaded Q low with D low,
D moves up LEAD before the measured clock edge and falls offset after it. The hold boundary is found by halving to
the search's resolution in runs of the deck, and the written table's bilinear value at the case's transitions must
hold it within 5% or 2 ps. A miss must stand on signoff/pending as kata-effort:clocked_hold:dfxtp_1_d_hold_fall,
and a listed case that holds must leave the list."""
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
DECK = Path(__file__).parent.parent / "cases" / "flop" / "dfxtp_1_clocked_hold.sp"
PENDING = Path(__file__).parent.parent.parent / "signoff" / "pending"
KEY = "kata-effort:clocked_hold:dfxtp_1_d_hold_fall"
CLOCK, DATA = 40e-12, 60e-12  # the case's clock and D transitions
PULSE_START, PULSE_HIGH = 0.1e-9, 1.0e-9
LEAD = 3e-9  # from D's rise to the measured clock edge, 50% to 50%
EDGE = 5e-9  # the measured clock edge's 50% point
TAIL = 1.5e-9
BRACKET = 50e-12  # halving starts this far either side of the written value


def clocked_run(work, netlist, load, offset):
    """Clock-to-Q of the measured edge and Q's last level, with D falling offset after the clock edge (None: D held
    high to the end)."""
    path, nodes = netlist
    clock_ramp, data_ramp = CLOCK / 0.6, DATA / 0.6
    fall = PULSE_START + clock_ramp + PULSE_HIGH
    measured = EDGE - clock_ramp / 2
    clock = [(0, 0), (PULSE_START, 0), (PULSE_START + clock_ramp, VDD), (fall, VDD), (fall + clock_ramp, 0),
             (measured, 0), (measured + clock_ramp, VDD)]
    rise = EDGE - LEAD - data_ramp / 2
    data = [(0, 0), (rise, 0), (rise + data_ramp, VDD)]
    if offset is not None:
        data += [(EDGE + offset - data_ramp / 2, VDD), (EDGE + offset + data_ramp / 2, 0)]
    lines = [f"xflop clk d vgnd vgnd vpwr vpwr q {CELL}", f"cq q 0 {load:.6e}"] + state_lines("flop", nodes, 1)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    text = Template(DECK.read_text()).substitute(
        models=Kit().models, netlist=path, offset=f"{offset if offset is not None else 'no'}",
        sources="\n".join([ramp_source("clk", "clk", clock), ramp_source("d", "d", data)]), instances="\n".join(lines),
        vectors="clk q", step=f"{MAX_STEP:.4e}", stop=f"{EDGE + TAIL:.6e}")
    run_batch(text, work)
    vectors = read_vectors(work / "probe.txt", ["clk", "q"])
    time = vectors["time"]
    assert numpy.interp(measured, time, vectors["q"]) < 0.02 * VDD, "the clock pulse did not load Q low"
    start = crossing(time, vectors["clk"], VDD / 2, True, measured, time[-1])
    end = crossing(time, vectors["q"], VDD / 2, True, start, time[-1])
    return (None if end is None else end - start), float(vectors["q"][-1])


def violated(result, relaxed, degrade):
    delay, last = result
    return delay is None or delay > relaxed * degrade or last < 0.98 * VDD


def test_hold_of_a_falling_d_in_clocked_use(library_cells, library_path, build, tmp_path):
    flop = library_cell(library_cells, library_path, CELL)
    found = [item for item in flop["constraints"] if item["pin"] == "D" and item["timing_type"] == "hold_rising"]
    assert len(found) == 1, "dfxtp_1 has one hold_rising group on D"
    group = found[0]
    written = table.interpolate(group["index_1"], group["index_2"], group["fall_constraint"], CLOCK * 1e9,
                                DATA * 1e9) * 1e-9
    netlist = flop_netlist(build, CELL)
    load = 4 * flop["pins"]["CLK"]["rise_capacitance"] * 1e-12
    degrade = 1 + sequential.degrade_pct(Kit().liberty(CORNER).read_text(), CELL) / 100

    relaxed, last = clocked_run(tmp_path / "relaxed", netlist, load, None)
    assert relaxed is not None and last >= 0.98 * VDD, "Q does not take D in the relaxed run"
    failing, passing = written - BRACKET, written + BRACKET
    assert violated(clocked_run(tmp_path / "low", netlist, load, failing), relaxed, degrade), \
        f"D falling {failing * 1e12:.2f} ps after the clock still passes"
    assert not violated(clocked_run(tmp_path / "high", netlist, load, passing), relaxed, degrade), \
        f"D falling {passing * 1e12:.2f} ps after the clock still fails"
    runs = 2
    while passing - failing > search.RESOLUTION:
        middle = (passing + failing) / 2
        runs += 1
        if violated(clocked_run(tmp_path / f"run{runs}", netlist, load, middle), relaxed, degrade):
            failing = middle
        else:
            passing = middle

    error = written - passing
    holds = within(written, passing, 5.0, 2.0)
    message = (f"dfxtp_1 D hold_rising fall_constraint at {CLOCK * 1e12:g} ps / {DATA * 1e12:g} ps: written "
               f"{written * 1e12:.2f} ps, clocked use {passing * 1e12:.2f} ps after {runs} runs (relaxed clock-to-Q "
               f"{relaxed * 1e12:.2f} ps), error {error * 1e12:+.2f} ps ({100 * error / abs(passing):+.2f}%)")
    print(message)
    listed = KEY in dict(pending.read(PENDING))
    if holds:
        assert not listed, f"{message} holds 5% or 2 ps, so {KEY} must leave signoff/pending"
    else:
        assert listed, f"{message} misses 5% or 2 ps and is not on signoff/pending as {KEY}"
