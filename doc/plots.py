#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from the runs that make plots leaves
# ----------------------------------------------------------------------------

import datetime
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasurementError, record, rf, stepped  # noqa: E402

RUNS = ROOT / "build" / "plots"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "gleqa"
FIGURES = ROOT / "doc" / "figures"
TRIM_TABLE = ROOT / "doc" / "trim_table.rst"
CORNERS = ("tt", "slow_cold", "fast_hot")
CROSSINGS = ("slow_hot_low", "fast_hot_low", "slow_fast_passives", "fast_slow_passives")
RUN_FOLDERS = ("trim", "crossings", "p1db", "tran", "s11")
BOTH_CONFIGS = "signoff/gleqa.toml and crossings.toml"

# band edges (Hz), S11 limit, VTUNE margin below VDD
BAND_EDGES = {"lo": (1.70e9, 1.76e9), "hi": (2.40e9, 2.48e9)}
S11_LIMIT_DB = -7.0
VTUNE_MARGIN_V = 0.135

SWEEP = re.compile(r"sweep (\w+) band: vtune ([-\d.]+) V, tuning error ([-+\d.]+) deg")
SYMBOL = re.compile(r"(\w+) band symbol (\d) \(\s*(\d+) deg\): phase\s+([-\d.]+) deg, gain\s+([-\d.]+) dB")
TUNED = re.compile(r"^(\w+) band tuned (\w+): ([-\d.]+)$")
UNTUNED = re.compile(r"^(\w+) band untuned step: ([-\d.]+)$")
VTUNE = re.compile(r"^vtune_(\w+)_v = ([-\d.]+)$")


def lines(path, pattern):
    if not path.exists():
        raise MeasurementError(f"{path} is missing; run make plots")
    found = [match.groups() for match in map(pattern.search, path.read_text().splitlines()) if match]
    if not found:
        raise MeasurementError(f"{path} holds no line that the plot reads")
    return found


def figure():
    fig, axis = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axis.grid(True, linewidth=0.4)
    return fig, axis


def source():
    """The one netlist of the core that the runs of make plots simulated."""
    found = {record.core_netlist(RUNS / folder / "netlists") for folder in RUN_FOLDERS
             if (RUNS / folder).exists()}
    if len(found) != 1:
        raise MeasurementError(f"the runs of make plots used different netlists of the core: {sorted(found)}")
    return found.pop()


def run_date(path):
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date().isoformat()


def plots_note(configs="signoff/gleqa.toml"):
    return f"make plots, {configs}, {run_date(RUNS / 'trim' / '.signoff')}, {source()}; doc/plots.py"


