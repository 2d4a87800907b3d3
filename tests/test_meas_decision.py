# ----------------------------------------------------------------------------
# test_meas_decision.py   Tests of the calibration decision reader
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from meas import MeasurementError
from meas.decision import (comparator_flip, line_at, logic_level, read_decision, sample_at,
                           wrong_decisions, zero_crossing)

VDD    = 1.2
STROBE = 100e-9
END    = 105e-9


def record(cmp_final=1.2, difference=0.040):
    """Integrator nodes ramping apart until the strobe, CMP settling after it."""
    time = np.linspace(0, 110e-9, 1101)
    ramp = np.clip(time / STROBE, 0, 1)
    positive = 0.65 + 0.5 * difference * ramp
    negative = 0.65 - 0.5 * difference * ramp
    cmp = np.where(time < STROBE + 1e-9, 0.0, cmp_final)
    return {"time": time, "v(cmp)": cmp, "v(p)": positive, "v(n)": negative}


# -- Known answers ------------------------------------------------------------

def test_reads_difference_and_decision():
    result = read_decision(record(), STROBE, END, VDD, "v(p)", "v(n)")
    assert result["difference"] == pytest.approx(0.040, abs=1e-6)
    assert result["cmp"] == 1


def test_swapped_nodes_give_the_negative_difference():
    result = read_decision(record(cmp_final=0.0), STROBE, END, VDD, "v(n)", "v(p)")
    assert result["difference"] == pytest.approx(-0.040, abs=1e-6)
    assert result["cmp"] == 0


def test_difference_halfway_is_half():
    result = read_decision(record(), STROBE / 2, END, VDD, "v(p)", "v(n)")
    assert result["difference"] == pytest.approx(0.020, abs=1e-6)


def test_zero_crossing_interpolates():
    xs = [0.60, 0.61, 0.62, 0.63]
    ys = [0.03, 0.01, -0.01, -0.03]
    assert zero_crossing(xs, ys) == pytest.approx(0.615, abs=1e-9)
    assert zero_crossing(xs, [-y for y in ys]) == pytest.approx(0.615, abs=1e-9)


def test_zero_crossing_off_centre():
    assert zero_crossing([0.0, 1.0], [1.0, -3.0]) == pytest.approx(0.25)
    assert zero_crossing([0.0, 1.0], [-3.0, 1.0]) == pytest.approx(0.75)


@pytest.mark.parametrize("points, wrong", [
    ([(-3, 1), (0, 0), (3, 0)], 0),
    ([(-3, 1), (0, 1), (3, 0)], 0),
    ([(-3, 0), (0, 1), (3, 0)], 1),
    ([(-3, 1), (0, 1), (3, 1)], 1),
    ([(-3, 0), (0, 1), (3, 1)], 2),
    ([(3, 0), (0, 1), (-3, 1)], 0),
    ([(3, 1), (0, 0), (-3, 1)], 1),
])
def test_wrong_decisions(points, wrong):
    assert wrong_decisions(points) == wrong


def test_line_at_reads_the_fit():
    value, slope = line_at([0.635, 0.636, 0.637], [1.0e-3, -1.4e-3, -3.8e-3], 0.6355)
    assert slope == pytest.approx(-2.4, rel=1e-9)
    assert value == pytest.approx(-0.2e-3, abs=1e-9)


def test_comparator_flip_midpoint():
    differences = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert comparator_flip(differences, [0, 0, 0, 1, 1]) == pytest.approx(0.5e-3)
    assert comparator_flip(differences, [0, 1, 1, 1, 1]) == pytest.approx(-1.5e-3)


def test_logic_levels():
    assert logic_level(0.05, VDD) == 0
    assert logic_level(1.15, VDD) == 1


# -- Missing and garbled input ------------------------------------------------

def test_level_in_between_fails():
    with pytest.raises(MeasurementError):
        logic_level(0.6, VDD)


def test_unsettled_decision_fails():
    with pytest.raises(MeasurementError):
        read_decision(record(cmp_final=0.6), STROBE, END, VDD, "v(p)", "v(n)")


def test_missing_vector_fails():
    data = record()
    del data["v(cmp)"]
    with pytest.raises(MeasurementError):
        read_decision(data, STROBE, END, VDD, "v(p)", "v(n)")


def test_strobe_outside_record_fails():
    with pytest.raises(MeasurementError):
        read_decision(record(), 200e-9, END, VDD, "v(p)", "v(n)")


def test_garbled_values_fail():
    data = record()
    data["v(p)"] = data["v(p)"].copy()
    data["v(p)"][10] = np.nan
    with pytest.raises(MeasurementError):
        read_decision(data, STROBE, END, VDD, "v(p)", "v(n)")


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        sample_at([0, 1, 2], [0, 1], 0.5, "v")


@pytest.mark.parametrize("ys", [[1, 2, 3], [1, -1, 1], [-1, -2, -3]])
def test_no_single_crossing_fails(ys):
    with pytest.raises(MeasurementError):
        zero_crossing([0, 1, 2], ys)


def test_decreasing_points_fail():
    with pytest.raises(MeasurementError):
        zero_crossing([2, 1, 0], [1, 0.5, -1])


@pytest.mark.parametrize("points", [[], [(0, 1)], [(-3, 2), (3, 0)], [(-3, None)]])
def test_bad_decisions_fail(points):
    with pytest.raises(MeasurementError):
        wrong_decisions(points)


@pytest.mark.parametrize("xs, ys", [([0.6, 0.6, 0.6], [1, 2, 3]), ([0.6], [1]), ([0.6, 0.7], [1])])
def test_line_without_slope_fails(xs, ys):
    with pytest.raises(MeasurementError):
        line_at(xs, ys, 0.65)


@pytest.mark.parametrize("decisions", [[0, 0, 0], [1, 1, 1], [1, 0, 0], [0, 1, 0], [0, 2, 1], [0, 1]])
def test_comparator_without_one_flip_fails(decisions):
    with pytest.raises(MeasurementError):
        comparator_flip([-1e-3, 0.0, 1e-3], decisions)


def test_comparator_falling_differences_fail():
    with pytest.raises(MeasurementError):
        comparator_flip([1e-3, 0.0, -1e-3], [0, 0, 1])
