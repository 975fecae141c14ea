from types import SimpleNamespace

import numpy
import pytest

import spice_host as host
from effort import measure
from effort.extract import extract_cell
from effort.kit import Kit
from effort.measure import MeasureError, Thresholds, charge, crossing, edge_figures
from effort.session import PointError

VDD = 1.8
PS = 1e-12


def header(lower=20.0, upper=80.0, derate=1.0):
    return SimpleNamespace(
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=lower, slew_upper_threshold_pct_rise=upper,
        slew_lower_threshold_pct_fall=lower, slew_upper_threshold_pct_fall=upper,
        slew_derate_from_library=derate)


def ramp(time, points):
    """Piecewise-linear wave through (time, level) points, flat outside them."""
    return numpy.interp(time, [item[0] for item in points], [item[1] for item in points])


# 1 ps grid with every corner of the test waves on a sample
TIME = numpy.arange(2001) * PS
EDGE = 100 * PS
INPUT_RAMP = 50 * PS
WINDOW_END = 1500 * PS


def bench_vectors(output, rising_input=True):
    levels = (0.0, VDD) if rising_input else (VDD, 0.0)
    wave = ramp(TIME, [(EDGE, levels[0]), (EDGE + INPUT_RAMP, levels[1])])
    zeros = numpy.zeros_like(TIME)
    return {"time": TIME, "a": wave, "y": output, "i(vvpwr)": zeros, "i(va)": zeros}


def figures(output, thresholds=None, rising_input=True):
    return edge_figures(bench_vectors(output, rising_input), thresholds or Thresholds(header(), VDD), "A", ["Y"],
                        EDGE, INPUT_RAMP, WINDOW_END, rising_input)


# CROSSING
def test_rising_crossing_is_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    wave = numpy.array([0.0, 0.5, 1.0, 1.5])
    assert crossing(time, wave, 0.75, True, 0.0, 3.0) == pytest.approx(1.5)
    assert crossing(time, wave, 0.75, False, 0.0, 3.0) is None


def test_falling_crossing_is_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    wave = numpy.array([1.5, 1.0, 0.5, 0.0])
    assert crossing(time, wave, 0.25, False, 0.0, 3.0) == pytest.approx(2.5)
    assert crossing(time, wave, 0.25, True, 0.0, 3.0) is None


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_on_a_sample(rising):
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    wave = numpy.array([0.0, 1.0, 2.0, 3.0]) if rising else numpy.array([3.0, 2.0, 1.0, 0.0])
    assert crossing(time, wave, 2.0 if rising else 1.0, rising, 0.0, 3.0) == 2.0


def test_first_crossing_in_range_is_taken():
    time = numpy.arange(7.0)
    wave = numpy.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing(time, wave, 0.5, True, 0.0, 6.0) == pytest.approx(0.5)
    assert crossing(time, wave, 0.5, True, 1.0, 6.0) == pytest.approx(2.5)
    assert crossing(time, wave, 0.5, False, 2.0, 6.0) == pytest.approx(3.5)


def test_crossing_at_the_limits():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    wave = numpy.array([0.0, 0.0, 1.0, 1.0])
    assert crossing(time, wave, 0.5, True, 0.0, 1.5) == pytest.approx(1.5)
    assert crossing(time, wave, 0.5, True, 0.0, 1.499) is None
    assert crossing(time, wave, 0.5, True, 1.5, 3.0) == pytest.approx(1.5)
    assert crossing(time, wave, 0.5, True, 1.501, 3.0) is None


def test_no_crossing_in_range():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    wave = numpy.array([0.0, 0.2, 0.4, 0.45])
    assert crossing(time, wave, 0.5, True, 0.0, 3.0) is None


# DELAY AND SLEW OF A LINEAR RAMP
def test_falling_output_slew_and_delay():
    output = ramp(TIME, [(200 * PS, VDD), (300 * PS, 0.0)])
    result = figures(output)["Y"]
    assert result["switched"] and result["settled"] and not result["rising"]
    # 80 % at 220 ps and 20 % at 280 ps, 50 % at 250 ps against the input's 125 ps
    assert result["slew"] == pytest.approx(60 * PS, rel=1e-9)
    assert result["delay"] == pytest.approx(125 * PS, rel=1e-9)


def test_rising_output_slew_and_delay():
    output = ramp(TIME, [(400 * PS, 0.0), (600 * PS, VDD)])
    result = figures(output, rising_input=False)["Y"]
    assert result["switched"] and result["settled"] and result["rising"]
    assert result["slew"] == pytest.approx(120 * PS, rel=1e-9)
    assert result["delay"] == pytest.approx(375 * PS, rel=1e-9)


