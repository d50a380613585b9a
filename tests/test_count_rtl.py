# ------------------------------------------------------------------------------
#  test_count_rtl.py   Runs the Icarus bench of troq_count
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_count_rtl():
    done = subprocess.run(["make", "-C", str(ROOT), "count-rtl"], capture_output=True, text=True,
                          timeout=600)
    print(done.stdout)
    summary = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert done.returncode == 0, done.stderr
    assert summary, "the bench printed no summary"
    passed, failed = map(int, summary[-1])
    assert failed == 0 and passed > 0
