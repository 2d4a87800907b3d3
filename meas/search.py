# ----------------------------------------------------------------------------
# search.py   Bounded zero search for the VTUNE trim
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from . import MeasurementError, finite_number


@dataclass
class ZeroSearch:
    value:   float
    bracket: tuple
    errors:  list
    calls:   int


def find_zero(error, lo, hi, points, tol=1e-3, coarse=9):
    """Find the single zero of error() in [lo, hi] within a budget of calls."""
    lo = finite_number(lo, "lo")
    hi = finite_number(hi, "hi")
    tol = finite_number(tol, "tol")
    if not lo < hi:
        raise MeasurementError(f"empty search range {lo} to {hi}")
    if tol <= 0:
        raise MeasurementError(f"tol must be positive, got {tol}")
    if coarse < 4 or points < coarse:
        raise MeasurementError(f"{points} points cannot cover a coarse grid of {coarse}")

    errors = []

    def evaluate(v):
        e = finite_number(error(v), f"error({v:.6g})")
        errors.append((v, e))
        return e

    # coarse grid
    grid = [float(v) for v in np.linspace(lo, hi, coarse)]
    grid_errors = [evaluate(v) for v in grid]

    zeros = [i for i, e in enumerate(grid_errors) if e == 0.0]
    changes = [i for i in range(coarse - 1) if grid_errors[i] * grid_errors[i + 1] < 0]
    if not zeros and not changes:
        raise MeasurementError(f"no sign change of the error between {lo:.6g} and {hi:.6g}")
    if len(zeros) + len(changes) > 1:
        raise MeasurementError(f"error changes sign more than once between {lo:.6g} and {hi:.6g}")

    if zeros:
        i = zeros[0]
        a = b = grid[i]
        ea = eb = 0.0
        at_edge = i <= 1 or i >= coarse - 2
    else:
        i = changes[0]
        a, b = grid[i], grid[i + 1]
        ea, eb = grid_errors[i], grid_errors[i + 1]
        at_edge = i == 0 or i == coarse - 2
    if at_edge:
        raise MeasurementError(
            f"optimum at the edge of the tuning range (between {a:.6g} and {b:.6g})")

    # Illinois false position
    # Each new point is kept tol/2 inside the bracket, so a point that lands on the
    # zero is followed by one that closes the bracket instead of repeating it.
    scaled_a, scaled_b = ea, eb
    last_moved = None
    while b - a > tol and len(errors) < points:
        x = b - scaled_b * (b - a) / (scaled_b - scaled_a)
        x = min(max(x, a + tol / 2), b - tol / 2)
        e = evaluate(x)

        if e == 0.0:
            a = b = x
            ea = eb = 0.0
            break
        if (e < 0) == (ea < 0):
            a, ea, scaled_a = x, e, e
            if last_moved == "a":
                scaled_b /= 2
            last_moved = "a"
        else:
            b, eb, scaled_b = x, e, e
            if last_moved == "b":
                scaled_a /= 2
            last_moved = "b"

    if b - a > 10 * tol:
        raise MeasurementError(
            f"search ran out of {points} points with a bracket of {b - a:.3g} "
            f"({a:.6g} to {b:.6g}), more than {10 * tol:.3g}")

    # final interpolation
    value = a if a == b else a - ea * (b - a) / (eb - ea)
    return ZeroSearch(value=value, bracket=(a, b), errors=errors, calls=len(errors))
