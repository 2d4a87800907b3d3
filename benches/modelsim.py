# ----------------------------------------------------------------------------
# modelsim.py   Parameters and Icarus runs of the real-number model
# ----------------------------------------------------------------------------

import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import MeasurementError, finite_array, finite_number  # noqa: E402

MODEL   = ROOT / "model" / "gleqa_model.sv"
HARNESS = ROOT / "model" / "gleqa_model_tb.sv"
LOGIC   = ROOT / "rtl" / "gleqa_ctrl.sv"

INCLUDE_NAME = "gleqa_model_params.svh"

PAIRS       = 2
SYMBOL_SET  = range(4)
TRANSITIONS = [(a, b) for a in SYMBOL_SET for b in SYMBOL_SET if a != b]


# ----------------------------------------------------------------------------
# parameter sets
# ----------------------------------------------------------------------------
def ideal_params(freq_lo=1.73e9, freq_hi=2.44e9):
    """Unit gain, exact 90 degree steps, no compression and a 50 ps transition."""
    levels = [-30.0, -12.0]

    def band(number, freq):
        return {"band": number, "freq": freq,
                "symbols": [cmath.rect(1.0, math.radians(90.0 * k)) for k in SYMBOL_SET],
                "pairs": [{"gain_db": [0.0] * len(levels), "phase_deg": [0.0] * len(levels)}
                          for _ in range(PAIRS)],
                "tau_s": {pair: 50e-12 for pair in TRANSITIONS}}

    return {"corner": "ideal", "levels_dbm": levels,
            "bands": {"lo": band(0, freq_lo), "hi": band(1, freq_hi)}}


def _number(value, name):
    if isinstance(value, bool):
        raise MeasurementError(f"{name}: {value!r} is not a number")
    return finite_number(value, name)


def _item(mapping, key, name):
    if not isinstance(mapping, dict):
        raise MeasurementError(f"{name}: expected a dict, got {type(mapping).__name__}")
    if key not in mapping:
        raise MeasurementError(f"{name}: missing key '{key}'")
    return mapping[key]


def _table(values, count, name):
    if isinstance(values, (str, bytes, dict)):
        raise MeasurementError(f"{name}: expected a list of numbers")
    table = finite_array(values, name)
    if table.size != count:
        raise MeasurementError(f"{name}: {table.size} values, expected {count}")
    return [float(value) for value in table]


