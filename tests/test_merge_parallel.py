# ------------------------------------------------------------------------------
#  test_merge_parallel.py   Tests of the finger merge of the extracted core
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from merge_parallel import MergeError, main, merge, number  # noqa: E402

CASES = Path(__file__).parent / "cases"


def merged_case():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    return merge(lines, {"G"})


def params(line):
    return dict(item.split("=", 1) for item in line.split()[6:])


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

def test_three_fingers_become_one():
    lines, before, after = merged_case()
    assert (before, after) == (4, 2)
    x1 = next(line for line in lines if line.startswith("X1 "))
    assert x1.split()[1:6] == ["D", "G", "S", "B", "sg13_lv_nmos"]
    p = params(x1)
    assert p["m"] == "3"
    # X2 is drawn source to drain and has as = 0, so the kit gives it
    # 4u x 0.34u = 1.36p and 2 (4u + 0.34u) = 8.68u on each side
    assert number(p["ad"]) == pytest.approx((2e-12 + 1.36e-12 + 1e-12) / 3)
    assert number(p["as"]) == pytest.approx((1e-12 + 1.36e-12 + 4e-12) / 3)
    assert number(p["pd"]) == pytest.approx((10e-6 + 8.68e-6 + 6e-6) / 3)
    assert number(p["ps"]) == pytest.approx((5e-6 + 8.68e-6 + 14e-6) / 3)


def test_drain_side_follows_the_first_finger():
    # the same fingers in the other order: the sums move with the nets
    lines = (CASES / "fingers.spice").read_text().splitlines()
    x1, x2, x3 = lines[3], lines[4], lines[5]
    reordered, _, _ = merge(lines[:3] + [x2, x1, x3] + lines[6:], {"G"})
    x2_line = next(line for line in reordered if line.startswith("X2 "))
    assert x2_line.split()[1:4] == ["S", "G", "D"]
    p = params(x2_line)
    assert number(p["ad"]) == pytest.approx((1.36e-12 + 1e-12 + 4e-12) / 3)
    assert number(p["as"]) == pytest.approx((1.36e-12 + 2e-12 + 1e-12) / 3)


def test_fingers_on_other_gates_pass_unchanged():
    original = (CASES / "fingers.spice").read_text().splitlines()
    lines, before, after = merge(original, {"NB"})
    assert lines == original
    assert (before, after) == (4, 4)


def test_other_gate_and_other_lines_pass():
    lines, _, _ = merged_case()
    assert "X4 D S G B sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=0.13u pre_layout=0" in lines
    assert "X5 D B cap_cmim l=6u w=6u" in lines
    assert "R1 G S 10" in lines
    assert lines[-1] == ".ends pair"


def test_spice_numbers():
    assert number("0.7804m") == pytest.approx(780.4e-6)
    assert number("2.72p") == pytest.approx(2.72e-12)
    assert number("0") == 0.0


# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [
    "X9 D G S B sg13_lv_nmos ad=1p pd=6u as=1p w=4u l=0.13u",
    "X9 D G S B sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=0.13u m=2",
    "X9 D G S B sg13_lv_nmos ad=1p pd=6u as=1p ps=six w=4u l=0.13u",
    "X9 D G S B sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=0.13u stray",
])
def test_unreadable_finger_fails(bad):
    with pytest.raises(MergeError):
        merge([".subckt x D G S B", bad, ".ends x"], {"G"})


def test_continuation_line_fails():
    with pytest.raises(MergeError):
        merge([".subckt x D G S B", "X9 D G S B sg13_lv_nmos ad=1p pd=6u",
               "+ as=1p ps=6u w=4u l=0.13u", ".ends x"], {"G"})


def test_no_subckt_fails():
    with pytest.raises(MergeError):
        merge(["X1 D G S B sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=0.13u"], {"G"})


def test_missing_file_fails(tmp_path):
    assert main(["merge_parallel.py", str(tmp_path / "none.spice"),
                 str(tmp_path / "out.spice"), "G"]) == 1
