#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_settle_post.py   DAC settling times from the dac_settle record
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, finite_array  # noqa: E402

CODES = 1024

# code steps of the deck: start, end of window (s)
LSB_STEP  = (2e-6, 10e-6)
FULL_UP   = (14e-6, 24e-6)
FULL_DOWN = (24e-6, 34e-6)


def read_wave(path):
    """Time and voltage columns of a wrdata record."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path.name}: not numeric") from error
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise MeasurementError(f"{path.name}: shape {data.shape}, two columns and 10 rows needed")
    time = finite_array(data[:, 0], "time", minimum=10)
    volts = finite_array(data[:, 1], "vout", minimum=10)
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path.name}: time not increasing")
    return time, volts


def final_value(time, volts, stop):
    """Output at the end of a window, the last sample at or before stop."""
    index = np.searchsorted(time, stop, side="right") - 1
    if index < 0:
        raise MeasurementError(f"record ends before {stop}")
    return volts[index]


def settle_time(time, volts, start, stop, band):
    """Time from start until the output stays within band of its value at stop.

    The output must leave the band after the step, and must be inside it for
    the last fifth of the window; otherwise the step is not resolved.
    """
    if not band > 0:
        raise MeasurementError(f"settle band {band} not positive")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"record does not cover {start} to {stop}")
    window = (time >= start) & (time <= stop)
    t = time[window]
    error = np.abs(volts[window] - final_value(time, volts, stop))
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise MeasurementError(f"step at {start}: output never left the band")
    last = outside[-1]
    if last + 1 >= len(t) or t[last + 1] > stop - 0.2 * (stop - start):
        raise MeasurementError(f"step at {start}: not settled within the window")
    return t[last + 1] - start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, volts = read_wave(folder / "dac_settle.txt")

    top = final_value(time, volts, FULL_UP[1])
    bottom = final_value(time, volts, FULL_DOWN[1])
    lsb = (top - bottom) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"full-scale step gives a non-positive LSB ({lsb})")
    lsb_step = (final_value(time, volts, LSB_STEP[1]) - final_value(time, volts, LSB_STEP[0])) / lsb
    if not 0.5 < lsb_step < 1.5:
        raise MeasurementError(f"code 511 to 512 moves {lsb_step:.2f} LSB")

    band = 0.5 * lsb
    settle_lsb = settle_time(time, volts, *LSB_STEP, band)
    settle_full = max(settle_time(time, volts, *FULL_UP, band), settle_time(time, volts, *FULL_DOWN, band))

    print(f"dac_settle_lsb_ns = {settle_lsb * 1e9:.1f}")
    print(f"dac_settle_full_ns = {settle_full * 1e9:.1f}")
    print(f"dac_settle_up_ns = {settle_time(time, volts, *FULL_UP, band) * 1e9:.1f}")
    print(f"dac_settle_down_ns = {settle_time(time, volts, *FULL_DOWN, band) * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dac_settle failed: {error}")
        sys.exit(1)
