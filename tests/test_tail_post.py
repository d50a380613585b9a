# ------------------------------------------------------------------------------
#  test_tail_post.py   Tail groups, probe names and current ratios
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tail_post  # noqa: E402
from troq.waveform import ExtractionError  # noqa: E402

CELL = """
.subckt tail P N BE2 BE1 BE0 NB VBC ENT VDD VSS
XMK   tail  VBC  td    VSS  sg13_lv_nmos w=8u   l=0.13u ng=4
XMT   td    NB   ts    VSS  sg13_lv_nmos w=16u  l=1u    ng=2   ; base
XMS   ts    ENT  VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMT0  d0    NB   s0    VSS  sg13_lv_nmos w=8u   l=1u    ng=1
XMT2  d2    NB   s2    VSS  sg13_lv_nmos w=32u  l=1u    ng=4
.ends tail
"""


def table(currents, frequency=2.4e9, stop=8e-9):
    """A tank at frequency and each probe carrying a constant with a 2f ripple."""
    t = np.linspace(0, stop, 16001)
    result = {"time": t, "v(xdut.tip)": 0.3 * np.sin(2 * np.pi * frequency * t),
              "v(xdut.tin)": -0.3 * np.sin(2 * np.pi * frequency * t)}
    for name, value in currents.items():
        result[name] = value * (1 + 0.3 * np.cos(4 * np.pi * frequency * t))
    return result


def tails_of(cell=CELL):
    return {"xci": tail_post.groups("xci", cell)}


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

def test_groups_read_units_and_bits():
    assert tail_post.groups("xci", CELL) == [("xci_td", "xci_ts", 2, None), ("xci_d0", "xci_s0", 1, 0),
                                             ("xci_d2", "xci_s2", 4, 2)]


def test_probe_names_sort_the_nets():
    assert tail_post.probe("xki_cs", "xki_ts") == "@n.xdut.xcore.xnb_xki_cs_xki_ts.nsg13_lv_nmos[ids]"
    assert tail_post.probe("xci_td", "xci_d0") == tail_post.probe("xci_d0", "xci_td")


def test_ratio_counts_only_enabled_segments():
    tails = tails_of()
    names = {group[:2]: tail_post.probe(*group[:2]) for group in tails["xci"]}
    unit = tail_post.UNIT_A
    currents = {names["xci_td", "xci_ts"]: 2 * unit, names["xci_d0", "xci_s0"]: 1 * unit,
                names["xci_d2", "xci_s2"]: 0.0}
    # band 1: base and segment 0, 3 units in all
    assert tail_post.ratios(table(currents), tails, 1, unit)["xci"] == pytest.approx(1.0, abs=1e-3)
    # band 5 expects segment 2 as well, which carries nothing here
    assert tail_post.ratios(table(currents), tails, 5, unit)["xci"] == pytest.approx(3 / 7, abs=1e-3)


def test_ratio_catches_a_factor_of_two_and_a_reversed_group():
    tails = tails_of()
    names = [tail_post.probe(*group[:2]) for group in tails["xci"]]
    unit = tail_post.UNIT_A
    doubled = {names[0]: 4 * unit, names[1]: 0.0, names[2]: 0.0}
    assert tail_post.ratios(table(doubled), tails, 0, unit)["xci"] == pytest.approx(2.0, abs=1e-3)
    reversed_group = {names[0]: -2 * unit, names[1]: 0.0, names[2]: 0.0}
    assert tail_post.ratios(table(reversed_group), tails, 0, unit)["xci"] == pytest.approx(1.0, abs=1e-3)


# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------

def test_a_cell_without_a_base_fails():
    with pytest.raises(tail_post.TailError):
        tail_post.groups("xci", "XMT0  d0 NB s0 VSS sg13_lv_nmos w=8u l=1u\n")


def test_a_fractional_unit_fails():
    with pytest.raises(tail_post.TailError):
        tail_post.groups("xci", "XMT  td NB ts VSS sg13_lv_nmos w=12u l=1u\n")


def test_a_stopped_tank_fails():
    tails = tails_of()
    names = [tail_post.probe(*group[:2]) for group in tails["xci"]]
    still = table({name: 1e-4 for name in names})
    still["v(xdut.tip)"] = np.zeros_like(still["time"])
    still["v(xdut.tin)"] = np.zeros_like(still["time"])
    with pytest.raises(ExtractionError):
        tail_post.ratios(still, tails, 0, tail_post.UNIT_A)


def test_a_missing_probe_fails():
    tails = tails_of()
    with pytest.raises(KeyError):
        tail_post.ratios(table({}), tails, 0, tail_post.UNIT_A)


def test_worst_is_farthest_from_one_in_either_order():
    low, high = (3, "xki", 0.955), (0, "xci", 1.04)
    assert tail_post.worst([low, high]) == low
    assert tail_post.worst([high, low]) == low
    assert tail_post.worst([(1, "xcq", 1.01), high]) == high


def test_no_ratios_fail():
    with pytest.raises(tail_post.TailError):
        tail_post.worst([])
