# ------------------------------------------------------------------------------
#  countidle_post.py   Error ending of the test-mode runs without a VCO
# ------------------------------------------------------------------------------

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
from count_post import OUTCOME, outcome, read_run  # noqa: E402
from troq.waveform import ExtractionError  # noqa: E402

RUNS = ("noiref", "enlow")


def main(folder):
    failures = []
    for name in RUNS:
        try:
            _, _, done, err, count = outcome(read_run(os.path.join(folder, f"countidle_{name}.txt"), OUTCOME))
        except ExtractionError as error:
            failures.append(f"run {name}: {error}")
            continue
        print(f"run {name}: DONE {done} ERR {err} COUNT {count}")
        print(f"{name}_err_ok = {int((done, err, count) == (1, 1, 0))}")
    if failures:
        sys.exit("countidle_post: " + "\n  ".join(failures))


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
