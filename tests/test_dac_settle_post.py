# ----------------------------------------------------------------------------
# test_dac_settle_post.py   Tests of the DAC settling times
# ----------------------------------------------------------------------------

import io
import sys
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dac_settle_post  # noqa: E402
from dac_settle_post import read_wave, settle_time  # noqa: E402
from meas import MeasurementError  # noqa: E402

STEP = 1e-3
BAND = 0.5e-4


def exponential(tau, start=2e-6, stop=10e-6, sign=1.0):
    """Step of STEP volts at start with time constant tau."""
    time = np.linspace(0, stop, 20001)
    volts = np.where(time < start, 0.0, sign * STEP * (1 - np.exp(-(time - start) / tau)))
    return time, volts


def test_exponential_settles_at_log_of_the_error_ratio():
    expected = 1e-6 * np.log(STEP / BAND)
    for sign in (1.0, -1.0):
        time, volts = exponential(1e-6, sign=sign)
        assert settle_time(time, volts, 2e-6, 10e-6, BAND) == pytest.approx(expected, rel=0.01)


def test_slower_step_takes_longer_in_proportion():
    fast = settle_time(*exponential(0.5e-6), 2e-6, 10e-6, BAND)
    slow = settle_time(*exponential(1e-6), 2e-6, 10e-6, BAND)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_ringing_counts_the_last_excursion():
    time, volts = exponential(0.2e-6)
    volts = volts + np.where((time > 5e-6) & (time < 5.1e-6), 3 * BAND, 0.0)
    assert settle_time(time, volts, 2e-6, 10e-6, BAND) == pytest.approx(3.1e-6, abs=2e-9)


def test_step_that_never_moves_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        settle_time(time, np.zeros_like(time), 2e-6, 10e-6, BAND)


def test_step_still_moving_at_the_end_fails():
    time, volts = exponential(4e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, volts, 2e-6, 10e-6, BAND)


def test_record_short_of_the_window_fails():
    time, volts = exponential(1e-6, stop=8e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, volts, 2e-6, 10e-6, BAND)


def test_read_wave(tmp_path):
    good = tmp_path / "good.txt"
    time, volts = exponential(1e-6)
    np.savetxt(good, np.column_stack([time, volts]))
    read_time, read_volts = read_wave(good)
    assert read_volts[-1] == pytest.approx(volts[-1])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.4\n1e-9 nan\n" * 10)
    with pytest.raises(MeasurementError):
        read_wave(garbled)
    text = tmp_path / "text.txt"
    text.write_text("0 0.4\nError here\n" * 10)
    with pytest.raises(MeasurementError):
        read_wave(text)
    with pytest.raises(MeasurementError):
        read_wave(tmp_path / "absent.txt")


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    text = io.StringIO()
    with redirect_stdout(text):
        dac_settle_post.main()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.getvalue().splitlines()}


def deck_record(tau_lsb, tau_up, tau_down, bottom=0.53, lsb=0.25e-3):
    """The deck's sequence: 511 to 512 at 2 us, 0 at 10 us, 1023 at 14 us, 0 at 24 us."""
    time = np.linspace(0, 34e-6, 68001)
    top = bottom + 1023 * lsb
    levels = [(0.0, bottom + 511 * lsb, 0.0), (2e-6, bottom + 512 * lsb, tau_lsb), (10e-6, bottom, 0.1e-6),
              (14e-6, top, tau_up), (24e-6, bottom, tau_down)]
    volts = np.full_like(time, levels[0][1])
    for (start, level, tau), (_, previous, _) in zip(levels[1:], levels[:-1]):
        after = time >= start
        volts[after] = level + (volts[np.searchsorted(time, start) - 1] - level) * np.exp(-(time[after] - start) / tau)
    return time, volts


def test_main_takes_the_slower_full_scale_step_in_both_orders(tmp_path, monkeypatch):
    band = 0.5 * 0.25e-3
    for tau_up, tau_down in ((0.5e-6, 0.25e-6), (0.25e-6, 0.5e-6)):
        time, volts = deck_record(0.1e-6, tau_up, tau_down)
        np.savetxt(tmp_path / "dac_settle.txt", np.column_stack([time, volts]))
        found = run_main(tmp_path, monkeypatch)
        slow = 0.5e-6 * np.log(1023 * 0.25e-3 / band) * 1e9
        assert found["dac_settle_full_ns"] == pytest.approx(slow, rel=0.01)
        assert found["dac_settle_up_ns"] == pytest.approx(tau_up * np.log(1023 * 0.25e-3 / band) * 1e9, rel=0.01)
        assert found["dac_settle_down_ns"] == pytest.approx(tau_down * np.log(1023 * 0.25e-3 / band) * 1e9, rel=0.01)
        assert found["dac_settle_lsb_ns"] == pytest.approx(0.1e-6 * np.log(2) * 1e9, rel=0.02)


def test_main_fails_when_the_lsb_step_is_not_one_lsb(tmp_path, monkeypatch):
    time, volts = deck_record(0.1e-6, 0.3e-6, 0.3e-6)
    volts[(time >= 2e-6) & (time <= 10e-6)] += 2 * 0.25e-3
    np.savetxt(tmp_path / "dac_settle.txt", np.column_stack([time, volts]))
    with pytest.raises(MeasurementError, match="511 to 512 moves 3"):
        run_main(tmp_path, monkeypatch)
