# ----------------------------------------------------------------------------
# test_meas_spectrum.py   Tests of carrier rejection and the output spectrum
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.spectrum import carrier_rejection_db, spectrum

FC      = 2.44e9
FM      = 14e6          # square wave of 28 Msym/s symbols
PERIODS = 20
EDGE    = 100e-12       # 10% to 90%
MAIN    = 0.3 * 2 / math.pi


def uneven_time(stop, points_per_cycle=50, seed=7):
    """Time steps between 0.5 and 1.5 times their mean, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    mean_step = 1 / (FC * points_per_cycle)
    steps = rng.uniform(0.5, 1.5, int(2 * stop / mean_step)) * mean_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


TIME = uneven_time(PERIODS / FM)


def square_wave(time):
    """+/-1 at FM with tanh edges of EDGE."""
    return np.tanh(np.sin(2 * np.pi * FM * time) / (2 * np.pi * FM * EDGE / 2.2))


def modulated(rejection_db):
    """Carrier of 0.3 V times the square wave, with a residual carrier below the lines."""
    residual = MAIN * 10 ** (-rejection_db / 20)
    return (0.3 * np.cos(2 * np.pi * FC * TIME + 1.0) * square_wave(TIME)
            + residual * np.cos(2 * np.pi * FC * TIME + 0.3))


def tones(lower, carrier, upper):
    return (lower * np.cos(2 * np.pi * (FC - FM) * TIME + 0.5)
            + carrier * np.cos(2 * np.pi * FC * TIME)
            + upper * np.cos(2 * np.pi * (FC + FM) * TIME - 0.7))


# -- Carrier rejection --------------------------------------------------------

@pytest.mark.parametrize("rejection", [40.0, 25.0])
def test_square_wave_with_residual(rejection):
    assert carrier_rejection_db(TIME, modulated(rejection), FC, FM) == pytest.approx(rejection, abs=0.2)


def test_weaker_sideband_either_side():
    # the stronger line would give 46.02 dB
    assert carrier_rejection_db(TIME, tones(0.2, 0.001, 0.1), FC, FM) == pytest.approx(40.0, abs=0.05)
    assert carrier_rejection_db(TIME, tones(0.1, 0.001, 0.2), FC, FM) == pytest.approx(40.0, abs=0.05)


def test_carrier_above_sidebands_is_negative():
    assert carrier_rejection_db(TIME, tones(0.1, 0.2, 0.1), FC, FM) == pytest.approx(-6.02, abs=0.05)


def test_bad_records_fail():
    v = modulated(40.0)
    short = TIME < 0.5 / FM

    with pytest.raises(MeasurementError, match="modulation periods"):
        carrier_rejection_db(TIME[short], v[short], FC, FM)
    with pytest.raises(MeasurementError):
        carrier_rejection_db(TIME, v[:-1], FC, FM)
    with pytest.raises(MeasurementError):
        carrier_rejection_db(TIME, np.where(TIME > 1e-7, np.nan, v), FC, FM)
    with pytest.raises(MeasurementError):
        carrier_rejection_db(TIME[::-1], v, FC, FM)
    with pytest.raises(MeasurementError):
        carrier_rejection_db(TIME, v, FM, FC)


# -- Spectrum -----------------------------------------------------------------

def test_spectrum_levels():
    time = uneven_time(1e-6)
    v = 0.1 * np.cos(2 * np.pi * 100e6 * time) + 0.01 * np.cos(2 * np.pi * 300e6 * time)

    frequency, level = spectrum(time, v)
    line = np.argmin(np.abs(frequency - 100e6))
    third = np.argmin(np.abs(frequency - 300e6))

    # 0.1 V into 50 ohm is -10 dBm
    assert np.argmax(level) == line
    assert level[line] == pytest.approx(-10.0, abs=0.05)
    assert level[third] == pytest.approx(-30.0, abs=0.05)

    _, relative = spectrum(time, v, relative=True)
    assert relative.max() == pytest.approx(0.0, abs=1e-9)
    assert relative[third] == pytest.approx(-20.0, abs=0.05)


def test_spectrum_bad_input_fails():
    with pytest.raises(MeasurementError):
        spectrum(TIME, modulated(40.0)[:-1])
    with pytest.raises(MeasurementError):
        spectrum(TIME, modulated(40.0), t_start=TIME[-1], t_stop=TIME[0])
