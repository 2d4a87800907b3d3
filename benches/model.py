#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   block characterisation and runs of the real-number model
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fixture import (BANDS, SYMBOLS, SYMBOL_PERIOD, TRAN_OPTIONS, MeasurementError,
                     circuit, environment, pwl_sources, run_ngspice, tran_command)
from meas import evm, figures, phase, record, spectrum, tone, transition
from meas.cputime import processor_seconds
import level
import modelsim
import tran
import trim

# ----------------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------------
NOMINAL_DBM = -20.0
TOP_DBM     = level.TOP_LEVEL_DBM

# stepped carrier, symbols 0 and 90
STEP_LEVELS_DBM = (-30.0, -25.0, -20.0, -16.0, -12.0, -8.0, -4.0, 0.0)
STEP_LEAD       = 30e-9
STEP_TIME       = 12e-9

# every ordered pair of symbols once, after a lead-in on symbol 0
TRANSITION_SEQUENCE = (0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0)
TRANSITION_LEAD     = 30e-9
TRANSITION_SYMBOL   = 10e-9

# The tran sequence here has a shorter lead-in than the tran bench's. The
# repeated first symbol of the tran bench settles within 0.001 deg.
SEQUENCE_LEAD = 60e-9

# settled part of a window
SETTLED = 0.6
EDGE = 100e-12

# logic runs of the model
PRBS_PERIOD    = 511
SQUARE_PERIODS = 20
MODEL_POINTS   = 16
RESET_CLOCKS   = 2
SPECTRUM_SPAN  = 150e6

KINDS = {
    "+90": lambda a, b: (b - a) % 4 == 1,
    "-90": lambda a, b: (b - a) % 4 == 3,
    "180": lambda a, b: (b - a) % 4 == 2,
}


# ----------------------------------------------------------------------------
# transistor runs
# ----------------------------------------------------------------------------
def transient(env, band_name, vtune, freq, schedule, carrier_lines, stop, name):
    """One transient of the chip, record of V(RFOUT) and the incident wave."""
    band = BANDS[band_name]
    deck = (f"gleqa model {name}\n"
            + circuit(env, band["band"], vtune, pwl_sources(env["vdd"], schedule))
            + carrier_lines
            + "Rsrc   src   rfin  50\n"
            + TRAN_OPTIONS
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "save v(rfout) v(src)\n"
            + tran_command(stop, freq)
            + f"wrdata {name}.txt v(rfout) v(src)\n"
            + ".endc\n.end\n")
    folder = run_ngspice(env, name, deck)
    data = record.read_transient(folder / f"{name}.txt")
    # incident wave is half the open-circuit source
    return data["time"], data["v(rfout)"], data["v(src)"] / 2


def stepped(env, band_name, vtune, symbol):
    """Gain and phase of one symbol at every stepped carrier level."""
    freq = BANDS[band_name]["freqs"][1]
    points = []
    for index, level_dbm in enumerate(STEP_LEVELS_DBM):
        start = 0.0 if index == 0 else STEP_LEAD + index * STEP_TIME
        amplitude = level.source_amplitude(level_dbm)
        if index:
            points.append((start - EDGE, points[-1][1]))
        points.append((start, amplitude))
    stop = STEP_LEAD + len(STEP_LEVELS_DBM) * STEP_TIME
    wave = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    carrier = (f"Vamp   amp   0     pwl({wave})\n"
               f"Bsrc   src   0     V = v(amp) * sin(2 * pi * {freq} * time)\n")
    name = f"stepped_{band_name}_{symbol}"
    time, vout, incident = transient(env, band_name, vtune, freq, [(0.0, symbol)],
                                     carrier, stop, name)
    # level 0 also holds the lead-in
    windows = [(STEP_LEAD + index * STEP_TIME, STEP_LEAD + (index + 1) * STEP_TIME)
               for index in range(len(STEP_LEVELS_DBM))]
    return tone.symbol_phasors(time, vout, incident, freq, windows, fraction=SETTLED)


def sequence(env, band_name, vtune, level_dbm):
    """The tran sequence on transistors at band centre, data from PWL sources.

    The tran bench drives the pins from the logic through d_cosim. The model
    is compared on the same sequence with plain sources, which saves the
    co-simulation in four runs a corner.
    """
    freq = BANDS[band_name]["freqs"][1]
    carrier = f"Vrf    src   0     sin(0 {level.source_amplitude(level_dbm)} {freq})\n"
    stop = sequence_windows()[-1][1] + 1e-9
    time, vout, incident = transient(env, band_name, vtune, freq, sequence_schedule(), carrier,
                                     stop, f"sequence_{band_name}_{abs(level_dbm):.0f}m")
    return tone.symbol_phasors(time, vout, incident, freq, sequence_windows(), fraction=SETTLED)


