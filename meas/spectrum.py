# ----------------------------------------------------------------------------
# spectrum.py   Carrier rejection and output spectrum
# ----------------------------------------------------------------------------

import math

import numpy as np

from . import MeasurementError, finite_array, finite_number

# 4-term Blackman-Harris, sidelobes below -92 dB, main lobe 4 bins each side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

# The window spans whole modulation periods, so the lines at fc +/- fm lie
# that many bins from the carrier. Four or more keep the carrier bin clear
# of their main lobes.
MIN_PERIODS = 4

# ngspice prints times to nine digits, so a record may end a hair short.
EDGE_SLACK_PERIODS = 1e-6

POINTS_PER_CYCLE = 32
LOAD_OHM = 50.0

# floor of the plotted spectrum, far below any simulated line
FLOOR_W = 1e-30


# -- Carrier rejection --------------------------------------------------------

def line_amplitudes(time, v, freqs, fm, t_start=None):
    """Amplitude of each line in freqs over the whole modulation periods from t_start."""
    time, v = _record(time, v)
    fm = finite_number(fm, "fm")
    freqs = finite_array(freqs, "freqs")
    if fm <= 0 or np.any(freqs <= 0):
        raise MeasurementError("line and modulation frequencies must be positive")

    # window of whole periods
    t_start = time[0] if t_start is None else finite_number(t_start, "t_start")
    if t_start < time[0] or t_start >= time[-1]:
        raise MeasurementError(
            f"t_start {t_start:.6g} s lies outside the record ({time[0]:.6g} to {time[-1]:.6g} s)")
    periods = math.floor((time[-1] - t_start) * fm + EDGE_SLACK_PERIODS)
    if periods < MIN_PERIODS:
        raise MeasurementError(
            f"record holds {(time[-1] - t_start) * fm:.3g} modulation periods, "
            f"at least {MIN_PERIODS} needed")
    span = periods / fm

    # resample and correlate
    count = int(math.ceil(span * freqs.max() * POINTS_PER_CYCLE))
    grid = t_start + span * np.arange(count) / count
    window = _blackman_harris(count)
    samples = np.interp(grid, time, v) * window
    return np.array([2.0 * abs(np.sum(samples * np.exp(-2j * np.pi * f * grid))) / window.sum()
                     for f in freqs])


def carrier_rejection_db(time, v, fc, fm, t_start=None):
    """Weaker of the lines at fc - fm and fc + fm over the line at fc, in dB.

    Ideal steps in the data fold high sidebands back near fc. With steps at
    2.44 GHz and 14 MHz the folded lines read 66 to 88 dB below the main
    lines over 6 to 20 periods, and with 100 ps edges over 20 periods more
    than 100 dB below.
    """
    fc = finite_number(fc, "fc")
    fm = finite_number(fm, "fm")
    if not fc > fm > 0:
        raise MeasurementError(f"need fc > fm > 0, got fc {fc:.6g} Hz and fm {fm:.6g} Hz")

    lower, carrier, upper = line_amplitudes(time, v, [fc - fm, fc, fc + fm], fm, t_start)
    if carrier == 0 or min(lower, upper) == 0:
        raise MeasurementError("a line at fc or fc +/- fm is exactly zero")
    return float(20 * math.log10(min(lower, upper) / carrier))


# -- Spectrum for plots -------------------------------------------------------

def spectrum(time, v, t_start=None, t_stop=None, relative=False):
    """Windowed power spectrum of the record, in dBm into 50 ohm.

    With relative, levels are in dB below the highest line. A line between two
    bins reads up to 0.8 dB low, the scalloping loss of the window.
    """
    time, v = _record(time, v)
    t_start = time[0] if t_start is None else finite_number(t_start, "t_start")
    t_stop = time[-1] if t_stop is None else finite_number(t_stop, "t_stop")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s does not lie inside the record")

    # uniform grid as dense as the record
    count = np.count_nonzero((time >= t_start) & (time <= t_stop))
    if count < 2:
        raise MeasurementError(f"window {t_start:.6g} to {t_stop:.6g} s holds {count} points")
    step = (t_stop - t_start) / count
    grid = t_start + step * np.arange(count)
    window = _blackman_harris(count)
    samples = np.interp(grid, time, v) * window

    amplitude = 2.0 * np.abs(np.fft.rfft(samples)) / window.sum()
    amplitude[0] /= 2
    power = np.maximum(amplitude ** 2 / (2 * LOAD_OHM), FLOOR_W)
    frequency = np.fft.rfftfreq(count, step)

    level = 10 * np.log10(power / 1e-3)
    if relative:
        level = level - level.max()
    return frequency, level


# -- Helpers ------------------------------------------------------------------

def _record(time, v):
    time = finite_array(time, "time", minimum=2)
    v = finite_array(v, "v", minimum=2)
    if v.size != time.size:
        raise MeasurementError(f"v has {v.size} points, time has {time.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise strictly")
    return time, v


def _blackman_harris(count):
    """Periodic window, so that whole periods fall on exact bins."""
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)
