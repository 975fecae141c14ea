"""dfxtp_1's setup, hold and pulse width, which signoff compares only roughly, against a sweep of their own at the
middle of each table: one run with one flop per probe."""
from pathlib import Path
from string import Template

import pytest

from effort import sequential
from effort.characterise import LOAD_MIN
from effort.kit import Kit
from effort.measure import crossing as crossing_time
from effort.standalone import SPICEINIT, read_vectors, run_batch
from conftest import library_cell
from sweep import (MAX_STEP, RESOLUTION, TAIL, VDD, clock_source, clock_start, flop_netlist, from_kept, least_passing,
                   moved_to, offsets_around, pulse_start, ramp_source, state_lines)

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfxtp_1"
DECK = Path(__file__).parent.parent / "cases" / "flop" / "dfxtp_1_sweep.sp"


@pytest.fixture(scope="module")
def flop(library_cells, library_path):
    return library_cell(library_cells, library_path, CELL)


@pytest.fixture(scope="module")
def netlist(build):
    return flop_netlist(build, CELL)


def group(flop, timing_type):
    found = [item for item in flop["constraints"] if item["timing_type"] == timing_type]
    assert len(found) == 1, timing_type
    return found[0]


def run_sweep(tmp_path, netlist, previous, sources, probes, load, stop, since=0.0):
    """probes: (name, clock node, data node). Returns each probe's clock-to-Q, from its clock's first rising 50%
    crossing after since to Q's 50% crossing, or None where Q did not cross; and whether Q ended within 2% of the far
    rail."""
    path, nodes = netlist
    lines = []
    for name, clock, data in probes:
        lines.append(f"x{name} {clock} {data} vgnd vgnd vpwr vpwr q{name} {CELL}")
        lines.append(f"c{name} q{name} 0 {load:.6e}")
        lines += state_lines(name, nodes, int(previous > 0))
    clocks = list(dict.fromkeys(clock for _, clock, _ in probes))
    names = clocks + [f"q{name}" for name, _, _ in probes]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    text = Template(DECK.read_text()).substitute(
        models=Kit().models, netlist=path, previous=f"{previous:g}", sources="\n".join(sources),
        instances="\n".join(lines), vectors=" ".join(names), step=f"{MAX_STEP:.4e}", stop=f"{stop:.6e}")
    run_batch(text, tmp_path)
    vectors = read_vectors(tmp_path / "sweep.txt", names)
    time = vectors["time"]
    rising = previous == 0
    delays, taken = {}, {}
    for name, clock, _ in probes:
        start = crossing_time(time, vectors[clock], VDD / 2, True, since, time[-1])
        assert start is not None, f"clock {clock} never rises"
        end = crossing_time(time, vectors[f"q{name}"], VDD / 2, rising, start, time[-1])
        delays[name] = None if end is None else end - start
        taken[name] = abs(vectors[f"q{name}"][-1] - (VDD if rising else 0.0)) <= 0.02 * VDD
    return delays, taken


def crossing(offsets, delays, criterion):
    """The least offset from which every probe passes: clock-to-Q at most the criterion."""
    return least_passing(offsets, [delay is not None and delay <= criterion for delay in delays])


