import math

import numpy as np
import pytest

from effort.fit import (MINIMAX, WEIGHTED, EffortFit, PlaybackPoint, bound, fanout_h, fit_effort, fit_tau, playback,
                        predict, training, weights, within, worst)

PS = 1e-12
TRAINING = [1, 2, 3, 4, 6, 8]


def synthetic(g, p, tau, h=TRAINING):
    return [tau * (g * load + p) for load in h]


def ideal(g=1.0, p=1.2, tau=5 * PS):
    return EffortFit(g=g, p=p, g_stderr=0.0, p_stderr=0.0, r2=1.0, tau=tau, h=np.array(TRAINING, dtype=float),
                     delay=np.array(synthetic(g, p, tau)), residuals=np.zeros(len(TRAINING)))


# TAU
def test_tau_is_the_slope_for_a_unit_inverter():
    tau, intercept, stderr = fit_tau(TRAINING, synthetic(1.0, 1.2, 5 * PS))

    assert tau == pytest.approx(5 * PS, rel=1e-9, abs=0)
    assert intercept == pytest.approx(6 * PS, rel=1e-9, abs=0)
    assert stderr == pytest.approx(0.0, abs=1e-9 * PS)


def test_tau_reports_a_standard_error_with_noise():
    noise = [0.3 * PS, -0.2 * PS, 0.1 * PS, -0.25 * PS, 0.15 * PS, -0.1 * PS]
    delay = [clean + extra for clean, extra in zip(synthetic(1.0, 1.2, 5 * PS), noise)]

    tau, _, stderr = fit_tau(TRAINING, delay)

    assert tau == pytest.approx(5 * PS, rel=0.02, abs=0)
    assert 0 < stderr < 0.1 * PS


def test_tau_needs_delay_rising_with_h():
    with pytest.raises(ValueError, match="slope"):
        fit_tau([1, 2, 3], [30 * PS, 20 * PS, 10 * PS])


# EFFORT FIT
def test_fit_returns_known_g_and_p():
    tau = 4.2 * PS
    fit = fit_effort(TRAINING, synthetic(1.7, 0.85, tau), tau)

    assert fit.g == pytest.approx(1.7, rel=1e-6)
    assert fit.p == pytest.approx(0.85, rel=1e-6)
    assert fit.tau == tau
    assert fit.r2 == pytest.approx(1.0, abs=1e-12)
    assert np.max(np.abs(fit.residuals)) < 1e-6 * PS
    assert list(fit.h) == TRAINING


def test_fit_with_noise_has_positive_standard_errors():
    tau = 5 * PS
    noise = [0.3 * PS, -0.2 * PS, 0.1 * PS, -0.25 * PS, 0.15 * PS, -0.1 * PS]
    delay = [clean + extra for clean, extra in zip(synthetic(1.3, 1.2, tau), noise)]

    fit = fit_effort(TRAINING, delay, tau)

    assert fit.g == pytest.approx(1.3, rel=0.02)
    assert fit.p == pytest.approx(1.2, rel=0.1)
    assert 0 < fit.g_stderr < 0.05
    assert 0 < fit.p_stderr < 0.2
    assert 0.99 < fit.r2 < 1.0
    assert fit.residuals == pytest.approx(np.array(delay) - predict(fit, TRAINING), abs=1e-6 * PS)


def test_p_stays_at_its_bound_when_the_data_want_it_negative():
    tau = 4 * PS
    fit = fit_effort(TRAINING, synthetic(1.3, -0.5, tau), tau)

    # Every delay is below 40 ps, so every weight is 1/(2 ps), and with p held at 0,
    # g = sum(h*d/tau)/sum(h^2) = (1.3*130 - 0.5*24)/130 = 157/130, 1.63 ps short at h = 1
    assert fit.estimator == WEIGHTED
    assert fit.p == pytest.approx(0.0, abs=1e-9)
    assert fit.g == pytest.approx(157 / 130, rel=1e-6)
    assert fit.r2 < 1.0


