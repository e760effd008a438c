import numpy as np
import pytest

from jigstack import fit

COUNT = 96
ONES = np.ones(COUNT)
ALTERNATING = np.where(np.arange(COUNT) % 2 == 0, 1.0, -1.0)
PAIRS = np.where(np.arange(COUNT) % 4 < 2, 1.0, -1.0) * np.where(np.arange(COUNT) % 8 < 4, 1.0, -1.0)
NOISE = np.where(np.arange(COUNT) % 4 < 2, 1.0, -1.0)
AMPLITUDE = 0.01


def standard_error(columns):
    # orthogonal columns of norm sqrt(96) and a residual orthogonal to all of them
    sigma = AMPLITUDE * np.sqrt(COUNT / (COUNT - columns))
    return sigma / np.sqrt(COUNT)


def test_the_cases_are_orthogonal():
    matrix = np.stack([ONES, ALTERNATING, PAIRS, NOISE], axis=-1)
    gram = matrix.T @ matrix
    assert gram == pytest.approx(COUNT * np.eye(4))


@pytest.mark.parametrize("ratio, removed", [(3.05, []), (2.95, [1])], ids=["kept just above", "removed just below"])
def test_a_column_is_kept_from_three_standard_errors(ratio, removed):
    value = ratio * standard_error(2)
    target = 0.5 * ONES + value * ALTERNATING + AMPLITUDE * NOISE

    coefficients, dropped = fit.determined(np.stack([ONES, ALTERNATING], axis=-1), target, protected=(0,))

    assert dropped == removed
    if not removed:
        assert coefficients[1] == pytest.approx(value, rel=1e-9)
    else:
        assert coefficients[1] == 0.0


@pytest.mark.parametrize("weak", [1, 2])
def test_the_weaker_of_two_columns_goes_first_in_both_orders(weak):
    strong = 3 - weak
    values = {weak: 2.5 * standard_error(3), strong: 8.0 * standard_error(3)}
    target = 0.5 * ONES + values[1] * ALTERNATING + values[2] * PAIRS + AMPLITUDE * NOISE

    coefficients, dropped = fit.determined(np.stack([ONES, ALTERNATING, PAIRS], axis=-1), target, protected=(0,))

    assert dropped == [weak]
    assert coefficients[strong] == pytest.approx(values[strong], rel=1e-9)


def test_a_given_structure_is_solved_without_elimination():
    target = 0.5 * ONES + 1e-5 * ALTERNATING + AMPLITUDE * NOISE

    coefficients, dropped = fit.determined(np.stack([ONES, ALTERNATING], axis=-1), target, keep=[0, 1])

    assert dropped == []
    assert coefficients[1] == pytest.approx(1e-5, rel=1e-9)


def test_the_residual_is_floored_at_the_resolution():
    # a fit through its points still has a finite standard error
    value = 2.0 * fit.RESOLUTION / np.sqrt(COUNT)
    target = 0.5 * ONES + value * ALTERNATING

    _, dropped = fit.determined(np.stack([ONES, ALTERNATING], axis=-1), target, protected=(0,))

    assert dropped == [1]


def test_a_zero_column_fails():
    with pytest.raises(fit.FitError, match="zero on every point"):
        fit.determined(np.stack([ONES, np.zeros(COUNT)], axis=-1), ONES)
