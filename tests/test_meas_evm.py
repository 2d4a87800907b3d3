# ----------------------------------------------------------------------------
# test_meas_evm.py   Tests of the EVM measurement
# ----------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.evm import evm_from_record, evm_pct, read_record

SYMBOLS = [0, 1, 2, 3, 2, 0, 3, 1]
IDEAL   = np.array([1, 1j, -1, -1j])[SYMBOLS]


def turned(degrees):
    return IDEAL * cmath.exp(1j * math.radians(degrees))


# -- Records ------------------------------------------------------------------

def test_read_record(cases):
    symbols, received = read_record(cases / "evm_rotated.txt")

    assert symbols.tolist() == SYMBOLS
    assert np.allclose(received, turned(10.0), atol=1e-8)


def test_ideal_record(cases):
    assert evm_from_record(cases / "evm_ideal.txt") == pytest.approx(0.0, abs=1e-6)
    assert evm_from_record(cases / "evm_ideal.txt", correct_phase=False) == pytest.approx(0.0, abs=1e-6)


def test_rotated_record(cases):
    # A least-squares gain would give sin 10 deg = 17.36%.
    without = evm_from_record(cases / "evm_rotated.txt", correct_phase=False)
    assert without == pytest.approx(200 * math.sin(math.radians(5.0)), abs=0.01)
    assert without == pytest.approx(17.43, abs=0.01)

    assert evm_from_record(cases / "evm_rotated.txt") == pytest.approx(0.0, abs=1e-6)


def test_one_symbol_record_fails(cases):
    # One symbol repeated has no error after normalisation.
    with pytest.raises(MeasurementError, match="never appear"):
        evm_from_record(cases / "evm_one_symbol.txt")


@pytest.mark.parametrize("name", [
    "missing.txt",
    "empty.txt",
    "evm_no_header.txt",
    "evm_garbled.txt",
    "evm_short_row.txt",
    "evm_nan.txt",
    "evm_symbol_range.txt",
    "evm_zero_power.txt",
    "evm_one_symbol.txt",
    "evm_three_symbols.txt",
])
def test_bad_record_fails(cases, name):
    with pytest.raises(MeasurementError):
        evm_from_record(cases / name)


# -- Arrays -------------------------------------------------------------------

def test_gain_is_normalised():
    assert evm_pct(SYMBOLS, 0.5 * IDEAL, correct_phase=False) == pytest.approx(0.0, abs=1e-9)


def test_rotation_sign_does_not_matter():
    plus = evm_pct(SYMBOLS, turned(10.0), correct_phase=False)
    minus = evm_pct(SYMBOLS, turned(-10.0), correct_phase=False)

    assert plus == pytest.approx(17.43, abs=0.01)
    assert minus == pytest.approx(plus, abs=1e-9)


def test_one_symbol_off_by_10_degrees():
    received = [1, cmath.exp(1j * math.radians(100.0)), -1, -1j]

    # one error vector of 2 sin 5 deg among four symbols of unit power
    assert evm_pct([0, 1, 2, 3], received, correct_phase=False) == pytest.approx(8.716, abs=0.01)

    # The common phase atan(sin 10 / (3 + cos 10)) = 2.495 deg splits the
    # error: 3 (2 sin 1.248)^2 + (2 sin 3.752)^2 over 4 gives 7.553%.
    assert evm_pct([0, 1, 2, 3], received) == pytest.approx(7.553, abs=0.01)


def test_bad_arrays_fail():
    with pytest.raises(MeasurementError):
        evm_pct(SYMBOLS[:-1], IDEAL)
    with pytest.raises(MeasurementError):
        evm_pct([0, 1, 2, 3], [1, 1j, np.nan, -1j])
    with pytest.raises(MeasurementError):
        evm_pct([0.0, 1.0, 2.0, 3.0], [1, 1j, -1, -1j])
    with pytest.raises(MeasurementError, match="never appear"):
        evm_pct([1, 1, 3, 3], [1j, 1j, -1j, -1j])
