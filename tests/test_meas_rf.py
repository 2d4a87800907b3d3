# ----------------------------------------------------------------------------
# test_meas_rf.py   Tests of S11, dBm and P1dB
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.rf import dbm, p1db, s11_db

# Solves tanh(x)/x = 10**(-1/20), the 1 dB point of a tanh limiter.
TANH_1DB = 0.61246

LIMIT = 0.5
GAIN  = 2.0


# -- S11 and dBm --------------------------------------------------------------

def test_s11():
    assert s11_db(50.0) < -100.0
    assert s11_db(100.0) == pytest.approx(20 * math.log10(1 / 3))
    assert s11_db(25.0) == pytest.approx(20 * math.log10(1 / 3))
    assert s11_db(50.0 + 50.0j) == pytest.approx(20 * math.log10(abs(50j / (100 + 50j))))

    values = s11_db(np.array([25.0, 40.0, 100.0]))
    assert max(values) == pytest.approx(20 * math.log10(1 / 3))

    with pytest.raises(MeasurementError):
        s11_db(-50.0)


def test_dbm():
    assert dbm(1.0) == pytest.approx(10 * math.log10(1 / (2 * 50) / 1e-3))
    assert dbm(1.0) == pytest.approx(10.0)
    assert dbm(2.0) - dbm(1.0) == pytest.approx(20 * math.log10(2))

    with pytest.raises(MeasurementError):
        dbm(0.0)


# -- P1dB ---------------------------------------------------------------------

def limiter_record(start=-30.0, stop=5.0, step=1.0):
    pin = np.arange(start, stop + step / 2, step)
    amplitude_in = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
    amplitude_out = LIMIT * np.tanh(GAIN * amplitude_in / LIMIT)
    return pin, dbm(amplitude_out)


def test_tanh_limiter():
    assert math.tanh(TANH_1DB) / TANH_1DB == pytest.approx(10 ** (-1 / 20), abs=1e-4)

    expected_in = dbm(TANH_1DB * LIMIT / GAIN)
    expected_out = expected_in + 20 * math.log10(GAIN) - 1.0

    input_p1db, output_p1db = p1db(*limiter_record())

    assert input_p1db == pytest.approx(expected_in, abs=0.1)
    assert output_p1db == pytest.approx(expected_out, abs=0.1)


def test_no_compression_fails():
    pin = np.arange(-30.0, 0.0)

    with pytest.raises(MeasurementError, match="no 1 dB compression"):
        p1db(pin, pin + 6.0)


def test_falling_input_fails():
    pin, pout = limiter_record()

    with pytest.raises(MeasurementError, match="does not rise"):
        p1db(pin[::-1], pout[::-1])


def test_short_or_bad_record_fails():
    pin, pout = limiter_record()

    with pytest.raises(MeasurementError):
        p1db(pin[:4], pout[:4])
    with pytest.raises(MeasurementError):
        p1db(pin, np.where(pin > -10, np.nan, pout))
    with pytest.raises(MeasurementError):
        p1db(pin, pout[:-1])
