import itertools
import math

from . import table
from .fit import within
from .search import RESOLUTION, Verdict, quantized

ROUNDS = 3  # rounds of insertion, after which the last grid is checked once more and its misses searched
HOLDS, FAILS, TIE = "holds", "fails", "tie"


class RefineError(ValueError):
    pass


def half_bound(value, pct, ps):
    """Half the bound at an interpolated value: where the two probes of a check point go either side of it."""
    if not (pct > 0 and ps > 0):
        raise RefineError(f"a bound of {pct!r}% or {ps!r} ps is no bound")
    return max(abs(value) * pct / 100, ps * 1e-12)


def classify(upper, lower, tie=RESOLUTION):
    """Verdict of one table at one check point from each search's probe at the interpolated value plus and less half
    the bound: the table's entry there is the largest of its searches, so it holds when every probe above passes and
    some probe below is violated. A capture probe whose clock-to-Q lies within tie of its criterion is a tie."""
    if not upper or len(upper) != len(lower):
        raise RefineError(f"a check needs one probe above and one below for each search, got {len(upper)} and "
                          f"{len(lower)}")
    for verdict in list(upper) + list(lower):
        if not isinstance(verdict, Verdict):
            raise RefineError(f"{verdict!r} is not a verdict")
    if any(verdict.margin is not None and abs(verdict.margin) <= tie for verdict in list(upper) + list(lower)):
        return TIE
    if all(not verdict.violated for verdict in upper) and any(verdict.violated for verdict in lower):
        return HOLDS
    return FAILS


