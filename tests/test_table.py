# ----------------------------------------------------------------------
# test_table.py  NLDM look-up against hand-computed values
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from cinder_shift.table import interpolate, interpolate_1d, interpolate_grid

# ----------------------------------------------------------------------
# Reference table
# ----------------------------------------------------------------------

# Four distinct corners and no bilinear pattern, so a wrong interval or a
# swapped axis moves the answer.
SLEW_NS = [0.1, 0.2, 0.4]
LOAD_PF = [0.1, 0.3, 0.5, 0.9]
VALUES = [
    [1.0, 2.0,  4.0,  7.0],
    [3.0, 5.0,  8.0, 12.0],
    [6.0, 9.0, 15.0, 30.0],
]


def lookup(slew_ns: float, load_pf: float) -> float:
    return interpolate(SLEW_NS, LOAD_PF, VALUES, slew_ns, load_pf)


# ----------------------------------------------------------------------
# Inside the grid
# ----------------------------------------------------------------------

def test_first_interval_off_grid_in_both_axes():
    # row 0 at 0.2: 1 + 0.5*(2-1) = 1.5, row 1: 3 + 0.5*(5-3) = 4
    # slew 0.125: 1.5 + 0.25*(4-1.5) = 2.125
    assert lookup(0.125, 0.2) == pytest.approx(2.125, rel=1e-12)


def test_last_interval_off_grid_in_both_axes():
    # load 0.6 is 0.25 of [0.5, 0.9]: row 1 8 + 0.25*4 = 9, row 2 15 + 0.25*15 = 18.75
    # slew 0.3 is 0.5 of [0.2, 0.4]: 9 + 0.5*(18.75-9) = 13.875
    assert lookup(0.3, 0.6) == pytest.approx(13.875, rel=1e-12)


def test_grid_point_is_exact():
    assert lookup(0.2, 0.5) == 8.0
    assert lookup(0.4, 0.9) == 30.0
    assert lookup(0.1, 0.1) == 1.0


def test_one_point_axis_is_constant():
    # load 0.2 on row [1, 2, 4]: 1.5, whatever the slew
    assert interpolate([0.1], LOAD_PF[:3], [VALUES[0][:3]], 7.0, 0.2) == pytest.approx(1.5, rel=1e-12)
    assert interpolate([0.1], [0.1], [[4.0]], -3.0, 9.0) == 4.0


# ----------------------------------------------------------------------
# Outside the grid
# ----------------------------------------------------------------------

def test_extrapolation_below_slew():
    # column load 0.3, first interval [0.1, 0.2]: 2 + (-0.5)*(5-2) = 0.5
    assert lookup(0.05, 0.3) == pytest.approx(0.5, rel=1e-12)


def test_extrapolation_above_slew():
    # column load 0.3, last interval [0.2, 0.4]: 5 + 1.5*(9-5) = 11
    assert lookup(0.5, 0.3) == pytest.approx(11.0, rel=1e-12)


def test_extrapolation_below_load():
    # row slew 0.2, first interval [0.1, 0.3]: 3 + (-0.5)*(5-3) = 2
    assert lookup(0.2, 0.0) == pytest.approx(2.0, rel=1e-12)


def test_extrapolation_above_load():
    # row slew 0.2, last interval [0.5, 0.9]: 8 + 1.5*(12-8) = 14
    assert lookup(0.2, 1.1) == pytest.approx(14.0, rel=1e-12)


def test_extrapolation_above_both():
    # load 1.1: row 1 14, row 2 15 + 1.5*15 = 37.5
    # slew 0.5: 14 + 1.5*(37.5-14) = 49.25
    assert lookup(0.5, 1.1) == pytest.approx(49.25, rel=1e-12)


# ----------------------------------------------------------------------
# Axis order
# ----------------------------------------------------------------------

def test_swapped_axes_give_a_different_answer():
    # right order: rows 0 and 1 at load 0.2 are 1.5 and 4, halfway 2.75
    assert lookup(0.15, 0.2) == pytest.approx(2.75, rel=1e-12)

    # swapped query: row 1 at load 0.15 is 3 + 0.25*(5-3) = 3.5
    assert lookup(0.2, 0.15) == pytest.approx(3.5, rel=1e-12)

    # transposed table with its axes swapped is the same table
    transposed = np.asarray(VALUES).T
    assert interpolate(LOAD_PF, SLEW_NS, transposed, 0.2, 0.15) == pytest.approx(2.75, rel=1e-12)


# ----------------------------------------------------------------------
# One axis and whole grids
# ----------------------------------------------------------------------

