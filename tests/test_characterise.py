import pytest

from effort import characterise
from effort.characterise import CharacteriseError, fixed_point, least_load, slowest


def state(delay_rise, slew_rise):
    return {"cell_rise": [[delay_rise, 1.0]], "rise_transition": [[slew_rise, 2.0]]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_takes_delay_and_its_own_slew(order):
    groups = [state(0.30, 0.10), state(0.20, 0.40)]
    delays, slews = slowest([groups[index] for index in order], "cell_rise", "rise_transition")
    # the slower delay comes with its own slew, not the larger slew of the other state
    assert delays[0][0] == 0.30 and slews[0][0] == 0.10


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
