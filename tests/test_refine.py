import math

import pytest

from effort import logic, refine, search, sequential
from effort.refine import Grid, RefineError
from effort.search import Verdict

PS = 1e-12
REFERENCE = 350 * PS
PCT = 10.0
AXIS = [10 * PS, 100 * PS, 1000 * PS]


class MadeUpFlop(sequential.Flop):
    """A flip-flop whose every crossing comes from a made-up surface, so that the refinement and the confirmation
    run as in a build without a simulator. crossing(subject, point) gives the offset where its probe turns."""

    def __init__(self, cell, crossing, decay=15 * PS):
        spec = logic.load_cells()[cell]
        self.cell, self.spec = cell, spec
        self.states = logic.clock_states(spec)
        self.probes = logic.constraint_states(spec)
        self.clock = spec.ff["clocked_on"]
        self.output = self.states[0].pin
        self.crossing, self.decay = crossing, decay
        self.asked = []

    def probe_all(self, asks, label):
        self.asked += asks
        verdicts = []
        for subject, point, offset in asks:
            found = self.crossing(subject, point)
            if subject.pulse or subject.probe.keep:
                verdicts.append(Verdict(offset < found))
            else:
                push_out = REFERENCE * PCT / 100 * math.exp(-(offset - found) / self.decay)
                verdicts.append(search.push_out_verdict(REFERENCE + push_out, REFERENCE, PCT))
        return verdicts


def plane(point):
    x, y = point
    return 60 * PS - 0.05 * x + (0.35 * y if y is not None else 0.0)


def setup_group(flop, index_1=AXIS, index_2=AXIS):
    return next(group for group in sequential.groups_of(flop, index_1, index_2) if group.name == "D setup_rising")


def filled(group, crossing):
    for point in group.grid.points():
        for subject in group.every_subject():
            group.grid.set(subject.table, subject.key, point, crossing(subject, point))
    return group


def failed_points(flop, group):
    failed, done = sequential.check(flop, [group], {}, "check")
    return {point for point, _ in failed.get(group.name, [])}, done


# CHECK POINTS
def test_check_points_along_both_axes_and_at_centres():
    grid = Grid("made up", AXIS, AXIS, {"rise_constraint": ["a"]})
    points = grid.check_points()
    assert len(points) == 3 * 2 + 3 * 2 + 2 * 2
    assert ((55 * PS, 1000 * PS), ("index_1",)) in points
    assert ((1000 * PS, 550 * PS), ("index_2",)) in points
    assert ((550 * PS, 550 * PS), ("index_1", "index_2")) in points


def test_pulse_width_grid_checks_its_midpoints():
    grid = Grid("pulse", AXIS, None, {"rise_constraint": ["a"]})
    assert grid.check_points() == [((55 * PS, None), ("index_1",)), ((550 * PS, None), ("index_1",))]


def test_saddle_whose_errors_cancel_at_the_centres_fails_along_both_axes():
    # bends up along the clock and down along the data by the same amount, so every centre interpolates exactly
    def saddle(subject, point):
        x, y = point
        return plane(point) + 2e9 * (x * x - y * y)
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", saddle)
    group = filled(setup_group(flop, [0.0, 100 * PS, 200 * PS], [0.0, 100 * PS, 200 * PS]), saddle)
    assert group.grid.interpolate("rise_constraint", (50 * PS, 50 * PS)) == pytest.approx(saddle(None, (50 * PS, 50 * PS)))
    failed, _ = failed_points(flop, group)
    assert (50 * PS, 0.0) in failed and (0.0, 50 * PS) in failed
    assert (50 * PS, 50 * PS) not in failed


@pytest.mark.parametrize("point, axes", [((550 * PS, 1000 * PS), ("index_1",)), ((1000 * PS, 550 * PS), ("index_2",)),
                                         ((550 * PS, 550 * PS), ("index_1", "index_2")),
                                         ((55 * PS, 10 * PS), ("index_1",))])
