import pytest

from effort import characterise
from effort.characterise import (CharacteriseError, fixed_point, largest_spread, least_load, slew_below_others,
                                 slowest, spread_pct)


def state(delay_rise, slew_rise):
    return {"cell_rise": [[delay_rise, 1.0]], "rise_transition": [[slew_rise, 2.0]]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_takes_delay_and_its_own_slew(order):
    groups = [state(0.30, 0.10), state(0.20, 0.40)]
    delays, slews = slowest([groups[index] for index in order], "cell_rise", "rise_transition")
    # the slower delay comes with its own slew, not the larger slew of the other state
    assert delays[0][0] == 0.30 and slews[0][0] == 0.10


def two_states():
    # state 0 is slower at the first point and state 1 at the second, and each has the faster slew there
    return [{"cell_rise": [[0.30, 0.20]], "rise_transition": [[0.10, 0.50]]},
            {"cell_rise": [[0.25, 0.40]], "rise_transition": [[0.15, 0.25]]}]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_follows_the_slower_state_point_by_point(order):
    groups = [two_states()[index] for index in order]
    delays, slews = slowest(groups, "cell_rise", "rise_transition")
    assert delays == [[0.30, 0.40]]
    assert slews == [[0.10, 0.25]]
    below, where = slew_below_others(groups, slews, "rise_transition")
    # at the second point 0.25 lies 50% below the other state's 0.50
    assert below == pytest.approx(50.0) and where == (0, 1)


def test_slew_below_others_is_zero_when_the_slowest_has_the_largest_slew():
    groups = [state(0.30, 0.40), state(0.20, 0.10)]
    delays, slews = slowest(groups, "cell_rise", "rise_transition")
    assert slew_below_others(groups, slews, "rise_transition") == (0.0, (0, 0))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_spread_takes_either_sign(order):
    entries = [{"cell": "c", "state": "A>Y", "delay_spread_pct": 1.0, "slew_spread_pct": -6.0},
               {"cell": "c", "state": "A>Y", "delay_spread_pct": 5.9, "slew_spread_pct": 0.5},
               {"cell": "c", "state": "B>Y", "delay_spread_pct": -0.2, "slew_spread_pct": 0.1}]
    chosen = largest_spread([entries[index] for index in order] + entries[2:])
    assert chosen[("c", "A>Y")][1:] == ("slew", -6.0)
    assert chosen[("c", "B>Y")][1:] == ("delay", -0.2)


def test_spread_is_relative_to_the_dc_figure():
    assert spread_pct(105.0, 100.0) == pytest.approx(5.0)
    assert spread_pct(100.0, 105.0) == pytest.approx(-4.7619, rel=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_breaks_a_delay_tie_on_slew(order):
    groups = [state(0.30, 0.10), state(0.30, 0.20)]
    delays, slews = slowest([groups[index] for index in order], "cell_rise", "rise_transition")
    assert delays[0][0] == 0.30 and slews[0][0] == 0.20


@pytest.mark.parametrize("found", [
    [("c", "Y", 2e-13), ("c", "Y", 1e-13), ("c", "Z", 3e-13)],
    [("c", "Y", 1e-13), ("c", "Y", 2e-13), ("c", "Z", 3e-13)],
])
def test_least_load_per_output(found):
    assert least_load(found) == {("c", "Y"): 1e-13, ("c", "Z"): 3e-13}


def test_fixed_point_settles_within_tolerance():
    value, history = fixed_point(lambda x: 0.5 * x + 50.0, 30.0, 0.005, 10, "test")
    assert value == pytest.approx(100.0, rel=0.01)
    assert len(history) <= 10


def test_fixed_point_just_inside_and_past_tolerance():
    # one step from 100 to 100.4 changes x by 0.398%, and to 100.6 by 0.596%
    assert fixed_point(lambda x: 100.4, 100.0, 0.005, 1, "test")[0] == 100.4
    with pytest.raises(CharacteriseError, match="did not settle to 0.5% in 1 iterations"):
        fixed_point(lambda x: 100.6, 100.0, 0.005, 1, "test")


def test_fixed_point_past_iteration_limit():
    with pytest.raises(CharacteriseError, match="in 10 iterations"):
        fixed_point(lambda x: -x, 1.0, 0.005, characterise.FO4_ITERATIONS, "test")


# HISTORY ENTRIES
def adder_state():
    from effort import logic
    return next(state for state in logic.arc_states(logic.load_cells()["sky130_fd_sc_hd__fa_1"])
                if state.key.startswith("B>SUM"))


DC_EDGE = {"switched": True, "rising": True, "settled": True, "delay": 100e-12, "slew": 50e-12}


def test_history_entry_spread():
    moved = dict(DC_EDGE, delay=110e-12, slew=45e-12)
    entry = characterise.history_entry(adder_state(), False, "FO4 h=1", 80e-12, 2e-15, DC_EDGE, moved)
    assert entry["delay_spread_pct"] == pytest.approx(10.0) and entry["slew_spread_pct"] == pytest.approx(-10.0)
    assert entry["output_edge"] == "rise" and entry["input_edge"] == "fall"


def test_history_entry_output_off_its_rail():
    moved = {"switched": True, "rising": True, "settled": True, "off_rail": 0.3}
    entry = characterise.history_entry(adder_state(), False, "FO4 h=8", 80e-12, 2e-15, DC_EDGE, moved)
    assert entry["off_rail_v"] == 0.3 and entry["delay_spread_pct"] is None


def test_history_entry_output_not_left():
    # the opposite edge never moved the output, so the later edge finds it where it ends
    moved = {"switched": False, "settled": True}
    entry = characterise.history_entry(adder_state(), False, "FO4 h=8", 80e-12, 2e-15, DC_EDGE, moved)
    assert entry["off_rail_v"] is None and entry["history_delay"] is None and entry["slew_spread_pct"] is None


@pytest.mark.parametrize("settled", [{"switched": False, "settled": True},
                                     {"switched": True, "rising": True, "settled": True, "off_rail": 0.9}])
def test_history_entry_needs_a_full_edge_from_dc(settled):
    with pytest.raises(characterise.CharacteriseError, match="no full swing"):
        characterise.history_entry(adder_state(), False, "FO4 h=1", 80e-12, 2e-15, settled, DC_EDGE)


def test_history_entry_refuses_a_later_edge_the_other_way():
    with pytest.raises(characterise.CharacteriseError, match="other way"):
        characterise.history_entry(adder_state(), False, "FO4 h=1", 80e-12, 2e-15, DC_EDGE,
                                   dict(DC_EDGE, rising=False))


# OUTPUT LEVELS OF A THREE-STATE OUTPUT AROUND AN EDGE
def buffer():
    from effort import logic
    return logic.load_cells()["sky130_fd_sc_hd__ebufn_4"]


@pytest.mark.parametrize("a", [0, 1])
def test_enabling_edge_starts_at_the_opposite_rail(a):
    # TE_B falls and turns Z on towards A, so Z stands at the other rail before
    assert characterise.dc_output_level(buffer(), "Z", {"A": a}, "TE_B", False) == 1 - a
    assert characterise.final_output_level(buffer(), "Z", {"A": a}, "TE_B", False) == a


@pytest.mark.parametrize("a", [0, 1])
def test_disabling_edge_starts_at_the_driven_level(a):
    assert characterise.dc_output_level(buffer(), "Z", {"A": a}, "TE_B", True) == a
    assert characterise.final_output_level(buffer(), "Z", {"A": a}, "TE_B", True) is None


@pytest.mark.parametrize("rising", [True, False])
def test_driven_output_follows_its_function(rising):
    assert characterise.dc_output_level(buffer(), "Z", {"TE_B": 0}, "A", rising) == 1 - int(rising)
    assert characterise.final_output_level(buffer(), "Z", {"TE_B": 0}, "A", rising) == int(rising)


@pytest.mark.parametrize("dut, copies", [(1, 0), (0, 1)])
def test_copies_of_the_enable_pin_start_where_the_dut_output_puts_them(dut, copies):
    # copies held at A=0: a DUT output at 1 turns them off, so they stand at 1 (opposite to the 0 they go to);
    # a DUT output at 0 turns them on, so they stand at A, 0
    assert characterise.copies_dc_level(buffer(), "Z", {"A": 0}, "TE_B", dut) == (1 if dut else 0)


def test_output_off_on_both_sides_of_an_edge_fails():
    with pytest.raises(CharacteriseError, match="off before and after"):
        characterise.output_level_at(buffer(), "Z", {"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1})


@pytest.mark.parametrize("group, level, rising, expected", [
    ("enable", 1, False, True), ("enable", 0, False, False), ("disable", 1, True, False), ("disable", 0, True, True),
    ("disable_energy", 1, True, False)])
def test_output_edge_of_each_three_state_table(group, level, rising, expected):
    from effort import logic
    state = next(item for item in logic.enable_states(buffer()) if item.output_level == level)
    assert characterise.output_rises(state, group, rising) is expected


def test_unknown_table_group_fails():
    from effort import logic
    with pytest.raises(CharacteriseError, match="unknown table group"):
        characterise.output_rises(logic.enable_states(buffer())[0], "enabled", True)


# LOAD INDEX OF A THREE-STATE OUTPUT
def bare_characteriser():
    from effort import logic
    runner = characterise.Characteriser.__new__(characterise.Characteriser)
    runner.specs = logic.load_cells()
    return runner


OFF = {("sky130_fd_sc_hd__ebufn_4", "Z"): {"rise": 9e-15, "fall": 8e-15, "states": {}}}


def enable_state(level):
    from effort import logic
    return next(state for state in logic.enable_states(buffer()) if state.output_level == level)


@pytest.mark.parametrize("level, own", [(1, 9e-15), (0, 8e-15)])
def test_external_load_is_the_index_less_the_output_capacitance_of_its_edge(level, own):
    load = bare_characteriser().external_load("sky130_fd_sc_hd__ebufn_4", enable_state(level), "enable", False,
                                              20e-15, OFF)
    assert load == pytest.approx(20e-15 - own)


@pytest.mark.parametrize("index", [9e-15, 8.999e-15, 5e-15])
def test_index_not_above_the_output_capacitance_fails(index):
    with pytest.raises(CharacteriseError, match="not above the off-state capacitance"):
        bare_characteriser().external_load("sky130_fd_sc_hd__ebufn_4", enable_state(1), "enable", False, index, OFF)


def test_index_just_above_the_output_capacitance_is_simulated():
    load = bare_characteriser().external_load("sky130_fd_sc_hd__ebufn_4", enable_state(1), "enable", False,
                                              9.001e-15, OFF)
    assert load == pytest.approx(0.001e-15)


def test_load_index_of_a_cell_without_three_state_output_is_the_load():
    from effort import logic
    state = logic.arc_states(logic.load_cells()["sky130_fd_sc_hd__inv_1"])[0]
    assert bare_characteriser().external_load("sky130_fd_sc_hd__inv_1", state, "arc", True, 3e-15, {}) == 3e-15


def test_load_index_starts_at_the_greater_output_capacitance():
    runner = bare_characteriser()
    least, greatest = runner.load_index("sky130_fd_sc_hd__ebufn_4", {("sky130_fd_sc_hd__ebufn_4", "Z"): 200e-15},
                                        OFF)
    assert least == pytest.approx(9.5e-15) and greatest == pytest.approx(209e-15)


# A CLOCK STATE'S Q AND Q_N READ ON THE EDGE (design review D4)
def scan_state(pin="Q"):
    from types import SimpleNamespace
    from effort import logic
    spec = logic.load_cells()["sky130_fd_sc_hd__sdfbbp_1"]
    # D=1 with SCE low loads 1 over a state of 0: Q rises, Q_N falls
    state = next(item for item in logic.clock_states(spec) if item.pin == pin and item.levels["D"] == 1
                 and item.levels["SCE"] == 0 and item.levels["SCD"] == 0)
    return SimpleNamespace(specs={spec.name: spec}), state


def edge_of(q, q_n):
    return {"Q": q, "Q_N": q_n}


MOVED_UP = {"switched": True, "rising": True, "delay": 4e-10, "slew": 5e-11, "settled": True}
MOVED_DOWN = {"switched": True, "rising": False, "delay": 4e-10, "slew": 5e-11, "settled": True}
STAYED = {"switched": False, "settled": True}


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_clock_state_with_both_outputs_moving_holds(pin):
    runner, state = scan_state(pin)
    characterise.Characteriser.check_held(runner, state, edge_of(MOVED_UP, MOVED_DOWN))
    # a bench that reads one output only (the fanout copies) is checked on that one
    characterise.Characteriser.check_held(runner, state, {"Q": MOVED_UP})


@pytest.mark.parametrize("q, q_n, name", [(MOVED_UP, STAYED, "Q_N"), (STAYED, MOVED_DOWN, "Q"),
                                          (MOVED_UP, MOVED_UP, "Q_N"), (MOVED_DOWN, MOVED_DOWN, "Q")])
def test_clock_state_whose_output_did_not_leave_its_level_fails(q, q_n, name):
    runner, state = scan_state()
    with pytest.raises(CharacteriseError, match=f"{name} did not move from"):
        characterise.Characteriser.check_held(runner, state, edge_of(q, q_n))


@pytest.mark.parametrize("pin, previous, expected", [("Q", 0, True), ("Q", 1, False), ("Q_N", 0, False),
                                                     ("Q_N", 1, True)])
def test_output_edge_of_a_clock_table_follows_the_output_function(pin, previous, expected):
    # Q takes IQ and Q_N takes IQ_N: from a state of 0, Q rises and Q_N falls
    from effort import logic
    spec = logic.load_cells()["sky130_fd_sc_hd__sdfbbp_1"]
    state = next(item for item in logic.clock_states(spec) if item.pin == pin and item.previous == previous)
    assert characterise.output_rises(state, "clock", True, spec) is expected
    with pytest.raises(CharacteriseError, match="needs the cell's logic"):
        characterise.output_rises(state, "clock", True)
