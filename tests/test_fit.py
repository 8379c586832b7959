# ----------------------------------------------------------------------
# test_fit.py  polynomial fits against dVth
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from cinder_shift.fit import METHODS, FitError, evaluate, fit_series, residuals
from cinder_shift import fit

SWEEP_V = np.arange(21) * 0.010


# ----------------------------------------------------------------------
# Anchor at zero shift
# ----------------------------------------------------------------------

def test_anchored_methods_return_y0_exactly():
    # cubic rise 1 + 400 dv^3, which no quadratic follows through zero
    dvth_v = [0.0, 0.05, 0.10, 0.15, 0.20]
    values = [1.0 + 400.0 * shift**3 for shift in dvth_v]
    fits = fit_series(dvth_v, values)

    free_at_zero = float(evaluate("quadratic_free", fits["quadratic_free"], 0.0))
    assert abs(free_at_zero - 1.0) > 0.01

    assert float(evaluate("linear_anchored", fits["linear_anchored"], 0.0)) == 1.0
    assert float(evaluate("quadratic_anchored", fits["quadratic_anchored"], 0.0)) == 1.0


def test_falling_series_keeps_negative_slope():
    fits = fit_series([0.0, 0.01, 0.02], [1.0, 0.9, 0.75])

    # (0.01*(-0.1) + 0.02*(-0.25)) / (0.01^2 + 0.02^2) = -0.006 / 0.0005
    assert float(fits["linear_anchored"]["a"]) == pytest.approx(-12.0, rel=1e-12)

    # 0.01 a + 0.0001 b = -0.1 and 0.02 a + 0.0004 b = -0.25 give b = -250, a = -7.5
    assert float(fits["quadratic_anchored"]["a"]) == pytest.approx(-7.5, rel=1e-12)
    assert float(fits["quadratic_anchored"]["b"]) == pytest.approx(-250.0, rel=1e-12)


def test_anchored_linear_slope_by_hand():
    fits = fit_series([0.0, 0.01, 0.02], [1.0, 1.3, 1.5])

    # (0.01*0.3 + 0.02*0.5) / (0.01^2 + 0.02^2) = 0.013 / 0.0005
    assert float(fits["linear_anchored"]["a"]) == pytest.approx(26.0, rel=1e-12)
    assert float(fits["linear_anchored"]["y0"]) == 1.0


def test_exact_quadratic_is_recovered():
    values = 2.0 + 3.0 * SWEEP_V + 5.0 * SWEEP_V**2
    fits = fit_series(SWEEP_V, values)

    assert float(fits["quadratic_anchored"]["y0"]) == 2.0
    assert float(fits["quadratic_anchored"]["a"]) == pytest.approx(3.0, rel=1e-12)
    assert float(fits["quadratic_anchored"]["b"]) == pytest.approx(5.0, rel=1e-12)

    assert float(fits["quadratic_free"]["c"]) == pytest.approx(2.0, rel=1e-12)
    assert float(fits["quadratic_free"]["a"]) == pytest.approx(3.0, rel=1e-12)
    assert float(fits["quadratic_free"]["b"]) == pytest.approx(5.0, rel=1e-12)

    # The straight line keeps y0 and takes the least-squares slope
    # 3 + 5 sum(dv^3)/sum(dv^2). With dv = 0.01 k, sum k^3 = 44100 and
    # sum k^2 = 2870, so a = 3 + 5*0.01*44100/2870 = 3 + 2205/2870.
    assert float(fits["linear_anchored"]["y0"]) == 2.0
    assert float(fits["linear_anchored"]["a"]) == pytest.approx(3.0 + 2205.0 / 2870.0, rel=1e-12)


# ----------------------------------------------------------------------
# Vectorised fit
# ----------------------------------------------------------------------

