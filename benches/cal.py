#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cal.py   Calibration detector null and decisions on transistors
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fixture import (BANDS, DATA_EDGE, SYMBOL_PERIOD, TRAN_OPTIONS, MeasurementError, circuit,
                     dac_code, environment, held_low, run_ngspice, start_point, tran_command)
from meas import decision, record
from meas.figures import band_figures
from meas.cputime import processor_seconds
import trim

# ----------------------------------------------------------------------------
# calibration states and decision timing
# ----------------------------------------------------------------------------
# A, B, C, D in order, as (I, Q, DSIGN)
STATES = ((1, 0, 1), (1, 1, 0), (0, 1, 1), (0, 0, 0))

# Two rounds of the four states with DRESET high let the AC-coupled chain and
# the detector settle, and leave the reference holding state D. After one
# round the detector was still 8 mV from its settled level.
LEAD_IN_ROUNDS = 2
ROUNDS = 4
PERIODS_PER_STATE = 1

# The strobe rises inside the last D state, where the held reference makes the
# pair's input nearly zero, so the uncounted end of that state costs nothing.
STROBE_LEAD = 2e-9
STROBE_WIDTH = 3e-9
SETTLE_AFTER = 2e-9

JOBS = 3

# null scan around the trim optimum
NULL_SPAN = (-0.010, 0.030)
NULL_POINTS = 9
SLOPE_STEP = 0.003

DETECTOR = "xdut.xdet"
POSITIVE = f"v({DETECTOR}.intp)"
NEGATIVE = f"v({DETECTOR}.intn)"


def source_amplitude(dbm):
    """Open-circuit peak of the 50 ohm carrier source for an incident level."""
    return 2 * math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))


