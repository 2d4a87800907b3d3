#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cal.py   Calibration detector null and decisions on transistors
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fixture import (BANDS, CODE_BITS, DATA_EDGE, OP_OPTIONS, SYMBOL_PERIOD, TRAN_OPTIONS,
                     VTUNE_UNTUNED, MeasurementError, circuit, dac_code, environment, held_low,
                     run_ngspice, start_point, tran_command)
from meas import decision, record, rf, tone
from meas.codes import nearest_code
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

# rounds rule: the difference at 2 LSB over the worst decision offset of the
# fixed-seed mismatch run (make cal) at ROUNDS, which was sample 4, with its
# comparator at -35 mV and its integrators at 1.07 V common mode
RULE_RATIO = 5
MISMATCH_OFFSET = 22.14e-3

# The strobe rises 1 ns into the state after the last D, the first of a next
# round. DSIGN has risen there, both chopper phases stay open for the 7 ns
# blanking, and the integrators stand still. The held reference sits about
# 5 mV from the detector in every state, so each state integrates about
# 1 mV/ns with its own sign. A strobe inside the last D state, used before,
# cut 2 ns off that state and let the difference run down while the
# comparator regenerated.
STROBE_DELAY = 1e-9
STROBE_WIDTH = 3e-9
READ_DELAY = 2.5e-9
AFTER_STROBE = 1e-9

JOBS = 3

# null scan around the trim optimum
NULL_SPAN = (-0.010, 0.030)
NULL_POINTS = 9
SLOPE_STEP = 0.003

DETECTOR = "xdut.xdet"
POSITIVE = f"v({DETECTOR}.intp)"
NEGATIVE = f"v({DETECTOR}.intn)"
NETWORK  = "v(xdut.vtn)"
OUTPUT   = "v(rfout)"

# RFOUT is read in each state of the last round from 10 ns after its edge,
# once the blanking and the output's own settling are over. The centre
# decision then runs on for NORMAL_SPAN with CAL low and state A's data
# (symbol 0), and the last half of that span gives the normal output.
STATE_SKIP = 10e-9
NORMAL_SPAN = 30e-9


def source_amplitude(dbm):
    """Open-circuit peak of the 50 ohm carrier source for an incident level."""
    return 2 * math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))