def transitions(env, band_name, vtune):
    """Time constant of every ordered symbol step, at the nominal level."""
    freq = BANDS[band_name]["freqs"][1]
    edges = [TRANSITION_LEAD + n * TRANSITION_SYMBOL for n in range(len(TRANSITION_SEQUENCE))]
    schedule = [(0.0, TRANSITION_SEQUENCE[0])] + list(zip(edges[1:], TRANSITION_SEQUENCE[1:]))
    stop = edges[-1] + TRANSITION_SYMBOL
    carrier = f"Vrf    src   0     sin(0 {level.source_amplitude(NOMINAL_DBM)} {freq})\n"
    time, vout, incident = transient(env, band_name, vtune, freq, schedule, carrier, stop,
                                     f"transition_{band_name}")

    ends = edges[1:] + [stop]

    def settled(n):
        return (ends[n] - SETTLED * TRANSITION_SYMBOL, ends[n])

    taus = {}
    for n in range(1, len(TRANSITION_SEQUENCE)):
        pair = (TRANSITION_SEQUENCE[n - 1], TRANSITION_SEQUENCE[n])
        taus[pair] = transition.transition_time(time, vout, incident, freq,
                                                settled(n - 1), edges[n], settled(n))
    if sorted(taus) != sorted(modelsim.TRANSITIONS):
        raise MeasurementError("the transition sequence misses an ordered pair")
    return taus


# ----------------------------------------------------------------------------
# model runs
# ----------------------------------------------------------------------------
def sequence_windows():
    """Windows of the tran sequence, each from the data edge of its symbol."""
    return [(SEQUENCE_LEAD + n * SYMBOL_PERIOD, SEQUENCE_LEAD + (n + 1) * SYMBOL_PERIOD)
            for n in range(len(tran.SEQUENCE))]


def sequence_schedule():
    """The tran sequence as (time, symbol), lead-in symbol from t = 0."""
    starts = [0.0] + [start for start, _ in sequence_windows()[1:]]
    return list(zip(starts, tran.SEQUENCE))


def prbs_symbols(count):
    """Symbols of the PRBS-9 stream, x^9 + x^5 + 1 from all ones, two bits a symbol."""
    bits = [1] * 9
    while len(bits) < 9 + 2 * count:
        bits.append(bits[-9] ^ bits[-5])
    stream = bits[9:]
    return [SYMBOLS.index((stream[2 * n], stream[2 * n + 1])) for n in range(count)]


def launch_time(changes, expected, held, needed):
    """Time of the first symbol of expected, from the model's record of changes.

    changes holds (time, symbol) at each change of the model's input, from the
    reset symbol held at t = 0. Every change is checked against expected, and
    the changes of the first needed symbols must all be there.
    """
    if not changes or changes[0][1] != held:
        raise MeasurementError(f"the model did not start on the reset symbol {held}")
    slots = [n for n in range(len(expected)) if expected[n] != (expected[n - 1] if n else held)]
    if len(changes) < 2 or not slots:
        raise MeasurementError("the logic run holds no symbol change")
    start = changes[1][0] - slots[0] * SYMBOL_PERIOD
    for (time, symbol), slot in zip(changes[1:], slots):
        if abs(time - (start + slot * SYMBOL_PERIOD)) > 1e-12 or symbol != expected[slot]:
            raise MeasurementError(
                f"the logic sent symbol {symbol} at {time:.6g} s, expected {expected[slot]} "
                f"at {start + slot * SYMBOL_PERIOD:.6g} s")
    if len(changes) - 1 < sum(1 for slot in slots if slot < needed):
        raise MeasurementError("the logic run ended early")
    return start


def sequence_deviations(measured):
    """Signed symbol phase error of the four symbols of the tran sequence."""
    phases = np.array([angle for _, angle in measured[:4]])
    deviations = phases - 90.0 * np.array(tran.SEQUENCE[:4])
    mean = math.degrees(np.angle(np.mean(np.exp(1j * np.radians(deviations)))))
    return phase.wrap_deg(deviations - mean)


