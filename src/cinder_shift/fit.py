# ----------------------------------------------------------------------
# fit.py  anchored and free polynomial fits against dVth
# ----------------------------------------------------------------------

"""Polynomial fits of swept values against the PMOS threshold shift.

The anchored methods keep the swept value at zero shift as their constant
term, so every fitted table returns the fresh value exactly at dVth = 0.
"""

from __future__ import annotations

from collections.abc import Mapping, Sequence

import numpy as np

from . import logic, taylor

METHODS = ("linear_anchored", "quadratic_anchored", "quadratic_free")

COEFFICIENT_NAMES = {
    "linear_anchored":    ("y0", "a"),
    "quadratic_anchored": ("y0", "a", "b"),
    "quadratic_free":     ("c", "a", "b"),
}

Coefficients = Mapping[str, np.ndarray]


class FitError(Exception):
    """Shifts, values or coefficients that cannot be fitted or evaluated."""


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _shift_list(dvth_v: Sequence[float] | np.ndarray) -> np.ndarray:
    try:
        shifts = np.asarray(dvth_v, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError("dvth_v is not a list of numbers") from error

    if shifts.ndim != 1:
        raise FitError(f"dvth_v must be one-dimensional, got shape {shifts.shape}")
    if not np.isfinite(shifts).all():
        raise FitError("dvth_v contains NaN or inf")
    return shifts


def _swept_shifts(dvth_v: Sequence[float] | np.ndarray) -> tuple[np.ndarray, int]:
    shifts = _shift_list(dvth_v)

    unique, counts = np.unique(shifts, return_counts=True)
    if (counts > 1).any():
        repeated = ", ".join(repr(float(shift)) for shift in unique[counts > 1])
        raise FitError(f"dvth_v has a repeated shift: {repeated}")

    zeros = np.flatnonzero(shifts == 0.0)
    if zeros.size == 0:
        raise FitError("dvth_v has no zero shift (0.0), so there is no y0 to anchor to")

    # The anchored quadratic needs two nonzero shifts and the free one three points.
    if shifts.size < 3:
        raise FitError(
            f"dvth_v has {shifts.size} shifts, fewer than the 3 a quadratic fit needs"
        )
    return shifts, int(zeros[0])


def _series(values: Sequence | np.ndarray, count: int) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError("values is not a rectangular array of numbers") from error

    if array.ndim == 0 or array.shape[-1] != count:
        raise FitError(
            f"shape mismatch: values has shape {array.shape}, its last axis must "
            f"hold the {count} shifts of dvth_v"
        )
    if np.isnan(array).any():
        raise FitError("values contains NaN")
    if not np.isfinite(array).all():
        raise FitError("values contains inf")
    return array


def _coefficients(method: str, coefficients: Coefficients) -> list[np.ndarray]:
    if method not in COEFFICIENT_NAMES:
        raise FitError(f"unknown method {method!r}, expected one of {', '.join(METHODS)}")

    missing = [name for name in COEFFICIENT_NAMES[method] if name not in coefficients]
    if missing:
        raise FitError(f"coefficients of {method} lack {', '.join(missing)}")

    arrays = [np.asarray(coefficients[name], dtype=float)
              for name in COEFFICIENT_NAMES[method]]
    if any(array.shape != arrays[0].shape for array in arrays):
        shapes = ", ".join(f"{name} {array.shape}"
                           for name, array in zip(COEFFICIENT_NAMES[method], arrays))
        raise FitError(f"shape mismatch between coefficients of {method}: {shapes}")
    return arrays


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def _least_squares(design: np.ndarray, targets: np.ndarray) -> np.ndarray:
    # Each column is scaled to unit peak before the solve. In volts dVth^2 is
    # far smaller than dVth, and unscaled columns would differ widely in size.
    scale = np.abs(design).max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(design / scale, targets, rcond=None)
    if rank < design.shape[1]:
        raise FitError(f"dvth_v gives a rank-deficient fit ({rank} of {design.shape[1]})")
    return solution / scale[:, None]


def fit_series(dvth_v: Sequence[float] | np.ndarray,
               values: Sequence | np.ndarray) -> dict[str, dict[str, np.ndarray]]:
    """Fit every series values[..., :] against dvth_v by every method."""
    shifts, zero = _swept_shifts(dvth_v)
    array = _series(values, shifts.size)
    leading = array.shape[:-1]

    # Series as columns
    columns = array.reshape(-1, shifts.size).T
    others = np.arange(shifts.size) != zero
    offsets = shifts[others]
    y0 = columns[zero]
    rise = columns[others] - y0

    # Anchored fits
    linear = _least_squares(offsets[:, None], rise)
    quadratic = _least_squares(np.column_stack([offsets, offsets**2]), rise)

    # Free fit
    free = _least_squares(
        np.column_stack([np.ones_like(shifts), shifts, shifts**2]), columns
    )

    def shaped(row: np.ndarray) -> np.ndarray:
        return row.reshape(leading)

    return {
        "linear_anchored": {
            "y0": shaped(y0.copy()),
            "a":  shaped(linear[0]),
        },
        "quadratic_anchored": {
            "y0": shaped(y0.copy()),
            "a":  shaped(quadratic[0]),
            "b":  shaped(quadratic[1]),
        },
        "quadratic_free": {
            "c": shaped(free[0]),
            "a": shaped(free[1]),
            "b": shaped(free[2]),
        },
    }


# ----------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------

def _model(method: str, arrays: list[np.ndarray], dvth_v: np.ndarray | float) -> np.ndarray:
    if method == "linear_anchored":
        y0, a = arrays
        return y0 + a * dvth_v
    constant, a, b = arrays
    return constant + a * dvth_v + b * dvth_v * dvth_v


def evaluate(method: str, coefficients: Coefficients, dvth_v: float) -> np.ndarray:
    arrays = _coefficients(method, coefficients)

    try:
        shift = float(dvth_v)
    except (TypeError, ValueError) as error:
        raise FitError(f"dvth_v must be one number, got {dvth_v!r}") from error
    if not np.isfinite(shift):
        raise FitError(f"dvth_v must be finite, got {shift!r}")

    return np.asarray(_model(method, arrays, shift))


def residuals(method: str, coefficients: Coefficients,
              dvth_v: Sequence[float] | np.ndarray,
              values: Sequence | np.ndarray) -> np.ndarray:
    """Model minus swept value at every swept shift, of the shape of values."""
    arrays = _coefficients(method, coefficients)
    shifts = _shift_list(dvth_v)
    array = _series(values, shifts.size)

    if array.shape[:-1] != arrays[0].shape:
        raise FitError(
            f"shape mismatch: values has shape {array.shape}, the coefficients "
            f"of {method} have shape {arrays[0].shape}"
        )

    expanded = [coefficient[..., None] for coefficient in arrays]
    return _model(method, expanded, shifts) - array


# ----------------------------------------------------------------------
# Timing database
# ----------------------------------------------------------------------

TABLE_KINDS     = logic.TABLE_KINDS
ARC_ERROR_SHARE = 0.05       # arc bound, share of ngspice
ARC_ERROR_S     = 2e-12      # arc bound floor


def arc_bound(measured: np.ndarray) -> np.ndarray:
    return np.maximum(ARC_ERROR_SHARE * np.abs(measured), ARC_ERROR_S)


def _encode(coefficients: Mapping[str, np.ndarray]) -> dict:
    return {name: np.asarray(value).tolist() for name, value in coefficients.items()}


def fit_database(sweep: dict, method: str) -> dict:
    """Every method for every series of a sweep, and the fit's error at each swept shift.

    The selected method is held to the arc bound at every swept shift, the
    largest included, so that an arc whose fit bends away between holdout
    shifts is still caught.
    """
    if method not in METHODS:
        raise FitError(f"unknown method {method!r}; known: {', '.join(METHODS)}")
    cells = {}
    for cell, record in sweep["cells"].items():
        shifts = np.asarray(record.get("dvth_v", sweep["dvth_v"]), dtype=float)
        # Timing arcs
        groups = []
        for group in record["groups"]:
            arcs = []
            kinds = logic.table_kinds(group.get("timing_type", logic.COMBINATIONAL))
            for arc in group["arcs"]:
                fresh, expansion = {}, {}
                coefficients = {name: {} for name in METHODS}
                worst = {name: {} for name in METHODS}
                for kind in kinds:
                    if kind not in arc:
                        raise FitError(f"{cell} {arc['name']}: sweep.json has no {kind}")
                    values = np.asarray(arc[kind], dtype=float)
                    fitted = fit_series(shifts, values)
                    try:
                        expansion[kind] = taylor.encode(taylor.expand(group["index_1_s"], group["index_2_f"],
                                                                      shifts, values))
                    except taylor.TaylorError as error:
                        raise FitError(f"{cell} {arc['name']} {kind}: {error}") from None
                    fresh[kind] = values[..., list(shifts).index(0.0)].tolist()
                    for name in METHODS:
                        coefficients[name][kind] = _encode(fitted[name])
                        error = np.abs(residuals(name, fitted[name], shifts, values)) / arc_bound(values)
                        at = np.unravel_index(int(np.argmax(error)), error.shape)
                        worst[name][kind] = {"over_bound": float(error.max()),
                                             "state": int(at[0]), "i": int(at[1]), "j": int(at[2]),
                                             "dvth_v": float(shifts[at[3]])}
                arcs.append({"name": arc["name"], "timing_sense": arc["timing_sense"], "states": arc["states"],
                             "fresh": fresh, "coefficients": coefficients, "taylor": expansion, "fit_error": worst})
            groups.append({key: group[key] for key in ("output", "related_pin", "timing_type", "index_1_s", "index_2_f")}
                          | {key: group[key] for key in ("own_load_f",) if key in group} | {"arcs": arcs})

        # Pin capacitance
        capacitance = {}
        for pin, edges in record["capacitance_f"].items():
            capacitance[pin] = {}
            for edge, values in edges.items():
                fitted = fit_series(shifts, np.asarray(values, dtype=float))
                capacitance[pin][edge] = {name: _encode(fitted[name]) for name in METHODS}

        cells[cell] = {"dvth_v": shifts.tolist(), "area_um2": record["area_um2"], "inputs": record["inputs"], "outputs": record["outputs"],
                       "groups": groups, "capacitance_f": capacitance}

    return {"kit": sweep["kit"], "sweep_hash": sweep["hash"], "dvth_v": sweep["dvth_v"],
            "method": method, "methods": list(METHODS), "cells": cells}


def misses(database: dict) -> list[tuple[str, str]]:
    """(cell, what missed) for each arc whose selected fit misses the arc bound at a swept shift."""
    found = []
    method = database["method"]
    for cell, record in database["cells"].items():
        for group in record["groups"]:
            for arc in group["arcs"]:
                for kind, worst in arc["fit_error"][method].items():
                    if worst["over_bound"] > 1.0:
                        found.append((cell, f"{arc['name']} {kind}: fit error {worst['over_bound']:.2f} x the arc bound "
                                            f"at {worst['dvth_v'] * 1000:.0f} mV, point {worst['i']},{worst['j']}"))
    return found
