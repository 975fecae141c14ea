import math

import pytest

from effort import search
from effort.search import RESOLUTION, Search, SearchError, Verdict

PS = 1e-12
REFERENCE = 350 * PS
PCT = 10.0


def capture(crossing, decay=15 * PS, no_edge=None):
    """A made-up capture probe: the push-out falls exponentially with the offset and reaches the criterion at
    crossing; below no_edge Q has no edge."""
    def verdict(offset):
        if no_edge is not None and offset < no_edge:
            return search.push_out_verdict(None, REFERENCE, PCT)
        push_out = REFERENCE * PCT / 100 * math.exp(-(offset - crossing) / decay)
        return search.push_out_verdict(REFERENCE + push_out, REFERENCE, PCT)
    return verdict


def step(crossing):
    """A made-up keep probe: Q's excursion jumps to the full swing below the crossing, so only the verdict is
    known."""
    return lambda offset: Verdict(offset < crossing)


def closes_on(result, crossing):
    return crossing <= result + 1e-18 and result - crossing <= RESOLUTION + 1e-18


# CROSSINGS
@pytest.mark.parametrize("decay", [2 * PS, 400 * PS])
def test_steep_and_flat_crossing(decay):
    crossing = 70.123 * PS
    result, trail = search.run(capture(crossing, decay), search.around(60 * PS, "steep or flat"))
    assert closes_on(result, crossing)
    assert len(trail) <= 10


def test_end_without_an_edge_is_halved_until_both_ends_have_a_figure():
    crossing = 70.123 * PS
    result, trail = search.run(capture(crossing, no_edge=crossing - 12 * PS), search.around(75 * PS, "no edge"))
    assert closes_on(result, crossing)
    assert trail[1][1].figure is None and trail[1][1].violated
    assert len(trail) <= 8


def test_step_shaped_keep_figure_is_halved_to_the_end():
    crossing = 246.0913 * PS
    result, trail = search.run(step(crossing), search.from_span("keep"))
    assert closes_on(result, crossing)
    assert len(trail) == 16
    assert all(verdict.figure is None for _, verdict in trail)


@pytest.mark.parametrize("verdict", [lambda offset: Verdict(False), lambda offset: Verdict(True)])
def test_figure_that_never_crosses_fails(verdict):
    with pytest.raises(SearchError, match="end of the span"):
        search.run(verdict, search.around(0.0, "never crosses"))


def test_search_that_needs_seventeen_probes_fails():
    crossing = 2000.3 * PS
    with pytest.raises(SearchError, match="after 16 probes"):
        search.run(step(crossing), Search(4200 * PS, 0.0, "seventeen"))
    result, trail = search.run(step(crossing), Search(4096 * PS, 0.0, "sixteen"))
    assert len(trail) == 16 and closes_on(result, crossing)


def test_same_result_within_the_resolution_from_two_starts():
    crossing = -41.5173 * PS
    verdict = capture(crossing, no_edge=crossing - 15 * PS)
    first, _ = search.run(verdict, search.from_span("from the span"))
    second, _ = search.run(verdict, search.around(crossing + 13 * PS, "from a neighbour"))
    assert abs(first - second) <= RESOLUTION
    assert closes_on(first, crossing) and closes_on(second, crossing)


@pytest.mark.parametrize("start", [-75 * PS, 75 * PS])
def test_crossing_outside_the_first_bracket_widens_it(start):
    crossing = 0.0173 * PS
    result, trail = search.run(step(crossing), search.around(start, "widened"))
    assert closes_on(result, crossing)
    assert len(trail) <= 14


def test_crossing_540_ps_outside_the_first_bracket_is_reached_and_farther_fails():
    result, trail = search.run(step(0.0173 * PS), search.around(540 * PS, "reached"))
    assert closes_on(result, 0.0173 * PS) and len(trail) == 16
    with pytest.raises(SearchError, match="far: .* after 16 probes"):
        search.run(step(0.0173 * PS), search.around(700 * PS, "far"))


def test_pulse_limits_in_the_other_order():
    # a pulse passes when wide: the passing end is the greater one here too, and the failing limit is 1 ps
    crossing = 302.66 * PS
    result, trail = search.run(step(crossing), search.around(290 * PS, "pulse", limits=(3e-9, 1 * PS)))
    assert closes_on(result, crossing)
    result, _ = search.run(lambda offset: Verdict(offset > -crossing), Search(-3e-9, -1 * PS, "mirrored"))
    assert -crossing - RESOLUTION - 1e-18 <= result <= -crossing + 1e-18