def check_params(params):
    """Validated copy of a parameter set, with G, A(k) and phi(k) per band."""
    corner = str(_item(params, "corner", "params"))
    if not corner or not corner.replace("_", "").isalnum():
        raise MeasurementError(f"params: corner '{corner}' is not a plain name")

    levels = _item(params, "levels_dbm", "params")
    if isinstance(levels, (str, bytes, dict)):
        raise MeasurementError("levels_dbm: expected a list of numbers")
    levels = [float(level) for level in finite_array(levels, "levels_dbm", minimum=2)]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasurementError(f"levels_dbm: not strictly ascending: {levels}")

    bands = _item(params, "bands", "params")
    if not isinstance(bands, dict):
        raise MeasurementError("bands: expected a dict of bands")
    checked = {}
    for band_name, band in bands.items():
        where = f"bands.{band_name}"
        number = _item(band, "band", where)
        if number not in (0, 1) or isinstance(number, bool):
            raise MeasurementError(f"{where}.band: {number!r}, expected 0 or 1")
        if number in checked:
            raise MeasurementError(f"{where}.band: band {number} given twice")

        freq = _number(_item(band, "freq", where), f"{where}.freq")
        if freq <= 0:
            raise MeasurementError(f"{where}.freq: {freq} is not positive")

        # symbols, split into G, A(k) and phi(k)
        symbols = _item(band, "symbols", where)
        if isinstance(symbols, (str, bytes, dict)) or len(symbols) != 4:
            raise MeasurementError(f"{where}.symbols: expected four complex gains")
        gains = []
        for k, value in enumerate(symbols):
            try:
                value = complex(value)
            except (TypeError, ValueError) as error:
                raise MeasurementError(f"{where}.symbols[{k}]: {value!r} is not a number") from error
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise MeasurementError(f"{where}.symbols[{k}]: not finite")
            if abs(value) == 0:
                raise MeasurementError(f"{where}.symbols[{k}]: zero amplitude")
            gains.append(value)
        gain = sum(abs(value) for value in gains) / 4

        # level tables of the two pairs
        pairs = _item(band, "pairs", where)
        if isinstance(pairs, (str, bytes, dict)) or len(pairs) != PAIRS:
            raise MeasurementError(f"{where}.pairs: expected two pair tables")
        tables = []
        for p, pair in enumerate(pairs):
            tables.append({
                "gain_db": _table(_item(pair, "gain_db", f"{where}.pairs[{p}]"),
                                  len(levels), f"{where}.pairs[{p}].gain_db"),
                "phase_deg": _table(_item(pair, "phase_deg", f"{where}.pairs[{p}]"),
                                    len(levels), f"{where}.pairs[{p}].phase_deg")})

        # transition time constants, all twelve ordered pairs
        taus = _item(band, "tau_s", where)
        if not isinstance(taus, dict):
            raise MeasurementError(f"{where}.tau_s: expected a dict keyed by (from, to)")
        extra = set(taus) - set(TRANSITIONS)
        if extra:
            raise MeasurementError(f"{where}.tau_s: unknown transitions {sorted(extra, key=str)}")
        tau = {}
        for pair in TRANSITIONS:
            if pair not in taus:
                raise MeasurementError(f"{where}.tau_s: missing transition {pair}")
            tau[pair] = _number(taus[pair], f"{where}.tau_s{pair}")
            if tau[pair] <= 0:
                raise MeasurementError(f"{where}.tau_s{pair}: {tau[pair]} is not positive")

        checked[number] = {
            "name": band_name, "freq": freq, "gain": gain,
            "amplitude": [abs(value) / gain for value in gains],
            "phase_deg": [math.degrees(cmath.phase(value)) for value in gains],
            "pairs": tables, "tau_s": tau}

    if sorted(checked) != [0, 1]:
        raise MeasurementError(f"bands: band numbers {sorted(checked)}, expected 0 and 1")
    return {"corner": corner, "levels_dbm": levels, "bands": checked}


# ----------------------------------------------------------------------------
# generated include
# ----------------------------------------------------------------------------
def _real(value):
    return repr(float(value))


def _function(name, arguments, cases, comment=None):
    lines = [f"    // {comment}"] if comment else []
    lines.append(f"    function automatic real {name}({arguments});")
    lines += cases
    lines += ["        return 0.0;", "    endfunction", ""]
    return lines


