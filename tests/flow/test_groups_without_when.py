"""Each group without when of the written library holds, at every table point, the slowest of its side states."""
import pytest

from effort import liberty

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def cells(build):
    path = build / "lib" / CORNER / f"effort_{CORNER}.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing: run a build first")
    return {cell["cell"]: cell for cell in liberty.read_back(path)}


def merged_and_states(cell):
    """(group without when, its states) for each arc, sense and timing type that has states with when."""
    found = []
    for group in cell["timing"]:
        if group["when"] is not None:
            continue
        states = [item for item in cell["timing"] if item["when"] is not None and all(
            item[key] == group[key] for key in ("pin", "related_pin", "timing_sense", "timing_type"))]
        if states:
            found.append((group, states))
    return found


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__ebufn_4",
                                  "sky130_fd_sc_hd__sdfbbp_1"])
def test_group_without_when_is_the_slowest_state(cells, name):
    cell = cells[name]
    pairs = merged_and_states(cell)
    assert pairs, f"{name} has no group without when over states"
    for group, states in pairs:
        for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            having = [state for state in states if delay in state]
            if not having:
                assert delay not in group
                continue
            for i, row in enumerate(group[delay]):
                for j, value in enumerate(row):
                    slowest = max(having, key=lambda state: (state[delay][i][j], state[slew][i][j]
                                                             if isinstance(state[slew], list) else 0.0))
                    assert value == slowest[delay][i][j], (name, group["related_pin"], delay, i, j)
                    if isinstance(group[slew], list):
                        assert group[slew][i][j] == slowest[slew][i][j]


def test_sum_of_the_adder_has_a_group_per_sense_of_each_pin(cells):
    """SUM is non-unate in every input: each pin has a positive and a negative group without when, each over the
    two side states of its sense."""
    pairs = merged_and_states(cells["sky130_fd_sc_hd__fa_1"])
    found = sorted((group["related_pin"], group["timing_sense"], len(states)) for group, states in pairs
                   if group["pin"] == "SUM")
    assert found == [(pin, sense, 2) for pin in ("A", "B", "CIN") for sense in ("negative_unate", "positive_unate")]
