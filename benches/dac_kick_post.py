#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_kick_post.py   VTUNE generator return after a kick, from the dac_kick records
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError  # noqa: E402
from dac_post import read_rows  # noqa: E402
from dac_settle_post import read_wave  # noqa: E402

# times of the deck (s)
KICK     = 0.2e-6
BEFORE   = (0.05e-6, 0.19e-6) # level before the kick
LATE     = (1.5e-6, 2.0e-6)   # level after the return

SETTLED_LSB = 0.1    # ripple before the kick, and its level against the operating point
RING_LSB    = 1.0    # ripple in the late window
KICK_MV     = 1.0    # smallest excursion that shows the kick reached VTUNE
LSB_RANGE   = (20e-6, 2e-3)   # one code's step, any corner


def window(time, volts, span):
    """Samples within span, at least ten of them."""
    if time[0] > span[0] or time[-1] < span[1]:
        raise MeasurementError(f"record does not cover {span[0]:.3g} to {span[1]:.3g} s")
    inside = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"fewer than ten samples from {span[0]:.3g} to {span[1]:.3g} s")
    return time[inside], volts[inside]


def average(time, volts):
    """Time average of a sampled window, by the trapezoidal rule."""
    return np.trapezoid(volts, time) / (time[-1] - time[0])


def kick_figures(time, volts, level, lsb):
    """Shift of the late average against the level before the kick, ripple and peak.

    Returns the shift in LSB (signed), the late window's peak-to-peak ripple
    in LSB and the largest excursion after the kick in volts. Fails when the
    output was not settled at its operating point before the kick, when the
    kick did not reach it, or when it still rings in the late window.
    """
    if not LSB_RANGE[0] < lsb < LSB_RANGE[1]:
        raise MeasurementError(f"LSB {lsb * 1e3:.4g} mV outside {LSB_RANGE[0] * 1e3:g} to {LSB_RANGE[1] * 1e3:g} mV")
    t_before, v_before = window(time, volts, BEFORE)
    before = average(t_before, v_before)
    if np.ptp(v_before) > SETTLED_LSB * lsb or abs(before - level) > SETTLED_LSB * lsb:
        raise MeasurementError(f"not settled before the kick: {np.ptp(v_before) / lsb:.3g} LSB ripple, "
                               f"{(before - level) / lsb:.3g} LSB from the operating point")
    after = time > KICK
    if not np.any(after):
        raise MeasurementError("record ends before the kick")
    peak = np.max(np.abs(volts[after] - before))
    if peak < KICK_MV * 1e-3:
        raise MeasurementError(f"the kick moved VTUNE by only {peak * 1e3:.3g} mV")
    t_late, v_late = window(time, volts, LATE)
    ripple = np.ptp(v_late) / lsb
    if ripple > RING_LSB:
        raise MeasurementError(f"still ringing or moving late: {ripple:.3g} LSB peak to peak")
    return (average(t_late, v_late) - before) / lsb, ripple, peak


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    points = read_rows(folder / "dac_kick_op.txt", 2)
    if points.shape[0] != 2 or list(points[:, 0]) != [512, 513]:
        raise MeasurementError("dac_kick_op.txt: codes 512 and 513 expected, in order")
    level, next_level = points[:, 1] * 1e-6
    time, volts = read_wave(folder / "dac_kick.txt")
    shift, ripple, peak = kick_figures(time, volts, level, next_level - level)

    print(f"dac_kick_lsb = {abs(shift):.4f}")
    print(f"dac_kick_shift_lsb = {shift:.4f}")
    print(f"dac_kick_ripple_lsb = {ripple:.4f}")
    print(f"dac_kick_peak_mv = {peak * 1e3:.3f}")
    print(f"dac_kick_code_lsb_mv = {(next_level - level) * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dac_kick failed: {error}")
        sys.exit(1)