def test_slew_is_divided_by_the_derate():
    output = ramp(TIME, [(200 * PS, VDD), (300 * PS, 0.0)])
    result = figures(output, Thresholds(header(derate=0.5), VDD))["Y"]
    assert result["slew"] == pytest.approx(120 * PS, rel=1e-9)


def test_slew_with_the_kit_thresholds():
    thresholds = host.thresholds(Kit())
    assert thresholds.lower_fall < thresholds.upper_fall
    output = ramp(TIME, [(200 * PS, VDD), (300 * PS, 0.0)])
    result = figures(output, thresholds)["Y"]
    expected = (thresholds.upper_fall - thresholds.lower_fall) * 100 * PS / thresholds.derate
    assert result["slew"] == pytest.approx(expected, rel=1e-9)


def test_input_that_does_not_cross_raises():
    vectors = bench_vectors(numpy.full_like(TIME, VDD))
    vectors["a"] = numpy.zeros_like(TIME)
    with pytest.raises(MeasureError, match="input A did not cross"):
        edge_figures(vectors, Thresholds(header(), VDD), "A", ["Y"], EDGE, INPUT_RAMP, WINDOW_END, True)


# CHARGE
def pulse():
    # the source sinks 1 mA from 1.0 ns to 2.1 ns with 0.1 ns edges, so it delivers 1 pC
    time = numpy.arange(3001) * PS
    current = ramp(time, [(1000 * PS, 0.0), (1100 * PS, -1e-3), (2000 * PS, -1e-3), (2100 * PS, 0.0)])
    return time, current


def test_charge_of_a_whole_pulse():
    time, current = pulse()
    assert charge(time, current, 0.0, 3000 * PS) == pytest.approx(1e-12, rel=1e-9)


def test_charge_between_samples():
    time, current = pulse()
    start, stop = 1050.5 * PS, 1500.25 * PS
    # half the rising edge from -0.505 mA, then the flat top
    edge = 0.5 * (0.505e-3 + 1e-3) * (1100 * PS - start)
    top = 1e-3 * (stop - 1100 * PS)
    assert charge(time, current, start, stop) == pytest.approx(edge + top, rel=1e-9)


def test_charge_into_a_source_is_negative():
    time, current = pulse()
    assert charge(time, -current, 0.0, 3000 * PS) == pytest.approx(-1e-12, rel=1e-9)


# SETTLING
def test_output_that_never_crosses_is_not_settled():
    output = ramp(TIME, [(200 * PS, VDD), (1500 * PS, 1.2)])
    result = figures(output)["Y"]
    assert result == {"switched": False, "settled": False}
    assert not measure.settled({"edges": [figures(output)]})


@pytest.mark.parametrize("fraction, settled", [(0.021, False), (0.019, True)])
def test_output_near_its_rail(fraction, settled):
    output = ramp(TIME, [(200 * PS, VDD), (1000 * PS, VDD * (1 - fraction))])
    assert figures(output)["Y"] == {"switched": False, "settled": settled}


@pytest.mark.parametrize("final, settled", [(0.021 * VDD, False), (0.019 * VDD, True)])
def test_switched_output_short_of_its_rail(final, settled):
    output = ramp(TIME, [(200 * PS, VDD), (300 * PS, 0.1 * VDD), (1500 * PS, final)])
    result = figures(output)["Y"]
    assert result["switched"]
    assert result["settled"] is settled


def test_output_stopped_before_its_slew_point():
    output = ramp(TIME, [(200 * PS, VDD), (300 * PS, 0.3 * VDD)])
    assert figures(output)["Y"] == {"switched": True, "rising": False, "settled": False}


@pytest.mark.parametrize("start, off_rail", [(VDD * 0.979, True), (VDD * 0.981, False)])
def test_history_edge_from_an_unfinished_output(start, off_rail):
    # the output is still short of VDD when the falling edge starts, as after an opposite edge that has not finished
    output = ramp(TIME, [(EDGE, start), (300 * PS, 0.0)])
    result = edge_figures(bench_vectors(output), Thresholds(header(), VDD), "A", ["Y"], EDGE, INPUT_RAMP,
                          WINDOW_END, True, history=True)["Y"]
    assert ("off_rail" in result) is off_rail
    if off_rail:
        assert result == {"switched": True, "rising": False, "settled": True, "off_rail": pytest.approx(start)}
    else:
        assert result["delay"] > 0 and result["slew"] > 0


