#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core.py   drawn core alone between balun and SEL followers
# ----------------------------------------------------------------------------

import sys

import numpy as np

from fixture import (BANDS, OP_OPTIONS, ROOT, VTUNE_UNTUNED, MeasurementError, environment,
                     run_ngspice)
from meas import capsum, record, search
from meas.figures import band_figures as figures
from meas.cputime import processor_seconds

COARSE_POINTS = 17
SEARCH_POINTS = 30

# Blocks around the core. None of them is drawn, so their schematics are read
# after the netlist that signoff gives for the core.
NEIGHBOURS = ("bias", "balun", "diffamp", "outdrv")


def select_levels(symbol, vdd):
    """Static levels of S0 to S3, symbol k asserts Sk."""
    return [vdd if line == symbol else 0.0 for line in range(4)]


def circuit(env, bandn, vtune):
    includes = "\n".join(f".include {ROOT / 'spice' / name}.spice" for name in NEIGHBOURS)
    selects = "\n".join(f"Vs{line}    s{line}lev 0     {level}\nRs{line}    s{line}lev s{line}    100"
                        for line, level in enumerate(select_levels(0, env["vdd"])))
    return f"""\
.include {env['header']}
.include {env['netlist']}
{includes}

* supply and reference
Vdd    vdd   0     {env['vdd']}
Iref   vdd   iref  50u
Xbias  iref  nb    vcg   vcs   vpair vp  vdd 0 bias

* carrier from 50 ohm into the balun
Vrf    src   0     dc 0 ac 1
Rsrc   src   rfin  50
Xbalun rfin  outp  outn  nb    vcg   vdd 0 balun

* tuning, band and select lines through 100 ohm
Vtune  vtune 0     {vtune}
Vbandn bnlev 0     {bandn}
Rbandn bnlev bandn 100
{selects}

* core under test
Xdut   outp  outn  selp  seln  s0 s1 s2 s3 vtune bandn 0 core

* SEL followers and the rest of the chain
Xamp   selp  seln  ampout nb   vcs   vpair vdd 0 diffamp
Xout   ampout rfout nb   vdd   0     outdrv
Rload  rfout 0     50
"""


def evaluate(env, band_name, vtunes, tag):
    """AC of the four static symbols at each VTUNE, one ngspice run.

    Returns {vtune: ratios[symbol][freq]} with ratio = V(SELP, SELN)/V(incident).
    """
    band = BANDS[band_name]
    first, _, last = band["freqs"]
    vdd = env["vdd"]
    bandn = 0.0 if band["band"] else vdd
    lines = ["set wr_singlescale", "set wr_vecnames"]
    files = {}
    for index, vtune in enumerate(vtunes):
        for symbol in range(4):
            name = f"{tag}_{index}_{symbol}.txt"
            files[(vtune, symbol)] = name
            lines.append(f"alter Vtune dc = {vtune}")
            lines += [f"alter Vs{line} dc = {level}"
                      for line, level in enumerate(select_levels(symbol, vdd))]
            lines += [f"ac lin 3 {first} {last}",
                      "let sel = v(selp) - v(seln)",
                      f"wrdata {name} sel",
                      "destroy all"]
    deck = (f"gleqa core {band_name} band {tag}\n"
            + circuit(env, bandn, vtunes[0])
            + OP_OPTIONS
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    folder = run_ngspice(env, tag, deck)

    results = {}
    for vtune in vtunes:
        ratios = []
        for symbol in range(4):
            data = record.read_ac(folder / files[(vtune, symbol)])
            if len(data["frequency"]) != 3 or "sel" not in data:
                raise MeasurementError(f"{files[(vtune, symbol)]}: expected sel at 3 frequencies")
            # incident wave is half the 1 V open-circuit source
            ratios.append(data["sel"] / 0.5)
        results[vtune] = np.array(ratios)
    return results


def search_band(env, band_name):
    """VTUNE of zero tuning error in one band, with the untuned ratios on the way."""
    return search.search_band(lambda vtunes, tag: evaluate(env, band_name, vtunes, tag),
                              band_name, 0.0, env["vdd"], SEARCH_POINTS, COARSE_POINTS,
                              first=[VTUNE_UNTUNED])


def capacitance(env):
    netlist = capsum.read_netlist(env["netlist"])
    sums, schematic = capsum.pair_sums(netlist)
    if schematic:
        print("capacitance: the netlist is the schematic, so it holds no extracted "
              "wiring capacitance and every sum below is 0")
    else:
        print(f"capacitance: {len(netlist.capacitors)} extracted capacitors in {netlist.path}")
    for name, value in sums.items():
        print(f"{name} = {value:.3f}")


def main():
    env = environment()
    capacitance(env)

    tuned = {}
    untuned = {}
    vtune = {}
    for band_name in BANDS:
        vtune[band_name], ratios = search_band(env, band_name)
        tuned[band_name] = figures(evaluate(env, band_name, [vtune[band_name]],
                                            f"{band_name}_tuned")[vtune[band_name]])
        untuned[band_name] = figures(ratios[VTUNE_UNTUNED])
        for key, value in tuned[band_name].items():
            print(f"{band_name} band tuned {key}: {value:.4f}")
        print(f"{band_name} band untuned step: {untuned[band_name]['step']:.4f}")

    print(f"core_step_err_deg = {max(t['step'] for t in tuned.values()):.4f}")
    print(f"core_step_err_untuned_deg = {max(t['step'] for t in untuned.values()):.4f}")
    print(f"core_symbol_err_deg = {max(t['symbol'] for t in tuned.values()):.4f}")
    print(f"core_amp_imbalance_db = {max(t['imbalance'] for t in tuned.values()):.4f}")
    print(f"core_gain_db = {min(t['gain'] for t in tuned.values()):.4f}")
    print(f"core_vtune_lo_v = {vtune['lo']:.4f}")
    print(f"core_vtune_hi_v = {vtune['hi']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"core failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