# ----------------------------------------------------------------------------
# null of the four states, AC
# ----------------------------------------------------------------------------
def null_scan(env, band_name, vtunes, tag):
    """Normalised four-state difference at AMPOUT and at the detector gate.

    The gate sees each state with its own DSIGN, so its null includes the
    attenuator's weight.
    """
    vdd = env["vdd"]
    centre = BANDS[band_name]["freqs"][1]
    data = f"Vi     ilev  0     {vdd}\nVq     qlev  0     0"
    controls = (f"Vcal   callev  0  {vdd}\nRcal   callev  cal     100\n"
                f"Vsign  slev    0  {vdd}\nRsign  slev    dsign   100\n"
                + held_low(("dreset", "dstrobe")))
    netlist = (circuit(env, BANDS[band_name]["band"], vtunes[0], data, controls)
               + "Vrf    src   0     dc 0 ac 1\nRsrc   src   rfin  50\n")
    start = start_point(env, f"{tag}_start", netlist)

    lines = ["set wr_singlescale", "set wr_vecnames"]
    files = {}
    for index, vtune in enumerate(vtunes):
        for state, (i, q, sign) in enumerate(STATES):
            name = f"{tag}_{index}_{state}.txt"
            files[(index, state)] = name
            lines += [f"alter Vtune dc = {vtune}",
                      f"alter Vi dc = {i * vdd}",
                      f"alter Vq dc = {q * vdd}",
                      f"alter Vsign dc = {sign * vdd}",
                      f"ac lin 1 {centre} {centre}",
                      f"wrdata {name} v(xdut.ampout) v({DETECTOR}.gate)",
                      "destroy all"]
    deck = (f"gleqa cal null {band_name} band\n" + netlist + f".include {start}\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    folder = run_ngspice(env, tag, deck)

    powers = {"ampout": np.zeros((len(vtunes), 4)), "gate": np.zeros((len(vtunes), 4))}
    for (index, state), name in files.items():
        ac = record.read_ac(folder / name)
        if len(ac["frequency"]) != 1:
            raise MeasurementError(f"{name}: expected one frequency")
        powers["ampout"][index, state] = abs(ac["v(xdut.ampout)"][0]) ** 2
        powers["gate"][index, state] = abs(ac[f"v({DETECTOR}.gate)"][0]) ** 2
    result = {}
    for key, p in powers.items():
        result[key] = (p[:, 0] + p[:, 2] - p[:, 1] - p[:, 3]) / p.sum(axis=1)
    result["amplitude"] = np.sqrt(powers["ampout"])
    return result


def null_figures(env, band_name, optimum):
    """Null of each detector input in mV and in degrees of tuning error."""
    vtunes = [optimum + x for x in np.linspace(*NULL_SPAN, NULL_POINTS)]
    scan = null_scan(env, band_name, vtunes, f"{band_name}_null")
    for vtune, raw, weighted in zip(vtunes, scan["ampout"], scan["gate"]):
        print(f"null scan {band_name} band: vtune {vtune:.4f} V, "
              f"ampout {100 * raw:+.3f} %, detector gate {100 * weighted:+.3f} %")
    nulls = {key: decision.zero_crossing(vtunes, scan[key]) for key in ("ampout", "gate")}

    points = [optimum - SLOPE_STEP, optimum + SLOPE_STEP, nulls["ampout"], nulls["gate"]]
    ratios = trim.evaluate(env, band_name, points, f"{band_name}_nulltune")
    tuning = [band_figures(ratios[v])["tuning"] for v in points]
    slope = (tuning[1] - tuning[0]) / (2 * SLOPE_STEP * 1e3)
    index = int(np.argmin(np.abs(np.array(vtunes) - optimum)))
    return {
        "slope": slope,
        "raw_mv": 1e3 * (nulls["ampout"] - optimum),
        "raw_deg": tuning[2],
        "weighted_mv": 1e3 * (nulls["gate"] - optimum),
        "weighted_deg": tuning[3],
        "per_mv": float(np.polyfit(1e3 * np.array(vtunes), scan["ampout"], 1)[0]),
        "amplitude": scan["amplitude"][index],
    }


# ----------------------------------------------------------------------------
# one decision, transient
# ----------------------------------------------------------------------------
def pwl(source, node, vdd, levels, period):
    """PWL source on NODE, one logic level a period, 100 ps edges."""
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            points += [(n * period, levels[n - 1]), (n * period + DATA_EDGE, levels[n])]
    wave = " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in points)
    return f"{source:<6} {node:<7} 0  pwl({wave})"


def timing(rounds):
    period = PERIODS_PER_STATE * SYMBOL_PERIOD
    states = 4 * (LEAD_IN_ROUNDS + rounds)
    end = states * period
    strobe = end - STROBE_LEAD
    return period, states, end, strobe


def state_order(rounds):
    """Lead-in, then A B C D in every round.

    Every state change is then a +90 degree step, as many into plus states as
    into minus states, so the settling after a step cancels. Rounds that ran
    backward as well put more +90 steps into one sign than the other.
    """
    return [STATES[k] for k in [0, 1, 2, 3] * (LEAD_IN_ROUNDS + rounds)]


def decision_deck(env, band_name, code, amplitude, rounds, name):
    vdd = env["vdd"]
    period, states, end, strobe = timing(rounds)
    sequence = state_order(rounds)
    reset = [int(n < 4 * LEAD_IN_ROUNDS) for n in range(states)]

    data = (pwl("Vi", "ilev", vdd, [s[0] for s in sequence], period) + "\n"
            + pwl("Vq", "qlev", vdd, [s[1] for s in sequence], period))
    strobe_wave = (f"0 0 {strobe:.6e} 0 {strobe + DATA_EDGE:.6e} {vdd:.4f} "
                   f"{strobe + STROBE_WIDTH:.6e} {vdd:.4f} "
                   f"{strobe + STROBE_WIDTH + DATA_EDGE:.6e} 0")
    controls = (f"Vcal   callev  0  {vdd}\n"
                + pwl("Vsign", "slev", vdd, [s[2] for s in sequence], period) + "\n"
                + pwl("Vreset", "rlev", vdd, reset, period) + "\n"
                + f"Vstrb  strblev 0  pwl({strobe_wave})\n"
                + "Rcal   callev  cal      100\n"
                + "Rsign  slev    dsign    100\n"
                + "Rreset rlev    dreset   100\n"
                + "Rstrb  strblev dstrobe  100")
    stop = end + SETTLE_AFTER
    freq = BANDS[band_name]["freqs"][1]
    return (f"gleqa cal decision {band_name} band\n"
            + circuit(env, BANDS[band_name]["band"], None, data, controls, code=code)
            + f"Vrf    src   0     sin(0 {amplitude} {freq})\n"
            + "Rsrc   src   rfin  50\n"
            + TRAN_OPTIONS
            + f".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"save v(cmp) {POSITIVE} {NEGATIVE} v({DETECTOR}.det) v({DETECTOR}.ref)\n"
            + tran_command(stop, freq, "20p")
            + f"wrdata {name}.txt v(cmp) {POSITIVE} {NEGATIVE} v({DETECTOR}.det) v({DETECTOR}.ref)\n"
            + ".endc\n.end\n")


def decide(env, band_name, code, amplitude, rounds, name):
    deck = decision_deck(env, band_name, code, amplitude, rounds, name)
    folder = run_ngspice(env, name, deck)
    data = record.read_transient(folder / f"{name}.txt")
    _, _, end, strobe = timing(rounds)
    result = decision.read_decision(data, strobe, end + SETTLE_AFTER / 2, env["vdd"],
                                    POSITIVE, NEGATIVE)
    result["common"] = 0.5 * (decision.sample_at(data["time"], data[POSITIVE], strobe, POSITIVE)
                              + decision.sample_at(data["time"], data[NEGATIVE], strobe, NEGATIVE))
    return result


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def arguments():
    parser = argparse.ArgumentParser(description="calibration detector bench")
    parser.add_argument("--bands", default="steeper",
                        help="steeper, lo, hi or lo,hi")
    parser.add_argument("--levels", default="-20",
                        help="incident carrier levels in dBm, with commas")
    parser.add_argument("--steps", type=int, default=3, help="LSB either side of the optimum")
    parser.add_argument("--rounds", type=int, default=ROUNDS, help="rounds of four states a decision")
    parser.add_argument("--null-only", action="store_true", help="AC null figures, no decision")
    return parser.parse_args()


def main():
    args = arguments()
    env = environment()
    if args.steps < 1 or args.rounds < 1:
        raise MeasurementError("steps and rounds must be at least 1")
    levels = [float(x) for x in args.levels.split(",")]

    optimum = {}
    nulls = {}
    for band_name in BANDS:
        optimum[band_name] = trim.tune(env, band_name)
        nulls[band_name] = null_figures(env, band_name, optimum[band_name])
        n = nulls[band_name]
        print(f"{band_name} band: optimum {optimum[band_name]:.4f} V, "
              f"slope {n['slope']:+.4f} deg/mV, difference {100 * n['per_mv']:+.3f} %/mV")
        print(f"{band_name} band: null at AMPOUT {n['raw_mv']:+.2f} mV ({n['raw_deg']:+.3f} deg), "
              f"weighted at the detector {n['weighted_mv']:+.2f} mV ({n['weighted_deg']:+.3f} deg)")
        print(f"{band_name} band: AMPOUT per volt of source, states A B C D "
              + " ".join(f"{a:.4f}" for a in n["amplitude"]))
    steeper = max(BANDS, key=lambda b: abs(nulls[b]["slope"]))
    print(f"steeper band: {steeper} ({abs(nulls[steeper]['slope']):.4f} deg/mV)")

    print(f"null_raw_deg = {max(abs(n['raw_deg']) for n in nulls.values()):.4f}")
    print(f"null_residual_deg = {max(abs(n['weighted_deg']) for n in nulls.values()):.4f}")
    print(f"steeper_slope_deg_per_mv = {abs(nulls[steeper]['slope']):.4f}")
    if args.null_only:
        return

    bands = [steeper] if args.bands == "steeper" else args.bands.split(",")
    for band_name in bands:
        if band_name not in BANDS:
            raise MeasurementError(f"unknown band {band_name}")

    centre = {}
    for band_name in bands:
        centre[band_name], output = dac_code(env, optimum[band_name], f"dac_code_{band_name}")
        print(f"{band_name} band: DAC code {centre[band_name]} gives {output:.4f} V "
              f"for the optimum {optimum[band_name]:.4f} V")

    jobs = []
    for level in levels:
        for band_name in bands:
            for offset in (-args.steps, 0, args.steps):
                code = centre[band_name] + offset
                tag = f"dec_{band_name}_{level:+.0f}_{offset:+d}".replace("+", "p").replace("-", "m")
                jobs.append((band_name, level, offset, code, tag))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(decide, env, band_name, code, source_amplitude(level),
                               args.rounds, tag)
                   for band_name, level, offset, code, tag in jobs]
        results = [future.result() for future in futures]

    wrong = 0
    sensitivity = []
    for (band_name, level, offset, code, _), result in zip(jobs, results):
        print(f"decision {band_name} code {code} ({offset:+d} LSB) level {level:+.0f} dBm "
              f"cmp {result['cmp']} integrator {1e3 * result['difference']:+.2f} mV "
              f"common {result['common']:.3f} V")
    for level in levels:
        for band_name in bands:
            group = [(job, result) for job, result in zip(jobs, results)
                     if job[0] == band_name and job[1] == level]
            wrong += decision.wrong_decisions((job[2], result["cmp"]) for job, result in group)
            low, high = group[0][1]["difference"], group[-1][1]["difference"]
            per_lsb = (low - high) / (2 * args.steps)
            sensitivity.append(2 * per_lsb)
            print(f"{band_name} band {level:+.0f} dBm: difference at 2 LSB referred to "
                  f"the comparator {2e3 * per_lsb:+.2f} mV")
    print(f"rounds_per_decision = {args.rounds}")
    print(f"diff_2lsb_mv = {1e3 * min(sensitivity):.3f}")
    print(f"wrong_decisions = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"cal failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
