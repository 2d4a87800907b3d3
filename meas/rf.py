# ----------------------------------------------------------------------------
# rf.py   Input match, power and 1 dB compression
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasurementError, finite_array, finite_number


def s11_db(zin, z0=50.0):
    """Input reflection of zin against z0, in dB."""
    z0 = finite_number(z0, "z0")
    if z0 <= 0:
        raise MeasurementError(f"z0 must be positive, got {z0}")

    zin = np.asarray(zin, dtype=complex)
    if zin.size == 0 or not np.all(np.isfinite(zin)):
        raise MeasurementError("zin is empty or not finite")
    if np.any(zin + z0 == 0):
        raise MeasurementError("zin equals -z0, so the reflection is unbounded")

    # A perfect match gives -inf rather than a floor value.
    with np.errstate(divide="ignore"):
        result = 20.0 * np.log10(np.abs((zin - z0) / (zin + z0)))
    return float(result) if result.ndim == 0 else result


def dbm(amplitude_volts, r=50.0):
    """Power of a sine of peak amplitude_volts into r, in dBm."""
    r = finite_number(r, "r")
    amplitude = np.asarray(amplitude_volts, dtype=float)
    if amplitude.size == 0 or not np.all(np.isfinite(amplitude)) or np.any(amplitude <= 0):
        raise MeasurementError(f"amplitude must be positive and finite, got {amplitude_volts}")
    if r <= 0:
        raise MeasurementError(f"r must be positive, got {r}")

    result = 10.0 * np.log10(amplitude**2 / (2.0 * r) / 1e-3)
    return float(result) if result.ndim == 0 else result


def p1db(pin_dbm, pout_dbm, small_signal_points=3):
    """Input and output 1 dB compression points of a stepped power record."""
    if small_signal_points < 1:
        raise MeasurementError(f"small_signal_points must be at least 1, got {small_signal_points}")
    pin = finite_array(pin_dbm, "pin_dbm", minimum=small_signal_points + 2)
    pout = finite_array(pout_dbm, "pout_dbm", minimum=small_signal_points + 2)
    if pin.size != pout.size:
        raise MeasurementError(f"pin_dbm has {pin.size} steps, pout_dbm has {pout.size}")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("input power does not rise at every step")

    # gain drop
    gain = pout - pin
    small_signal_gain = np.mean(gain[:small_signal_points])
    drop = small_signal_gain - gain

    compressed = np.flatnonzero(drop >= 1.0)
    if compressed.size == 0:
        raise MeasurementError(
            f"no 1 dB compression up to {pin[-1]:.2f} dBm in (drop {drop.max():.2f} dB)")
    k = int(compressed[0])
    if k < small_signal_points:
        raise MeasurementError(f"gain already 1 dB down at step {k}, inside the small-signal points")

    # interpolation in dB
    fraction = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    input_p1db = pin[k - 1] + fraction * (pin[k] - pin[k - 1])
    output_p1db = input_p1db + small_signal_gain - 1.0
    return float(input_p1db), float(output_p1db)
