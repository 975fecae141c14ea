import math

import pytest

from effort.table import centres, geometric, insert_points, interpolate, interpolate_1d, misses, refined_index

# Nine different values, four different corners
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0]
VALUES = [
    [1.0, 2.0, 4.5],
    [1.5, 3.0, 6.0],
    [2.5, 5.5, 9.0],
]


# LOOKUP
def test_grid_points_return_the_table():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert interpolate(SLEWS, LOADS, VALUES, x, y) == VALUES[i][j]


@pytest.mark.parametrize("x, y, expected", [
    # first cell, dx = 0.25, dy = 0.75: 0.1875*1 + 0.0625*1.5 + 0.5625*2 + 0.1875*3
    (1.25, 17.5, 1.96875),
    # last cell in both axes, dx = 0.25, dy = 0.75: 0.1875*3 + 0.0625*5.5 + 0.5625*6 + 0.1875*9
    (2.5, 35.0, 5.96875),
    # on a grid line of one axis only, halfway along the other
    (2.0, 30.0, 4.5),
    (3.0, 20.0, 4.25),
])
def test_bilinear_inside_the_grid(x, y, expected):
    assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y, expected", [
    # past the last point in both axes, dx = dy = 2 in the last cell: 3 - 2*5.5 - 2*6 + 4*9
    (6.0, 60.0, 16.0),
    # before the first point in both axes, dx = dy = -0.5 in the first cell: 2.25*1 - 0.75*1.5 - 0.75*2 + 0.25*3
    (0.5, 5.0, 0.375),
    # past the last slew only, dx = 2 in the last row interval, dy = 0.5: -0.5*1.5 + 1*2.5 - 0.5*3 + 1*5.5
    (6.0, 15.0, 5.75),
    # past the last load only, dx = 0.5, dy = 1.5 in the last column interval: -0.25*2 - 0.25*3 + 0.75*4.5 + 0.75*6
    (1.5, 50.0, 6.625),
])
def test_linear_extrapolation_uses_the_end_interval(x, y, expected):
    assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_a_plane_is_reproduced_everywhere():
    slews = [0.01, 0.03, 0.11, 0.4, 1.5]
    loads = [0.0005, 0.002, 0.009, 0.05]

    def plane(x, y):
        return 0.3 - 0.7 * x + 25.0 * y

    values = [[plane(x, y) for y in loads] for x in slews]
    probes = [-0.2, 0.0, 0.01, 0.02, 0.11, 0.7, 1.5, 3.0]
    for x in probes:
        for y in [-0.01, 0.0005, 0.004, 0.05, 0.2]:
            assert interpolate(slews, loads, values, x, y) == pytest.approx(plane(x, y), rel=1e-12, abs=1e-12)


def test_single_point_axis_is_constant_along_it():
    assert interpolate([0.1], LOADS, [VALUES[0]], 5.0, 30.0) == pytest.approx(3.25)
    assert interpolate(SLEWS, [0.01], [[1.0], [1.5], [2.5]], 3.0, 9.0) == pytest.approx(2.0)


@pytest.mark.parametrize("x, expected", [
    (1.0, 3.0), (1.5, 4.0), (3.0, 4.5), (4.0, 4.0), (6.0, 3.0), (0.0, 1.0),
])
def test_one_dimensional_table(x, expected):
    assert interpolate_1d([1.0, 2.0, 4.0], [3.0, 5.0, 4.0], x) == pytest.approx(expected, rel=1e-12)


# INPUT CHECKS
@pytest.mark.parametrize("index_1, index_2, values, x, y", [
    ([1.0, 4.0, 2.0], LOADS, VALUES, 1.5, 15.0),
    ([1.0, 1.0, 2.0], LOADS, VALUES, 1.5, 15.0),
    (SLEWS, [40.0, 20.0, 10.0], VALUES, 1.5, 15.0),
    (SLEWS, LOADS, VALUES[:2], 1.5, 15.0),
    (SLEWS, LOADS, [[1.0, 2.0, 4.5], [1.5, 3.0], [2.5, 5.5, 9.0]], 1.5, 15.0),
    (SLEWS, LOADS, [1.0, 2.0, 4.5], 1.5, 15.0),
    (SLEWS, LOADS, [[1.0, 2.0, 4.5], [1.5, math.nan, 6.0], [2.5, 5.5, 9.0]], 1.5, 15.0),
    ([1.0, math.nan, 4.0], LOADS, VALUES, 1.5, 15.0),
    ([], LOADS, [], 1.5, 15.0),
    (SLEWS, LOADS, VALUES, math.nan, 15.0),
    (SLEWS, LOADS, VALUES, 1.5, math.inf),
])
def test_bad_tables_raise(index_1, index_2, values, x, y):
    with pytest.raises(ValueError):
        interpolate(index_1, index_2, values, x, y)


def test_bad_one_dimensional_tables_raise():
    with pytest.raises(ValueError):
        interpolate_1d([1.0, 2.0, 4.0], [3.0, 5.0], 1.5)
    with pytest.raises(ValueError):
        interpolate_1d([2.0, 1.0, 4.0], [3.0, 5.0, 4.0], 1.5)
    with pytest.raises(ValueError):
        interpolate_1d([1.0, 2.0, 4.0], [3.0, math.nan, 4.0], 1.5)


