# ------------------------------------------------------------------------------
#  test_steps.py   Windows and control checks of stepped runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from troq.steps import check_point, windows
from troq.waveform import ExtractionError

VDD = 1.2


def stepped_table(points, lengths, edge=1e-9):
    """VTUNE and B[2:0] as a deck drives them, one sample every 10 ps."""
    stops = np.cumsum(lengths)
    t = np.arange(0, stops[-1] + 5e-12, 10e-12)
    table = {"time": t, "v(vtune)": np.zeros_like(t)}
    for bit in range(3):
        table[f"v(b{bit})"] = np.zeros_like(t)
    starts = np.concatenate(([0.0], stops[:-1]))
    for index, (band, control) in enumerate(points):
        ramp = np.clip((t - starts[index]) / edge, 0, 1) if index else np.ones_like(t)
        after = t >= starts[index]
        previous = points[index - 1] if index else (band, control)
        table["v(vtune)"] = np.where(after, previous[1] + ramp * (control - previous[1]), table["v(vtune)"])
        for bit in range(3):
            old, new = VDD * ((previous[0] >> bit) & 1), VDD * ((band >> bit) & 1)
            table[f"v(b{bit})"] = np.where(after, old + ramp * (new - old), table[f"v(b{bit})"])
    return table


def test_windows_known():
    assert windows([14e-9, 6e-9, 9e-9], 4e-9) == [
        (pytest.approx(10e-9), pytest.approx(14e-9)),
        (pytest.approx(16e-9), pytest.approx(20e-9)),
        (pytest.approx(25e-9), pytest.approx(29e-9))]


def test_windows_bad():
    with pytest.raises(ExtractionError):
        windows([], 4e-9)
    with pytest.raises(ExtractionError):
        windows([14e-9, 3e-9], 4e-9)


def test_points_match():
    points, lengths = [(3, 0.2), (4, 0.2), (4, 1.0)], [14e-9, 9e-9, 6e-9]
    table = stepped_table(points, lengths)
    for (band, control), (start, stop) in zip(points, windows(lengths, 4e-9)):
        check_point(table, start, stop, band, control, VDD)


def test_points_disagree_both_ways():
    points, lengths = [(3, 0.2), (4, 0.2), (4, 1.0)], [14e-9, 9e-9, 6e-9]
    table = stepped_table(points, lengths)
    spans = windows(lengths, 4e-9)
    with pytest.raises(ExtractionError, match="B0"):
        check_point(table, *spans[1], 5, 0.2, VDD)
    with pytest.raises(ExtractionError, match="B2"):
        check_point(table, *spans[0], 7, 0.2, VDD)
    with pytest.raises(ExtractionError, match="VTUNE"):
        check_point(table, *spans[2], 4, 0.6, VDD)
    with pytest.raises(ExtractionError, match="VTUNE"):
        check_point(table, *spans[1], 4, 1.0, VDD)


def test_window_off_the_record():
    table = stepped_table([(0, 0.2)], [10e-9])
    with pytest.raises(ExtractionError, match="samples"):
        check_point(table, 20e-9, 24e-9, 0, 0.2, VDD)
