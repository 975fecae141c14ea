import math
from dataclasses import dataclass

import lmfit
import numpy as np

G_FLOOR = 1e-6  # g must stay positive, and lmfit bounds are inclusive
BOUND_PCT = 5.0
BOUND_PS = 2.0
WEIGHTED = "weighted least squares"
MINIMAX = "minimax"
TIE = 1e-6  # shares of the bound this close to the largest are a tie for the worst point

# A point exactly on a bound must pass, and the subtraction of two delays in seconds can land a
# few ulps above it, so the comparison allows this relative margin.
ROUNDING = 1e-9


@dataclass(frozen=True)
class EffortFit:
    g: float
    p: float
    g_stderr: float
    p_stderr: float
    r2: float
    tau: float  # s
    h: np.ndarray  # training points
    delay: np.ndarray  # s
    residuals: np.ndarray  # s, measured less fitted
    estimator: str = WEIGHTED


@dataclass(frozen=True)
class PlaybackPoint:
    h: float
    predicted: float  # s
    measured: float  # s
    error_s: float  # predicted less measured
    error_pct: float
    ok: bool
    bound_s: float

    @property
    def ratio(self):
        return abs(self.error_s) / self.bound_s


# INPUT CHECKS
def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _training(h, delay):
    h = np.asarray(h, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if h.ndim != 1 or h.shape != delay.shape:
        raise ValueError(f"h and delay must be 1-D of one length, got shapes {h.shape} and {delay.shape}")
    if h.size < 3:
        raise ValueError(f"an effort fit needs at least 3 points, got {h.size}")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(delay))):
        raise ValueError("h and delay must be finite (NaN or inf found)")
    if np.any(h <= 0):
        raise ValueError(f"h must be positive, got {h.tolist()}")
    if np.ptp(h) == 0:
        raise ValueError("h must take at least two different values")
    return h, delay


def _stderr(parameter):
    return math.nan if parameter.stderr is None else float(parameter.stderr)


# FITS
def weights(delay, pct=BOUND_PCT, ps=BOUND_PS):
    """Each residual's weight, the inverse of its point's bound."""
    return np.array([1.0 / bound(value, pct, ps) for value in np.asarray(delay, dtype=float)])


def fit_tau(h, delay, pct=BOUND_PCT, ps=BOUND_PS):
    """Slope, intercept and the slope's standard error of a unit inverter's delay against h, weighted as every arc."""
    h, delay = _training(h, delay)

    model = lmfit.models.LinearModel()
    result = model.fit(delay / delay.mean(), model.make_params(slope=0.0, intercept=0.0), x=h,
                       weights=weights(delay, pct, ps) * delay.mean())
    slope = result.params["slope"].value * delay.mean()
    if slope <= 0:
        raise ValueError(f"delay does not rise with h (slope {slope:.3e} s), so tau is undefined")
    stderr = result.params["slope"].stderr
    return (float(slope), float(result.params["intercept"].value * delay.mean()),
            0.0 if stderr is None else float(stderr * delay.mean()))


def effort_delay(h, tau, g, p):
    return tau * (g * h + p)


def fit_effort(h, delay, tau, pct=BOUND_PCT, ps=BOUND_PS):
    """g and p by least squares with each residual over its bound; where a training point still misses, the line of
    least largest residual over its bound."""
    h, delay = _training(h, delay)
    tau = _finite("tau", tau)
    if tau <= 0:
        raise ValueError(f"tau must be positive, got {tau}")
    if np.any(delay <= 0):
        raise ValueError(f"training delays must be positive, got {delay.tolist()}")
    weight = weights(delay, pct, ps)

    model = lmfit.Model(effort_delay, independent_vars=["h", "tau"])
    parameters = model.make_params(g=dict(value=1.0, min=G_FLOOR), p=dict(value=1.0, min=0.0))
    result = model.fit(delay, parameters, h=h, tau=tau, weights=weight, method="least_squares")
    if not result.success:
        raise ValueError(f"effort fit did not converge: {result.message}")
    g, p = result.params["g"], result.params["p"]
    found = _result(h, delay, tau, g.value, p.value, _stderr(g), _stderr(p), WEIGHTED)
    if all(within(predict(found, load), actual, pct, ps) for load, actual in zip(h, delay)):
        return found

    # Weighted least squares spends the error by its square, so a delay that bends below h = 1.5 can still leave the
    # line past one bound while a line of least largest share holds every point
    def shares(values):
        return (delay - effort_delay(h, tau, values["g"].value, values["p"].value)) * weight

    start = lmfit.Parameters()
    start.add("g", value=g.value, min=G_FLOOR)
    start.add("p", value=p.value, min=0.0)
    best = None
    for _ in range(MINIMAX_RESTARTS):
        result = lmfit.minimize(shares, start, method="nelder", reduce_fcn=_largest,
                                options={"xatol": 1e-10, "fatol": 1e-12, "maxiter": 20_000})
        if best is None or _largest(shares(result.params)) < _largest(shares(best)) - 1e-12:
            best = result.params
        start = best.copy()
    # a minimax line has no least-squares standard errors
    return _result(h, delay, tau, best["g"].value, best["p"].value, None, None, MINIMAX)


