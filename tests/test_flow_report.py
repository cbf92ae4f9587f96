# ----------------------------------------------------------------------------
# test_flow_report.py    parsing of the ORFS slack and route reports
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import flow_report  # noqa: E402

SLACKS = """\
setup  slow  12398.8697
hold   slow  0.3741
setup  fast  12399.4126
hold   fast  0.1253
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 7 violations.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0267] cpu time = 00:00:38, elapsed time = 00:00:19, memory = 639.45 (MB), peak = 639.25 (MB)
Total wire length = 2152 um.
[INFO DRT-0198] Complete detail routing.
"""


# ----------------------------------------------------------------------------
# Corner slack
# ----------------------------------------------------------------------------

def test_corner_slacks_read_every_line():
    slacks = flow_report.corner_slacks(SLACKS)
    assert slacks[("setup", "slow")] == 12398.8697
    assert slacks[("hold", "fast")] == 0.1253
    assert flow_report.worst(slacks, "setup") == 12398.8697
    assert flow_report.worst(slacks, "hold") == 0.1253


@pytest.mark.parametrize("slow, fast", [(-0.02, 0.3), (0.3, -0.02)])
def test_worst_hold_is_taken_from_either_corner(slow, fast):
    text = f"setup slow 10.0\nhold slow {slow}\nsetup fast 20.0\nhold fast {fast}\n"
    assert flow_report.worst(flow_report.corner_slacks(text), "hold") == -0.02


@pytest.mark.parametrize("slow, fast", [(5.0, 7.5), (7.5, 5.0)])
def test_worst_setup_is_taken_from_either_corner(slow, fast):
    text = f"setup slow {slow}\nhold slow 1.0\nsetup fast {fast}\nhold fast 1.0\n"
    assert flow_report.worst(flow_report.corner_slacks(text), "setup") == 5.0


@pytest.mark.parametrize("text", [
    "",
    SLACKS.replace("hold   fast  0.1253\n", ""),
    SLACKS.replace("0.3741", "n/a"),
    SLACKS.replace("0.3741", "1e+30"),
    SLACKS.replace("hold   slow", "hold   typ"),
    SLACKS + "setup slow 1.0\n",
    SLACKS + "worst slack max 12398.87\n",
])
def test_garbled_or_missing_slack_fails(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.corner_slacks(text)


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_violations_are_read_after_the_last_iteration():
    assert flow_report.route_violations(ROUTE_LOG) == 0
    assert flow_report.route_violations(ROUTE_LOG.replace("= 0.", "= 3.")) == 3


@pytest.mark.parametrize("text", [
    "",
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line),
    ROUTE_LOG.replace("= 0.", "= many."),
])
def test_garbled_or_missing_route_log_fails(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(text)
