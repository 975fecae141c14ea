"""edfxtp_1's constraints against runs of their own at the middle of each table.

- The keep-Q point of design review C5: DE falling before the clock, searched afresh from the whole span by the
  build's own search with a cache of its own, against the written entry. edfxtp_1's tables are carried from the
  committed library, so this is the run in CI of the probe that measures Q's excursion.
- Second simulations of one setup (D rising, with DE high), one hold (DE falling after the clock, which must capture
  D) and one keep-Q constraint (DE falling before the clock, which must keep Q), each a sweep in one ngspice run with
  one flop per probe, in quarter-picosecond steps: a table value twice the true one, or the other edge's value, lies
  outside the sweep's reach."""
from pathlib import Path
from string import Template

import pytest

from effort import search, sequential
from effort.characterise import Characteriser
from effort.kit import Kit
from effort.logic import load_cells, master_level
from effort.standalone import SPICEINIT, read_vectors, run_batch
from conftest import CORNER, library_cell, workers
from sweep import (MAX_STEP, RESOLUTION, TAIL, VDD, clock_source, clock_start, clock_to_q, crossing_text, edge,
                   flop_netlist, from_kept, least_passing, middle_of, moved_to, offsets_around, ramp_source,
                   state_lines)

CELL = "sky130_fd_sc_hd__edfxtp_1"
DECK = Path(__file__).parent.parent / "cases" / "flop" / "edfxtp_1_sweep.sp"


@pytest.fixture(scope="module")
def flop(library_cells, library_path):
    return library_cell(library_cells, library_path, CELL)


@pytest.fixture(scope="module")
def netlist(build):
    return flop_netlist(build, CELL)


@pytest.fixture(scope="module")
def degrade():
    return 1 + sequential.degrade_pct(Kit().liberty(CORNER).read_text(), CELL) / 100


def group(flop, pin, timing_type):
    found = [item for item in flop["constraints"] if item["pin"] == pin and item["timing_type"] == timing_type]
    assert len(found) == 1, (pin, timing_type)
    return found[0]


def run_sweep(tmp_path, netlist, sources, probes, load, stop):
    """probes: (name, CLK node, D node, DE node, Q level before, D and DE at the start). The clock starts low, so
    the master follows next_state of the starting levels. Returns the vectors of every clock and Q."""
    path, nodes = netlist
    spec = load_cells()[CELL]
    lines = []
    for name, clock, data, enable, previous, (d0, de0) in probes:
        lines.append(f"x{name} {clock} {data} {enable} vgnd vgnd vpwr vpwr q{name} {CELL}")
        lines.append(f"c{name} q{name} 0 {load:.6e}")
        lines += state_lines(name, nodes, previous, master_level(spec, {"CLK": 0, "D": d0, "DE": de0}, previous))
    names = list(dict.fromkeys(probe[1] for probe in probes)) + [f"q{probe[0]}" for probe in probes]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    text = Template(DECK.read_text()).substitute(
        models=Kit().models, netlist=path, sources="\n".join(sources), instances="\n".join(lines),
        vectors=" ".join(names), step=f"{MAX_STEP:.4e}", stop=f"{stop:.6e}")
    run_batch(text, tmp_path)
    return read_vectors(tmp_path / "sweep.txt", names)


def excursion(vectors, name, previous):
    return float(abs(vectors[f"q{name}"] - previous * VDD).max())


def test_keep_q_point_searched_afresh_against_the_written_entry(flop, build, tmp_path, degrade):
    """DE falling before the clock at the middle of its table, by the search of the build from the whole span, in a
    cache of its own."""
    constraint = group(flop, "DE", "setup_rising")
    middle, _, _, written = middle_of(constraint, "fall_constraint")
    point = (search.quantized(constraint["index_1"][middle] * 1e-9),
             search.quantized(constraint["index_2"][middle] * 1e-9))
    load = 4 * flop["pins"]["CLK"]["rise_capacitance"] * 1e-12
    runner = Characteriser(Kit(), build, [CELL], CORNER, workers(), cache_dir=tmp_path / "cache", progress=False)
    try:
        found, each = sequential.entry_search(runner, CELL, load, (degrade - 1) * 100, "DE setup_rising",
                                              "fall_constraint", point)
    finally:
        runner.close()
    print(f"DE setup falling (keep Q) at the middle: written {written * 1e12:.2f} ps, searched afresh "
          f"{found * 1e12:.2f} ps ({', '.join(f'{key} {value * 1e12:.2f} ps in {probes} probes' for key, (value, probes) in each.items())})")
    assert len(each) == 2 and abs(found - written) <= search.RESOLUTION + 1e-18


