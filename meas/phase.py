# ----------------------------------------------------------------------------
# phase.py   Phase and amplitude errors of the four symbols
# ----------------------------------------------------------------------------

import math

import numpy as np

from . import MeasurementError, finite_array

SYMBOLS  = 4
STEP_DEG = 90.0


# -- Angle helpers ------------------------------------------------------------

def wrap_deg(x):
    """Wrap angles in degrees to (-180, 180]."""
    angles = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(angles)):
        raise MeasurementError("wrap_deg: non-finite angle")

    wrapped = 180.0 - np.mod(180.0 - angles, 360.0)

    # Rounding in mod can return 360 and land exactly on -180, so fold it back to +180.
    wrapped = np.where(wrapped <= -180.0, wrapped + 360.0, wrapped)
    return float(wrapped) if wrapped.ndim == 0 else wrapped


def worst(values):
    """Return the value of largest magnitude, sign kept."""
    array = finite_array(values, "worst", flatten=True)
    return float(array[np.argmax(np.abs(array))])


# -- Phase errors -------------------------------------------------------------

def step_errors_deg(phases):
    """Signed errors of the four cyclic 90 degree steps, in map order."""
    phases = _four(phases)
    return wrap_deg(np.roll(phases, -1) - phases) - STEP_DEG


def phase_step_error_deg(phases):
    """Largest magnitude of the four step errors."""
    return float(np.max(np.abs(step_errors_deg(phases))))


def tuning_error_deg(phases):
    """Signed step error that the VTUNE search drives to zero."""
    e01, e12, e23, e30 = step_errors_deg(phases)

    # Positive when symbol 90 sits more than 90 degrees after symbol 0.
    # The four terms are averaged as angles: with the network untuned, symbol 90
    # lands on symbol 0 and a plain mean would jump by 90 degrees there.
    terms = np.radians([e01, -e12, e23, -e30])
    return float(np.degrees(np.angle(np.mean(np.exp(1j * terms)))))


def symbol_phase_error_deg(phases):
    """Largest deviation of a symbol from the ideal grid at its mean offset."""
    deviations = _four(phases) - STEP_DEG * np.arange(SYMBOLS)

    resultant = np.mean(np.exp(1j * np.radians(deviations)))
    if abs(resultant) < 1e-9:
        raise MeasurementError("symbol phases have no defined circular mean")
    mean = np.degrees(np.angle(resultant))

    return float(np.max(np.abs(wrap_deg(deviations - mean))))


# -- Amplitude ----------------------------------------------------------------

def amplitude_imbalance_db(amplitudes):
    """Ratio of largest to smallest symbol amplitude, in dB."""
    amplitudes = finite_array(amplitudes, "amplitudes", minimum=2)
    if np.any(amplitudes <= 0):
        raise MeasurementError(f"amplitudes must be positive, got {amplitudes.tolist()}")
    return float(20.0 * np.log10(amplitudes.max() / amplitudes.min()))


# -- Carrier rejection --------------------------------------------------------

def pair_rejection_db(first, second):
    """Difference over sum of two opposite symbols, in dB.

    Two exactly opposite symbols leave no carrier and give infinity.
    """
    try:
        first, second = complex(first), complex(second)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"symbols {first!r} and {second!r} are not numbers") from error
    if not all(np.isfinite([first.real, first.imag, second.real, second.imag])):
        raise MeasurementError("symbols must be finite")

    difference, total = abs(first - second), abs(first + second)
    if difference == 0:
        raise MeasurementError("the two symbols are equal, so there is no modulation")
    if total == 0:
        return math.inf
    return float(20.0 * np.log10(difference / total))


def _four(phases):
    phases = finite_array(phases, "phases", minimum=SYMBOLS)
    if phases.size != SYMBOLS:
        raise MeasurementError(f"phases: {phases.size} values, expected {SYMBOLS}")
    return phases
