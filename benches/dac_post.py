#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_post.py   VTUNE generator figures from the dac deck records
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, finite_array  # noqa: E402

CODES          = 1024
SUPPLY_CODES   = (0, 512, 1023)
SUPPLY_CODE    = 512    # the supply step row's fixed mid code
SUPPLY_ENDS    = (1.08, 1.32)
LOOP_CODES     = (0, 512, 1023)
HYSTERESIS_LSB = 0.05   # up and down sweeps

# The AC runs find their operating point from nothing, and at slow_cold,
# code 512, it lands 1.06 LSB (0.15 mV) from the code sweep. That moves no
# margin or gain figure, while a second state would lie far outside.
LOOP_STATE_LSB = 2.0
NEIGHBOUR_LSB  = 4.0    # one code against the line through its neighbours
CODE_SLIP      = 1e-3   # swept code against the whole code of its row

# The amplifier's input, v(xdac.dri) - v(xdac.vref), at a regulating
# operating point: VTUNE over a gain of at least 60 dB (1 mV at most) and
# the amplifier's offset (-1.7 to +0.5 mV in the ten-sample mismatch run at
# tt). A loop out of regulation leaves the replica drain tens of millivolts
# from its 35 mV reference.
INPUT_UV       = 5000

# steepest slope of the step error against VTUNE, tt at -40 C
# (Gleqa architecture, section 8)
STEP_DEG_PER_MV = 0.25

# loop gain records: unit injections, the amplifier's gain at the first point
GAIN_FREQUENCY = 10.0
TOP_FREQUENCY  = 1e9
UNIT_SLIP      = 1e-6
HOLD_V         = 0.64   # VTUNE pin with the generator off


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


def read_ac(path, names):
    """Frequency and one complex array a name from a wrdata record of an AC run.

    The header names the frequency, then each vector twice, for its real and
    its imaginary part, in the order of names.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = ["frequency"] + [name for name in names for _ in (0, 1)]
    if not lines or [word.lower() for word in lines[0]] != header:
        raise MeasurementError(f"{path.name}: header {lines[0] if lines else []}, {header} expected")
    if len(lines) < 3:
        raise MeasurementError(f"{path.name}: fewer than two frequencies")
    data = read_rows(path, len(header))
    freq = data[:, 0]
    if not freq[0] > 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path.name}: frequencies not positive and rising")
    return freq, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(names))]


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


def largest_step(vout):
    """Largest change between adjacent codes, either sign, and the lower code of it."""
    vout = finite_array(vout, "vout", minimum=2)
    steps = np.abs(np.diff(vout))
    worst = int(np.argmax(steps))
    return steps[worst], worst


def swept_codes(codes, up, down):
    """Each row must hold the whole code that both sweeps stood at."""
    codes = finite_array(codes, "codes")
    for name, swept in (("up", up), ("down", down)):
        swept = finite_array(swept, f"{name} sweep codes")
        if swept.size != codes.size:
            raise MeasurementError(f"{name} sweep: {swept.size} codes against {codes.size} rows")
        slip = np.abs(swept - codes)
        worst = int(np.argmax(slip))
        if slip[worst] > CODE_SLIP:
            raise MeasurementError(f"code {codes[worst]:.0f}: the {name} sweep stood at {swept[worst]}")


def regulated(inputs, name):
    """Fail when the amplifier's input shows a loop out of regulation."""
    inputs = finite_array(inputs, name)
    worst = int(np.argmax(np.abs(inputs)))
    if abs(inputs[worst]) > INPUT_UV:
        raise MeasurementError(
            f"{name}: row {worst + 1} is no regulating operating point, {inputs[worst]:.4g} uV at the amplifier input")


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


def same_state(codes, vout, sweep, lsb, name, tolerance=None):
    """Operating points found from nothing must match the code sweep's.

    ngspice may find such a point by its transient fallback, whose end need
    not be a DC solution; the code sweep's points follow from their
    neighbours and its two directions agree.
    """
    codes = finite_array(codes, f"{name} codes")
    vout = finite_array(vout, f"{name} outputs")
    for code, level in zip(codes, vout):
        if code != int(code) or not 0 <= code < len(sweep):
            raise MeasurementError(f"{name}: code {code} outside the sweep")
        split = abs(level - sweep[int(code)]) / lsb
        if split > (HYSTERESIS_LSB if tolerance is None else tolerance):
            raise MeasurementError(f"{name}: code {code:.0f} is {split:.3g} LSB from the code sweep")


