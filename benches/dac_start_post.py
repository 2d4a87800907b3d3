#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_start_post.py   DAC start-up error from the dac_start records
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError  # noqa: E402
from dac_post import read_rows  # noqa: E402
from dac_settle_post import final_value, read_wave  # noqa: E402

CODES     = 1024
RAMP_END  = 1e-6
CHECK     = RAMP_END + 2e-6
END_LSB   = 0.5    # last sample against the operating point
APPROACH  = 0.8    # largest ratio of the last error to the error at CHECK for an output still approaching


def start_error(time, volts, target, lsb):
    """Output error at CHECK, in LSB, of an output that reaches or approaches target.

    The record must end within END_LSB of the operating point, or with its
    error fallen below APPROACH times the error at CHECK: a slow start gives
    its figure, which the row then judges. A record that ends away from the
    operating point and no nearer to it means the circuit sat in another
    state, and fails rather than giving a figure.
    """
    if not lsb > 0:
        raise MeasurementError(f"start: LSB {lsb} not positive")
    if time[-1] < CHECK:
        raise MeasurementError(f"start: record ends at {time[-1]:.3g} s, before {CHECK:.3g} s")
    error = abs(final_value(time, volts, CHECK) - target) / lsb
    end = abs(volts[-1] - target) / lsb
    if end > END_LSB and not end < APPROACH * error:
        raise MeasurementError(f"start: output ends {end:.3g} LSB from its operating point, "
                               f"{error:.3g} LSB at the check")
    return error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    points = read_rows(folder / "dac_start_op.txt", 2)
    if points.shape[0] != 2 or list(points[:, 0]) != [0, CODES - 1]:
        raise MeasurementError("dac_start_op.txt: codes 0 and 1023 expected, in order")
    targets = points[:, 1] * 1e-6
    lsb = (targets[1] - targets[0]) / (CODES - 1)

    errors = []
    for code, target in zip((0, CODES - 1), targets):
        time, volts = read_wave(folder / f"dac_start_{code}.txt")
        errors.append(start_error(time, volts, target, lsb))

    print(f"dac_start_err_lsb = {max(errors):.3f}")
    print(f"dac_start_err_lo_lsb = {errors[0]:.3f}")
    print(f"dac_start_err_hi_lsb = {errors[1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dac_start failed: {error}")
        sys.exit(1)
