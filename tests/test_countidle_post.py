# ------------------------------------------------------------------------------
#  test_countidle_post.py   Error ending of the idle test-mode runs
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

import test_count_post
from test_count_post import ROOT, figures, make_run


@pytest.fixture(autouse=True)
def coarse_steps(monkeypatch):
    # nothing oscillates in these runs, so 50 ps steps keep the tables small
    monkeypatch.setattr(test_count_post, "STEP", 50e-12)


def idle_folder(folder, noiref=(1, 1, 0), enlow=(1, 1, 0)):
    for name, (done, err, count) in (("noiref", noiref), ("enlow", enlow)):
        make_run(folder / f"countidle_{name}.txt", 2.4e9, count, done=done, err=err,
                 t_end=600e-9, vco_on=False)


def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches/countidle_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def test_both_end_in_err(tmp_path):
    idle_folder(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"noiref_err_ok": 1, "enlow_err_ok": 1}


def test_each_run_on_its_own(tmp_path):
    # a count without ERR, and ERR with a count, each in one run and then the other
    for bad in ((1, 0, 0), (1, 1, 24), (0, 0, 0)):
        idle_folder(tmp_path, noiref=bad)
        assert figures(run_post(tmp_path).stdout) == {"noiref_err_ok": 0, "enlow_err_ok": 1}
        idle_folder(tmp_path, enlow=bad)
        assert figures(run_post(tmp_path).stdout) == {"noiref_err_ok": 1, "enlow_err_ok": 0}


def test_missing_and_garbled(tmp_path):
    idle_folder(tmp_path)
    os.remove(tmp_path / "countidle_enlow.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "enlow_err_ok" not in figures(done.stdout)
    idle_folder(tmp_path)
    with open(tmp_path / "countidle_noiref.txt", "a") as handle:
        handle.write(" 1.0 garbage\n")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "noiref_err_ok" not in figures(done.stdout)


def test_truncated(tmp_path):
    idle_folder(tmp_path)
    make_run(tmp_path / "countidle_noiref.txt", 2.4e9, 0, done=1, err=1, t_end=600e-9,
             vco_on=False, stop=700e-9)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "truncated" in done.stderr