class Grid:
    """One constraint group's grid (index_1 the related pin's transition, index_2 the constrained pin's, none for a
    pulse width) and, for each of its tables, the value of each of that table's searches at every grid point. A
    table's entry is the largest of its searches."""

    def __init__(self, name, index_1, index_2, searches):
        self.name = name
        self.index_1 = self._axis(index_1, "index_1")
        self.index_2 = None if index_2 is None else self._axis(index_2, "index_2")
        if not searches or any(not keys for keys in searches.values()):
            raise RefineError(f"{name}: every table needs at least one search")
        self.searches = {table_name: list(keys) for table_name, keys in searches.items()}
        self.values = {}

    def _axis(self, values, what):
        points = [float(value) for value in values]
        if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
            raise RefineError(f"{self.name}: {what} must rise through at least two points, got {points}")
        return points

    @property
    def two_dimensional(self):
        return self.index_2 is not None

    def points(self):
        if self.two_dimensional:
            return list(itertools.product(self.index_1, self.index_2))
        return [(x, None) for x in self.index_1]

    # VALUES
    def set(self, table_name, key, point, value):
        if key not in self.searches.get(table_name, ()):
            raise RefineError(f"{self.name}: {table_name} has no search {key!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RefineError(f"{self.name} {table_name} {key} at {point}: {value!r} is not a value")
        self.values[(table_name, key, point)] = float(value)

    def value(self, table_name, key, point):
        try:
            return self.values[(table_name, key, point)]
        except KeyError:
            raise RefineError(f"{self.name} {table_name} {key} has no value at {point}") from None

    def missing(self):
        """Grid points where some search has no value yet."""
        return [point for point in self.points()
                if any((table_name, key, point) not in self.values
                       for table_name, keys in self.searches.items() for key in keys)]

    def entry(self, table_name, point):
        return max(self.value(table_name, key, point) for key in self.searches[table_name])

    def rows(self, table_name, key=None):
        """A table (or one search's values) on the grid: rows by index_1, or one row for a pulse width."""
        def at(point):
            return self.entry(table_name, point) if key is None else self.value(table_name, key, point)
        if not self.two_dimensional:
            return [at((x, None)) for x in self.index_1]
        return [[at((x, y)) for y in self.index_2] for x in self.index_1]

    def interpolate(self, table_name, point, key=None):
        x, y = point
        if not self.two_dimensional:
            return table.interpolate_1d(self.index_1, self.rows(table_name, key), x)
        return table.interpolate(self.index_1, self.index_2, self.rows(table_name, key), x, y)

    # REFINEMENT
    def check_points(self):
        """Where the grid is checked: the midpoint of every interval along every grid line, axis by axis, and the
        centre of every cell, as (point, axes that a row or column through it takes)."""
        middles_1 = [quantized(value) for value in table.centres(self.index_1)]
        if not self.two_dimensional:
            return [((x, None), ("index_1",)) for x in middles_1]
        middles_2 = [quantized(value) for value in table.centres(self.index_2)]
        found = [((x, y), ("index_1",)) for x in middles_1 for y in self.index_2]
        found += [((x, y), ("index_2",)) for x in self.index_1 for y in middles_2]
        found += [((x, y), ("index_1", "index_2")) for x in middles_1 for y in middles_2]
        return found

    def insert(self, failed):
        """A row or a column through every check point that does not hold; returns the new grid points.

        A midpoint along a grid line takes the line across it. A centre lies on a row or column that a midpoint next
        to it takes already, and only a centre that no such line passes takes both."""
        before = set(self.points())
        rows = {x for (x, y), axes in failed if axes == ("index_1",)}
        columns = {y for (x, y), axes in failed if axes == ("index_2",)}
        for (x, y), axes in failed:
            if len(axes) == 2 and x not in rows and y not in columns:
                rows.add(x)
                columns.add(y)
        self.index_1 = sorted(set(self.index_1) | rows)
        if self.two_dimensional:
            self.index_2 = sorted(set(self.index_2) | columns)
        return [point for point in self.points() if point not in before]

    def copy(self):
        other = Grid(self.name, self.index_1, self.index_2, self.searches)
        other.values = dict(self.values)
        return other

    def tables(self):
        return {table_name: self.rows(table_name) for table_name in self.searches}


def predict(grid, table_name, key, point):
    """The value that a search is expected to find at a grid point of the first grid, from the values before it:
    the plane through the three known points behind it, else a straight line along its row or column through the two
    known points before it (one gives its own value)."""
    x, y = point
    i = grid.index_1.index(x)

    def known(a, b):
        if a < 0 or (grid.two_dimensional and b < 0):
            return None
        spot = (grid.index_1[a], grid.index_2[b] if grid.two_dimensional else None)
        return grid.values.get((table_name, key, spot))

    if not grid.two_dimensional:
        guess = extrapolate(x, [(grid.index_1[a], known(a, None)) if a >= 0 else (None, None) for a in (i - 1, i - 2)])
    else:
        j = grid.index_2.index(y)
        corner, up, left = known(i - 1, j - 1), known(i - 1, j), known(i, j - 1)
        if None not in (corner, up, left):
            return up + left - corner
        guess = extrapolate(y, [(grid.index_2[b], known(i, b)) if b >= 0 else (None, None) for b in (j - 1, j - 2)])
        if guess is None:
            guess = extrapolate(x, [(grid.index_1[a], known(a, j)) if a >= 0 else (None, None)
                                    for a in (i - 1, i - 2)])
    if guess is None:
        raise RefineError(f"{grid.name} {table_name} {key}: no value before {point} to start from")
    return guess


def extrapolate(at, line):
    """A straight line through the nearer and the farther known point, or the nearer one's value alone."""
    (near_at, near), (far_at, far) = line
    if near is None:
        return None
    if far is None:
        return near
    return near + (near - far) * (at - near_at) / (near_at - far_at)


def wavefront(grid):
    """The grid's points in waves: the first point alone, then each point once the points before it on its row
    and column are known (i + j rising)."""
    waves = {}
    for i, x in enumerate(grid.index_1):
        if grid.two_dimensional:
            for j, y in enumerate(grid.index_2):
                waves.setdefault(i + j, []).append((x, y))
        else:
            waves.setdefault(i, []).append((x, None))
    return [waves[k] for k in sorted(waves)]


def miss(interpolated, searched, pct, ps):
    """A searched point against the table's interpolation: None where it holds the bound, else the error."""
    if within(interpolated, searched, pct, ps):
        return None
    return {"interpolated": interpolated, "searched": searched, "error_s": interpolated - searched,
            "error_pct": 100 * (interpolated - searched) / abs(searched) if searched else math.inf}

