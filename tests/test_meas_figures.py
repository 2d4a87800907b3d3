# ----------------------------------------------------------------------------
# test_meas_figures.py   Tests of the band and transient figures
# ----------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.figures import band_figures, sequence_figures

SEQUENCE = (0, 1, 2, 3, 0)


def ideal_ratios(columns=3, gain=2.0):
    return np.array([[gain * cmath.exp(1j * math.radians(90 * k + 10))] * columns
                     for k in range(4)])


# -- Band figures -------------------------------------------------------------

def test_ideal_band():
    figures = band_figures(ideal_ratios())
    assert figures["step"] == pytest.approx(0.0, abs=1e-9)
    assert figures["symbol"] == pytest.approx(0.0, abs=1e-9)
    assert figures["imbalance"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain"] == pytest.approx(20 * math.log10(2.0))
    assert figures["tuning"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("column", [0, 2])
def test_worst_frequency_in_either_place(column):
    ratios = ideal_ratios()
    ratios[1, column] *= cmath.exp(1j * math.radians(4.0))
    ratios[1, 1] *= cmath.exp(1j * math.radians(1.0))
    figures = band_figures(ratios)
    assert figures["step"] == pytest.approx(4.0)
    assert figures["tuning"] == pytest.approx((4.0 + 1.0) / 2 / 3)


@pytest.mark.parametrize("column", [0, 2])
def test_gain_is_smallest_amplitude(column):
    ratios = ideal_ratios()
    ratios[3, column] *= 0.5
    ratios[2, 1] *= 0.8
    figures = band_figures(ratios)
    assert figures["gain"] == pytest.approx(20 * math.log10(1.0))
    assert figures["imbalance"] == pytest.approx(20 * math.log10(2.0))


def test_band_input_checked():
    with pytest.raises(MeasurementError):
        band_figures(ideal_ratios()[:3])
    ratios = ideal_ratios()
    ratios[0, 0] = 0
    with pytest.raises(MeasurementError):
        band_figures(ratios)


# -- Transient sequence -------------------------------------------------------

def measured(errors=(0, 0, 0, 0, 0), amplitudes=(1, 1, 1, 1, 1)):
    return [(a, 30 + 90 * s + e) for s, e, a in zip(SEQUENCE, errors, amplitudes)]


def test_ideal_sequence():
    figures = sequence_figures(SEQUENCE, measured())
    assert figures["step"] == pytest.approx(0.0, abs=1e-9)
    assert figures["spread"] == pytest.approx(0.0, abs=1e-9)
    assert figures["settle"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("position", [1, 3])
def test_step_error_found_anywhere(position):
    errors = [0, 0, 0, 0, 0]
    errors[position] = 3.0
    figures = sequence_figures(SEQUENCE, measured(errors))
    assert figures["step"] == pytest.approx(3.0)
    assert figures["offsets"][position] == pytest.approx(3.0)


def test_settle_and_spread():
    figures = sequence_figures(SEQUENCE, measured((0, 0, 0, 0, -2.0), (1, 2, 1, 1, 0.5)))
    assert figures["settle"] == pytest.approx(2.0)
    assert figures["spread"] == pytest.approx(20 * math.log10(2.0))


def test_late_symbol_is_large_error():
    # every symbol one window late: each window shows the previous symbol
    late = [(1, 30 + 90 * s) for s in (0, 0, 1, 2, 3)]
    assert sequence_figures(SEQUENCE, late)["step"] == pytest.approx(90.0)


def test_sequence_input_checked():
    with pytest.raises(MeasurementError):
        sequence_figures(SEQUENCE, measured()[:4])
    with pytest.raises(MeasurementError):
        sequence_figures((0, 1, 2, 0), measured()[:4])
    with pytest.raises(MeasurementError):
        sequence_figures(SEQUENCE, measured(amplitudes=(1, 0, 1, 1, 1)))
