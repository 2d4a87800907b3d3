# ----------------------------------------------------------------------------
# test_dac_post.py   Tests of the VTUNE generator figures
# ----------------------------------------------------------------------------

import io
import sys
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dac_post  # noqa: E402
from dac_post import (agree, amplifier_gain, corner_rows, double_injection, largest_step,  # noqa: E402
                      loop_figures, read_ac, read_rows, regulated, same_state, supply_step,
                      swept_codes, transfer, weakest)
from meas import MeasurementError  # noqa: E402

V0  = 0.53
LSB = 0.25e-3

# the deck's AC grid, 40 points a decade from 10 Hz to 1 GHz
FREQ = 10 ** np.linspace(1, 9, 321)


def ramp():
    codes = np.arange(1024)
    return codes, V0 + LSB * codes


# ----------------------------------------------------------------------------
# transfer
# ----------------------------------------------------------------------------
def test_ideal_ramp():
    codes, vout = ramp()
    lsb, dnl, inl = transfer(codes, vout)
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert np.max(np.abs(dnl)) < 1e-6
    assert np.max(np.abs(inl)) < 1e-6


def test_missing_step_gives_dnl_of_minus_one():
    codes, vout = ramp()
    vout[512:] -= LSB
    lsb, dnl, _ = transfer(codes, vout)
    assert dnl.min() == pytest.approx(-1, abs=0.01)
    assert int(np.argmin(dnl)) == 511


def test_wide_step_and_bow():
    codes, vout = ramp()
    vout[300:] += 0.5 * LSB
    _, dnl, inl = transfer(codes, vout)
    assert dnl.max() == pytest.approx(0.5, abs=0.01)
    assert np.max(np.abs(inl)) > 0.2


def test_falling_transfer_fails():
    codes, vout = ramp()
    with pytest.raises(MeasurementError):
        transfer(codes, vout[::-1])


def test_short_or_garbled_sweep_fails():
    codes, vout = ramp()
    with pytest.raises(MeasurementError):
        transfer(codes[:-1], vout[:-1])
    with pytest.raises(MeasurementError):
        transfer(codes[::-1], vout)
    vout[3] = np.nan
    with pytest.raises(MeasurementError):
        transfer(codes, vout)


def test_largest_step_takes_either_sign_and_its_code():
    _, vout = ramp()
    wide = vout.copy()
    wide[700:] += 3 * LSB
    assert largest_step(wide) == (pytest.approx(4 * LSB), 699)
    back = vout.copy()
    back[200:] -= 5 * LSB
    assert largest_step(back) == (pytest.approx(4 * LSB), 199)
    both = wide.copy()
    both[200:] -= 5 * LSB
    assert largest_step(both)[1] == 699
    with pytest.raises(MeasurementError):
        largest_step(vout[:1])


def test_step_degrees_use_the_stated_slope():
    assert dac_post.STEP_DEG_PER_MV == 0.25


# ----------------------------------------------------------------------------
# sweep records
# ----------------------------------------------------------------------------
def test_swept_codes_must_stand_on_their_rows():
    codes = np.arange(1024.0)
    swept_codes(codes, codes, codes + 1e-4)
    with pytest.raises(MeasurementError, match="code 1023: the up sweep"):
        shifted = codes.copy()
        shifted[-1] = 1022.75
        swept_codes(codes, shifted, codes)
    with pytest.raises(MeasurementError, match="code 0: the down sweep"):
        shifted = codes.copy()
        shifted[0] = 0.25
        swept_codes(codes, codes, shifted)
    with pytest.raises(MeasurementError):
        swept_codes(codes, codes[:-1], codes)


def test_regulated_passes_an_offset_and_fails_a_lost_loop():
    regulated(np.array([-460.0, 120.0, 4999.0]), "record")
    for inputs in ([0.0, 5001.0], [-25000.0, 0.0]):
        with pytest.raises(MeasurementError, match="row"):
            regulated(np.array(inputs), "record")
    with pytest.raises(MeasurementError):
        regulated(np.array([0.0, np.nan]), "record")


def test_points_from_nothing_must_match_the_code_sweep():
    _, vout = ramp()
    same_state(np.array([0, 512, 1023]), vout[[0, 512, 1023]] + 0.04 * LSB, vout, LSB, "record")
    for code in (0, 512, 1023):
        moved = vout[[0, 512, 1023]].copy()
        moved[[0, 512, 1023].index(code)] -= 0.06 * LSB
        with pytest.raises(MeasurementError, match=f"code {code} is"):
            same_state(np.array([0, 512, 1023]), moved, vout, LSB, "record")
    with pytest.raises(MeasurementError, match="outside"):
        same_state(np.array([1024]), vout[:1], vout, LSB, "record")
    with pytest.raises(MeasurementError, match="outside"):
        same_state(np.array([511.5]), vout[:1], vout, LSB, "record")


