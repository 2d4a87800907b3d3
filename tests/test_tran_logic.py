# ----------------------------------------------------------------------------
# test_tran_logic.py   Symbol logic of the tran bench through d_cosim
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from meas import MeasurementError, record  # noqa: E402
import fixture  # noqa: E402
import tran  # noqa: E402

VDD = 1.2
PERIOD = fixture.SYMBOL_PERIOD


def run_pins(folder, name="pins"):
    """Drive 1 pF on each data pin from the logic, return the bridge outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    env = {"dir": folder, "vdd": VDD}
    stop = tran.windows()[-1][1] + 1e-9
    deck = (f"tran logic into the pins\n"
            + tran.logic_sources(env, name, stop) + "\n"
            + "Ri     ilev  i     100\n"
            + "Rq     qlev  q     100\n"
            + "Ci     i     0     1p\n"
            + "Cq     q     0     1p\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran 10p {stop:.6e}\n"
            + f"wrdata {name}.txt v(ilev) v(qlev)\n"
            + ".endc\n.end\n")
    fixture.run_ngspice(env, name, deck)
    tran.check_logic(folder, name)
    return record.read_transient(folder / f"{name}.txt")


def bits(data, start, stop):
    """I and Q bits over the span, which must sit at a rail throughout."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    assert inside.sum() > 10
    result = []
    for pin in ("v(ilev)", "v(qlev)"):
        values = data[pin][inside]
        low, high = np.all(values < 0.05 * VDD), np.all(values > 0.95 * VDD)
        assert low or high, f"{pin} leaves the rails between {start:.3e} and {stop:.3e} s"
        result.append(int(high))
    return tuple(result)


def crossing(data, pin, after):
    """First time after AFTER at which PIN crosses half the supply."""
    time, values = data["time"], data[pin]
    above = values > VDD / 2
    index = np.nonzero((time > after)[1:] & (above[1:] != above[:-1]))[0]
    assert index.size, f"{pin} does not switch after {after:.3e} s"
    return time[index[0] + 1]


# -- Stimulus and windows -------------------------------------------------------

def test_clock_reset_and_data_edges():
    rows = tran.stimulus(tran.windows()[-1][1])
    times = np.array([row[0] for row in rows])
    assert np.allclose(np.diff(times), PERIOD / 2)

    rising = [row for previous, row in zip(rows, rows[1:]) if row[1] == 1 and previous[1] == 0]
    assert rising[0][0] == pytest.approx(PERIOD / 2)
    assert rising[0][2] == 0, "no rising edge under reset"
    assert rows[0][2] == 0

    first = next(row for row in rising if row[2] == 1)
    assert first[0] == pytest.approx(tran.FIRST_EDGE)
    before = next(row for row in rows if abs(row[0] - (tran.FIRST_EDGE - PERIOD / 2)) < 1e-15)
    assert before[2] == 1

    # data changes only where the clock falls
    for previous, row in zip(rows, rows[1:]):
        if row[4:] != previous[4:]:
            assert row[1] == 0 and previous[1] == 1
    assert all(row[3] == tran.MODE_DATA for row in rows)


@pytest.mark.parametrize("n", range(len(tran.SEQUENCE)))
def test_each_launch_edge_samples_its_symbol(n):
    rows = tran.stimulus(tran.windows()[-1][1])
    edge = tran.launch_edge(n)
    row = next(row for row in rows if abs(row[0] - edge) < 1e-15)
    assert row[1] == 1
    assert row[4:] == fixture.SYMBOLS[tran.SEQUENCE[n]]


def test_windows_follow_launch_edges():
    windows = tran.windows()
    assert len(windows) == len(tran.SEQUENCE)
    for n, (start, stop) in enumerate(windows):
        assert start == pytest.approx(tran.launch_edge(n) + tran.COSIM_DELAY)
        assert stop - start == pytest.approx(PERIOD)
    assert windows[0][0] - tran.FIRST_EDGE >= tran.LEAD_IN


# -- Pins through d_cosim -------------------------------------------------------

def test_pins_carry_the_sequence(tmp_path):
    data = run_pins(tmp_path)

    # symbol 270 under reset, then the lead-in symbol
    assert bits(data, 0.0, tran.FIRST_EDGE) == (0, 0)
    assert bits(data, tran.FIRST_EDGE + 1e-9, tran.windows()[0][0]) == \
        fixture.SYMBOLS[tran.SEQUENCE[0]]

    for n, (start, stop) in enumerate(tran.windows()):
        assert bits(data, start + 1e-9, stop) == fixture.SYMBOLS[tran.SEQUENCE[n]], f"window {n}"

    # I falls from symbol 90 to 180, Q from 180 to 270, each at its launch edge
    for n, pin in ((2, "v(ilev)"), (3, "v(qlev)")):
        edge = tran.launch_edge(n)
        assert tran.COSIM_DELAY < crossing(data, pin, edge - PERIOD / 4) - edge \
            < tran.COSIM_DELAY + tran.EDGE


def test_run_folder_with_capitals(tmp_path):
    data = run_pins(tmp_path / "RunFolder")
    start, stop = tran.windows()[0]
    assert bits(data, start + 1e-9, stop) == fixture.SYMBOLS[tran.SEQUENCE[0]]


def test_swapped_pins_caught(tmp_path, cases, monkeypatch):
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(tran.LOGIC_SOURCES[0], copy / "benches")
    with open(cases / "cosim_swapped_pins.patch") as handle:
        subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=handle, check=True)
    monkeypatch.setattr(tran, "LOGIC_SOURCES",
                        (copy / "benches" / "ctrl_cosim.sv", tran.LOGIC_SOURCES[1]))

    data = run_pins(tmp_path / "run")
    start, stop = tran.windows()[0]
    assert bits(data, start + 1e-9, stop) == (0, 1)


# -- Failures -------------------------------------------------------------------

def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="iverilog"):
        tran.compile_logic(tmp_path, "pins")


def test_broken_logic_source_fails(tmp_path, monkeypatch):
    broken = tmp_path / "ctrl_cosim.sv"
    broken.write_text(tran.LOGIC_SOURCES[0].read_text().replace("endmodule", ""))
    monkeypatch.setattr(tran, "LOGIC_SOURCES", (broken, tran.LOGIC_SOURCES[1]))
    with pytest.raises(MeasurementError, match="iverilog failed"):
        tran.compile_logic(tmp_path, "pins")


def test_missing_image_fails(tmp_path, monkeypatch):
    original = tran.compile_logic

    def compile_then_remove(folder, name):
        image = original(folder, name)
        image.unlink()
        return image

    monkeypatch.setattr(tran, "compile_logic", compile_then_remove)
    with pytest.raises(MeasurementError, match="d_cosim failed"):
        run_pins(tmp_path)


@pytest.mark.parametrize("case", ["cosim_reversal.log", "cosim_port_count.log"])
def test_cosim_complaint_fails(tmp_path, cases, case):
    shutil.copy(cases / case, tmp_path / "pins.log")
    with pytest.raises(MeasurementError):
        tran.check_logic(tmp_path, "pins")


def test_clean_log_passes(tmp_path, cases):
    shutil.copy(cases / "cosim_clean.log", tmp_path / "pins.log")
    tran.check_logic(tmp_path, "pins")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        tran.check_logic(tmp_path, "pins")
