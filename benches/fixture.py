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
from meas.codes import nearest_code  # noqa: E402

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

# Every operating point of the whole circuit fails its first Newton
# iterations from zero and is found by gmin stepping, at about 170
# iterations. A deck that has no nodesets starts there.
OP_OPTIONS = ".option noopiter\n"

# Whole-circuit transients integrate by the trapezoidal rule with at most
# 1/25 of a carrier cycle a step. Gear at 1/50, used before, gave the same
# phase step errors within 0.005 deg at every corner in both bands, at twice
# the time points (design note 2.6).
TRAN_OPTIONS = ".option method=trap\n"
TRAN_CYCLES = 0.04


def tran_command(stop, freq, start_step="2p"):
    """The tran line of a whole-circuit transient at carrier FREQ."""
    return f"tran {start_step} {stop:.6e} 0 {TRAN_CYCLES / freq:.4e}\n"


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


# DAC code width and the detector control pins
CODE_BITS = 10
CONTROLS  = ("cal", "dsign", "dreset", "dstrobe")


def held_low(names=CONTROLS):
    """Control pins held at VSS through 100 ohm."""
    return "\n".join(f"R{name:<6} {name:<7} 0     100" for name in names)


def code_pins(vdd, code):
    """DACEN and CODE pins through 100 ohm; None holds the DAC off."""
    if code is None:
        lines = ["Rdacen dacen   0     100"]
        bits = [0] * CODE_BITS
    else:
        if not 0 <= code < 2 ** CODE_BITS:
            raise MeasurementError(f"DAC code {code} outside 0 to {2 ** CODE_BITS - 1}")
        lines = [f"Vdacen enlev   0     {vdd}", "Rdacen enlev   dacen 100"]
        bits = [(code >> k) & 1 for k in range(CODE_BITS)]
    for k, bit in enumerate(bits):
        lines.append(f"Vc{k:<4} c{k}lev  0     {bit * vdd}")
        lines.append(f"Rc{k:<4} c{k}lev  c{k}    100")
    return "\n".join(lines)


CODE_NETS = " ".join(f"c{k}" for k in range(CODE_BITS))


def circuit(env, band, vtune, data_sources, controls=None, code=None):
    """The chip between its bench parts: 50 ohm source and load, IREF, data.

    data_sources holds the lines that drive the nodes ilev, qlev, and controls
    those that drive cal, dsign, dreset and dstrobe (held low by default).
    With a DAC code, DACEN is high and the VTUNE pin is left to the DAC;
    without one, the DAC is off and VTUNE comes from a source.
    """
    top = ROOT / "spice" / "gleqa.spice"
    tune = f"Vtune  vtune 0     {vtune}" if code is None else "* VTUNE driven by the DAC"
    return f"""\
.include {env['header']}
.include {env['netlist']}
.include {top}

* supply and reference
Vdd    vdd   0     {env['vdd']}
Iref   vdd   iref  50u

* tuning and band pins
{tune}
{code_pins(env['vdd'], code)}
Vband  blev  0     {band * env['vdd']}
Rband  blev  band  100

* data pins through 100 ohm
{data_sources}
Ri     ilev  i     100
Rq     qlev  q     100

* calibration pins
{held_low() if controls is None else controls}
Ccmp   cmp   0     20f

* device under test
Xdut   rfin  rfout i q band vtune iref cal dacen {CODE_NETS} dsign dreset dstrobe cmp vdd 0 gleqa
Rload  rfout 0     50
"""


def dac_code(env, vtune, tag="dac_code", temp=None):
    """The generator code whose output lies nearest VTUNE at this corner.

    Operating points of the bias block and the generator alone. On a mismatch
    sample the generator alone draws other values than in the whole circuit,
    because the draws follow the order of the devices, so there the code is
    only a first guess (meas.codes and the temperature bench). A temperature
    other than the corner's is set by ngspice's temp option. Returns (code,
    output in volts).
    """
    top = 2 ** CODE_BITS - 1

    def outputs(codes, name):
        lines = [] if temp is None else [f"option temp={temp}"]
        for index, code in enumerate(codes):
            for k in range(CODE_BITS):
                lines.append(f"alter Vc{k} dc = {((code >> k) & 1) * env['vdd']}")
            lines += ["op", f"let out{index} = v(vtune)", f"echo \"dac output {code} $&out{index}\"",
                      "destroy all"]
        deck = (f"gleqa {name}\n.include {env['header']}\n.include {env['netlist']}\n"
                f"Vdd    vdd   0     {env['vdd']}\nIref   vdd   iref  50u\n"
                f"Xbias  iref  nb    vcg   vcs   vpair vp vdd 0 bias\n"
                f"{code_pins(env['vdd'], 0)}\n"
                f"Xdac   dacen {CODE_NETS} vtune pin nb vdd 0 tunedac\n"
                "Cvt    vtune 0     0.25p\n"
                ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
        folder = run_ngspice(env, name, deck)
        found = {}
        for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) == 4 and words[:2] == ["dac", "output"]:
                found[int(words[2])] = float(words[3])
        if sorted(found) != sorted(codes):
            raise MeasurementError(f"{name}: DAC outputs for {sorted(found)}, expected {sorted(codes)}")
        return found

    ends = outputs([0, top], f"{tag}_ends")
    if not ends[0] < vtune < ends[top]:
        raise MeasurementError(f"VTUNE {vtune:.4f} V outside the DAC range "
                               f"{ends[0]:.4f} V to {ends[top]:.4f} V")

    # The transfer bends, so the straight-line guess can land some codes away.
    runs = []

    def near(codes):
        runs.append(codes)
        return outputs(codes, f"{tag}_near{len(runs)}")

    guess = round((vtune - ends[0]) / (ends[top] - ends[0]) * top)
    return nearest_code(near, vtune, top, guess)


def start_point(env, name, netlist, setup=()):
    """Nodesets from one operating point of NETLIST, for the AC decks after it.

    From them Newton reaches each operating point of the same circuit in
    about 25 iterations, and to the same solution within 2 ppm. The file is
    written once in the run folder and read by every later deck of the run.
    """
    path = env["dir"] / f"{name}.ns"
    if path.is_file():
        return path
    lines = [*setup, "op", f"wrnodev {name}.ic"]
    deck = (f"gleqa start point {name}\n" + netlist + OP_OPTIONS
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    folder = run_ngspice(env, name, deck)
    written = folder / f"{name}.ic"
    nodes = [line for line in written.read_text().splitlines()
             if line.startswith(".ic v(")] if written.is_file() else []
    if not nodes:
        raise MeasurementError(f"{name}: ngspice wrote no node voltages")
    path.write_text("".join(f".nodeset {line[4:]}\n" for line in nodes))
    return path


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
    errors = folder / f"{name}.err"

    # Notes on stderr, such as gmin stepping, once split an echoed line of
    # stdout in two, so the two streams go to separate files.
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal"))
           or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise MeasurementError(f"ngspice failed on {path.name}: {detail}")
    return folder
