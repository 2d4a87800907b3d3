#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tran.py   four symbols at 28 Msym/s in each band, transistors
# ----------------------------------------------------------------------------

import sys

import numpy as np

from fixture import (BANDS, SYMBOLS, SYMBOL_PERIOD, MeasurementError, circuit,
                     environment, run_ngspice)
from meas import figures, record, tone
import trim

# lead-in symbol 0, then 0, 1, 2, 3 and symbol 0 again
SEQUENCE = (0, 1, 2, 3, 0)
LEAD_IN = 120e-9
EDGE = 100e-12
SOURCE_AMPLITUDE = 0.063      # open circuit, -20 dBm incident


def data_sources(vdd):
    """PWL for I and Q with 100 ps edges at every symbol boundary."""
    waves = []
    for bit in range(2):
        level = SYMBOLS[SEQUENCE[0]][bit] * vdd
        points = [(0.0, level)]
        for n, symbol in enumerate(SEQUENCE[1:], start=1):
            edge = LEAD_IN + n * SYMBOL_PERIOD
            new = SYMBOLS[symbol][bit] * vdd
            points += [(edge, level), (edge + EDGE, new)]
            level = new
        waves.append(" ".join(f"{t:.6e} {v:.4f}" for t, v in points))
    return (f"Vi     ilev  0     pwl({waves[0]})\n"
            f"Vq     qlev  0     pwl({waves[1]})")


def windows():
    return [(LEAD_IN + n * SYMBOL_PERIOD, LEAD_IN + (n + 1) * SYMBOL_PERIOD)
            for n in range(len(SEQUENCE))]


def run_band(env, band_name, vtune, freq=None, amplitude=SOURCE_AMPLITUDE, name=None):
    """Phasors of the sequence windows, band centre and -20 dBm unless given."""
    band = BANDS[band_name]
    freq = band["freqs"][1] if freq is None else freq
    name = f"tran_{band_name}" if name is None else name
    # one nanosecond past the last window, so that it lies inside the record
    stop = LEAD_IN + len(SEQUENCE) * SYMBOL_PERIOD + 1e-9
    # Steps of at most 1/50 of a carrier cycle. At 1/20, gear integration alone
    # turned the 90 degree symbols back by about 1 degree.
    step = 0.02 / freq
    deck = (f"gleqa tran {band_name} band\n"
            + circuit(env, band["band"], vtune, data_sources(env["vdd"]))
            + f"Vrf    src   0     sin(0 {amplitude} {freq})\n"
            + "Rsrc   src   rfin  50\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran 2p {stop:.6e} 0 {step:.4e}\n"
            + f"wrdata {name}.txt v(rfout) v(src)\n"
            + ".endc\n.end\n")
    folder = run_ngspice(env, name, deck)
    data = record.read_transient(folder / f"{name}.txt")
    # incident wave is half the open-circuit source
    incident = data["v(src)"] / 2
    return tone.symbol_phasors(data["time"], data["v(rfout)"], incident,
                               freq, windows(), fraction=0.6)


def judge(band_name, measured):
    """Print each symbol against the one expected there, return the figures."""
    result = figures.sequence_figures(SEQUENCE, measured)
    for n, (symbol, (amplitude, angle)) in enumerate(zip(SEQUENCE, measured)):
        offset = result["offsets"][n]
        print(f"{band_name} band symbol {n} ({symbol * 90:3d} deg): "
              f"phase {angle:8.2f} deg, gain {20 * np.log10(amplitude):6.2f} dB, "
              f"off the expected phase by {offset:6.2f} deg")
        if abs(offset) > 45:
            print(f"{band_name} band symbol {n} is not the symbol expected there")
    return result


def main():
    env = environment()
    results = {}
    for band_name in BANDS:
        vtune = trim.tune(env, band_name)
        results[band_name] = judge(band_name, run_band(env, band_name, vtune))
    print(f"step_err_deg = {max(r['step'] for r in results.values()):.4f}")
    print(f"amp_spread_db = {max(r['spread'] for r in results.values()):.4f}")
    print(f"settle_deg = {max(r['settle'] for r in results.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"tran failed: {error}")
        sys.exit(1)