@pytest.mark.parametrize("h, delay, tau, message", [
    ([1, 2], [11 * PS, 16 * PS], 5 * PS, "at least 3"),
    ([1, 2, 3], [11 * PS, 16 * PS], 5 * PS, "one length"),
    ([1, math.nan, 3], [11 * PS, 16 * PS, 21 * PS], 5 * PS, "finite"),
    ([1, 2, 3], [11 * PS, math.nan, 21 * PS], 5 * PS, "finite"),
    ([0, 2, 3], [11 * PS, 16 * PS, 21 * PS], 5 * PS, "positive"),
    ([-1, 2, 3], [11 * PS, 16 * PS, 21 * PS], 5 * PS, "positive"),
    ([2, 2, 2], [11 * PS, 16 * PS, 21 * PS], 5 * PS, "two different"),
    ([1, 2, 3], [11 * PS, 16 * PS, 21 * PS], 0.0, "tau"),
    ([1, 2, 3], [11 * PS, 16 * PS, 21 * PS], math.nan, "tau"),
])
def test_fit_rejects_bad_input(h, delay, tau, message):
    with pytest.raises(ValueError, match=message):
        fit_effort(h, delay, tau)


def test_tau_fit_rejects_bad_input():
    with pytest.raises(ValueError, match="at least 3"):
        fit_tau([1, 2], [11 * PS, 16 * PS])
    with pytest.raises(ValueError, match="finite"):
        fit_tau([1, 2, 3], [11 * PS, math.inf, 21 * PS])


# HAND CALCULATION
def test_ideal_inverter_hand_calculation():
    # d = 5 ps * (h + 1.2), worked out for h = 1 to 8
    delays_ps = {1: 11.0, 2: 16.0, 3: 21.0, 4: 26.0, 5: 31.0, 6: 36.0, 7: 41.0, 8: 46.0}
    tau = 5 * PS

    fit = fit_effort(TRAINING, [delays_ps[load] * PS for load in TRAINING], tau)

    assert fit.g == pytest.approx(1.0, rel=1e-6)
    assert fit.p == pytest.approx(1.2, rel=1e-6)

    # 5 ps * (1.5 + 1.2) = 13.5 ps and 5 ps * (2.5 + 1.2) = 18.5 ps
    unseen = [1.5, 2.5, 5, 7]
    measured = [13.5 * PS, 18.5 * PS, delays_ps[5] * PS, delays_ps[7] * PS]
    points = playback(fit, unseen, measured)

    assert [point.h for point in points] == unseen
    assert [point.predicted for point in points] == pytest.approx(measured, rel=1e-6)
    assert all(point.ok for point in points)
    assert abs(worst(points).error_s) < 1e-5 * PS


# PLAYBACK GATE
@pytest.mark.parametrize("predicted_ps, measured_ps, expected", [
    # percentage branch, 5% of 100 ps = 5 ps
    (105.0, 100.0, True),
    (95.0, 100.0, True),
    (105.001, 100.0, False),
    (94.999, 100.0, False),
    # picosecond branch, 5% of 20 ps = 1 ps < 2 ps
    (22.0, 20.0, True),
    (18.0, 20.0, True),
    (22.001, 20.0, False),
    (17.999, 20.0, False),
])
def test_within_at_and_past_the_bound(predicted_ps, measured_ps, expected):
    assert within(predicted_ps * PS, measured_ps * PS) is expected


def test_within_takes_its_limits_as_arguments():
    assert within(110 * PS, 100 * PS, pct=10.0)
    assert not within(110 * PS, 100 * PS)
    assert within(24 * PS, 20 * PS, ps=4.0)
    assert not within(24 * PS, 20 * PS)


def test_playback_at_and_past_the_percentage_bound():
    fit = ideal()  # 46 ps at h = 8, where 5% is above 2 ps on both sides

    at_limit = playback(fit, [8, 8], [46 * PS / 1.05, 46 * PS / 0.95])
    past = playback(fit, [8, 8], [46 * PS / 1.0501, 46 * PS / 0.9499])

    assert [point.ok for point in at_limit] == [True, True]
    assert [point.error_pct for point in at_limit] == pytest.approx([5.0, -5.0])
    assert [point.bound_s for point in at_limit] == pytest.approx([0.05 * 46 * PS / 1.05, 0.05 * 46 * PS / 0.95], rel=1e-12, abs=0)
    assert [point.ok for point in past] == [False, False]


