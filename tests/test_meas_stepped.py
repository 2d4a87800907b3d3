# ----------------------------------------------------------------------------
# test_meas_stepped.py   Tests of the stepped p1db record
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.rf import dbm, p1db
from meas.stepped import current_swing, held_symbol, least_margin, step_powers, step_windows

FREQ   = 1e9
CYCLES = 16
POINTS = 40
LIMIT  = 0.5
GAIN   = 2.0

# Solves tanh(x)/x = 10**(-1/20), the 1 dB point of a tanh limiter.
TANH_1DB = 0.61246


def stepped_record(start=-30, stop=5):
    """Stepped carrier through an amplitude limiter, as the p1db deck writes it."""
    levels = np.arange(start, stop + 1)
    samples = CYCLES * POINTS
    time = np.arange(levels.size * samples) / (POINTS * FREQ)
    index = np.repeat(np.arange(levels.size), samples)
    incident = np.sqrt(2 * 50 * 1e-3 * 10 ** (levels / 10))[index]
    carrier = np.sin(2 * np.pi * FREQ * time)
    source = 2 * incident * carrier
    output = LIMIT * np.tanh(GAIN * incident / LIMIT) * carrier
    return time, index, source, output


# -- P1dB from the record -----------------------------------------------------

def test_record_gives_limiter_p1db():
    time, index, source, output = stepped_record()
    windows = step_windows(time, index)
    pin, pout = step_powers(time, source, output, FREQ, windows)

    # linear resampling of 40 points a cycle loses about 0.02 dB
    assert pin[0] == pytest.approx(-30.0, abs=0.03)
    first = GAIN * 0.01 / LIMIT                 # -30 dBm is 10 mV incident
    assert pout[0] - pin[0] == pytest.approx(20 * math.log10(GAIN * math.tanh(first) / first),
                                             abs=1e-3)

    expected_in = dbm(TANH_1DB * LIMIT / GAIN)
    input_p1db, output_p1db = p1db(pin, pout)
    assert input_p1db == pytest.approx(expected_in, abs=0.05)
    assert output_p1db == pytest.approx(expected_in + 20 * math.log10(GAIN) - 1.0, abs=0.05)


def test_swapped_source_and_output_fails():
    time, index, source, output = stepped_record()
    windows = step_windows(time, index)
    pin, pout = step_powers(time, output, source, FREQ, windows)
    with pytest.raises(MeasurementError):
        p1db(pin, pout)


# -- Step windows -------------------------------------------------------------

def test_windows_cover_settled_end():
    time, index, _, _ = stepped_record(-30, -28)
    windows = step_windows(time, index)
    assert len(windows) == 3

    length = (CYCLES * POINTS - 1) / (POINTS * FREQ)
    step = CYCLES / FREQ
    for n, (start, stop) in enumerate(windows):
        assert stop == pytest.approx(n * step + length)
        assert stop - start == pytest.approx(0.6 * length)


@pytest.mark.parametrize("index", [
    [1, 1, 2, 2],           # no step 0
    [0, 0, 2, 2],           # a step left out
    [0, 0, 1, 1, 0, 0],     # falling
    [0, 0, 1],              # last step one sample
])
def test_bad_index_fails(index):
    time = np.arange(len(index)) * 1e-12
    with pytest.raises(MeasurementError):
        step_windows(time, index)


def test_short_index_fails():
    with pytest.raises(MeasurementError):
        step_windows(np.arange(4) * 1e-12, [0, 0, 1])


# -- Margins and swings -------------------------------------------------------

@pytest.mark.parametrize("low_at", [2, 7])
def test_least_margin_finds_low_point_in_window(low_at):
    time = np.arange(10.0)
    vds = np.full(10, 0.5)
    vdsat = np.full(10, 0.2)
    vds[low_at] = 0.25
    vds[0] = 0.0            # outside the window
    assert least_margin(time, vds, vdsat, (1.0, 9.0)) == pytest.approx(0.05)


def test_least_margin_sign():
    time = np.arange(4.0)
    assert least_margin(time, [0.1] * 4, [0.3] * 4, (0.0, 3.0)) == pytest.approx(-0.2)


def test_current_swing():
    time = np.linspace(0, 1, 1001)
    current = 1e-3 * (1 + 0.3 * np.sin(2 * np.pi * 5 * time))
    assert current_swing(time, current, (0.0, 1.0)) == pytest.approx(0.3, rel=1e-3)


def test_swing_of_reversed_current_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        current_swing(time, -1e-3 * np.ones(11), (0.0, 1.0))


def test_margin_inputs_checked():
    time = np.arange(4.0)
    with pytest.raises(MeasurementError):
        least_margin(time, [0.5] * 3, [0.2] * 4, (0.0, 3.0))
    with pytest.raises(MeasurementError):
        least_margin(time, [0.5] * 4, [0.2] * 4, (5.0, 6.0))
    with pytest.raises(MeasurementError):
        current_swing(time, [1.0, float("nan"), 1.0, 1.0], (0.0, 3.0))


# -- Symbol from the data pins -------------------------------------------------

@pytest.mark.parametrize("i_bit, q_bit, symbol", [(1, 0, 0), (1, 1, 90), (0, 1, 180), (0, 0, 270)])
def test_held_symbol(i_bit, q_bit, symbol):
    vdd = np.full(50, 1.08)
    assert held_symbol(i_bit * vdd, q_bit * vdd, vdd) == symbol


def test_held_symbol_tells_i_from_q():
    vdd = np.full(50, 1.2)
    assert held_symbol(vdd, 0 * vdd, vdd) == 0
    assert held_symbol(0 * vdd, vdd, vdd) == 180


def test_pin_off_its_rail_fails():
    vdd = np.full(50, 1.2)
    half = vdd / 2
    with pytest.raises(MeasurementError, match="I pin"):
        held_symbol(half, vdd, vdd)
    moving = vdd.copy()
    moving[25] = 0.0
    with pytest.raises(MeasurementError, match="Q pin"):
        held_symbol(vdd, moving, vdd)


def test_missing_or_garbled_pins_fail():
    vdd = np.full(50, 1.2)
    with pytest.raises(MeasurementError):
        held_symbol([], vdd, vdd)
    with pytest.raises(MeasurementError):
        held_symbol(np.full(50, np.nan), vdd, vdd)
    with pytest.raises(MeasurementError):
        held_symbol(vdd[:10], vdd, vdd)
    with pytest.raises(MeasurementError):
        held_symbol(vdd, vdd, 0 * vdd)
