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


# PULSES
@pytest.mark.parametrize("width, ramp", [(300 * PS, 100 * PS), (60 * PS, 100 * PS), (100 * PS, 100 * PS),
                                         (100.1 * PS, 100 * PS), (100.09 * PS, 100 * PS), (608.58 * PS, 1108.833 * PS)])
def test_pulse_crosses_half_the_supply_width_apart(width, ramp):
    vdd = 1.8
    peak, edge, hold = sequential.pulse_shape(width, ramp, vdd)
    # the PWL of the bench: up over edge from 0 to peak, held until hold, down over edge
    rise = edge * (vdd / 2) / peak
    fall = hold + edge * (peak - vdd / 2) / peak
    assert fall - rise == pytest.approx(width, rel=1e-9)
    # each edge keeps the slope of the full ramp, and the two corners at the top lie a tenth of a picosecond apart
    assert peak / edge == pytest.approx(vdd / ramp, rel=1e-9)
    assert hold - edge >= sequential.PULSE_TOP * (1 - 1e-9)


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


# KEEP PROBES
@pytest.mark.parametrize("excursion, violated", [(0.1799, False), (0.1801, True), (0.0, False), (1.8, True)])
def test_keep_probe_is_violated_just_past_a_tenth_of_the_supply(excursion, violated):
    figures = {"switched": False, "keep": True, "held": 1.8, "excursion": excursion, "at": 1e-9, "settled": True}
    assert sequential.keep_violated(figures, 1.8) is violated


@pytest.mark.parametrize("figures", [{"switched": True, "rising": True, "delay": 1e-10, "settled": True},
                                     {"keep": True}, {"keep": True, "excursion": -0.1},
                                     {"keep": True, "excursion": float("nan")}, {"keep": True, "excursion": "0.1"},
                                     None])
def test_keep_probe_without_an_excursion_fails(figures):
    with pytest.raises(SequentialError):
        sequential.keep_violated(figures, 1.8)


@pytest.mark.parametrize("vdd, fraction", [(0.0, 0.1), (1.8, 0.0), (1.8, 0.5)])
def test_keep_probe_needs_a_limit(vdd, fraction):
    with pytest.raises(SequentialError, match="set no limit"):
        sequential.keep_violated({"keep": True, "excursion": 0.01}, vdd, fraction)


def test_capture_verdict_refuses_keep_figures():
    # a keep probe's figures carry no edge of Q, so the capture rule cannot read them
    with pytest.raises(SequentialError):
        sequential.capture_violated({"keep": True, "excursion": 0.5}, REFERENCE, 10.0)


def enable_flop():
    from effort.logic import load_cells
    return load_cells()["sky130_fd_sc_hd__edfxtp_1"]


def test_capture_probe_takes_the_reference_of_the_state_it_loads():
    from effort.logic import clock_states, constraint_states
    flop = enable_flop()
    states = clock_states(flop)
    for probe in constraint_states(flop):
        if probe.keep:
            continue
        state = sequential.capturing_state(states, probe)
        assert state.previous == probe.previous
        # DE rising before the clock loads D; a hold of D loads the level that D leaves
        assert dict(state.side)["DE"] == 1 and dict(state.side)["D"] == 1 - probe.previous


def test_keep_probe_has_no_capturing_state():
    from effort.logic import clock_states, constraint_states
    flop = enable_flop()
    keep = next(probe for probe in constraint_states(flop) if probe.keep)
    with pytest.raises(SequentialError, match="0 clock states"):
        sequential.capturing_state(clock_states(flop), keep)


def test_output_before_the_edge():
    from effort.logic import clock_states, constraint_states
    flop = enable_flop()
    assert [sequential.output_before(flop, state) for state in clock_states(flop)] == [1, 0]
    assert {(probe.previous, sequential.output_before(flop, probe)) for probe in constraint_states(flop)} == {
        (0, 0), (1, 1)}


