# ----------------------------------------------------------------------------
# test_meas_transition.py   Tests of the symbol transition time
# ----------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.transition import transition_time

FREQ = 2.44e9
EDGE = 10e-9
STOP = 20e-9
TIME = np.linspace(0, STOP, int(STOP * FREQ * 64) + 1)
BEFORE = (4e-9, 9.5e-9)
AFTER = (15e-9, 20e-9)


def stepped(old, new, tau, delay=0.0):
    """Carrier whose envelope moves first-order from old to new after the edge."""
    start = EDGE + delay
    weight = np.where(TIME < start, 1.0, np.exp(-np.clip(TIME - start, 0, None) / tau))
    envelope = new + (old - new) * weight
    carrier = np.exp(2j * np.pi * FREQ * TIME)
    return np.real(envelope * carrier), np.cos(2 * np.pi * FREQ * TIME)


@pytest.mark.parametrize("old, new", [
    (1.0, 1j),                                   # +90
    (1j, 1.0),                                   # -90
    (1.0, -1.0),                                 # 180, through zero
    (cmath.rect(0.5, 0.3), cmath.rect(1.5, 2.0)),
])
def test_first_order_step(old, new):
    vout, vref = stepped(old, new, 0.5e-9)
    assert transition_time(TIME, vout, vref, FREQ, BEFORE, EDGE, AFTER) == pytest.approx(0.5e-9, rel=0.03)


def test_delay_adds_to_the_time_constant():
    vout, vref = stepped(1.0, 1j, 0.3e-9, delay=0.4e-9)
    assert transition_time(TIME, vout, vref, FREQ, BEFORE, EDGE, AFTER) == pytest.approx(0.7e-9, rel=0.03)


def test_longer_step_reads_longer():
    short = transition_time(TIME, *stepped(1.0, 1j, 0.3e-9), FREQ, BEFORE, EDGE, AFTER)
    long = transition_time(TIME, *stepped(1.0, 1j, 0.6e-9), FREQ, BEFORE, EDGE, AFTER)
    assert long / short == pytest.approx(2.0, rel=0.05)


def test_no_step_fails():
    vout, vref = stepped(1.0, 1.0, 0.5e-9)
    with pytest.raises(MeasurementError):
        transition_time(TIME, vout, vref, FREQ, BEFORE, EDGE, AFTER)


def test_windows_out_of_order_fail():
    vout, vref = stepped(1.0, 1j, 0.5e-9)
    with pytest.raises(MeasurementError):
        transition_time(TIME, vout, vref, FREQ, AFTER, EDGE, BEFORE)


def test_window_outside_record_fails():
    vout, vref = stepped(1.0, 1j, 0.5e-9)
    with pytest.raises(MeasurementError):
        transition_time(TIME, vout, vref, FREQ, BEFORE, EDGE, (15e-9, 25e-9))


def test_garbled_record_fails():
    vout, vref = stepped(1.0, 1j, 0.5e-9)
    vout[100] = math.nan
    with pytest.raises(MeasurementError):
        transition_time(TIME, vout, vref, FREQ, BEFORE, EDGE, AFTER)
