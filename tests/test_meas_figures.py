# ----------------------------------------------------------------------------
# test_meas_figures.py   Tests of the band and transient figures
# ----------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.figures import band_figures, carrier_rejection_db, sequence_figures, worst_rejection_db
from meas.phase import pair_rejection_db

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


# -- Carrier rejection --------------------------------------------------------

def rejection_ratios(leak=0.99, column=None, columns=3):
    ratios = ideal_ratios(columns)
    if column is None:
        ratios[3] = -leak * ratios[1]
    else:
        ratios[3, column] = -leak * ratios[1, column]
    return ratios


def test_pair_rejection_known_answer():
    assert pair_rejection_db(1j, -0.99j) == pytest.approx(20 * math.log10(1.99 / 0.01))
    assert pair_rejection_db(1j, -0.99j) == pytest.approx(45.98, abs=0.01)
    assert pair_rejection_db(-0.99j, 1j) == pytest.approx(45.98, abs=0.01)


def test_pair_rejection_without_carrier():
    assert pair_rejection_db(0.3 - 2j, -0.3 + 2j) == math.inf
    assert carrier_rejection_db(rejection_ratios(leak=1.0)) == math.inf


def test_band_rejection_is_square_wave_sideband():
    expected = 20 * math.log10(1.99 / 0.01) + 20 * math.log10(2 / math.pi)
    assert band_figures(rejection_ratios())["rejection"] == pytest.approx(expected)
    assert expected == pytest.approx(42.06, abs=0.01)


@pytest.mark.parametrize("column", [0, 2])
def test_rejection_worst_frequency(column):
    # 0.99 leaks more carrier than 0.999 wherever it sits
    ratios = rejection_ratios(leak=0.999)
    ratios[3, column] = -0.99 * ratios[1, column]
    assert carrier_rejection_db(ratios) == pytest.approx(
        carrier_rejection_db(rejection_ratios(leak=0.99)))


def test_rejection_uses_symbols_90_and_270():
    ratios = rejection_ratios()
    ratios[2] = -0.5 * ratios[0]
    assert carrier_rejection_db(ratios) == pytest.approx(42.05, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_bands(order):
    bands = [rejection_ratios(leak=0.99), rejection_ratios(leak=0.9)]
    bands = [bands[k] for k in order]
    expected = 20 * math.log10(1.9 / 0.1) + 20 * math.log10(2 / math.pi)
    assert worst_rejection_db(bands) == pytest.approx(expected)


def test_rejection_input_checked():
    with pytest.raises(MeasurementError):
        worst_rejection_db([])
    with pytest.raises(MeasurementError):
        carrier_rejection_db(rejection_ratios()[:3])
    with pytest.raises(MeasurementError):
        carrier_rejection_db(np.array([["a"] * 3] * 4))
    ratios = rejection_ratios()
    ratios[3, 1] = ratios[1, 1]
    with pytest.raises(MeasurementError):
        carrier_rejection_db(ratios)
    ratios = rejection_ratios()
    ratios[1, 0] = complex("nan")
    with pytest.raises(MeasurementError):
        carrier_rejection_db(ratios)
    with pytest.raises(MeasurementError):
        pair_rejection_db("garbled", 1j)
