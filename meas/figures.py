# ----------------------------------------------------------------------------
# figures.py   Band and transient figures of the four symbols
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasurementError, phase

STEP_DEG = 90.0

# First sideband of square-wave data between two symbols against the carrier
# that their mean leaves, 2/pi of difference over sum. Carrier rejection is
# quoted this way so that it reads like the model's square-wave figure.
SQUARE_SIDEBAND_DB = 20 * np.log10(2 / np.pi)

# the two symbols of one square wave on I and Q
SQUARE_PAIR = (1, 3)


def band_figures(ratios):
    """Worst figures of one band from V(RFOUT)/V(incident) per symbol and frequency.

    ratios has one row a symbol in map order and one column a frequency.
    """
    ratios = np.asarray(ratios, dtype=complex)
    if ratios.ndim != 2 or ratios.shape[0] != phase.SYMBOLS or ratios.shape[1] < 1:
        raise MeasurementError(f"ratios must be 4 symbols by frequencies, got shape {ratios.shape}")
    if not np.all(np.isfinite(ratios)) or np.any(ratios == 0):
        raise MeasurementError("ratios must be finite and non-zero")

    phases = np.degrees(np.angle(ratios))
    amplitudes = np.abs(ratios)
    columns = range(ratios.shape[1])
    return {
        "step":      max(phase.phase_step_error_deg(phases[:, f]) for f in columns),
        "symbol":    max(phase.symbol_phase_error_deg(phases[:, f]) for f in columns),
        "imbalance": max(phase.amplitude_imbalance_db(amplitudes[:, f]) for f in columns),
        "gain":      float(20 * np.log10(amplitudes.min())),
        "tuning":    float(np.mean([phase.tuning_error_deg(phases[:, f]) for f in columns])),
        "rejection": carrier_rejection_db(ratios),
    }


def carrier_rejection_db(ratios):
    """Worst carrier rejection of square-wave data over the frequencies of one band."""
    try:
        ratios = np.asarray(ratios, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError("ratios are not complex numbers") from error
    if ratios.ndim != 2 or ratios.shape[0] != phase.SYMBOLS or ratios.shape[1] < 1:
        raise MeasurementError(f"ratios must be 4 symbols by frequencies, got shape {ratios.shape}")

    first, second = SQUARE_PAIR
    pairs = [phase.pair_rejection_db(ratios[first, f], ratios[second, f]) for f in range(ratios.shape[1])]
    return float(min(pairs) + SQUARE_SIDEBAND_DB)


def worst_rejection_db(bands):
    """Worst carrier rejection over several bands of ratios."""
    bands = list(bands)
    if not bands:
        raise MeasurementError("no band to judge")
    return float(min(carrier_rejection_db(ratios) for ratios in bands))


def sequence_figures(sequence, measured):
    """Step error, amplitude spread and settling of a transient symbol sequence.

    sequence holds the symbol number (0 to 3) sent in each window, and measured
    the (amplitude, phase in degrees) taken there. Every step is judged against
    the symbols expected, so a late or wrong symbol shows as a large error.
    """
    sequence = list(sequence)
    measured = list(measured)
    if len(sequence) < 2 or len(measured) != len(sequence):
        raise MeasurementError(f"{len(measured)} measured windows for {len(sequence)} symbols")
    if set(sequence) != set(range(phase.SYMBOLS)):
        raise MeasurementError("the sequence must send every symbol")
    if sequence[-1] != sequence[0]:
        raise MeasurementError("the sequence must end on its first symbol")

    amplitudes = np.array([a for a, _ in measured], dtype=float)
    phases = np.array([p for _, p in measured], dtype=float)
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0) or not np.all(np.isfinite(phases)):
        raise MeasurementError("measured amplitudes must be positive and phases finite")

    offsets = phase.wrap_deg(phases - phases[0] - STEP_DEG * (np.array(sequence) - sequence[0]))
    steps = np.abs(phase.wrap_deg(np.diff(offsets)))
    first = {symbol: amplitudes[sequence.index(symbol)] for symbol in range(phase.SYMBOLS)}
    spread = 20 * np.log10(max(first.values()) / min(first.values()))
    return {
        "offsets": [float(x) for x in offsets],
        "step":    float(steps.max()),
        "spread":  float(spread),
        "settle":  float(abs(offsets[-1])),
    }
