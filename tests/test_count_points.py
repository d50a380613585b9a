# ------------------------------------------------------------------------------
#  test_count_points.py   Count settings generator and its include
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import make_count_points  # noqa: E402
from troq.runs import RunError  # noqa: E402

CORNERS = make_count_points.load_corners(make_count_points.LIMITS)

# band: (GHz at 0.2 V, GHz at 1.0 V), falling with the code
PLAIN = {0: (2.90, 3.10), 1: (2.75, 2.95), 2: (2.62, 2.80), 3: (2.53, 2.71),
         4: (2.49, 2.66), 5: (2.41, 2.58), 6: (2.37, 2.51), 7: (2.26, 2.42)}


def write_run(folder, frequencies=PLAIN, corners=CORNERS, extra=""):
    for name, _, _ in corners:
        log = folder / "spec" / "tune" / name / "post.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        lines = [f"band{band}_{end}_ghz = {value:.4f}" for band, pair in frequencies.items()
                 for end, value in zip(("lo", "hi"), pair)]
        log.write_text("\n".join(lines) + "\n" + extra)
    return folder


# ------------------------------------------------------------------------------
#  Choice
# ------------------------------------------------------------------------------

def test_nearest_known():
    assert make_count_points.nearest(PLAIN, 2.36) == (6, 0.2, 2.37)
    assert make_count_points.nearest(PLAIN, 2.50) == (4, 0.2, 2.49)
    shifted = {band: (low + 0.1, high + 0.1) for band, (low, high) in PLAIN.items()}
    assert make_count_points.nearest(shifted, 2.36) == (7, 0.2, pytest.approx(2.36))
    assert make_count_points.nearest(shifted, 2.50) == (5, 0.2, pytest.approx(2.51))


def test_nearest_tie_both_orders():
    tied = {2: (2.365, 2.60), 5: (2.20, 2.355)}
    assert make_count_points.nearest(tied, 2.36) == (5, 1.0, 2.355)
    assert make_count_points.nearest(dict(reversed(list(tied.items()))), 2.36) == (5, 1.0, 2.355)
    same = {4: (2.50, 2.70), 1: (2.30, 2.50)}
    assert make_count_points.nearest(same, 2.50) == (1, 1.0, 2.50)
    assert make_count_points.nearest(dict(reversed(list(same.items()))), 2.50) == (1, 1.0, 2.50)


def test_table_known(tmp_path):
    rows = make_count_points.table(write_run(tmp_path), "tune", CORNERS)
    assert [row[0] for row in rows] == [name for name, _, _ in CORNERS]
    assert all(row[3] == (6, 0.2, 2.37) and row[4] == (4, 0.2, 2.49) for row in rows)


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "tune" / "ss_hot" / "post.log").unlink()
    with pytest.raises(RunError):
        make_count_points.table(tmp_path, "tune", CORNERS)
    output = tmp_path / "points.inc"
    assert make_count_points.main(["--run", str(tmp_path), "--label", "test", "--output", str(output)]) == 1
    assert not output.exists()


def test_garbled_logs_fail(tmp_path):
    with pytest.raises(RunError):
        make_count_points.table(write_run(tmp_path / "twice", extra="band3_lo_ghz = 2.5\n"), "tune", CORNERS)
    with pytest.raises(RunError):
        make_count_points.table(write_run(tmp_path / "bent", extra="tune_post: band 3 is not monotonic\n"),
                                "tune", CORNERS)
    short = {band: pair for band, pair in PLAIN.items() if band != 5}
    with pytest.raises(RunError):
        make_count_points.table(write_run(tmp_path / "short", frequencies=short), "tune", CORNERS)
    folder = write_run(tmp_path / "garbled")
    log = folder / "spec" / "tune" / "tt" / "post.log"
    log.write_text(log.read_text().replace("band2_lo_ghz = 2.6200", "band2_lo_ghz = 2.6x"))
    with pytest.raises(RunError):
        make_count_points.table(folder, "tune", CORNERS)


# ------------------------------------------------------------------------------
#  Include, read by ngspice
# ------------------------------------------------------------------------------

def select(include, vdd, temp, tmp_path):
    """ngspice's choice from an include at one supply and temperature: (exit status, output)."""
    deck = tmp_path / "select.sp"
    deck.write_text(f"count points\n.temp {temp}\n.param vdd={vdd}\n.include {include}\n"
                    "V1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_include_selects_each_corner(tmp_path):
    frequencies = {corner[0]: {band: (low + 0.01 * index, high + 0.01 * index)
                               for band, (low, high) in PLAIN.items()}
                   for index, corner in enumerate(CORNERS)}
    rows = [(name, vdd, temp, make_count_points.nearest(frequencies[name], 2.36),
             make_count_points.nearest(frequencies[name], 2.50)) for name, vdd, temp in CORNERS]
    assert len({(row[3], row[4]) for row in rows}) > 1
    include = tmp_path / "points.inc"
    include.write_text(make_count_points.render(rows, "a test"))

    for name, vdd, temp, low, high in rows:
        status, output = select(include, vdd, temp, tmp_path)
        assert status == 0, output
        found = re.search(r"count points: band (\S+) at (\S+) V and band (\S+) at (\S+) V", output)
        assert found, output
        assert [float(value) for value in found.groups()] == pytest.approx([*low[:2], *high[:2]]), name


def test_include_fails_without_row(tmp_path):
    include = ROOT / "benches" / "count_points.inc"
    for vdd, temp in ((1.2, 85), (1.26, 27), (1.08, 27)):
        status, output = select(include, vdd, temp, tmp_path)
        assert status != 0
        assert "no single row" in output


def test_committed_include_covers_the_corners():
    text = (ROOT / "benches" / "count_points.inc").read_text()
    assert "Generated by benches/make_count_points.py" in text
    vectors = {name: values.replace("(", "").replace(")", "").split()
               for name, values in re.findall(r"(?m)^compose (\S+)\s+values (.*)$", text)}
    assert len(vectors) == 6 and all(len(values) == len(CORNERS) for values in vectors.values())
    pairs = {(float(vdd), float(temp)) for vdd, temp in zip(vectors["count_vdd"], vectors["count_temp"])}
    assert pairs == {(vdd, temp) for _, vdd, temp in CORNERS}