def test_unfinished_output_outside_a_history_run_is_not_settled():
    output = ramp(TIME, [(EDGE, 0.7 * VDD), (300 * PS, 0.0)])
    assert figures(output)["Y"] == {"switched": True, "rising": False, "settled": False}


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_one_unsettled_output_unsettles_the_point(order):
    edges = [{"Y": {"settled": order[0]}, "Z": {"settled": order[1]}, "supply_charge": 0.0}]
    assert not measure.settled({"edges": edges})
    assert measure.settled({"edges": [{"Y": {"settled": True}, "Z": {"settled": True}}]})


# SESSION WITH A LOAD IT CANNOT DRIVE
@pytest.fixture(scope="module")
def arc_session(tmp_path_factory):
    kit = Kit()
    netlist = extract_cell(host.CELL, tmp_path_factory.mktemp("build"), kit)
    spec = host.arc_spec(kit, netlist)
    session = host.Host("session", spec, tmp_path_factory.mktemp("run"))
    yield spec, session, host.thresholds(kit)
    session.close()


def test_session_gives_up_after_the_extensions(arc_session):
    spec, session, thresholds = arc_session
    # 1 pF moves Y by more than 2 % of the supply but never to 50 % in 0.3, 0.6 or 1.2 ns
    point = host.arc_point(spec, 30e-12, 1e-12, 0.3e-9, "load of 1 pF")
    with pytest.raises(PointError, match="not settled after 2 extensions"):
        session.call("run", point, thresholds)


def test_session_recovers_after_giving_up(arc_session):
    spec, session, thresholds = arc_session
    with pytest.raises(PointError):
        session.call("run", host.arc_point(spec, 30e-12, 1e-12, 0.3e-9, "load of 1 pF"), thresholds)
    result = session.call("run", host.arc_point(spec, 30e-12, 5e-15, 0.5e-9, "load of 5 fF"), thresholds)
    assert result["attempts"] == 1
    assert all(edge["Y"]["switched"] and edge["Y"]["settled"] for edge in result["edges"])


# THREE-STATE DISABLE: EXCURSION FROM THE DRIVEN LEVEL
def disable_figures(output, excursion=0.1):
    return edge_figures(bench_vectors(output), Thresholds(header(), VDD), "A", ["Y"], EDGE, INPUT_RAMP, WINDOW_END,
                        True, excursion=excursion)["Y"]


@pytest.mark.parametrize("driven, towards", [(1.7, 0.0), (0.1, VDD)])
def test_disable_delay_is_a_tenth_of_the_supply_from_the_driven_level(driven, towards):
    # the output leaves its driven level (off the rail because of the pull) at 300 ps and moves 1 mV per ps
    step = 0.001 if towards > driven else -0.001
    output = ramp(TIME, [(300 * PS, driven), (1300 * PS, driven + 1000 * step)])
    result = disable_figures(output)
    # the input crosses 50% at 125 ps; the excursion of 0.18 V takes 180 ps after 300 ps
    assert result["delay"] == pytest.approx((480 - 125) * PS, abs=0.01 * PS)
    assert result["rising"] is (towards > driven) and result["from"] == pytest.approx(driven)


@pytest.mark.parametrize("moved, settled", [(0.179, False), (0.181, True)])
def test_disable_excursion_just_short_of_and_past_the_level(moved, settled):
    output = ramp(TIME, [(300 * PS, 1.7), (1400 * PS, 1.7 - moved)])
    result = disable_figures(output)
    assert result["settled"] is settled and ("delay" in result) is settled


@pytest.mark.parametrize("fraction", [0.0, -0.1, 0.5, float("nan")])
def test_garbled_excursion_fails(fraction):
    with pytest.raises(MeasureError, match="excursion"):
        disable_figures(ramp(TIME, [(300 * PS, 1.7), (1300 * PS, 0.7)]), fraction)


# AN OUTPUT THAT MUST SWITCH
def expecting(output, final, history=False):
    return edge_figures(bench_vectors(output), Thresholds(header(), VDD), "A", ["Y"], EDGE, INPUT_RAMP, WINDOW_END,
                        True, history=history, expect={"Y": final})["Y"]


def test_slow_output_that_has_not_started_is_not_settled():
    # the output is still at VDD at the end of the window, and must end low
    output = ramp(TIME, [(1800 * PS, VDD), (1900 * PS, 0.0)])
    assert expecting(output, 0) == {"switched": False, "settled": False}


