# ----------------------------------------------------------------------------
# test_meas_search.py   Tests of the bounded VTUNE search
# ----------------------------------------------------------------------------

import math

import pytest

from meas import MeasurementError
from meas.search import find_zero

OPTIMUM = 0.8513
VDD     = 1.2
TOL     = 1e-3


def linear(v):
    return 30.0 * (v - OPTIMUM)


def convex(v):
    return math.exp(4.0 * v) - math.exp(4.0 * OPTIMUM)


class Counted:
    """Wraps an error function and counts its calls."""

    def __init__(self, function):
        self.function = function
        self.count = 0

    def __call__(self, v):
        self.count += 1
        return self.function(v)


# -- Found optimum ------------------------------------------------------------

@pytest.mark.parametrize("function, budget", [(linear, 12), (convex, 16)])
def test_finds_optimum(function, budget):
    error = Counted(function)
    result = find_zero(error, 0.0, VDD, points=24, tol=TOL)

    assert result.value == pytest.approx(OPTIMUM, abs=TOL)
    assert result.bracket[0] <= OPTIMUM <= result.bracket[1]
    assert result.bracket[1] - result.bracket[0] <= TOL
    assert result.calls == error.count == len(result.errors)
    assert result.calls <= budget


def test_falling_error():
    result = find_zero(lambda v: -linear(v), 0.0, VDD, points=24, tol=TOL)

    assert result.value == pytest.approx(OPTIMUM, abs=TOL)


def test_short_budget_interpolates():
    result = find_zero(convex, 0.0, VDD, points=12, tol=TOL)
    low, high = result.bracket

    assert result.calls == 12
    assert TOL < high - low <= 10 * TOL
    assert result.value == pytest.approx(OPTIMUM, abs=0.1 * TOL)


# -- Failures -----------------------------------------------------------------

def test_edge_fails():
    with pytest.raises(MeasurementError, match="edge of the tuning range"):
        find_zero(lambda v: v - 1.19, 0.0, VDD, points=24)
    with pytest.raises(MeasurementError, match="edge of the tuning range"):
        find_zero(lambda v: v - 0.05, 0.0, VDD, points=24)


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="no sign change"):
        find_zero(lambda v: v + 1.0, 0.0, VDD, points=24)


def test_nan_fails():
    with pytest.raises(MeasurementError, match="nan"):
        find_zero(lambda v: math.nan if v > 0.5 else linear(v), 0.0, VDD, points=24)


def test_out_of_points_fails():
    with pytest.raises(MeasurementError, match="ran out"):
        find_zero(convex, 0.0, VDD, points=10, tol=TOL)
    with pytest.raises(MeasurementError):
        find_zero(linear, 0.0, VDD, points=5, tol=TOL)
