# ------------------------------------------------------------------------------
#  test_logic_figures.py   Results of the counter's cocotb bench and reset test
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from troq.logic_figures import LogicReportError, bench_failures, main, reset_unknowns

FIXTURES = Path(__file__).parent / "fixtures"
BENCH = (FIXTURES / "logic_bench.log").read_text()
RESET = (FIXTURES / "logic_reset.log").read_text()


def test_bench_known_answer():
    assert bench_failures(BENCH) == 0


def test_bench_counts_misses():
    log = BENCH.replace("pass  WIN 3,", "MISS  WIN 3,", 2).replace("failed checks 0", "failed checks 2")
    assert bench_failures(log) == 2


@pytest.mark.parametrize("log", [
    "",
    BENCH.replace("checks 38, failed checks 0", ""),
    BENCH.replace("checks 38,", "checks 39,"),
    BENCH.replace("failed checks 0", "failed checks 1"),
    BENCH.replace("failed checks 0", "failed checks x"),
    BENCH + "checks 38, failed checks 0\n",
    "checks 0, failed checks 0\n",
])
def test_bench_garbled(log):
    with pytest.raises(LogicReportError):
        bench_failures(log)


def test_reset_known_answer():
    assert reset_unknowns(RESET) == 0


def test_reset_counts_unknowns():
    log = RESET.replace("pass  unit 1 just after reset                   0", "MISS  unit 1 just after reset                   3")
    log = log.replace("failed 0, outputs unknown after reset 0", "failed 1, outputs unknown after reset 3")
    assert reset_unknowns(log) == 3


@pytest.mark.parametrize("log", [
    "",
    RESET.replace("outputs unknown after reset 0", "outputs unknown after reset"),
    RESET.replace("reset checks 16", "reset checks 17"),
    RESET.replace("failed 0", "failed 1"),
    RESET.replace("pass  unit 2 just after reset", "MISS  unit 2 just after reset").replace("failed 0", "failed 1"),
])
def test_reset_garbled(log):
    with pytest.raises(LogicReportError):
        reset_unknowns(log)


def test_main_prints_both(tmp_path, capsys):
    assert main([str(FIXTURES / "logic_bench.log"), str(FIXTURES / "logic_reset.log")]) == 0
    assert capsys.readouterr().out == "failures = 0\nreset_unknowns = 0\n"


def test_main_missing_log(tmp_path, capsys):
    assert main([str(FIXTURES / "logic_bench.log"), str(tmp_path / "reset.log")]) == 1
    assert capsys.readouterr().out == ""
