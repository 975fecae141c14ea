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
    assert len(trail) <= sequential.STEPS + 2 and trail[:2] == [(passing, False), (failing, True)]


@pytest.mark.parametrize("width, count", [(1.0 * PS, 2), (1.01 * PS, 3)])
def test_bracket_at_and_just_past_the_resolution(width, count):
    found, trail = sequential.bisect(window(0.5 * PS), 0.0, width)
    assert len(trail) == count and found <= 0.5 * PS


def test_probe_count_reached_fails():
    # twelve halvings take 4.096 ns to 1 ps, and 4.2 ns to 1.03 ps, still wider than the resolution
    with pytest.raises(SequentialError, match="after 12 halvings"):
        sequential.bisect(window(2000.3 * PS), 0.0, 4200 * PS)
    found, trail = sequential.bisect(window(2000.3 * PS), 0.0, 4096 * PS)
    assert len(trail) == 14 and abs(found - 2000.3 * PS) <= 1 * PS


def test_bracket_ends_with_the_wrong_verdicts_fail():
    with pytest.raises(SequentialError, match="passing end"):
        sequential.bisect(lambda offset: True, 0.0, 100 * PS)
    with pytest.raises(SequentialError, match="failing end"):
        sequential.bisect(lambda offset: False, 0.0, 100 * PS)


@pytest.mark.parametrize("verdict", [None, 1, "violated"])
def test_garbled_verdict_fails(verdict):
    with pytest.raises(SequentialError, match="not a verdict"):
        sequential.bisect(lambda offset: verdict, 0.0, 100 * PS)


def test_probe_out_of_turn_and_unfinished_result_fail():
    search = sequential.Bisection(0.0, 100 * PS)
    with pytest.raises(SequentialError, match="not the one asked for"):
        search.record(50 * PS, False)
    search.record(0.0, False)
    with pytest.raises(SequentialError, match="not finished"):
        search.result


@pytest.mark.parametrize("ends", [(0.0, 0.0), (0.0, 1e-12, 0.0)])
def test_bracket_without_width_or_resolution_fails(ends):
    with pytest.raises(SequentialError, match="needs two ends"):
        sequential.Bisection(*ends)


# PULSES
@pytest.mark.parametrize("width, ramp", [(300 * PS, 100 * PS), (60 * PS, 100 * PS), (100 * PS, 100 * PS)])
def test_pulse_crosses_half_the_supply_width_apart(width, ramp):
    vdd = 1.8
    peak, edge, hold = sequential.pulse_shape(width, ramp, vdd)
    # the PWL of the bench: up over edge from 0 to peak, held until hold, down over edge
    rise = edge * (vdd / 2) / peak
    fall = hold + edge * (peak - vdd / 2) / peak
    assert fall - rise == pytest.approx(width, rel=1e-9)
    # each edge keeps the slope of the full ramp
    assert peak / edge == pytest.approx(vdd / ramp, rel=1e-9)


@pytest.mark.parametrize("width", [0.0, -1e-12, float("nan")])
def test_pulse_without_width_fails(width):
    with pytest.raises(SequentialError, match="no width"):
        sequential.pulse_shape(width, 100 * PS, 1.8)


@pytest.mark.parametrize("figures, final, violated", [
    ({"switched": True, "rising": True, "settled": True, "delay": 1e-10}, 1, False),
    ({"switched": True, "rising": True, "settled": False}, 1, True),
    ({"switched": True, "rising": False, "settled": True, "delay": 1e-10}, 1, True),
    ({"switched": False, "settled": True}, 0, True)])
def test_pulse_probe_takes_the_data_or_is_violated(figures, final, violated):
    assert sequential.takes_data_violated(figures, final) is violated


@pytest.mark.parametrize("figures, final", [({}, 1), (None, 0), ({"switched": True}, 2)])
def test_garbled_pulse_probe_fails(figures, final):
    with pytest.raises(SequentialError, match="no verdict"):
        sequential.takes_data_violated(figures, final)


def test_capture_probe_still_moving_at_its_end_is_violated():
    assert sequential.capture_violated({"switched": True, "rising": True, "settled": False}, REFERENCE, 10.0) is True
    with pytest.raises(SequentialError, match="not a delay"):
        sequential.capture_violated({"switched": True, "rising": True, "settled": True}, REFERENCE, 10.0)


# STORAGE NODES
LATCH = """* a made-up latch: Q is driven from qb, and qb from s, which the loop holds
.subckt case_latch CLK D VGND VNB VPB VPWR Q
X0 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR qb Q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 qb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 qb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 s qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 s CLK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def test_storage_nodes_behind_the_output():
    assert sequential.storage_nodes(LATCH, "case_latch", "Q") == ("s", "qb")


def test_flop_netlist_of_the_kit():
    text = Kit().plain_netlist("sky130_fd_sc_hd__dfxtp_1")
    assert sequential.storage_nodes(text, "sky130_fd_sc_hd__dfxtp_1", "Q") == ("a_891_413#", "a_1059_315#")


def test_output_driven_from_two_gates_fails():
    text = LATCH.replace("X1 VPWR qb Q", "X1 VPWR s Q")
    with pytest.raises(SequentialError, match="not from one inverter input"):
        sequential.storage_nodes(text, "case_latch", "Q")


def test_netlist_without_the_cell_fails():
    with pytest.raises(SequentialError, match="no transistor"):
        sequential.storage_nodes(LATCH, "sky130_fd_sc_hd__nokit_1", "Q")
