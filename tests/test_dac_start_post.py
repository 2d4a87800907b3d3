# ----------------------------------------------------------------------------
# test_dac_start_post.py   Tests of the DAC start-up error
# ----------------------------------------------------------------------------

import io
import sys
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dac_start_post  # noqa: E402
from dac_start_post import CHECK, start_error  # noqa: E402
from meas import MeasurementError  # noqa: E402

TARGET = 0.4
LSB    = 0.4e-3


def start(tau, begin=1e-6, stop=10e-6, target=TARGET):
    """Output rising from 0 V at begin towards target with time constant tau."""
    time = np.linspace(0, stop, 10001)
    volts = np.where(time < begin, 0.0, target * (1 - np.exp(-(time - begin) / tau)))
    return time, volts


def test_exponential_error_at_the_check_time():
    tau = 0.5e-6
    expected = TARGET * np.exp(-(CHECK - 1e-6) / tau) / LSB
    assert start_error(*start(tau), TARGET, LSB) == pytest.approx(expected, rel=0.01)


def test_slower_start_gives_the_larger_error():
    fast = start_error(*start(0.4e-6), TARGET, LSB)
    slow = start_error(*start(0.8e-6), TARGET, LSB)
    assert slow > 10 * fast


def test_error_from_above_is_positive():
    time, volts = start(0.5e-6)
    mirrored = 2 * TARGET - volts
    below = start_error(time, volts, TARGET, LSB)
    above = start_error(time, mirrored, TARGET, LSB)
    assert above == pytest.approx(below, rel=1e-6)


def test_output_that_never_reaches_its_value_fails():
    time, volts = start(0.5e-6, target=0.978)
    with pytest.raises(MeasurementError, match="ends"):
        start_error(time, volts, TARGET, LSB)


def test_short_record_or_bad_lsb_fails():
    time, volts = start(0.5e-6, stop=2e-6)
    with pytest.raises(MeasurementError):
        start_error(time, volts, TARGET, LSB)
    with pytest.raises(MeasurementError):
        start_error(*start(0.5e-6), TARGET, 0.0)
    with pytest.raises(MeasurementError):
        start_error(*start(0.5e-6), TARGET, -LSB)


def test_slow_start_still_approaching_gives_its_figure():
    time, volts = start(0.55e-6, stop=3.4e-6)
    end = abs(volts[-1] - TARGET) / LSB
    figure = start_error(time, volts, TARGET, LSB)
    assert end > 1.0
    assert figure == pytest.approx(TARGET * np.exp(-2 / 0.55) / LSB, rel=0.01)


def test_output_stuck_near_but_outside_its_value_fails():
    time, volts = start(0.1e-6, stop=3.4e-6, target=TARGET + 0.8 * LSB)
    assert start_error(time, volts, TARGET + 0.3 * LSB, LSB) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(MeasurementError, match="ends"):
        start_error(time, volts, TARGET, LSB)


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    text = io.StringIO()
    with redirect_stdout(text):
        dac_start_post.main()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.getvalue().splitlines()}


def write_start(folder, taus, targets=(0.53, 0.79)):
    (folder / "dac_start_op.txt").write_text(
        f"code vout_uv\n0 {targets[0] * 1e6:.0f}\n1023 {targets[1] * 1e6:.0f}\n")
    for code, tau, target in zip((0, 1023), taus, targets):
        time, volts = start(tau, stop=3.4e-6, target=target)
        np.savetxt(folder / f"dac_start_{code}.txt", np.column_stack([time, volts]))


def test_main_takes_the_slower_code_in_both_orders(tmp_path, monkeypatch):
    lsb = (0.79 - 0.53) / 1023
    for taus, worst in (((0.2e-6, 0.25e-6), "hi"), ((0.25e-6, 0.2e-6), "lo")):
        write_start(tmp_path, taus)
        found = run_main(tmp_path, monkeypatch)
        slow_target = 0.79 if worst == "hi" else 0.53
        expected = slow_target * np.exp(-(CHECK - 1e-6) / 0.25e-6) / lsb
        assert found["dac_start_err_lsb"] == pytest.approx(expected, rel=0.01)
        assert found[f"dac_start_err_{worst}_lsb"] == found["dac_start_err_lsb"]


def test_main_needs_both_codes_in_order(tmp_path, monkeypatch):
    write_start(tmp_path, (0.2e-6, 0.2e-6))
    (tmp_path / "dac_start_op.txt").write_text("code vout_uv\n1023 790000\n0 530000\n")
    with pytest.raises(MeasurementError, match="0 and 1023"):
        run_main(tmp_path, monkeypatch)
    write_start(tmp_path, (0.2e-6, 0.2e-6))
    (tmp_path / "dac_start_1023.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        run_main(tmp_path, monkeypatch)