def save(fig, axis, name, xlabel, ylabel, title, note=None, **legend):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, **legend)
    fig.text(0.01, 0.01, note or plots_note(), fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(FIGURES / name)
    plt.close(fig)


def vtune_sweep():
    fig, axis = figure()
    for corner in CORNERS + ("slow_hot_low",):
        folder = "crossings" if corner == "slow_hot_low" else "trim"
        log = RUNS / folder / "spec" / "trim" / corner / "command.log"
        points = [(float(v), float(e)) for band, v, e in lines(log, SWEEP) if band == "lo"]
        vtune, error = np.array(points).T
        axis.plot(vtune, error, marker=".", label=corner)
    axis.axhline(0.0, color="k", linewidth=0.6)
    save(fig, axis, "vtune_sweep.png", "VTUNE (V)", "tuning error (deg)",
         "Low band, coarse VTUNE sweep of the trim bench", note=plots_note(BOTH_CONFIGS))


def compression():
    fig, axis = figure()
    for corner in CORNERS:
        data = record.read_transient(RUNS / "p1db" / "spec" / "p1db" / f"{corner}_fcar_2440000000.0" / "p1db.txt")
        freq = float(data["v(fc)"][0])
        windows = stepped.step_windows(data["time"], data["v(index)"])
        pin, pout = stepped.step_powers(data["time"], data["v(src)"], data["v(rfout)"], freq, windows)
        _, output_p1db = rf.p1db(pin, pout)
        axis.plot(pin, pout, marker=".", label=f"{corner}, op1db {output_p1db:.1f} dBm")
    save(fig, axis, "p1db.png", "incident power (dBm)", "output power into 50 ohm (dBm)",
         "Stepped carrier at 2.44 GHz, symbol 0")


def constellation():
    fig, axis = figure()
    log = RUNS / "tran" / "spec" / "tran" / "tt" / "command.log"
    for band, marker in (("lo", "o"), ("hi", "s")):
        symbols = [(float(p), float(g)) for b, n, _, p, g in lines(log, SYMBOL) if b == band and n != "4"]
        reference = symbols[0][0]
        for k, (angle, gain) in enumerate(symbols):
            amplitude = 10 ** (gain / 20)
            x = amplitude * np.cos(np.radians(angle - reference))
            y = amplitude * np.sin(np.radians(angle - reference))
            axis.plot(x, y, marker=marker, color=f"C{k}", linestyle="none",
                      label=f"{band} band" if k == 0 else None)
            axis.annotate(f"{90 * k}", (x, y), textcoords="offset points", xytext=(5, 5), fontsize=7)
    axis.set_aspect("equal")
    axis.axhline(0.0, color="k", linewidth=0.6)
    axis.axvline(0.0, color="k", linewidth=0.6)
    save(fig, axis, "constellation.png", "in phase, V(RFOUT)/V(incident)", "quadrature",
         "Four symbols at 28 Msym/s, tt, band centre")


# ----------------------------------------------------------------------------
# S11
# ----------------------------------------------------------------------------
def s11():
    fig, axis = figure()
    for k, corner in enumerate(CORNERS):
        for band, style in ((0, "--"), (1, "-")):
            data = record.read_ac(RUNS / "s11" / "spec" / "s11_sweep" / corner / f"s11_band{band}.txt")
            axis.plot(data["frequency"] / 1e9, 20 * np.log10(np.abs(data["s11"])), style, color=f"C{k}",
                      linewidth=1.0, label=f"{corner}, BAND = {band}")
    for low, high in BAND_EDGES.values():
        axis.axvspan(low / 1e9, high / 1e9, color="0.85", zorder=0)
    axis.axhline(S11_LIMIT_DB, color="k", linewidth=0.8)
    save(fig, axis, "s11.png", "frequency (GHz)", "S11 (dB)",
         "Input reflection at RFIN, bands shaded, limit -7 dB")


# ----------------------------------------------------------------------------
# VTUNE and tuned figures per corner and band
# ----------------------------------------------------------------------------
def corner_vdd():
    found = {}
    for path in (ROOT / "signoff" / "gleqa.limits.toml", ROOT / "signoff" / "crossings.toml"):
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                found[corner["name"]] = float(corner["vdd"])
    return found


def trim_run(corner):
    """Tuned figures, VTUNE and untuned step error of each band from one trim run."""
    folder = RUNS / ("crossings" if corner in CROSSINGS else "trim") / "spec" / "trim" / corner
    rows = {band: {} for band in BAND_EDGES}
    for band, key, value in lines(folder / "command.log", TUNED):
        rows[band][key] = float(value)
    for band, value in lines(folder / "command.log", VTUNE):
        rows[band]["vtune"] = float(value)
    for band, value in lines(folder / "command.log", UNTUNED):
        rows[band]["untuned"] = float(value)
    for band, row in rows.items():
        missing = {"step", "symbol", "imbalance", "gain", "vtune", "untuned"} - set(row)
        if missing:
            raise MeasurementError(f"{folder}: {band} band lacks {sorted(missing)}")
    return rows


def trim_figures():
    runs = {corner: trim_run(corner) for corner in CORNERS + CROSSINGS}
    vdd = corner_vdd()

    # VTUNE against corner
    fig, axis = figure()
    names = list(runs)
    positions = np.arange(len(names))
    for offset, (band, marker) in zip((-0.1, 0.1), (("lo", "o"), ("hi", "s"))):
        axis.plot(positions + offset, [runs[name][band]["vtune"] for name in names], marker=marker,
                  linestyle="none", label=f"{band} band")
    axis.plot(positions, [vdd[name] for name in names], marker="_", markersize=14, linestyle="none",
              color="k", label="VDD")
    axis.plot(positions, [vdd[name] - VTUNE_MARGIN_V for name in names], marker="_", markersize=14,
              linestyle="none", color="0.5", label="VDD - 135 mV")
    axis.set_xticks(positions, names, rotation=30, ha="right", fontsize=7)
    axis.set_ylim(0.4, 1.55)
    save(fig, axis, "vtune_corners.png", "", "VTUNE (V)",
         "Tuned VTUNE at each corner and crossing", note=plots_note(BOTH_CONFIGS),
         loc="upper center", ncol=4)

    # table
    header = ("Corner", "Band", "VTUNE (V)", "Step error (deg)", "Untuned step error (deg)",
              "Symbol error (deg)", "Amplitude imbalance (dB)", "Gain (dB)")
    rows = [(name, band, f"{row['vtune']:.3f}", f"{row['step']:.2f}", f"{row['untuned']:.2f}",
             f"{row['symbol']:.2f}", f"{row['imbalance']:.2f}", f"{row['gain']:.2f}")
            for name in names for band, row in runs[name].items()]
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    text = [f".. Generated by doc/plots.py from the trim runs of make plots in build/plots, "
            f"{run_date(RUNS / 'trim' / '.signoff')}, {source()}.",
            "",
            rule, line(header), rule]
    text += [line(row) for row in rows]
    text += [rule, ""]
    TRIM_TABLE.write_text("\n".join(text))


# ----------------------------------------------------------------------------
# model spectrum
# ----------------------------------------------------------------------------
def model_spectrum(corner="tt"):
    """PRBS-9 output spectrum of the model near the carrier, from the last signoff run."""
    folder = SIGNOFF_RUN / "spec" / "model" / corner
    netlist = record.core_netlist(SIGNOFF_RUN / "netlists")
    fig, axis = figure()
    for band, carrier in (("lo", 1.73e9), ("hi", 2.44e9)):
        path = folder / f"model_prbs_{band}_20m" / "spectrum.txt"
        if not path.exists():
            raise MeasurementError(f"{path} is missing; run signoff run signoff/gleqa.toml")
        frequency, power = np.loadtxt(path, skiprows=1, unpack=True)
        axis.plot((frequency - carrier) / 1e6, power, linewidth=0.5,
                  label=f"{band} band, {carrier / 1e9:.2f} GHz")
    axis.set_xlim(-150, 150)
    note = (f"signoff run signoff/gleqa.toml, {run_date(SIGNOFF_RUN / 'report.json')}, model bench at {corner}, "
            f"block data from the {netlist}; doc/plots.py")
    save(fig, axis, "spectrum.png", "offset from the carrier (MHz)", "output power per 55 kHz bin (dBm)",
         f"Model, PRBS-9 at 56 Mb/s, -20 dBm in, {corner}", note=note)


def main():
    FIGURES.mkdir(exist_ok=True)

    # Every plot is tried, so that one missing run leaves the others current.
    failed = []
    for plot in (vtune_sweep, compression, constellation, s11, trim_figures, model_spectrum):
        try:
            plot()
        except MeasurementError as error:
            print(f"{plot.__name__} failed: {error}")
            failed.append(plot.__name__)
    if failed:
        print(f"plots failed: {', '.join(failed)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
