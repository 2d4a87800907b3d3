#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py   gleqa_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasurementError  # noqa: E402
from meas.cputime import processor_seconds  # noqa: E402
from meas.flowreport import corner_slacks, flow_figures  # noqa: E402

CONFIG   = ROOT / "flow" / "config.mk"
WORK     = ROOT / "build" / "flow"
DESIGN   = "ihp-sg13g2/gleqa_ctrl/base"
LOG_TAIL = 30


def run_flow():
    """Run the flow from an empty work folder up to the finish stage."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise MeasurementError(f"FLOW_HOME ({flow_home!r}) holds no flow Makefile")

    # start clean, so that make rebuilds every stage and no stale report is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # A make above this script would hand down its job server and flags.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}

    # The flow runs in the work folder, because a few steps write to the
    # current folder, which must not be FLOW_HOME.
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "finish"]
    log = WORK / "flow.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=WORK, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        print("\n".join(tail))
        raise MeasurementError(f"flow stopped with exit code {result.returncode}, see {log}")


def main():
    run_flow()

    reports = WORK / "reports" / DESIGN
    logs = WORK / "logs" / DESIGN
    slack_table = reports / "6_corner_slack.rpt"
    figures = flow_figures(slack_table, logs / "6_report.json",
                           logs / "5_2_route.json", reports / "5_route_drc.rpt")

    for corner, (setup, hold) in corner_slacks(slack_table).items():
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"flow failed: {error}")
        sys.exit(1)
    finally:
        print(f"processor time {processor_seconds():.1f} s")