def test_agreeing_sweeps_pass():
    _, vout = ramp()
    wobble = vout + 0.4 * LSB * np.sin(np.arange(1024))
    agree(wobble, wobble + 0.01 * LSB)


def test_stuck_code_fails_in_either_sweep_and_at_either_end():
    _, vout = ramp()
    for code in (3, 0, 1023, 700):
        stuck = vout.copy()
        stuck[code] = 0.978
        with pytest.raises(MeasurementError, match=f"code {code}:"):
            agree(stuck, vout)
        with pytest.raises(MeasurementError, match=f"code {code}:"):
            agree(vout, stuck)


def test_wrong_bit_weight_is_a_dnl_not_a_failed_point():
    codes, vout = ramp()
    swapped = codes + (codes >> 3 & 1) * 8 - (codes >> 4 & 1) * 8
    bad = vout[0] + swapped * LSB
    agree(bad, bad)
    lsb, dnl, _ = transfer(codes, bad)
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert dnl.min() == pytest.approx(-16)
    assert set(np.flatnonzero(dnl < -15)) == {15 + 32 * k for k in range(32)}


def test_hysteresis_between_sweeps_fails():
    _, vout = ramp()
    down = vout.copy()
    down[100:200] += 0.2 * LSB
    with pytest.raises(MeasurementError, match="code 100:"):
        agree(vout, down)


def test_agree_rejects_short_falling_or_garbled_sweeps():
    _, vout = ramp()
    with pytest.raises(MeasurementError):
        agree(vout[:-1], vout[:-1])
    with pytest.raises(MeasurementError):
        agree(vout[::-1], vout[::-1])
    garbled = vout.copy()
    garbled[10] = np.inf
    with pytest.raises(MeasurementError):
        agree(garbled, vout)


# ----------------------------------------------------------------------------
# supply record
# ----------------------------------------------------------------------------
def supply_rows(low, high, corner=1.2):
    """Rows of the deck: both ends, then the corner's own supply, flagged."""
    rows = []
    for code, (a, b) in zip((0, 512, 1023), zip(low, high)):
        rows += [[code, 1.08, a, 1e5, -400, 0], [code, 1.32, b, 1.2e5, -400, 0],
                 [code, corner, a if corner == 1.08 else b, 1.1e5 + code, -400, 1]]
    return np.array(rows)


def test_supply_step_at_each_code_in_both_orders():
    lsb_uv = 250.0
    first = supply_rows([530000, 650000, 790000], [530100, 650500, 790000])
    second = supply_rows([530100, 650500, 790000], [530000, 650000, 790000])
    for rows in (first, second):
        assert supply_step(rows, lsb_uv, 0) == pytest.approx(0.4)
        assert supply_step(rows, lsb_uv, 512) == pytest.approx(2.0)
        assert supply_step(rows, lsb_uv, 1023) == pytest.approx(0.0)


def test_flagged_corner_row_at_a_supply_end_is_not_an_end():
    rows = supply_rows([530000, 650000, 790000], [530100, 650500, 790000], corner=1.08)
    rows[(rows[:, 0] == 512) & (rows[:, 5] == 1), 2] = 999999
    assert supply_step(rows, 250.0, 512) == pytest.approx(2.0)
    assert sorted(corner_rows(rows)[:, 0]) == [0, 512, 1023]


def test_supply_record_without_a_code_or_flag_fails():
    rows = supply_rows([1, 2, 3], [1, 2, 3])
    with pytest.raises(MeasurementError):
        supply_step(rows[rows[:, 0] != 512], 250.0, 512)
    with pytest.raises(MeasurementError):
        corner_rows(rows[rows[:, 0] != 512])
    doubled = np.vstack([rows, rows[-1]])
    with pytest.raises(MeasurementError):
        corner_rows(doubled)
    odd = rows.copy()
    odd[0, 5] = 0.5
    with pytest.raises(MeasurementError):
        corner_rows(odd)


