#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cputime.py   Processor time table of a sign-off run
# ----------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasurementError  # noqa: E402
from meas.cputime import bench_totals, column, read_runs  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLUMNS = CORNERS + ("tt samples", "other")


def project_corners():
    """Every corner named in the sign-off configurations."""
    names = set()
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        with open(path, "rb") as handle:
            names.update(corner["name"] for corner in tomllib.load(handle).get("corner", []))
    if not set(CORNERS) <= names:
        raise MeasurementError(f"signoff/*.toml do not name the corners {', '.join(CORNERS)}")
    return tuple(names)


def table(runs):
    """Markdown rows of core-minutes a bench and column, largest first."""
    cells = {}
    corners = project_corners()
    for run in runs:
        key = (run.config, run.fault, run.bench)
        place = column(run.point, corners, CORNERS)
        cells.setdefault(key, {}).setdefault(place, 0.0)
        cells[key][place] += run.seconds
    totals = bench_totals(runs)

    lines = ["| Configuration | Bench | Fault | Runs | " + " | ".join(COLUMNS) + " | Total |",
             "|---|---|---|---|" + "---|" * len(COLUMNS) + "---|"]
    for key in sorted(cells, key=lambda k: -totals[k][1]):
        config, fault, bench = key
        values = [f"{cells[key][c] / 60:.1f}" if c in cells[key] else "" for c in COLUMNS]
        lines.append(f"| {config} | {bench} | {fault} | {totals[key][0]} | " + " | ".join(values)
                     + f" | {totals[key][1] / 60:.1f} |")
    whole = sum(run.seconds for run in runs) / 60
    lines.append(f"| all | | | {len(runs)} | " + " | " * (len(COLUMNS) - 1) + f" | {whole:.1f} |")
    return lines


def main(argv):
    folder = Path(argv[0]) if argv else ROOT / "build" / "signoff"
    for line in table(read_runs(folder)):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"cputime failed: {error}")
        sys.exit(1)
