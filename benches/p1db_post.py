#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# p1db_post.py   output P1dB and stack margins from the p1db record
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, record, rf, stepped  # noqa: E402

# sinks whose VDS - Vdsat is printed at compression
SINKS = {
    "balun_input_sink":      "xbalun.xmsin",
    "balun_follower_sink_p": "xbalun.xmsp",
    "balun_follower_sink_n": "xbalun.xmsn",
    "sel_follower_sink_p":   "xamp.xmsp",
    "sel_follower_sink_n":   "xamp.xmsn",
    "pair_tail":             "xamp.xmtail",
    "output_sink":           "xout.xms",
}

# devices whose current swing is printed at compression
SWINGS = {
    "cg_current_swing":      "xbalun.xmcg",
    "output_follower_swing": "xout.xmf",
    "output_sink_swing":     "xout.xms",
}


def column(data, device, quantity):
    name = f"@n.xdut.{device}.nsg13_lv_nmos[{quantity}]"
    if name not in data:
        raise MeasurementError(f"p1db record has no column {name}")
    return data[name]


def carrier(data):
    freq = data["v(fc)"]
    if not np.all(freq == freq[0]) or not freq[0] > 0:
        raise MeasurementError("p1db record has no constant carrier frequency")
    return float(freq[0])


def symbol(data):
    """Symbol held on the data pins, which must be the one the run asked for."""
    for name in ("v(i)", "v(q)", "v(vdd)"):
        if name not in data:
            raise MeasurementError(f"p1db record has no column {name}")
    held = stepped.held_symbol(data["v(i)"], data["v(q)"], data["v(vdd)"])
    asked = float(os.environ.get("SIGNOFF_SYMBOL", "0"))
    if held != asked:
        raise MeasurementError(f"the pins hold symbol {held}, the run asked for {asked:g}")
    return held


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = record.read_transient(folder / "p1db.txt")
    time = data["time"]
    freq = carrier(data)
    print(f"symbol {symbol(data)} deg")
    windows = stepped.step_windows(time, data["v(index)"])
    pin, pout = stepped.step_powers(time, data["v(src)"], data["v(rfout)"], freq, windows)
    input_p1db, output_p1db = rf.p1db(pin, pout)
    print(f"carrier {freq / 1e9:.3f} GHz, small-signal gain "
          f"{np.mean(pout[:3] - pin[:3]):.2f} dB, input P1dB {input_p1db:.2f} dBm")

    # margins and swings in the step nearest the compression point
    step = int(np.argmin(np.abs(pin - input_p1db)))
    window = windows[step]
    print(f"at compression, step {step} ({pin[step]:.2f} dBm in):")
    for name, device in SINKS.items():
        margin = stepped.least_margin(time, column(data, device, "vds"),
                                      column(data, device, "vdss"), window)
        print(f"  {name}_margin_v = {margin:.4f}")
    for name, device in SWINGS.items():
        swing = stepped.current_swing(time, column(data, device, "ids"), window)
        print(f"  {name} = {swing:.3f}")
    print(f"op1db_dbm = {output_p1db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"p1db failed: {error}")
        sys.exit(1)
