# ----------------------------------------------------------------------------
# test_level.py   Tests of the carrier level lines and their worst values
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from meas import MeasurementError  # noqa: E402
import level  # noqa: E402


def known(cases):
    return level.read_lines((cases / "level_known.log").read_text().splitlines(), "level_known.log")


def sequence(phases, amplitudes):
    return list(zip(amplitudes, phases))


# -- Source level -------------------------------------------------------------

@pytest.mark.parametrize("dbm, volts", [(-20, 0.063246), (-10, 0.2), (0, 0.632456)])
def test_source_amplitude(dbm, volts):
    assert level.source_amplitude(dbm) == pytest.approx(volts, rel=1e-4)


def test_source_amplitude_garbled():
    with pytest.raises(MeasurementError):
        level.source_amplitude("loud")


# -- Figures of one sequence ----------------------------------------------------

def test_ideal_sequence():
    result = level.level_figures(sequence([10, 100, 190, 280, 10], [2.0] * 5))
    assert result["step"] == pytest.approx(0.0, abs=1e-9)
    assert result["symbol"] == pytest.approx(0.0, abs=1e-9)
    assert result["spread"] == pytest.approx(0.0, abs=1e-9)
    assert result["gain"] == pytest.approx(20 * math.log10(2.0))


@pytest.mark.parametrize("late", [1, 2])
def test_late_symbol(late):
    phases = [0.0, 90.0, 180.0, 270.0, 0.0]
    phases[late] += 3.0
    result = level.level_figures(sequence(phases, [1.0] * 5))
    assert result["step"] == pytest.approx(3.0)
    # a circular mean of the offsets sits near 3/4 deg
    assert result["symbol"] == pytest.approx(2.25, abs=1e-3)


@pytest.mark.parametrize("low", [0, 3])
def test_gain_is_lowest_symbol(low):
    amplitudes = [2.0, 1.6, 1.8, 1.9, 2.0]
    amplitudes[low] = 1.0
    result = level.level_figures(sequence([0, 90, 180, 270, 0], amplitudes))
    assert result["gain"] == pytest.approx(0.0, abs=1e-9)
    assert result["spread"] == pytest.approx(20 * math.log10(2.0 / 1.0) if low == 3 else 20 * math.log10(1.9 / 1.0))


def test_sequence_garbled():
    with pytest.raises(MeasurementError):
        level.level_figures(sequence([0, 90, 180], [1.0] * 3))
    with pytest.raises(MeasurementError):
        level.level_figures(sequence([0, 90, float("nan"), 270, 0], [1.0] * 5))


# -- Level lines ----------------------------------------------------------------

def test_line_round_trip():
    result = {"step": 1.234, "symbol": 0.5, "spread": 0.25, "gain": -3.5}
    records = level.read_lines([level.format_line("slow_cold", 2.48e9, -12.0, result)])
    assert records == [{"freq": 2.48e9, "level": -12.0, "step": 1.234, "symbol": 0.5,
                        "spread": 0.25, "gain": -3.5, "corner": "slow_cold"}]


def test_known_log(cases):
    records = known(cases)
    assert len(records) == 5
    top = level.worst(records, level=-12.0)
    assert (top["freq"], top["step"]) == (2.48e9, 2.1)
    assert level.worst(records, level=-20.0)["step"] == 1.3
    assert level.worst(records, key="symbol", level=-12.0)["freq"] == 2.40e9
    assert level.worst(records, key="spread")["spread"] == 0.4
    assert level.worst(records, corner="tt", level=-20.0)["freq"] == 2.48e9


def test_worst_in_either_order(cases):
    records = known(cases)
    for ordered in (records, records[::-1]):
        assert level.worst(ordered, level=-12.0)["step"] == 2.1
        assert level.worst(ordered, freq=1.70e9)["step"] == 1.1


def test_worst_of_nothing(cases):
    with pytest.raises(MeasurementError):
        level.worst(known(cases), level=-5.0)
    with pytest.raises(MeasurementError):
        level.worst(known(cases), corner="fast_cold", level=-12.0)


@pytest.mark.parametrize("name", ["level_garbled.log", "level_truncated.log", "level_none.log"])
def test_bad_log_fails(cases, name):
    with pytest.raises(MeasurementError):
        level.read_lines((cases / name).read_text().splitlines(), name)


def test_failed_run_fails():
    with pytest.raises(MeasurementError):
        level.read_lines(["level failed: ngspice failed on level_lo_1700_12m.sp: exit code 1"])


# -- Command line ---------------------------------------------------------------

def test_arguments():
    options = level.arguments(["--levels=-12,-30,-20", "--frequencies=low,high"])
    assert options.levels == [-30.0, -20.0, -12.0]
    assert options.frequencies == ["low", "high"]


@pytest.mark.parametrize("argv", [
    ["--levels=-20,-15"],                                  # top of the range missing
    ["--levels=-12", "--frequencies=low,edge"],
    ["--levels=-12", "--frequencies=low,low"],
    ["--levels=-12,loud"],
    ["--levels=-12", "--jobs=0"],
])
def test_arguments_garbled(argv):
    with pytest.raises(MeasurementError):
        level.arguments(argv)