def supply_step(rows, lsb, code):
    """Output change between the two supply ends at one code, in LSB.

    rows hold code, supply, output, current, amplifier input and a flag that
    marks the row at the corner's own supply; the ends are the unflagged rows.
    """
    ends = []
    for supply in SUPPLY_ENDS:
        match = rows[(rows[:, 0] == code) & np.isclose(rows[:, 1], supply) & (rows[:, 5] == 0)]
        if len(match) != 1:
            raise MeasurementError(f"supply record: {len(match)} rows for code {code} at {supply} V, one expected")
        ends.append(match[0, 2])
    return abs(ends[1] - ends[0]) / lsb


def corner_rows(rows):
    """The flagged row of each supply code, at the corner's own supply."""
    flagged = rows[rows[:, 5] == 1]
    if sorted(flagged[:, 0]) != sorted(SUPPLY_CODES) or np.any((rows[:, 5] != 0) & (rows[:, 5] != 1)):
        raise MeasurementError(f"supply record: one row at the corner supply expected for each of {list(SUPPLY_CODES)}")
    return flagged


def double_injection(v_return, v_forward, i_probe):
    """Loop gain from a unit voltage and a unit current injection (Middlebrook).

    v_return and v_forward are the voltages either side of the series source
    in the voltage run, the return side (replica drain) minus the forward
    side (amplifier input) being one. i_probe is the current through the
    source from the return side to the forward side in the current run, with
    the unit current driven into the return side. Tv = -v_return / v_forward
    and Ti = (1 - i_probe) / i_probe are each off by the ratio of the two
    sides' impedances; T = (Tv Ti - 1) / (Tv + Ti + 2) is not.
    """
    v_return = np.asarray(v_return, dtype=complex)
    v_forward = np.asarray(v_forward, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if np.any(v_forward == 0) or np.any(i_probe == 0):
        raise MeasurementError("loop gain: a zero forward voltage or probe current")
    slip = np.max(np.abs(v_return - v_forward - 1))
    if slip > UNIT_SLIP:
        raise MeasurementError(f"loop gain: the voltage injection is not one volt ({slip:.3g} off)")
    tv = -v_return / v_forward
    ti = (1 - i_probe) / i_probe
    return (tv * ti - 1) / (tv + ti + 2)


def loop_figures(freq, loop):
    """Phase margin (deg) and unity-gain frequency (Hz) of a loop gain T(f).

    T must be above one and within 90 deg of zero phase at the first
    frequency (negative feedback), fall through one once, and stay below one
    up to TOP_FREQUENCY; a second crossing fails. The crossing is
    interpolated in log frequency, the magnitude in dB.
    """
    freq = finite_array(freq, "frequency", minimum=2)
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != freq.shape or not np.all(np.isfinite(loop)):
        raise MeasurementError("loop gain: not one finite value a frequency")
    if freq[-1] < TOP_FREQUENCY * (1 - UNIT_SLIP):
        raise MeasurementError(f"loop gain: record ends at {freq[-1]:.4g} Hz, before {TOP_FREQUENCY:.4g} Hz")
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not gain[0] > 0:
        raise MeasurementError(f"loop gain: {gain[0]:.3g} dB at {freq[0]:.4g} Hz, no crossing")
    if abs(phase[0]) >= 90:
        raise MeasurementError(f"loop gain: {phase[0]:.1f} deg at {freq[0]:.4g} Hz, the loop is not negative")
    below = gain <= 0
    if not below.any():
        raise MeasurementError(f"loop gain: above one up to {freq[-1]:.4g} Hz")
    first = int(np.argmax(below))
    again = np.flatnonzero(~below[first:])
    if again.size:
        raise MeasurementError(f"loop gain: second unity crossing near {freq[first + again[0]]:.4g} Hz")
    k = first - 1
    share = gain[k] / (gain[k] - gain[first])
    log_ugf = np.log10(freq[k]) + share * (np.log10(freq[first]) - np.log10(freq[k]))
    margin = 180 + phase[k] + share * (phase[first] - phase[k])
    return margin, 10 ** log_ugf


def amplifier_gain(freq, vout, vin, vref):
    """Amplifier gain v(vtune) / (v(dri) - v(vref)) at GAIN_FREQUENCY, in dB.

    The amplifier does not invert from DRI to VTUNE, so a gain whose phase is
    more than 90 deg from zero belongs to another circuit or a failed record.
    """
    freq = finite_array(freq, "frequency")
    if abs(freq[0] / GAIN_FREQUENCY - 1) > UNIT_SLIP:
        raise MeasurementError(f"amplifier gain: record starts at {freq[0]:.4g} Hz, not {GAIN_FREQUENCY:g} Hz")
    difference = complex(vin[0] - vref[0])
    if difference == 0:
        raise MeasurementError("amplifier gain: no input difference")
    gain = complex(vout[0]) / difference
    if not gain.real > 0:
        raise MeasurementError(f"amplifier gain: phase {np.degrees(np.angle(gain)):.1f} deg, the amplifier inverts")
    return 20 * np.log10(abs(gain))


def weakest(figures, column):
    """The code whose figure in column is the smallest, the first code on a tie."""
    if not figures:
        raise MeasurementError("no codes to compare")
    return min(figures, key=lambda code: (figures[code][column], code))


def loop_at(folder, code):
    """Phase margin, unity-gain frequency and amplifier gain at one code."""
    freq, (v_return, v_forward, vout, vref) = read_ac(
        folder / f"dac_loop_v_{code}.txt", ["v(xdac.dr)", "v(xdac.dri)", "v(vtune)", "v(xdac.vref)"])
    freq_i, (i_probe,) = read_ac(folder / f"dac_loop_i_{code}.txt", ["i(v.xdac.vloop)"])
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i, rtol=1e-9):
        raise MeasurementError(f"code {code}: the two injection runs have different frequencies")
    margin, ugf = loop_figures(freq, double_injection(v_return, v_forward, i_probe))
    return margin, ugf, amplifier_gain(freq, vout, v_forward, vref)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    codes = read_rows(folder / "dac_codes.txt", 7)
    supply = read_rows(folder / "dac_supply.txt", 6)
    loop_op = read_rows(folder / "dac_loop_op.txt", 3)
    leak = read_rows(folder / "dac_leak.txt", 3)

    swept_codes(codes[:, 0], codes[:, 1], codes[:, 2])
    regulated(codes[:, 5:7].ravel(), "dac_codes.txt")
    regulated(supply[:, 4], "dac_supply.txt")
    regulated(loop_op[:, 1], "dac_loop_op.txt")
    if len(leak) != 1 or abs(leak[0, 0] - HOLD_V) > 1e-6:
        raise MeasurementError(f"dac_leak.txt: one row at {HOLD_V} V expected")
    agree(codes[:, 3], codes[:, 4])

    vout = codes[:, 3] * 1e-6
    lsb, dnl, inl = transfer(codes[:, 0], vout)
    step, step_code = largest_step(vout)
    nominal = corner_rows(supply)
    same_state(nominal[:, 0], nominal[:, 2] * 1e-6, vout, lsb, "dac_supply.txt")
    same_state(loop_op[:, 0], loop_op[:, 2] * 1e-6, vout, lsb, "dac_loop_op.txt", LOOP_STATE_LSB)
    supply_steps = {code: supply_step(supply, lsb * 1e6, code) for code in SUPPLY_CODES}

    if list(loop_op[:, 0]) != list(LOOP_CODES):
        raise MeasurementError(f"dac_loop_op.txt: codes {list(LOOP_CODES)} expected, in order")
    loops = {code: loop_at(folder, code) for code in LOOP_CODES}
    worst = weakest(loops, 0)
    feeblest = weakest(loops, 2)

    current = np.max(nominal[:, 3]) * 1e-9
    power = np.max(nominal[:, 1] * nominal[:, 3] * 1e-9)

    print(f"dac_lo_v = {vout[0]:.6f}")
    print(f"dac_hi_v = {vout[-1]:.6f}")
    print(f"dac_lsb_mv = {lsb * 1e3:.5f}")
    print(f"dac_max_step_mv = {step * 1e3:.5f}")
    print(f"dac_max_step_code = {step_code}")
    print(f"dac_max_step_deg = {step * 1e3 * STEP_DEG_PER_MV:.5f}")
    print(f"dac_dnl_lsb = {dnl.min():.4f}")
    print(f"dac_dnl_max_lsb = {dnl.max():.4f}")
    print(f"dac_inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dac_supply_step_lsb = {supply_steps[SUPPLY_CODE]:.3f}")
    print(f"dac_supply_step_lo_lsb = {supply_steps[0]:.3f}")
    print(f"dac_supply_step_hi_lsb = {supply_steps[1023]:.3f}")
    for code in LOOP_CODES:
        print(f"dac_pm_{code}_deg = {loops[code][0]:.2f}")
        print(f"dac_ugf_{code}_mhz = {loops[code][1] * 1e-6:.4f}")
        print(f"dac_gain_{code}_db = {loops[code][2]:.2f}")
    print(f"dac_pm_deg = {loops[worst][0]:.2f}")
    print(f"dac_pm_code = {worst}")
    print(f"dac_ugf_mhz = {loops[worst][1] * 1e-6:.4f}")
    print(f"dac_gain_db = {loops[feeblest][2]:.2f}")
    print(f"dac_gain_code = {feeblest}")
    print(f"dac_current_ua = {current * 1e6:.3f}")
    print(f"dac_power_mw = {power * 1e3:.4f}")
    print(f"dac_off_leak_na = {-leak[0, 1]:.3f}")
    print(f"dac_off_drop_mv = {leak[0, 2] * 1e-3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dac failed: {error}")
        sys.exit(1)
