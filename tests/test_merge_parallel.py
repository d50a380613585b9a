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
#  Probe names
# ------------------------------------------------------------------------------

def tail_lines():
    return (CASES / "tail_fingers.spice").read_text().splitlines()


def instance(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def test_probe_names_follow_the_nets():
    lines, before, after = merge(tail_lines(), {"NB", "ENT"}, {"NB"})
    assert (before, after) == (5, 3)
    base = instance(lines, "XNB_td_ts")
    assert base.split()[1:6] == ["td", "NB", "ts", "VSS", "sg13_lv_nmos"]
    p = params(base)
    assert p["m"] == "3"
    assert number(p["ad"]) == pytest.approx((1.36e-12 + 0.76e-12 + 0.76e-12) / 3)
    assert number(p["as"]) == pytest.approx(1.36e-12)

    # drawn with td as its drain, written with s0 as its drain, junctions swapped
    segment = instance(lines, "XNB_s0_td")
    assert segment.split()[1:4] == ["s0", "NB", "td"]
    p = params(segment)
    assert "m" not in p
    assert (number(p["ad"]), number(p["pd"])) == (pytest.approx(1.36e-12), pytest.approx(8.68e-6))
    assert (number(p["as"]), number(p["ps"])) == (pytest.approx(0.76e-12), pytest.approx(4.38e-6))

    assert instance(lines, "X5").split()[1:4] == ["ts", "ENT", "VSS"]
    assert not any(line.startswith(("X1 ", "X4 ")) for line in lines)


def test_probe_leaves_other_gates_named_as_drawn():
    lines, _, _ = merge(tail_lines(), {"NB", "ENT"}, {"ENT"})
    assert instance(lines, "XENT_ts_VSS").split()[1:4] == ["ts", "ENT", "VSS"]
    assert instance(lines, "X1").split()[1:4] == ["td", "NB", "ts"]


@pytest.mark.parametrize("extra, gates", [
    # a second group on td and ts, of another length
    (["X7 td NB ts VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u"], {"NB"}),
    # an instance that already has the name
    (["XNB_s0_td td VSS cap_cmim l=6u w=6u"], {"NB"}),
    # fingers on a probe gate that is not merged
    ([], {"ENT"}),
])
def test_probe_name_clash_fails(extra, gates):
    lines = tail_lines()
    with pytest.raises(MergeError):
        merge(lines[:-1] + extra + lines[-1:], gates, {"NB"})


def test_probe_on_the_command_line(tmp_path):
    target = tmp_path / "out.spice"
    assert main(["merge_parallel.py", str(CASES / "tail_fingers.spice"), str(target),
                 "NB", "ENT", "--probe", "NB"]) == 0
    names = [line.split()[0] for line in target.read_text().splitlines() if line.startswith("X")]
    assert sorted(names) == ["X5", "X6", "XNB_s0_td", "XNB_td_ts"]


def test_probe_clash_on_the_command_line_fails(tmp_path):
    target = tmp_path / "out.spice"
    assert main(["merge_parallel.py", str(CASES / "tail_fingers.spice"), str(target),
                 "ENT", "--probe", "NB"]) == 1
    assert not target.exists()


# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [
    "X9 D G S sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=0.13u",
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


def test_garbled_tail_finger_fails():
    lines = tail_lines()
    garbled = "X7 td NB ts VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout"
    with pytest.raises(MergeError):
        merge(lines[:-1] + [garbled] + lines[-1:], {"NB"}, {"NB"})


def test_missing_gates_fail(tmp_path):
    assert main(["merge_parallel.py", str(CASES / "tail_fingers.spice"), str(tmp_path / "out.spice"),
                 "--probe", "NB"]) == 2


def test_missing_file_fails(tmp_path):
    assert main(["merge_parallel.py", str(tmp_path / "none.spice"),
                 str(tmp_path / "out.spice"), "G"]) == 1
