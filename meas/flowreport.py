# ----------------------------------------------------------------------------
# flowreport.py   Slack and route figures from the OpenROAD flow
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

from . import MeasurementError

CORNERS = ("slow", "fast")

# The corner table carries four decimals, the metrics json more.
SLACK_TOLERANCE_NS = 0.001

# OpenSTA reports a corner without a constrained path as a slack near 1e30.
UNCONSTRAINED_NS = 1e6

SLACK_HEADER = ["corner", "setup_ns", "hold_ns"]
DRC_ENTRY    = "violation type:"


# -- Slack --------------------------------------------------------------------

def corner_slacks(path):
    """Worst setup and hold slack in ns of each corner in the corner table."""
    lines = _read_text(path, "corner table").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: empty corner table")
    if numbered[0][1] != SLACK_HEADER:
        raise MeasurementError(f"{path}: header is {numbered[0][1]}, expected {SLACK_HEADER}")

    slacks = {}
    for number, tokens in numbered[1:]:
        if len(tokens) != len(SLACK_HEADER):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} columns, header has {len(SLACK_HEADER)}")
        corner = tokens[0]
        if corner in slacks:
            raise MeasurementError(f"{path}:{number}: corner '{corner}' given twice")
        values = tuple(_slack(token, f"{path}:{number}") for token in tokens[1:])
        slacks[corner] = values

    if not slacks:
        raise MeasurementError(f"{path}: no corner rows")
    return slacks


def worst_slacks(path, corners=CORNERS):
    """Worst setup and hold slack in ns over the named corners."""
    slacks = corner_slacks(path)
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise MeasurementError(f"{path}: no row for corner {', '.join(missing)}")
    setup = min(slacks[corner][0] for corner in corners)
    hold = min(slacks[corner][1] for corner in corners)
    return setup, hold


def finish_slacks(path):
    """Worst setup and hold slack in ns from the finish stage metrics."""
    metrics = _read_json(path)
    return (_slack(_metric(metrics, "finish__timing__setup__ws", path), path),
            _slack(_metric(metrics, "finish__timing__hold__ws", path), path))


# -- Routing ------------------------------------------------------------------

def route_violations(metrics_path, drc_path):
    """Violations left after detailed routing.

    The count in the route metrics and the entries of the DRC report must
    agree, so that neither a stale metric nor a report of another run passes.
    """
    metrics = _read_json(metrics_path)
    value = _metric(metrics, "detailedroute__route__drc_errors", metrics_path)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasurementError(f"{metrics_path}: route violations {value!r} is not a count")

    text = _read_text(drc_path, "DRC report")
    entries = sum(1 for line in text.splitlines() if line.startswith(DRC_ENTRY))
    if entries != value:
        raise MeasurementError(
            f"{drc_path} lists {entries} violations, {metrics_path} counts {value}")
    return value


# -- One flow run -------------------------------------------------------------

def flow_figures(slack_table, finish_metrics, route_metrics, drc_report, corners=CORNERS):
    """Setup and hold slack over the corners and the route violations of one run."""
    setup, hold = worst_slacks(slack_table, corners)

    # cross-check against the stock finish metrics
    finish_setup, finish_hold = finish_slacks(finish_metrics)
    for name, table, metric in (("setup", setup, finish_setup), ("hold", hold, finish_hold)):
        if abs(table - metric) > SLACK_TOLERANCE_NS:
            raise MeasurementError(
                f"worst {name} slack {table:.4f} ns of {slack_table} differs from "
                f"{metric:.4f} ns of {finish_metrics}")

    return {
        "setup_slack_ns":   setup,
        "hold_slack_ns":    hold,
        "route_violations": route_violations(route_metrics, drc_report),
    }


# -- Readers ------------------------------------------------------------------

def _read_text(path, what):
    path = Path(path)
    try:
        return path.read_text(encoding="ascii")
    except FileNotFoundError as error:
        raise MeasurementError(f"{path}: {what} not found") from error
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read {what} ({error})") from error


def _read_json(path):
    text = _read_text(path, "metrics")
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise MeasurementError(f"{path}: not valid json ({error})") from error
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path}: metrics are not a json object")
    return metrics


def _metric(metrics, key, path):
    if key not in metrics:
        raise MeasurementError(f"{path}: no metric {key}")
    return metrics[key]


def _slack(value, where):
    if isinstance(value, bool):
        raise MeasurementError(f"{where}: slack {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{where}: slack {value!r} is not a number") from error
    if not math.isfinite(number) or abs(number) >= UNCONSTRAINED_NS:
        raise MeasurementError(f"{where}: slack {value!r} is not a timed figure")
    return number
