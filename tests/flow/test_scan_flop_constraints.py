"""sdfbbp_1's select pin SCE against runs of its own at the middle of its setup table.

- One SCE setup entry searched afresh from the whole span by the build's own search, with a cache of its own,
  against the committed entry (design review E2, E3): sdfbbp_1's tables are carried from the committed library, so
  this is its search's run in CI.
- A second simulation of SCE's setup, rising and falling: a sweep in one ngspice run with one flop per probe, in
  quarter-picosecond steps, storing either level (SCD opposite to D, Q opposite to the level that SCE's met edge
  loads). The written entry is the larger of the two levels, and the other edge's entry lies more than 2 ps away, so a
  swapped table fails."""
from pathlib import Path
from string import Template

import pytest

from effort import search, sequential
from effort.bench import IDLE_LOAD
from effort.characterise import Characteriser
from effort.kit import Kit
from effort.logic import load_cells, master_level
from effort.standalone import SPICEINIT, read_vectors, run_batch
from conftest import CORNER, library_cell, workers
from sweep import (MAX_STEP, RESOLUTION, TAIL, VDD, clock_source, clock_start, clock_to_q, crossing_text, edge,
                   flop_netlist, from_kept, least_passing, middle_of, offsets_around, ramp_source, state_lines)

CELL = "sky130_fd_sc_hd__sdfbbp_1"
DECK = Path(__file__).parent.parent / "cases" / "flop" / "sdfbbp_1_sweep.sp"
PORTS = ("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B")


@pytest.fixture(scope="module")
def flop(library_cells, library_path):
    return library_cell(library_cells, library_path, CELL)


@pytest.fixture(scope="module")
def netlist(build):
    return flop_netlist(build, CELL)


@pytest.fixture(scope="module")
def degrade():
    return 1 + sequential.degrade_pct(Kit().liberty(CORNER).read_text(), CELL) / 100


def setup_of_sce(flop):
    found = [item for item in flop["constraints"] if item["pin"] == "SCE" and item["timing_type"] == "setup_rising"]
    assert len(found) == 1
    return found[0]


def test_sce_setup_searched_afresh_against_the_committed_entry(flop, build, tmp_path, degrade):
    """SCE rising before the clock at the middle of its table, by the search of the build from the whole span, in a
    cache of its own: the larger over storing either level, within 0.5 ps of the committed entry."""
    constraint = setup_of_sce(flop)
    middle, _, _, written = middle_of(constraint, "rise_constraint")
    point = (search.quantized(constraint["index_1"][middle] * 1e-9),
             search.quantized(constraint["index_2"][middle] * 1e-9))
    load = 4 * flop["pins"]["CLK"]["rise_capacitance"] * 1e-12
    runner = Characteriser(Kit(), build, [CELL], CORNER, workers(), cache_dir=tmp_path / "cache", progress=False)
    try:
        found, each = sequential.entry_search(runner, CELL, load, (degrade - 1) * 100, "SCE setup_rising",
                                              "rise_constraint", point)
    finally:
        runner.close()
    print(f"SCE setup rising at the middle: written {written * 1e12:.2f} ps, searched afresh {found * 1e12:.2f} ps "
          f"({', '.join(f'{key} {value * 1e12:.2f} ps in {probes} probes' for key, (value, probes) in each.items())})")
    assert len(each) == 2 and abs(found - written) <= sequential.START_CHECK