def test_steady_clock_states_leave_the_state_where_it_is():
    from effort.logic import load_cells
    plain = sequential.steady_states(load_cells()["sky130_fd_sc_hd__dfxtp_1"])
    assert [(state.side, state.previous) for state in plain] == [((("D", 0),), 0), ((("D", 1),), 1)]
    steady = sequential.steady_states(enable_flop())
    # DE low keeps either level; DE high keeps only the level of D
    assert [(state.side, state.previous) for state in steady] == [
        ((("D", 0), ("DE", 0)), 0), ((("D", 0), ("DE", 0)), 1), ((("D", 0), ("DE", 1)), 0),
        ((("D", 1), ("DE", 0)), 0), ((("D", 1), ("DE", 0)), 1), ((("D", 1), ("DE", 1)), 1)]


# A LATCH WHOSE COMPLEMENT IS DRIVEN BY CLOCKED INVERTERS, AS IN edfxtp_1
CLOCKED = """* a made-up slave latch: qb is driven from the master's m and from s through clocked stacks, s from qb, and m
* from mb by a plain inverter
.subckt case_clocked CLK CLKB MB VGND VNB VPB VPWR Q
X0 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR qb Q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND qb s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 VPWR qb s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 qb CLK n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 n1 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 qb CLKB n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 n2 s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 m MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 VPWR MB m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
"""


def test_storage_nodes_behind_clocked_inverters():
    assert sequential.storage_nodes(CLOCKED, "case_clocked", "Q") == ("s", "qb", "m", "MB")


def test_clocked_latch_without_its_feedback_inverter_fails():
    text = CLOCKED.replace("X2 VGND qb s", "X2 VGND m s").replace("X3 VPWR qb s", "X3 VPWR m s")
    with pytest.raises(SequentialError, match="drives no node besides Q"):
        sequential.storage_nodes(text, "case_clocked", "Q")


def test_clocked_latch_with_two_master_outputs_fails():
    text = CLOCKED.replace("X5 n1 m VGND", "X5 n1 MB VGND").replace(".ends", "X10 n1 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends")
    with pytest.raises(SequentialError, match="not one master output"):
        sequential.storage_nodes(text, "case_clocked", "Q")


def test_enable_flop_netlist_of_the_kit():
    text = Kit().plain_netlist("sky130_fd_sc_hd__edfxtp_1")
    assert sequential.storage_nodes(text, "sky130_fd_sc_hd__edfxtp_1", "Q") == (
        "a_791_264#", "a_1591_413#", "a_1150_159#", "a_986_413#")


def test_master_level_holds_the_state_with_the_clock_high_and_follows_next_state_with_it_low():
    from effort.logic import master_level
    flop = enable_flop()
    # clock high: the state, whatever D and DE say
    assert master_level(flop, {"CLK": 1, "D": 1, "DE": 1}, 0) == 0
    assert master_level(flop, {"CLK": 1, "D": 0, "DE": 1}, 1) == 1
    # clock low: D with DE high, the state with DE low
    assert master_level(flop, {"CLK": 0, "D": 1, "DE": 1}, 0) == 1
    assert master_level(flop, {"CLK": 0, "D": 1, "DE": 0}, 0) == 0
    assert master_level(flop, {"CLK": 0, "D": 0, "DE": 0}, 1) == 1


def test_pulse_probe_moves_the_data_pin_that_decides_the_capture():
    from effort.logic import clock_states, load_cells
    flop = enable_flop()
    # D, not DE: at its other level D would have the clock keep the state, and comes first
    assert [sequential.moved_pin(flop, state) for state in clock_states(flop)] == ["D", "D"]
    plain = load_cells()["sky130_fd_sc_hd__dfxtp_1"]
    assert [sequential.moved_pin(plain, state) for state in clock_states(plain)] == ["D", "D"]


