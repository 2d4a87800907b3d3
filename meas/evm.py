# ----------------------------------------------------------------------------
# evm.py   Error vector magnitude of a QPSK symbol record
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from . import MeasurementError

# Gray map, symbol k at k * 90 degrees
IDEAL = np.array([1, 1j, -1, -1j])

RECORD_HEADER = ["symbol", "re", "im"]


def evm_pct(symbols, received, correct_phase=True):
    """RMS error vector over the RMS ideal symbol, in percent.

    symbols holds the symbol sent (0 to 3) and received the complex value taken
    for it. The received symbols are scaled to the RMS magnitude of the ideal
    ones, which is a power normalisation and not a least-squares gain, and
    with correct_phase turned by the best common phase.
    """
    symbols = _symbols(symbols)
    received = _received(received, symbols.size)

    missing = sorted(set(range(IDEAL.size)) - set(symbols.tolist()))
    if missing:
        raise MeasurementError(f"symbols {missing} never appear in the record")

    ideal = IDEAL[symbols]
    ideal_power = np.mean(np.abs(ideal) ** 2)
    received_power = np.mean(np.abs(received) ** 2)
    if not received_power > 0:
        raise MeasurementError("received symbols carry no power")

    # power normalisation
    scaled = received * math.sqrt(ideal_power / received_power)

    # best common phase
    if correct_phase:
        correlation = np.sum(scaled * np.conj(ideal))
        if correlation != 0:
            scaled = scaled * np.exp(-1j * np.angle(correlation))

    error_power = np.mean(np.abs(scaled - ideal) ** 2)
    return float(100 * math.sqrt(error_power / ideal_power))


def read_record(path):
    """Symbols sent and complex symbols received, from a 'symbol re im' record."""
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
    if numbered[0][1] != RECORD_HEADER:
        raise MeasurementError(f"{path}: header is {numbered[0][1]}, expected {RECORD_HEADER}")
    if len(numbered) < 2:
        raise MeasurementError(f"{path}: no symbol rows")

    symbols = []
    received = []
    for number, tokens in numbered[1:]:
        if len(tokens) != len(RECORD_HEADER):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} columns, header has {len(RECORD_HEADER)}")
        try:
            symbol = int(tokens[0])
            value = complex(float(tokens[1]), float(tokens[2]))
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if symbol not in range(IDEAL.size):
            raise MeasurementError(f"{path}:{number}: symbol {symbol} outside 0 to 3")
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasurementError(f"{path}:{number}: non-finite received symbol")
        symbols.append(symbol)
        received.append(value)

    return np.array(symbols), np.array(received)


def evm_from_record(path, correct_phase=True):
    """EVM in percent of a record file."""
    symbols, received = read_record(path)
    try:
        return evm_pct(symbols, received, correct_phase)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error


# -- Input checks -------------------------------------------------------------

def _symbols(symbols):
    array = np.asarray(symbols)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"symbols: expected a 1-D sequence, got shape {array.shape}")
    if array.dtype.kind not in "iu":
        raise MeasurementError(f"symbols: expected integers, got {array.dtype}")
    if array.min() < 0 or array.max() >= IDEAL.size:
        raise MeasurementError("symbols: values outside 0 to 3")
    return array.astype(int)


def _received(received, count):
    try:
        array = np.asarray(received, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError("received: not a numeric sequence") from error
    if array.ndim != 1 or array.size != count:
        raise MeasurementError(f"received: shape {array.shape}, expected {count} symbols")
    if not np.all(np.isfinite(array)):
        raise MeasurementError("received: contains non-finite values")
    return array
