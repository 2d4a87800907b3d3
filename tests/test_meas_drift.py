# ----------------------------------------------------------------------------
# test_meas_drift.py   Tests of the VTUNE temperature drift figures
# ----------------------------------------------------------------------------

import pytest

from meas import MeasurementError
from meas.drift import drift_mv_per_c, held_interval_c

TEMPS = [-40, -20, 0, 27, 45, 85]


# -- Drift --------------------------------------------------------------------

def test_drift_known_slope():
    vtunes = [0.641 + 1.5e-3 * (t - 27) for t in TEMPS]
    assert drift_mv_per_c(TEMPS, vtunes) == pytest.approx(1.5)


def test_drift_sign():
    vtunes = [0.641 - 0.8e-3 * (t - 27) for t in TEMPS]
    assert drift_mv_per_c(TEMPS, vtunes) == pytest.approx(-0.8)


@pytest.mark.parametrize("temps, vtunes", [
    ([27, 27], [0.6, 0.7]),
    ([27], [0.6]),
    ([-40, 27, 85], [0.5, 0.6]),
    ([-40, "x", 85], [0.5, 0.6, 0.7]),
])
def test_drift_bad_input(temps, vtunes):
    with pytest.raises(MeasurementError):
        drift_mv_per_c(temps, vtunes)


# -- Interval -----------------------------------------------------------------

def test_interval_symmetric_v():
    errors = [1.0 + 0.2 * abs(t - 27) for t in TEMPS]
    interval, bounded = held_interval_c(TEMPS, errors, 27, 2.5)
    assert interval == pytest.approx(7.5)
    assert bounded


@pytest.mark.parametrize("cold, hot, expected", [(0.3, 0.1, 5.0), (0.1, 0.3, 5.0)])
def test_interval_takes_the_nearer_side_either_way(cold, hot, expected):
    errors = [1.0 + (cold if t < 27 else hot) * abs(t - 27) for t in TEMPS]
    interval, bounded = held_interval_c(TEMPS, errors, 27, 2.5)
    assert interval == pytest.approx(expected)
    assert bounded


def test_interval_unbounded_side():
    errors = [1.0 + (0.2 if t < 27 else 0.0) * abs(t - 27) for t in TEMPS]
    interval, bounded = held_interval_c(TEMPS, errors, 27, 10.0)
    assert interval == pytest.approx(45.0)
    assert not bounded


@pytest.mark.parametrize("temps, errors, centre", [
    (TEMPS, [1.0] * 5, 27),
    ([85, 45, 27, 0, -20, -40], [1.0] * 6, 27),
    (TEMPS, [1.0] * 6, 90),
    (TEMPS, [3.0] * 6, 27),
    (TEMPS, [1.0, 1.0, float("nan"), 1.0, 1.0, 1.0], 27),
])
def test_interval_bad_input(temps, errors, centre):
    with pytest.raises(MeasurementError):
        held_interval_c(temps, errors, centre, 2.5)