def test_pulse_probe_without_a_deciding_pin_fails():
    from effort.logic import FlopState
    # with only DE on the side, DE decides; with no side pin nothing does
    state = FlopState("sky130_fd_sc_hd__edfxtp_1", "CLK", "Q", (("DE", 1),), 0, "clock")
    flop = enable_flop()
    assert sequential.moved_pin(flop, state) == "DE"
    with pytest.raises(SequentialError, match="no data input keeps the state"):
        sequential.moved_pin(flop, FlopState("sky130_fd_sc_hd__edfxtp_1", "CLK", "Q", (), 0, "clock"))


# THE SCAN FLOP: Q IS A BUFFER OF THE SLAVE, WHOSE LATCHES CLOSE THROUGH THE SET AND RESET GATES
SCAN = "sky130_fd_sc_hd__sdfbbp_1"


def scan_flop_netlist():
    return Kit().plain_netlist(SCAN)


def without(text, *names):
    """The netlist with the named devices taken out."""
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in ([name] for name in names))


def test_scan_flop_storage_nodes_are_both_loops():
    # slave: a_1887_21 (Q's level, which drives Q through the buffer a_2596_47) and a_1714_47; master: a_1107_21
    # (which the clocked inverters carry onto a_1714_47) and a_931_47
    assert sequential.storage_nodes(scan_flop_netlist(), SCAN, "Q") == (
        "a_1887_21#", "a_1714_47#", "a_1107_21#", "a_931_47#")


def test_scan_flop_without_the_slave_loop_fails():
    # X3 and X11 are the slave's clocked feedback from a_1887_21 onto a_1714_47
    text = without(scan_flop_netlist(), "X3", "X11")
    with pytest.raises(SequentialError, match="a_1887_21# closes a loop with no node"):
        sequential.storage_nodes(text, SCAN, "Q")


def test_scan_flop_without_the_master_loop_fails():
    # X13 and X47 are the master's clocked feedback from a_1107_21 onto a_931_47
    text = without(scan_flop_netlist(), "X13", "X47")
    with pytest.raises(SequentialError, match="a_1107_21# closes a loop with no node"):
        sequential.storage_nodes(text, SCAN, "Q")


def test_scan_flop_ports_read_over_a_continuation_line():
    assert sequential.subckt_ports(scan_flop_netlist(), SCAN)[-2:] == ("Q", "Q_N")
    with pytest.raises(SequentialError, match="no subcircuit"):
        sequential.subckt_ports(scan_flop_netlist(), "case_missing")


# WHERE A PROBE'S DATA STARTS
def probe_of(cell, key):
    from effort.logic import constraint_states, load_cells
    spec = load_cells()[cell]
    found = [probe for probe in constraint_states(spec) if probe.key == key]
    assert len(found) == 1, key
    return spec, found[0]


@pytest.mark.parametrize("key, moved, first", [
    ("D>Q:setup rise,IQ=0", None, {"D": 0}),
    ("D>Q:setup fall,IQ=1", None, {"D": 1}),
    ("D>Q:hold rise,IQ=1", "D", {"D": 1}),
    ("D>Q:hold fall,IQ=0", "D", {"D": 0}),
])
def test_plain_flop_probe_starts_where_the_clock_keeps_q(key, moved, first):
    spec, probe = probe_of("sky130_fd_sc_hd__dfxtp_1", key)
    assert sequential.probe_history(spec, probe) == (moved, first)


@pytest.mark.parametrize("key, moved, first", [
    # DE low keeps Q whatever D is, so D may stand against Q from the operating point
    ("DE>Q:setup rise,D=1,IQ=0", None, {"D": 1, "DE": 0}),
    ("DE>Q:hold rise,D=1,IQ=0", None, {"D": 1, "DE": 0}),
    # DE high at the start: D comes from Q's level
    ("DE>Q:setup fall,D=1,IQ=0", "D", {"D": 0, "DE": 1}),
    ("DE>Q:hold fall,D=0,IQ=1", "D", {"D": 1, "DE": 1}),
])
def test_enable_flop_probe_starts_where_the_clock_keeps_q(key, moved, first):
    spec, probe = probe_of("sky130_fd_sc_hd__edfxtp_1", key)
    assert sequential.probe_history(spec, probe) == (moved, first)