def test_vectorised_fit_matches_single_series():
    generator = np.random.default_rng(7)
    values = (1.0 + generator.random((2, 3, 1))
              + generator.normal(size=(2, 3, 1)) * SWEEP_V
              + generator.normal(size=(2, 3, 1)) * SWEEP_V**2
              + generator.normal(scale=1e-3, size=(2, 3, SWEEP_V.size)))
    fits = fit_series(SWEEP_V, values)

    for method in METHODS:
        for name, coefficient in fits[method].items():
            assert coefficient.shape == (2, 3)

    for index in np.ndindex(2, 3):
        alone = fit_series(SWEEP_V, values[index])
        for method in METHODS:
            for name, coefficient in alone[method].items():
                assert float(fits[method][name][index]) == pytest.approx(float(coefficient), rel=1e-12)


def test_evaluate_and_residuals_keep_leading_shape():
    values = np.stack([1.0 + 2.0 * SWEEP_V, 4.0 - 3.0 * SWEEP_V])
    fits = fit_series(SWEEP_V, values)

    for method in METHODS:
        at_shift = evaluate(method, fits[method], 0.05)
        assert at_shift.shape == (2,)
        assert at_shift == pytest.approx([1.1, 3.85], rel=1e-12)  # 1 + 2*0.05, 4 - 3*0.05

        misses = residuals(method, fits[method], SWEEP_V, values)
        assert misses.shape == (2, SWEEP_V.size)
        assert np.abs(misses).max() < 1e-12


def test_residuals_are_model_minus_swept():
    dvth_v = [0.0, 0.01, 0.02]
    fits = fit_series(dvth_v, [1.0, 1.3, 1.5])

    # line 1 + 26 dv gives 1, 1.26, 1.52
    misses = residuals("linear_anchored", fits["linear_anchored"], dvth_v, [1.0, 1.3, 1.5])
    assert misses[0] == 0.0
    assert misses[1] == pytest.approx(-0.04, rel=1e-12)
    assert misses[2] == pytest.approx(0.02, rel=1e-12)


# ----------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------

def test_no_zero_shift():
    with pytest.raises(FitError, match="no zero shift"):
        fit_series([0.01, 0.02, 0.03], [1.0, 1.1, 1.2])


def test_repeated_shift():
    with pytest.raises(FitError, match="repeated shift: 0.01"):
        fit_series([0.0, 0.01, 0.01, 0.02], [1.0, 1.1, 1.1, 1.2])
    with pytest.raises(FitError, match="repeated shift: 0.0"):
        fit_series([0.0, 0.01, 0.0], [1.0, 1.1, 1.0])


def test_too_few_shifts():
    with pytest.raises(FitError, match="2 shifts, fewer than the 3"):
        fit_series([0.0, 0.01], [1.0, 1.1])

    # three shifts are just enough
    fits = fit_series([0.0, 0.01, 0.02], [1.0, 1.1, 1.3])
    assert float(fits["quadratic_free"]["c"]) == pytest.approx(1.0, rel=1e-12)


def test_nan_or_inf_in_values():
    with pytest.raises(FitError, match="values contains NaN"):
        fit_series([0.0, 0.01, 0.02], [1.0, math.nan, 1.2])
    with pytest.raises(FitError, match="values contains inf"):
        fit_series([0.0, 0.01, 0.02], [1.0, 1.1, math.inf])
    with pytest.raises(FitError, match="dvth_v contains NaN or inf"):
        fit_series([0.0, math.nan, 0.02], [1.0, 1.1, 1.2])


def test_shape_mismatch():
    with pytest.raises(FitError, match="shape mismatch"):
        fit_series([0.0, 0.01, 0.02], [[1.0, 1.1], [1.0, 1.2]])
    with pytest.raises(FitError, match="shape mismatch"):
        fit_series([0.0, 0.01, 0.02], 1.0)

    fits = fit_series(SWEEP_V, np.ones((2, SWEEP_V.size)))
    with pytest.raises(FitError, match="shape mismatch"):
        residuals("quadratic_free", fits["quadratic_free"], SWEEP_V, np.ones((3, SWEEP_V.size)))


def test_unknown_method():
    fits = fit_series([0.0, 0.01, 0.02], [1.0, 1.1, 1.3])
    with pytest.raises(FitError, match="unknown method 'cubic_anchored'"):
        evaluate("cubic_anchored", fits["quadratic_anchored"], 0.01)
    with pytest.raises(FitError, match="unknown method 'taylor'"):
        residuals("taylor", fits["quadratic_anchored"], [0.0, 0.01, 0.02], [1.0, 1.1, 1.3])


