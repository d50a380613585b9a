# ------------------------------------------------------------------------------
#  test_count_model.py   Timing model of the test-mode counter
# ------------------------------------------------------------------------------

import pytest

from troq.count_model import Clock, predict

REFERENCE = Clock(0, 10_000)           # 100 MHz, ps


def test_clock_edges():
    clock = Clock(0, 10)
    assert clock.after(0) == 10
    assert clock.after(5, 3) == 30
    assert clock.count(0, 30) == 3
    assert clock.count(10, 29) == 1


def test_clock_stop_finishes_its_cycle():
    clock = Clock(0, 10, stop=26)
    assert clock.count(0, 100) == 3
    assert clock.after(30) is None


def test_clock_single_edge():
    stuck = Clock(50, None)
    assert stuck.count(0, 100) == 1
    assert stuck.after(50) is None


def test_count_known_answer():
    divider = Clock(5_000, 1_600)
    expected = predict(REFERENCE, divider, 3_333, 2)
    assert expected.window_open == 180_000
    assert expected.window_close == 220_000
    assert expected.count == 25 and expected.edges == 25
    assert expected.done_time == 260_000
    assert not expected.error and not expected.close_call


def test_count_scales_with_window_and_frequency():
    assert predict(REFERENCE, Clock(5_000, 1_600), 3_333, 3).count == 50
    assert predict(REFERENCE, Clock(5_000, 800), 3_333, 2).count == 50


def test_no_divider_ends_in_error():
    expected = predict(REFERENCE, None, 3_333, 2)
    assert expected.error and expected.count == 0
    assert expected.done_time == 220_000 + 32 * 10_000


def test_slow_divider_times_out():
    expected = predict(REFERENCE, Clock(5_000, 40_000), 3_333, 2)
    assert expected.error and expected.count == 0


def test_divider_starting_inside_the_window_counts_nothing():
    expected = predict(REFERENCE, Clock(185_000, 1_600), 3_333, 2)
    assert expected.error and expected.edges == 0


def test_preload_wraps_at_25_bits():
    expected = predict(REFERENCE, Clock(5_000, 1_600), 3_333, 2, preload=(1 << 25) - 5)
    assert expected.count == 20


def test_win_out_of_range():
    with pytest.raises(ValueError):
        predict(REFERENCE, Clock(5_000, 1_600), 3_333, 16)
