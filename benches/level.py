#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# level.py   tran sequence against carrier level and frequency
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fixture import BANDS, MeasurementError, dac_code, environment
from meas import figures, finite_number, phase
from meas.cputime import processor_seconds
import tran
import trim

EDGES = {"low": 0, "centre": 1, "high": 2}
TOP_LEVEL_DBM = -12.0
SOURCE_OHMS = 50.0

LINE = re.compile(
    r"^level (?P<corner>\S+) (?P<freq>\d+\.\d+) GHz (?P<level>-?\d+\.\d+) dBm: "
    r"step (?P<step>\d+\.\d+) deg, symbol (?P<symbol>\d+\.\d+) deg, "
    r"spread (?P<spread>\d+\.\d+) dB, gain (?P<gain>-?\d+\.\d+) dB$")


# ----------------------------------------------------------------------------
# level lines
# ----------------------------------------------------------------------------
def source_amplitude(level_dbm):
    """Open-circuit peak voltage of a 50 ohm source for an incident level."""
    level_dbm = finite_number(level_dbm, "level")
    power = 10 ** (level_dbm / 10) / 1000
    return 2 * math.sqrt(2 * SOURCE_OHMS * power)


def level_figures(measured):
    """Step and symbol error, spread and gain of one tran sequence."""
    result = figures.sequence_figures(tran.SEQUENCE, measured)
    symbols = list(tran.SEQUENCE[:4])
    if symbols != [0, 1, 2, 3]:
        raise MeasurementError(f"the sequence must open with symbols 0 to 3, got {symbols}")
    amplitudes = [amplitude for amplitude, _ in measured[:4]]
    return {
        "step":   result["step"],
        "symbol": phase.symbol_phase_error_deg([angle for _, angle in measured[:4]]),
        "spread": result["spread"],
        "gain":   float(20 * np.log10(min(amplitudes))),
    }


def format_line(corner, freq, level_dbm, result):
    return (f"level {corner} {freq / 1e9:.3f} GHz {level_dbm:.1f} dBm: "
            f"step {result['step']:.3f} deg, symbol {result['symbol']:.3f} deg, "
            f"spread {result['spread']:.3f} dB, gain {result['gain']:.3f} dB")


def read_lines(lines, source="log"):
    """Records of every level line. A garbled level line or none at all fails."""
    records = []
    for number, text in enumerate(lines, start=1):
        text = text.rstrip("\n")
        if not text.startswith("level "):
            continue
        match = LINE.match(text)
        if not match:
            raise MeasurementError(f"{source}:{number}: unreadable level line: {text!r}")
        record = {key: float(value) for key, value in match.groupdict().items() if key != "corner"}
        record["corner"] = match["corner"]
        record["freq"] *= 1e9
        records.append(record)
    if not records:
        raise MeasurementError(f"{source}: no level line")
    return records


def worst(records, key="step", **match):
    """The record with the largest KEY among those that equal MATCH."""
    chosen = [r for r in records if all(r[name] == value for name, value in match.items())]
    if not chosen:
        raise MeasurementError(f"no level record for {match}")
    return max(chosen, key=lambda r: r[key])


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(description="tran sequence against carrier level")
    parser.add_argument("--levels", required=True,
                        help="incident levels in dBm, with commas between them")
    parser.add_argument("--frequencies", default="low,centre,high",
                        help="points of each band: low, centre, high")
    parser.add_argument("--top", type=float, default=TOP_LEVEL_DBM,
                        help="top of the stated carrier range in dBm")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    options = parser.parse_args(argv)

    try:
        options.levels = sorted({float(text) for text in options.levels.split(",")})
    except ValueError as error:
        raise MeasurementError(f"--levels: {error}") from error
    if not all(math.isfinite(level) for level in options.levels):
        raise MeasurementError("--levels must be finite")
    options.frequencies = [name.strip() for name in options.frequencies.split(",")]
    unknown = [name for name in options.frequencies if name not in EDGES]
    if unknown or len(set(options.frequencies)) != len(options.frequencies):
        raise MeasurementError(f"--frequencies: expected distinct names of {sorted(EDGES)}")
    if options.top not in options.levels:
        raise MeasurementError(f"the top level {options.top} dBm is not among the levels")
    if not 1 <= options.jobs <= 8:
        raise MeasurementError(f"--jobs must lie between 1 and 8, got {options.jobs}")
    return options


def main(argv):
    options = arguments(argv)
    env = environment()

    vtune = {band_name: trim.tune(env, band_name) for band_name in BANDS}
    code = {}
    for band_name in BANDS:
        code[band_name], output = dac_code(env, vtune[band_name], f"dac_code_{band_name}")
        print(f"{band_name} band: DAC code {code[band_name]} gives {output:.4f} V "
              f"for the optimum {vtune[band_name]:.4f} V")
    runs = []
    for band_name in BANDS:
        for name in options.frequencies:
            freq = BANDS[band_name]["freqs"][EDGES[name]]
            for level in options.levels:
                runs.append((band_name, freq, level))

    def simulate(point):
        band_name, freq, level = point
        tag = f"level_{band_name}_{freq / 1e6:.0f}_{abs(level):.0f}{'m' if level < 0 else 'p'}"
        measured = tran.run_band(env, band_name, vtune[band_name], freq=freq,
                                 amplitude=source_amplitude(level), name=tag, logic=False,
                                 code=code[band_name])
        return level_figures(measured)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(simulate, runs))

    lines = [format_line(env["corner"], freq, level, result)
             for (_, freq, level), result in zip(runs, results)]
    for text in lines:
        print(text)

    records = read_lines(lines, "this run")
    top = worst(records, level=options.top)
    print(f"vtune_lo_v = {vtune['lo']:.4f}")
    print(f"vtune_hi_v = {vtune['hi']:.4f}")
    print(f"step_err_top_deg = {top['step']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"level failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
