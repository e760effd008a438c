import math

import pytest

from jigstack import kit, kitcompare, liberty, spec
from jigstack.kitcompare import CompareError, Row


@pytest.fixture(scope="module")
def limits():
    return spec.limits()


def rows(errors):
    return [Row("cell", f"s{index}", 100e-12 * (1 + error / 100), 100e-12) for index, error in enumerate(errors)]


@pytest.mark.parametrize("errors", [[10, -50, 30], [30, -50, 10], [-50, 30, 10]])
def test_median_of_unequal_errors_in_any_order(errors):
    assert kitcompare.median_error(rows(errors)) == pytest.approx(30)


def test_median_just_past_the_limit_fails(limits):
    assert kitcompare.within(39.99, limits)
    assert not kitcompare.within(40.01, limits)


def test_no_rows_fail():
    with pytest.raises(CompareError):
        kitcompare.median_error([])


@pytest.mark.parametrize(
    "errors, expected",
    [
        ([10, 30, 20], 30),
        ([30, 10, 20], 30),
        ([-10, -30, -20], -30),
        ([-30, -10, -20], -30),
        ([20, -30.5, 30], -30.5),
        ([-30.5, 30, 20], -30.5),
        ([-30, 30.5, 20], 30.5),
        ([20, 30.5, -30], 30.5),
    ],
)
def test_worst_state_has_the_largest_error_magnitude(errors, expected):
    worst = kitcompare.worst_state(rows(errors))

    assert worst.error_pct == pytest.approx(expected)
    assert worst.when == f"s{errors.index(expected)}"


def test_worst_state_of_no_rows_fails():
    with pytest.raises(CompareError, match="no state"):
        kitcompare.worst_state([])


@pytest.mark.parametrize("reduction", [kitcompare.worst_state, kitcompare.median_error])
@pytest.mark.parametrize("predicted", [math.nan, math.inf])
@pytest.mark.parametrize("position", [0, 2])
def test_reduction_fails_on_an_error_that_is_not_finite(reduction, predicted, position):
    compared = rows([10, -50, 30])
    compared[position] = Row("cell", "bad", predicted, 100e-12)

    with pytest.raises(CompareError, match="cell bad"):
        reduction(compared)


def test_kit_states_in_watts():
    states = kitcompare.kit_states(kit.Kit(), "sg13g2_nand3_1", "typ_1p20V_25C")
    assert len(states) == 8
    assert all(1e-12 < value < 1e-9 for value in states.values())


class GarbledKit:
    def __init__(self, value):
        self.real = kit.Kit()
        self.value = value

    def stdcell_library(self, corner_name):
        return self.real.stdcell_library(corner_name)

    def cell_liberty(self, cell, corner_name):
        text = f'cell ({cell}) {{ leakage_power () {{ value : {self.value}; when : "A"; }} }}'
        return liberty.parse(f"library (x) {{ {text} }}").groups("cell")[0]


@pytest.mark.parametrize("value", ["abc", "-3"])
def test_garbled_kit_value_fails(value):
    with pytest.raises(CompareError):
        kitcompare.kit_states(GarbledKit(value), "sg13g2_inv_8", "typ_1p20V_25C")