@pytest.mark.parametrize("share, fails", [(0.97, False), (1.03, True), (-0.97, False), (-1.03, True)])
def test_point_just_inside_and_just_outside_half_the_bound(point, axes, share, fails):
    # a gentle saddle, whose every other check point lies well inside half the bound, with the point under test
    # moved to share of half the bound from the table's interpolation
    def saddle(subject, at):
        x, y = at
        return plane(at) + 2e6 * (x * x - y * y)
    group = filled(setup_group(MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", saddle)), saddle)
    interpolated = group.grid.interpolate("rise_constraint", point)
    half = refine.half_bound(interpolated, 2.5, 1.0)

    def surface(subject, at):
        return interpolated + share * half if at == point else saddle(subject, at)
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", surface, decay=1 * PS)
    failed, done = failed_points(flop, group)
    assert failed == ({point} if fails else set())
    assert done["probes"] == 2 * 2 * len(group.grid.check_points())
    if fails:
        new = group.grid.insert([(point, axes)])
        assert all(value in group.grid.index_1 for value in [p[0] for p in new])
        assert point in group.grid.points()


@pytest.mark.parametrize("beyond, fails", [(0.6 * PS, True), (-0.6 * PS, False)])
def test_tie_within_the_resolution_is_settled_by_a_search(beyond, fails):
    # a slow push-out, so that a probe 0.6 ps from the crossing has a clock-to-Q within 0.25 ps of the criterion
    target = (1000 * PS, 550 * PS)
    half = refine.half_bound(plane(target), 2.5, 1.0)

    def surface(subject, at):
        return plane(at) + (half + beyond if at == target else 0.0)
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", surface, decay=100 * PS)
    group = filled(setup_group(flop), surface)
    failed, done = failed_points(flop, group)
    assert done["ties"] >= 1
    assert (target in failed) is fails
    found = group.off_grid[("rise_constraint", "D>Q:setup rise,IQ=0", target)]
    assert surface(None, target) <= found <= surface(None, target) + search.RESOLUTION + 1e-18


@pytest.mark.parametrize("larger", [0, 1])
def test_table_entry_is_the_largest_of_its_searches_in_both_orders(larger):
    flop = MadeUpFlop("sky130_fd_sc_hd__edfxtp_1", lambda subject, point: 0.0)
    group = next(group for group in sequential.groups_of(flop, AXIS) if group.name == "DE setup_rising")
    keys = list(group.subjects["rise_constraint"])
    assert len(keys) == 2
    for k, key in enumerate(keys):
        group.grid.set("rise_constraint", key, (10 * PS, 10 * PS), (200 if k == larger else 150) * PS)
    assert group.grid.entry("rise_constraint", (10 * PS, 10 * PS)) == 200 * PS


@pytest.mark.parametrize("above, below, outcome", [
    ([False, False], [True, False], refine.HOLDS),
    ([False, False], [False, True], refine.HOLDS),
    ([False, True], [True, True], refine.FAILS),
    ([True, False], [True, True], refine.FAILS),
    ([False, False], [False, False], refine.FAILS),
])
def test_check_of_a_maximum_over_two_searches_in_both_orders(above, below, outcome):
    assert refine.classify([Verdict(v) for v in above], [Verdict(v) for v in below]) == outcome


def test_garbled_check_fails():
    with pytest.raises(RefineError, match="one probe above and one below"):
        refine.classify([Verdict(False)], [])
    with pytest.raises(RefineError, match="not a verdict"):
        refine.classify([False], [Verdict(True)])


# ROUNDS
def curved(subject, point):
    x, y = point
    # setup that grows with the data edge and bends along both axes, every corner of the grid different
    return 60 * PS - 0.04 * x + 0.35 * y + 2e7 * y * y - 1e7 * x * x + (10 * PS if subject.table == "fall_constraint"
                                                                        else 0.0)


def test_rounds_insert_until_every_point_holds_half_the_bound():
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", curved)
    groups = [group for group in sequential.groups_of(flop, [10 * PS, 122.5 * PS, 1500 * PS])
              if group.name == "D setup_rising"]
    searched = []
    sequential.first_grids(flop, groups, searched)
    checks = sequential.refine_grids(flop, groups, searched)
    group = groups[0]
    assert len(group.grid.index_2) > 3 and not group.misses
    assert checks[-1]["check"] != "closing" or group.closing["failed"] == 0
    for point, _ in group.grid.check_points():
        for table_name in group.subjects:
            interpolated = group.grid.interpolate(table_name, point)
            value = curved(group.subject(table_name, next(iter(group.subjects[table_name]))), point)
            assert abs(interpolated - value) <= refine.half_bound(interpolated, 2.5, 1.0) + search.RESOLUTION
    assert {entry["start"] for entry in searched} >= {"span", "near"}


def test_table_that_still_misses_the_whole_bound_is_left_out_with_its_error():
    # a step in the data axis that no row or column can follow
    def stepped(subject, point):
        x, y = point
        return plane(point) + (40 * PS if y > 300 * PS else 0.0)
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", stepped)
    groups = [group for group in sequential.groups_of(flop, [10 * PS, 1000 * PS], [10 * PS, 1000 * PS])
              if group.name == "D setup_rising"]
    sequential.first_grids(flop, groups, [])
    sequential.refine_grids(flop, groups, [])
    group = groups[0]
    assert group.misses
    assert all(abs(miss["error_s"]) > 2 * PS for miss in group.misses)
    assert group.record()["left_out"]


# CONFIRMATION IN CI
def committed_searches(flop, group, crossing, shift=None):
    entries = []
    for point in group.grid.points():
        for subject in group.every_subject():
            value = search.quantized(crossing(subject, point)) + search.RESOLUTION / 2
            if shift is not None and (subject.key, point) == shift[0]:
                value += shift[1]
            entries.append({"group": group.name, "table": subject.table, "state": subject.key, "clock": point[0],
                            "data": point[1], "value": search.quantized(value), "probes": 7, "start": "near"})
    return entries


def test_committed_values_confirmed_by_two_probes_each():
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", lambda subject, point: plane(point))
    group = setup_group(flop)
    entries = committed_searches(flop, group, lambda subject, point: plane(point))
    record = {}
    sequential.confirm(flop, [group], entries, record)
    assert record["confirmation"] == {"searches": len(entries), "probes": 2 * len(entries), "searched_again": []}
    assert all(check["probes"] <= 16 for check in record["start_checks"])
    for entry in entries:
        assert group.grid.value(entry["table"], entry["state"], (entry["clock"], entry["data"])) == entry["value"]


def test_committed_value_whose_short_probe_passes_is_searched_again():
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", lambda subject, point: plane(point))
    group = setup_group(flop)
    point = (100 * PS, 100 * PS)
    entries = committed_searches(flop, group, lambda subject, point: plane(point),
                                 shift=(("D>Q:setup rise,IQ=0", point), 3 * PS))
    record = {}
    sequential.confirm(flop, [group], entries, record)
    again = record["confirmation"]["searched_again"]
    assert [(item["state"], item["clock"], item["data"]) for item in again] == [("D>Q:setup rise,IQ=0", *point)]
    value = group.grid.value("rise_constraint", "D>Q:setup rise,IQ=0", point)
    assert plane(point) <= value <= plane(point) + search.RESOLUTION + 1e-18


@pytest.mark.parametrize("larger", [0, 1])
def test_confirmation_of_a_maximum_over_two_searches_in_both_orders(larger):
    def crossing(subject, point):
        keys = ("DE>Q:setup rise,D=0,IQ=1", "DE>Q:setup rise,D=1,IQ=0")
        extra = 40 * PS if subject.key == keys[larger] else 0.0
        return plane(point) + extra
    flop = MadeUpFlop("sky130_fd_sc_hd__edfxtp_1", crossing)
    group = next(group for group in sequential.groups_of(flop, AXIS) if group.name == "DE setup_rising")
    entries = committed_searches(flop, group, crossing)
    sequential.confirm(flop, [group], entries, {})
    point = (100 * PS, 100 * PS)
    assert group.grid.entry("rise_constraint", point) == pytest.approx(plane(point) + 40 * PS,
                                                                        abs=search.RESOLUTION)


def test_committed_search_off_the_grid_or_of_no_group_fails():
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", lambda subject, point: plane(point))
    group = setup_group(flop)
    entries = committed_searches(flop, group, lambda subject, point: plane(point))
    entries[0] = {**entries[0], "clock": 11 * PS}
    with pytest.raises(sequential.SequentialError, match="off the grid"):
        sequential.confirm(flop, [group], entries, {})
    entries[0] = {**entries[0], "group": "D recovery_rising"}
    with pytest.raises(sequential.SequentialError, match="not a group"):
        sequential.confirm(flop, [group], entries, {})


def test_committed_searches_that_leave_a_point_empty_fail():
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", lambda subject, point: plane(point))
    group = setup_group(flop)
    entries = committed_searches(flop, group, lambda subject, point: plane(point))[1:]
    with pytest.raises(sequential.SequentialError, match="without a value"):
        sequential.confirm(flop, [group], entries, {})


def test_search_from_the_span_that_lands_elsewhere_fails():
    # the committed value is confirmed by its own two probes, but a search of that entry from the whole span finds
    # another crossing: the probe's verdict is not monotonic there
    def folded(subject, at):
        return plane(at)
    flop = MadeUpFlop("sky130_fd_sc_hd__dfxtp_1", folded)
    group = setup_group(flop)
    entries = committed_searches(flop, group, folded)
    second = group.second()
    original = flop.probe_all

    def probe_all(asks, label):
        verdicts = original(asks, label)
        if label.startswith("one point"):
            return [Verdict(offset < folded(subject, at) + 5 * PS) if at == second else verdict
                    for (subject, at, offset), verdict in zip(asks, verdicts)]
        return verdicts
    flop.probe_all = probe_all
    with pytest.raises(sequential.SequentialError, match="searched from the whole span"):
        sequential.confirm(flop, [group], entries, {})


# PREDICTIONS
def test_first_grid_predictions_from_the_points_before():
    grid = Grid("made up", AXIS, AXIS, {"rise_constraint": ["a"]})
    grid.set("rise_constraint", "a", (10 * PS, 10 * PS), 50 * PS)
    assert refine.predict(grid, "rise_constraint", "a", (10 * PS, 100 * PS)) == 50 * PS
    grid.set("rise_constraint", "a", (10 * PS, 100 * PS), 80 * PS)
    assert refine.predict(grid, "rise_constraint", "a", (10 * PS, 1000 * PS)) == pytest.approx(380 * PS)
    grid.set("rise_constraint", "a", (100 * PS, 10 * PS), 40 * PS)
    assert refine.predict(grid, "rise_constraint", "a", (100 * PS, 100 * PS)) == pytest.approx(70 * PS)
    with pytest.raises(RefineError, match="no value before"):
        refine.predict(grid, "rise_constraint", "a", (1000 * PS, 1000 * PS))


def test_garbled_grid_fails():
    with pytest.raises(RefineError, match="rise through"):
        Grid("made up", [10 * PS, 10 * PS], AXIS, {"rise_constraint": ["a"]})
    with pytest.raises(RefineError, match="at least one search"):
        Grid("made up", AXIS, AXIS, {"rise_constraint": []})
    grid = Grid("made up", AXIS, AXIS, {"rise_constraint": ["a"]})
    with pytest.raises(RefineError, match="not a value"):
        grid.set("rise_constraint", "a", (10 * PS, 10 * PS), math.nan)
    with pytest.raises(RefineError, match="has no value"):
        grid.entry("rise_constraint", (10 * PS, 10 * PS))


@pytest.mark.parametrize("values", [(120.0, 135.5), (135.5, 120.0)])
def test_select_pin_table_holds_the_larger_over_either_stored_level(values):
    # sdfbbp_1's SCE setup: one search storing 1 (D=0, SCD=1) and one storing 0 (D=1, SCD=0) per table entry
    spec = logic.load_cells()["sky130_fd_sc_hd__sdfbbp_1"]
    keys = [probe.key for probe in logic.constraint_states(spec)
            if probe.pin == "SCE" and probe.kind == "setup" and probe.rising]
    assert len(keys) == 2 and {dict(logic.constraint_states(spec)[0].side).get("RESET_B")} == {1}
    grid = Grid("SCE setup_rising", AXIS, AXIS, {"rise_constraint": keys})
    point = (AXIS[1], AXIS[2])
    for key, value in zip(keys, values):
        grid.set("rise_constraint", key, point, value * PS)
    assert grid.entry("rise_constraint", point) == pytest.approx(135.5 * PS)
    # a level with no value leaves the entry undecided
    with pytest.raises(RefineError, match="has no value"):
        grid.entry("rise_constraint", (AXIS[0], AXIS[0]))
