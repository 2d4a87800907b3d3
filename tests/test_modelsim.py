# ----------------------------------------------------------------------------
# test_modelsim.py   Tests of the real-number model and its runner
# ----------------------------------------------------------------------------

import cmath
import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from meas import MeasurementError  # noqa: E402
from meas.tone import phasor, symbol_phasors  # noqa: E402
import modelsim  # noqa: E402

SYMBOL_TIME = 8e-9
BITS = ((1, 0), (1, 1), (0, 1), (0, 0))
CLOCK = 1 / 28e6


def schedule(symbols, symbol_time=SYMBOL_TIME):
    return [(n * symbol_time, *BITS[symbol]) for n, symbol in enumerate(symbols)]


def windows(count, symbol_time=SYMBOL_TIME):
    return [(n * symbol_time, (n + 1) * symbol_time) for n in range(count)]


def known_params():
    """Symbol 90 at 92 deg, and pair 1 down 0.5 dB and on 3 deg at the top level."""
    params = modelsim.ideal_params()
    params["corner"] = "known"
    params["levels_dbm"] = [-30.0, -20.0, -12.0]
    for band in params["bands"].values():
        band["symbols"] = [cmath.rect(1.2, math.radians(phase)) * scale
                           for phase, scale in ((0.5, 1.0), (92.0, 0.9), (181.0, 1.05), (268.0, 0.95))]
        band["pairs"] = [{"gain_db": [0.0, -0.1, -0.2], "phase_deg": [0.0, -0.5, -1.0]},
                         {"gain_db": [0.0, -0.1, -0.5], "phase_deg": [0.0, 1.0, 3.0]}]
    return params


def expected(params, band_name, symbol, level):
    """Gain of a symbol at a level, from the tables by hand."""
    band = params["bands"][band_name]
    pair = band["pairs"][symbol % 2]
    gain_db = np.interp(level, params["levels_dbm"], pair["gain_db"])
    phase_deg = np.interp(level, params["levels_dbm"], pair["phase_deg"])
    value = band["symbols"][symbol]
    return abs(value) * 10 ** (gain_db / 20), math.degrees(cmath.phase(value)) + phase_deg


def wrap(angle):
    return (angle + 180.0) % 360.0 - 180.0


# -- Symbols ------------------------------------------------------------------

def test_ideal_symbols(tmp_path):
    sequence = [0, 1, 2, 3, 0]
    record = modelsim.run(tmp_path, modelsim.ideal_params(), "hi", -20.0,
                          len(sequence) * SYMBOL_TIME, schedule=schedule(sequence))

    # incident peak of -20 dBm into 50 ohm
    assert np.max(record["incident"]) == pytest.approx(0.0316228, rel=1e-3)
    results = symbol_phasors(record["time"], record["rfout"], record["incident"], 2.44e9,
                             windows(len(sequence)))
    for (ratio, phase), symbol in zip(results, sequence):
        assert ratio == pytest.approx(1.0, abs=1e-3)
        assert wrap(phase - 90.0 * symbol) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("band_name, level, table_level", [
    ("hi", -16.0, -16.0),     # between table points
    ("lo", -40.0, -30.0),     # below the table
    ("hi", -5.0, -12.0),      # above the table
])
def test_known_symbols(tmp_path, band_name, level, table_level):
    params = known_params()
    sequence = [0, 1, 2, 3]
    freq = params["bands"][band_name]["freq"]
    record = modelsim.run(tmp_path, params, band_name, level, len(sequence) * SYMBOL_TIME,
                          schedule=schedule(sequence))

    results = symbol_phasors(record["time"], record["rfout"], record["incident"], freq,
                             windows(len(sequence)))
    for (ratio, phase), symbol in zip(results, sequence):
        gain, angle = expected(params, band_name, symbol, table_level)
        assert ratio == pytest.approx(gain, rel=1e-3)
        assert wrap(phase - angle) == pytest.approx(0.0, abs=0.05)

    # symbol 90 at 92 deg, moved by pair 1
    _, top_phase = expected(params, band_name, 1, -12.0)
    assert top_phase == pytest.approx(95.0)


