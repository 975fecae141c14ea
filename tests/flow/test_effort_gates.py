from effort import logic
from effort.characterise import FIRST_CELLS, PLAYBACK_H, FANOUT_COPIES


def describe(item):
    return (f"{item['cell']} {item.get('state')} h={item.get('h', '?')}: fit {item['predicted'] * 1e12:.2f} ps, "
            f"run {item['measured'] * 1e12:.2f} ps ({item['error_pct']:+.2f}%)")


def test_every_arc_state_and_edge_fitted(effort_results):
    cells = logic.load_cells()
    expected = {(cell, state.key, edge) for cell in FIRST_CELLS for state in logic.arc_states(cells[cell])
                for edge in ("rise", "fall")}
    fitted = {(arc["cell"], arc["state"], arc["input_edge"]) for arc in effort_results["arcs"]}
    assert fitted == expected


def test_playback_at_unseen_h_within_bound(effort_results):
    misses = []
    for arc in effort_results["arcs"]:
        assert sorted(point["h"] for point in arc["playback"]) == sorted(PLAYBACK_H)
        misses += [describe({**point, "cell": arc["cell"], "state": arc["state"]})
                   for point in arc["playback"] if not point["ok"]]
    assert not misses, "playback misses:\n" + "\n".join(misses)


def test_fanout_copies_within_bound(effort_results):
    checks = effort_results["fanout"]
    states = {(arc["cell"], arc["state"]) for arc in effort_results["arcs"]}
    assert {(check["cell"], check["state"]) for check in checks} == states
    assert {check["copies"] for check in checks} == set(FANOUT_COPIES)
    misses = [describe(check) for check in checks if not check["ok"]]
    assert not misses, "fanout copies misses:\n" + "\n".join(misses)
