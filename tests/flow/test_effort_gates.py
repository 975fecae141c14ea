from pathlib import Path

import pytest

from effort import fit, logic, pending
from effort.characterise import BOUND_PCT, BOUND_PS, FANOUT_COPIES, PLAYBACK_H, TRAINING_H

PENDING = Path(__file__).parent.parent.parent / "signoff" / "pending"


def describe(item):
    return (f"{item['cell']} {item.get('state')} h={item.get('h', '?')}: fit {item['predicted'] * 1e12:.2f} ps, "
            f"run {item['measured'] * 1e12:.2f} ps ({item['error_pct']:+.2f}%)")


def test_built_cells_are_a_sample_or_the_library(effort_results):
    builds = logic.load_builds()
    assert tuple(effort_results["cells"]) in (builds.library, builds.sample["tt_025C_1v80"])


def expected_states(effort_results):
    cells = logic.load_cells()
    built = effort_results["cells"]
    expected = {(cell, state.key, edge) for cell in built for state in logic.arc_states(cells[cell])
                for edge in ("rise", "fall")}
    # an enable state is fitted on the edge that turns its output on; disable arcs are not fitted
    expected |= {(cell, state.key, "rise" if state.enable_level else "fall") for cell in built
                 for state in logic.enable_states(cells[cell])}
    # a flip-flop's clock-to-Q is fitted on the clock's rising edge
    expected |= {(cell, state.key, "rise") for cell in built for state in logic.clock_states(cells[cell])}
    return expected


def test_every_arc_state_and_edge_fitted_on_both_netlists(effort_results):
    """Each state and edge is written or left out, once per netlist."""
    expected = {key + (netlist,) for key in expected_states(effort_results) for netlist in ("extracted", "plain")}
    fitted = [(arc["cell"], arc["state"], arc["input_edge"], arc["netlist"]) for arc in effort_results["arcs"]]
    fitted += [(entry["cell"], entry["state"], entry["input_edge"], entry["netlist"])
               for entry in effort_results["effort_left_out"] if entry["slew"] is None]
    assert set(fitted) == expected and len(fitted) == len(expected)


def test_effort_fitted_at_every_grid_slew(effort_results):
    slews = {round(entry["slew"], 15) for entry in effort_results["per_slew"]}
    slews |= {round(entry["slew"], 15) for entry in effort_results["effort_left_out"] if entry["slew"] is not None}
    assert len(slews) == 10
    expected = expected_states(effort_results)
    for slew in slews:
        fitted = [(entry["cell"], entry["state"], entry["input_edge"]) for entry in effort_results["per_slew"]
                  if round(entry["slew"], 15) == slew]
        fitted += [(entry["cell"], entry["state"], entry["input_edge"]) for entry in effort_results["effort_left_out"]
                   if entry["slew"] is not None and round(entry["slew"], 15) == slew]
        assert set(fitted) == expected and len(fitted) == len(expected)


def test_playback_at_unseen_h_within_bound(effort_results):
    misses = []
    for arc in effort_results["arcs"]:
        assert sorted(point["h"] for point in arc["playback"]) == sorted(PLAYBACK_H)
        misses += [describe({**point, "cell": arc["cell"], "state": f"{arc['state']} ({arc['netlist']})"})
                   for point in arc["playback"] if not point["ok"]]
    assert not misses, "playback misses:\n" + "\n".join(misses)


def test_every_written_fit_holds_its_training_points(effort_results):
    """Each written line played back from its g, p and τ at the delays it was fitted to."""
    tau = effort_results["tau"]
    misses = []
    for arc in effort_results["arcs"]:
        assert sorted(float(h) for h in arc["training"]) == sorted(TRAINING_H)
        for h, measured in arc["training"].items():
            predicted = fit.effort_delay(float(h), tau, arc["g"], arc["p"])
            if not fit.within(predicted, measured, BOUND_PCT, BOUND_PS):
                misses.append(describe({"cell": arc["cell"], "state": f"{arc['state']} ({arc['netlist']})", "h": h,
                                        "predicted": predicted, "measured": measured,
                                        "error_pct": 100 * (predicted - measured) / measured}))
    assert not misses, "training misses:\n" + "\n".join(misses)


def test_fits_left_out_stand_on_the_pending_list(assembled_results):
    """Every fit of the library left out for a miss has its row, and every such row its fit."""
    rows = dict(pending.read(PENDING))
    keys = {pending.left_out_key(entry): entry for entry in assembled_results["effort_left_out"]}
    assert all(entry["worst_h"] in TRAINING_H + PLAYBACK_H for entry in keys.values())
    missing = [key for key in keys if key not in rows]
    assert not missing, "fits left out and not on signoff/pending: " + ", ".join(missing)
    stale = [key for key in rows if key.startswith(pending.LEFT_OUT_FIT) and key not in keys]
    assert not stale, "rows of fits that are not left out: " + ", ".join(stale)


def test_fanout_copies_within_bound(effort_results):
    checks = effort_results["fanout"]
    # a fit left out has no copies to meet
    states = {(arc["cell"], arc["state"]) for arc in effort_results["arcs"] if arc["netlist"] == "extracted"}
    assert {(check["cell"], check["state"]) for check in checks} == states
    assert {check["copies"] for check in checks} == set(FANOUT_COPIES)
    misses = [describe(check) for check in checks if not check["ok"]]
    assert not misses, "fanout copies misses:\n" + "\n".join(misses)


def test_three_state_enable_is_the_inverting_case_with_unequal_capacitance(build):
    """ebufn_4 TE_B falls to enable Z, and the copies' TE_B then rises: h = N·C(rise)/C(fall). The library's figures
    hold it whether ebufn_4 was built here or carried from the full build."""
    import json

    figures = json.loads((build / "lib" / "tt_025C_1v80" / "effort_tt_025C_1v80.json").read_text())
    cell = "sky130_fd_sc_hd__ebufn_4"
    pins = figures["capacitance"][cell]["TE_B"]
    checks = [check for check in figures["fanout"] if check["cell"] == cell and check["state"].startswith("TE_B>")]
    assert {check["copies"] for check in checks} == set(FANOUT_COPIES)
    assert all(not check["input_rising"] for check in checks)
    # the two capacitances differ by more than the bound, so an h taken from the input edge alone would miss
    assert pins["rise"] / pins["fall"] > 1.1
    for check in checks:
        # with A high Z rises and so does the copies' TE_B; with A low both fall
        ratio = pins["rise"] / pins["fall"] if check["state"] == "TE_B>Z:A=1" else 1.0
        assert check["h"] == pytest.approx(check["copies"] * ratio, rel=1e-6)
    misses = [describe(check) for check in checks if not check["ok"]]
    assert not misses, "fanout copies misses:\n" + "\n".join(misses)
