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
from troq import waveform  # noqa: E402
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

    words = re.search(r"compose control values ([\d.\s]+)\n", text)[1].split()
    controls = [float(word) for word in words]
    top = tune_post.POINTS.index((0, tune_post.VDD_POINT))
    assert re.search(rf"(?m)^let control\[{top}\] = vsup$", text)
    assert [control for index, control in enumerate(controls) if index != top] == \
        [control for index, (_, control) in enumerate(tune_post.POINTS) if index != top]
    assert (0, 0.0) in tune_post.POINTS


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


# ------------------------------------------------------------------------------
#  Tune: supply current and park level
# ------------------------------------------------------------------------------

def running_supply(amps, stop=4e-9):
    t = np.linspace(0, stop, 40001)
    signal = np.sin(2 * np.pi * 2.5e9 * t)
    supply = -(amps + 0.2 * amps * np.sin(2 * np.pi * 5e9 * t + 0.3))
    edges = waveform.crossings(t, signal, 0.0)
    return t, edges, supply


def test_supply_current_known():
    for amps in (10e-3, 20e-3):
        t, edges, supply = running_supply(amps)
        assert tune_post.supply_current(t, edges, supply, 0, 4e-9) == pytest.approx(amps, rel=1e-3)


def test_supply_current_too_few_periods():
    t, edges, supply = running_supply(10e-3)
    with pytest.raises(ExtractionError):
        tune_post.supply_current(t, edges, supply, 0, 1e-9)


def plate_table(low_p=-0.3, low_n=-0.2):
    """Bit 0 high until 5 ns, then low; bits 1 and 2 high throughout."""
    t = np.linspace(0, 10e-9, 1001)
    on = t < 5e-9
    table = {"time": t, "v(b0)": np.where(on, 1.2, 0.0), "v(b1)": np.full_like(t, 1.2),
             "v(b2)": np.full_like(t, 1.2)}
    for plates in tune_post.PLATES.values():
        for plate in plates:
            table[plate] = np.full_like(t, -0.8)
    table["v(xdut.xcore.xbi_b0p)"] = np.where(on, -0.8, 0.6 + (low_p - 0.6) * (t > 7e-9))
    table["v(xdut.xcore.xbq_b0n)"] = np.where(on, -0.8, 0.6 + (low_n - 0.6) * (t > 8e-9))
    for plate in ("v(xdut.xcore.xbi_b0n)", "v(xdut.xcore.xbq_b0p)"):
        table[plate] = np.where(on, -0.8, 0.6)
    return table


def test_off_plate_min_known_both_orders():
    assert tune_post.off_plate_min(plate_table(-0.3, -0.2), 1.2) == pytest.approx(-0.3)
    assert tune_post.off_plate_min(plate_table(-0.2, -0.3), 1.2) == pytest.approx(-0.3)
    assert tune_post.off_plate_min(plate_table(0.4, 0.5), 1.2) == pytest.approx(0.4)


def test_off_plate_min_needs_an_off_bit():
    table = plate_table()
    table["v(b0)"] = np.full_like(table["time"], 1.2)
    with pytest.raises(ExtractionError):
        tune_post.off_plate_min(table, 1.2)
    del table["v(xdut.xcore.xbq_b2n)"]
    table["v(b2)"] = np.zeros_like(table["time"])
    with pytest.raises(KeyError):
        tune_post.off_plate_min(table, 1.2)


# ------------------------------------------------------------------------------
#  Start-up: residue and the sequence after the seed
# ------------------------------------------------------------------------------

def seeded_tanks(residue, seed, q_lead_deg):
    """In-phase residue on both tanks until the seed, then a seed with Q leading I by q_lead_deg."""
    t = np.arange(0, 7e-9, 1e-12)
    angle = 2 * np.pi * 2.6e9 * t
    before = t <= startup_post.T_SEED
    tank_i = np.where(before, residue * np.sin(angle), seed * np.sin(angle))
    tank_q = np.where(before, residue * np.sin(angle), seed * np.sin(angle + np.radians(q_lead_deg)))
    return t, tank_i, tank_q


def test_seed_figures_known():
    residue, lag = startup_post.seed_figures(*seeded_tanks(3e-3, 30e-3, 90), 2.6e9)
    assert residue == pytest.approx([3e-3, 3e-3], rel=0.01)
    assert lag == pytest.approx(-90, abs=0.5)
    residue, lag = startup_post.seed_figures(*seeded_tanks(1.5e-3, 30e-3, -90), 2.6e9)
    assert residue == pytest.approx([1.5e-3, 1.5e-3], rel=0.01)
    assert lag == pytest.approx(90, abs=0.5)


def test_seed_lag_of_cores_not_yet_locked():
    """Q 3 % off I's frequency: the fit at the final frequency reads the mean lag."""
    t = np.arange(0, 7e-9, 1e-12)
    tank_i = 30e-3 * np.sin(2 * np.pi * 2.6e9 * t)
    start = startup_post.T_SEED + startup_post.SEED_LAG[0]
    centre = start + np.floor(1.5e-9 * 2.6e9) / 2.6e9 / 2
    tank_q = 30e-3 * np.sin(2 * np.pi * 2.6e9 * (1.03 * (t - centre) + centre) + np.radians(90))
    _, lag = startup_post.seed_figures(t, tank_i, tank_q, 2.6e9)
    assert lag == pytest.approx(-90, abs=1)


def test_seed_figures_without_oscillation():
    t, tank_i, tank_q = seeded_tanks(3e-3, 30e-3, 90)
    with pytest.raises(ExtractionError):
        startup_post.seed_figures(t, tank_i, np.zeros_like(t), 2.6e9)
    with pytest.raises(ExtractionError):
        startup_post.seed_figures(t[t < 5e-9], tank_i[t < 5e-9], tank_q[t < 5e-9], 2.6e9)
    with pytest.raises(ExtractionError):
        startup_post.seed_figures(t, tank_i, tank_q, 1.0e9)


def test_startup_seed_time_matches_deck():
    text = (ROOT / "benches" / "startup.sp").read_text()
    assert float(re.search(r"(?m)^\.param ten=(\d+)n", text)[1]) * 1e-9 == pytest.approx(startup_post.T_ENABLE)
    assert re.search(r"(?m)^ISQ .*\{ten\+1n\} ", text)
    assert startup_post.T_SEED == pytest.approx(startup_post.T_ENABLE + 1e-9)
