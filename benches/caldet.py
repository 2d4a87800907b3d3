#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# caldet.py   Calibration detector alone, decision threshold and offset
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from fixture import DATA_EDGE, ROOT, SYMBOL_PERIOD, MeasurementError, environment, run_ngspice
from meas import decision, record
from meas.cputime import processor_seconds
import cal

# ----------------------------------------------------------------------------
# stimulus
# ----------------------------------------------------------------------------
# AMPOUT at -20 dBm in the low band is about 82 mV peak behind 150 ohm. The
# plus states carry 1 + excess times the power of the minus states, and each
# decision steps the excess across the detector's null, which the attenuator
# puts near 1.7 %.
FREQUENCY = 1.73e9
AMPLITUDE = 0.082
SOURCE_OHMS = 150
EXCESS = np.linspace(0.012, 0.022, 6)


def schedule(rounds):
    """Per state: (sign, reset, decision index); strobe times; record end.

    Each decision runs the cal bench's lead-in and rounds, then one state A
    with DRESET low in whose blanking it strobes.
    """
    period = SYMBOL_PERIOD
    order = cal.state_order(rounds) + [cal.STATES[0]]
    lead_in = 4 * cal.LEAD_IN_ROUNDS
    states = []
    strobes = []
    for k in range(len(EXCESS)):
        strobes.append((len(states) + len(order) - 1) * period + cal.STROBE_DELAY)
        states += [(sign, int(n < lead_in), k) for n, (_, _, sign) in enumerate(order)]
    return states, strobes, len(states) * period


def deck(env, rounds, name):
    vdd = env["vdd"]
    period = SYMBOL_PERIOD
    states, strobes, end = schedule(rounds)

    envelope = [AMPLITUDE * (math.sqrt(1 + EXCESS[k]) if sign else 1.0)
                for sign, _, k in states]
    points = [(0.0, envelope[0])]
    for n in range(1, len(envelope)):
        if envelope[n] != envelope[n - 1]:
            points += [(n * period, envelope[n - 1]), (n * period + DATA_EDGE, envelope[n])]
    envelope_wave = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)

    strobe_points = [(0.0, 0)]
    for time in strobes:
        strobe_points += [(time, 0), (time + DATA_EDGE, 1),
                          (time + cal.STROBE_WIDTH, 1), (time + cal.STROBE_WIDTH + DATA_EDGE, 0)]
    strobe_wave = " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in strobe_points)

    stop = end
    return f"""\
gleqa caldet alone
.include {env['header']}
.include {env['netlist']}

* supply and reference
Vdd    vdd     0  {vdd}
Iref   vdd     iref  50u
Xbias  iref nb vcg vcs vpair vp vdd 0 bias

* carrier from the gain stage impedance
Venv   env     0  pwl({envelope_wave})
Bcar   car     0  V = v(env) * sin(2 * 3.141592653589793 * {FREQUENCY} * time)
Rsrc   car     in {SOURCE_OHMS}

* control pins through 100 ohm
Vcal   callev  0  {vdd}
{cal.pwl("Vsign", "slev", vdd, [s[0] for s in states], period)}
{cal.pwl("Vreset", "rlev", vdd, [s[1] for s in states], period)}
Vstrb  strblev 0  pwl({strobe_wave})
Rcal   callev  cal      100
Rsign  slev    dsign    100
Rreset rlev    dreset   100
Rstrb  strblev dstrobe  100

Vsdet  vdd     sdeti 0
Rsdet  sdeti   sdet  1
Csdet  sdet    0     10p
Xdet   in cal dsign dreset dstrobe cmp nb vp sdet 0 caldet

.control
set wr_singlescale
set wr_vecnames
save v(cmp) v(xdet.intp) v(xdet.intn) i(vsdet)
tran 20p {stop:.6e} 0 {0.05 / FREQUENCY:.4e}
wrdata {name}.txt v(cmp) v(xdet.intp) v(xdet.intn) i(vsdet)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description="calibration detector alone")
    parser.add_argument("--rounds", type=int, default=cal.ROUNDS)
    args = parser.parse_args()
    env = environment()

    name = "caldet"
    folder = run_ngspice(env, name, deck(env, args.rounds, name))
    data = record.read_transient(folder / f"{name}.txt")
    _, strobes, _ = schedule(args.rounds)

    differences = []
    decisions = []
    for k, strobe in enumerate(strobes):
        result = decision.read_decision(data, strobe, strobe + cal.READ_DELAY,
                                        env["vdd"], "v(xdet.intp)", "v(xdet.intn)")
        differences.append(result["difference"])
        decisions.append(result["cmp"])
        print(f"excess {100 * EXCESS[k]:.2f} %: integrator {1e3 * result['difference']:+8.2f} mV, "
              f"cmp {result['cmp']}")

    # integrator null from its own output, comparator threshold from the flip
    gain = float(np.polyfit(EXCESS, differences, 1)[0])
    integrator_null = decision.zero_crossing(EXCESS, differences)
    flips = [k for k in range(len(decisions) - 1) if decisions[k] != decisions[k + 1]]
    if len(flips) != 1 or decisions[flips[0]] != 0:
        raise MeasurementError(f"decisions {decisions} do not flip once from 0 to 1")
    k = flips[0]
    flip = 0.5 * (EXCESS[k] + EXCESS[k + 1])
    supply = np.mean(data["i(vsdet)"]) * env["vdd"]

    print(f"integrator gain {1e3 * gain / 100:.2f} mV per % of excess")
    print(f"caldet_null_pct = {100 * integrator_null:.4f}")
    print(f"caldet_flip_pct = {100 * flip:.4f}")
    print(f"caldet_comparator_mv = {1e3 * gain * (flip - integrator_null):.3f}")
    print(f"caldet_gain_mv_per_pct = {1e3 * gain / 100:.3f}")
    print(f"caldet_power_mw = {1e3 * supply:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"caldet failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