def test_evaluate_refuses_a_shift_that_is_not_one_number():
    fits = fit_series([0.0, 0.01, 0.02], [1.0, 1.1, 1.3])
    with pytest.raises(FitError, match="must be one number"):
        evaluate("quadratic_anchored", fits["quadratic_anchored"], "fifty")
    with pytest.raises(FitError, match="must be finite"):
        evaluate("quadratic_anchored", fits["quadratic_anchored"], math.inf)


def test_missing_coefficient():
    fits = fit_series([0.0, 0.01, 0.02], [1.0, 1.1, 1.3])
    with pytest.raises(FitError, match="quadratic_anchored lack b"):
        evaluate("quadratic_anchored", fits["linear_anchored"], 0.01)


# ----------------------------------------------------------------------
# Fit error at every swept shift
# ----------------------------------------------------------------------

def _sweep_with(series: np.ndarray) -> dict:
    """One cell, one arc, one state, a 3 x 3 table; every kind carries the series at its first point."""
    tables = np.full((1, 3, 3, series.size), 50e-12)
    tables[0, 0, 0] = series
    arc = {"name": "A_to_Y_negative_unate", "timing_sense": "negative_unate", "states": [""]}
    arc |= {kind: tables.tolist() for kind in fit.TABLE_KINDS}
    group = {"output": "Y", "related_pin": "A", "timing_type": "combinational",
             "index_1_s": [1e-11, 2e-11, 3e-11], "index_2_f": [1e-15, 2e-15, 3e-15], "arcs": [arc]}
    cell = {"area_um2": 1.0, "inputs": ["A"], "outputs": ["Y"], "groups": [group],
            "capacitance_f": {"A": {"rise": [2e-15] * 21, "fall": [2e-15] * 21}}}
    return {"kit": "sky130A", "hash": "0", "dvth_v": [round(0.01 * k, 6) for k in range(21)],
            "cells": {"sky130_fd_sc_hd__inv_8": cell}}


def test_misses_catch_a_cubic_bend_at_the_largest_shift():
    shifts = np.array([0.01 * k for k in range(21)])
    # 60 ps fresh and 76 ps at 200 mV. The anchored quadratic leaves about
    # 5 ps of the cubic term at 200 mV, above the 3.8 ps arc bound there.
    series = 60e-12 + 12e-9 * shifts**3 - 2e-9 * shifts**2
    database = fit.fit_database(_sweep_with(series), "quadratic_anchored")
    worst = database["cells"]["sky130_fd_sc_hd__inv_8"]["groups"][0]["arcs"][0]["fit_error"]["quadratic_anchored"]["cell_rise"]
    assert worst["dvth_v"] == 0.2
    assert worst["over_bound"] > 1.0
    found = fit.misses(database)
    assert found and found[0][0] == "sky130_fd_sc_hd__inv_8" and "200 mV" in found[0][1]


def test_misses_pass_a_quadratic_series():
    shifts = np.array([0.01 * k for k in range(21)])
    series = 100e-12 + 200e-12 * shifts + 300e-12 * shifts**2
    database = fit.fit_database(_sweep_with(series), "quadratic_anchored")
    assert fit.misses(database) == []


def test_fit_database_refuses_an_unknown_method():
    with pytest.raises(FitError, match="cubic"):
        fit.fit_database(_sweep_with(np.full(21, 1e-10)), "cubic")


@pytest.mark.parametrize("method", METHODS)
def test_fit_database_holds_every_method_whichever_is_selected(method):
    series = 60e-12 + 1e-10 * np.array(_sweep_with(np.zeros(21))["dvth_v"])
    database = fit.fit_database(_sweep_with(series), method)
    arc = database["cells"]["sky130_fd_sc_hd__inv_8"]["groups"][0]["arcs"][0]
    assert database["method"] == method
    assert set(arc["coefficients"]) == set(METHODS) == set(arc["fit_error"])
    assert set(arc["taylor"]) == set(fit.TABLE_KINDS)
