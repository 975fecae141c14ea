"""Flip-flop characterisation: the parts that the constraint, pulse-width and clock-to-Q decks share.

A constraint is found by bisection on the offset between the constrained edge and the clock edge. Each probe is one
transient, and its verdict comes from the decks' measures: a probe that expects a capture is violated when
clock-to-Q is pushed out by more than the cell's violation_delay_degrade_pct over its value with a relaxed edge, or
when Q has no edge at all (design review R2 and C5)."""
import math
import re

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from .header import cell_text

# The constraint groups that carry the push-out criterion in the kit's libraries
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising",
                    "removal_rising", "recovery_falling", "removal_falling", "min_pulse_width")
DEGRADE = "violation_delay_degrade_pct"
PROBES = 12  # probes of one bisection, the two ends of the bracket included
RESOLUTION = 1e-12


class SequentialError(ValueError):
    pass


def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def degrade_pct(text, cell):
    """violation_delay_degrade_pct of a cell, read from its own constraint groups in a Liberty text.

    The kit's header only declares the attribute, so its value is taken from the groups of the cell being
    characterised. A cell with no such group, or whose groups disagree, is an error (design review R1)."""
    try:
        library = parse_liberty("library (kit) {\n" + cell_text(text, cell) + "\n}\n")
    except LibertyParserError as error:
        raise SequentialError(f"{cell} does not parse: {error}") from None
    except ValueError as error:
        raise SequentialError(str(error)) from None
    values = {}
    for pin in library.get_groups("cell")[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kinds = timing.get_attributes("timing_type")
            if len(kinds) != 1 or plain(kinds[0]) not in CONSTRAINT_TYPES:
                continue
            found = timing.get_attributes(DEGRADE)
            where = f"{cell} pin {plain(pin.args[0])} {plain(kinds[0])}"
            if len(found) != 1:
                raise SequentialError(f"{where}: {DEGRADE} given {len(found)} times")
            try:
                value = float(plain(found[0]))
            except (TypeError, ValueError):
                raise SequentialError(f"{where}: {DEGRADE} is {found[0]!r}, not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise SequentialError(f"{where}: {DEGRADE} of {value!r} is not a push-out")
            values[where] = value
    if not values:
        raise SequentialError(f"{cell} has no constraint group with {DEGRADE}")
    if len(set(values.values())) != 1:
        raise SequentialError(f"{cell}: its constraint groups disagree on {DEGRADE}: "
                              + ", ".join(f"{where} {value:g}" for where, value in values.items()))
    return next(iter(values.values()))


def capture_violated(figures, reference, pct):
    """Verdict of a probe that expects Q to take the data: violated when Q has no edge, or when clock-to-Q exceeds the
    relaxed clock-to-Q by more than pct."""
    if not isinstance(reference, (int, float)) or not math.isfinite(reference) or reference <= 0:
        raise SequentialError(f"relaxed clock-to-Q of {reference!r} s cannot set a criterion")
    if not isinstance(figures, dict) or "switched" not in figures:
        raise SequentialError(f"probe figures {figures!r} hold no verdict on Q")
    if not figures["switched"]:
        return True
    delay = figures.get("delay")
    if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
        raise SequentialError(f"probe clock-to-Q of {delay!r} s is not a delay")
    return delay > reference * (1 + pct / 100)


def bisect(violated, passing, failing, resolution=RESOLUTION, probes=PROBES):
    """The offset where a probe turns from passing to violated, as the passing end of a bracket of at most resolution.

    violated(offset) runs one probe. passing and failing are the two ends of the bracket in either order; both are
    probed first and must give the verdicts their names say. More probes than the count allows fail, so an undecided
    bracket is never a result."""
    if not (resolution > 0 and probes >= 2):
        raise SequentialError(f"a bisection needs a resolution above zero and two probes, got {resolution!r}, {probes!r}")
    trail = []

    def probe(offset):
        if len(trail) == probes:
            raise SequentialError(f"bracket {passing!r} to {failing!r} still wider than {resolution!r} after "
                                  f"{probes} probes: {trail}")
        verdict = violated(offset)
        if not isinstance(verdict, bool):
            raise SequentialError(f"probe at {offset!r} gave {verdict!r}, not a verdict")
        trail.append((offset, verdict))
        return verdict

    if probe(passing):
        raise SequentialError(f"the passing end {passing!r} of the bracket is violated")
    if not probe(failing):
        raise SequentialError(f"the failing end {failing!r} of the bracket passes")
    while abs(passing - failing) > resolution:
        middle = (passing + failing) / 2
        if probe(middle):
            failing = middle
        else:
            passing = middle
    return passing, trail
