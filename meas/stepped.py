# ----------------------------------------------------------------------------
# stepped.py   Amplitude steps of the p1db record
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasurementError, finite_array, rf, tone

# settled part of each step
SETTLED_FRACTION = 0.6

# symbol in degrees from the I and Q pin levels
SYMBOL_BITS = {(1, 0): 0, (1, 1): 90, (0, 1): 180, (0, 0): 270}

# a held pin lies within this share of VDD from its rail
RAIL_SHARE = 0.1


def step_windows(time, index):
    """Time windows over the settled end of every amplitude step."""
    time = finite_array(time, "time", minimum=2)
    index = np.rint(finite_array(index, "index", minimum=2)).astype(int)
    if index.size != time.size:
        raise MeasurementError(f"index has {index.size} points, time has {time.size}")
    if index[0] != 0 or np.any(np.diff(index) < 0) or np.any(np.diff(index) > 1):
        raise MeasurementError("step index must start at 0 and rise by one step at a time")

    windows = []
    for step in range(index[-1] + 1):
        inside = np.flatnonzero(index == step)
        if inside.size < 2:
            raise MeasurementError(f"step {step} holds fewer than two samples")
        start, stop = time[inside[0]], time[inside[-1]]
        windows.append((stop - SETTLED_FRACTION * (stop - start), stop))
    return windows


def step_powers(time, source, output, freq, windows):
    """Incident and output power of every step, in dBm.

    source is the open-circuit voltage behind 50 ohm, so the incident wave is half of it.
    """
    pin, pout = [], []
    for start, stop in windows:
        pin.append(rf.dbm(abs(tone.phasor(time, source, freq, start, stop)) / 2))
        pout.append(rf.dbm(abs(tone.phasor(time, output, freq, start, stop))))
    return np.array(pin), np.array(pout)


def least_margin(time, vds, vdsat, window):
    """Smallest VDS - Vdsat inside a window."""
    time, inside = _inside(time, window)
    vds = finite_array(vds, "vds", minimum=2)
    vdsat = finite_array(vdsat, "vdsat", minimum=2)
    if not vds.size == vdsat.size == time.size:
        raise MeasurementError("vds, vdsat and time differ in length")
    return float(np.min((vds - vdsat)[inside]))


def current_swing(time, current, window):
    """Half the peak-to-peak current inside a window, as a share of its mean."""
    time, inside = _inside(time, window)
    current = finite_array(current, "current", minimum=2)
    if current.size != time.size:
        raise MeasurementError("current and time differ in length")
    part = current[inside]
    mean = part.mean()
    if mean <= 0:
        raise MeasurementError(f"mean current {mean:.3g} A is not positive")
    return float((part.max() - part.min()) / 2 / mean)


def _inside(time, window):
    time = finite_array(time, "time", minimum=2)
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s holds fewer than two samples")
    return time, inside


def held_symbol(i_level, q_level, vdd):
    """Symbol in degrees that the I and Q pins select, held at a rail throughout."""
    vdd = finite_array(vdd, "vdd", minimum=1)
    if np.any(vdd <= 0):
        raise MeasurementError("vdd is not positive")
    bits = []
    for name, level in (("I", i_level), ("Q", q_level)):
        level = finite_array(level, f"{name} level", minimum=1)
        if level.size != vdd.size:
            raise MeasurementError(f"{name} level and vdd differ in length")
        if np.all(level > (1 - RAIL_SHARE) * vdd):
            bits.append(1)
        elif np.all(level < RAIL_SHARE * vdd):
            bits.append(0)
        else:
            raise MeasurementError(f"the {name} pin is not held at a rail")
    return SYMBOL_BITS[tuple(bits)]
