# ------------------------------------------------------------------------------
#  test_count_post.py   Count error post-processing on synthetic tables
# ------------------------------------------------------------------------------
import importlib.util, os, subprocess, sys
import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("count_post", os.path.join(ROOT, "benches/count_post.py"))
post = importlib.util.module_from_spec(spec); spec.loader.exec_module(post)

STEP = 5e-12

def make_run(path, f_vco, count, done=1, err=0, t_end=400e-9, t_test=30e-9, test_falls=True,
             t_open=210e-9, window=40e-9, div4_ratio=4, stop=None, vco_on=True, x_bit=False,
             band=3, control=0.2):
    t = np.arange(0, t_end + STEP / 2, STEP)
    vco = 0.15 * np.sin(2 * np.pi * f_vco * t) if vco_on else 0 * t
    out_ip, out_in = 1.09 + vco, 1.09 - vco
    phase = f_vco * t / div4_ratio
    div4 = np.where(np.sin(2 * np.pi * phase + 0.3) > 0, 1.2, 0.0) if vco_on else 0 * t
    test = np.clip((t - t_test) / 200e-12, 0, 1) * 1.2
    t_fall = t_end - 10e-9
    if test_falls:
        test = np.where(t > t_fall, np.clip(1 - (t - t_fall) / 200e-12, 0, 1) * 1.2, test)
    flag = ((t >= t_open) & (t < t_open + window)).astype(float)
    t_done = t_open + window + 40e-9
    on = (t >= t_done) & ((t < t_fall) | (not test_falls))
    done_v = np.where(on, float(done), 0.0)
    err_v = np.where(on, float(err), 0.0)
    count_v = np.where(on, float(count), 0.0)
    if x_bit:
        count_v = np.where(on, count + 0.5, 0.0)
    stop_v = np.full_like(t, t_end if stop is None else stop)
    vtune = np.full_like(t, control)
    bits = [np.full_like(t, 1.2 * ((band >> bit) & 1)) for bit in (2, 1, 0)]
    band_v, control_v = np.full_like(t, band), np.full_like(t, control)
    columns = np.column_stack([t, out_ip, out_in, div4, test, flag, done_v, err_v, count_v, stop_v, vtune, *bits,
                               band_v, control_v])
    np.savetxt(path, columns, fmt="%.8e", delimiter=" ",
               header=" time out_ip out_in div4 test window done err count stop vtune b2 b1 b0 band control",
               comments="")

def good_folder(folder, f_lo=2.36e9, f_hi=2.50e9, c_lo=24, c_hi=25):
    make_run(folder / "count_lo.txt", f_lo, c_lo)
    make_run(folder / "count_hi.txt", f_hi, c_hi)

def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches/count_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)

def figures(stdout):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in stdout.splitlines() if "=" in line}

def test_known_answer(tmp_path):
    good_folder(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    # 2.36 GHz x 40 ns / 4 = 23.6, 2.50 GHz = 25.0
    assert values["err_counts"] == pytest.approx(0.4, abs=0.01)
    assert values["f_lo_ghz"] == pytest.approx(2.36, abs=1e-3)
    assert values["f_hi_ghz"] == pytest.approx(2.50, abs=1e-3)
    assert values["count_lo"] == 24 and values["count_hi"] == 25
    assert values["band_lo"] == 3 and values["vtune_lo_v"] == pytest.approx(0.2)

def test_worst_both_orders(tmp_path):
    for c_lo, c_hi, worst in ((26, 25, 2.4), (24, 27, 2.0)):
        good_folder(tmp_path, c_lo=c_lo, c_hi=c_hi)
        values = figures(run_post(tmp_path).stdout)
        assert values["err_counts"] == pytest.approx(worst, abs=0.01)

def test_factor_of_two(tmp_path):
    # a count of half the truth, as a divide-by-8, gives a large error
    good_folder(tmp_path, c_lo=12)
    assert figures(run_post(tmp_path).stdout)["err_counts"] > 10

def test_missing_and_garbled(tmp_path):
    good_folder(tmp_path)
    os.remove(tmp_path / "count_hi.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "err_counts" not in figures(done.stdout)
    good_folder(tmp_path)
    with open(tmp_path / "count_lo.txt", "a") as handle:
        handle.write(" 1.0 garbage\n")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "err_counts" not in figures(done.stdout)

def test_truncated(tmp_path):
    good_folder(tmp_path)
    make_run(tmp_path / "count_lo.txt", 2.36e9, 24, stop=500e-9)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "truncated" in done.stderr

def test_bad_divider(tmp_path):
    good_folder(tmp_path)
    make_run(tmp_path / "count_hi.txt", 2.5e9, 25, div4_ratio=3)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "not 4" in done.stderr

def test_unknown_output(tmp_path):
    good_folder(tmp_path)
    make_run(tmp_path / "count_lo.txt", 2.36e9, 24, x_bit=True)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "unknown" in done.stderr

def test_band_run_with_err(tmp_path):
    good_folder(tmp_path)
    make_run(tmp_path / "count_lo.txt", 2.36e9, 0, done=1, err=1)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "not a count" in done.stderr

def setting_table(band, control, pins=None):
    t = np.linspace(0, 100e-9, 101)
    pin_band, pin_control = (band, control) if pins is None else pins
    table = {"time": t, "vtune": np.full_like(t, pin_control), "band": np.full_like(t, band),
             "control": np.full_like(t, control)}
    for bit in range(3):
        table[f"b{bit}"] = np.full_like(t, 1.2 * ((pin_band >> bit) & 1))
    return table

def test_setting_against_pins():
    assert post.setting(setting_table(6, 1.0), 20e-9, 80e-9, 1.2) == (6, 1.0)
    assert post.setting(setting_table(1, 0.2), 20e-9, 80e-9, 1.2) == (1, 0.2)
    for pins in ((2, 1.0), (6, 0.2), (3, 1.0)):
        with pytest.raises(post.ExtractionError):
            post.setting(setting_table(6, 1.0, pins), 20e-9, 80e-9, 1.2)
    table = setting_table(6, 1.0)
    table["band"][50] = 5
    with pytest.raises(post.ExtractionError):
        post.setting(table, 20e-9, 80e-9, 1.2)
    with pytest.raises(post.ExtractionError):
        post.setting(setting_table(6.5, 1.0, (6, 1.0)), 20e-9, 80e-9, 1.2)
