# ----------------------------------------------------------------------------
# tone.py   DFT at the carrier over whole cycles
# ----------------------------------------------------------------------------

import cmath
import math

import numpy as np

from . import MeasurementError, finite_array, finite_number

POINTS_PER_CYCLE = 256

# ngspice prints times to nine digits, so a window may overrun the record by a hair.
EDGE_SLACK_CYCLES = 1e-6


def phasor(time, signal, freq, t_start, t_stop):
    """Complex amplitude at freq over the whole cycles from t_start."""
    time = finite_array(time, "time", minimum=2)
    signal = finite_array(signal, "signal", minimum=2)
    freq = finite_number(freq, "freq")
    t_start = finite_number(t_start, "t_start")
    t_stop = finite_number(t_stop, "t_stop")

    # record checks
    if signal.size != time.size:
        raise MeasurementError(f"signal has {signal.size} points, time has {time.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise strictly")
    if freq <= 0:
        raise MeasurementError(f"freq must be positive, got {freq}")

    # window
    slack = EDGE_SLACK_CYCLES / freq
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")
    cycles = math.floor((t_stop - t_start) * freq + EDGE_SLACK_CYCLES)
    if cycles < 1:
        raise MeasurementError(
            f"window of {(t_stop - t_start) * freq:.3g} cycles holds no whole cycle")

    # resample and correlate
    count = cycles * POINTS_PER_CYCLE
    grid = t_start + np.arange(count) / (POINTS_PER_CYCLE * freq)
    samples = np.interp(grid, time, signal)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid)))


def symbol_phasors(time, vout, vref, freq, windows, fraction=0.6):
    """Amplitude ratio and phase in degrees of vout/vref for each symbol window."""
    fraction = finite_number(fraction, "fraction")
    if not 0.0 < fraction <= 1.0:
        raise MeasurementError(f"fraction must lie in (0, 1], got {fraction}")
    windows = list(windows)
    if not windows:
        raise MeasurementError("no symbol windows")

    results = []
    for t0, t1 in windows:
        if not t1 > t0:
            raise MeasurementError(f"symbol window {t0:.6g} to {t1:.6g} s is empty")
        start = t1 - fraction * (t1 - t0)

        output = phasor(time, vout, freq, start, t1)
        reference = phasor(time, vref, freq, start, t1)
        if reference == 0:
            raise MeasurementError(f"reference has no carrier from {start:.6g} to {t1:.6g} s")

        ratio = output / reference
        results.append((abs(ratio), math.degrees(cmath.phase(ratio))))

    return results