def test_read_rows(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("code vout_uv\n0 530000\n1 530250\n")
    assert read_rows(good, 2).shape == (2, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("code vout_uv\n0 530000\n1 Error\n")
    with pytest.raises(MeasurementError):
        read_rows(bad, 2)
    with pytest.raises(MeasurementError):
        read_rows(tmp_path / "absent.txt", 2)
    short = tmp_path / "short.txt"
    short.write_text("code vout_uv\n0\n")
    with pytest.raises(MeasurementError):
        read_rows(short, 2)


# ----------------------------------------------------------------------------
# loop gain
# ----------------------------------------------------------------------------
def two_pole(gain, first, second, freq=FREQ):
    """A loop gain with poles at first and second (Hz)."""
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain, first, second):
    """Exact unity-gain frequency (Hz) and phase margin (deg) of two_pole."""
    a = 1 / first ** 2 / second ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    ugf = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    return ugf, 180 - np.degrees(np.arctan(ugf / first) + np.arctan(ugf / second))


def injections(forward, z_forward, z_return):
    """Records of the two injection runs on a loop broken at one point.

    forward is the gain from the forward side's voltage to the return side's
    open-circuit voltage, with the loop's sign taken out (the return side is
    -forward times the forward voltage); z_forward loads the forward side and
    z_return is the return side's source impedance.
    """
    v_forward = -1 / (1 + forward + z_return / z_forward)
    v_return = 1 + v_forward
    node = 1 / ((1 + forward) / z_return + 1 / z_forward)
    return v_return, v_forward, node / z_forward


@pytest.mark.parametrize("gain, first, second", [(1000, 1e3, 2e6), (300, 3e3, 0.5e6), (3000, 100, 4e6)])
def test_two_pole_margin_and_crossing(gain, first, second):
    ugf, margin = two_pole_margin(gain, first, second)
    found_margin, found_ugf = loop_figures(FREQ, two_pole(gain, first, second))
    assert found_margin == pytest.approx(margin, abs=0.2)
    assert found_ugf == pytest.approx(ugf, rel=0.01)


def test_double_injection_recovers_the_loop_that_voltage_injection_misses():
    forward = two_pole(2000, 1e3, 3e6)
    z_forward = 1 / (2j * np.pi * FREQ * 0.5e-12)
    z_return = 800.0
    truth = forward * z_forward / (z_forward + z_return)
    v_return, v_forward, i_probe = injections(forward, z_forward, z_return)
    assert np.allclose(double_injection(v_return, v_forward, i_probe), truth, rtol=1e-9)
    with pytest.raises(MeasurementError, match="second unity crossing"):
        loop_figures(FREQ, -v_return / v_forward)
    margin, ugf = loop_figures(FREQ, double_injection(v_return, v_forward, i_probe))
    assert margin == pytest.approx(loop_figures(FREQ, truth)[0], abs=1e-6)
    assert 1e6 < ugf < 3e6


def test_double_injection_with_resistive_sides_gives_the_divided_gain():
    forward = two_pole(1000, 1e3, 2e6)
    v_return, v_forward, i_probe = injections(forward, 3000.0, 1000.0)
    loop = double_injection(v_return, v_forward, i_probe)
    assert np.allclose(loop, 0.75 * forward, rtol=1e-9)
    ugf, margin = two_pole_margin(750, 1e3, 2e6)
    assert loop_figures(FREQ, loop)[0] == pytest.approx(margin, abs=0.2)


def test_double_injection_needs_a_unit_voltage_and_a_current():
    forward = two_pole(1000, 1e3, 2e6)
    v_return, v_forward, i_probe = injections(forward, 3000.0, 1000.0)
    with pytest.raises(MeasurementError, match="one volt"):
        double_injection(2 * v_return, 2 * v_forward, i_probe)
    with pytest.raises(MeasurementError):
        double_injection(v_return, v_forward, np.zeros_like(i_probe))


def test_second_crossing_fails_and_names_its_frequency():
    loop = two_pole(1000, 1e3, 2e6)
    bump = 3 * np.exp(-(np.log10(FREQ) - 8) ** 2 / 0.02)
    with pytest.raises(MeasurementError, match=r"second unity crossing near 7\.\d+e\+07 Hz"):
        loop_figures(FREQ, loop + bump)


def test_loop_without_a_crossing_or_with_the_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="no crossing"):
        loop_figures(FREQ, two_pole(0.5, 1e3, 2e6))
    with pytest.raises(MeasurementError, match="above one"):
        loop_figures(FREQ, two_pole(1e9, 1e3, 1e9) * 0 + 2)
    with pytest.raises(MeasurementError, match="not negative"):
        loop_figures(FREQ, -two_pole(1000, 1e3, 2e6))


