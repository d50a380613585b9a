# ------------------------------------------------------------------------------
#  flow_figures.py   Slack and routing figures of the counter's flow
# ------------------------------------------------------------------------------

import re
import sys

from troq.figures import command, number

CORNERS = ("slow", "fast")

CORNER_LINE = re.compile(r"^corner (\S+) +setup_slack_ns (\S+) +hold_slack_ns (\S+)$", re.MULTILINE)
VIOLATIONS  = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED      = "[INFO DRT-0198] Complete detail routing."


class FlowReportError(Exception):
    pass


def worst_slack(report):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    slacks = {}
    for corner, setup, hold in CORNER_LINE.findall(report):
        if corner in slacks:
            raise FlowReportError(f"corner {corner} is reported twice")
        slacks[corner] = (number(setup, f"{corner} setup slack", FlowReportError),
                          number(hold, f"{corner} hold slack", FlowReportError))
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
    def figures(report, log):
        setup, hold = worst_slack(report)
        return [("setup_slack_ns", f"{setup:.4f}"), ("hold_slack_ns", f"{hold:.4f}"),
                ("route_violations", route_violations(log))]
    return command(arguments, "flow_figures CORNER_REPORT ROUTE_LOG", "flow", FlowReportError, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
