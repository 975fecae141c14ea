"""The two probe kinds of the flip-flop constraints on recorded waveforms of edfxtp_1 (tests/cases/keep_q, written by
its record.py from runs of the project's own probe deck): a keep probe by Q's largest excursion, a capture probe by
clock-to-Q against the relaxed one, each through the measure and verdict code of the build."""
import re
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from effort import search, sequential
from effort.measure import MeasureError, Thresholds, edge_figures

CASES = Path(__file__).parent / "cases" / "keep_q"
HEADER_LINE = re.compile(r"Q from (?P<before>[01]) to (?P<after>[01])\).* clock edge from (?P<start>\S+) s over "
                         r"(?P<ramp>\S+) s, run to (?P<end>\S+) s")
VDD = 1.8
PCT = 10.0  # edfxtp_1's violation_delay_degrade_pct in the kit's tt Liberty
HEADER = SimpleNamespace(input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0, output_threshold_pct_rise=50.0,
                         output_threshold_pct_fall=50.0, slew_lower_threshold_pct_rise=20.0,
                         slew_upper_threshold_pct_rise=80.0, slew_lower_threshold_pct_fall=20.0,
                         slew_upper_threshold_pct_fall=80.0, slew_derate_from_library=1.0)


def recorded(name):
    """Vectors, the clock edge (start, ramp, end of run) and Q's level before and after of one recorded probe."""
    path = CASES / f"{name}.txt"
    lines = path.read_text().splitlines()
    match = HEADER_LINE.search(lines[0])
    assert match, f"{path}: first line {lines[0]!r} names no levels or clock edge"
    before, after = int(match["before"]), int(match["after"])
    start, ramp, end = float(match["start"]), float(match["ramp"]), float(match["end"])
    header = lines[1].split()
    table = numpy.array([[float(item) for item in line.split()] for line in lines[2:]])
    vectors = {name: table[:, index] for index, name in enumerate(header)}
    zeros = numpy.zeros_like(vectors["time"])
    vectors.update({"i(vvpwr)": zeros, "i(vclk)": zeros})
    return vectors, start, ramp, end, before, after


def figures(vectors, start, ramp, end, keep=None, expect=None):
    return edge_figures(vectors, Thresholds(HEADER, VDD), "CLK", ["Q"], start, ramp, end, True,
                        keep=keep, expect=expect)["Q"]


def keep_verdict(name, scale=None):
    vectors, start, ramp, end, before, after = recorded(name)
    assert before == after, f"{name} is not a keep probe"
    if scale is not None:
        # the run's excursion scaled about Q's held level, so that its peak lies where the case puts it
        vectors["q"] = before * VDD + (vectors["q"] - before * VDD) * scale
    result = figures(vectors, start, ramp, end, keep={"Q": before})
    return result, sequential.keep_violated(result, VDD)


def capture_figures(name):
    vectors, start, ramp, end, before, after = recorded(name)
    assert before != after, f"{name} is not a capture probe"
    return figures(vectors, start, ramp, end, expect={"Q": after}), after


def reference_delay():
    result, after = capture_figures("reference")
    assert result["switched"] and result["rising"] is bool(after)
    return result["delay"]


def test_keep_probe_well_before_the_clock_passes():
    result, violated = keep_verdict("keep_passes")
    assert not violated and result["excursion"] < 0.02 * VDD


def test_keep_probe_past_the_boundary_is_violated():
    result, violated = keep_verdict("keep_violated")
    # Q took D: it reached the far rail
    assert violated and result["excursion"] > 0.9 * VDD


def test_keep_probe_just_short_of_the_written_setup_is_violated():
    # one picosecond short of the written entry, past the bisection's last violated probe
    result, violated = keep_verdict("keep_near_limit")
    assert violated


@pytest.mark.parametrize("peak, violated", [(0.1001, True), (0.0999, False)])
def test_keep_probe_just_past_and_short_of_a_tenth_of_the_supply(peak, violated):
    vectors, start, ramp, end, before, after = recorded("keep_violated")
    largest = float(numpy.abs(vectors["q"] - before * VDD).max())
    result, found = keep_verdict("keep_violated", scale=peak * VDD / largest)
    assert result["excursion"] == pytest.approx(peak * VDD) and found is violated


def test_keep_probe_with_q_cut_short_fails():
    vectors, start, ramp, end, before, after = recorded("keep_passes")
    cut = vectors["time"] < end / 2
    short = {name: values[cut] for name, values in vectors.items()}
    with pytest.raises(MeasureError, match="no run up to"):
        figures(short, start, ramp, end, keep={"Q": before})


def test_capture_probe_well_before_the_clock_passes():
    result, after = capture_figures("capture_passes")
    assert result["switched"] and result["rising"] is bool(after)
    assert not sequential.capture_violated(result, reference_delay(), PCT)
    assert result["delay"] == pytest.approx(reference_delay(), rel=0.05)


def test_capture_probe_just_short_of_the_setup_is_pushed_out():
    result, after = capture_figures("capture_pushed_out")
    assert result["switched"] and result["delay"] > reference_delay() * (1 + PCT / 100)
    assert sequential.capture_violated(result, reference_delay(), PCT)


def test_capture_probe_after_the_clock_has_no_edge():
    result, after = capture_figures("capture_no_edge")
    assert result["switched"] is False and sequential.capture_violated(result, reference_delay(), PCT)


def test_capture_rule_on_a_keep_run_stops_the_search():
    # a keep run has no edge of Q, so the capture rule calls even the passing end violated, and a search that mixed
    # the two rules up fails at the end of its span
    result, _ = keep_verdict("keep_passes")
    assert sequential.capture_violated(result, reference_delay(), PCT) is True
    with pytest.raises(search.SearchError, match="violated at 2000.000 ps, the end of the span"):
        search.run(lambda offset: sequential.capture_verdict(result, reference_delay(), PCT), search.from_span("mixed"))


def test_keep_rule_refuses_a_capture_run():
    result, _ = capture_figures("capture_passes")
    with pytest.raises(sequential.SequentialError):
        sequential.keep_violated(result, VDD)
