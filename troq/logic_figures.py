# ------------------------------------------------------------------------------
#  logic_figures.py   Results of the counter's cocotb bench and reset test
# ------------------------------------------------------------------------------

import re
import sys

from troq.figures import command

CHECK_LINE = re.compile(r"(?:^|\s)(pass|MISS)  ", re.MULTILINE)
BENCH_LINE = re.compile(r"\bchecks (\d+), failed checks (\d+)$", re.MULTILINE)
RESET_LINE = re.compile(r"^reset checks (\d+), failed (\d+), outputs unknown after reset (\d+)$",
                        re.MULTILINE)


class LogicReportError(Exception):
    pass


def _one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise LogicReportError(f"{what}: {len(found)} summary lines, not 1")
    return [int(value) for value in found[0]]


def _tally(text, checks, failed, what):
    lines = CHECK_LINE.findall(text)
    if checks == 0 or len(lines) != checks:
        raise LogicReportError(f"{what}: summary gives {checks} checks, the log shows {len(lines)}")
    if lines.count("MISS") != failed:
        raise LogicReportError(f"{what}: summary gives {failed} failed, the log shows {lines.count('MISS')}")


def bench_failures(log):
    """Failed checks of the cocotb bench."""
    checks, failed = _one(BENCH_LINE, log, "cocotb bench")
    _tally(log, checks, failed, "cocotb bench")
    return failed


def reset_unknowns(log):
    """Outputs left unknown in the reset test."""
    checks, failed, unknowns = _one(RESET_LINE, log, "reset test")
    _tally(log, checks, failed, "reset test")
    if unknowns == 0 and failed != 0:
        raise LogicReportError(f"reset test: {failed} checks failed with no unknown output counted")
    return unknowns


def main(arguments):
    def figures(bench_log, reset_log):
        return [("failures", bench_failures(bench_log)), ("reset_unknowns", reset_unknowns(reset_log))]
    return command(arguments, "logic_figures BENCH_LOG RESET_LOG", "logic", LogicReportError, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
