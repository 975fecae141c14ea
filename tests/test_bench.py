import numpy
import pytest

from effort import bench
from effort.bench import HISTORY_GAP, SETTLE_START, Corner, Session

VDD = 1.8
RAMP = 50e-12
WINDOW = 500e-12


def spec():
    return Session("arc", "sky130_fd_sc_hd__mux2i_2", "extracted", Corner("tt_025C_1v80", "tt", VDD, 25.0),
                   "nokit/extracted/mux2i_2.spice", "nokit/models.spice",
                   ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A0", "A1", "S"), ("Y",))


def wave(values, pin, times):
    """The PWL of bench.source_line, evaluated at the given times."""
    v0, v1, v2, t1, t2, tr = (values[name] for name in bench.pin_params(pin))
    corners = [0.0, t1, t1 + tr, t2, t2 + tr]
    assert all(b > a for a, b in zip(corners, corners[1:]))
    return numpy.interp(times, corners, [v0, v0, v1, v1, v2])


def stop_of(analysis):
    return float(analysis.split()[2])


@pytest.mark.parametrize("rising", [True, False])
def test_one_edge_from_the_dc_level(rising):
    values, analysis, edges = bench.drive_values(spec(), "A0", RAMP, WINDOW, {"A1": 1, "S": 0}, VDD, rising)
    stop = stop_of(analysis)
    (edge,) = edges
    initial, final = (0.0, VDD) if rising else (VDD, 0.0)
    times = numpy.linspace(0, stop, 2001)
    related = wave(values, "A0", times)

    # flat from time zero, where the operating point is solved, to the edge
    assert edge["start"] == SETTLE_START and edge["rising"] is rising
    assert numpy.all(related[times <= edge["start"]] == initial)
    assert numpy.all(related[times >= edge["start"] + RAMP] == final)
    assert edge["end"] == pytest.approx(stop) and stop == pytest.approx(SETTLE_START + RAMP + WINDOW)
    assert numpy.all(wave(values, "A1", times) == VDD)
    assert numpy.all(wave(values, "S", times) == 0.0)

    # no PWL corner near the stop, where ngspice would take a vanishing step
    for pin in ("A0", "A1", "S"):
        t1, t2, tr = (values[name] for name in bench.pin_params(pin)[3:])
        assert all(corner <= edge["start"] + RAMP or corner > 100 * stop for corner in (t1, t1 + tr, t2, t2 + tr))


@pytest.mark.parametrize("rising", [True, False])
def test_history_edge_follows_the_opposite_one(rising):
    values, analysis, edges = bench.drive_values(spec(), "A0", RAMP, WINDOW, {}, VDD, rising, history=True)
    (edge,) = edges
    initial, final = (0.0, VDD) if rising else (VDD, 0.0)
    assert edge["start"] == pytest.approx(SETTLE_START + RAMP + HISTORY_GAP)
    at = [0.0, SETTLE_START, SETTLE_START + RAMP, edge["start"], edge["start"] + RAMP, stop_of(analysis)]
    assert list(wave(values, "A0", at)) == pytest.approx([final, final, initial, initial, final, final])


def test_widened_keeps_the_edge_and_doubles_the_window():
    values, analysis, edges = bench.drive_values(spec(), "A0", RAMP, WINDOW, {}, VDD, False)
    measure = {"related": "A0", "edges": edges, "window": WINDOW, "ramp": RAMP}
    longer, widened = bench.widened(analysis, measure)
    assert widened["window"] == 2 * WINDOW
    assert widened["edges"][0]["start"] == edges[0]["start"]
    assert stop_of(longer) == pytest.approx(SETTLE_START + RAMP + 2 * WINDOW)
    # the source holds its final level past the old stop, so the values need no change
    times = numpy.linspace(stop_of(analysis), stop_of(longer), 50)
    assert numpy.all(wave(values, "A0", times) == 0.0)
    assert measure["window"] == WINDOW
    assert longer.split()[1] == analysis.split()[1] and longer.split()[4] == analysis.split()[4]


def test_widened_keeps_a_fine_step():
    measure = {"edges": [{"start": 1e-10, "ramp": RAMP, "end": 6e-10}], "window": WINDOW, "ramp": RAMP}
    longer, _ = bench.widened("tran 2.5000e-13 6.000000e-10 0 2.5000e-13", measure)
    assert longer == "tran 2.5000e-13 1.150000e-09 0 2.5000e-13"


@pytest.mark.parametrize("analysis", ["op", "tran 1e-12 1e-9 0", "ac dec 10 1 1e9 0 1"])
def test_widened_needs_a_transient(analysis):
    with pytest.raises(ValueError, match="cannot widen"):
        bench.widened(analysis, {"edges": [], "window": WINDOW, "ramp": RAMP})


def step_of(analysis):
    return float(analysis.split()[4])


@pytest.mark.parametrize("ramp, load_edge, step", [
    (16.7e-12, 3e-12, 0.5e-12),          # a tenth of the ramp is below the floor
    (2.5e-9, 4e-12, 250e-12 / 60),       # slow input into a light load: a tenth of the ramp
    (130e-12, 600e-12, 10e-12),          # the load's edge
    (2.5e-9, 4.5e-9, 50e-12),            # slowest input at the largest load: the cap
])
def test_step_follows_the_expected_output_edge(ramp, load_edge, step):
    assert step_of(bench.tran_command(ramp, 5e-9, load_edge)) == pytest.approx(step, rel=1e-4)


def test_step_just_past_the_cap_and_the_floor():
    assert step_of(bench.tran_command(1e-10, 1e-9, 60 * 50.1e-12)) == pytest.approx(50e-12)
    assert step_of(bench.tran_command(1e-10, 1e-9, 60 * 49.9e-12)) == pytest.approx(49.9e-12)
    assert step_of(bench.tran_command(1e-12, 1e-9, 60 * 0.49e-12)) == pytest.approx(0.5e-12)
    assert step_of(bench.tran_command(1e-12, 1e-9, 60 * 0.51e-12)) == pytest.approx(0.51e-12)


@pytest.mark.parametrize("ramp, window, vdd, load_edge", [(0.0, WINDOW, VDD, 0.0), (RAMP, -1e-12, VDD, 0.0),
                                                          (RAMP, WINDOW, 0.0, 0.0), (RAMP, WINDOW, VDD, -1e-12)])
def test_garbled_timing_fails(ramp, window, vdd, load_edge):
    with pytest.raises(ValueError, match="above zero"):
        bench.drive_values(spec(), "A0", ramp, window, {}, vdd, True, output_load_edge=load_edge)


# REFINED STEP
def figures_with(*slews):
    return {"edges": [{"Y": {"switched": True, "slew": slew, "settled": True} for slew in slews}
                      | {"supply_charge": 0.0}]}


def test_finer_step_follows_the_fastest_edge():
    analysis = "tran 1.2500e-11 4.000000e-09 0 1.2500e-11"
    assert bench.finer(analysis, figures_with(50e-12)) == "tran 2.5000e-12 4.000000e-09 0 2.5000e-12"


def test_finer_step_just_at_and_past_the_rule():
    analysis = "tran 1.0000e-11 1.000000e-09 0 1.0000e-11"
    assert bench.finer(analysis, figures_with(20 * 10e-12)) is None
    assert bench.finer(analysis, figures_with(20 * 9.9e-12)) == "tran 9.9000e-12 1.000000e-09 0 9.9000e-12"


def test_finer_step_stops_at_the_floor():
    analysis = "tran 5.0000e-13 1.000000e-09 0 5.0000e-13"
    assert bench.finer(analysis, figures_with(2e-12)) is None
    assert bench.finer("tran 1e-12 1e-9 0 1e-12", figures_with(2e-12)) == "tran 5.0000e-13 1e-9 0 5.0000e-13"


def test_finer_step_without_a_slew():
    off_rail = {"edges": [{"Y": {"switched": True, "settled": True, "off_rail": 1.2}}]}
    assert bench.finer("tran 1e-11 1e-9 0 1e-11", off_rail) is None


@pytest.mark.parametrize("slew", [0.0, -1e-12])
def test_finer_step_refuses_a_garbled_slew(slew):
    with pytest.raises(ValueError, match="cannot set a step"):
        bench.finer("tran 1e-11 1e-9 0 1e-11", figures_with(slew))


def scripted(*results):
    """A simulate function that returns the given figures in turn and records the analyses it was given."""
    calls = []

    def simulate(analysis, measure_spec):
        calls.append(analysis)
        return results[len(calls) - 1]
    return simulate, calls


def settled(slew, flag=True):
    return {"edges": [{"Y": {"switched": True, "slew": slew, "settled": flag}}]}


MEASURE = {"edges": [{"start": 1e-10, "ramp": 5e-11, "end": 1.15e-9}], "window": 1e-9, "ramp": 5e-11}


def test_transient_widened_then_refined_once():
    from effort.session import run_transient
    simulate, calls = scripted(settled(50e-12, False), settled(50e-12), settled(49e-12))
    result = run_transient(simulate, "tran 1e-11 1.15e-09 0 1e-11", MEASURE)
    assert (result["attempts"], result["refined"]) == (2, True)
    assert result["step"] == pytest.approx(2.5e-12)
    assert calls[1] == "tran 1e-11 2.150000e-09 0 1e-11"
    assert calls[2] == "tran 2.5000e-12 2.150000e-09 0 2.5000e-12"


def test_transient_refined_only_once():
    from effort.session import run_transient
    simulate, calls = scripted(settled(50e-12), settled(10e-12))
    result = run_transient(simulate, "tran 1e-11 1.15e-09 0 1e-11", MEASURE)
    assert len(calls) == 2 and result["refined"] and result["step"] == pytest.approx(2.5e-12)


def test_transient_that_never_settles_fails():
    from effort.session import PointError, run_transient
    simulate, calls = scripted(*[settled(50e-12, False)] * 3)
    with pytest.raises(PointError, match="not settled after 2 extensions"):
        run_transient(simulate, "tran 1e-11 1.15e-09 0 1e-11", MEASURE)
    assert len(calls) == 3


# FANOUT BENCH OF A CELL WITH TWO OUTPUTS
ADDER_PORTS = ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")


def adder_copies(output, copy_output="COUT", copies=2):
    return Session("fanout", "sky130_fd_sc_hd__fa_1", "extracted", Corner("tt_025C_1v80", "tt", VDD, 25.0),
                   "nokit/extracted/fa_1.spice", "nokit/models.spice", ADDER_PORTS, ("A", "B", "CIN"), (output,),
                   pin="B", copies=copies, copy_side=(("A", 1), ("CIN", 0)), copy_output=copy_output)


def instance_lines(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("x")]


@pytest.mark.parametrize("output, other", [("SUM", "cout"), ("COUT", "sum")])
def test_each_copy_output_is_a_net_of_its_own(output, other):
    deck = adder_copies(output).render()
    dut, first, second = instance_lines(deck)
    assert dut[:4] == ["xdut", "a", "b", "cin"]
    # the pin of every copy is the measured output, the other inputs are shared and held
    assert first[1:4] == ["copy_a", output.lower(), "copy_cin"]
    assert first[8:10] == ["copy0_cout", "copy0_sum"] and second[8:10] == ["copy1_cout", "copy1_sum"]
    # the DUT's output that drives no copy carries the idle load of the general bench
    assert f"c{other} {other} 0 5e-16" in deck


def test_copies_load_only_the_output_of_their_sensitive_state():
    deck = adder_copies("SUM", copy_output="COUT").render()
    assert "ccopy0_cout copy0_cout 0 {c_sum}" in deck and "ccopy1_cout copy1_cout 0 {c_sum}" in deck
    assert "ccopy0_sum copy0_sum 0 5e-16" in deck
    deck = adder_copies("SUM", copy_output="SUM").render()
    assert "ccopy0_sum copy0_sum 0 {c_sum}" in deck and "ccopy0_cout copy0_cout 0 5e-16" in deck


def test_copies_of_another_output_are_another_session():
    assert adder_copies("SUM").key != adder_copies("COUT").key
    assert adder_copies("SUM", copy_output="SUM").key != adder_copies("SUM", copy_output="COUT").key


def test_copies_loaded_on_an_input_fail():
    with pytest.raises(ValueError, match="not an output"):
        adder_copies("SUM", copy_output="B").render()


def test_single_output_copies_are_rendered_as_before():
    # one output: no idle load, and the copies' output carries the load parameter
    inverter = Session("fanout", "sky130_fd_sc_hd__inv_1", "extracted", Corner("tt_025C_1v80", "tt", VDD, 25.0),
                       "nokit/extracted/inv_1.spice", "nokit/models.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                       ("A",), ("Y",), pin="A", copies=2)
    deck = inverter.render()
    assert "* the copies are the load\n\n* OUTPUT LEVELS AT THE OPERATING POINT\n* no output set by .ic\n" in deck
    assert "\n.ic" not in deck and "ic_" not in deck
    assert "ccopy1_y copy1_y 0 {c_y}" in deck


# THREE-STATE BENCHES
BUFFER_PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")


def buffer_bench(template, **fields):
    return Session(template, "sky130_fd_sc_hd__ebufn_4", "extracted", Corner("tt_025C_1v80", "tt", VDD, 25.0),
                   "nokit/extracted/ebufn_4.spice", "nokit/models.spice", BUFFER_PORTS, ("A", "TE_B"), ("Z",),
                   **fields)


def test_enable_bench_sets_the_output_level_by_ic():
    session = buffer_bench("enable", held=("Z",))
    deck = session.render({bench.initial_param("Z"): VDD})
    assert ".ic v(z)={ic_z}" in deck and ".param ic_z=1.800000000e+00" in deck
    assert "rpull" not in deck


def test_disable_bench_pulls_the_output():
    session = buffer_bench("disable", pulled=("Z",))
    deck = session.render({bench.pull_param("Z"): VDD})
    assert "rpull_z z pull_z 10000" in deck and "vpull_z pull_z 0 {vpull_z}" in deck
    assert ".param vpull_z=1.800000000e+00" in deck and "\n.ic" not in deck


def test_held_or_pulled_pin_must_be_an_output():
    with pytest.raises(ValueError, match="not an output"):
        buffer_bench("enable", held=("A",)).render()
    with pytest.raises(ValueError, match="not an output"):
        buffer_bench("disable", pulled=("TE_B",)).render()


def test_three_state_copies_start_at_a_set_level():
    session = buffer_bench("fanout", pin="TE_B", copies=2, copy_side=(("A", 0),), held=("Z",), copy_output="Z")
    deck = session.render()
    assert ".ic v(z)={ic_z}" in deck
    assert ".ic v(copy0_z)={ic_copies}" in deck and ".ic v(copy1_z)={ic_copies}" in deck
    assert session.key != buffer_bench("fanout", pin="TE_B", copies=2, copy_side=(("A", 0),), copy_output="Z").key


def test_off_state_bench_drives_the_output_as_an_input():
    session = Session("off_cap", "sky130_fd_sc_hd__ebufn_4", "extracted", Corner("tt_025C_1v80", "tt", VDD, 25.0),
                      "nokit/extracted/ebufn_4.spice", "nokit/models.spice", BUFFER_PORTS, ("A", "TE_B", "Z"), ())
    deck = session.render()
    assert "vz z 0 PWL(" in deck and "\ncz " not in deck


# FLIP-FLOP STATE
def flop_session(nodes, template="flop"):
    return Session(template, "sky130_fd_sc_hd__edfxtp_1", "extracted", Corner("tt_025C_1v80", "tt", VDD, 25.0),
                   "nokit/extracted/edfxtp_1.spice", "nokit/models.spice",
                   ("CLK", "D", "DE", "VGND", "VNB", "VPB", "VPWR", "Q"), ("CLK", "D", "DE"), ("Q",),
                   state_nodes=nodes)


def test_two_storage_nodes_set_the_output_and_its_complement():
    lines = bench.state_lines("xdut", ("s", "qb"), bench.STATE_INITIAL, VDD)
    assert lines == [".ic v(xdut.s)={ic_state}", ".ic v(xdut.qb)={1.8-ic_state}"]


def test_four_storage_nodes_set_the_master_too():
    lines = bench.state_lines("xdut", ("s", "qb", "m", "mb"), bench.STATE_INITIAL, VDD, bench.MASTER_INITIAL)
    assert lines[2:] == [".ic v(xdut.m)={ic_master}", ".ic v(xdut.mb)={1.8-ic_master}"]
    deck = flop_session(("s", "qb", "m", "mb")).render({bench.STATE_INITIAL: 0.0, bench.MASTER_INITIAL: VDD})
    assert ".param ic_master=1.8" in deck and ".ic v(xdut.m)={ic_master}" in deck


@pytest.mark.parametrize("nodes, master", [(("s",), None), (("s", "qb", "m"), "ic_master"),
                                           (("s", "qb", "m", "mb"), None)])
def test_storage_nodes_of_another_count_fail(nodes, master):
    with pytest.raises(ValueError, match="storage nodes"):
        bench.state_lines("xdut", nodes, bench.STATE_INITIAL, VDD, master)


def test_state_values_give_the_master_only_where_it_is_set():
    assert bench.state_values(flop_session(("s", "qb")), 1.8, 0.0) == {bench.STATE_INITIAL: 1.8}
    assert bench.state_values(flop_session(("s", "qb", "m", "mb")), 1.8, 0.0) == {
        bench.STATE_INITIAL: 1.8, bench.MASTER_INITIAL: 0.0}
    assert bench.state_values(flop_session(("s", "qb", "m", "mb"), "fanout"), 0.0, 1.8, copies=True) == {
        bench.COPIES_INITIAL: 0.0, bench.COPIES_MASTER: 1.8}
