#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_post.py   DAC figures from the dac deck records
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, finite_array  # noqa: E402

CODES        = 1024
SUPPLY_CODES = (0, 512, 1023)
SUPPLY_ENDS  = (1.08, 1.32)


def read_rows(path, columns):
    """Numeric rows under a one-line header, each with exactly columns values."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path.name}: no data rows")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise MeasurementError(f"{path.name}, line {number}: {len(fields)} fields, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path.name}, line {number}: not numeric") from error
    return finite_array(np.array(rows), path.name, flatten=True).reshape(len(rows), columns)


def transfer(codes, vout):
    """LSB, DNL and INL against the end-point line of a full code sweep."""
    codes = finite_array(codes, "codes")
    vout = finite_array(vout, "vout")
    if codes.size != CODES or vout.size != CODES or not np.array_equal(codes, np.arange(CODES)):
        raise MeasurementError(f"transfer: codes 0 to {CODES - 1} expected once each, in order")
    lsb = (vout[-1] - vout[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"transfer: end points give a non-positive LSB ({lsb})")
    dnl = np.diff(vout) / lsb - 1
    inl = (vout - (vout[0] + lsb * np.arange(CODES))) / lsb
    return lsb, dnl, inl


def supply_step(rows, lsb):
    """Largest output change between the two supply ends at each code, in LSB."""
    steps = []
    for code in SUPPLY_CODES:
        ends = []
        for supply in SUPPLY_ENDS:
            match = rows[(rows[:, 0] == code) & np.isclose(rows[:, 1], supply)]
            if len(match) == 0:
                raise MeasurementError(f"supply record: code {code} at {supply} V missing")
            ends.append(match[-1, 2])
        steps.append(abs(ends[1] - ends[0]) / lsb)
    return max(steps)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    codes = read_rows(folder / "dac_codes.txt", 2)
    supply = read_rows(folder / "dac_supply.txt", 4)
    loop = read_rows(folder / "dac_loop.txt", 3)
    leak = read_rows(folder / "dac_leak.txt", 1)

    vout = codes[:, 1] * 1e-6
    lsb, dnl, inl = transfer(codes[:, 0], vout)
    step = supply_step(supply, lsb * 1e6)
    if len(loop) < 3 or np.any(loop[:, 2] <= 0):
        raise MeasurementError("loop record: fewer than three codes or no unity-gain crossing")
    worst = int(np.argmin(loop[:, 1]))
    nominal = supply[~np.isin(np.round(supply[:, 1], 3), SUPPLY_ENDS)]
    if len(nominal) == 0:
        nominal = supply
    power = np.max(nominal[:, 1] * nominal[:, 3] * 1e-9)

    print(f"dac_lo_v = {vout[0]:.6f}")
    print(f"dac_hi_v = {vout[-1]:.6f}")
    print(f"dac_lsb_mv = {lsb * 1e3:.5f}")
    print(f"dac_dnl_lsb = {dnl.min():.4f}")
    print(f"dac_dnl_max_lsb = {dnl.max():.4f}")
    print(f"dac_inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dac_supply_step_lsb = {step:.3f}")
    print(f"dac_pm_deg = {loop[worst, 1]:.2f}")
    print(f"dac_pm_code = {int(loop[worst, 0])}")
    print(f"dac_ugf_mhz = {loop[worst, 2] * 1e-6:.3f}")
    print(f"dac_power_mw = {power * 1e3:.4f}")
    print(f"dac_off_leak_na = {abs(leak[0, 0]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dac failed: {error}")
        sys.exit(1)