# -- Transitions ----------------------------------------------------------------

def envelope(record, freq, time):
    """Complex gain over the carrier cycle centred on time."""
    start = time - 0.5 / freq
    stop = time + 0.5 / freq
    return (phasor(record["time"], record["rfout"], freq, start, stop)
            / phasor(record["time"], record["incident"], freq, start, stop))


def test_transition_time_constants(tmp_path):
    # Time constants of many carrier cycles, because a one-cycle DFT of a
    # moving envelope is off by about T/(4 pi tau) of the step.
    params = modelsim.ideal_params()
    band = params["bands"]["hi"]
    band["tau_s"][(0, 1)] = 10e-9
    band["tau_s"][(1, 0)] = 6e-9
    band["tau_s"][(1, 2)] = 5e-9
    freq = band["freq"]
    gains = band["symbols"]

    # 0 to 90 and back, then 90 to 180 breaking into 0 to 90 one time constant in
    steps = [(0.0, 1, 0), (100e-9, 1, 1), (200e-9, 1, 0), (300e-9, 1, 1), (310e-9, 0, 1)]
    record = modelsim.run(tmp_path, params, "hi", -20.0, 330e-9, schedule=steps)

    # one time constant after each step, 1/e of the step is left
    for edge, tau, before, after in ((100e-9, 10e-9, 0, 1), (200e-9, 6e-9, 1, 0)):
        value = envelope(record, freq, edge + tau)
        left = (value - gains[after]) / (gains[before] - gains[after])
        assert abs(left) == pytest.approx(math.exp(-1), rel=0.02)
        assert abs(cmath.phase(left)) < 0.02

    # the second step starts from the envelope where the first left it
    broken = gains[1] + (gains[0] - gains[1]) * math.exp(-1)
    predicted = gains[2] + (broken - gains[2]) * math.exp(-1)
    assert abs(envelope(record, freq, 315e-9) - predicted) < 0.01


# -- Logic stimulus ---------------------------------------------------------------

def prbs_symbols(count):
    """Symbols of the x^9 + x^5 + 1 stream from nine ones, two bits a symbol."""
    bits = [1] * 9
    while len(bits) < 9 + 2 * count:
        bits.append(bits[-5] ^ bits[-9])
    stream = bits[9:]
    return [BITS.index((stream[2 * m], stream[2 * m + 1])) for m in range(count)]


def test_prbs_from_logic(tmp_path):
    count = 24
    record = modelsim.run(tmp_path, modelsim.ideal_params(), "lo", -20.0, (count + 3) * CLOCK,
                          mode=1, symbols=count, points_per_cycle=16)

    # reset holds symbol 270, then the stream starts on the third rising edge
    changes = record["symbols"]
    assert changes[0] == (0.0, 3)
    per_clock = []
    for m in range(count):
        edge = (2.5 + m) * CLOCK
        per_clock.append([symbol for time, symbol in changes if time <= edge + 1e-12][-1])
    assert per_clock == prbs_symbols(count)
    for time, _ in changes[1:]:
        assert time / CLOCK - 0.5 == pytest.approx(round(time / CLOCK - 0.5), abs=1e-6)

    # each symbol at its phase in the model's output
    spans = [((2.5 + m) * CLOCK, (3.5 + m) * CLOCK) for m in range(count)]
    results = symbol_phasors(record["time"], record["rfout"], record["incident"], 1.73e9, spans)
    for (_, phase), symbol in zip(results, per_clock):
        assert wrap(phase - 90.0 * symbol) == pytest.approx(0.0, abs=0.05)


def test_square_wave_from_logic(tmp_path):
    # both bits change on one clock edge, one step from 270 to 90
    params = modelsim.ideal_params()
    band = params["bands"]["hi"]
    band["tau_s"][(3, 1)] = 8e-9
    band["tau_s"][(0, 1)] = 0.5e-9
    band["tau_s"][(2, 1)] = 0.5e-9
    record = modelsim.run(tmp_path, params, "hi", -20.0, 9 * CLOCK, mode=2, symbols=6,
                          points_per_cycle=16)

    changes = record["symbols"]
    assert [symbol for _, symbol in changes] == [3, 1, 3, 1, 3, 1, 3]
    edge = changes[1][0]
    gains = band["symbols"]
    left = (envelope(record, band["freq"], edge + 8e-9) - gains[1]) / (gains[3] - gains[1])
    assert abs(left) == pytest.approx(math.exp(-1), rel=0.02)


