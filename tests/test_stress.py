# ------------------------------------------------------------------------------
#  test_stress.py   Known-answer tests of the device voltage extractor
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from troq.stress import worst_voltage
from troq.waveform import ExtractionError, read_table

CASES = Path(__file__).parent / "cases"
VDD   = 1.2


def tank_table(swing=0.6, tail_swing=0.1):
    """Tank nodes about VDD and a tail node at twice the frequency."""
    t = np.linspace(0, 2e-9, 2001)
    angle = 2 * math.pi * 2.4e9 * t
    return {"time": t,
            "v(tip)": VDD + swing * np.sin(angle),
            "v(tin)": VDD - swing * np.sin(angle),
            "v(tail)": 0.3 + tail_swing * np.cos(2 * angle),
            "v(vdd)": np.full_like(t, VDD)}


PAIR = [("m1", "v(tin)", "v(tip)", "v(tail)"), ("m2", "v(tip)", "v(tin)", "v(tail)")]


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

def test_cross_coupled_pair():
    # a tank node at VDD + 0.6 V while the tail dips to 0.2 V, above the 1.2 V
    # from gate to drain, as drain-source of one device and gate-source of the other
    result = worst_voltage(tank_table(), PAIR)
    assert result.volts == pytest.approx(1.6, abs=2e-3)
    assert result.pair in ("ds", "gs")


def test_gate_source_known():
    table = tank_table(swing=0.5)
    result = worst_voltage(table, [("m1", "v(tip)", "v(vdd)", "v(tail)")])
    # tip peaks at 1.7 V where the tail sits near 0.2 V
    assert result.pair == "gs"
    assert result.volts == pytest.approx(1.5, abs=5e-3)
    assert result.device == "m1"


def test_ground_terminal():
    t = np.linspace(0, 1e-9, 11)
    table = {"time": t, "v(g)": np.full_like(t, 1.0), "v(d)": np.linspace(0, 1.8, 11)}
    result = worst_voltage(table, [("switch", "v(g)", "v(d)", "0")])
    assert (result.volts, result.pair) == (pytest.approx(1.8), "ds")
    assert result.time == pytest.approx(1e-9)


def test_worst_device_in_both_orders():
    small = ("small", "v(tail)", "v(vdd)", "0")       # 1.2 V from drain to source
    large = ("large", "v(tin)", "v(tip)", "v(tail)")  # 1.0 V plus the swing
    table = tank_table(swing=0.7)
    assert worst_voltage(table, [small, large]).device == "large"
    assert worst_voltage(table, [large, small]).device == "large"
    table = tank_table(swing=0.1)
    assert worst_voltage(table, [small, large]).device == "small"
    assert worst_voltage(table, [large, small]).device == "small"


def test_sign_does_not_matter():
    table = tank_table()
    flipped = [(name, gate, source, drain) for name, gate, drain, source in PAIR]
    assert worst_voltage(table, flipped).volts == pytest.approx(worst_voltage(table, PAIR).volts)


# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------

def test_missing_column():
    with pytest.raises(ExtractionError, match="no column"):
        worst_voltage(tank_table(), [("m3", "v(gate)", "v(tip)", "v(tail)")])


def test_garbled_inputs():
    table = tank_table()
    with pytest.raises(ExtractionError):
        worst_voltage(table, [])
    with pytest.raises(ExtractionError):
        worst_voltage(table, [("m1", "v(tin)", "v(tip)")])
    short = dict(table, **{"v(tail)": table["v(tail)"][:-5]})
    with pytest.raises(ExtractionError, match="samples"):
        worst_voltage(short, PAIR)
    broken = dict(table, **{"v(tip)": np.where(table["time"] > 1e-9, np.nan, table["v(tip)"])})
    with pytest.raises(ExtractionError, match="non-finite"):
        worst_voltage(broken, PAIR)


def test_garbled_table_file():
    with pytest.raises(ExtractionError):
        worst_voltage(read_table(CASES / "garbled.txt", ["v(out_ip)"]), PAIR)
