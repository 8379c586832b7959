# ----------------------------------------------------------------------
# taylor.py  second-order expansion in slew, load and dVth
# ----------------------------------------------------------------------

"""Second-order Taylor expansion of a timing table in slew, load and dVth.

The expansion follows section 6.2.1 of "Timing Degradation of CMOS Logic
Gates". It is taken about the centre of the table (index n // 2 of the slew
and load axes) at dVth = 0 and carries every mixed term. The derivatives are
finite differences on the swept grid, each exact for a quadratic surface.
The slew and load derivatives are central on the neighbouring index points.
The sweep holds no shift below zero, so the dVth derivatives are one-sided
through 0 and the first two nonzero shifts. The expansion is reported beside
the dVth fits and never gates a library.
"""

from __future__ import annotations

from collections.abc import Mapping, Sequence

import numpy as np

NAMES = ("centre_slew_s", "centre_load_f", "f0", "gradient", "hessian")

ArrayLike    = Sequence | np.ndarray
Coefficients = Mapping[str, np.ndarray]


class TaylorError(Exception):
    """Axes, values or coefficients that cannot be expanded or evaluated."""


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _axis(name: str, index: ArrayLike) -> np.ndarray:
    try:
        points = np.asarray(index, dtype=float)
    except (TypeError, ValueError) as error:
        raise TaylorError(f"{name} is not a list of numbers") from error

    if points.ndim != 1:
        raise TaylorError(f"{name} must be one-dimensional, got shape {points.shape}")
    if not np.isfinite(points).all():
        raise TaylorError(f"{name} contains NaN or inf")
    if points.size < 3:
        raise TaylorError(f"{name} has {points.size} points, fewer than the 3 a second derivative needs")
    if not (np.diff(points) > 0.0).all():
        raise TaylorError(f"{name} is not strictly increasing: {points.tolist()}")
    return points


def _values(values: ArrayLike, shape: tuple[int, int, int]) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TaylorError("values is not a rectangular array of numbers") from error

    if array.ndim < 3 or array.shape[-3:] != shape:
        raise TaylorError(
            f"shape mismatch: values has shape {array.shape}, its last three axes "
            f"must be {shape} (slew, load, dvth)"
        )
    if np.isnan(array).any():
        raise TaylorError("values contains NaN")
    if not np.isfinite(array).all():
        raise TaylorError("values contains inf")
    return array


def _coefficients(coefficients: Coefficients) -> list[np.ndarray]:
    if not isinstance(coefficients, Mapping):
        raise TaylorError(f"coefficients must be a mapping of names to arrays, got {type(coefficients).__name__}")

    missing = [name for name in NAMES if name not in coefficients]
    if missing:
        raise TaylorError(f"coefficients lack {', '.join(missing)}")

    try:
        arrays = [np.asarray(coefficients[name], dtype=float) for name in NAMES]
    except (TypeError, ValueError) as error:
        raise TaylorError("coefficients are not rectangular arrays of numbers") from error

    leading = arrays[0].shape
    expected = (leading, leading, leading, leading + (3,), leading + (3, 3))
    if any(array.shape != shape for array, shape in zip(arrays, expected)):
        shapes = ", ".join(f"{name} {array.shape}" for name, array in zip(NAMES, arrays))
        raise TaylorError(f"shape mismatch between coefficients: {shapes}")
    if not all(np.isfinite(array).all() for array in arrays):
        raise TaylorError("coefficients contain NaN or inf")
    return arrays


def _number(name: str, value: float) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise TaylorError(f"{name} must be one number, got {value!r}") from error
    if not np.isfinite(number):
        raise TaylorError(f"{name} must be finite, got {number!r}")
    return number


# ----------------------------------------------------------------------
# Difference weights
# ----------------------------------------------------------------------

def _weights(nodes: np.ndarray, at: float) -> tuple[np.ndarray, np.ndarray]:
    """First and second derivative weights at `at` from the parabola through three nodes."""
    first = np.empty(3)
    second = np.empty(3)
    for i in range(3):
        j, k = [other for other in range(3) if other != i]
        denominator = (nodes[i] - nodes[j]) * (nodes[i] - nodes[k])
        first[i] = ((at - nodes[j]) + (at - nodes[k])) / denominator
        second[i] = 2.0 / denominator
    return first, second


