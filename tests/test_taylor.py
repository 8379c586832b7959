# ----------------------------------------------------------------------
# test_taylor.py  second-order expansion against hand-computed surfaces
# ----------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from cinder_shift.taylor import TaylorError, decode, encode, evaluate, expand

# ----------------------------------------------------------------------
# Reference grid
# ----------------------------------------------------------------------

# Unequal spacings on every axis. The centres are index 3 of each grid axis
# (3e-10 s between 1e-10 and 7e-10, 1.5e-14 F between 6e-15 and 4e-14), and
# the first two nonzero shifts are 0.03 V and 0.08 V.
SLEW_S = np.array([1.5e-11, 4e-11, 1e-10, 3e-10, 7e-10, 1.5e-9])
LOAD_F = np.array([5e-16, 2e-15, 6e-15, 1.5e-14, 4e-14, 1e-13, 2e-13])
DVTH_V = np.array([0.0, 0.03, 0.08, 0.14, 0.2])

CENTRE_SLEW_S = 3e-10
CENTRE_LOAD_F = 1.5e-14

# Every term of the quadratic nonzero, in SI units
F0       = 1.2e-10
GRADIENT = np.array([0.4, 2.5e3, 1.5e-10])
HESSIAN  = np.array([
    [ 2e8,    1e12,  -0.2 ],
    [ 1e12,  -2e16,   1e3 ],
    [-0.2,    1e3,    5e-10],
])


def quadratic(slew_s, load_f, dvth_v, f0=F0, gradient=GRADIENT, hessian=HESSIAN):
    step = [slew_s - CENTRE_SLEW_S, load_f - CENTRE_LOAD_F, dvth_v]
    value = f0
    for a in range(3):
        value = value + gradient[a] * step[a]
        for b in range(3):
            value = value + 0.5 * hessian[a, b] * step[a] * step[b]
    return value


def on_grid(surface) -> np.ndarray:
    slew, load, shift = np.meshgrid(SLEW_S, LOAD_F, DVTH_V, indexing="ij")
    return surface(slew, load, shift)


# ----------------------------------------------------------------------
# Exact on a quadratic
# ----------------------------------------------------------------------

def test_quadratic_surface_is_recovered_term_by_term():
    coefficients = expand(SLEW_S, LOAD_F, DVTH_V, on_grid(quadratic))

    assert float(coefficients["centre_slew_s"]) == CENTRE_SLEW_S
    assert float(coefficients["centre_load_f"]) == CENTRE_LOAD_F
    assert float(coefficients["f0"]) == pytest.approx(F0, rel=1e-14)
    assert coefficients["gradient"] == pytest.approx(GRADIENT, rel=1e-12)
    assert coefficients["hessian"] == pytest.approx(HESSIAN, rel=1e-12)
    assert (coefficients["hessian"] == coefficients["hessian"].T).all()


@pytest.mark.parametrize("slew_s, load_f, dvth_v", [
    (5e-11,   3e-15,   0.05),
    (1.2e-9,  1.5e-13, 0.17),
    (2e-11,   1.8e-13, 0.01),
    (8e-10,   7e-16,   0.2),
])
def test_quadratic_surface_is_exact_off_the_grid_and_away_from_the_centre(slew_s, load_f, dvth_v):
    coefficients = expand(SLEW_S, LOAD_F, DVTH_V, on_grid(quadratic))
    value = float(evaluate(coefficients, slew_s, load_f, dvth_v))
    assert value == pytest.approx(quadratic(slew_s, load_f, dvth_v), rel=1e-12)


def test_centre_at_zero_shift_returns_f0():
    coefficients = expand(SLEW_S, LOAD_F, DVTH_V, on_grid(quadratic))
    assert float(evaluate(coefficients, CENTRE_SLEW_S, CENTRE_LOAD_F, 0.0)) == float(coefficients["f0"])


# ----------------------------------------------------------------------
# Residual on a cubic
# ----------------------------------------------------------------------

