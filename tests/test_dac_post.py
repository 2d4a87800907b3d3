# ----------------------------------------------------------------------------
# test_dac_post.py   Tests of the DAC figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from dac_post import agree, read_rows, supply_step, transfer, true_points  # noqa: E402
from meas import MeasurementError  # noqa: E402

V0  = 0.4
LSB = 0.44e-3


def ramp():
    codes = np.arange(1024)
    return codes, V0 + LSB * codes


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


def supply_rows(low, high):
    rows = []
    for code, (a, b) in zip((0, 512, 1023), zip(low, high)):
        rows += [[code, 1.2, a, 1e5], [code, 1.08, a, 1e5], [code, 1.32, b, 1e5]]
    return np.array(rows)


def test_supply_step_takes_the_worst_code_in_both_orders():
    lsb_uv = 440.0
    first = supply_rows([400000, 600000, 850000], [400100, 600000, 850880])
    second = supply_rows([400000, 600000, 850880], [400880, 600000, 850000])
    assert supply_step(first, lsb_uv) == pytest.approx(2.0)
    assert supply_step(second, lsb_uv) == pytest.approx(2.0)


def test_supply_record_without_a_code_fails():
    rows = supply_rows([1, 2, 3], [1, 2, 3])
    with pytest.raises(MeasurementError):
        supply_step(rows[rows[:, 0] != 512], 440.0)


def test_read_rows(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("code vout_uv\n0 400000\n1 400440\n")
    assert read_rows(good, 2).shape == (2, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("code vout_uv\n0 400000\n1 Error\n")
    with pytest.raises(MeasurementError):
        read_rows(bad, 2)
    with pytest.raises(MeasurementError):
        read_rows(tmp_path / "absent.txt", 2)
    short = tmp_path / "short.txt"
    short.write_text("code vout_uv\n0\n")
    with pytest.raises(MeasurementError):
        read_rows(short, 2)


def test_true_points_pass_zero_and_fail_a_charging_inductor():
    true_points(np.zeros(5), "record")
    true_points(np.array([0.0, -0.5, 0.9]), "record")
    for residual in ([0.0, 20000.0, 0.0], [0.0, -20000.0, 0.0], [3.0, 0.0, 0.0]):
        with pytest.raises(MeasurementError):
            true_points(np.array(residual), "record")
    with pytest.raises(MeasurementError):
        true_points(np.array([0.0, np.nan]), "record")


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
    swapped = codes + (codes >> 7 & 1) * 128 - (codes >> 8 & 1) * 128
    bad = vout[0] + swapped * LSB
    agree(bad, bad)
    lsb, dnl, _ = transfer(codes, bad)
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert dnl.min() == pytest.approx(-256)
    assert set(np.flatnonzero(dnl < -255)) == {255, 767}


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
