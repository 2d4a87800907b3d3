# ----------------------------------------------------------------------------
# test_meas_phase.py   Tests of the symbol phase and amplitude errors
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.phase import (amplitude_imbalance_db, phase_step_error_deg, step_errors_deg,
                        symbol_phase_error_deg, tuning_error_deg, worst, wrap_deg)

IDEAL = np.array([0.0, 90.0, 180.0, 270.0])


# -- Wrapping -----------------------------------------------------------------

def test_wrap_range():
    assert wrap_deg(180.0) == 180.0
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(190.0) == pytest.approx(-170.0)
    assert wrap_deg(-190.0) == pytest.approx(170.0)
    assert wrap_deg(720.0 + 45.0) == pytest.approx(45.0)
    assert np.allclose(wrap_deg([270.0, -90.0]), [-90.0, -90.0])


# -- Ideal and displaced sets -------------------------------------------------

@pytest.mark.parametrize("offset", [0.0, 37.5, -123.0, 179.0])
def test_ideal_set_has_no_error(offset):
    phases = wrap_deg(IDEAL + offset)

    assert np.allclose(step_errors_deg(phases), 0.0, atol=1e-12)
    assert phase_step_error_deg(phases) == pytest.approx(0.0, abs=1e-12)
    assert symbol_phase_error_deg(phases) == pytest.approx(0.0, abs=1e-12)
    assert tuning_error_deg(phases) == pytest.approx(0.0, abs=1e-12)


def test_one_symbol_moved():
    phases = IDEAL + [0.0, 3.0, 0.0, 0.0]

    # The circular mean of the offsets (0, 3, 0, 0) degrees.
    mean = math.degrees(math.atan2(math.sin(math.radians(3.0)), 3.0 + math.cos(math.radians(3.0))))

    assert np.allclose(step_errors_deg(phases), [3.0, -3.0, 0.0, 0.0])
    assert phase_step_error_deg(phases) == pytest.approx(3.0)
    assert symbol_phase_error_deg(phases) == pytest.approx(3.0 - mean, rel=1e-9)
    assert symbol_phase_error_deg(phases) == pytest.approx(2.2497, abs=1e-3)


def test_swapped_symbols_caught():
    phases = IDEAL[[0, 2, 1, 3]]

    assert phase_step_error_deg(phases) == pytest.approx(180.0)
    assert symbol_phase_error_deg(phases) > 45.0


def test_tuning_error_sign():
    assert tuning_error_deg([0.0, 93.0, 180.0, 273.0]) == pytest.approx(3.0)
    assert tuning_error_deg([0.0, 87.0, 180.0, 267.0]) == pytest.approx(-3.0)


def test_tuning_error_continuous_where_steps_vanish():
    # Symbol 90 just before and just after symbol 0, as with the resistors off.
    assert tuning_error_deg([0.0, -0.01, 180.0, 179.99]) == pytest.approx(-90.01)
    assert tuning_error_deg([0.0, 0.01, 180.0, 180.01]) == pytest.approx(-89.99)


def test_wrong_count_fails():
    with pytest.raises(MeasurementError):
        phase_step_error_deg([0.0, 90.0, 180.0])
    with pytest.raises(MeasurementError):
        symbol_phase_error_deg([0.0, 90.0, float("nan"), 270.0])


# -- Worst and amplitude ------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([1.5, -2.5], -2.5),
    ([-2.5, 1.5], -2.5),
    ([2.0, 3.0], 3.0),
    ([3.0, 2.0], 3.0),
    ([[0.5, -0.2], [-1.1, 0.9]], -1.1),
])
def test_worst_picks_largest_magnitude(values, expected):
    assert worst(values) == expected


def test_amplitude_imbalance():
    assert amplitude_imbalance_db([1.0, 1.0, 1.0, 1.122]) == pytest.approx(1.0, abs=0.01)
    assert amplitude_imbalance_db([1.122, 1.0, 1.0, 1.0]) == pytest.approx(1.0, abs=0.01)

    with pytest.raises(MeasurementError):
        amplitude_imbalance_db([1.0, 0.0, 1.0, 1.0])