# ----------------------------------------------------------------------------
# null of the four states, AC
# ----------------------------------------------------------------------------
def null_scan(env, band_name, vtunes, tag, code=None):
    """Normalised four-state difference at AMPOUT and at the detector gate.

    The gate sees each state with its own DSIGN, so its null includes the
    attenuator's weight. With a code, the generator drives the network and
    vtunes holds only the VTUNE it is known to hold there, as a label.
    """
    vdd = env["vdd"]
    centre = BANDS[band_name]["freqs"][1]
    data = f"Vi     ilev  0     {vdd}\nVq     qlev  0     0"
    controls = (f"Vcal   callev  0  {vdd}\nRcal   callev  cal     100\n"
                f"Vsign  slev    0  {vdd}\nRsign  slev    dsign   100\n"
                + held_low(("dreset", "dstrobe")))
    if code is not None and len(vtunes) != 1:
        raise MeasurementError("a null scan on the generator takes one VTUNE")
    netlist = (circuit(env, BANDS[band_name]["band"], vtunes[0], data, controls, code=code)
               + "Vrf    src   0     dc 0 ac 1\nRsrc   src   rfin  50\n")
    start = start_point(env, f"{tag}_start", netlist)

    lines = ["set wr_singlescale", "set wr_vecnames"]
    files = {}
    for index, vtune in enumerate(vtunes):
        for state, (i, q, sign) in enumerate(STATES):
            name = f"{tag}_{index}_{state}.txt"
            files[(index, state)] = name
            if code is None:
                lines.append(f"alter Vtune dc = {vtune}")
            lines += [f"alter Vi dc = {i * vdd}",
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


def network_drop(env, band_name, pin, tag):
    """VTUNE at the network less the pin's source voltage, generator off.

    The trim search sets the VTUNE pin, and the network sits behind the
    generator's 19 kohm pin resistor. What leaks out of the network node
    drops across it, about 3.4 mV at fast_hot.
    """
    netlist = (circuit(env, BANDS[band_name]["band"], VTUNE_UNTUNED, trim.static_data(0, env["vdd"]))
               + "Vrf    src   0     dc 0 ac 1\nRsrc   src   rfin  50\n")
    start = start_point(env, f"{band_name}_start", netlist)
    lines = [f"alter Vtune dc = {pin}", "op", f"echo \"network $&{NETWORK}\""]
    deck = (f"gleqa cal network {band_name} band\n" + netlist + f".include {start}\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    folder = run_ngspice(env, tag, deck)
    for line in (folder / f"{tag}.log").read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "network":
            return float(words[1]) - pin
    raise MeasurementError(f"{tag}: no network voltage in the log")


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
    """State period, counted states, end of the last D, strobe, end of record."""
    period = PERIODS_PER_STATE * SYMBOL_PERIOD
    states = 4 * (LEAD_IN_ROUNDS + rounds)
    end = states * period
    strobe = end + STROBE_DELAY
    return period, states, end, strobe, strobe + STROBE_WIDTH + AFTER_STROBE


def state_order(rounds):
    """Lead-in, then A B C D in every round.

    Every state change is then a +90 degree step, as many into plus states as
    into minus states, so the settling after a step cancels. Rounds that ran
    backward as well put more +90 steps into one sign than the other.
    """
    return [STATES[k] for k in [0, 1, 2, 3] * (LEAD_IN_ROUNDS + rounds)]


def decision_deck(env, band_name, code, amplitude, rounds, name, vtune=None, normal=False):
    """One decision at CODE, or with VTUNE from a source at VTUNE when given.

    With normal set, CAL falls after the decision and the record runs on with
    the normal output.
    """
    vdd = env["vdd"]
    period, states, end, strobe, stop = timing(rounds)
    sequence = state_order(rounds) + [STATES[0]]
    reset = [int(n < 4 * LEAD_IN_ROUNDS) for n in range(states + 1)]

    data = (pwl("Vi", "ilev", vdd, [s[0] for s in sequence], period) + "\n"
            + pwl("Vq", "qlev", vdd, [s[1] for s in sequence], period))
    strobe_wave = (f"0 0 {strobe:.6e} 0 {strobe + DATA_EDGE:.6e} {vdd:.4f} "
                   f"{strobe + STROBE_WIDTH:.6e} {vdd:.4f} "
                   f"{strobe + STROBE_WIDTH + DATA_EDGE:.6e} 0")
    if normal:
        cal_source = f"Vcal   callev  0  pwl(0 {vdd:.4f} {stop:.6e} {vdd:.4f} {stop + DATA_EDGE:.6e} 0)"
        stop += NORMAL_SPAN
    else:
        cal_source = f"Vcal   callev  0  {vdd}"
    controls = (cal_source + "\n"
                + pwl("Vsign", "slev", vdd, [s[2] for s in sequence], period) + "\n"
                + pwl("Vreset", "rlev", vdd, reset, period) + "\n"
                + f"Vstrb  strblev 0  pwl({strobe_wave})\n"
                + "Rcal   callev  cal      100\n"
                + "Rsign  slev    dsign    100\n"
                + "Rreset rlev    dreset   100\n"
                + "Rstrb  strblev dstrobe  100")
    freq = BANDS[band_name]["freqs"][1]
    vectors = f"v(cmp) {POSITIVE} {NEGATIVE} {NETWORK} {OUTPUT}"
    return (f"gleqa cal decision {band_name} band\n"
            + circuit(env, BANDS[band_name]["band"], vtune, data, controls,
                      code=code if vtune is None else None)
            + f"Vrf    src   0     sin(0 {amplitude} {freq})\n"
            + "Rsrc   src   rfin  50\n"
            + TRAN_OPTIONS
            + f".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"save {vectors}\n"
            + tran_command(stop, freq, "20p")
            + f"wrdata {name}.txt {vectors}\n"
            + ".endc\n.end\n")


def window_mean(time, values, start, stop):
    """Time average of a record between two times, by the trapezoidal rule."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no record between {start:.4e} and {stop:.4e} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def decide(env, band_name, code, amplitude, rounds, name, vtune=None, normal=False):
    deck = decision_deck(env, band_name, code, amplitude, rounds, name, vtune, normal)
    folder = run_ngspice(env, name, deck)
    data = record.read_transient(folder / f"{name}.txt")
    period, states, end, strobe, stop = timing(rounds)
    result = decision.read_decision(data, strobe, strobe + READ_DELAY, env["vdd"],
                                    POSITIVE, NEGATIVE)
    time = data["time"]
    result["common"] = 0.5 * (decision.sample_at(time, data[POSITIVE], strobe, POSITIVE)
                              + decision.sample_at(time, data[NEGATIVE], strobe, NEGATIVE))

    # VTUNE at the network, at the start and over each round
    if NETWORK not in data or OUTPUT not in data:
        raise MeasurementError(f"{name}: record holds no {NETWORK} or {OUTPUT}")
    counted = 4 * LEAD_IN_ROUNDS * period
    round_means = [window_mean(time, data[NETWORK], k * 4 * period, (k + 1) * 4 * period)
                   for k in range(LEAD_IN_ROUNDS + rounds)]
    result["vtune_start"] = float(data[NETWORK][0])
    result["vtune_rounds"] = round_means
    result["vtune"] = window_mean(time, data[NETWORK], counted, strobe)

    # RFOUT in each state of the last round, and with CAL low after it
    freq = BANDS[band_name]["freqs"][1]
    last = states - 4
    result["rfout"] = [abs(tone.phasor(time, data[OUTPUT], freq, (last + k) * period + STATE_SKIP,
                                       (last + k + 1) * period)) for k in range(4)]
    if normal:
        result["normal"] = abs(tone.phasor(time, data[OUTPUT], freq, stop + NORMAL_SPAN / 2,
                                           time[-1]))
    return result


# ----------------------------------------------------------------------------
# generator code for the optimum
# ----------------------------------------------------------------------------
def network_outputs(env, band_name, codes, name):
    """VTUNE at the network for each code, from operating points of the whole circuit."""
    lines = []
    for code in codes:
        lines += [f"alter Vc{k} dc = {((code >> k) & 1) * env['vdd']}" for k in range(CODE_BITS)]
        lines += ["op", f"echo \"network {code} $&{NETWORK}\"", "destroy all"]
    deck = (f"gleqa cal generator {band_name} band\n" + first_state(env, band_name, codes[0])
            + OP_OPTIONS + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    folder = run_ngspice(env, name, deck)
    found = {}
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "network":
            found[int(words[1])] = float(words[2])
    return found


def generator_code(env, band_name, target, tag):
    """The code whose VTUNE lies nearest TARGET in the whole circuit, and that VTUNE.

    The generator alone gives the first guess. A mismatch sample draws its
    devices in the order of the deck, so only the whole circuit holds the
    same generator as the decisions.
    """
    guess, _ = dac_code(env, target, f"{tag}_alone")
    runs = []

    def outputs(codes):
        runs.append(codes)
        return network_outputs(env, band_name, codes, f"{tag}_whole{len(runs)}")

    return nearest_code(outputs, target, 2 ** CODE_BITS - 1, guess)


# ----------------------------------------------------------------------------
# comparator threshold, transient
# ----------------------------------------------------------------------------
# The integrator nodes are forced through 0.1 ohm from stepped sources at the
# decision's common mode, and the comparator is strobed once a step. The deck
# is the decision deck's circuit with its first state held and no carrier, so
# a mismatch sample draws the same devices in both. Three passes narrow the
# threshold to 0.1 mV within +-40 mV, since a mismatch sample reached -35 mV.
# With no carrier the deck keeps the configuration's gear integration, under
# which the trapezoidal rule once stopped on a too small time step.
THRESHOLD_PERIOD = 6e-9
THRESHOLD_PASSES = ((-40e-3, 40e-3, 33), (-2.5e-3, 2.5e-3, 11), (-0.5e-3, 0.5e-3, 11))
FORCE_TOLERANCE = 20e-6


def first_state(env, band_name, code, strobe_wave="0"):
    """The decision's circuit held in its first state, DRESET high and no carrier."""
    vdd = env["vdd"]
    i, q, sign = STATES[0]
    data = f"Vi     ilev  0     {i * vdd}\nVq     qlev  0     {q * vdd}"
    controls = (f"Vcal   callev  0  {vdd}\n"
                f"Vsign  slev    0  {sign * vdd}\n"
                f"Vreset rlev    0  {vdd}\n"
                f"Vstrb  strblev 0  {strobe_wave}\n"
                "Rcal   callev  cal      100\n"
                "Rsign  slev    dsign    100\n"
                "Rreset rlev    dreset   100\n"
                "Rstrb  strblev dstrobe  100")
    return (circuit(env, BANDS[band_name]["band"], None, data, controls, code=code)
            + "Vrf    src   0     0\n"
            + "Rsrc   src   rfin  50\n")


def threshold_deck(env, band_name, code, common, differences, name):
    vdd = env["vdd"]
    strobe = [(0.0, 0.0)]
    sides = {+1: [(0.0, common + differences[0] / 2)], -1: [(0.0, common - differences[0] / 2)]}
    for k, difference in enumerate(differences):
        start = k * THRESHOLD_PERIOD
        if k:
            for side, points in sides.items():
                points += [(start, points[-1][1]), (start + DATA_EDGE, common + side * difference / 2)]
        strobe += [(start + 2e-9, 0.0), (start + 2e-9 + DATA_EDGE, vdd),
                   (start + 5e-9, vdd), (start + 5e-9 + DATA_EDGE, 0.0)]
    waves = {side: " ".join(f"{t:.6e} {v:.6f}" for t, v in points) for side, points in sides.items()}
    strobe_wave = " ".join(f"{t:.6e} {v:.4f}" for t, v in strobe)
    stop = len(differences) * THRESHOLD_PERIOD
    vectors = f"v(cmp) {POSITIVE} {NEGATIVE} {NETWORK}"
    return (f"gleqa cal comparator threshold {band_name} band\n"
            + first_state(env, band_name, code, f"pwl({strobe_wave})")
            + f"Vforcp forcep 0  pwl({waves[+1]})\n"
            + f"Vforcn forcen 0  pwl({waves[-1]})\n"
            + f"Rforcp forcep {DETECTOR}.intp 0.1\n"
            + f"Rforcn forcen {DETECTOR}.intn 0.1\n"
            + f".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"save {vectors}\n"
            + f"tran 10p {stop:.6e} 0 100p\n"
            + f"wrdata {name}.txt {vectors}\n"
            + ".endc\n.end\n")


def threshold_pass(env, band_name, code, common, differences, name):
    """Decisions on each forced difference, and the VTUNE of the operating point.

    The first strobe after the operating point once decided 1 at 0.5 mV
    below a threshold that the following strobes found, so each pass opens
    with one strobe whose decision is not used.
    """
    steps = [differences[0], *differences]
    folder = run_ngspice(env, name, threshold_deck(env, band_name, code, common, steps, name))
    data = record.read_transient(folder / f"{name}.txt")
    time = data["time"]
    decisions = []
    for k, difference in enumerate(steps[1:], start=1):
        at = k * THRESHOLD_PERIOD + 4.8e-9
        forced = (decision.sample_at(time, data[POSITIVE], at, POSITIVE)
                  - decision.sample_at(time, data[NEGATIVE], at, NEGATIVE))
        if abs(forced - difference) > FORCE_TOLERANCE:
            raise MeasurementError(f"{name}: forced {1e3 * forced:+.3f} mV "
                                   f"for {1e3 * difference:+.3f} mV")
        decisions.append(decision.logic_level(decision.sample_at(time, data["v(cmp)"], at, "v(cmp)"),
                                              env["vdd"]))
    return decision.comparator_flip(differences, decisions), float(data[NETWORK][0])


def comparator_threshold(env, band_name, code, common, tag):
    """Integrator difference at which CMP turns to 1, each pass inside the last one's step."""
    centre = 0.0
    for number, (low, high, points) in enumerate(THRESHOLD_PASSES):
        differences = list(centre + np.linspace(low, high, points))
        centre, vtune = threshold_pass(env, band_name, code, common, differences,
                                       f"{tag}_{number}")
    return centre, vtune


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
    parser.add_argument("--jobs", type=int, default=JOBS, help="decision runs at a time")
    parser.add_argument("--source-check", action="store_true",
                        help="repeat each decision with VTUNE from a source at the held value")
    return parser.parse_args()


def main():
    args = arguments()
    env = environment()
    if args.steps < 1 or args.rounds < 1 or args.jobs < 1:
        raise MeasurementError("steps, rounds and jobs must be at least 1")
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

    # the optimum at the network, and the generator's code for it
    drop = {}
    target = {}
    centre = {}
    code_vtune = {}
    for band_name in bands:
        drop[band_name] = network_drop(env, band_name, optimum[band_name], f"{band_name}_network")
        target[band_name] = optimum[band_name] + drop[band_name]
        centre[band_name], output = generator_code(env, band_name, target[band_name],
                                                   f"code_{band_name}")
        print(f"{band_name} band: optimum {optimum[band_name]:.5f} V at the pin from a source, "
              f"{target[band_name]:.5f} V at the network ({1e3 * drop[band_name]:+.3f} mV)")
        code_vtune[band_name] = output
        print(f"{band_name} band: generator code {centre[band_name]} gives {output:.5f} V "
              f"for the optimum {target[band_name]:.5f} V")

    jobs = []
    for level in levels:
        for band_name in bands:
            for offset in (-args.steps, 0, args.steps):
                code = centre[band_name] + offset
                tag = f"dec_{band_name}_{level:+.0f}_{offset:+d}".replace("+", "p").replace("-", "m")
                jobs.append((band_name, level, offset, code, tag))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(decide, env, band_name, code, source_amplitude(level),
                               args.rounds, tag, None, offset == 0)
                   for band_name, level, offset, code, tag in jobs]
        results = [future.result() for future in futures]

    for (band_name, level, offset, code, tag), result in zip(jobs, results):
        if offset == 0 and abs(result["vtune_start"] - code_vtune[band_name]) > 20e-6:
            raise MeasurementError(f"{tag} starts at VTUNE {result['vtune_start']:.5f} V, its code "
                                   f"gave {code_vtune[band_name]:.5f} V: not the same devices")

    wrong = 0
    sensitivity = []
    for (band_name, level, offset, code, _), result in zip(jobs, results):
        print(f"decision {band_name} code {code} ({offset:+d} LSB) level {level:+.0f} dBm "
              f"cmp {result['cmp']} integrator {1e3 * result['difference']:+.2f} mV "
              f"common {result['common']:.3f} V")
        print(f"vtune {band_name} code {code} ({offset:+d} LSB) level {level:+.0f} dBm: "
              f"{result['vtune_start']:.5f} V at the start, {result['vtune']:.5f} V while counted, "
              "rounds " + " ".join(f"{v:.5f}" for v in result["vtune_rounds"]))
        if "normal" in result:
            states = " ".join(f"{rf.dbm(a):+.1f}" for a in result["rfout"])
            print(f"rfout {band_name} level {level:+.0f} dBm: states A B C D {states} dBm, "
                  f"normal output {rf.dbm(result['normal']):+.1f} dBm, "
                  f"highest state {rf.dbm(max(result['rfout'])) - rf.dbm(result['normal']):+.1f} dB "
                  "against normal")
    if args.source_check:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(decide, env, band_name, code, source_amplitude(level),
                                   args.rounds, f"{tag}_source", result["vtune"] - drop[band_name])
                       for (band_name, level, offset, code, tag), result in zip(jobs, results)]
            for (band_name, level, offset, code, _), result, future in zip(jobs, results, futures):
                held = future.result()
                print(f"source check {band_name} code {code} ({offset:+d} LSB) level {level:+.0f} dBm: "
                      f"network {held['vtune']:.5f} V from a source against {result['vtune']:.5f} V, "
                      f"cmp {held['cmp']} integrator {1e3 * held['difference']:+.2f} mV against "
                      f"{1e3 * result['difference']:+.2f} mV on the generator")

        for band_name in bands:
            centre_result = next(result for job, result in zip(jobs, results)
                                 if job[0] == band_name and job[2] == 0)
            held = centre_result["vtune"]
            driven = null_scan(env, band_name, [held], f"{band_name}_gennull", centre[band_name])
            sourced = null_scan(env, band_name, [held - drop[band_name]], f"{band_name}_srcnull")
            print(f"source check {band_name} AC at {held:.5f} V: ampout {100 * driven['ampout'][0]:+.4f} % "
                  f"on the generator, {100 * sourced['ampout'][0]:+.4f} % from a source, detector gate "
                  f"{100 * driven['gate'][0]:+.4f} % and {100 * sourced['gate'][0]:+.4f} %")

    # difference per LSB and offset at the optimum, a group each
    groups = []
    for level in levels:
        for band_name in bands:
            group = [(job, result) for job, result in zip(jobs, results)
                     if job[0] == band_name and job[1] == level]
            wrong += decision.wrong_decisions((job[2], result["cmp"]) for job, result in group)
            held = [result["vtune"] for _, result in group]
            at_optimum, slope = decision.line_at(held, [result["difference"] for _, result in group],
                                                 target[band_name])
            lsb = (held[-1] - held[0]) / (2 * args.steps)
            per_lsb = -slope * lsb
            sensitivity.append(2 * per_lsb)
            groups.append((band_name, level, group, at_optimum, per_lsb))
            print(f"{band_name} band {level:+.0f} dBm: LSB {1e3 * lsb:.3f} mV held, "
                  f"difference {1e3 * per_lsb:+.3f} mV per LSB and {1e3 * 2 * per_lsb:+.2f} mV "
                  f"at 2 LSB, {1e3 * at_optimum:+.2f} mV at the optimum "
                  f"{target[band_name]:.5f} V")

    # decision offset against the comparator's own threshold
    band_name, level, group, at_optimum, per_lsb = groups[0]
    centre_result = group[1][1]
    threshold, vtune = comparator_threshold(env, band_name, group[1][0][3],
                                            centre_result["common"], f"threshold_{band_name}")
    if abs(vtune - centre_result["vtune_start"]) > 20e-6:
        raise MeasurementError(f"threshold deck starts at VTUNE {vtune:.5f} V, the decision at "
                               f"{centre_result['vtune_start']:.5f} V: not the same devices")
    offset = at_optimum - threshold
    print(f"comparator threshold {1e3 * threshold:+.3f} mV at common mode "
          f"{centre_result['common']:.3f} V")
    print(f"{band_name} band {level:+.0f} dBm: decision offset {1e3 * offset:+.2f} mV, "
          f"{offset / per_lsb:+.2f} LSB")
    print(f"comparator_threshold_mv = {1e3 * threshold:.3f}")
    print(f"decision_offset_mv = {1e3 * offset:.3f}")
    print(f"decision_offset_lsb = {offset / per_lsb:.3f}")

    # rounds rule against this run's offset and the mismatch run's worst
    diff_2lsb = min(sensitivity)
    print(f"rounds rule: difference at 2 LSB {1e3 * diff_2lsb:.3f} mV at {args.rounds} rounds, "
          f"{diff_2lsb / abs(offset):.3f} times this run's offset and "
          f"{diff_2lsb / MISMATCH_OFFSET:.3f} times the mismatch run's worst "
          f"({1e3 * MISMATCH_OFFSET:.2f} mV at {ROUNDS} rounds), against at least {RULE_RATIO}")
    print(f"rounds_per_decision = {args.rounds}")
    print(f"diff_2lsb_mv = {1e3 * diff_2lsb:.3f}")
    print(f"rounds_rule_ratio = {diff_2lsb / MISMATCH_OFFSET:.3f}")
    print(f"wrong_decisions = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"cal failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
