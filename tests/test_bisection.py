import pytest

from effort import bisection, search
from effort.bisection import BisectionError
from test_refine import PS, MadeUpFlop, committed_searches, plane, setup_group


def made_up(shift=None):
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", lambda subject, point: plane(point))
    group = setup_group(flop)
    return flop, group, committed_searches(flop, group, lambda subject, point: plane(point), shift)


def test_committed_searches_agree_with_a_bisection_to_the_same_resolution():
    flop, group, entries = made_up()
    rows, result = bisection.compare(flop, [group], entries)
    assert result["entries"] == len(entries) == 18 and result["within"]
    assert all(abs(row["difference"]) <= search.RESOLUTION for row in rows)
    # the committed searches took 7 probes each; a bisection from the whole span takes 16
    assert result["capture_median_probes"] == 7 and result["bisection_median_probes"] == 16
    assert all(row["kind"] == "capture" for row in rows)


@pytest.mark.parametrize("first, second", [(1.0 * PS, -0.7 * PS), (-0.7 * PS, 1.0 * PS)])
def test_largest_difference_in_both_orders(first, second):
    flop, group, entries = made_up()
    entries[0]["value"] += first
    entries[1]["value"] += second
    rows, result = bisection.compare(flop, [group], entries)
    assert not result["within"]
    assert abs(result["largest_difference"] - 1.0 * PS) <= search.RESOLUTION
    assert result["where"]["state"] == entries[0 if first > 0 else 1]["state"]


def test_difference_just_inside_the_agreement():
    flop, group, entries = made_up()
    entries[0]["value"] += 0.24 * PS
    assert bisection.compare(flop, [group], entries)[1]["within"]


def test_chosen_table_only():
    flop, group, entries = made_up()
    rows, _ = bisection.compare(flop, [group], entries, {("D setup_rising", "fall_constraint")})
    assert {row["table"] for row in rows} == {"fall_constraint"} and len(rows) == 9


@pytest.mark.parametrize("change, message", [({"value": "70p"}, "not a number"), ({"probes": None}, "not a number"),
                                             ({"group": "D recovery_rising"}, "not a group")])
def test_garbled_committed_search_fails(change, message):
    flop, group, entries = made_up()
    entries[3] = {**entries[3], **change}
    with pytest.raises(BisectionError, match=message):
        bisection.compare(flop, [group], entries)


def test_nothing_chosen_fails():
    flop, group, entries = made_up()
    with pytest.raises(BisectionError, match="no committed search"):
        bisection.compare(flop, [group], entries, {("D hold_rising", "rise_constraint")})
    with pytest.raises(BisectionError, match="no rows"):
        bisection.summary([])
