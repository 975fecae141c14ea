import math
from dataclasses import dataclass

import lmfit
import numpy as np

G_FLOOR = 1e-6  # g must stay positive, and lmfit bounds are inclusive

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
def fit_tau(h, delay):
    h, delay = _training(h, delay)

    (slope, intercept), covariance = np.polyfit(h, delay, 1, cov=True)
    if slope <= 0:
        raise ValueError(f"delay does not rise with h (slope {slope:.3e} s), so tau is undefined")
    return float(slope), float(intercept), float(math.sqrt(covariance[0, 0]))


def effort_delay(h, tau, g, p):
    return tau * (g * h + p)


def fit_effort(h, delay, tau):
    h, delay = _training(h, delay)
    tau = _finite("tau", tau)
    if tau <= 0:
        raise ValueError(f"tau must be positive, got {tau}")

    model = lmfit.Model(effort_delay, independent_vars=["h", "tau"])
    parameters = model.make_params(g=dict(value=1.0, min=G_FLOOR), p=dict(value=1.0, min=0.0))

    # Residuals are weighted by 1/tau so the solver sees numbers near one rather than 1e-11 s,
    # which it would take as converged before the first step.
    result = model.fit(delay, parameters, h=h, tau=tau, weights=np.full(h.size, 1.0 / tau),
                       method="least_squares")
    if not result.success:
        raise ValueError(f"effort fit did not converge: {result.message}")

    g = result.params["g"]
    p = result.params["p"]
    fitted = effort_delay(h, tau, g.value, p.value)
    residuals = delay - fitted
    spread = float(np.sum((delay - delay.mean()) ** 2))
    r2 = 1.0 - float(np.sum(residuals ** 2)) / spread if spread > 0 else math.nan
    return EffortFit(g=float(g.value), p=float(p.value), g_stderr=_stderr(g), p_stderr=_stderr(p), r2=r2,
                     tau=tau, h=h, delay=delay, residuals=residuals)


def predict(fit, h):
    delay = effort_delay(np.asarray(h, dtype=float), fit.tau, fit.g, fit.p)
    return float(delay) if delay.ndim == 0 else delay


# PLAYBACK GATE
def bound(measured, pct=5.0, ps=2.0):
    return max(pct / 100.0 * abs(measured), ps * 1e-12)


def within(predicted, measured, pct=5.0, ps=2.0):
    return abs(predicted - measured) <= bound(measured, pct, ps) * (1.0 + ROUNDING)


def playback(fit, h, measured, pct=5.0, ps=2.0):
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

    # Ties go to the larger error in seconds, then to the smaller h, so list order never matters
    return max(points, key=lambda point: (point.ratio, abs(point.error_s), -point.h))


# FANOUT COPIES
def fanout_h(copies, c_pin_output_edge, c_pin_input_edge):
    if isinstance(copies, bool) or not isinstance(copies, (int, np.integer)) or copies < 1:
        raise ValueError(f"copies must be a whole number of at least 1, got {copies!r}")
    load = _finite("output-edge capacitance", c_pin_output_edge)
    drive = _finite("input-edge capacitance", c_pin_input_edge)
    if load <= 0 or drive <= 0:
        raise ValueError(f"pin capacitances must be positive, got {load} and {drive}")
    return copies * load / drive