def test_cubic_in_slew_leaves_six_h_cubed_at_two_steps():
    # uniform slews, h = 1e-10 s, centre index 2 at 3e-10 s
    slew_s = np.array([1e-10, 2e-10, 3e-10, 4e-10, 5e-10])
    h = 1e-10
    scale = 1e-10
    values = np.zeros((5, 3, 3))
    values += (scale * ((slew_s - 3e-10) / h) ** 3)[:, None, None]

    # With u = ds/h the table is scale u^3. The central differences give
    # f' = scale (1 - (-1)) / (2h) = scale/h and f'' = scale (1 - 0 - 1) / h^2 = 0.
    # At ds = 2h the expansion is scale/h * 2h = 2 scale against 8 scale,
    # so the residual is 8 scale - 2 scale = 6 scale, the 6 h^3 of f = ds^3.
    coefficients = expand(slew_s, [1e-15, 2e-15, 4e-15], [0.0, 0.1, 0.2], values)
    assert coefficients["gradient"][0] == pytest.approx(scale / h, rel=1e-12)
    assert coefficients["hessian"][0, 0] == pytest.approx(0.0, abs=1e-12 * scale / h**2)

    expansion = float(evaluate(coefficients, 3e-10 + 2 * h, 2e-15, 0.0))
    assert 8 * scale - expansion == pytest.approx(6 * scale, rel=1e-12)


def test_cubic_in_dvth_leaves_six_delta_cubed_at_three_steps():
    # uniform shifts from zero, delta = 0.05 V
    dvth_v = np.array([0.0, 0.05, 0.10, 0.15, 0.20])
    delta = 0.05
    scale = 1e-10
    values = np.zeros((3, 3, 5))
    values += scale * (dvth_v / delta) ** 3

    # With u = d/delta the table is scale u^3 at u = 0, 1, 2. The one-sided
    # differences give f'(0) = scale (-3*0 + 4*1 - 8) / (2 delta) = -2 scale/delta
    # and f''(0) = scale (0 - 2*1 + 8) / delta^2 = 6 scale/delta^2, so the
    # expansion is scale (-2u + 3u^2). At u = 3 that is scale (-6 + 27) = 21 scale
    # against 27 scale, a residual of 6 scale, the 6 delta^3 of f = d^3.
    coefficients = expand([1e-11, 1e-10, 1e-9], [1e-15, 2e-15, 4e-15], dvth_v, values)
    assert coefficients["gradient"][2] == pytest.approx(-2 * scale / delta, rel=1e-12)
    assert coefficients["hessian"][2, 2] == pytest.approx(6 * scale / delta**2, rel=1e-12)

    expansion = float(evaluate(coefficients, 1e-10, 2e-15, 3 * delta))
    assert 27 * scale - expansion == pytest.approx(6 * scale, rel=1e-12)


# ----------------------------------------------------------------------
# Leading axes
# ----------------------------------------------------------------------

def test_two_side_states_keep_their_own_surfaces():
    other_gradient = np.array([-0.1, 4e3, 3e-10])
    other_hessian = np.array([
        [-1e8,   -3e12,   0.5 ],
        [-3e12,   5e16,  -2e3 ],
        [ 0.5,   -2e3,    1e-9],
    ])

    def other(slew_s, load_f, dvth_v):
        return quadratic(slew_s, load_f, dvth_v, 9e-11, other_gradient, other_hessian)

    values = np.stack([on_grid(quadratic), on_grid(other)])
    coefficients = expand(SLEW_S, LOAD_F, DVTH_V, values)

    assert coefficients["centre_slew_s"].shape == (2,)
    assert coefficients["f0"].shape == (2,)
    assert coefficients["gradient"].shape == (2, 3)
    assert coefficients["hessian"].shape == (2, 3, 3)

    assert coefficients["gradient"][0] == pytest.approx(GRADIENT, rel=1e-12)
    assert coefficients["gradient"][1] == pytest.approx(other_gradient, rel=1e-12)
    assert coefficients["hessian"][0] == pytest.approx(HESSIAN, rel=1e-12)
    assert coefficients["hessian"][1] == pytest.approx(other_hessian, rel=1e-12)

    at_point = evaluate(coefficients, 6e-11, 9e-14, 0.11)
    assert at_point.shape == (2,)
    assert at_point == pytest.approx([quadratic(6e-11, 9e-14, 0.11), other(6e-11, 9e-14, 0.11)], rel=1e-12)


# ----------------------------------------------------------------------
# JSON records
# ----------------------------------------------------------------------

def test_encode_and_decode_round_trip_exactly_through_json():
    values = np.stack([on_grid(quadratic), 1.5 * on_grid(quadratic)])
    coefficients = expand(SLEW_S, LOAD_F, DVTH_V, values)

    record = json.loads(json.dumps(encode(coefficients)))
    restored = decode(record)

    assert set(restored) == set(coefficients)
    for name, array in coefficients.items():
        assert restored[name].shape == array.shape
        assert (restored[name] == array).all()