def test_interpolate_1d():
    index = [1.0, 2.0, 4.0]
    values = [10.0, 30.0, 20.0]

    assert interpolate_1d(index, values, 1.5) == pytest.approx(20.0, rel=1e-12)  # 10 + 0.5*20
    assert interpolate_1d(index, values, 3.0) == pytest.approx(25.0, rel=1e-12)  # 30 - 0.5*10
    assert interpolate_1d(index, values, 2.0) == 30.0
    assert interpolate_1d(index, values, 0.0) == pytest.approx(-10.0, rel=1e-12)  # 10 - 1*20
    assert interpolate_1d(index, values, 6.0) == pytest.approx(10.0, rel=1e-12)  # 30 + 2*(-10)
    assert interpolate_1d([2.0], [7.0], -5.0) == 7.0


def test_interpolate_grid_matches_point_lookup():
    points_1 = [0.05, 0.125, 0.3, 0.5]
    points_2 = [0.0, 0.2, 0.6, 1.1]
    grid = interpolate_grid(SLEW_NS, LOAD_PF, VALUES, points_1, points_2)

    assert grid.shape == (4, 4)
    for row, slew_ns in enumerate(points_1):
        for column, load_pf in enumerate(points_2):
            assert grid[row, column] == lookup(slew_ns, load_pf)
    assert grid[1, 1] == pytest.approx(2.125, rel=1e-12)
    assert grid[2, 2] == pytest.approx(13.875, rel=1e-12)
    assert grid[3, 3] == pytest.approx(49.25, rel=1e-12)


def test_interpolate_grid_on_own_points_returns_the_table():
    grid = interpolate_grid(SLEW_NS, LOAD_PF, VALUES, SLEW_NS, LOAD_PF)
    assert np.array_equal(grid, np.asarray(VALUES))


# ----------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------

def test_shape_mismatch():
    with pytest.raises(ValueError, match="shape mismatch"):
        interpolate(SLEW_NS, LOAD_PF, np.asarray(VALUES).T, 0.2, 0.3)
    with pytest.raises(ValueError, match="shape mismatch"):
        interpolate(SLEW_NS, LOAD_PF, VALUES[:2], 0.2, 0.3)
    with pytest.raises(ValueError, match="values is not a rectangular table"):
        interpolate(SLEW_NS, LOAD_PF, [[1.0, 2.0, 3.0, 4.0], [1.0, 2.0], [1.0, 2.0, 3.0, 4.0]], 0.2, 0.3)
    with pytest.raises(ValueError, match="shape mismatch"):
        interpolate_1d([1.0, 2.0, 3.0], [1.0, 2.0], 1.5)


def test_non_increasing_index():
    with pytest.raises(ValueError, match="index_1 is not strictly increasing"):
        interpolate([0.1, 0.2, 0.2], LOAD_PF, VALUES, 0.2, 0.3)
    with pytest.raises(ValueError, match="index_2 is not strictly increasing"):
        interpolate(SLEW_NS, [0.1, 0.5, 0.3, 0.9], VALUES, 0.2, 0.3)
    with pytest.raises(ValueError, match="index is not strictly increasing"):
        interpolate_1d([2.0, 1.0], [1.0, 2.0], 1.5)


def test_nan_in_values_or_index():
    garbled = [row[:] for row in VALUES]
    garbled[2][1] = math.nan
    with pytest.raises(ValueError, match="values contains NaN"):
        interpolate(SLEW_NS, LOAD_PF, garbled, 0.2, 0.3)
    with pytest.raises(ValueError, match="index_1 contains NaN"):
        interpolate([0.1, math.nan, 0.4], LOAD_PF, VALUES, 0.2, 0.3)
    with pytest.raises(ValueError, match="index_2 contains NaN"):
        interpolate(SLEW_NS, [0.1, 0.3, 0.5, math.nan], VALUES, 0.2, 0.3)
    with pytest.raises(ValueError, match="values contains NaN"):
        interpolate_1d([1.0, 2.0], [1.0, math.nan], 1.5)


def test_empty_axis():
    with pytest.raises(ValueError, match="index_1 is an empty axis"):
        interpolate([], LOAD_PF, [], 0.2, 0.3)
    with pytest.raises(ValueError, match="index_2 is an empty axis"):
        interpolate(SLEW_NS, [], [[], [], []], 0.2, 0.3)
    with pytest.raises(ValueError, match="index is an empty axis"):
        interpolate_1d([], [], 1.0)
    with pytest.raises(ValueError, match="points_2 is an empty axis"):
        interpolate_grid(SLEW_NS, LOAD_PF, VALUES, SLEW_NS, [])


def test_nan_query():
    with pytest.raises(ValueError, match="x1 must be finite"):
        lookup(math.nan, 0.3)
    with pytest.raises(ValueError, match="x2 must be finite"):
        lookup(0.2, math.inf)
    with pytest.raises(ValueError, match="points_1 contains NaN"):
        interpolate_grid(SLEW_NS, LOAD_PF, VALUES, [0.2, math.nan], LOAD_PF)
