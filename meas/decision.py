# ----------------------------------------------------------------------------
# decision.py   Calibration detector decisions and null crossings
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasurementError, finite_array, finite_number

# a logic level must sit in the outer fifths of the supply
LOGIC_MARGIN = 0.2


def logic_level(value, vdd, name="cmp"):
    """0 or 1 from a settled logic voltage, or raise on a level in between."""
    value = finite_number(value, name)
    vdd = finite_number(vdd, "vdd")
    if vdd <= 0:
        raise MeasurementError(f"vdd must be positive, got {vdd}")
    if value < LOGIC_MARGIN * vdd:
        return 0
    if value > (1 - LOGIC_MARGIN) * vdd:
        return 1
    raise MeasurementError(f"{name} = {value:.3f} V is no logic level at vdd {vdd:.3f} V")


def sample_at(time, values, at, name):
    """Linear interpolation of a transient vector at one time inside the record."""
    time = finite_array(time, "time", minimum=2)
    values = finite_array(values, name, minimum=2)
    if len(time) != len(values):
        raise MeasurementError(f"{name}: {len(values)} values for {len(time)} times")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease")
    at = finite_number(at, "at")
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{name}: {at:.4e} s lies outside the record")
    return float(np.interp(at, time, values))


def read_decision(data, strobe, end, vdd, positive, negative, output="v(cmp)"):
    """Integrator difference before the strobe and the latched decision at END.

    data is a transient record keyed by vector name; positive and negative
    name the two integrator nodes.
    """
    for key in ("time", output, positive, negative):
        if key not in data:
            raise MeasurementError(f"record holds no vector {key}")
    time = data["time"]
    difference = (sample_at(time, data[positive], strobe, positive)
                  - sample_at(time, data[negative], strobe, negative))
    return {"difference": difference,
            "cmp": logic_level(sample_at(time, data[output], end, output), vdd, output)}


def zero_crossing(xs, ys):
    """x of the one sign change of ys over increasing xs, by linear interpolation."""
    xs = finite_array(xs, "xs", minimum=2)
    ys = finite_array(ys, "ys", minimum=2)
    if len(xs) != len(ys):
        raise MeasurementError(f"{len(ys)} values for {len(xs)} points")
    if np.any(np.diff(xs) <= 0):
        raise MeasurementError("xs must increase")

    signs = np.sign(ys)
    if np.any(signs == 0):
        index = int(np.flatnonzero(signs == 0)[0])
        return float(xs[index])
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    if len(changes) != 1:
        raise MeasurementError(f"{len(changes)} sign changes, expected exactly one")
    k = int(changes[0])
    return float(xs[k] - ys[k] * (xs[k + 1] - xs[k]) / (ys[k + 1] - ys[k]))


def wrong_decisions(points):
    """Count outer decisions that do not point toward the optimum.

    points holds (offset from the optimum, cmp). CMP = 1 asks for more VTUNE,
    so it is right below the optimum and wrong above it. The centre point
    (offset 0) is not counted.
    """
    points = list(points)
    if not points:
        raise MeasurementError("no decisions")
    wrong = 0
    counted = 0
    for offset, cmp in points:
        offset = finite_number(offset, "offset")
        if cmp not in (0, 1):
            raise MeasurementError(f"decision {cmp!r} is neither 0 nor 1")
        if offset == 0:
            continue
        counted += 1
        wrong += int(cmp != (1 if offset < 0 else 0))
    if counted == 0:
        raise MeasurementError("no decision away from the optimum")
    return wrong


def line_at(xs, ys, at):
    """Least-squares line through (xs, ys): its value at AT and its slope."""
    xs = finite_array(xs, "xs", minimum=2)
    ys = finite_array(ys, "ys", minimum=2)
    if len(xs) != len(ys):
        raise MeasurementError(f"{len(ys)} values for {len(xs)} points")
    if np.ptp(xs) == 0:
        raise MeasurementError("the points share one x, so they give no slope")
    at = finite_number(at, "at")
    slope, intercept = np.polyfit(xs, ys, 1)
    return float(slope * at + intercept), float(slope)


def comparator_flip(differences, decisions):
    """Midpoint of the one step from 0 to 1 over rising forced differences."""
    differences = finite_array(differences, "differences", minimum=2)
    decisions = list(decisions)
    if len(decisions) != len(differences):
        raise MeasurementError(f"{len(decisions)} decisions for {len(differences)} differences")
    if np.any(np.diff(differences) <= 0):
        raise MeasurementError("differences must rise")
    if any(cmp not in (0, 1) for cmp in decisions):
        raise MeasurementError(f"decisions {decisions} are not all 0 or 1")
    flips = [k for k in range(len(decisions) - 1) if decisions[k] != decisions[k + 1]]
    if len(flips) != 1 or decisions[flips[0]] != 0:
        raise MeasurementError(f"decisions {decisions} do not step once from 0 to 1")
    k = flips[0]
    return float(0.5 * (differences[k] + differences[k + 1]))
