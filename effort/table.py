import bisect
import math

from effort.fit import within


# INPUT CHECKS
def _index(index, name="index"):
    points = [float(value) for value in index]
    if not points:
        raise ValueError(f"{name} is empty")
    if not all(math.isfinite(value) for value in points):
        raise ValueError(f"{name} must be finite, got {points}")
    if any(upper <= lower for lower, upper in zip(points, points[1:])):
        raise ValueError(f"{name} must rise strictly, got {points}")
    return points


def _grid(values, rows, columns, name="values"):
    try:
        grid = [[float(value) for value in row] for row in values]
    except TypeError:
        raise ValueError(f"{name} must be {rows} rows of {columns} numbers") from None
    if len(grid) != rows or any(len(row) != columns for row in grid):
        lengths = sorted({len(row) for row in grid})
        raise ValueError(f"{name} must be {rows} by {columns}, got {len(grid)} rows of lengths {lengths}")
    if not all(math.isfinite(value) for row in grid for value in row):
        raise ValueError(f"{name} must be finite (NaN or inf found)")
    return grid


def _point(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


# LOOKUP
# Outside the index the end interval is used, so lookups extrapolate linearly as OpenSTA does
def _interval(points, value):
    if len(points) == 1:
        return 0, 0.0
    lower = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
    return lower, (value - points[lower]) / (points[lower + 1] - points[lower])


def _bilinear(index_1, index_2, grid, x, y):
    i, dx = _interval(index_1, x)
    j, dy = _interval(index_2, y)
    i_upper = min(i + 1, len(index_1) - 1)
    j_upper = min(j + 1, len(index_2) - 1)
    return ((1 - dx) * (1 - dy) * grid[i][j] + dx * (1 - dy) * grid[i_upper][j]
            + (1 - dx) * dy * grid[i][j_upper] + dx * dy * grid[i_upper][j_upper])


def interpolate(index_1, index_2, values, x, y):
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    grid = _grid(values, len(index_1), len(index_2))
    return _bilinear(index_1, index_2, grid, _point("x", x), _point("y", y))


def interpolate_1d(index, values, x):
    index = _index(index)
    row = _grid([values], 1, len(index))[0]
    i, dx = _interval(index, _point("x", x))
    upper = min(i + 1, len(index) - 1)
    return (1 - dx) * row[i] + dx * row[upper]


# REFINEMENT
def centres(index):
    points = _index(index)
    if len(points) < 2:
        raise ValueError("an index needs at least two points to have an interval")
    return [(lower + upper) / 2 for lower, upper in zip(points, points[1:])]


def misses(index_1, index_2, values, centre_values, pct=2.5, ps=1.0, unit=1e-9):
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    grid = _grid(values, len(index_1), len(index_2))
    rows = centres(index_1)
    columns = centres(index_2)
    simulated = _grid(centre_values, len(rows), len(columns), "centre_values")
    if not (pct >= 0 and ps >= 0 and unit > 0):
        raise ValueError(f"pct and ps must not be negative and unit must be positive, got {pct}, {ps}, {unit}")

    found = []
    for i, x in enumerate(rows):
        for j, y in enumerate(columns):
            interpolated = _bilinear(index_1, index_2, grid, x, y)
            actual = simulated[i][j]
            if not within(interpolated * unit, actual * unit, pct, ps):
                found.append((i, j, interpolated - actual))
    return found


def refined_index(index, intervals):
    points = _index(index)
    chosen = set()
    for interval in intervals:
        if isinstance(interval, bool) or int(interval) != interval or not 0 <= interval < len(points) - 1:
            raise ValueError(f"interval {interval!r} is not in an index of {len(points)} points")
        chosen.add(int(interval))
    return sorted(set(points) | {(points[k] + points[k + 1]) / 2 for k in chosen})


def insert_points(index_1, index_2, miss_list):
    rows = [i for i, _, _ in miss_list]
    columns = [j for _, j, _ in miss_list]
    return refined_index(index_1, rows), refined_index(index_2, columns)


# GRIDS
def geometric(low, high, count):
    low = _point("low", low)
    high = _point("high", high)
    if isinstance(count, bool) or int(count) != count or count < 2:
        raise ValueError(f"a grid needs a whole count of at least 2, got {count!r}")
    if not 0 < low < high:
        raise ValueError(f"a geometric grid needs 0 < low < high, got {low} and {high}")

    count = int(count)
    ratio = high / low
    inner = [low * ratio ** (k / (count - 1)) for k in range(1, count - 1)]
    return [low] + inner + [high]
