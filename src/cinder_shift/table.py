# ----------------------------------------------------------------------
# table.py  NLDM table look-up as OpenSTA does it
# ----------------------------------------------------------------------

"""Bilinear look-up inside an NLDM grid and linear extrapolation outside.

The formula follows OpenSTA. Outside an axis the first or last two index
points of that axis set the slope, and an axis of one point is constant.
"""

from __future__ import annotations

import math
from collections.abc import Sequence

import numpy as np

ArrayLike = Sequence[float] | Sequence[Sequence[float]] | np.ndarray


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _points(name: str, index: ArrayLike) -> np.ndarray:
    try:
        points = np.asarray(index, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers") from error

    if points.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {points.shape}")
    if points.size == 0:
        raise ValueError(f"{name} is an empty axis")
    if np.isnan(points).any():
        raise ValueError(f"{name} contains NaN")
    if not np.isfinite(points).all():
        raise ValueError(f"{name} contains an infinite point")
    return points


def _axis(name: str, index: ArrayLike) -> np.ndarray:
    points = _points(name, index)
    steps = np.diff(points)
    if (steps <= 0.0).any():
        position = int(np.argmax(steps <= 0.0))
        raise ValueError(
            f"{name} is not strictly increasing: point {position + 1} "
            f"({points[position + 1]!r}) follows {points[position]!r}"
        )
    return points


def _values(name: str, values: ArrayLike, shape: tuple[int, ...]) -> np.ndarray:
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a rectangular table of numbers") from error

    if table.shape != shape:
        raise ValueError(
            f"shape mismatch: {name} has shape {table.shape}, the index points "
            f"need {shape}"
        )
    if np.isnan(table).any():
        raise ValueError(f"{name} contains NaN")
    if not np.isfinite(table).all():
        raise ValueError(f"{name} contains an infinite value")
    return table


def _query(name: str, value: float) -> float:
    try:
        point = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error

    if not math.isfinite(point):
        raise ValueError(f"{name} must be finite, got {point!r}")
    return point


# ----------------------------------------------------------------------
# Interval search
# ----------------------------------------------------------------------

def _bracket(points: np.ndarray, x: float) -> tuple[int, int, float]:
    """Return the lower and upper index and the fraction of x between them.

    The fraction falls below 0 or above 1 off the grid, which gives the
    linear extrapolation from the end interval.
    """
    if points.size == 1:
        return 0, 0, 0.0

    # Interval, clamped to the ends
    lower = int(np.searchsorted(points, x, side="right")) - 1
    lower = min(max(lower, 0), points.size - 2)
    upper = lower + 1

    fraction = (x - points[lower]) / (points[upper] - points[lower])
    return lower, upper, float(fraction)


def _lookup(index_1: np.ndarray, index_2: np.ndarray, table: np.ndarray,
            x1: float, x2: float) -> float:
    lower_1, upper_1, fraction_1 = _bracket(index_1, x1)
    lower_2, upper_2, fraction_2 = _bracket(index_2, x2)

    # Corner values
    y00 = table[lower_1, lower_2]
    y01 = table[lower_1, upper_2]
    y10 = table[upper_1, lower_2]
    y11 = table[upper_1, upper_2]

    # Bilinear blend
    return float(
        (1.0 - fraction_1) * (1.0 - fraction_2) * y00
        + fraction_1 * (1.0 - fraction_2) * y10
        + fraction_1 * fraction_2 * y11
        + (1.0 - fraction_1) * fraction_2 * y01
    )


# ----------------------------------------------------------------------
# Public look-up
# ----------------------------------------------------------------------

def interpolate(index_1: ArrayLike, index_2: ArrayLike, values: ArrayLike,
                x1: float, x2: float) -> float:
    """Value of a two-axis table at (x1, x2), values[i][j] at (index_1[i], index_2[j])."""
    axis_1 = _axis("index_1", index_1)
    axis_2 = _axis("index_2", index_2)
    table = _values("values", values, (axis_1.size, axis_2.size))

    return _lookup(axis_1, axis_2, table, _query("x1", x1), _query("x2", x2))


def interpolate_1d(index: ArrayLike, values: ArrayLike, x: float) -> float:
    axis = _axis("index", index)
    table = _values("values", values, (axis.size,))

    lower, upper, fraction = _bracket(axis, _query("x", x))
    return float((1.0 - fraction) * table[lower] + fraction * table[upper])


def interpolate_grid(index_1: ArrayLike, index_2: ArrayLike, values: ArrayLike,
                     points_1: ArrayLike, points_2: ArrayLike) -> np.ndarray:
    """Re-sample a two-axis table onto the grid points_1 x points_2."""
    axis_1 = _axis("index_1", index_1)
    axis_2 = _axis("index_2", index_2)
    table = _values("values", values, (axis_1.size, axis_2.size))
    targets_1 = _points("points_1", points_1)
    targets_2 = _points("points_2", points_2)

    grid = np.empty((targets_1.size, targets_2.size))
    for row, x1 in enumerate(targets_1):
        for column, x2 in enumerate(targets_2):
            grid[row, column] = _lookup(axis_1, axis_2, table, float(x1), float(x2))
    return grid
