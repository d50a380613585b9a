# ------------------------------------------------------------------------------
#  flow_figures.py   Slack and routing figures of the counter's flow
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

CORNER_LINE = re.compile(r"^corner (\S+) +setup_slack_ns (\S+) +hold_slack_ns (\S+)$", re.MULTILINE)
VIOLATIONS  = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED      = "[INFO DRT-0198] Complete detail routing."


class FlowReportError(Exception):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what} reads {text!r}")
    return value


def worst_slack(report):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    slacks = {}
    for corner, setup, hold in CORNER_LINE.findall(report):
        if corner in slacks:
            raise FlowReportError(f"corner {corner} is reported twice")
        slacks[corner] = (_number(setup, f"{corner} setup slack"), _number(hold, f"{corner} hold slack"))
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing or len(slacks) != len(CORNERS):
        raise FlowReportError(f"corner report holds {sorted(slacks)}, not {list(CORNERS)}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def route_violations(log):
    """Violations left by the last pass of the detailed router."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowReportError("the routing log holds no violation count")
    if ROUTED not in log[log.rfind("Number of violations"):]:
        raise FlowReportError("the routing log does not end in a completed detailed route")
    return int(counts[-1])


def main(arguments):
    if len(arguments) != 2:
        print("usage: flow_figures CORNER_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        setup, hold = worst_slack(Path(arguments[0]).read_text())
        violations = route_violations(Path(arguments[1]).read_text())
    except (OSError, FlowReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
