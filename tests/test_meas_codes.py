# ----------------------------------------------------------------------------
# test_meas_codes.py   Tests of the nearest generator code
# ----------------------------------------------------------------------------

import math

import pytest

from meas import MeasurementError
from meas.codes import nearest_code

TOP = 1023


def bent(code):
    """A transfer that bends like the generator's, 0.53 V to 0.79 V."""
    return 0.53 + 2.0e-4 * code + 5.0e-8 * code ** 2


class Runs:
    """outputs() over a scalar transfer, keeping the codes of each run."""

    def __init__(self, transfer):
        self.transfer = transfer
        self.runs = []

    def __call__(self, codes):
        self.runs.append(list(codes))
        return {code: self.transfer(code) for code in codes}


# -- Found code ---------------------------------------------------------------

@pytest.mark.parametrize("guess", [441, 400, 480, 300])
def test_finds_nearest_from_any_guess(guess):
    runs = Runs(bent)
    code, output = nearest_code(runs, bent(441.3), TOP, guess)
    assert code == 441
    assert output == pytest.approx(bent(441))
    assert len(runs.runs) <= 3


@pytest.mark.parametrize("fraction, expected", [(0.2, 441), (0.8, 442)])
def test_takes_the_nearer_of_two(fraction, expected):
    target = bent(441) + fraction * (bent(442) - bent(441))
    code, _ = nearest_code(Runs(bent), target, TOP, 441)
    assert code == expected


def test_one_run_when_the_guess_is_right():
    runs = Runs(bent)
    nearest_code(runs, bent(600.1), TOP, 600)
    assert runs.runs == [[599, 600, 601]]


def test_end_code():
    code, output = nearest_code(Runs(bent), bent(TOP) - 1e-6, TOP, TOP)
    assert code == TOP
    assert output == pytest.approx(bent(TOP))


# -- Bad transfer or input ----------------------------------------------------

@pytest.mark.parametrize("target, guess", [(bent(TOP) + 0.01, 1000), (bent(0) - 0.01, 10)])
def test_target_beyond_the_range(target, guess):
    with pytest.raises(MeasurementError):
        nearest_code(Runs(bent), target, TOP, guess)


def test_falling_transfer():
    with pytest.raises(MeasurementError):
        nearest_code(Runs(lambda code: 1.0 - 1e-4 * code), 0.95, TOP, 100)


def test_missing_code():
    def outputs(codes):
        return {code: bent(code) for code in codes[:-1]}
    with pytest.raises(MeasurementError):
        nearest_code(outputs, bent(500), TOP, 500)


@pytest.mark.parametrize("value", [math.nan, "0.6 V", None])
def test_garbled_output(value):
    with pytest.raises(MeasurementError):
        nearest_code(lambda codes: {code: value for code in codes}, 0.6, TOP, 500)


@pytest.mark.parametrize("target, top, guess", [
    (0.6, TOP, -1),
    (0.6, TOP, 1024),
    (0.6, TOP, 500.0),
    (math.inf, TOP, 500),
    (0.6, 1, 0),
])
def test_bad_arguments(target, top, guess):
    with pytest.raises(MeasurementError):
        nearest_code(Runs(bent), target, top, guess)


def test_runs_out_of_rounds():
    # a staircase of 40-code treads never straddles within two runs
    stairs = Runs(lambda code: 0.5 + 1e-3 * (code // 40) + 1e-7 * code)
    with pytest.raises(MeasurementError):
        nearest_code(stairs, 0.5 + 1e-3 * 15.5, TOP, 100, rounds=2)