def test_loop_record_short_of_a_gigahertz_or_garbled_fails():
    loop = two_pole(1000, 1e3, 2e6)
    with pytest.raises(MeasurementError, match="ends"):
        loop_figures(FREQ[:-10], loop[:-10])
    garbled = loop.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError):
        loop_figures(FREQ, garbled)
    with pytest.raises(MeasurementError):
        loop_figures(FREQ, loop[:-1])


def test_amplifier_gain_at_ten_hertz():
    vin = np.full(FREQ.size, 1e-3 + 1e-5j)
    vref = np.full(FREQ.size, 2e-6 + 0j)
    vout = 2000 * (vin - vref)
    assert amplifier_gain(FREQ, vout, vin, vref) == pytest.approx(20 * np.log10(2000))
    with pytest.raises(MeasurementError, match="inverts"):
        amplifier_gain(FREQ, -vout, vin, vref)
    with pytest.raises(MeasurementError, match="starts"):
        amplifier_gain(FREQ[1:], vout[1:], vin[1:], vref[1:])
    with pytest.raises(MeasurementError):
        amplifier_gain(FREQ, vout, vref, vref)


def test_weakest_code_in_both_orders():
    assert weakest({0: (70.0, 1), 512: (65.0, 2), 1023: (80.0, 3)}, 0) == 512
    assert weakest({0: (80.0, 3), 512: (65.0, 2), 1023: (60.0, 1)}, 0) == 1023
    assert weakest({0: (80.0, 3), 512: (65.0, 2), 1023: (60.0, 1)}, 1) == 1023
    assert weakest({0: (60.0, 1), 512: (65.0, 2), 1023: (80.0, 3)}, 1) == 0
    with pytest.raises(MeasurementError):
        weakest({}, 0)


def write_ac(path, freq, names, values):
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    columns = [freq]
    for value in values:
        columns += [np.real(value), np.imag(value)]
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_read_ac(tmp_path):
    path = tmp_path / "ac.txt"
    write_ac(path, FREQ, ["v(a)", "v(b)"], [np.ones(FREQ.size) * (1 + 2j), np.ones(FREQ.size) * 3j])
    freq, (a, b) = read_ac(path, ["v(a)", "v(b)"])
    assert freq[-1] == pytest.approx(1e9) and a[0] == 1 + 2j and b[0] == 3j
    with pytest.raises(MeasurementError, match="header"):
        read_ac(path, ["v(b)", "v(a)"])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + ["1e5 1 nan 0 3"] + lines[6:]) + "\n")
    with pytest.raises(MeasurementError):
        read_ac(path, ["v(a)", "v(b)"])
    path.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(MeasurementError, match="rising"):
        read_ac(path, ["v(a)", "v(b)"])
    with pytest.raises(MeasurementError, match="missing"):
        read_ac(tmp_path / "absent.txt", ["v(a)"])


# ----------------------------------------------------------------------------
# the whole post script on a synthetic run folder
# ----------------------------------------------------------------------------
LOOPS = {0: (2000, 1e3, 3e6), 512: (1500, 1e3, 2e6), 1023: (1000, 1e3, 3e6)}
AMPLIFIER = {0: 4000.0, 512: 3500.0, 1023: 3000.0}


def synthetic_run(folder, vout_up, vout_down=None):
    codes = np.arange(1024)
    vout_down = vout_up if vout_down is None else vout_down
    rows = ["code code_up code_down vout_up_uv vout_down_uv input_up_uv input_down_uv"]
    rows += [f"{c} {c} {c} {u * 1e6:.0f} {d * 1e6:.0f} -450 -451" for c, u, d in zip(codes, vout_up, vout_down)]
    (folder / "dac_codes.txt").write_text("\n".join(rows) + "\n")
    supply = []
    for code, rise in ((0, 50), (512, 125), (1023, 500)):
        level = vout_up[code] * 1e6
        supply += [[code, 1.2, level, 1.1e5 + code, -400, 1], [code, 1.32, level + rise / 2, 1.2e5, -400, 0],
                   [code, 1.08, level - rise / 2, 1e5, -400, 0]]
    np.savetxt(folder / "dac_supply.txt", supply, header="code vdd vout_uv current_na input_uv corner",
               comments="")
    (folder / "dac_loop_op.txt").write_text("code input_uv vout_uv\n" + "".join(
        f"{code} -450 {vout_up[code] * 1e6:.0f}\n" for code in (0, 512, 1023)))
    (folder / "dac_leak.txt").write_text("hold_v leak_na drop_uv\n0.64 -14.5 281.6\n")
    z_forward = 1 / (2j * np.pi * FREQ * 0.5e-12)
    for code, (gain, first, second) in LOOPS.items():
        forward = two_pole(gain, first, second)
        v_return, v_forward, i_probe = injections(forward, z_forward, 800.0)
        vref = np.full(FREQ.size, 1e-9 + 0j)
        vout = AMPLIFIER[code] * (v_forward - vref)
        write_ac(folder / f"dac_loop_v_{code}.txt", FREQ, ["v(xdac.dr)", "v(xdac.dri)", "v(vtune)", "v(xdac.vref)"],
                 [v_return, v_forward, vout, vref])
        write_ac(folder / f"dac_loop_i_{code}.txt", FREQ, ["i(v.xdac.vloop)"], [i_probe])