# -- Garbled inputs ------------------------------------------------------------------

def garble(change):
    params = known_params()
    change(params)
    return params


GARBLED = {
    "no corner":        lambda p: p.pop("corner"),
    "one level":        lambda p: p.update(levels_dbm=[-20.0]),
    "levels falling":   lambda p: p.update(levels_dbm=[-12.0, -20.0, -30.0]),
    "no band hi":       lambda p: p["bands"].pop("hi"),
    "band twice":       lambda p: p["bands"]["hi"].update(band=0),
    "three symbols":    lambda p: p["bands"]["lo"]["symbols"].pop(),
    "zero symbol":      lambda p: p["bands"]["lo"]["symbols"].__setitem__(2, 0j),
    "nan symbol":       lambda p: p["bands"]["hi"]["symbols"].__setitem__(1, complex("nan")),
    "short table":      lambda p: p["bands"]["lo"]["pairs"][1]["gain_db"].pop(),
    "inf in table":     lambda p: p["bands"]["hi"]["pairs"][0]["phase_deg"].__setitem__(1, math.inf),
    "no phase table":   lambda p: p["bands"]["lo"]["pairs"][0].pop("phase_deg"),
    "missing tau":      lambda p: p["bands"]["hi"]["tau_s"].pop((3, 1)),
    "self transition":  lambda p: p["bands"]["hi"]["tau_s"].__setitem__((2, 2), 1e-9),
    "zero tau":         lambda p: p["bands"]["lo"]["tau_s"].__setitem__((1, 3), 0.0),
    "negative tau":     lambda p: p["bands"]["lo"]["tau_s"].__setitem__((0, 2), -1e-10),
    "text freq":        lambda p: p["bands"]["lo"].update(freq="1.73 GHz"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_params_fail(tmp_path, name):
    with pytest.raises(MeasurementError):
        modelsim.write_include(tmp_path / "params.svh", garble(GARBLED[name]))
    assert not (tmp_path / "params.svh").exists()


@pytest.mark.parametrize("steps", [
    [(1e-9, 1, 0)],                       # nothing at t = 0
    [(0.0, 1, 0), (5e-9, 1, 2)],          # a bit of 2
    [(0.0, 1, 0), (5e-9, 1, 1), (4e-9, 0, 1)],
    [],
])
def test_garbled_schedule_fails(tmp_path, steps):
    with pytest.raises(MeasurementError):
        modelsim.run(tmp_path, modelsim.ideal_params(), "hi", -20.0, 10e-9, schedule=steps)


def test_garbled_run_fails(tmp_path):
    params = modelsim.ideal_params()
    with pytest.raises(MeasurementError):
        modelsim.run(tmp_path, params, "mid", -20.0, 10e-9, schedule=schedule([0]))
    with pytest.raises(MeasurementError):
        modelsim.run(tmp_path, params, "hi", -20.0, 10e-9, schedule=schedule([0]), mode=1)
    with pytest.raises(MeasurementError):
        modelsim.run(tmp_path, params, "hi", -20.0, 10e-9, mode=3, symbols=4)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="not found"):
        modelsim.run(tmp_path, modelsim.ideal_params(), "hi", -20.0, 10e-9, schedule=schedule([0]))


@pytest.mark.parametrize("case", ["model_record_short.txt", "model_record_garbled.txt",
                                  "model_record_header.txt", "model_record_missing.txt"])
def test_bad_record_fails(cases, case):
    with pytest.raises(MeasurementError):
        modelsim.read_record(cases / case, 2.44e9, 0.5e-9, 4)


def test_good_record_reads(cases):
    record = modelsim.read_record(cases / "model_record_good.txt", 2.44e9, 0.5e-9, 4)
    assert record["time"].size == 6
    assert record["incident"][5] == pytest.approx(0.1)