def test_playback_at_and_past_the_picosecond_bound():
    fit = ideal()  # 11 ps at h = 1, where 5% is 0.55 ps

    at_limit = playback(fit, [1, 1], [13 * PS, 9 * PS])
    past = playback(fit, [1, 1], [13.001 * PS, 8.999 * PS])

    assert [point.ok for point in at_limit] == [True, True]
    assert [point.error_s for point in at_limit] == pytest.approx([-2 * PS, 2 * PS], abs=1e-6 * PS)
    assert [point.bound_s for point in at_limit] == pytest.approx([2 * PS, 2 * PS], abs=0)
    assert [point.ok for point in past] == [False, False]


def test_playback_rejects_bad_input():
    fit = ideal()
    with pytest.raises(ValueError, match="one nonzero length"):
        playback(fit, [1, 2], [11 * PS])
    with pytest.raises(ValueError, match="finite"):
        playback(fit, [1, 2], [11 * PS, math.nan])
    with pytest.raises(ValueError, match="positive"):
        playback(fit, [0, 2], [11 * PS, 16 * PS])
    with pytest.raises(ValueError, match="negative"):
        playback(fit, [1, 2], [11 * PS, 16 * PS], pct=-1.0)


# WORST POINT
def test_worst_is_judged_against_each_bound():
    fit = ideal()  # 16 ps at h = 2 and 46 ps at h = 8

    # h = 2 misses by 1.4 ps of 2 ps (0.70), h = 8 by 1.5 ps of 2.225 ps (0.67)
    small_error, large_error = playback(fit, [2, 8], [14.6 * PS, 44.5 * PS])

    assert small_error.ratio > large_error.ratio
    assert worst([small_error, large_error]) is small_error
    assert worst([large_error, small_error]) is small_error


def test_worst_breaks_ties_the_same_way_in_either_order():
    first = PlaybackPoint(h=2.0, predicted=17 * PS, measured=16 * PS, error_s=1 * PS, error_pct=6.25, ok=True,
                          bound_s=2 * PS)
    second = PlaybackPoint(h=3.0, predicted=22 * PS, measured=21 * PS, error_s=1 * PS, error_pct=4.76, ok=True,
                           bound_s=2 * PS)

    assert worst([first, second]) is first
    assert worst([second, first]) is first


def point_at(h, ratio, bound=2 * PS):
    return PlaybackPoint(h=h, predicted=0.0, measured=20 * PS, error_s=-ratio * bound, error_pct=0.0, ok=ratio <= 1,
                         bound_s=bound)


@pytest.mark.parametrize("shares", [(1.0, 1.0 + 0.5e-6), (1.0 + 0.5e-6, 1.0)])
def test_shares_within_the_tie_go_to_the_smaller_h(shares):
    # a minimax line's equal shares, apart by less than TIE in either order, and with unequal errors in seconds
    small_h, large_h = point_at(3.0, shares[0]), point_at(8.0, shares[1], bound=4 * PS)
    assert worst([small_h, large_h]) is small_h
    assert worst([large_h, small_h]) is small_h


@pytest.mark.parametrize("order", [0, 1])
def test_shares_just_past_the_tie_go_to_the_larger(order):
    small_h, large_h = point_at(3.0, 1.0), point_at(8.0, 1.0 + 2e-6)
    points = [small_h, large_h] if order == 0 else [large_h, small_h]
    assert worst(points) is large_h


def test_worst_needs_points():
    with pytest.raises(ValueError):
        worst([])


# FANOUT COPIES
@pytest.mark.parametrize("copies, output_edge, input_edge, expected", [
    (2, 5.0, 5.0, 2.0),
    (2, 7.5, 6.3, 2.380952380952381),  # 15 / 6.3
    (2, 6.3, 7.5, 1.68),
    (4, 7.5, 6.3, 4.761904761904762),  # 30 / 6.3
    (4, 6.3, 7.5, 3.36),
])
def test_fanout_h_hand_values(copies, output_edge, input_edge, expected):
    assert fanout_h(copies, output_edge * 1e-15, input_edge * 1e-15) == pytest.approx(expected, rel=1e-12)