@pytest.fixture(scope="module")
def degrade():
    return 1 + sequential.degrade_pct(Kit().liberty(CORNER).read_text(), CELL) / 100


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_rising_data_constraint_against_a_sweep(flop, netlist, tmp_path, degrade, timing_type):
    """A setup moves D up offset before the clock and Q must rise to 1; a hold has D low at the clock and moves it up
    offset after the clock, and Q must fall to 0. The reference has D at its level at the clock to the end."""
    constraint = group(flop, timing_type)
    middle = len(constraint["index_1"]) // 2
    clock_ramp = constraint["index_1"][middle] * 1e-9 / 0.6
    data_ramp = constraint["index_2"][middle] * 1e-9 / 0.6
    written = constraint["rise_constraint"][middle][middle] * 1e-9
    other = constraint["fall_constraint"][middle][middle] * 1e-9
    setup = timing_type == "setup_rising"
    offsets = offsets_around(written)
    start = clock_start(clock_ramp, data_ramp, [-offset if setup else offset for offset in offsets])
    clock_cross = start + clock_ramp / 2
    # Q starts at 0 for the setup and at 1 for the hold; D starts at Q's level and, where the probe starts it at the
    # other level, moves there first
    kept, first = (0, 0) if setup else (VDD, 0)
    sources = [ramp_source("clk", "clk", clock_source(start, clock_ramp)),
               ramp_source("ref", "dref", from_kept(kept, VDD if setup else 0, data_ramp, clock_ramp))]
    probes = [("ref", "clk", "dref")]
    for k, offset in enumerate(offsets):
        begin = clock_cross - offset - data_ramp / 2 if setup else clock_cross + offset - data_ramp / 2
        sources.append(ramp_source(f"d{k}", f"d{k}", moved_to(from_kept(kept, first, data_ramp, clock_ramp), begin,
                                                               data_ramp, VDD)))
        probes.append((str(k), "clk", f"d{k}"))
    delays, _ = run_sweep(tmp_path, netlist, 0 if setup else VDD, sources, probes,
                          4 * flop["pins"]["CLK"]["rise_capacitance"] * 1e-12, start + clock_ramp + TAIL,
                          sequential.history_end(clock_ramp))
    found = crossing(offsets, [delays[str(k)] for k in range(len(offsets))], delays["ref"] * degrade)
    print(f"{timing_type}, D rising: written {written * 1e12:.2f} ps, sweep crosses at {found * 1e12:.2f} ps "
          f"(reference {delays['ref'] * 1e12:.2f} ps); D falling written {other * 1e12:.2f} ps")
    assert abs(found - written) <= RESOLUTION
    # the two data edges differ by more than the sweep's reach, so a swapped edge would fail
    assert abs(other - written) > 2e-12


def test_high_pulse_width_against_a_sweep(flop, netlist, tmp_path):
    """The data moves from Q's level to the other DATA_LEAD before the pulse; a width passes when Q takes the
    data for both data levels at the least load of the tables and at four times CLK's rise capacitance, and the
    written width is the worst of the four."""
    pulse = group(flop, "min_pulse_width")
    middle = len(pulse["index_1"]) // 2
    clock_ramp = pulse["index_1"][middle] * 1e-9 / 0.6
    written = pulse["rise_constraint"][middle] * 1e-9
    low = pulse["fall_constraint"][middle] * 1e-9
    widths = offsets_around(written)
    start = pulse_start()
    results = {}
    for data, previous in ((VDD, 0), (0, VDD)):
        for load in (LOAD_MIN, 4 * flop["pins"]["CLK"]["rise_capacitance"] * 1e-12):
            begin = start - sequential.DATA_LEAD
            sources = [ramp_source("data", "data", [(0, previous), (begin, previous), (begin + clock_ramp, data)])]
            probes = []
            for k, width in enumerate(widths):
                peak, edge, hold = sequential.pulse_shape(width, clock_ramp, VDD)
                sources.append(ramp_source(f"c{k}", f"c{k}", [(0, 0), (start, 0), (start + edge, peak),
                                                              (start + hold, peak), (start + hold + edge, 0)]
                                           if hold > edge else [(0, 0), (start, 0), (start + edge, peak),
                                                                (start + 2 * edge, 0)]))
                probes.append((str(k), f"c{k}", "data"))
            work = tmp_path / f"data{int(data > 0)}_{load * 1e15:.2f}fF"
            work.mkdir()
            results[(data, load)] = run_sweep(work, netlist, previous, sources, probes, load,
                                              start + 2 * clock_ramp + TAIL)[1]
    passing = [width for k, width in enumerate(widths) if all(taken[str(k)] for taken in results.values())]
    assert passing, "no width of the sweep passes"
    found = min(passing)
    print(f"high pulse: written {written * 1e12:.2f} ps, sweep passes from {found * 1e12:.2f} ps; "
          f"low pulse written {low * 1e12:.2f} ps")
    assert abs(found - written) <= RESOLUTION
    # the high and the low pulse differ by more than the sweep's reach, so the two written the other way would fail
    assert abs(low - written) > 2e-12
