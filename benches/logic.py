#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Symbol logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import modelsim
from meas.cputime import processor_seconds
from modelsim import MeasurementError

RTL = modelsim.ROOT / "rtl"

# testbench, its top, the line that ends it, and its figures
BENCHES = (
    ("logic_tb", "gleqa_ctrl_tb",       "tb/gleqa_ctrl_tb.sv",       "logic bench finished",
     ("failures", "checked")),
    ("reset_tb", "gleqa_ctrl_reset_tb", "tb/gleqa_ctrl_reset_tb.sv", "reset test finished",
     ("reset_unknowns",)),
)


def figures(log, names, end_line, top):
    """The integer figures of one testbench log, each printed exactly once."""
    lines = log.splitlines()
    if end_line not in lines:
        raise MeasurementError(f"{top} did not finish")
    values = {}
    for name in names:
        found = [line for line in lines if line.split("=")[0].strip() == name]
        if len(found) != 1:
            raise MeasurementError(f"{top} printed {len(found)} '{name}' lines, expected one")
        match = re.fullmatch(rf"{name} = (\d+)", found[0].strip())
        if not match:
            raise MeasurementError(f"{top}: unreadable figure line '{found[0]}'")
        values[name] = int(match.group(1))
    return values


def run(folder, rtl=RTL):
    """Write the ideal model parameters, run both testbenches, return their figures."""
    folder = Path(folder)
    rtl = Path(rtl)
    folder.mkdir(parents=True, exist_ok=True)
    modelsim.write_include(folder / modelsim.INCLUDE_NAME, modelsim.ideal_params())

    results = {}
    for name, top, bench, end_line, names in BENCHES:
        sources = [modelsim.MODEL, rtl / "gleqa_ctrl.sv", rtl / bench]
        missing = [str(source) for source in sources if not source.is_file()]
        if missing:
            raise MeasurementError(f"missing source {missing[0]}")
        log = modelsim.icarus(folder, name, sources, top)
        for line in log.splitlines():
            if line.startswith(("period counts", "worst model phase", "reset test watched")):
                print(line)
        results.update(figures(log, names, end_line, top))
    return results


def main():
    parser = argparse.ArgumentParser(description="Logic bench and reset test of gleqa_ctrl")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(RTL), help="folder that holds gleqa_ctrl.sv and tb/")
    args = parser.parse_args()

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give --out or run under signoff")
    results = run(folder, args.rtl)
    for name in ("failures", "checked", "reset_unknowns"):
        print(f"{name} = {results[name]}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"logic failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
