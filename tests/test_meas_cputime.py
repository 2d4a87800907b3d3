# ----------------------------------------------------------------------------
# test_meas_cputime.py   Tests of the bench processor times
# ----------------------------------------------------------------------------

import os

import pytest

from meas import MeasurementError
from meas.cputime import (bench_totals, column, command_seconds, deck_seconds, processor_seconds,
                          read_runs)


def command_run(root, *parts, text):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (folder / "command.log.cmd").write_text("cd . && python3 bench.py\n")
    return folder


def deck_run(root, *parts, run=(100.0, 160.0), post=(160.0, 161.5)):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    for name, (start, end) in (("run.log", run), ("post.log", post)):
        if start is None:
            continue
        (folder / f"{name}.cmd").write_text("ngspice\n")
        (folder / name).write_text("done\n")
        os.utime(folder / f"{name}.cmd", (start, start))
        os.utime(folder / name, (end, end))
    return folder


# -- Known answers ------------------------------------------------------------

def test_processor_seconds_grows():
    first = processor_seconds()
    sum(k * k for k in range(200000))

    assert processor_seconds() > first >= 0


def test_command_takes_last_line(tmp_path):
    folder = command_run(tmp_path, "gleqa", "spec", "tran", "tt",
                         text="vtune 0.6 V\nprocessor time 12.5 s\nstep_err_deg = 1.0\nprocessor time 431.0 s\n")

    assert command_seconds(folder / "command.log") == 431.0


def test_deck_adds_run_and_post(tmp_path):
    folder = deck_run(tmp_path, "gleqa", "spec", "p1db", "tt_fcar_2440000000.0")

    assert deck_seconds(folder) == pytest.approx(61.5)


def test_deck_without_post(tmp_path):
    folder = deck_run(tmp_path, "gleqa", "spec", "power", "tt", post=(None, None))

    assert deck_seconds(folder) == pytest.approx(60.0)


def test_read_runs_and_totals(tmp_path):
    command_run(tmp_path, "gleqa", "spec", "trim", "tt", text="processor time 40.0 s\n")
    command_run(tmp_path, "gleqa", "spec", "trim", "tt_sample_3", text="processor time 45.5 s\n")
    deck_run(tmp_path, "gleqa", "spec", "p1db", "slow_cold_fcar_1730000000.0", run=(0.0, 90.0), post=(90.0, 91.0))
    command_run(tmp_path, "gleqa", "faults", "diffamp_gain_stage_width", "run", "spec", "model", "fast_hot",
                text="processor time 300.0 s\n")

    runs = read_runs(tmp_path)
    points = {(run.fault, run.bench, run.point): (run.seconds, run.kind) for run in runs}
    assert points[("", "trim", "tt_sample_3")] == (45.5, "processor")
    assert points[("", "p1db", "slow_cold_fcar_1730000000.0")] == (pytest.approx(91.0), "wall")
    assert points[("diffamp_gain_stage_width", "model", "fast_hot")] == (300.0, "processor")
    assert {run.config for run in runs} == {"gleqa"}

    totals = bench_totals(runs)
    assert totals[("gleqa", "", "trim")] == (2, 85.5)
    assert totals[("gleqa", "diffamp_gain_stage_width", "model")] == (1, 300.0)


# -- Failures -----------------------------------------------------------------

def test_command_without_time_fails(tmp_path):
    folder = command_run(tmp_path, "gleqa", "spec", "tran", "tt", text="step_err_deg = 1.0\n")

    with pytest.raises(MeasurementError, match="no processor time"):
        command_seconds(folder / "command.log")


def test_garbled_time_fails(tmp_path):
    folder = command_run(tmp_path, "gleqa", "spec", "tran", "tt", text="processor time twelve s\n")

    with pytest.raises(MeasurementError, match="unreadable"):
        command_seconds(folder / "command.log")


def test_deck_without_command_file_fails(tmp_path):
    folder = deck_run(tmp_path, "gleqa", "spec", "s11", "tt")
    (folder / "run.log.cmd").unlink()

    with pytest.raises(MeasurementError, match="missing"):
        deck_seconds(folder)


def test_deck_backwards_fails(tmp_path):
    folder = deck_run(tmp_path, "gleqa", "spec", "s11", "tt", run=(50.0, 10.0))

    with pytest.raises(MeasurementError, match="ends before"):
        deck_seconds(folder)


def test_missing_or_empty_root_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no sign-off output"):
        read_runs(tmp_path / "absent")
    with pytest.raises(MeasurementError, match="no bench run"):
        read_runs(tmp_path)


@pytest.mark.parametrize("point, expected", [
    ("tt", "tt"),
    ("tt_sample_12", "tt samples"),
    ("slow_cold_fcar_1730000000.0", "slow_cold"),
    ("fast_hot", "fast_hot"),
    ("slow_hot_low", "other"),
])
def test_column(point, expected):
    assert column(point, ("tt", "slow_cold", "fast_hot")) == expected


def test_longer_corner_name_wins():
    assert column("fast_hot_low", ("fast_hot", "fast_hot_low")) == "fast_hot_low"


@pytest.mark.parametrize("corners", [("tt", "fast_hot", "fast_hot_low"),
                                     ("fast_hot_low", "fast_hot", "tt")])
def test_crossing_with_parameters_goes_to_other(corners):
    columns = ("tt", "fast_hot")
    assert column("fast_hot_low_fcar_2440000000.0_symbol_0", corners, columns) == "other"
    assert column("fast_hot_fcar_2440000000.0", corners, columns) == "fast_hot"
    assert column("tt_sample_3", corners, columns) == "tt samples"