def write_include(path, params):
    """Write the parameter package of one corner for gleqa_model.sv."""
    checked = check_params(params)
    levels = checked["levels_dbm"]
    bands = checked["bands"]

    lines = [
        f"// Generated by benches/modelsim.py for corner {checked['corner']}. Not to be edited.",
        "",
        "package gleqa_model_params;",
        "",
        f"    localparam int LEVEL_COUNT = {len(levels)};",
        "",
    ]

    cases = ["        case (index)"]
    cases += [f"            {n}: return {_real(level)};" for n, level in enumerate(levels)]
    cases += ["        endcase"]
    lines += _function("level_point_dbm", "input int index", cases, "stepped carrier levels (dBm)")

    cases = ["        case (band)"]
    cases += [f"            {b}: return {_real(bands[b]['freq'])};" for b in (0, 1)]
    cases += ["        endcase"]
    lines += _function("carrier_freq", "input int band", cases, "carrier (Hz)")

    cases = ["        case (band)"]
    cases += [f"            {b}: return {_real(bands[b]['gain'])};" for b in (0, 1)]
    cases += ["        endcase"]
    lines += _function("gain", "input int band", cases, "G, mean symbol gain")

    for name, key, comment in (("amplitude", "amplitude", "A(k), symbol gain over G"),
                               ("phase_deg", "phase_deg", "phi(k) (deg)")):
        cases = ["        case (4 * band + symbol)"]
        for b in (0, 1):
            cases += [f"            {4 * b + k}: return {_real(bands[b][key][k])};"
                      f"    // {bands[b]['name']}, symbol {90 * k}" for k in SYMBOL_SET]
        cases += ["        endcase"]
        lines += _function(name, "input int band, input int symbol", cases, comment)

    for name, key, comment in (("pair_gain_db", "gain_db", "gain change of a pair against level (dB)"),
                               ("pair_phase_deg", "phase_deg", "phase change of a pair against level (deg)")):
        cases = []
        for b in (0, 1):
            for p in range(PAIRS):
                cases += [f"        if (band == {b} && pair == {p})", "            case (index)"]
                cases += [f"                {n}: return {_real(value)};"
                          for n, value in enumerate(bands[b]["pairs"][p][key])]
                cases += ["            endcase"]
        lines += _function(name, "input int band, input int pair, input int index", cases, comment)

    cases = ["        case (16 * band + 4 * from_symbol + to_symbol)"]
    for b in (0, 1):
        cases += [f"            {16 * b + 4 * a + c}: return {_real(bands[b]['tau_s'][(a, c)])};"
                  f"    // {bands[b]['name']}, {90 * a} to {90 * c}" for a, c in TRANSITIONS]
    cases += ["        endcase"]
    lines += _function("transition_tau", "input int band, input int from_symbol, input int to_symbol",
                       cases, "transition time constant (s)")

    lines += ["endpackage", ""]
    Path(path).write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def icarus(folder, name, sources, top, plusargs=()):
    """Compile sources with iverilog into folder and run vvp there, return its log."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} not found on PATH")

    image = folder / f"{name}.vvp"
    compile_log = folder / f"{name}.compile.log"
    command = ["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(image)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    compile_log.write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"(^|: )(error|sorry)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or bad or not image.exists():
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise MeasurementError(f"iverilog failed on {top}: {detail}")

    run_log = folder / f"{name}.log"
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    run_log.write_text(text)
    bad = [line for line in text.splitlines()
           if line.lstrip().upper().startswith(("ERROR", "FATAL", "WARNING", "SORRY"))]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise MeasurementError(f"vvp failed on {top}: {detail}")
    return text


# ----------------------------------------------------------------------------
# model runs
# ----------------------------------------------------------------------------
def _schedule_lines(schedule):
    try:
        rows = [(float(time_s), i, q) for time_s, i, q in schedule]
    except (TypeError, ValueError) as error:
        raise MeasurementError("schedule: rows must be (time_s, i, q)") from error
    if not rows:
        raise MeasurementError("schedule: empty")
    lines = []
    previous = None
    for n, (time_s, i, q) in enumerate(rows):
        if not math.isfinite(time_s) or time_s < 0:
            raise MeasurementError(f"schedule row {n}: time {time_s} is not a finite time >= 0")
        if previous is None and time_s != 0:
            raise MeasurementError("schedule: the first row must be at t = 0")
        if previous is not None and time_s <= previous:
            raise MeasurementError(f"schedule row {n}: time {time_s} does not rise")
        if i not in (0, 1) or q not in (0, 1):
            raise MeasurementError(f"schedule row {n}: bits {i!r}, {q!r} are not 0 or 1")
        lines.append(f"{time_s!r} {int(i)} {int(q)}")
        previous = time_s
    return "\n".join(lines) + "\n"


def read_record(path, freq, stop_s, points_per_cycle):
    """Model record as arrays, checked for length and a uniform time step."""
    path = Path(path)
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            # NumPy's own parser, because a PRBS-9 period holds 700 000 rows
            table = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError as error:
        raise MeasurementError(f"{path}: record not found") from error
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable record ({error})") from error

    if header != ["time", "rfout", "incident"]:
        raise MeasurementError(f"{path}: header is not 'time rfout incident'")
    if table.shape[1] != 3:
        raise MeasurementError(f"{path}: {table.shape[1]} columns, expected 3")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite value")

    step = 1.0 / (freq * points_per_cycle)
    expected = math.ceil(stop_s / step - 1e-6) + 1
    time = table[:, 0]
    if time.size != expected:
        raise MeasurementError(f"{path}: {time.size} samples, expected {expected}")
    if np.max(np.abs(time - step * np.arange(time.size))) > 1e-3 * step:
        raise MeasurementError(f"{path}: samples are not uniform at {step:.6g} s")
    return {"time": time, "rfout": table[:, 1], "incident": table[:, 2]}


def read_symbols(path):
    """Symbol changes of a logic run, (time_s, symbol) with the time rising."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read symbol record ({error})") from error
    if lines[0].split() != ["time_s", "symbol"]:
        raise MeasurementError(f"{path}: header is not 'time_s symbol'")
    changes = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            time_s, symbol = float(fields[0]), int(fields[1])
        except (IndexError, ValueError) as error:
            raise MeasurementError(f"{path}:{number}: unreadable line '{line}'") from error
        if len(fields) != 2 or symbol not in SYMBOL_SET or not math.isfinite(time_s):
            raise MeasurementError(f"{path}:{number}: unreadable line '{line}'")
        if changes and time_s <= changes[-1][0]:
            raise MeasurementError(f"{path}:{number}: time does not rise")
        changes.append((time_s, symbol))
    if not changes:
        raise MeasurementError(f"{path}: no symbol changes")
    return changes