def _cross(block: np.ndarray, span_first: float, span_second: float) -> np.ndarray:
    """Mixed derivative from the 2 x 2 corners in the last two axes of block."""
    return (block[..., 1, 1] - block[..., 1, 0] - block[..., 0, 1] + block[..., 0, 0]) / (span_first * span_second)


# ----------------------------------------------------------------------
# Expansion
# ----------------------------------------------------------------------

def expand(index_1_s: ArrayLike, index_2_f: ArrayLike, dvth_v: ArrayLike,
           values: ArrayLike) -> dict[str, np.ndarray]:
    """Expansion of every table values[..., slew, load, dvth] about its centre at dVth = 0."""
    slews = _axis("index_1_s", index_1_s)
    loads = _axis("index_2_f", index_2_f)
    shifts = _axis("dvth_v", dvth_v)
    if shifts[0] != 0.0:
        raise TaylorError(f"dvth_v must start at 0.0, got {float(shifts[0])!r}")
    array = _values(values, (slews.size, loads.size, shifts.size))
    leading = array.shape[:-3]

    # Centre point
    i = slews.size // 2
    j = loads.size // 2
    centre = array[..., i, j, 0]

    # Weights on each axis
    slew_first, slew_second = _weights(slews[i - 1:i + 2], slews[i])
    load_first, load_second = _weights(loads[j - 1:j + 2], loads[j])
    dvth_first, dvth_second = _weights(shifts[:3], 0.0)

    # Lines through the centre
    slew_line = array[..., i - 1:i + 2, j, 0]
    load_line = array[..., i, j - 1:j + 2, 0]
    dvth_line = array[..., i, j, :3]

    # Mixed corners
    slew_span = slews[i + 1] - slews[i - 1]
    load_span = loads[j + 1] - loads[j - 1]
    slew_load = _cross(array[..., i - 1:i + 2:2, j - 1:j + 2:2, 0], slew_span, load_span)
    slew_dvth = _cross(array[..., i - 1:i + 2:2, j, :2], slew_span, shifts[1])
    load_dvth = _cross(array[..., i, j - 1:j + 2:2, :2], load_span, shifts[1])

    gradient = np.stack([slew_line @ slew_first, load_line @ load_first, dvth_line @ dvth_first], axis=-1)

    hessian = np.empty(leading + (3, 3))
    hessian[..., 0, 0] = slew_line @ slew_second
    hessian[..., 1, 1] = load_line @ load_second
    hessian[..., 2, 2] = dvth_line @ dvth_second
    hessian[..., 0, 1] = hessian[..., 1, 0] = slew_load
    hessian[..., 0, 2] = hessian[..., 2, 0] = slew_dvth
    hessian[..., 1, 2] = hessian[..., 2, 1] = load_dvth

    return {
        "centre_slew_s": np.full(leading, slews[i]),
        "centre_load_f": np.full(leading, loads[j]),
        "f0":            centre.copy(),
        "gradient":      gradient,
        "hessian":       hessian,
    }


# ----------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------

def evaluate(coefficients: Coefficients, slew_s: float, load_f: float, dvth_v: float) -> np.ndarray:
    centre_slew, centre_load, f0, gradient, hessian = _coefficients(coefficients)
    slew = _number("slew_s", slew_s)
    load = _number("load_f", load_f)
    shift = _number("dvth_v", dvth_v)

    step = np.stack([slew - centre_slew, load - centre_load, np.full(f0.shape, shift)], axis=-1)
    linear = np.einsum("...i,...i->...", gradient, step)
    quadratic = np.einsum("...i,...ij,...j->...", step, hessian, step)
    return np.asarray(f0 + linear + 0.5 * quadratic)


# ----------------------------------------------------------------------
# JSON records
# ----------------------------------------------------------------------

def encode(coefficients: Coefficients) -> dict:
    arrays = _coefficients(coefficients)
    return {name: array.tolist() for name, array in zip(NAMES, arrays)}


def decode(record: Mapping) -> dict[str, np.ndarray]:
    arrays = _coefficients(record)
    return dict(zip(NAMES, arrays))
