# ------------------------------------------------------------------------------
#  test_core_post.py   Core bench post-processing on synthetic tables
# ------------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("core_post", os.path.join(ROOT, "benches/core_post.py"))
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

STEP = 5e-12
VDD  = 1.2


def make_run(path, lags, frequencies=None, codes=None, t_end=None, garble=False):
    """A core_run.txt table: band k holds lag k of Q behind I and code k on the bits."""
    windows = post.windows()
    t_end = windows[-1][2] if t_end is None else t_end
    t = np.arange(0, t_end + STEP / 2, STEP)
    frequencies = frequencies or [2.4e9] * post.BANDS
    codes = codes or list(range(post.BANDS))
    starts = [0.0] + [end for _, _, end in windows[:-1]]
    band = np.clip(np.searchsorted(starts, t, side="left") - 1, 0, None)
    phase = np.zeros_like(t)
    phase[1:] = np.cumsum(2 * np.pi * np.array(frequencies)[band[1:]] * STEP)
    lag = np.radians(np.array(lags)[band])
    columns = {
        "v(tip)": 1.2 + 0.4 * np.cos(phase), "v(tin)": 1.2 - 0.4 * np.cos(phase),
        "v(tqp)": 1.2 + 0.4 * np.cos(phase - lag), "v(tqn)": 1.2 - 0.4 * np.cos(phase - lag),
    }
    for bit in range(3):
        columns[f"v(b{bit})"] = VDD * ((np.array(codes)[band] >> bit) & 1)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for index in range(t.size):
            row = [t[index]] + [values[index] for values in columns.values()]
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")
        if garble:
            handle.write(" 1e-6 abc\n")


def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches/core_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD)),
                          capture_output=True, text=True)


def figures(stdout):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in stdout.splitlines() if "=" in line}


def test_known_answer(tmp_path):
    lags = [90.0, 88.0, 91.0, 90.0, 87.5, 90.0, 92.0, 90.5]
    make_run(tmp_path / "core_run.txt", lags, [2.2e9 + 0.05e9 * band for band in range(8)])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["err_deg"] == pytest.approx(2.5, abs=0.05)
    assert values["b4_lag_deg"] == pytest.approx(87.5, abs=0.05)
    assert values["b7_f_ghz"] == pytest.approx(2.55, abs=1e-3)


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_in_either_order(tmp_path, worst):
    lags = [89.0] * 8
    lags[worst] = 84.0
    lags[7 - worst] = 93.0
    make_run(tmp_path / "core_run.txt", lags)
    values = figures(run_post(tmp_path).stdout)
    assert values["err_deg"] == pytest.approx(6.0, abs=0.05)


def test_swapped_sequence_reads_near_180(tmp_path):
    make_run(tmp_path / "core_run.txt", [-90.0] * 8)
    values = figures(run_post(tmp_path).stdout)
    assert values["err_deg"] == pytest.approx(180.0, abs=0.05)


def test_wrong_code_fails(tmp_path):
    make_run(tmp_path / "core_run.txt", [90.0] * 8, codes=[0, 1, 2, 3, 5, 5, 6, 7])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "err_deg" not in done.stdout


def test_truncated_run_fails(tmp_path):
    make_run(tmp_path / "core_run.txt", [90.0] * 8, t_end=50e-9)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "err_deg" not in done.stdout


def test_garbled_or_missing_table_fails(tmp_path):
    make_run(tmp_path / "core_run.txt", [90.0] * 8, garble=True)
    assert run_post(tmp_path).returncode != 0
    assert run_post(tmp_path / "nowhere").returncode != 0
