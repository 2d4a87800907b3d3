#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py   VTUNE search and static symbol phases per band
# ----------------------------------------------------------------------------

import sys

import numpy as np

from fixture import (BANDS, SYMBOLS, VTUNE_UNTUNED, MeasurementError, circuit, environment,
                     run_ngspice, start_point)
from meas import record, search
from meas.figures import band_figures as figures
from meas.figures import worst_rejection_db
from meas.cputime import processor_seconds

# The search simulates every second point of the 17-point grid, then the one
# that splits the bracket, and refines two points a run: 13 points a band in
# three runs, where one point a run took 20 points in five. The optimum and
# every figure came out the same to 0.0001 deg at tt, slow_cold and fast_hot.
COARSE_POINTS = 17
SEARCH_POINTS = 30


def static_data(symbol, vdd):
    i, q = SYMBOLS[symbol]
    return f"Vi     ilev  0     {i * vdd}\nVq     qlev  0     {q * vdd}"


def evaluate(env, band_name, vtunes, tag, temp=None):
    """AC of the four static symbols at each VTUNE, one ngspice run.

    Returns {vtune: (ratios[symbol][freq])} with ratio = V(RFOUT)/V(incident).
    A temperature other than the corner's is set by ngspice's temp option.
    """
    band = BANDS[band_name]
    first, _, last = band["freqs"]
    setup = [] if temp is None else [f"option temp={temp}"]
    netlist = (circuit(env, band["band"], VTUNE_UNTUNED, static_data(0, env["vdd"]))
               + "Vrf    src   0     dc 0 ac 1\nRsrc   src   rfin  50\n")
    prefix = band_name if temp is None else f"{band_name}_{temp:+.0f}c"
    start = start_point(env, f"{prefix}_start", netlist, setup)

    lines = ["set wr_singlescale", "set wr_vecnames", *setup]
    files = {}
    for index, vtune in enumerate(vtunes):
        for symbol, (i, q) in enumerate(SYMBOLS):
            name = f"{tag}_{index}_{symbol}.txt"
            files[(vtune, symbol)] = name
            lines += [f"alter Vtune dc = {vtune}",
                      f"alter Vi dc = {i * env['vdd']}",
                      f"alter Vq dc = {q * env['vdd']}",
                      f"ac lin 3 {first} {last}",
                      f"wrdata {name} v(rfout)",
                      "destroy all"]
    deck = (f"gleqa trim {band_name} band {tag}\n" + netlist + f".include {start}\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    folder = run_ngspice(env, tag, deck)

    results = {}
    for vtune in vtunes:
        ratios = []
        for symbol in range(4):
            data = record.read_ac(folder / files[(vtune, symbol)])
            if len(data["frequency"]) != 3:
                raise MeasurementError(f"{files[(vtune, symbol)]}: expected 3 frequencies")
            # incident wave is half the 1 V open-circuit source
            ratios.append(data["v(rfout)"] / 0.5)
        results[vtune] = np.array(ratios)
    return results


def search_band(env, band_name, temp=None, first=()):
    """VTUNE of zero tuning error in one band, and the ratios at every VTUNE simulated."""
    prefix = band_name if temp is None else f"{band_name}_{temp:+.0f}c"
    return search.search_band(lambda vtunes, tag: evaluate(env, band_name, vtunes, tag, temp),
                              band_name, 0.0, env["vdd"], SEARCH_POINTS, COARSE_POINTS, prefix, first)


def tune(env, band_name, temp=None):
    """The VTUNE of zero tuning error in one band."""
    return search_band(env, band_name, temp)[0]


def main():
    env = environment()
    tuned = {}
    untuned = {}
    vtune = {}
    statics = []
    for band_name in BANDS:
        vtune[band_name], ratios = search_band(env, band_name, first=[VTUNE_UNTUNED])
        statics.append(evaluate(env, band_name, [vtune[band_name]], f"{band_name}_tuned")[vtune[band_name]])
        tuned[band_name] = figures(statics[-1])
        untuned[band_name] = figures(ratios[VTUNE_UNTUNED])
        for key, value in tuned[band_name].items():
            print(f"{band_name} band tuned {key}: {value:.4f}")
        print(f"{band_name} band untuned step: {untuned[band_name]['step']:.4f}")

    print(f"phase_step_err_deg = {max(t['step'] for t in tuned.values()):.4f}")
    print(f"phase_step_err_untuned_deg = {max(t['step'] for t in untuned.values()):.4f}")
    print(f"phase_err_deg = {max(t['symbol'] for t in tuned.values()):.4f}")
    print(f"amp_imbalance_db = {max(t['imbalance'] for t in tuned.values()):.4f}")
    print(f"gain_db = {min(t['gain'] for t in tuned.values()):.4f}")
    print(f"vtune_lo_v = {vtune['lo']:.4f}")
    print(f"vtune_hi_v = {vtune['hi']:.4f}")
    print(f"carrier_rej_ac_db = {worst_rejection_db(statics):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"trim failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
