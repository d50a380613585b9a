# ------------------------------------------------------------------------------
#  test_waveform.py   Known-answer tests of the waveform extractor
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from troq.waveform import (ExtractionError, crossings, cycles, frequency, peak_to_peak,
                           phase_lag_deg, read_table, settle_time, worst)

CASES = Path(__file__).parent / "cases"
F_VCO = 2.4e9


def uneven_time(stop, step=2e-12, seed=1):
    """Time axis from 0 to stop with steps of 0.5 to 1.5 times step, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(stop / step) + 1))
    return (time - time[0]) * (stop / (time[-1] - time[0]))


def tone(t, frequency_hz, lag_deg=0.0, amplitude=0.3, offset=0.9):
    """Cosine lagging by lag_deg, with DC and second and third harmonics."""
    angle = 2 * math.pi * frequency_hz * t - math.radians(lag_deg)
    return (offset + amplitude * np.cos(angle) + 0.05 * np.cos(2 * angle + 0.4)
            + 0.03 * np.cos(3 * angle + 1.0))


def lag_error(measured, expected):
    """Difference of two angles in degrees, wrapped to (-180, 180]."""
    return 180.0 - (180.0 - (measured - expected)) % 360.0


# ------------------------------------------------------------------------------
#  Phase
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lag", [90.0, -90.0, 87.0, -93.0, 3.0, 179.0])
def test_phase_lag_known_offsets_both_orders(lag):
    t = uneven_time(60e-9)
    i_side = tone(t, F_VCO)
    q_side = tone(t, F_VCO, lag, amplitude=0.25, offset=0.7)
    assert abs(lag_error(phase_lag_deg(t, i_side, q_side, 5e-9, 60e-9), lag)) < 0.05
    assert abs(lag_error(phase_lag_deg(t, q_side, i_side, 5e-9, 60e-9), -lag)) < 0.05


def test_phase_lag_range_ends_at_plus_180():
    t = uneven_time(30e-9)
    lag = phase_lag_deg(t, np.cos(2 * math.pi * F_VCO * t), -np.cos(2 * math.pi * F_VCO * t),
                        1e-9, 30e-9)
    assert -180.0 < lag <= 180.0 and abs(abs(lag) - 180.0) < 1e-6


def test_swapped_quadrature_sign_is_caught():
    t = uneven_time(30e-9)
    angle = 2 * math.pi * F_VCO * t
    i_side, q_side = np.cos(angle), np.sin(angle)
    assert abs(phase_lag_deg(t, i_side, q_side, 1e-9, 30e-9) - 90.0) < 0.05
    for a, b in [(i_side, -q_side), (q_side, i_side), (-i_side, q_side)]:
        lag = phase_lag_deg(t, a, b, 1e-9, 30e-9)
        assert abs(lag - 90.0) > 3.0
        assert abs(lag + 90.0) < 0.05


def test_phase_lag_refuses_unlocked_signals():
    t = uneven_time(30e-9)
    with pytest.raises(ExtractionError):
        phase_lag_deg(t, tone(t, F_VCO), tone(t, 2 * F_VCO), 1e-9, 30e-9)
    with pytest.raises(ExtractionError):
        phase_lag_deg(t, tone(t, F_VCO), tone(t, F_VCO / 2), 1e-9, 30e-9)
    with pytest.raises(ExtractionError):
        phase_lag_deg(t, tone(t, F_VCO), tone(t, 2.45e9, 90.0), 1e-9, 10e-9)


def test_phase_lag_pulling_into_lock():
    t = uneven_time(3e-9)
    a, b = tone(t, F_VCO), tone(t, 1.02 * F_VCO, 90.0)
    with pytest.raises(ExtractionError):
        phase_lag_deg(t, a, b, 0.5e-9, 2.0e-9, min_cycles=2)
    drift = 360 * 0.02 * F_VCO * 1.25e-9    # b gains on a, read at the window's centre
    assert phase_lag_deg(t, a, b, 0.5e-9, 2.0e-9, min_cycles=2, lock_tolerance=0.05) == \
        pytest.approx(90 - drift, abs=3)
    with pytest.raises(ExtractionError):
        phase_lag_deg(t, a, tone(t, 1.1 * F_VCO), 0.5e-9, 2.0e-9, min_cycles=2, lock_tolerance=0.05)


# ------------------------------------------------------------------------------
#  Frequency and crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("true_hz, wrong_hz", [(1.2e9, 2.4e9), (2.4e9, 1.2e9)])
def test_frequency_not_off_by_two(true_hz, wrong_hz):
    t = uneven_time(40e-9)
    measured = frequency(t, tone(t, true_hz), 2e-9, 40e-9)
    assert abs(measured / true_hz - 1) < 1e-5
    assert abs(measured / wrong_hz - 1) > 0.4


def test_strong_second_harmonic_is_not_read_as_double():
    # A naive mid-level crossing count reads this 1.2 GHz wave as 2.4 GHz.
    t = uneven_time(40e-9)
    angle = 2 * math.pi * 1.2e9 * t
    with pytest.raises(ExtractionError):
        frequency(t, np.sin(angle) + 0.8 * np.sin(2 * angle), 2e-9, 40e-9)


def test_crossings_and_cycles_known_times():
    t = uneven_time(10e-9)
    wave = np.sin(2 * math.pi * F_VCO * t)
    rising = crossings(t, wave, 0.0)
    falling = crossings(t, wave, 0.0, rising=False)
    assert np.allclose(rising[:3], [1 / F_VCO, 2 / F_VCO, 3 / F_VCO], atol=1e-14)
    assert np.allclose(falling[:2], [0.5 / F_VCO, 1.5 / F_VCO], atol=1e-14)
    assert cycles(t, wave, 0.1e-9, 9.9e-9, 0.0) == 22


def test_no_crossings_fail():
    t = uneven_time(10e-9)
    flat = np.full_like(t, 0.6)
    with pytest.raises(ExtractionError):
        frequency(t, flat, 1e-9, 10e-9)
    with pytest.raises(ExtractionError):
        cycles(t, flat, 1e-9, 10e-9)
    with pytest.raises(ExtractionError):
        crossings(t, np.sin(2 * math.pi * F_VCO * t), 2.0)


# ------------------------------------------------------------------------------
#  Truncated records
# ------------------------------------------------------------------------------

def test_too_few_periods_fail():
    t = uneven_time(5e-9)
    wave = tone(t, F_VCO)
    assert cycles(t, wave, 0.0, 5e-9) == 11
    with pytest.raises(ExtractionError):
        frequency(t, wave, 0.0, 5e-9)
    with pytest.raises(ExtractionError):
        phase_lag_deg(t, wave, tone(t, F_VCO, 90.0), 0.0, 5e-9)


def test_window_past_record_end_fails():
    t = uneven_time(20e-9)
    wave = tone(t, F_VCO)
    for measure in (frequency, peak_to_peak, cycles):
        with pytest.raises(ExtractionError):
            measure(t, wave, 1e-9, 25e-9)


def test_table_ending_before_t_stop_fails():
    path = CASES / "iq_2g4_truncated.txt"
    assert read_table(path, ["v(out_ip)"])["time"][-1] < 1.2e-9
    with pytest.raises(ExtractionError):
        read_table(path, ["v(out_ip)"], t_stop=2.5e-9)


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def test_read_table_from_ngspice():
    table = read_table(CASES / "iq_2g4.txt", ["V(OUT_IP)", "v(out_qp)"], t_stop=2.5e-9)
    t, i_side, q_side = table["time"], table["V(OUT_IP)"], table["v(out_qp)"]
    assert abs(frequency(t, i_side, 0.0, 2.5e-9, min_cycles=4) / F_VCO - 1) < 1e-4
    assert abs(phase_lag_deg(t, i_side, q_side, 0.0, 2.5e-9, min_cycles=4) - 90.0) < 0.1
    assert abs(peak_to_peak(t, i_side, 0.0, 2.5e-9) - 0.6) < 1e-3


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "header_only.txt",
                                  "no_header.txt", "garbled.txt", "short_row.txt",
                                  "backwards_time.txt"])
def test_bad_table_fails(name):
    with pytest.raises(ExtractionError):
        read_table(CASES / name, ["v(out_ip)"])


def test_missing_column_fails():
    with pytest.raises(ExtractionError):
        read_table(CASES / "iq_2g4.txt", ["v(out_in)"])


def test_bad_arrays_fail():
    t = uneven_time(10e-9)
    wave = tone(t, F_VCO)
    with pytest.raises(ExtractionError):
        peak_to_peak(t[::-1], wave, 1e-9, 9e-9)
    with pytest.raises(ExtractionError):
        peak_to_peak(t, np.where(t > 5e-9, np.nan, wave), 1e-9, 9e-9)
    with pytest.raises(ExtractionError):
        peak_to_peak(t, wave[:-1], 1e-9, 9e-9)


# ------------------------------------------------------------------------------
#  Amplitude and settling
# ------------------------------------------------------------------------------

def test_peak_to_peak_known_swing():
    t = uneven_time(10e-9, step=0.5e-12)
    assert abs(peak_to_peak(t, 0.9 + 0.2 * np.sin(2 * math.pi * F_VCO * t), 1e-9, 10e-9)
               - 0.4) < 1e-4


# 1 dB points of 1 - exp(-x/tau) and of 1 + 0.5 exp(-x/tau)
TAU = 10e-9
RISE_1DB = TAU * math.log(1 / (1 - 10 ** (-1 / 20)))
FALL_1DB = TAU * math.log(0.5 / (10 ** (1 / 20) - 1))


@pytest.mark.parametrize("shape, known", [("rise", RISE_1DB), ("fall", FALL_1DB)])
@pytest.mark.parametrize("period", [None, 1 / F_VCO])
def test_settle_time_exponential_envelope(shape, known, period):
    start = 5e-9
    t = uneven_time(150e-9)
    decay = np.exp(-np.clip(t - start, 0.0, None) / TAU)
    envelope = 1 - decay if shape == "rise" else 1 + 0.5 * decay
    wave = 0.6 + 0.4 * envelope * np.sin(2 * math.pi * F_VCO * t)
    measured = settle_time(t, wave, start, tol_db=1.0, period=period) - start
    assert abs(measured - known) < 1 / F_VCO


def test_settle_time_unknowable_fails():
    start = 5e-9
    t = uneven_time(30e-9)
    carrier = np.sin(2 * math.pi * F_VCO * t)
    growing = 0.6 + 0.4 * (1 - np.exp(-np.clip(t - start, 0.0, None) / TAU)) * carrier
    with pytest.raises(ExtractionError):
        settle_time(t, growing, start)
    beating = 0.6 + 0.4 * (1 + 0.3 * np.sin(2 * math.pi * 0.1e9 * t)) * carrier
    with pytest.raises(ExtractionError):
        settle_time(t, beating, start, period=1 / F_VCO)
    with pytest.raises(ExtractionError):
        settle_time(t, np.full_like(t, 0.6), start, period=1 / F_VCO)


# ------------------------------------------------------------------------------
#  Worst case
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.4, 2.5, 1.1], [2.5, 1.1, 0.4], [1.1, 0.4, 2.5]])
def test_worst_any_order(values):
    assert worst(values) == 2.5
    assert worst(values, bad=max) == 2.5
    assert worst(values, bad=min) == 0.4


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf"), 1.0], [1.0, None]])
def test_worst_bad_input_fails(values):
    with pytest.raises(ExtractionError):
        worst(values)