def model_prbs(folder, params, band_name, level_dbm):
    """EVM of one PRBS-9 period from the model, and its spectrum near the carrier."""
    expected = prbs_symbols(PRBS_PERIOD + 4)
    stop = (RESET_CLOCKS + 2 + PRBS_PERIOD) * SYMBOL_PERIOD
    result = modelsim.run(folder, params, band_name, level_dbm, stop, mode=1,
                          symbols=PRBS_PERIOD + 4, points_per_cycle=MODEL_POINTS)
    start = launch_time(result["symbols"], expected, held=3, needed=PRBS_PERIOD)
    windows = [(start + n * SYMBOL_PERIOD, start + (n + 1) * SYMBOL_PERIOD)
               for n in range(PRBS_PERIOD)]
    freq = params["bands"][band_name]["freq"]
    measured = tone.symbol_phasors(result["time"], result["rfout"], result["incident"],
                                   freq, windows, fraction=SETTLED)
    received = [a * complex(math.cos(math.radians(p)), math.sin(math.radians(p)))
                for a, p in measured]
    value = evm.evm_pct(expected[:PRBS_PERIOD], received, correct_phase=True)
    frequency, power = spectrum.spectrum(result["time"], result["rfout"],
                                         t_start=windows[0][0], t_stop=windows[-1][1])
    near = np.abs(frequency - freq) <= SPECTRUM_SPAN
    return value, frequency[near], power[near]


