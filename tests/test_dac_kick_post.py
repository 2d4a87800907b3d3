# ----------------------------------------------------------------------------
# test_dac_kick_post.py   Tests of the VTUNE generator's return after a kick
# ----------------------------------------------------------------------------

import io
import sys
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dac_kick_post  # noqa: E402
from dac_kick_post import KICK, kick_figures  # noqa: E402
from meas import MeasurementError  # noqa: E402

LEVEL = 0.657
LSB   = 0.25e-3
STOP  = 2.0e-6


def kicked(shift=0.0, tau=0.1e-6, ring=0.0, freq=40e6, height=4e-3, start=0.0):
    """VTUNE after a kick: a decaying jump that ends shift volts away, plus a ring.

    start adds a ring of that amplitude from time zero, which never decays.
    """
    time = np.linspace(0, STOP, 200001)
    after = np.clip(time - KICK, 0, None)
    jump = np.where(time >= KICK, height * np.exp(-after / tau) + shift * (1 - np.exp(-after / tau)), 0.0)
    volts = LEVEL + jump + ring * np.sin(2 * np.pi * freq * after) * (time >= KICK)
    volts += start * np.sin(2 * np.pi * freq * time)
    return time, volts


def test_clean_return_gives_no_shift():
    shift, ripple, peak = kick_figures(*kicked(), LEVEL, LSB)
    assert abs(shift) < 1e-3
    assert ripple < 1e-3
    assert peak == pytest.approx(4e-3, rel=0.01)


def test_shift_has_its_sign_and_size_in_lsb():
    for shift in (0.6 * LSB, -0.6 * LSB, 3 * LSB):
        found, _, _ = kick_figures(*kicked(shift=shift), LEVEL, LSB)
        assert found == pytest.approx(shift / LSB, abs=0.01)
    found, _, _ = kick_figures(*kicked(shift=0.6 * LSB), LEVEL, 2 * LSB)
    assert found == pytest.approx(0.3, abs=0.01)


def test_rectified_ring_shows_as_shift_and_ripple():
    shift, ripple, _ = kick_figures(*kicked(shift=-0.8 * LSB, ring=0.3 * LSB), LEVEL, LSB)
    assert shift == pytest.approx(-0.8, abs=0.02)
    assert ripple == pytest.approx(0.6, abs=0.02)


def test_ring_that_does_not_decay_fails():
    with pytest.raises(MeasurementError, match="ringing"):
        kick_figures(*kicked(ring=2 * LSB), LEVEL, LSB)


def test_slow_return_fails_as_moving_late():
    with pytest.raises(MeasurementError, match="moving late"):
        kick_figures(*kicked(tau=1e-6), LEVEL, LSB)


def test_unsettled_start_or_wrong_level_fails():
    with pytest.raises(MeasurementError, match="not settled"):
        kick_figures(*kicked(start=0.2 * LSB), LEVEL, LSB)
    with pytest.raises(MeasurementError, match="not settled"):
        kick_figures(*kicked(), LEVEL + 0.2 * LSB, LSB)


def test_kick_that_never_arrives_fails():
    with pytest.raises(MeasurementError, match="only"):
        kick_figures(*kicked(height=0.5e-3), LEVEL, LSB)


def test_short_record_or_bad_lsb_fails():
    time, volts = kicked()
    keep = time < 1.8e-6
    with pytest.raises(MeasurementError, match="cover"):
        kick_figures(time[keep], volts[keep], LEVEL, LSB)
    for lsb in (0.0, -LSB, 1.0):
        with pytest.raises(MeasurementError, match="LSB"):
            kick_figures(time, volts, LEVEL, lsb)


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    text = io.StringIO()
    with redirect_stdout(text):
        dac_kick_post.main()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.getvalue().splitlines()}


def test_main_on_synthetic_records(tmp_path, monkeypatch):
    time, volts = kicked(shift=-0.7 * LSB)
    np.savetxt(tmp_path / "dac_kick.txt", np.column_stack([time[::20], volts[::20]]))
    (tmp_path / "dac_kick_op.txt").write_text(f"code vout_uv\n512 {LEVEL * 1e6:.0f}\n513 {(LEVEL + LSB) * 1e6:.0f}\n")
    found = run_main(tmp_path, monkeypatch)
    assert found["dac_kick_lsb"] == pytest.approx(0.7, abs=0.01)
    assert found["dac_kick_shift_lsb"] == pytest.approx(-0.7, abs=0.01)
    assert found["dac_kick_code_lsb_mv"] == pytest.approx(LSB * 1e3)


def test_main_needs_both_codes_in_order_and_the_record(tmp_path, monkeypatch):
    time, volts = kicked()
    np.savetxt(tmp_path / "dac_kick.txt", np.column_stack([time[::20], volts[::20]]))
    (tmp_path / "dac_kick_op.txt").write_text(f"code vout_uv\n513 {(LEVEL + LSB) * 1e6:.0f}\n512 {LEVEL * 1e6:.0f}\n")
    with pytest.raises(MeasurementError, match="512 and 513"):
        run_main(tmp_path, monkeypatch)
    (tmp_path / "dac_kick_op.txt").write_text(f"code vout_uv\n512 {LEVEL * 1e6:.0f}\n513 {(LEVEL + LSB) * 1e6:.0f}\n")
    (tmp_path / "dac_kick.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        run_main(tmp_path, monkeypatch)
