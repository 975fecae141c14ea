import numpy

SETTLE_FRACTION = 0.02
STOP_ROUNDING = 1e-6  # relative rounding of a transient's stop time in the analysis line


class MeasureError(RuntimeError):
    pass


class Thresholds:
    """Switching and slew levels as fractions of the supply, from the kit header."""

    def __init__(self, header, vdd):
        self.vdd = vdd
        self.input_rise = header.input_threshold_pct_rise / 100
        self.input_fall = header.input_threshold_pct_fall / 100
        self.output_rise = header.output_threshold_pct_rise / 100
        self.output_fall = header.output_threshold_pct_fall / 100
        self.lower_rise = header.slew_lower_threshold_pct_rise / 100
        self.upper_rise = header.slew_upper_threshold_pct_rise / 100
        self.lower_fall = header.slew_lower_threshold_pct_fall / 100
        self.upper_fall = header.slew_upper_threshold_pct_fall / 100
        self.derate = header.slew_derate_from_library

    def as_dict(self):
        return dict(vars(self))


def crossing(time, wave, level, rising, start, stop):
    """First time in [start, stop] where wave crosses level in the given direction."""
    low = numpy.searchsorted(time, start)
    # one sample past stop, so a crossing between the last sample and stop is found
    high = numpy.searchsorted(time, stop, side="right") + 1
    segment = wave[max(low - 1, 0):high]
    times = time[max(low - 1, 0):high]
    if rising:
        hits = numpy.nonzero((segment[:-1] < level) & (segment[1:] >= level))[0]
    else:
        hits = numpy.nonzero((segment[:-1] > level) & (segment[1:] <= level))[0]
    for index in hits:
        t0, t1 = times[index], times[index + 1]
        v0, v1 = segment[index], segment[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= when <= stop:
            return float(when)
    return None


def value_at(time, wave, when):
    return float(numpy.interp(when, time, wave))


def charge(time, current, start, stop):
    """Charge delivered by a source between start and stop (ngspice gives source current into its + node)."""
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(-numpy.trapezoid(numpy.interp(grid, time, current), grid))


def excursion_figures(time, out, vdd, input_cross, edge_start, window_end, fraction):
    """Delay from the input's crossing to the output's move by fraction of the supply from its level at the edge.

    A three-state output that is turned off and pulled towards the opposite rail moves away from its driven level,
    which need not be a rail; the pull sets the direction. There is no slew, because the move is set by the pull."""
    if not 0 < fraction < 0.5:
        raise MeasureError(f"an excursion of {fraction!r} of the supply cannot be measured")
    before = value_at(time, out, edge_start)
    rising = before < 0.5 * vdd
    level = before + fraction * vdd if rising else before - fraction * vdd
    cross = crossing(time, out, level, rising, edge_start, window_end)
    if cross is None:
        return {"switched": True, "rising": rising, "settled": False}
    return {"switched": True, "rising": rising, "delay": cross - input_cross, "settled": True, "from": before}


def keep_figures(time, out, held, stop):
    """Largest excursion of an output that must keep its level, from that level, over the run up to stop.

    A probe that expects Q to keep its value waits for no edge, so this figure always exists (design review C5)."""
    if not numpy.isfinite(held):
        raise MeasureError(f"held level {held!r} V is not a level")
    inside = time <= stop
    # the transient's stop is written with seven digits, so its last sample may fall short of stop by that rounding
    if not inside.any() or time[-1] < stop * (1 - STOP_ROUNDING):
        raise MeasureError(f"no run up to {stop!r} s to measure an excursion over")
    deviation = numpy.abs(out[inside] - held)
    index = int(numpy.argmax(deviation))
    return {"switched": False, "keep": True, "held": float(held), "excursion": float(deviation[index]),
            "at": float(time[inside][index]), "settled": True}


def mean_current(time, current, start, stop):
    """Mean current that a supply delivers between start and stop (ngspice gives source current into its + node)."""
    if not stop > start or time[-1] < stop:
        raise MeasureError(f"no run over the quiet window {start!r} to {stop!r} s")
    return charge(time, current, start, stop) / (stop - start)


def edge_figures(vectors, thresholds, related, outputs, edge_start, ramp, window_end, rising, history=False,
                 excursion=None, expect=None, keep=None):
    """Delay, slew and charges of one input edge; outputs that do not switch are reported as such.

    expect gives the level (0 or 1) where an output must end after the edge. Such an output that has not switched
    and does not stand at that level is not settled, so the caller widens the window: a slow output has not started
    to move yet. One that already stood there, as after an opposite edge that never moved it, has not switched.

    In a history run an output may not have reached its rail when the edge starts, and then only its level is
    reported, because neither a delay nor a 20% to 80% slew of a partial swing is the figure that the study compares.

    keep gives the level (0 or 1) that an output must keep; only its largest excursion from that level is reported."""
    vdd = thresholds.vdd
    time = vectors["time"]
    level = (thresholds.input_rise if rising else thresholds.input_fall) * vdd
    wave = vectors[related.lower()]
    input_cross = crossing(time, wave, level, rising, edge_start, edge_start + ramp * 1.01 + 1e-13)
    if input_cross is None:
        raise MeasureError(f"input {related} did not cross {level:.3f} V in its ramp")
    figures = {"input_cross": input_cross}
    for pin in outputs:
        out = vectors[pin.lower()]
        if keep is not None:
            if keep.get(pin) not in (0, 1):
                raise MeasureError(f"output {pin} is to keep level {keep.get(pin)!r}, not 0 or 1")
            figures[pin] = keep_figures(time, out, keep[pin] * vdd, window_end)
            continue
        if excursion is not None:
            figures[pin] = excursion_figures(time, out, vdd, input_cross, edge_start, window_end, excursion)
            continue
        before = value_at(time, out, edge_start)
        after = value_at(time, out, window_end)
        if history and min(abs(before), abs(vdd - before)) > SETTLE_FRACTION * vdd:
            figures[pin] = {"switched": True, "rising": after > before, "settled": True, "off_rail": before}
            continue
        result = {"switched": False, "settled": True}
        if abs(after - before) > 0.5 * vdd:
            out_rising = after > before
            threshold = (thresholds.output_rise if out_rising else thresholds.output_fall) * vdd
            cross = crossing(time, out, threshold, out_rising, edge_start, window_end)
            if out_rising:
                low, high = thresholds.lower_rise * vdd, thresholds.upper_rise * vdd
                first = crossing(time, out, low, True, edge_start, window_end)
                second = crossing(time, out, high, True, edge_start, window_end)
            else:
                low, high = thresholds.upper_fall * vdd, thresholds.lower_fall * vdd
                first = crossing(time, out, low, False, edge_start, window_end)
                second = crossing(time, out, high, False, edge_start, window_end)
            target = vdd if out_rising else 0.0
            if cross is None or first is None or second is None:
                # still moving at the end of the window: the caller extends the window
                figures[pin] = {"switched": True, "rising": out_rising, "settled": False}
                continue
            result = {
                "switched": True,
                "rising": out_rising,
                "delay": cross - input_cross,
                "slew": (second - first) / thresholds.derate,
                "settled": abs(after - target) <= SETTLE_FRACTION * vdd,
            }
        else:
            rail = vdd if before > 0.5 * vdd else 0.0
            result["settled"] = abs(after - rail) <= SETTLE_FRACTION * vdd and abs(before - rail) <= SETTLE_FRACTION * vdd
            final = (expect or {}).get(pin)
            if final not in (None, 0, 1):
                raise MeasureError(f"output {pin} is expected to end at level {final!r}, not 0 or 1")
            if final is not None and abs(after - final * vdd) > SETTLE_FRACTION * vdd:
                result["settled"] = False
        figures[pin] = result
    figures["supply_charge"] = charge(time, vectors["i(vvpwr)"], edge_start, window_end)
    figures["input_charge"] = charge(time, vectors[f"i(v{related.lower()})"], edge_start, window_end)
    figures["input_charge_half"] = charge(time, vectors[f"i(v{related.lower()})"], edge_start, input_cross)
    return figures


def tran_figures(vectors, thresholds, spec):
    """Figures of the measured edges of a general or fanout bench transient."""
    edges = []
    for edge in spec["edges"]:
        edges.append(edge_figures(vectors, thresholds, spec["related"], spec["outputs"], edge["start"],
                                  edge["ramp"], edge["end"], edge["rising"], spec.get("history", False),
                                  spec.get("excursion"), spec.get("expect"), spec.get("keep")))
    return {"edges": edges}


def settled(figures):
    return all(item["settled"] for edge in figures["edges"] for key, item in edge.items() if isinstance(item, dict))
