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

CODES          = 1024
SUPPLY_CODES   = (0, 512, 1023)
SUPPLY_ENDS    = (1.08, 1.32)
BREAK_UV       = 1.0    # v(fbr) - v(xdac.x), zero at a true operating point
HYSTERESIS_LSB = 0.05   # up and down sweeps
NEIGHBOUR_LSB  = 4.0    # one code against the line through its neighbours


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


def true_points(residual, name):
    """Fail when any loop-break inductor carries a voltage, the mark of a transient-op fallback."""
    residual = finite_array(residual, name)
    worst = int(np.argmax(np.abs(residual)))
    if abs(residual[worst]) > BREAK_UV:
        raise MeasurementError(
            f"{name}: row {worst + 1} is no operating point, {residual[worst]:.3g} uV across the loop break")


def agree(up, down):
    """Codes of the two sweep directions and of each code's neighbours must agree.

    A code that sits far off the line through neighbours that agree with each
    other, or that the up and down sweeps solve differently, is a second state
    or a failed point, not a DNL figure. Where the neighbours themselves lie
    far apart, as at a carry whose bit weights are wrong, the step is a real
    DNL and is left to the DNL figure. The LSB here is the median step, which
    one stuck code cannot move.
    """
    up = finite_array(up, "vout up")
    down = finite_array(down, "vout down")
    if up.size != CODES or down.size != CODES:
        raise MeasurementError(f"agree: {CODES} codes expected in each direction")
    lsb = np.median(np.diff(up))
    if not lsb > 0:
        raise MeasurementError(f"agree: median step {lsb} not positive")
    split = np.abs(up - down) / lsb
    worst = int(np.argmax(split))
    if split[worst] > HYSTERESIS_LSB:
        raise MeasurementError(f"code {worst}: up and down sweeps differ by {split[worst]:.3g} LSB")
    line = np.empty(CODES)
    line[1:-1] = 0.5 * (up[:-2] + up[2:])
    line[0] = 2 * up[1] - up[2]
    line[-1] = 2 * up[-2] - up[-3]
    spread = np.empty(CODES)
    spread[1:-1] = np.abs(up[2:] - up[:-2]) / lsb
    spread[0] = 2 * abs(up[2] - up[1]) / lsb
    spread[-1] = 2 * abs(up[-2] - up[-3]) / lsb
    off = np.where(spread <= 2 + NEIGHBOUR_LSB, np.abs(up - line) / lsb, 0.0)
    worst = int(np.argmax(off))
    if off[worst] > NEIGHBOUR_LSB:
        raise MeasurementError(f"code {worst}: {off[worst]:.3g} LSB off the line through its neighbours")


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
    codes = read_rows(folder / "dac_codes.txt", 4)
    supply = read_rows(folder / "dac_supply.txt", 5)
    loop = read_rows(folder / "dac_loop.txt", 4)
    leak = read_rows(folder / "dac_leak.txt", 2)

    true_points(codes[:, 3], "dac_codes.txt")
    true_points(supply[:, 4], "dac_supply.txt")
    true_points(loop[:, 3], "dac_loop.txt")
    true_points(leak[:, 1], "dac_leak.txt")
    agree(codes[:, 1], codes[:, 2])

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