MINIMAX_RESTARTS = 3  # Nelder-Mead restarted from its own end, since the largest share has corners


def _largest(values):
    return float(np.max(np.abs(values)))


def _result(h, delay, tau, g, p, g_stderr, p_stderr, estimator):
    residuals = delay - effort_delay(h, tau, g, p)
    spread = float(np.sum((delay - delay.mean()) ** 2))
    r2 = 1.0 - float(np.sum(residuals ** 2)) / spread if spread > 0 else math.nan
    return EffortFit(g=float(g), p=float(p), g_stderr=g_stderr, p_stderr=p_stderr, r2=r2, tau=tau, h=h, delay=delay,
                     residuals=residuals, estimator=estimator)


def training(fit, pct=BOUND_PCT, ps=BOUND_PS):
    """The fit played back at its own training points."""
    return playback(fit, fit.h, fit.delay, pct, ps)


def predict(fit, h):
    delay = effort_delay(np.asarray(h, dtype=float), fit.tau, fit.g, fit.p)
    return float(delay) if delay.ndim == 0 else delay


# PLAYBACK GATE
def bound(measured, pct=BOUND_PCT, ps=BOUND_PS):
    return max(pct / 100.0 * abs(measured), ps * 1e-12)


def within(predicted, measured, pct=BOUND_PCT, ps=BOUND_PS):
    return abs(predicted - measured) <= bound(measured, pct, ps) * (1.0 + ROUNDING)


def playback(fit, h, measured, pct=BOUND_PCT, ps=BOUND_PS):
    h = np.asarray(h, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if h.ndim != 1 or h.shape != measured.shape or h.size == 0:
        raise ValueError(f"h and measured must be 1-D of one nonzero length, got {h.shape} and {measured.shape}")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(measured))):
        raise ValueError("h and measured must be finite (NaN or inf found)")
    if np.any(h <= 0) or np.any(measured <= 0):
        raise ValueError("playback needs positive h and positive measured delays")
    if not (pct >= 0 and ps >= 0 and pct + ps > 0):
        raise ValueError(f"pct and ps must not be negative, and one must be positive, got {pct} and {ps}")

    points = []
    for load, actual in zip(h.tolist(), measured.tolist()):
        expected = predict(fit, load)
        error = expected - actual
        points.append(PlaybackPoint(h=load, predicted=expected, measured=actual, error_s=error,
                                    error_pct=100.0 * error / actual, ok=within(expected, actual, pct, ps),
                                    bound_s=bound(actual, pct, ps)))
    return points


def worst(points):
    if not points:
        raise ValueError("no playback points")

    # A minimax line leaves its largest shares equal to the optimiser's tolerance, and the last digits of a run
    # differ between machines, so shares within TIE of the largest are one tie, which goes to the smaller h
    largest = max(point.ratio for point in points)
    tied = [point for point in points if point.ratio >= largest * (1.0 - TIE)]
    return min(tied, key=lambda point: point.h)


# FANOUT COPIES
def fanout_h(copies, c_pin_output_edge, c_pin_input_edge):
    if isinstance(copies, bool) or not isinstance(copies, (int, np.integer)) or copies < 1:
        raise ValueError(f"copies must be a whole number of at least 1, got {copies!r}")
    load = _finite("output-edge capacitance", c_pin_output_edge)
    drive = _finite("input-edge capacitance", c_pin_input_edge)
    if load <= 0 or drive <= 0:
        raise ValueError(f"pin capacitances must be positive, got {load} and {drive}")
    return copies * load / drive
