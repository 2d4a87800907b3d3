# ----------------------------------------------------------------------------
# test_meas_search.py   Tests of the bounded VTUNE search
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.search import find_zero, search_band

OPTIMUM = 0.8513
VDD     = 1.2
TOL     = 1e-3


def linear(v):
    return 30.0 * (v - OPTIMUM)


def convex(v):
    return math.exp(4.0 * v) - math.exp(4.0 * OPTIMUM)


class Counted:
    """Batch error function over a scalar one, counting points and runs."""

    def __init__(self, function):
        self.function = function
        self.count = 0
        self.runs = []

    def __call__(self, values):
        self.count += len(values)
        self.runs.append(list(values))
        return [self.function(v) for v in values]


def batch(function):
    return lambda values: [function(v) for v in values]


# -- Found optimum ------------------------------------------------------------

@pytest.mark.parametrize("function, budget, runs", [(linear, 12, 3), (convex, 16, 5)])
def test_finds_optimum(function, budget, runs):
    error = Counted(function)
    result = find_zero(error, 0.0, VDD, points=24, tol=TOL)

    assert result.value == pytest.approx(OPTIMUM, abs=TOL)
    assert result.bracket[0] <= OPTIMUM <= result.bracket[1]
    assert result.bracket[1] - result.bracket[0] <= TOL
    assert result.calls == error.count == len(result.errors)
    assert result.calls <= budget
    assert result.batches == len(error.runs) <= runs


def test_half_grid_first():
    error = Counted(linear)
    find_zero(error, 0.0, VDD, points=30, tol=TOL, coarse=17)

    assert error.runs[0] == pytest.approx(list(np.linspace(0.0, VDD, 9)))
    # the full-grid point 0.825 V splits the bracket 0.75 V to 0.9 V
    assert error.runs[1][0] == pytest.approx(0.825)


def test_first_points_ride_along():
    error = Counted(linear)
    result = find_zero(error, 0.0, VDD, points=24, tol=TOL, first=[0.64])

    assert error.runs[0][-1] == 0.64
    assert 0.64 not in [v for v, _ in result.errors]
    assert result.calls == error.count - 1


def test_same_optimum_as_full_grid():
    # a slightly curved error whose zero lies near a full-grid point
    def bent(v):
        return 150.0 * (v - 0.6361) + 40.0 * (v - 0.6361) ** 2

    result = find_zero(batch(bent), 0.0, VDD, points=30, tol=TOL, coarse=17)

    assert result.value == pytest.approx(0.6361, abs=2e-6)


def test_falling_error():
    result = find_zero(batch(lambda v: -linear(v)), 0.0, VDD, points=24, tol=TOL)

    assert result.value == pytest.approx(OPTIMUM, abs=TOL)


def test_short_budget_interpolates():
    def steep(v):
        return math.exp(8.0 * v) - math.exp(8.0 * OPTIMUM)

    result = find_zero(batch(steep), 0.0, VDD, points=12, tol=TOL)
    low, high = result.bracket

    assert result.calls == 12
    assert TOL < high - low <= 10 * TOL
    assert result.value == pytest.approx(OPTIMUM, abs=0.1 * TOL)


# -- Failures -----------------------------------------------------------------

def test_edge_fails():
    with pytest.raises(MeasurementError, match="edge of the tuning range"):
        find_zero(batch(lambda v: v - 1.19), 0.0, VDD, points=24)
    with pytest.raises(MeasurementError, match="edge of the tuning range"):
        find_zero(batch(lambda v: v - 0.05), 0.0, VDD, points=24)


@pytest.mark.parametrize("zero", [0.07, 1.13, 0.075])
def test_edge_of_full_grid_fails(zero):
    # inside the first or last interval of the 17-point grid, which the half
    # grid alone would not see
    with pytest.raises(MeasurementError, match="edge of the tuning range"):
        find_zero(batch(lambda v: v - zero), 0.0, VDD, points=30, coarse=17)


@pytest.mark.parametrize("zero", [0.08, 1.12])
def test_second_interval_passes(zero):
    result = find_zero(batch(lambda v: v - zero), 0.0, VDD, points=30, coarse=17)

    assert result.value == pytest.approx(zero, abs=1e-6)


def test_wrong_count_fails():
    with pytest.raises(MeasurementError, match="errors for"):
        find_zero(lambda values: [0.0], 0.0, VDD, points=24)


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="no sign change"):
        find_zero(batch(lambda v: v + 1.0), 0.0, VDD, points=24)


def test_two_crossings_fail():
    with pytest.raises(MeasurementError, match="more than once"):
        find_zero(batch(lambda v: (v - 0.4) * (v - 0.8)), 0.0, VDD, points=24)


def test_nan_fails():
    with pytest.raises(MeasurementError, match="nan"):
        find_zero(batch(lambda v: math.nan if v > 0.5 else linear(v)), 0.0, VDD, points=24)


def test_out_of_points_fails():
    with pytest.raises(MeasurementError, match="ran out"):
        find_zero(batch(convex), 0.0, VDD, points=7, tol=TOL)
    with pytest.raises(MeasurementError):
        find_zero(batch(linear), 0.0, VDD, points=5, tol=TOL)


# -- Band search over simulated ratios ----------------------------------------

def quadrature(v, optimum=0.6361):
    """Ratios of four symbols at three frequencies, symbols 90 and 270 late by 30 deg/V."""
    late = 30.0 * (v - optimum)
    phases = np.radians([0.0, 90.0 + late, 180.0, 270.0 + late])
    return np.tile(np.exp(1j * phases)[:, None], (1, 3))


def test_search_band_runs_and_ratios(capsys):
    tags = []

    def evaluate(vtunes, tag):
        tags.append(tag)
        return {v: quadrature(v) for v in vtunes}

    value, ratios = search_band(evaluate, "lo", 0.0, VDD, 30, 17, first=[0.64])

    assert value == pytest.approx(0.6361, abs=1e-6)
    assert 0.64 in ratios and len(ratios) >= 10
    assert tags[0] == "lo_grid" and tags[1] == "lo_step1"
    assert "bracket" in capsys.readouterr().out


def test_search_band_sign_of_error():
    # an optimum above the grid point 0.6 V, not mirrored below it
    value, _ = search_band(lambda vtunes, tag: {v: quadrature(v, 0.71) for v in vtunes},
                           "hi", 0.0, VDD, 30, 17)

    assert value == pytest.approx(0.71, abs=1e-6)