def test_scan_probe_moves_the_selected_data_input():
    # SCE high selects SCD, so D at either level keeps nothing and SCD moves
    spec, probe = probe_of("sky130_fd_sc_hd__sdfbbp_1", "SCE>Q:hold fall,D=0,RESET_B=1,SCD=1,SET_B=1,IQ=0")
    moved, first = sequential.probe_history(spec, probe)
    assert moved == "SCD" and first["SCD"] == 0 and first["D"] == 0 and first["SCE"] == 1


def test_relaxed_run_of_a_clock_state_moves_its_data():
    from effort.logic import clock_states
    spec = enable_flop()
    assert [sequential.probe_history(spec, state)[0] for state in clock_states(spec) if state.pin == "Q"] == ["D", "D"]


class FakeSession:
    inputs = ("CLK", "D")
    outputs = ("Q",)
    state_nodes = ("a", "b")


class FakeHistorySession(FakeSession):
    inputs = ("CLK", "D", "CLK_PULSE")


class FakeRunner:
    def __init__(self):
        from types import SimpleNamespace
        from effort.logic import load_cells
        self.specs = load_cells()
        self.corner = SimpleNamespace(vdd=1.8)

    def session(self, cell, template):
        assert template == "flop"
        return FakeSession()

    def flop_history_session(self, cell):
        return FakeHistorySession()


def source_of(point, pin):
    """A pin's source parameters in a rendered point, by their short names."""
    from effort import bench
    return {name: point.values[param] for name, param in zip(("v0", "v1", "v2", "t1", "t2", "tr"),
                                                               bench.pin_params(pin))}


def rendered(key, offset, clock=30 * PS, data=60 * PS):
    spec, probe = probe_of("sky130_fd_sc_hd__dfxtp_1", key)
    point = sequential.probe_point(FakeRunner(), probe, clock, data, offset, 5e-15, 0.5e-9, 1 * PS, key)
    return source_of(point, "CLK"), source_of(point, "D"), point


def test_history_ends_after_a_pulse_and_the_gap():
    # a 30 ps clock transition is a 50 ps ramp: 0.1 ns settle, 50 ps up, 1 ns at the top, 50 ps down, 0.5 ns gap
    assert sequential.history_end(30 * PS / 0.6) == pytest.approx(1.7e-9)


def test_probe_starts_with_a_clock_pulse_that_loads_q_again():
    from effort import bench
    clock, data, point = rendered("D>Q:hold fall,IQ=0", -50 * PS)
    clock_ramp = 30 * PS / 0.6
    pulse = source_of(point, "CLK_PULSE")
    assert (pulse["v0"], pulse["v1"], pulse["v2"]) == (0.0, 1.8, 0.0) and pulse["tr"] == pytest.approx(clock_ramp)
    assert pulse["t1"] == bench.SETTLE_START
    assert pulse["t2"] - pulse["t1"] == pytest.approx(clock_ramp + sequential.HISTORY_HIGH)
    # the pulse has ended HISTORY_GAP before D moves, and the measured edge's source stays low until then
    assert pulse["t2"] + clock_ramp + bench.HISTORY_GAP == pytest.approx(data["t1"])
    assert clock["v0"] == 0.0 and clock["t1"] > data["t1"]
    # Q starts at its level before the edge (0), which the pulse loads again with D at 0
    assert point.values[bench.STATE_INITIAL] == 0.0 and data["v0"] == 0.0


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1",
                                  "sky130_fd_sc_hd__sdfbbp_1"])
def test_every_probe_pulse_keeps_q_where_it_starts(cell):
    from effort.logic import clock_states, constraint_states, load_cells
    spec = load_cells()[cell]
    probes = constraint_states(spec) + [state for state in clock_states(spec) if spec.is_sequential(state.pin)]
    assert probes
    for probe in probes:
        _, first = sequential.probe_history(spec, probe)
        assert sequential.keeps_state(spec, first, probe.previous), probe.key


