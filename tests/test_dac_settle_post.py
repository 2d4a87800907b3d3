# ----------------------------------------------------------------------------
# test_dac_settle_post.py   Tests of the DAC settling times
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from dac_settle_post import read_wave, settle_time  # noqa: E402
from meas import MeasurementError  # noqa: E402

STEP = 1e-3
BAND = 0.5e-4


def exponential(tau, start=2e-6, stop=10e-6, sign=1.0):
    """Step of STEP volts at start with time constant tau."""
    time = np.linspace(0, stop, 20001)
    volts = np.where(time < start, 0.0, sign * STEP * (1 - np.exp(-(time - start) / tau)))
    return time, volts


def test_exponential_settles_at_log_of_the_error_ratio():
    expected = 1e-6 * np.log(STEP / BAND)
    for sign in (1.0, -1.0):
        time, volts = exponential(1e-6, sign=sign)
        assert settle_time(time, volts, 2e-6, 10e-6, BAND) == pytest.approx(expected, rel=0.01)


def test_slower_step_takes_longer_in_proportion():
    fast = settle_time(*exponential(0.5e-6), 2e-6, 10e-6, BAND)
    slow = settle_time(*exponential(1e-6), 2e-6, 10e-6, BAND)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_ringing_counts_the_last_excursion():
    time, volts = exponential(0.2e-6)
    volts = volts + np.where((time > 5e-6) & (time < 5.1e-6), 3 * BAND, 0.0)
    assert settle_time(time, volts, 2e-6, 10e-6, BAND) == pytest.approx(3.1e-6, abs=2e-9)


def test_step_that_never_moves_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        settle_time(time, np.zeros_like(time), 2e-6, 10e-6, BAND)


def test_step_still_moving_at_the_end_fails():
    time, volts = exponential(4e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, volts, 2e-6, 10e-6, BAND)


def test_record_short_of_the_window_fails():
    time, volts = exponential(1e-6, stop=8e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, volts, 2e-6, 10e-6, BAND)


def test_read_wave(tmp_path):
    good = tmp_path / "good.txt"
    time, volts = exponential(1e-6)
    np.savetxt(good, np.column_stack([time, volts]))
    read_time, read_volts = read_wave(good)
    assert read_volts[-1] == pytest.approx(volts[-1])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.4\n1e-9 nan\n" * 10)
    with pytest.raises(MeasurementError):
        read_wave(garbled)
    text = tmp_path / "text.txt"
    text.write_text("0 0.4\nError here\n" * 10)
    with pytest.raises(MeasurementError):
        read_wave(text)
    with pytest.raises(MeasurementError):
        read_wave(tmp_path / "absent.txt")
