# ------------------------------------------------------------------------------
#  test_bench_posts.py   Figures and schedules of the stepped bench posts
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import osc_post  # noqa: E402
import quad_post  # noqa: E402
import skew_post  # noqa: E402
import startup_post  # noqa: E402
import tune_post  # noqa: E402
from troq.waveform import ExtractionError  # noqa: E402


def deck_value(deck, name):
    """A 'let name = value' of a deck's control section."""
    found = re.findall(rf"(?m)^let {name}\s*=\s*(\S+)$", (ROOT / "benches" / deck).read_text())
    assert len(found) == 1, f"{deck}: {name}"
    return float(found[0])


# ------------------------------------------------------------------------------
#  Schedules against the decks
# ------------------------------------------------------------------------------

def test_quad_schedule_matches_deck():
    assert deck_value("quad.sp", "first") == quad_post.FIRST
    assert deck_value("quad.sp", "entry") == quad_post.ENTRY
    assert deck_value("quad.sp", "pitch") == quad_post.PITCH
    order = quad_post.points()
    assert len(set(order)) == 24
    assert all(abs(a[0] - b[0]) + (a[1] != b[1]) == 1 for a, b in zip(order, order[1:]))
    assert sum(quad_post.lengths(order)) == pytest.approx(116e-9)


def test_tune_schedule_matches_deck():
    assert deck_value("tune.sp", "first") == tune_post.FIRST
    assert deck_value("tune.sp", "pitch") == tune_post.PITCH
    text = re.sub(r"\n\+", " ", (ROOT / "benches" / "tune.sp").read_text())
    bands = [int(word) for word in re.search(r"compose band\s+values ([\d\s]+)\n", text)[1].split()]
    assert bands == [band for band, _ in tune_post.POINTS]
    steps = list(zip(bands, bands[1:]))
    assert (0, 7) in steps and (7, 0) in steps


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def test_error_deg_both_sides_and_swapped():
    assert quad_post.error_deg(92.0) == pytest.approx(2.0)
    assert quad_post.error_deg(88.0) == pytest.approx(2.0)
    assert quad_post.error_deg(-90.0) == pytest.approx(180.0)
    assert quad_post.error_deg(270.0) == pytest.approx(180.0)
    assert quad_post.error_deg(-88.0) == pytest.approx(178.0)


def ramp_table(farads, step=1.0):
    t = np.linspace(0, 3e-9, 3001)
    volts = np.clip((t - 1e-9) / 1e-9, 0, 1) * step
    current = -farads * np.gradient(volts, t)
    return {"time": t, "i(vskm)": current, "v(skm)": volts}


def test_capacitance_known():
    assert skew_post.capacitance(ramp_table(10e-15)) == pytest.approx(10e-15, rel=1e-3)
    assert skew_post.capacitance(ramp_table(20e-15)) == pytest.approx(20e-15, rel=1e-3)


def test_capacitance_bad_ramp():
    with pytest.raises(ExtractionError):
        skew_post.capacitance(ramp_table(10e-15, step=0.3))
    table = ramp_table(10e-15)
    short = {name: values[:400] for name, values in table.items()}
    with pytest.raises(ExtractionError):
        skew_post.capacitance(short)


def test_contiguous_span_both_orders():
    bands = [(2.20e9, 2.33e9), (2.30e9, 2.45e9), (2.40e9, 2.71e9)]
    for order in (bands, bands[::-1]):
        assert tune_post.contiguous_span(order, 2.43e9) == (2.20e9, 2.71e9)
    with pytest.raises(ExtractionError):
        tune_post.contiguous_span([(2.20e9, 2.30e9), (2.50e9, 2.70e9)], 2.43e9)


def run_lengths(deck):
    """Stop times of a deck's tran lines, in seconds."""
    text = (ROOT / "benches" / deck).read_text()
    return [float(stop.rstrip("n")) * 1e-9 for stop in re.findall(r"(?m)^tran \S+ (\d+n) ", text)]


def test_run_lengths_match_decks():
    assert run_lengths("osc.sp") == pytest.approx([stop for _, _, stop in osc_post.RUNS])
    assert run_lengths("startup.sp") == pytest.approx([startup_post.T_STOP] * 4)
    assert run_lengths("skew.sp") == pytest.approx([skew_post.T_STOP] * 2)