def test_decode_refuses_a_garbled_record():
    record = encode(expand(SLEW_S, LOAD_F, DVTH_V, on_grid(quadratic)))

    with pytest.raises(TaylorError, match="lack hessian"):
        decode({name: value for name, value in record.items() if name != "hessian"})
    with pytest.raises(TaylorError, match="shape mismatch"):
        decode(record | {"gradient": [1.0, 2.0]})
    with pytest.raises(TaylorError, match="NaN or inf"):
        decode(record | {"f0": math.nan})
    with pytest.raises(TaylorError, match="mapping"):
        decode([record])


# ----------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------

def test_nan_or_inf_in_values():
    values = on_grid(quadratic)
    values[1, 2, 3] = math.nan
    with pytest.raises(TaylorError, match="values contains NaN"):
        expand(SLEW_S, LOAD_F, DVTH_V, values)

    values[1, 2, 3] = math.inf
    with pytest.raises(TaylorError, match="values contains inf"):
        expand(SLEW_S, LOAD_F, DVTH_V, values)


def test_values_of_the_wrong_shape():
    values = on_grid(quadratic)
    with pytest.raises(TaylorError, match="shape mismatch"):
        expand(SLEW_S, LOAD_F, DVTH_V, values[:, :, :-1])
    with pytest.raises(TaylorError, match="shape mismatch"):
        expand(SLEW_S, LOAD_F, DVTH_V, values[0])
    with pytest.raises(TaylorError, match="shape mismatch"):
        expand(SLEW_S, LOAD_F, DVTH_V, np.swapaxes(values, 0, 1))
    with pytest.raises(TaylorError, match="not a rectangular array"):
        expand(SLEW_S, LOAD_F, DVTH_V, [[["fast"]]])


@pytest.mark.parametrize("name, axes", [
    ("index_1_s", ([1e-11, 1e-10, 1e-10, 1e-9], LOAD_F[:4], DVTH_V[:4])),
    ("index_2_f", (SLEW_S[:4], [4e-15, 2e-15, 1e-15, 5e-16], DVTH_V[:4])),
    ("dvth_v",    (SLEW_S[:4], LOAD_F[:4], [0.0, 0.1, 0.05, 0.2])),
])
def test_axis_that_is_not_strictly_increasing(name, axes):
    with pytest.raises(TaylorError, match=f"{name} is not strictly increasing"):
        expand(*axes, np.ones((4, 4, 4)))


@pytest.mark.parametrize("name, axes", [
    ("index_1_s", (SLEW_S[:2], LOAD_F[:3], DVTH_V[:3])),
    ("index_2_f", (SLEW_S[:3], LOAD_F[:2], DVTH_V[:3])),
    ("dvth_v",    (SLEW_S[:3], LOAD_F[:3], DVTH_V[:2])),
])
def test_axis_of_fewer_than_three_points(name, axes):
    shape = tuple(len(axis) for axis in axes)
    with pytest.raises(TaylorError, match=f"{name} has 2 points, fewer than the 3"):
        expand(*axes, np.ones(shape))


def test_axis_with_nan_or_of_the_wrong_kind():
    with pytest.raises(TaylorError, match="index_1_s contains NaN or inf"):
        expand([1e-11, math.nan, 1e-9], LOAD_F[:3], DVTH_V[:3], np.ones((3, 3, 3)))
    with pytest.raises(TaylorError, match="index_2_f must be one-dimensional"):
        expand(SLEW_S[:3], [LOAD_F[:3]], DVTH_V[:3], np.ones((3, 3, 3)))
    with pytest.raises(TaylorError, match="dvth_v is not a list of numbers"):
        expand(SLEW_S[:3], LOAD_F[:3], ["zero", "low", "high"], np.ones((3, 3, 3)))


def test_shifts_that_do_not_start_at_zero():
    with pytest.raises(TaylorError, match="dvth_v must start at 0.0, got 0.01"):
        expand(SLEW_S[:3], LOAD_F[:3], [0.01, 0.05, 0.1], np.ones((3, 3, 3)))


def test_evaluate_refuses_a_point_that_is_not_one_finite_number():
    coefficients = expand(SLEW_S, LOAD_F, DVTH_V, on_grid(quadratic))
    with pytest.raises(TaylorError, match="slew_s must be one number"):
        evaluate(coefficients, "slow", 1e-14, 0.0)
    with pytest.raises(TaylorError, match="load_f must be finite"):
        evaluate(coefficients, 1e-10, math.inf, 0.0)
    with pytest.raises(TaylorError, match="dvth_v must be finite"):
        evaluate(coefficients, 1e-10, 1e-14, math.nan)