def test_fanout_h_differs_between_edges_when_capacitances_differ():
    rising = fanout_h(4, 7.5e-15, 6.3e-15)
    falling = fanout_h(4, 6.3e-15, 7.5e-15)

    assert rising != pytest.approx(falling, rel=0.05)


@pytest.mark.parametrize("copies, output_edge, input_edge", [
    (0, 7.5e-15, 6.3e-15),
    (1.5, 7.5e-15, 6.3e-15),
    (True, 7.5e-15, 6.3e-15),
    (2, 0.0, 6.3e-15),
    (2, 7.5e-15, -6.3e-15),
    (2, math.nan, 6.3e-15),
])
def test_fanout_h_rejects_bad_input(copies, output_edge, input_edge):
    with pytest.raises(ValueError):
        fanout_h(copies, output_edge, input_edge)


# WEIGHTED AND MINIMAX FITS
# made-up delays of a unit inverter's rising input that bend below h = 1.5, in ps
BENT = [32, 43, 52, 59.5, 72, 84.5]


def least_largest_share(h, delay, tau):
    """The minimax line by linear programming, apart from lmfit: least t with |d - τ(gh + p)| ≤ t·bound."""
    from scipy.optimize import linprog
    rows, limits = [], []
    for load, value, weight in zip(h, delay, weights(delay)):
        rows += [[tau * load * weight, tau * weight, -1.0], [-tau * load * weight, -tau * weight, -1.0]]
        limits += [value * weight, -value * weight]
    found = linprog([0, 0, 1], A_ub=rows, b_ub=limits, bounds=[(1e-6, None), (0, None), (0, None)])
    assert found.success
    return found.x


def test_bent_delays_miss_unweighted_and_weighted_and_hold_as_minimax():
    tau = 11 * PS
    delay = [value * PS for value in BENT]

    # an unweighted line misses h = 1 by 3.28 ps
    slope, intercept = np.polyfit(TRAINING, delay, 1)
    assert slope + intercept - delay[0] > 3.2 * PS

    # the weighted line is tried first and still misses h = 1 (1.14 of its bound)
    weighted = lmfit_weighted(TRAINING, delay, tau)
    assert not all(point.ok for point in training(weighted))

    fit = fit_effort(TRAINING, delay, tau)
    assert fit.estimator == MINIMAX
    assert fit.g_stderr is None and fit.p_stderr is None
    points = training(fit)
    assert all(point.ok for point in points)
    assert max(point.ratio for point in points) == pytest.approx(0.955, abs=0.001)
    g, p, largest = least_largest_share(TRAINING, delay, tau)
    assert (fit.g, fit.p) == (pytest.approx(g, rel=1e-5), pytest.approx(p, rel=1e-5))
    assert max(point.ratio for point in points) == pytest.approx(largest, rel=1e-6)


def lmfit_weighted(h, delay, tau):
    """The weighted least-squares line alone, as fit_effort finds it before any minimax refit."""
    import lmfit
    from effort.fit import effort_delay
    model = lmfit.Model(effort_delay, independent_vars=["h", "tau"])
    result = model.fit(delay, model.make_params(g=dict(value=1.0, min=1e-6), p=dict(value=1.0, min=0.0)),
                       h=np.array(h, dtype=float), tau=tau, weights=weights(delay), method="least_squares")
    return EffortFit(g=result.params["g"].value, p=result.params["p"].value, g_stderr=0.0, p_stderr=0.0, r2=1.0,
                     tau=tau, h=np.array(h, dtype=float), delay=np.array(delay), residuals=np.zeros(len(h)))


def test_straight_delays_keep_the_weighted_fit_with_standard_errors():
    tau = 11 * PS
    noise = [0.3, -0.2, 0.1, -0.25, 0.15, -0.1]
    delay = [clean + extra * PS for clean, extra in zip(synthetic(1.1, 2.5, tau), noise)]
    fit = fit_effort(TRAINING, delay, tau)
    assert fit.estimator == WEIGHTED
    assert fit.g_stderr > 0 and fit.p_stderr > 0


def test_a_fit_that_cannot_hold_is_still_minimax_and_shows_its_miss():
    tau = 11 * PS
    delay = [value * PS for value in (20, 43, 52, 59.5, 72, 84.5)]
    fit = fit_effort(TRAINING, delay, tau)
    assert fit.estimator == MINIMAX
    assert not all(point.ok for point in training(fit))


