#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# p1db_post.py   output P1dB and stack margins from the p1db record
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, record, rf, tone  # noqa: E402

# sinks whose VDS - Vdsat is printed at compression
SINKS = {
    "balun_input_sink":    "xbalun.xmsin",
    "balun_follower_sink_p": "xbalun.xmsp",
    "balun_follower_sink_n": "xbalun.xmsn",
    "sel_follower_sink_p": "xamp.xmsp",
    "sel_follower_sink_n": "xamp.xmsn",
    "pair_tail":           "xamp.xmtail",
    "output_sink":         "xout.xms",
}

# devices whose current swing is printed at compression
SWINGS = {
    "cg_current_swing":       "xbalun.xmcg",
    "output_follower_swing":  "xout.xmf",
    "output_sink_swing":      "xout.xms",
}


def vector(data, device, quantity):
    name = f"@n.xdut.{device}.nsg13_lv_nmos[{quantity}]"
    if name not in data:
        raise MeasurementError(f"p1db record has no column {name}")
    return data[name]


def step_windows(data):
    """Sample ranges of the settled last 60 % of every amplitude step."""
    time = data["time"]
    index = np.rint(data["v(index)"]).astype(int)
    if index.min() != 0:
        raise MeasurementError("p1db record does not start at step 0")
    windows = []
    for step in range(index.max() + 1):
        inside = np.nonzero(index == step)[0]
        if len(inside) < 2:
            raise MeasurementError(f"step {step} has no samples")
        start, stop = time[inside[0]], time[inside[-1]]
        start = stop - 0.6 * (stop - start)
        windows.append((start, stop))
    return windows


def step_powers(data, freq, windows):
    """Incident and output power of every step, in dBm."""
    time = data["time"]
    pin, pout = [], []
    for start, stop in windows:
        source = tone.phasor(time, data["v(src)"], freq, start, stop)
        output = tone.phasor(time, data["v(rfout)"], freq, start, stop)
        # incident wave is half the open-circuit source
        pin.append(rf.dbm(abs(source) / 2))
        pout.append(rf.dbm(abs(output)))
    return np.array(pin), np.array(pout)


def carrier(data):
    freq = data["v(fc)"]
    if not np.all(freq == freq[0]) or not freq[0] > 0:
        raise MeasurementError("p1db record has no constant carrier frequency")
    return float(freq[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = record.read_transient(folder / "p1db.txt")
    freq = carrier(data)
    windows = step_windows(data)
    pin, pout = step_powers(data, freq, windows)
    input_p1db, output_p1db = rf.p1db(pin, pout)
    print(f"carrier {freq / 1e9:.3f} GHz, small-signal gain "
          f"{np.mean(pout[:3] - pin[:3]):.2f} dB, input P1dB {input_p1db:.2f} dBm")

    # margins and swings in the step nearest the compression point
    step = int(np.argmin(np.abs(pin - input_p1db)))
    start, stop = windows[step]
    inside = (data["time"] >= start) & (data["time"] <= stop)
    print(f"at compression, step {step} ({pin[step]:.2f} dBm in):")
    for name, device in SINKS.items():
        margin = vector(data, device, "vds") - vector(data, device, "vdss")
        print(f"  {name}_margin_v = {margin[inside].min():.4f}")
    for name, device in SWINGS.items():
        current = vector(data, device, "ids")[inside]
        mean = current.mean()
        if mean <= 0:
            raise MeasurementError(f"{device} carries no current at compression")
        print(f"  {name} = {(current.max() - current.min()) / 2 / mean:.3f} of bias")
    print(f"op1db_dbm = {output_p1db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"p1db failed: {error}")
        sys.exit(1)