def figures(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    text = io.StringIO()
    with redirect_stdout(text):
        dac_post.main()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.getvalue().splitlines()}


def test_main_on_a_synthetic_run(tmp_path, monkeypatch):
    _, vout = ramp()
    vout = vout.copy()
    vout[600:] += 0.6 * LSB
    synthetic_run(tmp_path, vout)
    found = figures(tmp_path, monkeypatch)
    lsb = (vout[-1] - vout[0]) / 1023
    assert found["dac_lo_v"] == pytest.approx(V0, abs=1e-6)
    assert found["dac_lsb_mv"] == pytest.approx(lsb * 1e3, rel=1e-4)
    assert found["dac_max_step_mv"] == pytest.approx(1.6 * LSB * 1e3, abs=2e-3)
    assert found["dac_max_step_code"] == 599
    assert found["dac_max_step_deg"] == pytest.approx(0.25 * 1.6 * LSB * 1e3, abs=1e-3)
    assert found["dac_dnl_max_lsb"] == pytest.approx(1.6 * LSB / lsb - 1, abs=0.01)
    assert found["dac_supply_step_lsb"] == pytest.approx(125e-6 / lsb, rel=1e-3)
    assert found["dac_supply_step_hi_lsb"] == pytest.approx(500e-6 / lsb, rel=1e-3)
    margins = {code: loop_figures(FREQ, two_pole(*LOOPS[code]) / (1 + 2j * np.pi * FREQ * 800 * 0.5e-12))[0]
               for code in LOOPS}
    worst = min(margins, key=margins.get)
    assert found["dac_pm_code"] == worst
    assert found["dac_pm_deg"] == pytest.approx(margins[worst], abs=0.01)
    assert found["dac_gain_code"] == 1023
    assert found["dac_gain_db"] == pytest.approx(20 * np.log10(3000), abs=0.01)
    assert found["dac_off_leak_na"] == pytest.approx(14.5)
    assert found["dac_current_ua"] == pytest.approx((1.1e5 + 1023) * 1e-3, rel=1e-6)


def test_main_fails_on_an_operating_point_away_from_the_sweep(tmp_path, monkeypatch):
    _, vout = ramp()
    synthetic_run(tmp_path, vout)
    (tmp_path / "dac_loop_op.txt").write_text(
        f"code input_uv vout_uv\n0 -450 {vout[0] * 1e6:.0f}\n512 -440 {(vout[512] - 3 * (vout[1] - vout[0])) * 1e6:.0f}\n"
        f"1023 -430 {vout[1023] * 1e6:.0f}\n")
    with pytest.raises(MeasurementError, match="code 512 is"):
        figures(tmp_path, monkeypatch)


def test_main_fails_on_a_lost_loop_or_a_wrong_hold(tmp_path, monkeypatch):
    _, vout = ramp()
    synthetic_run(tmp_path, vout)
    text = (tmp_path / "dac_loop_op.txt").read_text().replace("512 -450", "512 -24000")
    (tmp_path / "dac_loop_op.txt").write_text(text)
    with pytest.raises(MeasurementError, match="regulating"):
        figures(tmp_path, monkeypatch)
    synthetic_run(tmp_path, vout)
    (tmp_path / "dac_leak.txt").write_text("hold_v leak_na drop_uv\n0.63 -14.5 281.6\n")
    with pytest.raises(MeasurementError, match="0.64"):
        figures(tmp_path, monkeypatch)


def test_main_fails_on_sweeps_that_disagree(tmp_path, monkeypatch):
    _, vout = ramp()
    down = vout.copy()
    down[300] += 0.5 * LSB
    synthetic_run(tmp_path, vout, down)
    with pytest.raises(MeasurementError, match="code 300"):
        figures(tmp_path, monkeypatch)


def test_main_fails_on_a_missing_loop_record(tmp_path, monkeypatch):
    _, vout = ramp()
    synthetic_run(tmp_path, vout)
    (tmp_path / "dac_loop_i_512.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        figures(tmp_path, monkeypatch)