def run(folder, params, band_name, level_dbm, stop_s, schedule=None, mode=None, symbols=None,
        points_per_cycle=32):
    """Run the model in folder on a schedule of (time_s, i, q) or on the symbol logic.

    mode 1 is PRBS-9 and mode 2 the square wave, for the given number of symbols.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    checked = check_params(params)
    numbers = {band["name"]: number for number, band in checked["bands"].items()}
    if band_name not in numbers:
        raise MeasurementError(f"band '{band_name}' is not in the parameter set")
    number = numbers[band_name]
    freq = checked["bands"][number]["freq"]

    level_dbm = _number(level_dbm, "level_dbm")
    stop_s = _number(stop_s, "stop_s")
    if stop_s <= 0:
        raise MeasurementError(f"stop_s: {stop_s} is not positive")
    if isinstance(points_per_cycle, bool) or not isinstance(points_per_cycle, int) \
            or points_per_cycle < 4:
        raise MeasurementError(f"points_per_cycle: {points_per_cycle!r}, expected an integer >= 4")

    for stale in ("record.txt", "symbols.txt", "schedule.txt"):
        (folder / stale).unlink(missing_ok=True)
    write_include(folder / INCLUDE_NAME, params)
    plusargs = [f"+band={number}", f"+level_dbm={level_dbm!r}", f"+stop_s={stop_s!r}",
                f"+points_per_cycle={points_per_cycle}", "+record=record.txt"]

    # stimulus
    if (schedule is None) == (mode is None):
        raise MeasurementError("give either a schedule or a logic mode")
    if schedule is not None:
        if symbols is not None:
            raise MeasurementError("symbols belongs to a logic mode, not to a schedule")
        (folder / "schedule.txt").write_text(_schedule_lines(schedule))
        plusargs.append("+schedule=schedule.txt")
    else:
        if mode not in (1, 2) or isinstance(mode, bool):
            raise MeasurementError(f"mode: {mode!r}, expected 1 (PRBS-9) or 2 (square wave)")
        if isinstance(symbols, bool) or not isinstance(symbols, int) or symbols < 1:
            raise MeasurementError(f"symbols: {symbols!r}, expected a positive integer")
        plusargs += [f"+mode={mode}", f"+symbols={symbols}", "+symbol_record=symbols.txt"]

    log = icarus(folder, "model", [MODEL, LOGIC, HARNESS], "gleqa_model_tb", plusargs)
    if "model run finished" not in log:
        raise MeasurementError("model run did not finish")

    result = read_record(folder / "record.txt", freq, stop_s, points_per_cycle)
    if mode is not None:
        result["symbols"] = read_symbols(folder / "symbols.txt")
    return result
