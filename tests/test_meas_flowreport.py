# ----------------------------------------------------------------------------
# test_meas_flowreport.py   Tests of the flow report readers
# ----------------------------------------------------------------------------

import pytest

from meas import MeasurementError
from meas.flowreport import (corner_slacks, finish_slacks, flow_figures,
                             route_violations, worst_slacks)


# -- Corner table -------------------------------------------------------------

def test_corner_table_known(cases):
    slacks = corner_slacks(cases / "flow_slack_known.rpt")

    assert slacks == {"slow": (27.5502, 0.4461), "fast": (28.1807, 0.1830)}


def test_worst_setup_slow_hold_fast(cases):
    setup, hold = worst_slacks(cases / "flow_slack_known.rpt")

    assert setup == pytest.approx(27.5502, abs=1e-9)
    assert hold == pytest.approx(0.1830, abs=1e-9)


def test_worst_setup_fast_hold_slow(cases):
    setup, hold = worst_slacks(cases / "flow_slack_reversed.rpt")

    assert setup == pytest.approx(3.2500, abs=1e-9)
    assert hold == pytest.approx(-0.0420, abs=1e-9)


@pytest.mark.parametrize("name", [
    "missing.rpt",
    "empty.txt",
    "flow_slack_no_header.rpt",
    "flow_slack_no_hold.rpt",
    "flow_slack_garbled.rpt",
    "flow_slack_unconstrained.rpt",
])
def test_bad_corner_table_fails(cases, name):
    with pytest.raises(MeasurementError):
        worst_slacks(cases / name)


def test_missing_corner_fails(cases):
    with pytest.raises(MeasurementError, match="fast"):
        worst_slacks(cases / "flow_slack_one_corner.rpt")


# -- Finish metrics -----------------------------------------------------------

def test_finish_metrics(cases):
    assert finish_slacks(cases / "flow_finish.json") == (27.5502, 0.18301)


@pytest.mark.parametrize("name", ["missing.json", "flow_finish_no_hold.json",
                                  "flow_finish_garbled.json"])
def test_bad_finish_metrics_fail(cases, name):
    with pytest.raises(MeasurementError):
        finish_slacks(cases / name)


# -- Route violations ---------------------------------------------------------

def test_route_clean(cases):
    assert route_violations(cases / "flow_route_clean.json", cases / "empty.txt") == 0


def test_route_three(cases):
    assert route_violations(cases / "flow_route_three.json", cases / "flow_route_three.rpt") == 3


def test_route_disagreement_fails(cases):
    with pytest.raises(MeasurementError, match="lists 3"):
        route_violations(cases / "flow_route_clean.json", cases / "flow_route_three.rpt")
    with pytest.raises(MeasurementError, match="lists 0"):
        route_violations(cases / "flow_route_three.json", cases / "empty.txt")


def test_route_missing_input_fails(cases):
    with pytest.raises(MeasurementError):
        route_violations(cases / "flow_route_clean.json", cases / "missing.rpt")
    with pytest.raises(MeasurementError):
        route_violations(cases / "flow_finish.json", cases / "empty.txt")


# -- One run ------------------------------------------------------------------

def test_flow_figures(cases):
    figures = flow_figures(cases / "flow_slack_known.rpt", cases / "flow_finish.json",
                           cases / "flow_route_three.json", cases / "flow_route_three.rpt")

    assert figures == {"setup_slack_ns": 27.5502, "hold_slack_ns": 0.1830,
                       "route_violations": 3}


def test_flow_figures_table_against_metrics_fails(cases):
    with pytest.raises(MeasurementError, match="differs"):
        flow_figures(cases / "flow_slack_reversed.rpt", cases / "flow_finish.json",
                     cases / "flow_route_clean.json", cases / "empty.txt")
