#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py    trim_sar through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import flow_report  # noqa: E402

DESIGN = Path("ihp-sg13g2") / "trim_sar" / "base"


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("SIGNOFF_DIR is not set; the bench runs under signoff")
        return 1
    work = Path(folder) / "flow"

    began = time.monotonic()
    with open(Path(folder) / "flow.log", "w") as log:
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=log,
                             stderr=subprocess.STDOUT)
    seconds = time.monotonic() - began
    if run.returncode != 0:
        print(f"flow/run.sh exited with {run.returncode}; see {folder}/flow.log")
        return 1

    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    try:
        slacks = flow_report.corner_slacks((reports / "6_corner_slack.rpt").read_text())
        violations = flow_report.route_violations((logs / "5_2_route.log").read_text())
        cells = json.loads((logs / "6_report.json").read_text())["finish__design__instance__count__stdcell"]
    except (OSError, KeyError, ValueError, flow_report.FlowReportError) as error:
        print(f"flow reports: {error}")
        return 1

    for (check, corner), slack in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {slack:.4f} ns")
    print(f"standard cells: {cells}, flow time {seconds:.0f} s on 2 cores")
    print(f"setup_slack_ns = {flow_report.worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {flow_report.worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
