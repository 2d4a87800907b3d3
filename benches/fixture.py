# ----------------------------------------------------------------------------
# fixture.py   Gleqa test fixture and ngspice runner for command benches
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasurementError  # noqa: E402

# ----------------------------------------------------------------------------
# bands and symbols
# ----------------------------------------------------------------------------
BANDS = {
    "lo": {"band": 0, "freqs": (1.70e9, 1.73e9, 1.76e9)},
    "hi": {"band": 1, "freqs": (2.40e9, 2.44e9, 2.48e9)},
}

# Gray map, one row a symbol: (I, Q), output +90 degrees a row
SYMBOLS = ((1, 0), (1, 1), (0, 1), (0, 0))

# tt band-centre trim on the extracted core (0.636 V and 0.641 V), used for
# every untuned figure
VTUNE_UNTUNED = 0.64

SYMBOL_PERIOD = 1 / 28e6

# data pin edges
DATA_EDGE = 100e-12


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not run by signoff, missing " + ", ".join(missing))
    return {
        "header":  os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir":     Path(os.environ["SIGNOFF_DIR"]),
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
        "corner":  os.environ.get("SIGNOFF_CORNER", "?"),
    }


def circuit(env, band, vtune, data_sources):
    """The chip between its bench parts: 50 ohm source and load, IREF, data.

    data_sources holds the lines that drive the nodes ilev, qlev.
    """
    top = ROOT / "spice" / "gleqa.spice"
    return f"""\
.include {env['header']}
.include {env['netlist']}
.include {top}

* supply and reference
Vdd    vdd   0     {env['vdd']}
Iref   vdd   iref  50u

* tuning and band pins
Vtune  vtune 0     {vtune}
Vband  blev  0     {band * env['vdd']}
Rband  blev  band  100

* data pins through 100 ohm
{data_sources}
Ri     ilev  i     100
Rq     qlev  q     100

* device under test
Rcal   cal   0     100
Xdut   rfin  rfout i q band vtune iref cal vdd 0 gleqa
Rload  rfout 0     50
"""


def pwl_sources(vdd, schedule):
    """PWL for I and Q with 100 ps edges from a list of (time, symbol)."""
    waves = []
    for bit in range(2):
        value = SYMBOLS[schedule[0][1]][bit] * vdd
        points = [(0.0, value)]
        for time, symbol in schedule[1:]:
            new = SYMBOLS[symbol][bit] * vdd
            points += [(time, value), (time + DATA_EDGE, new)]
            value = new
        waves.append(" ".join(f"{t:.6e} {v:.4f}" for t, v in points))
    return (f"Vi     ilev  0     pwl({waves[0]})\n"
            f"Vq     qlev  0     pwl({waves[1]})")


def run_ngspice(env, name, deck):
    """Write DECK as NAME.sp in the run folder and simulate it in batch."""
    folder = env["dir"]
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal"))
           or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise MeasurementError(f"ngspice failed on {path.name}: {detail}")
    return folder
