# ----------------------------------------------------------------------------
# cputime.py   Processor time of each bench run of a sign-off
# ----------------------------------------------------------------------------

import os
import re
import resource
from dataclasses import dataclass
from pathlib import Path

from . import MeasurementError

LINE = re.compile(r"^processor time (?P<seconds>\d+\.\d+) s$")
START = re.compile(r"^processor time")


@dataclass
class Run:
    config: str
    fault:  str
    bench:  str
    point:  str
    seconds: float
    kind:   str


def processor_seconds():
    """Processor time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def command_seconds(log):
    """The processor time that a command bench printed last in its log."""
    found = None
    for number, text in enumerate(Path(log).read_text(errors="replace").splitlines(), start=1):
        if START.match(text):
            match = LINE.match(text.rstrip())
            if not match:
                raise MeasurementError(f"{log}:{number}: unreadable processor time: {text!r}")
            found = float(match["seconds"])
    if found is None:
        raise MeasurementError(f"{log}: no processor time")
    return found


def deck_seconds(folder):
    """Wall time of a deck run and its post script, from the logs' times.

    signoff writes each .cmd file as it starts the tool and the log as the
    tool writes, so the two modification times bound the run. A deck run is
    one ngspice process on one core, so its wall time stands for its
    processor time.
    """
    folder = Path(folder)
    total = 0.0
    for name in ("run.log", "post.log"):
        log, started = folder / name, folder / f"{name}.cmd"
        if not log.is_file() or not started.is_file():
            if name == "post.log" and not log.exists() and not started.exists():
                continue
            raise MeasurementError(f"{folder}: {name} or its command file is missing")
        span = os.stat(log).st_mtime - os.stat(started).st_mtime
        if span < 0:
            raise MeasurementError(f"{folder}: {name} ends before it starts")
        total += span
    return total


def read_runs(root):
    """Every bench run under a sign-off output folder, one Run each.

    A run folder is spec/BENCH/POINT. Runs of planted faults lie under
    faults/NAME, and the configuration is the first folder below ROOT.
    """
    root = Path(root)
    if not root.is_dir():
        raise MeasurementError(f"no sign-off output folder {root}")
    runs = []
    for log in sorted(root.glob("**/spec/*/*/command.log")) + sorted(root.glob("**/spec/*/*/run.log")):
        folder = log.parent
        parts = folder.relative_to(root).parts
        fault = parts[parts.index("faults") + 1] if "faults" in parts else ""
        if log.name == "command.log":
            seconds, kind = command_seconds(log), "processor"
        else:
            seconds, kind = deck_seconds(folder), "wall"
        runs.append(Run(parts[0], fault, parts[-2], parts[-1], seconds, kind))
    if not runs:
        raise MeasurementError(f"{root}: no bench run found")
    return runs


def bench_totals(runs):
    """{(config, fault, bench): (runs, seconds)}, summed over the points."""
    totals = {}
    for run in runs:
        key = (run.config, run.fault, run.bench)
        count, seconds = totals.get(key, (0, 0.0))
        totals[key] = (count + 1, seconds + run.seconds)
    return totals


def column(point, corners, columns=None):
    """The table column of a run point: its corner, its corner's samples, or other.

    corners should hold every corner of the project, so that a crossing such
    as fast_hot_low is not taken for fast_hot; a corner outside columns, when
    they are given, goes to other.
    """
    base, _, sample = point.partition("_sample_")
    for name in sorted(corners, key=len, reverse=True):
        if base == name or base.startswith(name + "_"):
            if columns is not None and name not in columns:
                return "other"
            return f"{name} samples" if sample else name
    return "other"
