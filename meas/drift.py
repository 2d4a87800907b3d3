# ----------------------------------------------------------------------------
# drift.py   Temperature drift of the tuned VTUNE
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasurementError, finite_array, finite_number


def drift_mv_per_c(temps, vtunes):
    """Slope of the tuned VTUNE against temperature, least squares, mV/C."""
    temps = finite_array(temps, "temps", minimum=2)
    vtunes = finite_array(vtunes, "vtunes", minimum=2)
    if temps.size != vtunes.size:
        raise MeasurementError(f"{temps.size} temperatures for {vtunes.size} VTUNE values")
    if np.ptp(temps) == 0:
        raise MeasurementError("temperatures must differ")
    slope = np.polyfit(temps, vtunes, 1)[0]
    return float(slope * 1e3)


def held_interval_c(temps, errors, centre, budget):
    """Temperature change from centre over which a held VTUNE stays within budget.

    temps and errors are the step error with VTUNE held at its value found at
    centre. Returns (interval, bounded): the smaller of the two distances to
    the first crossing of budget, interpolated, and whether both sides
    crossed. A side that never crosses counts to the end of the measured range.
    """
    temps = finite_array(temps, "temps", minimum=3)
    errors = finite_array(errors, "errors", minimum=3)
    centre = finite_number(centre, "centre")
    budget = finite_number(budget, "budget")
    if temps.size != errors.size:
        raise MeasurementError(f"{temps.size} temperatures for {errors.size} errors")
    if np.any(np.diff(temps) <= 0):
        raise MeasurementError("temperatures must rise")
    if not temps[0] < centre < temps[-1]:
        raise MeasurementError(f"centre {centre} outside {temps[0]} to {temps[-1]}")
    at_centre = float(np.interp(centre, temps, errors))
    if at_centre > budget:
        raise MeasurementError(f"step error {at_centre:.3g} at the centre is already past {budget}")

    distances = []
    bounded = True
    for side in (1, -1):
        order = temps > centre if side > 0 else temps < centre
        points = temps[order][::side]
        values = errors[order][::side]
        last_t, last_e = centre, at_centre
        for t, e in zip(points, values):
            if e > budget:
                crossing = last_t + (budget - last_e) * (t - last_t) / (e - last_e)
                distances.append(abs(crossing - centre))
                break
            last_t, last_e = t, e
        else:
            distances.append(abs(points[-1] - centre))
            bounded = False
    return float(min(distances)), bounded
