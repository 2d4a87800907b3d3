# ----------------------------------------------------------------------------
# transition.py   Transition time of the carrier envelope at a symbol step
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasurementError, finite_number, tone

# envelope points a carrier cycle
GRID_PER_CYCLE = 8


def envelope(time, vout, vref, freq, times):
    """Complex gain vout/vref over one carrier cycle centred on each of times."""
    freq = finite_number(freq, "freq")
    if freq <= 0:
        raise MeasurementError(f"freq must be positive, got {freq}")
    half = 0.5 / freq
    gains = []
    for t in times:
        reference = tone.phasor(time, vref, freq, t - half, t + half)
        if reference == 0:
            raise MeasurementError(f"reference has no carrier at {t:.6g} s")
        gains.append(tone.phasor(time, vout, freq, t - half, t + half) / reference)
    return np.array(gains)


def transition_time(time, vout, vref, freq, before, edge, after):
    """Time constant of one symbol step, as the area of its normalised error.

    before and after are the settled windows (start, stop) of the old and the
    new symbol, and edge is the data edge at the pins. The area of
    |e(t) - e_new| / |e_old - e_new| from the edge to the settled window is the
    time constant of a first-order step, plus any delay ahead of it.
    """
    edge = finite_number(edge, "edge")
    (b0, b1), (a0, a1) = before, after
    if not (b0 < b1 <= edge < a0 < a1):
        raise MeasurementError(
            f"windows must lie before and after the edge: {before}, {edge:.6g}, {after}")

    old = tone.phasor(time, vout, freq, b0, b1) / tone.phasor(time, vref, freq, b0, b1)
    new = tone.phasor(time, vout, freq, a0, a1) / tone.phasor(time, vref, freq, a0, a1)
    step = abs(old - new)
    if step < 1e-3 * max(abs(old), abs(new)):
        raise MeasurementError(f"no step at {edge:.6g} s")

    count = max(2, int(np.ceil((a0 - edge) * freq * GRID_PER_CYCLE)) + 1)
    grid = np.linspace(edge, a0, count)
    error = np.abs(envelope(time, vout, vref, freq, grid) - new) / step
    return float(np.sum((error[1:] + error[:-1]) / 2 * np.diff(grid)))
