# ------------------------------------------------------------------------------
#  test_flow_figures.py   Slack and routing figures of the counter's flow
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from troq.flow_figures import FlowReportError, main, route_violations, worst_slack

FIXTURES = Path(__file__).parent / "fixtures"
CORNERS = (FIXTURES / "flow_corners.rpt").read_text()
ROUTE = (FIXTURES / "flow_route.log").read_text()


def corners(slow, fast):
    return (f"corner slow setup_slack_ns {slow[0]} hold_slack_ns {slow[1]}\n"
            f"corner fast setup_slack_ns {fast[0]} hold_slack_ns {fast[1]}\n")


def test_slack_known_answer():
    assert worst_slack(CORNERS) == (0.2606, 0.1136)


@pytest.mark.parametrize("slow, fast", [((0.30, 0.05), (0.10, 0.20)), ((0.10, 0.20), (0.30, 0.05))])
def test_slack_worst_of_either_corner(slow, fast):
    assert worst_slack(corners(slow, fast)) == (0.10, 0.05)
    reversed_lines = "".join(reversed(corners(slow, fast).splitlines(keepends=True)))
    assert worst_slack(reversed_lines) == (0.10, 0.05)


def test_negative_slack_is_kept():
    assert worst_slack(corners((-0.25, 0.1), (0.5, -0.02))) == (-0.25, -0.02)


@pytest.mark.parametrize("report", [
    "",
    CORNERS.replace("corner fast", "corner typ"),
    "\n".join(line for line in CORNERS.splitlines() if "fast" not in line),
    CORNERS + "corner slow setup_slack_ns 0.1 hold_slack_ns 0.1\n",
    CORNERS.replace("0.2606", "nan"),
    CORNERS.replace("0.1136", "INF"),
])
def test_slack_garbled(report):
    with pytest.raises(FlowReportError):
        worst_slack(report)


def test_route_known_answer():
    assert route_violations(ROUTE) == 0


def test_route_last_pass_counts():
    cut = ROUTE[:ROUTE.index("[INFO DRT-0195] Start 3rd")] + "[INFO DRT-0198] Complete detail routing.\n"
    assert route_violations(cut) == 12


@pytest.mark.parametrize("log", [
    "",
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""),
    ROUTE.replace("Number of violations", "Number of shorts"),
])
def test_route_garbled(log):
    with pytest.raises(FlowReportError):
        route_violations(log)


def test_main_prints_three_figures(capsys):
    assert main([str(FIXTURES / "flow_corners.rpt"), str(FIXTURES / "flow_route.log")]) == 0
    assert capsys.readouterr().out == "setup_slack_ns = 0.2606\nhold_slack_ns = 0.1136\nroute_violations = 0\n"


def test_main_missing_report(tmp_path, capsys):
    assert main([str(tmp_path / "corners.rpt"), str(FIXTURES / "flow_route.log")]) == 1
    assert capsys.readouterr().out == ""