@pytest.mark.parametrize("end, settled", [(0.021 * VDD, False), (0.019 * VDD, True)])
def test_output_expected_low_just_short_of_and_at_its_level(end, settled):
    # the output already stood low and wanders by end: it had not been moved by anything
    output = ramp(TIME, [(200 * PS, 0.0), (1500 * PS, end)])
    result = expecting(output, 0)
    assert result["switched"] is False and result["settled"] is settled


def test_history_output_already_at_its_final_level_has_not_switched():
    output = numpy.zeros_like(TIME)
    assert expecting(output, 0, history=True) == {"switched": False, "settled": True}


@pytest.mark.parametrize("final", [2, -1, 0.5, "1"])
def test_garbled_expected_level_fails(final):
    with pytest.raises(MeasureError, match="expected to end"):
        expecting(numpy.zeros_like(TIME), final)


# MEAN SUPPLY CURRENT
# AN OUTPUT THAT MUST KEEP ITS LEVEL
def keeping(output, held, window_end=WINDOW_END):
    return edge_figures(bench_vectors(output), Thresholds(header(), VDD), "A", ["Y"], EDGE, INPUT_RAMP, window_end,
                        True, keep={"Y": held})["Y"]


@pytest.mark.parametrize("held, dip", [(1, -0.4), (0, 0.3)])
def test_keep_gives_the_largest_excursion_from_the_held_level(held, dip):
    # a glitch towards the other rail at 700 ps, and a smaller one at 300 ps
    level = held * VDD
    output = ramp(TIME, [(200 * PS, level), (300 * PS, level + dip / 4), (400 * PS, level), (600 * PS, level),
                         (700 * PS, level + dip), (800 * PS, level)])
    result = keeping(output, held)
    assert result["excursion"] == pytest.approx(abs(dip)) and result["at"] == pytest.approx(700 * PS)
    assert result["keep"] is True and result["held"] == level and result["switched"] is False


def test_keep_excursion_stops_at_the_window():
    # the output leaves its level only after the window
    output = ramp(TIME, [(1600 * PS, VDD), (1700 * PS, 0.0)])
    assert keeping(output, 1)["excursion"] == pytest.approx(0.0, abs=1e-12)
    assert keeping(output, 1, window_end=1650 * PS)["excursion"] == pytest.approx(0.9)


def test_keep_excursion_needs_a_run_up_to_the_window():
    with pytest.raises(MeasureError, match="no run up to"):
        keeping(numpy.zeros_like(TIME), 0, window_end=2500 * PS)


@pytest.mark.parametrize("short, fails", [(5e-7, False), (1e-5, True)])
def test_keep_run_may_stop_short_of_the_window_by_the_rounding_of_its_stop(short, fails):
    # the analysis line writes the stop with seven digits, so the last sample may fall short of the window by that
    end = TIME[-1] * (1 - short)
    time = numpy.concatenate((TIME[TIME < end], [end]))
    vectors = {"time": time, "a": ramp(time, [(EDGE, 0.0), (EDGE + INPUT_RAMP, VDD)]), "y": numpy.zeros_like(time),
               "i(vvpwr)": numpy.zeros_like(time), "i(va)": numpy.zeros_like(time)}

    def run():
        return edge_figures(vectors, Thresholds(header(), VDD), "A", ["Y"], EDGE, INPUT_RAMP, TIME[-1], True,
                            keep={"Y": 0})["Y"]
    if fails:
        with pytest.raises(MeasureError, match="no run up to"):
            run()
    else:
        assert run()["excursion"] == 0.0


@pytest.mark.parametrize("held", [2, -1, 0.5, None])
def test_garbled_kept_level_fails(held):
    with pytest.raises(MeasureError, match="is to keep level"):
        keeping(numpy.zeros_like(TIME), held)


def test_mean_current_over_a_quiet_window():
    time = numpy.arange(101) * 1e-11
    current = numpy.full_like(time, -2e-9)  # ngspice gives the current into the source's + node
    assert measure.mean_current(time, current, 2e-10, 8e-10) == pytest.approx(2e-9)


@pytest.mark.parametrize("start, stop", [(5e-10, 5e-10), (6e-10, 4e-10), (2e-10, 2e-9)])
def test_mean_current_over_a_garbled_window_fails(start, stop):
    time = numpy.arange(101) * 1e-11
    with pytest.raises(MeasureError, match="quiet window"):
        measure.mean_current(time, numpy.zeros_like(time), start, stop)
