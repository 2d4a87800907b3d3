#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tran.py   logic-driven symbol sequence in each band, transistors
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys

import numpy as np

from fixture import (BANDS, ROOT, SYMBOLS, SYMBOL_PERIOD, TRAN_OPTIONS, MeasurementError,
                     circuit, dac_code, environment, pwl_sources, run_ngspice, tran_command)
from meas import figures, record, tone
from meas.cputime import processor_seconds
import trim

# lead-in symbol 0, then 0, 1, 2, 3 and symbol 0 again
# One symbol of lead-in is enough now that VTUNE's generator is stable. At tt
# the step error came out 0.5054 deg against 0.5053 deg with 120 ns.
SEQUENCE = (0, 1, 2, 3, 0)
LEAD_IN = 30e-9
EDGE = 100e-12
SOURCE_AMPLITUDE = 0.063      # open circuit, -20 dBm incident

# ----------------------------------------------------------------------------
# symbol logic and its clock
# ----------------------------------------------------------------------------
LOGIC_TOP = "ctrl_cosim"
LOGIC_SOURCES = (ROOT / "benches" / "ctrl_cosim.sv", ROOT / "rtl" / "gleqa_ctrl.sv")
MODE_DATA = 0

# The logic outputs follow the clock by 100 ps. With 1 ps, ngspice stepped
# back behind Icarus after every output change and d_cosim reported a time
# reversal.
COSIM_DELAY = 100e-12

# The clock rises at (k + 1/2) periods and data changes on its falling edges,
# half a clock from every sampling edge. The d_cosim bridge sets every
# input to 0 before the run starts, so Icarus may see no falling edge on rst_n.
# The rising edge at half a period therefore comes under reset and defines the
# registers. Reset is released at one period, half a clock before the first
# sampling edge.
RESET_RELEASE = SYMBOL_PERIOD
FIRST_EDGE = 1.5 * SYMBOL_PERIOD
LEAD_IN_EDGES = math.ceil(LEAD_IN / SYMBOL_PERIOD)


def launch_edge(n):
    """Rising clock edge that registers SEQUENCE[n]."""
    return FIRST_EDGE + (LEAD_IN_EDGES + n) * SYMBOL_PERIOD


def windows():
    # Window n opens when the pins start to move, COSIM_DELAY after the edge
    # that launches SEQUENCE[n], and closes at the next launching edge. The
    # lead-in symbol is registered from FIRST_EDGE on, LEAD_IN_EDGES periods
    # ahead of window 0.
    return [(launch_edge(n) + COSIM_DELAY, launch_edge(n + 1) + COSIM_DELAY)
            for n in range(len(SEQUENCE))]


def stimulus(stop):
    """Rows of (time, clk, rst_n, mode, i_data, q_data) every half clock to STOP."""
    def data(edge):
        n = round((edge - launch_edge(0)) / SYMBOL_PERIOD)
        return SYMBOLS[SEQUENCE[min(max(n, 0), len(SEQUENCE) - 1)]]

    half = SYMBOL_PERIOD / 2
    release = round(RESET_RELEASE / half)
    rows = [(0.0, 0, 0, MODE_DATA, *data(half))]
    for step in range(1, math.floor(stop / half) + 1):
        time = step * half
        clock = step % 2
        reset = int(step >= release)
        bits = rows[-1][4:] if clock else data(time + half)
        rows.append((time, clock, reset, MODE_DATA, *bits))
    return rows


def compile_logic(folder, name):
    """Compile the symbol logic for d_cosim, return the image path."""
    if shutil.which("iverilog") is None:
        raise MeasurementError("iverilog not found on PATH")
    missing = [str(source) for source in LOGIC_SOURCES if not source.is_file()]
    if missing:
        raise MeasurementError(f"missing logic source {missing[0]}")

    image = folder / f"{name}_logic.vvp"
    command = ["iverilog", "-g2012", "-s", LOGIC_TOP, "-o", str(image)]
    command += [str(source) for source in LOGIC_SOURCES]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}_logic.log").write_text(text)
    if result.returncode != 0 or not image.is_file() or text.strip():
        lines = text.strip().splitlines()
        detail = lines[0] if lines else f"exit code {result.returncode}"
        raise MeasurementError(f"iverilog failed or warned on {LOGIC_TOP}: {detail}")
    return image