@pytest.mark.parametrize("delay_ps, expected_ps", [(39.9, 2.0), (40.0, 2.0), (40.1, 2.005)])
def test_weight_is_the_inverse_of_the_larger_of_5_percent_and_2_ps(delay_ps, expected_ps):
    assert bound(delay_ps * PS) == pytest.approx(expected_ps * PS, rel=1e-12, abs=0)
    assert weights([delay_ps * PS])[0] == pytest.approx(1 / (expected_ps * PS), rel=1e-12)


def test_weighted_fit_equals_a_weighted_solve_apart_from_lmfit():
    tau = 11 * PS
    noise = [0.6, -0.5, 0.4, -0.6, 0.5, -0.4]
    delay = [clean + extra * PS for clean, extra in zip(synthetic(1.1, 2.5, tau), noise)]
    fit = fit_effort(TRAINING, delay, tau)

    # rows scaled by 1/bound: 2 ps below 40 ps of delay, 5% above
    scale = np.array([1 / max(0.05 * value, 2 * PS) for value in delay])
    design = np.column_stack([tau * np.array(TRAINING, dtype=float), np.full(len(TRAINING), tau)]) * scale[:, None]
    (g, p), *_ = np.linalg.lstsq(design, np.array(delay) * scale, rcond=None)
    plain, *_ = np.linalg.lstsq(design / scale[:, None], np.array(delay), rcond=None)
    assert fit.estimator == WEIGHTED
    assert (fit.g, fit.p) == (pytest.approx(g, rel=1e-7), pytest.approx(p, rel=1e-7))
    assert fit.g != pytest.approx(plain[0], rel=1e-3)


@pytest.mark.parametrize("share, ok", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("measured_ps", [30.0, 80.0])
def test_training_point_just_inside_and_just_past_the_bound(share, ok, measured_ps):
    fit = ideal()
    h = np.array(TRAINING, dtype=float)
    delay = predict(fit, h)
    # the first training point moved off the line by a share of its own bound
    moved = delay.copy()
    moved[0] = measured_ps * PS
    fit = EffortFit(g=1.0, p=(moved[0] - share * bound(moved[0])) / fit.tau - 1.0, g_stderr=0.0, p_stderr=0.0,
                    r2=1.0, tau=fit.tau, h=h, delay=moved, residuals=np.zeros(h.size))
    points = training(fit)
    assert points[0].ok is ok
    assert points[0].ratio == pytest.approx(share, rel=1e-9)


@pytest.mark.parametrize("delay", [[32 * PS, 43 * PS, math.nan, 59.5 * PS, 72 * PS, 84.5 * PS],
                                   [32 * PS, 43 * PS, math.inf, 59.5 * PS, 72 * PS, 84.5 * PS],
                                   [32 * PS, 43 * PS, 52 * PS, 59.5 * PS, 72 * PS],
                                   [0.0, 43 * PS, 52 * PS, 59.5 * PS, 72 * PS, 84.5 * PS]])
def test_missing_or_non_finite_training_delay_fails(delay):
    with pytest.raises(ValueError):
        fit_effort(TRAINING, delay, 11 * PS)


def test_tau_is_the_weighted_slope():
    delay = [value * PS for value in BENT]
    tau, _, stderr = fit_tau(TRAINING, delay)
    slope = lmfit_weighted(TRAINING, delay, 1 * PS).g * PS
    assert tau == pytest.approx(slope, rel=1e-6, abs=0)
    assert tau != pytest.approx(np.polyfit(TRAINING, delay, 1)[0], rel=1e-3, abs=0)
    # the slope's standard error of a weighted regression, scaled by the reduced chi-square
    scale = 1 / np.array([max(0.05 * value, 2 * PS) for value in delay])
    design = np.column_stack([TRAINING, np.ones(len(TRAINING))]) * scale[:, None]
    solution, residual, *_ = np.linalg.lstsq(design, np.array(delay) * scale, rcond=None)
    covariance = np.linalg.inv(design.T @ design) * residual[0] / (len(TRAINING) - 2)
    assert stderr == pytest.approx(math.sqrt(covariance[0, 0]), rel=1e-5, abs=0)
