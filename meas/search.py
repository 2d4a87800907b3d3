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
    batches: int


def find_zero(errors, lo, hi, points, tol=1e-3, coarse=9, first=()):
    """Find the single zero of an error in [lo, hi] within a budget of points.

    errors(list of v) returns the errors at those points in one simulator
    run. The bracket is that of a COARSE-point grid, of which every second
    point is simulated, then the one that splits the bracket found. FIRST
    holds points wanted in the first run too, outside the budget.
    """
    lo = finite_number(lo, "lo")
    hi = finite_number(hi, "hi")
    tol = finite_number(tol, "tol")
    if not lo < hi:
        raise MeasurementError(f"empty search range {lo} to {hi}")
    if tol <= 0:
        raise MeasurementError(f"tol must be positive, got {tol}")
    if coarse < 5 or coarse % 2 == 0 or points < (coarse + 1) // 2 + 2:
        raise MeasurementError(f"{points} points cannot cover a coarse grid of {coarse} "
                               "(an odd count of at least 5)")

    known = {}
    order = []
    batches = [0]

    def evaluate(values, extra=()):
        fresh = [v for v in values if v not in known]
        asked = fresh + [v for v in extra if v not in known and v not in fresh]
        if not asked:
            return
        found = list(errors(asked))
        batches[0] += 1
        if len(found) != len(asked):
            raise MeasurementError(f"{len(found)} errors for {len(asked)} points")
        for v, e in zip(asked, found):
            known[v] = finite_number(e, f"error({v:.6g})")
        order.extend((v, known[v]) for v in fresh)

    def crossings(grid):
        values = [known[v] for v in grid]
        zeros = [i for i, e in enumerate(values) if e == 0.0]
        changes = [i for i in range(len(grid) - 1) if values[i] * values[i + 1] < 0]
        if not zeros and not changes:
            raise MeasurementError(f"no sign change of the error between {lo:.6g} and {hi:.6g}")
        if len(zeros) + len(changes) > 1:
            raise MeasurementError(f"error changes sign more than once between {lo:.6g} and {hi:.6g}")
        return zeros, changes

    def secant(a, b):
        ea, eb = known[a], known[b]
        return a - ea * (b - a) / (eb - ea)

    # half grid, then the full grid beside the first estimate
    grid = [float(v) for v in np.linspace(lo, hi, coarse)]
    half = grid[::2]
    evaluate(half, first)
    zeros, changes = crossings(half)
    if zeros:
        i = 2 * zeros[0]
        wanted = [grid[k] for k in (i - 1, i + 1) if 0 <= k < coarse]
    else:
        i = 2 * changes[0]
        estimate = secant(grid[i], grid[i + 2])
        wanted = [grid[i + 1]]
        if grid[i] < estimate < grid[i + 2]:
            wanted.append(estimate)
    evaluate(wanted)
    full = [v for v in grid if v in known]
    zeros, changes = crossings(full)

    if zeros:
        i = grid.index(full[zeros[0]])
        a = b = grid[i]
        at_edge = i <= 1 or i >= coarse - 2
    else:
        a, b = full[changes[0]], full[changes[0] + 1]
        i = grid.index(a)
        if grid.index(b) != i + 1:
            raise MeasurementError(f"no grid point between {a:.6g} and {b:.6g} was simulated")
        at_edge = i == 0 or i == coarse - 2
    if at_edge:
        raise MeasurementError(
            f"optimum at the edge of the tuning range (between {a:.6g} and {b:.6g})")

    # the estimate of the second batch may already narrow the bracket
    for v in sorted(known):
        if a < v < b:
            if known[v] == 0.0:
                a = b = v
            elif (known[v] < 0) == (known[a] < 0):
                a = v
            else:
                b = v

    # Illinois false position, two points a batch
    # Each batch straddles the estimate by 0.45 tol either side, so that an
    # estimate closer than that to the zero closes the bracket at once.
    scaled_a, scaled_b = known[a], known[b]
    last_moved = None
    while b - a > tol and len(order) < points:
        x = b - scaled_b * (b - a) / (scaled_b - scaled_a)
        x = min(max(x, a + tol / 2), b - tol / 2)
        pair = [x - 0.45 * tol, x + 0.45 * tol][:points - len(order)]
        evaluate(pair)

        new_a, new_b = a, b
        for v in pair:
            if known[v] == 0.0:
                new_a = new_b = v
                break
            if (known[v] < 0) == (known[a] < 0):
                new_a = max(new_a, v)
            else:
                new_b = min(new_b, v)
        moved = (new_a != a, new_b != b)
        a, b = new_a, new_b
        if a == b:
            break
        if moved == (True, True):
            scaled_a, scaled_b, last_moved = known[a], known[b], None
        elif moved[0]:
            scaled_a = known[a]
            if last_moved == "a":
                scaled_b /= 2
            last_moved = "a"
        elif moved[1]:
            scaled_b = known[b]
            if last_moved == "b":
                scaled_a /= 2
            last_moved = "b"

    if b - a > 10 * tol:
        raise MeasurementError(
            f"search ran out of {points} points with a bracket of {b - a:.3g} "
            f"({a:.6g} to {b:.6g}), more than {10 * tol:.3g}")

    # final interpolation
    value = a if a == b else secant(a, b)
    return ZeroSearch(value=value, bracket=(a, b), errors=order, calls=len(order),
                      batches=batches[0])


def search_band(evaluate, band_name, lo, hi, points, coarse, prefix=None, first=()):
    """VTUNE of zero tuning error in one band, and the ratios at every VTUNE simulated.

    evaluate(vtunes, tag) simulates the four symbols at each VTUNE in one
    run and returns {vtune: ratios}.
    """
    from .figures import band_figures

    prefix = prefix or band_name
    ratios = {}
    runs = []

    def errors(vtunes):
        runs.append(vtunes)
        tag = f"{prefix}_grid" if len(runs) == 1 else f"{prefix}_step{len(runs) - 1}"
        ratios.update(evaluate(vtunes, tag))
        return [band_figures(ratios[v])["tuning"] for v in vtunes]

    result = find_zero(errors, lo, hi, points, tol=1e-3, coarse=coarse, first=first)
    for v, error in sorted(result.errors):
        print(f"sweep {band_name} band: vtune {v:.4f} V, tuning error {error:+.3f} deg")
    low, high = result.bracket
    print(f"vtune {prefix} band: bracket {low:.4f} V to {high:.4f} V after {result.calls} points "
          f"in {result.batches} runs")
    return result.value, ratios
