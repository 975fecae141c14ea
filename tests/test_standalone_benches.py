"""The three-state and flip-flop benches give the same figures in a loaded session, swept with alterparam and reset
after a point of other values, as in a standalone ngspice run of the same rendered deck (the .ic and pull parameters
included)."""
from concurrent.futures import ThreadPoolExecutor

import pytest

import spice_host as host
from effort import logic
from effort.characterise import SLOPE_GUESS, Characteriser
from effort.extract import extract_cell
from effort.kit import Kit
from effort.standalone import run_standalone
from test_standalone import compare

BUFFER = "sky130_fd_sc_hd__ebufn_4"
FLOP = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    kit = Kit()
    build = tmp_path_factory.mktemp("build")
    for cell in (BUFFER, FLOP):
        extract_cell(cell, build, kit)
    characteriser = Characteriser(kit, build, [BUFFER, FLOP], jobs=1, progress=False)
    yield characteriser
    characteriser.close()


def point_set(runner):
    buffer, flop = runner.specs[BUFFER], runner.specs[FLOP]
    enable = logic.enable_states(buffer)[1]  # A high: Z rises from 0 when TE_B falls
    clock = logic.clock_states(flop)[1]  # D high: Q rises from 0 on the rising clock
    leakage_points, _ = runner.flop_leakage_points(FLOP)
    return {
        "enable": (runner.arc_point(runner.state_session(BUFFER, enable), enable, 30e-12, 5e-15, SLOPE_GUESS,
                                    "enable", False),
                   runner.arc_point(runner.state_session(BUFFER, logic.enable_states(buffer)[0]),
                                    logic.enable_states(buffer)[0], 200e-12, 40e-15, SLOPE_GUESS, "before", False)),
        "disable": (runner.arc_point(runner.session(BUFFER, template="disable"), enable, 30e-12, 5e-15, SLOPE_GUESS,
                                     "disable", True),
                    runner.arc_point(runner.session(BUFFER, template="disable"), logic.enable_states(buffer)[0],
                                     200e-12, 40e-15, SLOPE_GUESS, "before", True)),
        "clock": (runner.arc_point(runner.state_session(FLOP, clock), clock, 30e-12, 5e-15, SLOPE_GUESS, "clock",
                                   True),
                  runner.arc_point(runner.state_session(FLOP, logic.clock_states(flop)[0]),
                                   logic.clock_states(flop)[0], 200e-12, 40e-15, SLOPE_GUESS, "before", True)),
        "flop leakage": (leakage_points[1], leakage_points[6]),
        # the clock pin as the sum of an earlier pulse and the measured edge (decks/flop_history.sp)
        "flop history": (runner.flop_history_point(runner.flop_history_session(FLOP), clock, 30e-12, 5e-15, "history"),
                         runner.flop_history_point(runner.flop_history_session(FLOP), logic.clock_states(flop)[0],
                                                   200e-12, 40e-15, "before")),
    }


@pytest.fixture(scope="module")
def runs(runner, tmp_path_factory):
    thresholds = runner.thresholds
    points = point_set(runner)
    with ThreadPoolExecutor(min(len(points), host.side_by_side())) as executor:
        pending = {name: executor.submit(run_standalone, point, thresholds, tmp_path_factory.mktemp("alone"))
                   for name, (point, _) in points.items()}
        sessions = {}
        for name, (point, before) in points.items():
            hosted = host.Host("session", point.session, tmp_path_factory.mktemp(name.replace(" ", "_")))
            try:
                # a point of other values first, so a parameter left over from it shows
                hosted.call("run", before, thresholds)
                sessions[name] = hosted.call("run", point, thresholds)
            finally:
                hosted.close()
        return {name: (sessions[name], pending[name].result()) for name in points}


@pytest.mark.parametrize("name, pin", [("enable", "Z"), ("clock", "Q"), ("flop history", "Q")])
def test_edges_agree(runs, name, pin):
    session, alone = runs[name]
    compared = compare(session, alone)
    assert session["edges"][0][pin]["switched"] and session["edges"][0][pin]["rising"]
    assert f"/edges/0/{pin}/delay" in compared and f"/edges/0/{pin}/slew" in compared


def test_disable_excursion_agrees(runs):
    session, alone = runs["disable"]
    compare(session, alone)
    # Z was driven high and is pulled down
    assert session["edges"][0]["Z"]["rising"] is False
    assert alone["edges"][0]["Z"]["delay"] == pytest.approx(session["edges"][0]["Z"]["delay"], rel=1e-3)


def test_flop_leakage_agrees(runs):
    session, alone = runs["flop leakage"]
    assert "/supply_current" in compare(session, alone)
    assert session["supply_current"] > 0


def test_scan_flop_leakage_where_set_or_reset_forces_the_state_is_an_operating_point(tmp_path):
    """With set or reset held, both latches are forced, so the state is the general bench's operating point with no
    .ic; the other states keep the flip-flop bench's quiet transient from the set storage."""
    kit = Kit()
    scan = "sky130_fd_sc_hd__sdfbbp_1"
    extract_cell(scan, tmp_path, kit)
    characteriser = Characteriser(kit, tmp_path, [scan], jobs=1, progress=False)
    try:
        points, owners = characteriser.flop_leakage_points(scan)
    finally:
        characteriser.close()
    found = {when: point for (_, when), point in zip(owners, points)}
    forced = found["!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N"]
    assert forced.analysis == "op" and forced.session.template == "arc" and ".ic" not in forced.deck()
    held = found["!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N"]
    assert held.analysis.startswith("tran") and held.session.template == "flop" and ".ic" in held.deck()
    assert sum(point.analysis == "op" for point in points) == 48 and len(points) == 80