def sce_sweep(flop, netlist, tmp_path, rising, stored):
    """SCE moves offset before the clock, to rising (SCD loaded) or falling (D loaded), with the loaded input at
    stored and the other opposite, and Q at the other level before the clock. Returns the offsets, the written
    entry, the relaxed clock-to-Q and each probe's clock-to-Q."""
    path, nodes = netlist
    spec = load_cells()[CELL]
    key = "rise_constraint" if rising else "fall_constraint"
    _, clock_ramp, data_ramp, written = middle_of(setup_of_sce(flop), key)
    offsets = offsets_around(written)
    clock_edge = clock_start(clock_ramp, data_ramp, [-offset for offset in offsets])
    clock_cross = clock_edge + clock_ramp / 2
    loaded, other = ("SCD", "D") if rising else ("D", "SCD")
    levels = {loaded: stored, other: 1 - stored, "RESET_B": 1, "SET_B": 1}
    previous = 1 - stored
    # the reference selects the loaded input, which moves from Q's level first; the probes select the other input,
    # at Q's level, until SCE moves
    sources = [ramp_source("clk", "clk", clock_source(clock_edge, clock_ramp)), f"vhi hi 0 {VDD:g}", "vlo lo 0 0",
               f"vsce_held sce_held 0 {int(rising) * VDD:g}",
               ramp_source("ref_loaded", "ref_loaded", from_kept(previous * VDD, stored * VDD, data_ramp, clock_ramp))]
    node = {1: "hi", 0: "lo"}
    probes = [("ref", "sce_held")]
    for k, offset in enumerate(offsets):
        sources.append(ramp_source(f"sce{k}", f"sce{k}", edge(clock_cross - offset - data_ramp / 2, data_ramp,
                                                               rising)))
        probes.append((str(k), f"sce{k}"))
    load = 4 * flop["pins"]["CLK"]["rise_capacitance"] * 1e-12
    lines = []
    for name, select in probes:
        start = {**levels, "CLK": 0, "SCE": int(rising) if name == "ref" else int(not rising)}
        nets = {"CLK": "clk", "SCE": select, **{pin: node[level] for pin, level in levels.items()}}
        if name == "ref":
            start[loaded], nets[loaded] = previous, "ref_loaded"
        lines.append(f"x{name} {' '.join(nets[pin] for pin in PORTS)} vgnd vgnd vpwr vpwr q{name} qn{name} {CELL}")
        lines.append(f"c{name} q{name} 0 {load:.6e}")
        lines.append(f"cn{name} qn{name} 0 {IDLE_LOAD:g}")
        lines += state_lines(name, nodes, previous, master_level(spec, start, previous))
    names = ["clk"] + [f"q{name}" for name, _ in probes]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    text = Template(DECK.read_text()).substitute(
        models=Kit().models, netlist=path, sources="\n".join(sources), instances="\n".join(lines),
        vectors=" ".join(names), step=f"{MAX_STEP:.4e}", stop=f"{clock_edge + clock_ramp + TAIL:.6e}")
    run_batch(text, tmp_path)
    vectors = read_vectors(tmp_path / "sweep.txt", names)
    since = sequential.history_end(clock_ramp)
    reference = clock_to_q(vectors, "ref", previous, since)
    assert reference is not None, "Q does not take the data with SCE held at its level at the clock"
    return offsets, written, reference, [clock_to_q(vectors, str(k), previous, since) for k in range(len(offsets))]


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_sce_setup_against_a_sweep(flop, netlist, tmp_path, degrade, rising):
    """SCE's met edge must load the selected input at either level; the written entry is the larger of the two."""
    found, written = {}, None
    for stored in (0, 1):
        work = tmp_path / f"stored{stored}"
        work.mkdir()
        offsets, written, reference, delays = sce_sweep(flop, netlist, work, rising, stored)
        found[stored] = least_passing(offsets, [delay is not None and delay <= reference * degrade
                                                for delay in delays])
    other = middle_of(setup_of_sce(flop), "fall_constraint" if rising else "rise_constraint")[3]
    print(f"SCE setup {'rising' if rising else 'falling'}: written {written * 1e12:.2f} ps; the sweep "
          f"{crossing_text(offsets, found[0])} storing 0 and {crossing_text(offsets, found[1])} storing 1; the other "
          f"edge written {other * 1e12:.2f} ps")
    assert abs(max(found.values()) - written) <= RESOLUTION
    # the other edge's value differs by more than the sweep's reach, so a swapped table fails
    assert abs(other - written) > 2e-12
