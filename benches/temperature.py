#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# temperature.py   Held generator code over temperature, both bands
# ----------------------------------------------------------------------------

import sys

from fixture import (BANDS, CODE_BITS, SYMBOLS, MeasurementError, circuit, dac_code,
                     environment, run_ngspice, start_point)
from meas import drift, record
from meas.codes import nearest_code
from meas.figures import band_figures as figures
from meas.cputime import processor_seconds
from trim import evaluate, static_data, tune

# The code is found at 27 C and held at the two ends of the range.
TEMPS  = (-40, 27, 85)
SEARCH = 27
COLD   = -40
HOT    = 85

# step error after which the search must be repeated
BUDGET_DEG = 2.5


def held_netlist(env, band_name, code):
    return (circuit(env, BANDS[band_name]["band"], None, static_data(0, env["vdd"]), code=code)
            + "Vrf    src   0     dc 0 ac 1\nRsrc   src   rfin  50\n")


def vtune_lines(code):
    return ["op", "let held = v(xdut.vtn)", f'echo "generator vtune {code} $&held"', "destroy all"]


def read_vtunes(log):
    """{code: volts} from the generator lines of an ngspice log."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] != ["generator", "vtune"]:
            continue
        try:
            code, volts = int(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise MeasurementError(f"{log.name}: unreadable line {line!r}") from None
        if len(words) != 4 or code in found:
            raise MeasurementError(f"{log.name}: unreadable line {line!r}")
        found[code] = volts
    return found


def generator_outputs(env, band_name, codes, temp, name):
    """The generator's VTUNE in the whole circuit at each code, one run."""
    setup = [f"option temp={temp}"]
    netlist = held_netlist(env, band_name, codes[0])
    start = start_point(env, f"{band_name}_held_{temp:+d}c_start", netlist, setup)

    lines = [*setup]
    for code in codes:
        lines += [f"alter Vc{k} dc = {((code >> k) & 1) * env['vdd']}" for k in range(CODE_BITS)]
        lines += vtune_lines(code)
    deck = (f"gleqa generator codes {band_name} band {temp:+d} C\n" + netlist + f".include {start}\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    folder = run_ngspice(env, name, deck)
    found = read_vtunes(folder / f"{name}.log")
    if sorted(found) != sorted(codes):
        raise MeasurementError(f"{name}: generator VTUNE for codes {sorted(found)}, expected {sorted(codes)}")
    return found


def held(env, band_name, code, temp):
    """AC of the four static symbols with the generator holding CODE at TEMP.

    Returns the ratios, one row a symbol, and the generator's VTUNE at the
    operating point.
    """
    first, _, last = BANDS[band_name]["freqs"]
    setup = [f"option temp={temp}"]
    netlist = held_netlist(env, band_name, code)
    tag = f"{band_name}_held_{temp:+d}c"
    start = start_point(env, f"{tag}_start", netlist, setup)

    lines = ["set wr_singlescale", "set wr_vecnames", *setup, *vtune_lines(code)]
    for symbol, (i, q) in enumerate(SYMBOLS):
        lines += [f"alter Vi dc = {i * env['vdd']}",
                  f"alter Vq dc = {q * env['vdd']}",
                  f"ac lin 3 {first} {last}",
                  f"wrdata {tag}_{symbol}.txt v(rfout)",
                  "destroy all"]
    deck = (f"gleqa held code {band_name} band {temp:+d} C\n" + netlist + f".include {start}\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    folder = run_ngspice(env, tag, deck)

    found = read_vtunes(folder / f"{tag}.log")
    if list(found) != [code]:
        raise MeasurementError(f"{tag}: no generator VTUNE at code {code} in the log")

    ratios = []
    for symbol in range(len(SYMBOLS)):
        data = record.read_ac(folder / f"{tag}_{symbol}.txt")
        if len(data["frequency"]) != 3:
            raise MeasurementError(f"{tag}_{symbol}.txt: expected 3 frequencies")
        # incident wave is half the 1 V open-circuit source
        ratios.append(data["v(rfout)"] / 0.5)
    return ratios, found[code]


def main():
    env = environment()

    # tuned VTUNE at each temperature
    tuned = {band: {} for band in BANDS}
    for band in BANDS:
        for temp in TEMPS:
            vtune = tuned[band][temp] = tune(env, band, temp)
            step = figures(evaluate(env, band, [vtune], f"{band}_tuned_{temp:+d}c", temp)[vtune])["step"]
            print(f"tuned {band} band at {temp:+d} C: vtune {vtune:.4f} V, step error {step:.3f} deg")

    # code found at 27 C, then held
    # A mismatch sample draws the generator alone apart from the one in the
    # whole circuit, because the draws follow the order of the devices in the
    # deck. The code of the generator alone is therefore only a first guess,
    # and operating points of the whole circuit settle the nearest code.
    steps = {temp: [] for temp in TEMPS}
    intervals, rates = [], []
    for band in BANDS:
        guess, alone = dac_code(env, tuned[band][SEARCH], f"{band}_code", SEARCH)
        runs = []

        def outputs(codes):
            runs.append(codes)
            return generator_outputs(env, band, codes, SEARCH, f"{band}_code_circuit{len(runs)}")

        code, output = nearest_code(outputs, tuned[band][SEARCH], 2 ** CODE_BITS - 1, guess)
        print(f"{band} band code {code}: generator {output:.4f} V in the circuit at {SEARCH:+d} C, "
              f"generator alone {alone:.4f} V at code {guess}")

        errors = []
        for temp in TEMPS:
            ratios, vtune = held(env, band, code, temp)
            result = figures(ratios)
            errors.append(result["step"])
            steps[temp].append(result["step"])
            offset = 1e3 * (vtune - tuned[band][temp])
            print(f"held {band} band at {temp:+d} C, code {code}: vtune {vtune:.4f} V "
                  f"({offset:+.2f} mV from tuned), step error {result['step']:.3f} deg, "
                  f"amplitude imbalance {result['imbalance']:.3f} dB, gain {result['gain']:.2f} dB")

        # An error already past the budget at 27 C leaves no interval.
        rates.append(drift.drift_mv_per_c(TEMPS, [tuned[band][t] for t in TEMPS]))
        if errors[TEMPS.index(SEARCH)] > BUDGET_DEG:
            interval, bounded = 0.0, True
        else:
            interval, bounded = drift.held_interval_c(TEMPS, errors, SEARCH, BUDGET_DEG)
        print(f"{band} band: tuned drift {rates[-1]:+.3f} mV/C, held code within {BUDGET_DEG} deg for "
              f"{'' if bounded else 'at least '}{interval:.1f} C either side of {SEARCH} C")
        intervals.append(interval)

    print(f"vtune_drift_mv_per_c = {max(rates, key=abs):.4f}")
    print(f"held_step_err_room_deg = {max(steps[SEARCH]):.4f}")
    print(f"held_step_err_cold_deg = {max(steps[COLD]):.4f}")
    print(f"held_step_err_hot_deg = {max(steps[HOT]):.4f}")
    print(f"held_step_err_deg = {max(steps[COLD] + steps[HOT]):.4f}")
    print(f"held_interval_c = {min(intervals):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"temperature failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
