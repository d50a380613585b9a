# ------------------------------------------------------------------------------
#  test_makefile.py   Build order of the make targets that simulate
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

SIMULATING = ("osc", "model-pn", "sweeps", "signoff-run", "test")
COMMAND    = r"(?:^|[;&|(]\s*)signoff "
SIMULATION = re.compile(COMMAND + r"(sim|run)\b")
COUNTING   = re.compile(COMMAND + r"(run\b|sim\b.*\b(count|countidle)\b)")
LAYOUT     = re.compile(r"layout/merge_parallel\.py")
SETUP      = re.compile(r"touch \S*\.setup\b")
COSIM      = re.compile(r"-s troq_count_cosim\b")
VARIABLES  = ["SIGNOFF=signoff", "PYTHON=python3"]


def make(*arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("MAKE")}
    return subprocess.run(["make", "--no-print-directory", *VARIABLES, *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=60)


def dry_run(target):
    """The commands that make would run for target from scratch, one a line."""
    result = make("-n", "-B", target)
    assert result.returncode == 0, f"make -n -B {target}: {result.stderr}"
    return re.sub(r"\\\n", " ", result.stdout).splitlines()


def phony_targets():
    text = re.sub(r"\\\n", " ", (ROOT / "Makefile").read_text())
    return sorted({name for line in re.findall(r"(?m)^\.PHONY:(.*)$", text) for name in line.split()})


def first(lines, pattern):
    found = [number for number, line in enumerate(lines) if pattern.search(line)]
    return found[0] if found else None


# ------------------------------------------------------------------------------
#  Order
# ------------------------------------------------------------------------------

def test_known_targets_simulate():
    for target in SIMULATING:
        assert first(dry_run(target), SIMULATION) is not None, target


@pytest.mark.parametrize("target", phony_targets())
def test_layout_before_simulation(target):
    lines = dry_run(target)
    simulation = first(lines, SIMULATION)
    if simulation is None:
        return
    for name, pattern in (("layout", LAYOUT), ("setup", SETUP)):
        step = first(lines, pattern)
        assert step is not None and step < simulation, f"make {target}: {name} does not come before signoff"
    if any(COUNTING.search(line) for line in lines):
        step = first(lines, COSIM)
        assert step is not None and step < simulation, f"make {target}: cosim does not come before signoff"


def test_test_target_order():
    lines = dry_run("test")
    steps = [first(lines, re.compile(pattern)) for pattern in
             (r"-m pytest\b", r"layout/merge_parallel\.py", COMMAND + r"run\b", r"\bcat signoff/pending\b")]
    assert None not in steps and steps == sorted(steps)


# ------------------------------------------------------------------------------
#  Rendering without a run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target", ["datasheet", "count-points"])
def test_render_without_run_names_the_command(target, tmp_path):
    result = make(target, f"RUN={tmp_path}", f"CORE_RUN={tmp_path}", "PYTHON=false", "SIGNOFF=false")
    assert result.returncode != 0
    assert f"no signoff run in {tmp_path}" in result.stderr
    assert "make signoff-run" in result.stderr
