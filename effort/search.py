import math

RESOLUTION = 0.25e-12  # width of a search's last bracket, whose passing end is written
PROBE_LIMIT = 16  # probes of one search, its ends and any widening included
SPAN = 2.0e-9  # first bracket of a table's first entry: this far either side of the clock edge
NEIGHBOUR_HALF = 20e-12  # first bracket of a later entry: this far either side of its neighbours' value
# Every offset probed is a whole number of femtoseconds, so that a value written with seven significant digits gives
# back the very deck that found it
QUANTUM = 1e-15
WIDENING = 3  # each move of an end that has the wrong verdict goes this many times as far as the last
PUSH_OUT_FLOOR = 0.1e-12  # a push-out below this is taken as this for the logarithm


class SearchError(ValueError):
    pass


def quantized(offset):
    # written through its decimal text, so that the float is the one that reading that text gives back
    return float(f"{round(offset / QUANTUM)}e-15")


class Verdict:
    """A probe's verdict, with the figure that false position works on where the probe has one, and the margin of a
    capture probe's clock-to-Q from its criterion (s), by which a check point's verdict is a tie."""

    __slots__ = ("violated", "figure", "margin")

    def __init__(self, violated, figure=None, margin=None):
        if not isinstance(violated, bool):
            raise SearchError(f"a verdict of {violated!r} is neither violated nor passing")
        for name, value in (("figure", figure), ("margin", margin)):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise SearchError(f"a probe {name} of {value!r} is not a number")
        if figure is not None and (figure > 0) != violated:
            raise SearchError(f"figure {figure!r} disagrees with the verdict {'violated' if violated else 'passing'}")
        self.violated, self.figure, self.margin = violated, figure, margin

    def __repr__(self):
        return f"Verdict({self.violated}, {self.figure!r}, {self.margin!r})"


def push_out_verdict(delay, reference, pct):
    """A capture probe's verdict by the push-out rule, with the logarithm of the push-out over the allowed push-out as
    its figure: a push-out shrinks about exponentially with the offset, so the figure is near a straight line.

    delay is None where Q had no edge or was still moving when the probe ended: violated, with no figure."""
    if not isinstance(reference, (int, float)) or not math.isfinite(reference) or reference <= 0:
        raise SearchError(f"relaxed clock-to-Q of {reference!r} s cannot set a criterion")
    if not isinstance(pct, (int, float)) or not math.isfinite(pct) or pct <= 0:
        raise SearchError(f"a push-out of {pct!r}% is no criterion")
    if delay is None:
        return Verdict(True)
    if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
        raise SearchError(f"probe clock-to-Q of {delay!r} s is not a delay")
    criterion = reference * (1 + pct / 100)
    allowed = criterion - reference
    violated = delay > criterion
    figure = math.log(max(delay - reference, PUSH_OUT_FLOOR) / allowed)
    # the floor can put a barely violated probe's logarithm at or below zero; the verdict rules
    if violated and figure <= 0:
        figure = None
    elif not violated and figure > 0:
        figure = 0.0
    return Verdict(violated, figure, delay - criterion)


