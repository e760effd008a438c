import numpy as np
import pytest

from jigstack import fit

EPS = np.finfo(float).eps
BIAS = np.linspace(-1.0, 1.0, 201)

# a weak Jacobian and residuals between log currents of about 18, as in a
# core fit, so that the rounding floor of the intercept is about 4e-13; the
# residuals themselves are small, so that their own rounding is far below it
JACOBIAN = 2e-2 * np.stack([np.ones_like(BIAS), BIAS], axis=-1)
TARGET = JACOBIAN @ np.array([0.3, -0.2]) + 1e-4 * np.cos(7.0 * BIAS)
MAGNITUDE = 2.0 * (18.0 + 0.3 * BIAS)
INVERSE = np.linalg.pinv(JACOBIAN)
SOLUTION = INVERSE @ TARGET
FLOOR = EPS * (np.abs(INVERSE) @ MAGNITUDE)
SCALE = np.ones(2)


def stalling(share, parameter=0):
    # a fixed pattern of rounding-sized noise whose sign follows the side of
    # the minimum, so that each step lands on the other side at share times
    # the floor of one parameter and the steps swap between two points
    pattern = share * EPS * MAGNITUDE * np.sign(INVERSE[parameter])
    points = []

    def residual(p):
        points.append(p.copy())
        side = 1.0 if p[parameter] > SOLUTION[parameter] else -1.0
        return JACOBIAN @ p - TARGET + side * pattern

    return residual, points


def steady(p):
    return JACOBIAN


def swaps(points):
    return [np.abs(b - a) for a, b in zip(points, points[1:])]


# steps that stall at the floor

def test_a_refit_that_stalls_in_its_last_bits_ends_at_the_rounding_floor():
    residual, points = stalling(0.25)
    end = fit.polish(residual, steady, SOLUTION + 1e-3, SCALE, MAGNITUDE)

    assert 3.5e-13 < FLOOR[0] < 4.5e-13
    assert np.abs(end - SOLUTION)[0] <= 0.5 * FLOOR[0]
    # the swap between the two points is above the fixed 1e-13 of the old
    # rule, which never ended on it
    last = swaps(points)[-1][0]
    assert 1.5e-13 < last < 2.5e-13


def test_a_stall_just_inside_the_floor_ends_and_just_outside_fails():
    residual, _ = stalling(0.49)
    fit.polish(residual, steady, SOLUTION + 1e-3, SCALE, MAGNITUDE)

    residual, _ = stalling(0.51)
    with pytest.raises(fit.FitError, match="1.02 times their rounding floor"):
        fit.polish(residual, steady, SOLUTION + 1e-3, SCALE, MAGNITUDE)


def test_a_stall_far_above_the_floor_fails():
    residual, _ = stalling(100.0)
    with pytest.raises(fit.FitError, match=f"still .* after {fit.CORE_POLISH}, 200 times their rounding floor"):
        fit.polish(residual, steady, SOLUTION + 1e-3, SCALE, MAGNITUDE)


@pytest.mark.parametrize("parameter", [0, 1])
def test_each_parameter_is_held_to_its_own_floor(parameter):
    # the slope's floor is 1.5 times the intercept's, so a step over the
    # intercept's floor is still under the larger one
    assert FLOOR[1] > 1.4 * FLOOR[0]
    residual, _ = stalling(0.6, parameter)
    with pytest.raises(fit.FitError, match="rounding floor"):
        fit.polish(residual, steady, SOLUTION + 1e-3, SCALE, MAGNITUDE)

    residual, _ = stalling(0.4, parameter)
    fit.polish(residual, steady, SOLUTION + 1e-3, SCALE, MAGNITUDE)


# steps that still move

def shrinking(ratio):
    # a Jacobian that overstates the slope, so that each step covers only
    # 1 - ratio of the way and the steps shrink by ratio
    def jacobian(p):
        return JACOBIAN / (1.0 - ratio)

    points = []

    def residual(p):
        points.append(p.copy())
        return JACOBIAN @ p - TARGET

    return residual, jacobian, points


def test_steps_that_keep_shrinking_past_the_count_fail():
    residual, jacobian, _ = shrinking(0.4)
    with pytest.raises(fit.FitError, match=f"after {fit.CORE_POLISH}"):
        fit.polish(residual, jacobian, SOLUTION + 1.0, SCALE, MAGNITUDE)


def test_steps_inside_the_floor_end_only_once_they_shrink_by_less_than_half():
    residual, jacobian, points = shrinking(0.51)
    fit.polish(residual, jacobian, SOLUTION + 0.1 * FLOOR, SCALE, MAGNITUDE)
    assert len(points) == 2

    residual, jacobian, points = shrinking(0.49)
    fit.polish(residual, jacobian, SOLUTION + 0.1 * FLOOR, SCALE, MAGNITUDE)
    assert len(points) > 2


# garbled input

def test_a_residual_that_is_not_finite_fails():
    def residual(p):
        values = JACOBIAN @ p - TARGET
        values[7] = np.nan
        return values

    with pytest.raises(fit.FitError, match="not finite"):
        fit.polish(residual, steady, SOLUTION, SCALE, MAGNITUDE)


def test_a_magnitude_that_is_not_finite_fails():
    magnitude = MAGNITUDE.copy()
    magnitude[3] = np.inf
    residual, _ = stalling(0.25)
    with pytest.raises(fit.FitError, match="not finite"):
        fit.polish(residual, steady, SOLUTION, SCALE, magnitude)
