# ----------------------------------------------------------------------------
# __init__.py   Measurement error and shared input checks
# ----------------------------------------------------------------------------

import numpy as np


class MeasurementError(ValueError):
    """An input that cannot be measured."""


def finite_array(values, name, minimum=1, flatten=False):
    """Return values as a 1-D float array, or raise MeasurementError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a numeric sequence") from error

    if flatten:
        array = array.ravel()
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains non-finite values")
    return array


def finite_number(value, name):
    """Return value as a finite float, or raise MeasurementError."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: {value!r} is not a number") from error

    if not np.isfinite(number):
        raise MeasurementError(f"{name}: {number} is not finite")
    return number
