# ------------------------------------------------------------------------------
#  run_bench.py   Builds and runs the cocotb bench of troq_count in Icarus
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]


def main(build_dir):
    build_dir = Path(build_dir).resolve()
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl/troq_count.sv", ROOT / "tests/cocotb/count_harness.sv"],
                 hdl_toplevel="count_harness", build_dir=build_dir, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True)
    os.environ["PYTHONPATH"] = os.pathsep.join([str(ROOT), str(ROOT / "tests/cocotb"),
                                                os.environ.get("PYTHONPATH", "")])
    # A failed check fails the cocotb test too. The count of failed checks is
    # read from the log, so the runner's own verdict is not used here.
    runner.test(hdl_toplevel="count_harness", test_module="count_bench", build_dir=build_dir,
                test_dir=build_dir, seed=1)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/logic/cocotb")
