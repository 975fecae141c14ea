"""What the second simulations of flip-flop constraints share: one ngspice run with one flop per probe, stepped in a
quarter of the bisection's resolution either side of the written value."""
VDD = 1.8
STEP = 0.25e-12  # sweep step, a quarter of the bisection's resolution
SPAN = 8  # sweep points either side of the written value
START = 1.0e-9  # clock edge of the sweep
TAIL = 1.5e-9  # run time after the clock edge
MAX_STEP = 1e-12
RESOLUTION = 1e-12  # the bisection's, and the bound of a sweep's crossing against the written value


def ramp_source(name, node, points):
    return f"v{name} {node} 0 PWL(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def offsets_around(written):
    return [written + k * STEP for k in range(-SPAN, SPAN + 1)]


def least_passing(offsets, passes):
    """The least offset from which every probe passes."""
    passing = [offset for offset, ok in zip(offsets, passes) if ok]
    assert passing, "no probe of the sweep passes"
    least = min(passing)
    assert all(ok for offset, ok in zip(offsets, passes) if offset >= least), "the sweep passes, fails and passes"
    return least
