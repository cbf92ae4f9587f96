# ----------------------------------------------------------------------------
# flow_report.py    slack and route figures from the ORFS reports
# ----------------------------------------------------------------------------

import math
import re

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

# OpenSTA reports a corner with no timed path as a slack of about 1e30 s
UNTIMED_NS = 1e20

SLACK_LINE     = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)$")
VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)


class FlowReportError(Exception):
    pass


def corner_slacks(text):
    """{(check, corner): slack in ns} from the corner slack report.

    Every line is 'CHECK CORNER SLACK', and each check appears once at each
    corner.
    """
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"corner slack line {number} does not parse: {line!r}")
        check, corner, value = match.groups()
        if check not in CHECKS or corner not in CORNERS:
            raise FlowReportError(f"corner slack line {number} names {check} at {corner}")
        if (check, corner) in slacks:
            raise FlowReportError(f"{check} at {corner} appears twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowReportError(f"corner slack line {number}: {value!r} is no number") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise FlowReportError(f"{check} at {corner} is {value}, no path was timed")
        slacks[(check, corner)] = slack
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowReportError("corner slack report lacks " + ", ".join(missing))
    return slacks


def worst(slacks, check):
    return min(slacks[(check, corner)] for corner in CORNERS)


def route_violations(text):
    """Violation count after the detailed router's last iteration."""
    found = VIOLATION_LINE.findall(text)
    if not found:
        raise FlowReportError("the detailed route log holds no violation count")
    if "Complete detail routing" not in text:
        raise FlowReportError("the detailed route log does not reach the end of routing")
    try:
        count = int(found[-1])
    except ValueError:
        raise FlowReportError(f"violation count {found[-1]!r} is no whole number") from None
    if count < 0:
        raise FlowReportError(f"violation count {count} is negative")
    return count