def test_keep_q_setup_against_a_sweep(flop, netlist, tmp_path):
    """DE falls offset before the clock with D opposite to Q, for Q at either level: Q must stay within a tenth of
    the supply of its level. D moves from Q's level to the opposite one first. The written value is the larger of the
    two."""
    constraint = group(flop, "DE", "setup_rising")
    _, clock_ramp, data_ramp, written = middle_of(constraint, "fall_constraint")
    other = middle_of(constraint, "rise_constraint")[3]
    offsets = offsets_around(written)
    start = clock_start(clock_ramp, data_ramp, [-offset for offset in offsets])
    clock_cross = start + clock_ramp / 2
    # with DE high, D comes from Q's level before the probed edge
    sources = [ramp_source("clk", "clk", clock_source(start, clock_ramp)),
               ramp_source("d0", "d0", from_kept(VDD, 0, data_ramp, clock_ramp)),
               ramp_source("d1", "d1", from_kept(0, VDD, data_ramp, clock_ramp))]
    probes = []
    for k, offset in enumerate(offsets):
        sources.append(ramp_source(f"de{k}", f"de{k}",
                                   edge(clock_cross - offset - data_ramp / 2, data_ramp, False)))
        for data in (0, 1):
            probes.append((f"{data}_{k}", "clk", f"d{data}", f"de{k}", 1 - data, (1 - data, 1)))
    vectors = run_sweep(tmp_path, netlist, sources, probes, 4 * flop["pins"]["CLK"]["rise_capacitance"] * 1e-12,
                        start + clock_ramp + TAIL)
    limit = sequential.KEEP_FRACTION * VDD
    found = {}
    for data in (0, 1):
        passes = [excursion(vectors, f"{data}_{k}", 1 - data) <= limit for k in range(len(offsets))]
        found[data] = least_passing(offsets, passes)
    print(f"DE setup falling (keep Q): written {written * 1e12:.2f} ps; the sweep {crossing_text(offsets, found[0])} "
          f"with D=0, Q=1 and {crossing_text(offsets, found[1])} with D=1, Q=0; DE rising written "
          f"{other * 1e12:.2f} ps")
    assert abs(max(found.values()) - written) <= RESOLUTION
    # the capture edge's value differs by more than the sweep's reach, so a swapped table fails
    assert abs(other - written) > 2e-12


def capture_sweep(flop, netlist, tmp_path, constraint, key, pin, setup, rising, side, previous):
    """Q must take the data: clock-to-Q at most the relaxed one (D and DE at their levels at the clock to the end)
    times the cell's push-out. pin moves offset before (setup) or after (hold) the clock; side holds the other input.
    D starts at Q's level in every run and moves to its starting level first."""
    _, clock_ramp, data_ramp, written = middle_of(constraint, key)
    offsets = offsets_around(written)
    clock_edge = clock_start(clock_ramp, data_ramp, [-offset if setup else offset for offset in offsets])
    clock_cross = clock_edge + clock_ramp / 2
    other = "DE" if pin == "D" else "D"
    at_clock = int(rising) if setup else int(not rising)
    levels = {pin: at_clock, other: side}
    # DE is high where each run starts, so D comes from Q's level
    assert levels["DE"] == 1 and (pin == "D" or not rising), "DE starts high in these sweeps"
    sources = [ramp_source("clk", "clk", clock_source(clock_edge, clock_ramp)),
               ramp_source("hd", "hd", from_kept(previous * VDD, levels["D"] * VDD, data_ramp, clock_ramp)),
               f"vhe he 0 {VDD:g}",
               ramp_source("side", "side", from_kept(previous * VDD if other == "D" else side * VDD, side * VDD,
                                                     data_ramp, clock_ramp))]
    probes = [("ref", "clk", "hd", "he", previous, (previous, 1))]
    first = int(not rising) * VDD
    kept = previous * VDD if pin == "D" else first
    for k, offset in enumerate(offsets):
        begin = (clock_cross - offset if setup else clock_cross + offset) - data_ramp / 2
        sources.append(ramp_source(f"p{k}", f"p{k}", moved_to(from_kept(kept, first, data_ramp, clock_ramp), begin,
                                                               data_ramp, int(rising) * VDD)))
        nodes = {pin: f"p{k}", other: "side"}
        probes.append((str(k), "clk", nodes["D"], nodes["DE"], previous, (previous, 1)))
    vectors = run_sweep(tmp_path, netlist, sources, probes, 4 * flop["pins"]["CLK"]["rise_capacitance"] * 1e-12,
                        clock_edge + clock_ramp + TAIL)
    since = sequential.history_end(clock_ramp)
    reference = clock_to_q(vectors, "ref", previous, since)
    assert reference is not None, "Q does not take the data in the relaxed run"
    return offsets, written, reference, [clock_to_q(vectors, str(k), previous, since) for k in range(len(offsets))]


def test_setup_of_d_with_de_high_against_a_sweep(flop, netlist, tmp_path, degrade):
    constraint = group(flop, "D", "setup_rising")
    assert constraint["when"] == "DE"
    offsets, written, reference, delays = capture_sweep(flop, netlist, tmp_path, constraint, "rise_constraint",
                                                        "D", True, True, 1, 0)
    found = least_passing(offsets, [delay is not None and delay <= reference * degrade for delay in delays])
    other = middle_of(constraint, "fall_constraint")[3]
    print(f"D setup rising when DE: written {written * 1e12:.2f} ps, sweep crosses at {found * 1e12:.2f} ps "
          f"(reference {reference * 1e12:.2f} ps); D falling written {other * 1e12:.2f} ps")
    assert abs(found - written) <= RESOLUTION
    assert abs(other - written) > 2e-12


def test_hold_of_de_falling_against_a_sweep(flop, netlist, tmp_path, degrade):
    """DE high at the clock edge and falling offset after it must capture D, for Q at either level; the written value
    is the larger of the two."""
    constraint = group(flop, "DE", "hold_rising")
    found, written = {}, None
    for data in (0, 1):
        work = tmp_path / f"d{data}"
        work.mkdir()
        offsets, written, reference, delays = capture_sweep(flop, netlist, work, constraint, "fall_constraint", "DE",
                                                            False, False, data, 1 - data)
        found[data] = least_passing(offsets, [delay is not None and delay <= reference * degrade
                                              for delay in delays])
    other = middle_of(constraint, "rise_constraint")[3]
    print(f"DE hold falling (capture): written {written * 1e12:.2f} ps; the sweep {crossing_text(offsets, found[0])} "
          f"with D=0 and {crossing_text(offsets, found[1])} with D=1; DE rising (keep Q) written "
          f"{other * 1e12:.2f} ps")
    assert abs(max(found.values()) - written) <= RESOLUTION
    assert abs(other - written) > 2e-12
