# ----------------------------------------------------------------------------
# test_meas_tone.py   Tests of the carrier DFT
# ----------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.tone import phasor, symbol_phasors

FREQ   = 2.44e9
PERIOD = 1 / FREQ
OMEGA  = 2 * np.pi * FREQ


def uneven_time(stop, points_per_cycle=50, seed=7):
    """Time steps between 0.5 and 1.5 times their mean, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    mean_step = PERIOD / points_per_cycle
    steps = rng.uniform(0.5, 1.5, int(2 * stop / mean_step)) * mean_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


TIME = uneven_time(5e-9)


# -- Single phasor ------------------------------------------------------------

def test_cosine_amplitude_and_phase():
    signal = 0.3 * np.cos(OMEGA * TIME + math.radians(40.0))
    value = phasor(TIME, signal, FREQ, 1e-9, 4.3e-9)

    assert abs(value) == pytest.approx(0.3, rel=0.005)
    assert math.degrees(cmath.phase(value)) == pytest.approx(40.0, abs=0.2)


def test_sine_is_minus_90():
    value = phasor(TIME, np.sin(OMEGA * TIME), FREQ, 0.5e-9, 4.5e-9)

    assert abs(value) == pytest.approx(1.0, rel=0.005)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-90.0, abs=0.2)


def test_third_harmonic_ignored():
    signal = 0.3 * np.cos(OMEGA * TIME + math.radians(40.0)) + 0.2 * np.cos(3 * OMEGA * TIME)
    value = phasor(TIME, signal, FREQ, 1e-9, 4.3e-9)

    assert abs(value) == pytest.approx(0.3, rel=0.005)
    assert math.degrees(cmath.phase(value)) == pytest.approx(40.0, abs=0.2)


def test_delay_lags():
    delay = 20e-12
    value = phasor(TIME, np.cos(OMEGA * (TIME - delay)), FREQ, 1e-9, 4e-9)

    assert math.degrees(cmath.phase(value)) == pytest.approx(-360.0 * FREQ * delay, abs=0.2)


def test_bad_windows_fail():
    signal = np.cos(OMEGA * TIME)

    with pytest.raises(MeasurementError, match="no whole cycle"):
        phasor(TIME, signal, FREQ, 1e-9, 1e-9 + PERIOD / 2)
    with pytest.raises(MeasurementError, match="outside the record"):
        phasor(TIME, signal, FREQ, 4e-9, 6e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        phasor(TIME, signal, FREQ, -1e-9, 2e-9)


def test_bad_record_fails():
    with pytest.raises(MeasurementError):
        phasor(TIME, np.cos(OMEGA * TIME)[:-1], FREQ, 1e-9, 4e-9)
    with pytest.raises(MeasurementError):
        phasor(TIME[::-1], np.cos(OMEGA * TIME), FREQ, 1e-9, 4e-9)
    with pytest.raises(MeasurementError):
        phasor(TIME, np.full(TIME.size, np.nan), FREQ, 1e-9, 4e-9)


# -- Four-symbol record -------------------------------------------------------

def test_symbol_phasors():
    symbol_time = 4e-9
    phases = [10.0, 100.0, -170.0, -80.0]
    amplitudes = [0.5, 0.55, 0.5, 0.45]
    windows = [(k * symbol_time, (k + 1) * symbol_time) for k in range(4)]
    time = uneven_time(4 * symbol_time)

    vref = 0.25 * np.cos(OMEGA * time)
    vout = np.zeros_like(time)
    for (t0, t1), phase, amplitude in zip(windows, phases, amplitudes):
        inside = (time >= t0) & (time < t1)
        vout[inside] = amplitude * np.cos(OMEGA * time[inside] + math.radians(phase))

        # A burst in the first 30% of each symbol, which the measurement must skip.
        early = inside & (time < t0 + 0.3 * symbol_time)
        vout[early] += 0.4 * np.cos(OMEGA * time[early] + 1.0)

    results = symbol_phasors(time, vout, vref, FREQ, windows)

    for (ratio, phase_deg), amplitude, phase in zip(results, amplitudes, phases):
        assert ratio == pytest.approx(amplitude / 0.25, rel=0.005)
        assert phase_deg == pytest.approx(phase, abs=0.2)

    with pytest.raises(MeasurementError):
        symbol_phasors(time, vout, np.zeros_like(time), FREQ, windows)
    with pytest.raises(MeasurementError):
        symbol_phasors(time, vout, vref, FREQ, [])
