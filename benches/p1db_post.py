#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# p1db_post.py   output P1dB from the stepped p1db record
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, record, rf, tone  # noqa: E402


def step_powers(data, freq):
    """Incident and output power of every amplitude step, in dBm."""
    time = data["time"]
    index = np.rint(data["v(index)"]).astype(int)
    pin, pout = [], []
    for step in range(index.max() + 1):
        inside = np.nonzero(index == step)[0]
        if len(inside) < 2:
            raise MeasurementError(f"step {step} has no samples")
        start, stop = time[inside[0]], time[inside[-1]]
        # last 60 % of the step, after the output has settled
        start = stop - 0.6 * (stop - start)
        source = tone.phasor(time, data["v(src)"], freq, start, stop)
        output = tone.phasor(time, data["v(rfout)"], freq, start, stop)
        # incident wave is half the open-circuit source
        pin.append(rf.dbm(abs(source) / 2))
        pout.append(rf.dbm(abs(output)))
    return np.array(pin), np.array(pout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    freq = os.environ.get("SIGNOFF_FCAR")
    if not freq:
        raise MeasurementError("SIGNOFF_FCAR is not set")
    data = record.read_transient(folder / "p1db.txt")
    pin, pout = step_powers(data, float(freq))
    input_p1db, output_p1db = rf.p1db(pin, pout)
    print(f"small-signal gain {np.mean(pout[:3] - pin[:3]):.2f} dB, "
          f"input P1dB {input_p1db:.2f} dBm")
    print(f"op1db_dbm = {output_p1db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"p1db failed: {error}")
        sys.exit(1)