def model_square(folder, params, band_name, level_dbm):
    """Carrier rejection from the model with I and Q on one square wave."""
    symbols = 2 * SQUARE_PERIODS + 6
    stop = (RESET_CLOCKS + 1 + symbols) * SYMBOL_PERIOD
    result = modelsim.run(folder, params, band_name, level_dbm, stop, mode=2,
                          symbols=symbols, points_per_cycle=MODEL_POINTS)
    expected = [1, 3] * (symbols // 2)
    start = launch_time(result["symbols"], expected, held=3, needed=2 * SQUARE_PERIODS + 2)
    freq = params["bands"][band_name]["freq"]
    return spectrum.carrier_rejection_db(result["time"], result["rfout"], freq,
                                         1 / (2 * SYMBOL_PERIOD), t_start=start + 2 * SYMBOL_PERIOD)


def model_tran(folder, params, band_name, level_dbm):
    """Phasors of the model on the tran sequence."""
    freq = params["bands"][band_name]["freq"]
    stop = sequence_windows()[-1][1] + 1e-9
    schedule = [(t, *SYMBOLS[symbol]) for t, symbol in sequence_schedule()]
    run = modelsim.run(folder, params, band_name, level_dbm, stop, schedule=schedule)
    return tone.symbol_phasors(run["time"], run["rfout"], run["incident"], freq,
                               sequence_windows(), fraction=SETTLED)


def compare(base, params, results, jobs=1):
    """Model runs against the transistors, EVM and carrier rejection."""
    levels = (NOMINAL_DBM, TOP_DBM)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {}
        for name in BANDS:
            for level_dbm in levels:
                tag = f"{name}_{abs(level_dbm):.0f}m"
                runs[("tran", name, level_dbm)] = pool.submit(
                    model_tran, base / f"model_tran_{tag}", params, name, level_dbm)
                runs[("prbs", name, level_dbm)] = pool.submit(
                    model_prbs, base / f"model_prbs_{tag}", params, name, level_dbm)
            runs[("square", name)] = pool.submit(
                model_square, base / f"model_square_{name}", params, name, NOMINAL_DBM)
        done = {key: run.result() for key, run in runs.items()}

    # model against transistors on the tran sequence
    agree, steps, spreads, gains = [], [], [], []
    for name in BANDS:
        for level_dbm in levels:
            modelled = done[("tran", name, level_dbm)]
            measured = results[("tran", name, level_dbm)]
            difference = np.abs(phase.wrap_deg(sequence_deviations(modelled)
                                               - sequence_deviations(measured)))
            fit = figures.sequence_figures(tran.SEQUENCE, modelled)
            agree.append(float(difference.max()))
            steps.append(fit["step"])
            spreads.append(fit["spread"])
            gains.append(20 * math.log10(min(a for a, _ in modelled)))
            print(f"agreement {name} band {level_dbm:.0f} dBm: model step {fit['step']:.3f} deg, "
                  f"transistor step {figures.sequence_figures(tran.SEQUENCE, measured)['step']:.3f} deg "
                  f"(settled to {figures.sequence_figures(tran.SEQUENCE, measured)['settle']:.3f} deg), "
                  f"largest symbol difference {difference.max():.3f} deg")

    # PRBS-9 and square wave
    evms, rejections = [], []
    for name in BANDS:
        for level_dbm in levels:
            value, frequency, power = done[("prbs", name, level_dbm)]
            evms.append(value)
            np.savetxt(base / f"model_prbs_{name}_{abs(level_dbm):.0f}m" / "spectrum.txt",
                       np.column_stack([frequency, power]),
                       header="frequency_hz power_dbm", comments="")
            print(f"prbs {name} band {level_dbm:.0f} dBm: evm {value:.3f} %")
        rejections.append(done[("square", name)])
        print(f"square {name} band {NOMINAL_DBM:.0f} dBm: carrier rejection {rejections[-1]:.2f} dB")

    return {"agree": max(agree), "step": max(steps), "spread": max(spreads),
            "gain": min(gains), "evm": max(evms), "rejection": min(rejections)}


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(description="block characterisation and the real-number model")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= 8:
        raise MeasurementError(f"--jobs must lie between 1 and 8, got {options.jobs}")
    return options


def main(argv):
    options = arguments(argv)
    env = environment()
    pool = ThreadPoolExecutor(max_workers=options.jobs)

    # statics after the VTUNE search
    vtune = dict(zip(BANDS, pool.map(lambda name: trim.tune(env, name), BANDS)))
    statics = {}
    for name in BANDS:
        ratios = trim.evaluate(env, name, [vtune[name]], f"{name}_static")[vtune[name]]
        statics[name] = ratios[:, 1]
        for k, ratio in enumerate(statics[name]):
            print(f"static {name} band symbol {90 * k:3d} deg: gain {20 * math.log10(abs(ratio)):6.2f} dB, "
                  f"phase {math.degrees(np.angle(ratio)):8.2f} deg")

    # transistor transients
    jobs = {}
    for name in BANDS:
        for symbol in (0, 1):
            jobs[("stepped", name, symbol)] = pool.submit(stepped, env, name, vtune[name], symbol)
        jobs[("transition", name)] = pool.submit(transitions, env, name, vtune[name])
        for level_dbm in (NOMINAL_DBM, TOP_DBM):
            jobs[("tran", name, level_dbm)] = pool.submit(sequence, env, name, vtune[name], level_dbm)
    results = {key: job.result() for key, job in jobs.items()}
    pool.shutdown()

    # parameters of this corner
    params = {"corner": env["corner"], "levels_dbm": list(STEP_LEVELS_DBM), "bands": {}}
    for name, band in BANDS.items():
        pairs = []
        for symbol in (0, 1):
            steps = results[("stepped", name, symbol)]
            gains = [20 * math.log10(a / steps[0][0]) for a, _ in steps]
            phases = [float(phase.wrap_deg(p - steps[0][1])) for _, p in steps]
            pairs.append({"gain_db": gains, "phase_deg": phases})
            for level_dbm, gain, angle in zip(STEP_LEVELS_DBM, gains, phases):
                print(f"stepped {name} band symbol {90 * symbol:2d} deg at {level_dbm:5.1f} dBm: "
                      f"gain change {gain:+6.3f} dB, phase change {angle:+6.3f} deg")
        taus = results[("transition", name)]
        for (a, b), tau in sorted(taus.items()):
            print(f"transition {name} band {90 * a:3d} to {90 * b:3d} deg: tau {tau * 1e9:.3f} ns")
        params["bands"][name] = {"band": band["band"], "freq": band["freqs"][1],
                                 "symbols": [complex(c) for c in statics[name]],
                                 "pairs": pairs, "tau_s": taus}
    modelsim.write_include(env["dir"] / f"gleqa_model_params_{env['corner']}.svh", params)
    saved = {"corner": params["corner"], "levels_dbm": params["levels_dbm"], "vtune_v": vtune,
             "bands": {name: {"freq": band["freq"],
                              "symbols": [[c.real, c.imag] for c in band["symbols"]],
                              "pairs": band["pairs"],
                              "tau_s": {f"{a} {b}": tau for (a, b), tau in band["tau_s"].items()}}
                       for name, band in params["bands"].items()}}
    (env["dir"] / "model_params.json").write_text(json.dumps(saved, indent=1) + "\n")

    found = compare(env["dir"], params, results, options.jobs)

    # figures
    taus = {kind: max(tau for b in params["bands"].values() for pair, tau in b["tau_s"].items()
                      if test(*pair))
            for kind, test in KINDS.items()}
    print(f"vtune_lo_v = {vtune['lo']:.4f}")
    print(f"vtune_hi_v = {vtune['hi']:.4f}")
    print(f"tau_p90_ns = {taus['+90'] * 1e9:.4f}")
    print(f"tau_m90_ns = {taus['-90'] * 1e9:.4f}")
    print(f"tau_180_ns = {taus['180'] * 1e9:.4f}")
    print(f"model_step_err_deg = {found['step']:.4f}")
    print(f"model_amp_spread_db = {found['spread']:.4f}")
    print(f"model_gain_db = {found['gain']:.4f}")
    print(f"phase_agree_deg = {found['agree']:.4f}")
    print(f"evm_pct = {found['evm']:.4f}")
    print(f"carrier_rej_db = {found['rejection']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"model failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