class Search:
    """The offset where a probe turns from passing to violated, one probe at a time, so that many searches run side
    by side in the worker pool.

    Both ends of the first bracket are probed in the first round. An end with the wrong verdict moves outwards, by the
    bracket's width and then WIDENING times as far each time, up to the span. The bracket then narrows: by false position with
    the Illinois rule where both ends have a figure, else by halving. A step that lands within the resolution of an
    end is placed at the resolution from it, so that a good estimate closes the bracket at once. The search is done
    when the bracket is at most the resolution wide, and its result is the passing end. More than limit probes fail,
    so a wide bracket is never a result."""

    def __init__(self, passing, failing, name, span=None, resolution=RESOLUTION, limit=PROBE_LIMIT):
        if not (resolution > 0 and limit >= 2):
            raise SearchError(f"{name}: a search needs a resolution above zero and two probes, got {resolution!r} "
                              f"and {limit!r}")
        passing, failing = quantized(passing), quantized(failing)
        if passing == failing:
            raise SearchError(f"{name}: a bracket from {passing!r} to itself has no width")
        self.name = name
        self.sign = 1.0 if passing > failing else -1.0
        span = (passing, failing) if span is None else (quantized(span[0]), quantized(span[1]))
        if (span[0] - passing) * self.sign < 0 or (failing - span[1]) * self.sign < 0:
            raise SearchError(f"{name}: bracket {passing!r} to {failing!r} lies outside its span {span!r}")
        self.span = span
        self.resolution, self.limit = resolution, limit
        self.passing, self.failing = passing, failing
        self.figures = {"passing": None, "failing": None}
        self.scale = {"passing": 1.0, "failing": 1.0}
        self.retained = None
        self.step = abs(passing - failing)
        self.trail = []
        self.asked = [passing, failing]
        self.bracketed = False

    # STATE
    @property
    def probes(self):
        return len(self.trail)

    @property
    def done(self):
        return self.bracketed and abs(self.passing - self.failing) <= self.resolution * (1 + 1e-9)

    @property
    def result(self):
        if not self.done:
            raise SearchError(f"{self.name}: the search is not finished")
        return self.passing

    def offsets(self):
        """The offsets to probe in this round: both first ends, then one at a time; none once done."""
        if self.done:
            return []
        if not self.asked:
            if self.probes >= self.limit:
                raise SearchError(f"{self.name}: bracket {self.failing * 1e12:.3f} to {self.passing * 1e12:.3f} ps "
                                  f"still wider than {self.resolution * 1e12:g} ps after {self.limit} probes: "
                                  + ", ".join(f"{offset * 1e12:.3f} ps {'violated' if verdict.violated else 'passes'}"
                                              for offset, verdict in self.trail))
            self.asked = [self._next()]
        return list(self.asked)

    def record(self, offset, verdict):
        if not isinstance(verdict, Verdict):
            raise SearchError(f"{self.name}: probe at {offset!r} gave {verdict!r}, not a verdict")
        if offset not in self.asked:
            raise SearchError(f"{self.name}: probe at {offset!r} was not one asked for")
        self.asked.remove(offset)
        self.trail.append((offset, verdict))
        if not self.bracketed:
            self._widen(offset, verdict)
            return
        end = "failing" if verdict.violated else "passing"
        other = "passing" if end == "failing" else "failing"
        setattr(self, end, offset)
        self.figures[end] = verdict.figure
        self.scale[end] = 1.0
        # Illinois: an end kept twice running counts half as much in the next false position
        if self.retained == other:
            self.scale[other] *= 0.5
        self.retained = other

    # BRACKET
    def _widen(self, offset, verdict):
        if self.asked:
            # the other end of the first round is still out
            self._end_verdict(offset, verdict)
            return
        self._end_verdict(offset, verdict)
        passing_ok = self._verdict_at(self.passing) is False
        failing_ok = self._verdict_at(self.failing) is True
        if passing_ok and failing_ok:
            self.bracketed = True
            return
        if not passing_ok and not failing_ok:
            raise SearchError(f"{self.name}: the passing end {self.passing * 1e12:.3f} ps is violated and the "
                              f"failing end {self.failing * 1e12:.3f} ps passes")
        if not passing_ok:
            self.failing, self.figures["failing"] = self.passing, self.figures["passing"]
            limit = self.span[0]
            if self.passing == limit:
                raise SearchError(f"{self.name}: violated at {limit * 1e12:.3f} ps, the end of the span")
            self.passing = self._towards(self.passing, limit, self.sign)
        else:
            self.passing, self.figures["passing"] = self.failing, self.figures["failing"]
            limit = self.span[1]
            if self.failing == limit:
                raise SearchError(f"{self.name}: passes at {limit * 1e12:.3f} ps, the end of the span")
            self.failing = self._towards(self.failing, limit, -self.sign)
        self.asked = [self.passing if not passing_ok else self.failing]

    def _towards(self, offset, limit, direction):
        # three times as far each time: within 16 probes this reaches 540 ps past a first bracket of 40 ps, where
        # doubling reaches 300 ps
        moved = quantized(offset + direction * self.step)
        self.step *= WIDENING
        return limit if (moved - limit) * direction > 0 else moved

    def _end_verdict(self, offset, verdict):
        if offset == self.passing:
            self.figures["passing"] = verdict.figure
        if offset == self.failing:
            self.figures["failing"] = verdict.figure

    def _verdict_at(self, offset):
        found = [verdict.violated for probed, verdict in self.trail if probed == offset]
        return found[-1] if found else None

    # NARROWING
    def _next(self):
        r = self.resolution
        width = abs(self.passing - self.failing)
        if width <= 2 * r:
            return self._inside((self.passing + self.failing) / 2)
        passing_figure, failing_figure = self.figures["passing"], self.figures["failing"]
        if passing_figure is not None and failing_figure is not None:
            high = failing_figure * self.scale["failing"]
            low = passing_figure * self.scale["passing"]
            x = self.failing + (self.passing - self.failing) * high / (high - low)
        else:
            x = (self.passing + self.failing) / 2
        if (x - self.failing) * self.sign < r:
            x = self.failing + self.sign * r
        elif (self.passing - x) * self.sign < r:
            x = self.passing - self.sign * r
        return self._inside(x)

    def _inside(self, x):
        x = quantized(x)
        if (x - self.failing) * self.sign <= 0 or (self.passing - x) * self.sign <= 0:
            raise SearchError(f"{self.name}: no offset left between {self.failing!r} and {self.passing!r}")
        return x


def run(verdict, search):
    """One search run probe by probe, for tests and single entries: its result and trail."""
    while offsets := search.offsets():
        for offset in offsets:
            search.record(offset, verdict(offset))
    return search.result, search.trail


def from_span(name, limits=(SPAN, -SPAN)):
    """A search over the whole span: limits are its passing and its failing end."""
    return Search(limits[0], limits[1], name)


def around(value, name, limits=(SPAN, -SPAN), half=NEIGHBOUR_HALF):
    """A search that starts half either side of an expected value, inside the limits (passing end, failing end), and
    may widen up to them."""
    sign = 1.0 if limits[0] > limits[1] else -1.0
    passing, failing = value + sign * half, value - sign * half
    if (passing - limits[0]) * sign > 0:
        passing, failing = limits[0], limits[0] - sign * 2 * half
    if (limits[1] - failing) * sign > 0:
        passing, failing = limits[1] + sign * 2 * half, limits[1]
    return Search(passing, failing, name, span=limits)


# CI CONFIRMATION
def confirmation_offsets(value, resolution=RESOLUTION):
    """The two probes that confirm a written value: at the value, which must pass, and the resolution short of it,
    which must be violated. They are the last bracket of a search that writes that value."""
    return quantized(value), quantized(value - resolution)


def confirmed(at_value, short):
    for verdict in (at_value, short):
        if not isinstance(verdict, Verdict):
            raise SearchError(f"{verdict!r} is not a verdict")
    return not at_value.violated and short.violated