def test_hold_probe_moves_d_from_q_level_a_lead_before_the_clock():
    from effort import bench
    clock, data, point = rendered("D>Q:hold fall,IQ=0", -50 * PS)
    clock_ramp, data_ramp = 30 * PS / 0.6, 60 * PS / 0.6
    # D rises from Q's level at the end of the history, and the clock edge starts DATA_LEAD after D is up
    assert (data["v0"], data["v1"], data["v2"]) == (0.0, 1.8, 0.0)
    assert data["t1"] == pytest.approx(sequential.history_end(clock_ramp)) and data["tr"] == pytest.approx(data_ramp)
    first_edge = sequential.history_end(clock_ramp) + data_ramp + sequential.DATA_LEAD
    assert clock["t1"] == pytest.approx(first_edge + data_ramp / 2 + 50 * PS - clock_ramp / 2)
    # D falls 50 ps before the clock's 50% point, 50% to 50%
    assert data["t2"] + data_ramp / 2 == pytest.approx(clock["t1"] + clock_ramp / 2 - 50 * PS)
    assert point.values[bench.STATE_INITIAL] == 0.0 and point.measure["edges"][0]["start"] == clock["t1"]


def pwl_times(source):
    """Corner times of a bench source (effort.bench.source_line)."""
    return [0.0, source["t1"], source["t1"] + source["tr"], source["t2"], source["t2"] + source["tr"]]


@pytest.mark.parametrize("clock, data, offset", [(30 * PS, 60 * PS, 80 * PS), (763 * PS, 390 * PS, 400 * PS),
                                                 (10 * PS, 1500 * PS, 300 * PS)])
def test_setup_probe_from_q_level_starts_at_the_end_of_the_history(clock, data, offset):
    clock_source, data_source, point = rendered("D>Q:setup rise,IQ=0", offset, clock, data)
    clock_ramp, data_ramp = clock / 0.6, data / 0.6
    assert (data_source["v0"], data_source["v1"]) == (0.0, 1.8)
    assert clock_source["t1"] + clock_ramp / 2 - (data_source["t1"] + data_ramp / 2) == pytest.approx(offset)
    # the earlier edge starts where the history ends, and every source's corners come in order
    assert min(clock_source["t1"], data_source["t1"]) == pytest.approx(sequential.history_end(clock_ramp))
    for source in (clock_source, data_source, source_of(point, "CLK_PULSE")):
        times = pwl_times(source)
        assert times == sorted(times)


@pytest.mark.parametrize("key, offset", [("D>Q:hold fall,IQ=0", -300 * PS), ("D>Q:hold rise,IQ=1", 200 * PS)])
def test_hold_probe_corners_come_in_order(key, offset):
    for clock, data in ((763 * PS, 390 * PS), (10 * PS, 1500 * PS), (1500 * PS, 10 * PS)):
        clock_source, data_source, point = rendered(key, offset, clock, data)
        pulse = source_of(point, "CLK_PULSE")
        assert pulse["t2"] + pulse["tr"] < min(clock_source["t1"], data_source["t1"])
        for source in (clock_source, data_source, pulse):
            times = pwl_times(source)
            assert times == sorted(times)


def test_relaxed_run_moves_d_a_lead_before_the_clock():
    from effort import bench
    from effort.logic import clock_states
    spec = FakeRunner().specs["sky130_fd_sc_hd__dfxtp_1"]
    state = [item for item in clock_states(spec) if item.pin == "Q" and item.key.endswith("D=1")][0]
    point = sequential.probe_point(FakeRunner(), state, 30 * PS, 30 * PS, 0.0, 5e-15, 3e-9, None, "reference")
    values, clock_start = source_of(point, "D"), source_of(point, "CLK")["t1"]
    assert (values["v0"], values["v1"], values["v2"]) == (0.0, 1.8, 1.8)
    assert values["t1"] == pytest.approx(sequential.history_end(50 * PS))
    assert clock_start == pytest.approx(sequential.history_end(50 * PS) + 50 * PS + sequential.DATA_LEAD)
