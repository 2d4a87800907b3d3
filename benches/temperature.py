#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# temperature.py   Tuned VTUNE and held-VTUNE errors over temperature
# ----------------------------------------------------------------------------

import sys

from fixture import BANDS, MeasurementError, environment
from meas import drift
from meas.figures import band_figures as figures
from meas.cputime import processor_seconds
from trim import evaluate, tune

SEARCH_TEMPS = (-40, 27, 85)
HELD_TEMPS   = (-40, -20, 0, 10, 20, 27, 35, 45, 60, 85)
CENTRE       = 27

# plan budget for the phase step error
BUDGET_DEG = 2.5


def main():
    env = environment()
    tuned = {band: {} for band in BANDS}
    for band in BANDS:
        for temp in SEARCH_TEMPS:
            tuned[band][temp] = tune(env, band, temp)
            print(f"tuned {band} band at {temp:+d} C: vtune {tuned[band][temp]:.4f} V")

    intervals, rates, worst = [], [], {}
    for band in BANDS:
        held = tuned[band][CENTRE]
        errors = []
        for temp in HELD_TEMPS:
            ratios = evaluate(env, band, [held], f"{band}_held_{temp:+d}c", temp)[held]
            result = figures(ratios)
            errors.append(result["step"])
            print(f"held {band} band at {temp:+d} C, vtune {held:.4f} V: step error "
                  f"{result['step']:.3f} deg, amplitude imbalance {result['imbalance']:.3f} dB, "
                  f"gain {result['gain']:.2f} dB")
            for extreme in (-40, 85):
                if temp == extreme:
                    worst[extreme] = max(worst.get(extreme, 0.0), result["step"])

        rate = drift.drift_mv_per_c(SEARCH_TEMPS, [tuned[band][t] for t in SEARCH_TEMPS])
        interval, bounded = drift.held_interval_c(HELD_TEMPS, errors, CENTRE, BUDGET_DEG)
        print(f"{band} band: drift {rate:+.3f} mV/C, held within {BUDGET_DEG} deg for "
              f"{'' if bounded else 'at least '}{interval:.1f} C either side of {CENTRE} C")
        rates.append(rate)
        intervals.append(interval)

    print(f"vtune_drift_mv_per_c = {max(rates, key=abs):.4f}")
    print(f"held_step_err_cold_deg = {worst[-40]:.4f}")
    print(f"held_step_err_hot_deg = {worst[85]:.4f}")
    print(f"held_interval_c = {min(intervals):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"temperature failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
