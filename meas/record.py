# ----------------------------------------------------------------------------
# record.py   Readers for ngspice wrdata records
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from . import MeasurementError


# -- Public readers -----------------------------------------------------------

def read_transient(path):
    """Read a transient record into real arrays keyed by vector name."""
    names, table = _read_table(path, "time", minimum_rows=2)

    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasurementError(f"{path}: duplicate vector names {duplicates}")

    return {name: table[:, column] for column, name in enumerate(names)}


def read_ac(path):
    """Read an AC record into complex arrays keyed by vector name."""
    names, table = _read_table(path, "frequency", minimum_rows=1)

    vectors = names[1:]
    if len(vectors) % 2:
        raise MeasurementError(
            f"{path}: {len(vectors)} vector columns, expected real and imaginary pairs")

    record = {"frequency": table[:, 0]}
    for column in range(1, len(names), 2):
        name = names[column]
        if names[column + 1] != name or name in record:
            raise MeasurementError(
                f"{path}: columns {column + 1} and {column + 2} "
                f"('{name}', '{names[column + 1]}') are not one complex vector")
        record[name] = table[:, column] + 1j * table[:, column + 1]

    return record


# -- Table parsing ------------------------------------------------------------

def core_netlist(folder):
    """Which netlist of the core a signoff run simulated, from its netlists folder.

    signoff names a schematic netlist CELL.schematic.spice and an extracted
    one CELL.spice. A folder with no netlist of the core, or with both kinds,
    fails.
    """
    folder = Path(folder)
    cores = sorted(path.name for path in folder.glob("core.*spice"))
    if not cores:
        raise MeasurementError(f"{folder} holds no netlist of the core")
    schematic = [name for name in cores if name.endswith(".schematic.spice")]
    if len(schematic) == len(cores):
        return "schematic"
    if schematic:
        raise MeasurementError(f"{folder} holds both a schematic and another netlist of the core: {cores}")
    return "extracted core"


def _read_table(path, scale, minimum_rows):
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError as error:
        raise MeasurementError(f"{path}: record not found") from error
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read record ({error})") from error

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: empty record")

    # header
    names = numbered[0][1]
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if names[0] != scale:
        raise MeasurementError(f"{path}: scale is '{names[0]}', expected '{scale}'")
    if len(names) < 2:
        raise MeasurementError(f"{path}: header names no vector after '{scale}'")

    # data rows
    rows = []
    for number, tokens in numbered[1:]:
        if len(tokens) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} columns, header has {len(names)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error

    if len(rows) < minimum_rows:
        raise MeasurementError(
            f"{path}: {len(rows)} data rows, at least {minimum_rows} needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasurementError(f"{path}: non-finite value in data row {row + 1}")

    falling = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if falling.size:
        raise MeasurementError(
            f"{path}: {scale} does not rise after data row {falling[0] + 1}")

    return names, table


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