def test_a_start_at_the_end_of_the_span_stays_inside_it():
    found = search.around(1999 * PS, "at the end")
    assert found.passing == 2e-9 and found.failing == pytest.approx(1960 * PS)


# GARBLED INPUT
@pytest.mark.parametrize("violated", [None, 1, "yes"])
def test_garbled_verdict_fails(violated):
    with pytest.raises(SearchError, match="neither violated nor passing"):
        Verdict(violated)


@pytest.mark.parametrize("figure, violated", [(0.5, False), (-0.5, True), (math.nan, True), (True, True)])
def test_figure_against_its_verdict_or_not_a_number_fails(figure, violated):
    with pytest.raises(SearchError):
        Verdict(violated, figure)


def test_probe_out_of_turn_result_before_the_end_and_no_verdict_fail():
    found = Search(100 * PS, 0.0, "out of turn")
    with pytest.raises(SearchError, match="not one asked for"):
        found.record(50 * PS, Verdict(True))
    with pytest.raises(SearchError, match="not a verdict"):
        found.record(100 * PS, True)
    with pytest.raises(SearchError, match="not finished"):
        found.result


def test_ends_with_the_wrong_verdicts_fail():
    found = Search(100 * PS, 0.0, "crossed")
    found.record(100 * PS, Verdict(True))
    with pytest.raises(SearchError, match="is violated and the failing end"):
        found.record(0.0, Verdict(False))


@pytest.mark.parametrize("ends", [(0.0, 0.0), (1e-16, 4e-16)])
def test_bracket_without_width_fails(ends):
    with pytest.raises(SearchError, match="no width"):
        Search(*ends, "no width")


def test_bracket_outside_its_span_fails():
    with pytest.raises(SearchError, match="outside its span"):
        Search(100 * PS, 0.0, "outside", span=(50 * PS, 0.0))


# PUSH-OUT
@pytest.mark.parametrize("delay, violated", [(384.999, False), (385.001, True), (352.0, False), (900.0, True)])
def test_push_out_just_inside_and_past_the_criterion(delay, violated):
    verdict = search.push_out_verdict(delay * PS, REFERENCE, PCT)
    assert verdict.violated is violated
    assert verdict.margin == pytest.approx((delay - 385.0) * PS)
    assert verdict.figure is None or (verdict.figure > 0) == violated


def test_push_out_below_the_floor_is_a_passing_figure():
    verdict = search.push_out_verdict(REFERENCE - 1 * PS, REFERENCE, PCT)
    assert not verdict.violated and verdict.figure == pytest.approx(math.log(0.1 / 35))


@pytest.mark.parametrize("delay", [-1 * PS, 0.0, math.inf, "350p"])
def test_garbled_clock_to_q_fails(delay):
    with pytest.raises(SearchError, match="not a delay"):
        search.push_out_verdict(delay, REFERENCE, PCT)


@pytest.mark.parametrize("reference, pct", [(0.0, PCT), (REFERENCE, 0.0), (math.nan, PCT)])
def test_criterion_without_a_reference_or_push_out_fails(reference, pct):
    with pytest.raises(SearchError):
        search.push_out_verdict(REFERENCE, reference, pct)


# CONFIRMATION
def test_confirmation_probes_are_the_last_bracket():
    at, short = search.confirmation_offsets(70.3125 * PS)
    assert at == pytest.approx(70.3125 * PS) and at - short == pytest.approx(RESOLUTION)


@pytest.mark.parametrize("at_value, short, confirmed", [
    (False, True, True),   # the value passes and the bracket's other end is violated
    (False, False, False),  # the short probe passes: the crossing moved down
    (True, True, False),   # the value itself is violated: the crossing moved up
])
def test_confirmation_verdicts(at_value, short, confirmed):
    assert search.confirmed(Verdict(at_value), Verdict(short)) is confirmed


def test_confirmation_without_verdicts_fails():
    with pytest.raises(SearchError, match="not a verdict"):
        search.confirmed(False, Verdict(True))


def test_offsets_are_whole_femtoseconds_that_seven_digits_give_back():
    value = search.quantized(1234.5674 * PS)
    assert value == float(f"{value:.7g}")
    assert search.quantized(-0.0004 * PS) == 0.0
