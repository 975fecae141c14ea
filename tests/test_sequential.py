import pytest

from effort import sequential
from effort.kit import Kit
from effort.sequential import SequentialError

CORNER = "tt_025C_1v80"
PS = 1e-12


@pytest.fixture(scope="module")
def kit_text():
    return Kit().liberty(CORNER).read_text()


# THE PUSH-OUT CRITERION FROM THE CELL'S OWN GROUPS
def test_degrade_of_the_plain_flop_from_the_kit(kit_text):
    assert sequential.degrade_pct(kit_text, "sky130_fd_sc_hd__dfxtp_1") == 10.0


def flop_text(kit_text, cell="sky130_fd_sc_hd__dfxtp_1"):
    from effort.header import cell_text
    return cell_text(kit_text, cell)


def test_garbled_degrade_fails(kit_text):
    text = flop_text(kit_text).replace("violation_delay_degrade_pct : 10.000000000;",
                                       "violation_delay_degrade_pct : ten;", 1)
    with pytest.raises(SequentialError, match="not a number"):
        sequential.degrade_pct(text, "sky130_fd_sc_hd__dfxtp_1")


def test_disagreeing_groups_fail(kit_text):
    text = flop_text(kit_text).replace("violation_delay_degrade_pct : 10.000000000;",
                                       "violation_delay_degrade_pct : 20.000000000;", 1)
    with pytest.raises(SequentialError, match="disagree"):
        sequential.degrade_pct(text, "sky130_fd_sc_hd__dfxtp_1")


def test_absent_degrade_fails(kit_text):
    text = flop_text(kit_text).replace("violation_delay_degrade_pct : 10.000000000;", "")
    with pytest.raises(SequentialError, match="given 0 times"):
        sequential.degrade_pct(text, "sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(SequentialError, match="no constraint group"):
        sequential.degrade_pct(kit_text, "sky130_fd_sc_hd__inv_1")


def test_degrade_of_a_cell_not_in_the_library_fails(kit_text):
    with pytest.raises(SequentialError, match="no cell"):
        sequential.degrade_pct(kit_text, "sky130_fd_sc_hd__nokit_1")


@pytest.mark.parametrize("value", ["0", "-5"])
def test_degrade_that_is_no_push_out_fails(kit_text, value):
    text = flop_text(kit_text).replace("violation_delay_degrade_pct : 10.000000000;",
                                       f"violation_delay_degrade_pct : {value};")
    with pytest.raises(SequentialError, match="not a push-out"):
        sequential.degrade_pct(text, "sky130_fd_sc_hd__dfxtp_1")


# VERDICT OF A CAPTURE PROBE
REFERENCE = 200 * PS


@pytest.mark.parametrize("delay, violated", [(219.9 * PS, False), (220.1 * PS, True)])
def test_push_out_just_inside_and_past_the_criterion(delay, violated):
    figures = {"switched": True, "rising": True, "delay": delay, "slew": 50 * PS, "settled": True}
    assert sequential.capture_violated(figures, REFERENCE, 10.0) is violated


def test_probe_with_no_q_edge_is_violated():
    assert sequential.capture_violated({"switched": False, "settled": True}, REFERENCE, 10.0) is True


@pytest.mark.parametrize("figures", [{}, None, {"switched": True}, {"switched": True, "delay": -1e-12},
                                     {"switched": True, "delay": float("nan")}])
def test_garbled_probe_fails(figures):
    with pytest.raises(SequentialError):
        sequential.capture_violated(figures, REFERENCE, 10.0)


@pytest.mark.parametrize("reference", [0.0, -1e-12, None, float("inf")])
def test_garbled_reference_fails(reference):
    with pytest.raises(SequentialError, match="criterion"):
        sequential.capture_violated({"switched": False}, reference, 10.0)


# BISECTION
def window(edge):
    """A probe violated on the far side of edge from the passing end 0."""
    return lambda offset: offset > edge if edge > 0 else offset < edge


@pytest.mark.parametrize("passing, failing, edge", [(0.0, 100 * PS, 37.3 * PS), (0.0, -100 * PS, -37.3 * PS)])
def test_bisection_in_both_bracket_orders(passing, failing, edge):
    found, trail = sequential.bisect(window(edge), passing, failing)
    assert abs(found - edge) <= 1 * PS and not window(edge)(found)
    assert len(trail) <= sequential.PROBES and trail[:2] == [(passing, False), (failing, True)]


@pytest.mark.parametrize("width, count", [(1.0 * PS, 2), (1.01 * PS, 3)])
def test_bracket_at_and_just_past_the_resolution(width, count):
    found, trail = sequential.bisect(window(0.5 * PS), 0.0, width)
    assert len(trail) == count and found <= 0.5 * PS


def test_probe_count_reached_fails():
    # 12 probes halve a bracket ten times: 2 ns becomes 1.95 ps, still wider than 1 ps
    with pytest.raises(SequentialError, match="after 12 probes"):
        sequential.bisect(window(1000.3 * PS), 0.0, 2000 * PS)
    found, trail = sequential.bisect(window(500.3 * PS), 0.0, 1000 * PS)
    assert len(trail) == 12


def test_bracket_ends_with_the_wrong_verdicts_fail():
    with pytest.raises(SequentialError, match="passing end"):
        sequential.bisect(lambda offset: True, 0.0, 100 * PS)
    with pytest.raises(SequentialError, match="failing end"):
        sequential.bisect(lambda offset: False, 0.0, 100 * PS)


@pytest.mark.parametrize("verdict", [None, 1, "violated"])
def test_garbled_verdict_fails(verdict):
    with pytest.raises(SequentialError, match="not a verdict"):
        sequential.bisect(lambda offset: verdict, 0.0, 100 * PS)
