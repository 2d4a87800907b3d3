# ----------------------------------------------------------------------------
# test_dac_start_post.py   Tests of the DAC start-up error
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from dac_start_post import CHECK, start_error  # noqa: E402
from meas import MeasurementError  # noqa: E402

TARGET = 0.4
LSB    = 0.4e-3


def start(tau, begin=1e-6, stop=10e-6, target=TARGET):
    """Output rising from 0 V at begin towards target with time constant tau."""
    time = np.linspace(0, stop, 10001)
    volts = np.where(time < begin, 0.0, target * (1 - np.exp(-(time - begin) / tau)))
    return time, volts


def test_exponential_error_at_the_check_time():
    tau = 0.5e-6
    expected = TARGET * np.exp(-(CHECK - 1e-6) / tau) / LSB
    assert start_error(*start(tau), TARGET, LSB) == pytest.approx(expected, rel=0.01)


def test_slower_start_gives_the_larger_error():
    fast = start_error(*start(0.4e-6), TARGET, LSB)
    slow = start_error(*start(0.8e-6), TARGET, LSB)
    assert slow > 10 * fast


def test_error_from_above_is_positive():
    time, volts = start(0.5e-6)
    mirrored = 2 * TARGET - volts
    below = start_error(time, volts, TARGET, LSB)
    above = start_error(time, mirrored, TARGET, LSB)
    assert above == pytest.approx(below, rel=1e-6)


def test_output_that_never_reaches_its_value_fails():
    time, volts = start(0.5e-6, target=0.978)
    with pytest.raises(MeasurementError, match="ends"):
        start_error(time, volts, TARGET, LSB)


def test_short_record_or_bad_lsb_fails():
    time, volts = start(0.5e-6, stop=2e-6)
    with pytest.raises(MeasurementError):
        start_error(time, volts, TARGET, LSB)
    with pytest.raises(MeasurementError):
        start_error(*start(0.5e-6), TARGET, 0.0)
    with pytest.raises(MeasurementError):
        start_error(*start(0.5e-6), TARGET, -LSB)