# CENTRE CHECK
# Delay table in ns. Interpolated centres are the corner means: 0.0275, 0.06, 0.075 and 0.135 ns.
DELAY_SLEWS = [0.01, 0.05, 0.25]
DELAY_LOADS = [0.0005, 0.004, 0.016]
DELAYS = [
    [0.010, 0.020, 0.060],
    [0.030, 0.050, 0.110],
    [0.090, 0.130, 0.250],
]


def test_centres_are_midpoints():
    assert centres(DELAY_SLEWS) == pytest.approx([0.03, 0.15])
    assert centres([1.0, 2.0, 4.0, 8.0]) == [1.5, 3.0, 6.0]
    with pytest.raises(ValueError):
        centres([1.0])


def test_misses_past_the_bound_on_both_branches():
    simulated = [
        [0.0275 + 0.001001, 0.06 / 1.0251],  # 1.001 ps against 1 ps, 2.51% against 2.5%
        [0.075 / 1.0249, 0.135],  # 2.49%, inside
    ]

    found = misses(DELAY_SLEWS, DELAY_LOADS, DELAYS, simulated)

    assert [(i, j) for i, j, _ in found] == [(0, 0), (0, 1)]
    assert found[0][2] == pytest.approx(-0.001001, rel=1e-9)
    assert found[1][2] == pytest.approx(0.06 - 0.06 / 1.0251, rel=1e-9)


def test_misses_nothing_just_inside_the_bound():
    simulated = [
        [0.0275 + 0.000999, 0.06 / 1.0249],  # 0.999 ps against 1 ps, 2.49% against 2.5%
        [0.075 / 0.9751, 0.135 / 0.9751],  # 2.49% on the other side
    ]

    assert misses(DELAY_SLEWS, DELAY_LOADS, DELAYS, simulated) == []


def test_misses_without_a_picosecond_floor():
    # 0.999 ps is 3.5% of 28.5 ps, a miss once the floor is gone
    simulated = [[0.0275 + 0.000999, 0.06], [0.075, 0.135]]

    assert misses(DELAY_SLEWS, DELAY_LOADS, DELAYS, simulated, ps=0.0) == [(0, 0, pytest.approx(-0.000999))]


def test_misses_in_picosecond_units():
    in_ps = [[value * 1000 for value in row] for row in DELAYS]
    simulated = [[27.5 + 1.001, 60.0], [75.0, 135.0 - 0.999]]

    found = misses(DELAY_SLEWS, DELAY_LOADS, in_ps, simulated, unit=1e-12)

    assert [(i, j) for i, j, _ in found] == [(0, 0)]


def test_misses_rejects_wrong_centre_shape():
    with pytest.raises(ValueError):
        misses(DELAY_SLEWS, DELAY_LOADS, DELAYS, [[0.0275, 0.06]])
    with pytest.raises(ValueError):
        misses(DELAY_SLEWS, DELAY_LOADS, DELAYS, [[0.0275, 0.06], [0.075, math.nan]])


# REFINEMENT
def test_refined_index_inserts_each_midpoint_once():
    assert refined_index([1.0, 2.0, 4.0, 8.0], [2, 0, 2]) == [1.0, 1.5, 2.0, 4.0, 6.0, 8.0]
    assert refined_index([1.0, 2.0, 4.0, 8.0], []) == [1.0, 2.0, 4.0, 8.0]


@pytest.mark.parametrize("intervals", [[3], [-1], [0.5]])
def test_refined_index_rejects_intervals_off_the_index(intervals):
    with pytest.raises(ValueError):
        refined_index([1.0, 2.0, 4.0, 8.0], intervals)


def test_insert_points_adds_a_row_and_a_column_per_miss():
    found = [(0, 1, 0.002), (0, 0, -0.001), (1, 1, 0.004)]

    slews, loads = insert_points([1.0, 2.0, 4.0], [10.0, 20.0, 40.0], found)

    assert slews == [1.0, 1.5, 2.0, 3.0, 4.0]
    assert loads == [10.0, 15.0, 20.0, 30.0, 40.0]


def test_insert_points_with_one_miss():
    slews, loads = insert_points([1.0, 2.0, 4.0], [10.0, 20.0, 40.0], [(1, 0, 0.003)])

    assert slews == [1.0, 2.0, 3.0, 4.0]
    assert loads == [10.0, 15.0, 20.0, 40.0]


# GRIDS
def test_geometric_grid():
    grid = geometric(10e-12, 1.5e-9, 10)

    assert len(grid) == 10
    assert grid[0] == 10e-12
    assert grid[-1] == 1.5e-9
    ratios = [upper / lower for lower, upper in zip(grid, grid[1:])]
    assert ratios == pytest.approx([150 ** (1 / 9)] * 9, rel=1e-12)
    assert geometric(1.0, 8.0, 4) == pytest.approx([1.0, 2.0, 4.0, 8.0], rel=1e-12)
    assert geometric(0.5e-15, 20e-15, 2) == [0.5e-15, 20e-15]


@pytest.mark.parametrize("low, high, count", [
    (1.0, 8.0, 1),
    (8.0, 1.0, 4),
    (0.0, 8.0, 4),
    (1.0, math.nan, 4),
    (1.0, 8.0, 3.5),
])
def test_geometric_rejects_bad_input(low, high, count):
    with pytest.raises(ValueError):
        geometric(low, high, count)