def logic_sources(env, name, stop):
    """Deck lines in which the symbol logic drives the nodes ilev and qlev."""
    folder = env["dir"]
    image = compile_logic(folder, name)

    # With its image missing, vvp under d_cosim can hang rather than fail.
    if not image.is_file():
        raise MeasurementError(f"d_cosim failed: no Icarus image {image}")

    table = folder / f"{name}_stimulus.txt"
    lines = ["* time clk rst_n mode1 mode0 i_data q_data"]
    for time, clock, reset, mode, i_data, q_data in stimulus(stop):
        bits = (clock, reset, mode >> 1, mode & 1, i_data, q_data)
        lines.append(f"{time:.9e} " + " ".join(f"{bit}s" for bit in bits))
    table.write_text("\n".join(lines) + "\n")

    # ngspice folds the sim_args string to lower case, so the image is named
    # from the run folder, in which ngspice runs, and not by its full path.
    vdd = env["vdd"]
    return (f"Astim  [d_clk d_rst d_mode1 d_mode0 d_idata d_qdata] gleqa_stim\n"
            f"Alogic [d_clk d_rst d_mode1 d_mode0 d_idata d_qdata] [d_isym d_qsym] gleqa_logic\n"
            f"Apins  [d_isym d_qsym] [ilev qlev] gleqa_pins\n"
            f'.model gleqa_stim  d_source input_file="{table}"\n'
            f'.model gleqa_logic d_cosim simulation="ivlng" sim_args=["{image.name}"] '
            f"delay={COSIM_DELAY:.3e}\n"
            f".model gleqa_pins  dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} "
            f"input_load=1e-12 t_rise={EDGE:.3e} t_fall={EDGE:.3e}")


# d_cosim, vvp and the XSPICE models report trouble in lines that run_ngspice
# does not take as errors
COSIM_TROUBLE = ("message:", "failed to load", "unable to open", "below limit",
                 "time reversal", "no ports", "in the past", "queue overflow",
                 "impossible delay")


def check_logic(folder, name):
    """Fail on any d_cosim or XSPICE complaint in the ngspice log."""
    log = folder / f"{name}.log"
    if not log.is_file():
        raise MeasurementError(f"no ngspice log {log}")
    for line in log.read_text(errors="replace").splitlines():
        if any(word in line.lower() for word in COSIM_TROUBLE):
            raise MeasurementError(f"d_cosim failed in {log.name}: {line.strip()}")


def plain_sources(vdd):
    """PWL for I and Q with 100 ps edges where the logic would move the pins."""
    starts = [0.0] + [start for start, _ in windows()[1:]]
    return pwl_sources(vdd, list(zip(starts, SEQUENCE)))


def run_band(env, band_name, vtune, freq=None, amplitude=SOURCE_AMPLITUDE, name=None,
             logic=True, code=None):
    """Phasors of the sequence windows, band centre and -20 dBm unless given.

    Without logic the pins are driven by plain sources with the same edges,
    which saves the co-simulation where only the carrier level is studied.
    With a code the DAC drives VTUNE, else a source at vtune does.
    """
    band = BANDS[band_name]
    freq = band["freqs"][1] if freq is None else freq
    name = f"tran_{band_name}" if name is None else name
    # one nanosecond past the last window, so that it lies inside the record
    stop = windows()[-1][1] + 1e-9
    deck = (f"gleqa tran {band_name} band\n"
            + circuit(env, band["band"], vtune,
                      logic_sources(env, name, stop) if logic else plain_sources(env["vdd"]),
                      code=code)
            + f"Vrf    src   0     sin(0 {amplitude} {freq})\n"
            + "Rsrc   src   rfin  50\n"
            + TRAN_OPTIONS
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "save v(rfout) v(src)\n"
            + tran_command(stop, freq)
            + f"wrdata {name}.txt v(rfout) v(src)\n"
            + ".endc\n.end\n")
    folder = run_ngspice(env, name, deck)
    if logic:
        check_logic(folder, name)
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
        code, output = dac_code(env, vtune, f"dac_code_{band_name}")
        print(f"{band_name} band: DAC code {code} gives {output:.4f} V for the optimum {vtune:.4f} V")
        results[band_name] = judge(band_name, run_band(env, band_name, vtune, code=code))
    print(f"step_err_deg = {max(r['step'] for r in results.values()):.4f}")
    print(f"amp_spread_db = {max(r['spread'] for r in results.values()):.4f}")
    print(f"settle_deg = {max(r['settle'] for r in results.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"tran failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
