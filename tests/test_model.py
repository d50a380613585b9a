# ------------------------------------------------------------------------------
#  test_model.py   Equations and readers of the TROQ model
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from troq import model

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from test_core_include import subcircuits  # noqa: E402

L_COIL = 4e-9
R_COIL = 6.1
C_TANK = 1.1e-12


def tank(**changes):
    values = dict(capacitance=C_TANK, loss=1e-3, core_current=1e-3, coupler=0.5e-3, lag=math.pi / 2,
                  amplitude=0.65, inductance=L_COIL, resistance=1e-6)
    values.update(changes)
    return model.Tank(**values)


# ---- frequency -----------------------------------------------------------------

def test_frequency_at_lc_resonance_with_lag_of_90_degrees():
    expected = 1 / (2 * math.pi * math.sqrt(L_COIL * C_TANK))
    assert tank().frequency() == pytest.approx(expected, rel=1e-6)


def test_frequency_halves_with_four_times_the_capacitance():
    assert tank(capacitance=4 * C_TANK).frequency() == pytest.approx(tank().frequency() / 2, rel=1e-6)


def test_coupling_without_lag_raises_the_frequency_as_solved_by_hand():
    # omega C - 1/(omega L) = m I_core / A, a quadratic in omega
    unit = tank(lag=0.0)
    b = unit.ratio * unit.core_current / unit.amplitude
    omega = (L_COIL * b + math.sqrt((L_COIL * b) ** 2 + 4 * L_COIL * C_TANK)) / (2 * L_COIL * C_TANK)
    assert unit.frequency() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert unit.frequency() > unit.resonance()


def test_loaded_quality_of_coil_alone():
    unit = tank(loss=1e-12, resistance=R_COIL)
    frequency = unit.resonance()
    expected = 2 * math.pi * frequency * L_COIL / R_COIL
    assert unit.quality(frequency) == pytest.approx(expected, rel=0.02)


def test_tank_refuses_bad_values():
    for bad in (dict(capacitance=0.0), dict(core_current=-1e-3), dict(amplitude=float("nan")),
                dict(lag=float("inf")), dict(inductance="4n")):
        with pytest.raises(model.ModelError):
            tank(**bad)


# ---- quadrature -------------------------------------------------------------------

def test_sensitivity_to_capacitance_at_lag_of_90_degrees():
    # eps = Q (1 + m)/m * (dC / 2C)
    per_capacitance, per_ratio, per_lag = model.quad_sensitivity(8.0, 0.5, math.pi / 2)
    assert per_capacitance == pytest.approx(8.0 * 1.5 / 0.5 / 2)
    assert per_ratio == pytest.approx(0.0, abs=1e-12)
    assert per_lag == 0.5


def test_sensitivity_to_ratio_without_lag():
    # eps = (dm/m) / (2 m)
    _, per_ratio, _ = model.quad_sensitivity(8.0, 0.4, 0.0)
    assert per_ratio == pytest.approx(1 / (2 * 0.4))


def test_sigma_adds_the_spreads_in_quadrature():
    per_capacitance, _, _ = model.quad_sensitivity(8.0, 0.5, math.pi / 2)
    one = model.quad_sigma_deg(8.0, 0.5, math.pi / 2, 1e-3, 0.0, 0.0)
    assert one == pytest.approx(math.degrees(per_capacitance * 1e-3))
    both = model.quad_sigma_deg(8.0, 0.5, math.pi / 2, 1e-3, 0.0, 2 * per_capacitance * 1e-3)
    assert both == pytest.approx(math.sqrt(2) * one)
    with pytest.raises(model.ModelError):
        model.quad_sigma_deg(8.0, 0.5, math.pi / 2, -1e-3, 0.0, 0.0)


def test_skew_prediction_doubles_with_half_the_capacitance():
    full = model.skew_deg_per_ff(tank(), 8.0)
    assert model.skew_deg_per_ff(tank(capacitance=C_TANK / 2), 8.0) == pytest.approx(2 * full)
    expected = math.degrees(8.0 * 1.5 / 0.5 / 2 * 0.5e-15 / C_TANK)
    assert full == pytest.approx(expected)


# ---- phase noise ------------------------------------------------------------------

def test_phase_noise_known_value_and_amplitude():
    value = model.phase_noise_dbc(1e-22, 1e-12, 1.0, 1e6)
    assert value == pytest.approx(10 * math.log10(1e-22 / (4e-24 * (2 * math.pi * 1e6) ** 2)))
    assert model.phase_noise_dbc(1e-22, 1e-12, 2.0, 1e6) == pytest.approx(value - 20 * math.log10(2))
    assert model.phase_noise_dbc(1e-22, 1e-12, 1.0, 1e7) == pytest.approx(value - 20)
    with pytest.raises(model.ModelError):
        model.phase_noise_dbc(0.0, 1e-12, 1.0, 1e6)


def test_pushing_term_known_value():
    # K v = 0.1 Hz per root Hz at 1 MHz: 0.01 / (2 * 1e12) = 5e-15
    value = model.bias_phase_noise_dbc([1e8], [1e-9], 1e6)
    assert value == pytest.approx(10 * math.log10(5e-15), abs=1e-9)


def test_pushing_term_catches_a_factor_of_two():
    value = model.bias_phase_noise_dbc([1e8], [1e-9], 1e6)
    assert model.bias_phase_noise_dbc([2e8], [1e-9], 1e6) == pytest.approx(value + 20 * math.log10(2))
    assert model.bias_phase_noise_dbc([1e8], [2e-9], 1e6) == pytest.approx(value + 20 * math.log10(2))
    assert model.bias_phase_noise_dbc([1e8], [1e-9], 2e6) == pytest.approx(value - 20 * math.log10(2))
    assert model.bias_phase_noise_dbc([-1e8], [1e-9], 1e6) == pytest.approx(value)


def test_pushing_terms_add_in_either_order():
    offsets = np.array([1e5, 1e6, 1e7])
    gains, densities = [3e8, 2e7], [np.array([4e-9, 1e-9, 3e-10]), np.array([9e-9, 5e-9, 4e-9])]
    expected = sum((gain * density) ** 2 / (2 * offsets ** 2) for gain, density in zip(gains, densities))
    forward = model.bias_phase_noise_dbc(gains, densities, offsets)
    backward = model.bias_phase_noise_dbc(gains[::-1], densities[::-1], offsets)
    assert forward == pytest.approx(10 * np.log10(expected))
    assert backward == pytest.approx(forward)


def test_total_adds_the_lti_and_pushing_terms():
    # both terms 1e-14 per Hz at 1 MHz: total 3.01 dB above either
    lti = model.phase_noise_dbc(1e-22, 1e-12, 1.0, 1e6)
    gain = math.sqrt(2 * 1e12 * 10 ** (lti / 10)) / 1e-9
    total = model.total_phase_noise_dbc(1e-22, 1e-12, 1.0, [gain, 0.0], [1e-9, 1e-9], 1e6)
    assert total == pytest.approx(lti + 10 * math.log10(2))
    assert model.total_phase_noise_dbc(1e-22, 1e-12, 1.0, [gain], [2e-9], 1e6) == pytest.approx(
        10 * math.log10(5 * 10 ** (lti / 10)))


@pytest.mark.parametrize("gains, densities, offset", [
    ([1e8], [-1e-9], 1e6),
    ([1e8], [0.0], 1e6),
    ([1e8], [float("nan")], 1e6),
    ([float("inf")], [1e-9], 1e6),
    ([1e8], [1e-9], 0.0),
    ([1e8], [1e-9], -1e6),
    ([1e8], [1e-9], float("inf")),
    ([1e8, 1e7], [1e-9], 1e6),
    ([], [], 1e6),
    ([1e8], [np.array([1e-9, 1e-9])], np.array([1e5, 1e6, 1e7])),
])
def test_pushing_term_refuses_bad_input(gains, densities, offset):
    with pytest.raises(model.ModelError):
        model.bias_phase_noise_dbc(gains, densities, offset)
    with pytest.raises(model.ModelError):
        model.total_phase_noise_dbc(1e-22, 1e-12, 1.0, gains, densities, offset)


def pulse_windows(gains, steps, cross=0.0, drift=0.0, base=(0.9, 0.5, 1.2), frequency=2.4e9):
    """Windows of a run that pulses each line in turn by its step, dragging every other line
    by cross times that step, on a frequency drift of drift Hz a window."""
    count = len(steps)
    voltages = [np.array(base, dtype=float)[:count]]
    for line, step in enumerate(steps):
        move = np.full(count, cross * step)
        move[line] = step
        voltages += [voltages[0] + move, voltages[0]]
    return [(frequency + drift * k + float(np.dot(gains, v - voltages[0])), list(v))
            for k, v in enumerate(voltages)]


def test_pushing_known_gains_on_a_drift():
    gains = [1e7, 5.8e8, -2.9e8]
    found = model.pushing(pulse_windows(gains, [10e-3, 4e-3, 10e-3], drift=30e3))
    assert found == pytest.approx(gains, rel=1e-6)


def test_pushing_same_from_steps_up_and_down():
    gains = [1e7, 5.8e8, -2.9e8]
    up = model.pushing(pulse_windows(gains, [10e-3, 4e-3, 10e-3]))
    down = model.pushing(pulse_windows(gains, [-10e-3, -4e-3, -10e-3]))
    assert up == pytest.approx(gains, rel=1e-6)
    assert down == pytest.approx(gains, rel=1e-6)


def test_pushing_removes_a_line_dragged_by_another():
    # NB follows the VBC pulse by 0.25 % of it, worth 15 % of VBC's own 1e7 Hz/V
    gains = [1e7, 5.8e8]
    found = model.pushing(pulse_windows(gains, [10e-3, 4e-3], cross=2.5e-3))
    assert found == pytest.approx(gains, rel=1e-6)


def test_pushing_lines_in_either_order():
    gains, steps = [1e7, 5.8e8, -2.9e8], [10e-3, 4e-3, 10e-3]
    forward = model.pushing(pulse_windows(gains, steps, cross=1e-3))
    backward = model.pushing(pulse_windows(gains[::-1], steps[::-1], cross=1e-3))
    assert backward == pytest.approx(forward[::-1], rel=1e-6)
    assert forward == pytest.approx(gains, rel=1e-6)


def test_pushing_refuses_a_pulse_that_cannot_be_read():
    gains, steps = [1e7, 5.8e8], [10e-3, 4e-3]
    good = pulse_windows(gains, steps)
    with pytest.raises(model.ModelError):
        model.pushing(pulse_windows(gains, [10e-3, 0.0]))
    with pytest.raises(model.ModelError):
        model.pushing(pulse_windows(gains, steps, cross=0.2))
    not_back = [list(window) for window in good]
    not_back[4] = (good[4][0], [good[4][1][0], good[4][1][1] + 1e-3])
    with pytest.raises(model.ModelError):
        model.pushing(not_back)
    broken = list(good)
    broken[1] = (float("nan"), good[1][1])
    with pytest.raises(model.ModelError):
        model.pushing(broken)
    negative = list(good)
    negative[2] = (-2.4e9, good[2][1])
    with pytest.raises(model.ModelError):
        model.pushing(negative)
    for short in (good[:-1], good[:1], [], [(2.4e9, None)] * 5):
        with pytest.raises(model.ModelError):
            model.pushing(short)


def test_window_mean_known_values():
    t = np.linspace(0, 4e-9, 2001)
    assert model.window_mean(t, np.full_like(t, 0.5), 1e-9, 3e-9) == pytest.approx(0.5)
    assert model.window_mean(t, t * 1e9, 1.1e-9, 2.9e-9) == pytest.approx(2.0)
    ripple = 0.5 + 0.1 * np.sin(2 * math.pi * 2.5e9 * t)
    assert model.window_mean(t, ripple, 0.4e-9, 3.6e-9) == pytest.approx(0.5, abs=1e-5)


def test_window_mean_refuses_a_short_or_broken_record():
    t = np.linspace(0, 4e-9, 2001)
    v = np.full_like(t, 0.5)
    with pytest.raises(model.ModelError):
        model.window_mean(t, v, 3e-9, 5e-9)
    with pytest.raises(model.ModelError):
        model.window_mean(t, v, 3e-9, 3e-9)
    with pytest.raises(model.ModelError):
        model.window_mean(t, v[:-1], 1e-9, 3e-9)
    broken = v.copy()
    broken[1000] = np.inf
    with pytest.raises(model.ModelError):
        model.window_mean(t, broken, 1e-9, 3e-9)


def test_noise_entries_keep_device_totals():
    text = "\n".join([
        "onoise_spectrum = 4.0e-17", "inoise_spectrum = 2.0e-22",
        "onoise_n.xdut.xcore.x3.nsg13_lv_nmos = 3.0e-17",
        "onoise_n.xdut.xcore.x3.nsg13_lv_nmos_idid = 2.5e-17",
        "onoise_r.xli.r1 = 1.0e-17", "onoise_r.xli.r1_thermal = 1.0e-17",
        "onoise_n.xdut.xcore.x9.nr1_body thermal noise = 1.0e-30",
    ])
    devices = model.device_noise(model.read_noise(text))
    assert devices == {"n.xdut.xcore.x3.nsg13_lv_nmos": 3.0e-17, "r.xli.r1": 1.0e-17,
                       "n.xdut.xcore.x9.nr1_body thermal noise": 1.0e-30}


def test_noise_log_without_totals_or_garbled_fails():
    with pytest.raises(model.ModelError):
        model.read_noise("onoise_spectrum = 4.0e-17\n")
    with pytest.raises(model.ModelError):
        model.read_noise("onoise_spectrum = 4.0e-17\ninoise_spectrum = nan\n")
    with pytest.raises(model.ModelError):
        model.read_noise("onoise_spectrum = 4.0e-17\ninoise_spectrum = 2.0e-2x\n")


def test_noise_groups_follow_the_netlist():
    cells = {"troq_qvco": {"x1": (["tail", "nb", "ts", "vss"], "sg13_lv_nmos"),
                           "x2": (["tip", "tin", "tail", "vss"], "sg13_lv_nmos"),
                           "xci": (["tip", "tin", "b2", "b1", "b0", "nb", "ent", "vdd", "vss"], "troq_lc_core")},
             "troq_lc_core": {"xmt": (["tail", "nb", "ts", "vss"], "sg13_lv_nmos")}}
    assert model_bench.group("n.xdut.xcore.x1.nsg13_lv_nmos", cells) == "tail"
    assert model_bench.group("n.xdut.xcore.x2.nsg13_lv_nmos", cells) == "core"
    assert model_bench.group("n.xdut.xcore.xci.xmt.nsg13_lv_nmos", cells) == "tail"
    assert model_bench.group("r.xli.r1", cells) == "coil"
    assert model_bench.group("n.xdut.xbias.xmr.nsg13_lv_nmos", cells) == "bias"
    assert model_bench.group("n.xdut.xbip.xm1.nsg13_lv_nmos", cells) == "loads"


# ---- phasors and admittance -------------------------------------------------------

def sines(frequency, *pairs, stop=2e-9, points=4001):
    t = np.linspace(0, stop, points)
    return t, [amplitude * np.cos(2 * math.pi * frequency * t + math.radians(phase)) for amplitude, phase in pairs]


def test_phasors_give_amplitude_and_phase_in_both_orders():
    t, (first, second) = sines(2.4e9, (0.6, 0.0), (0.3, -90.0))
    a, b = model.phasors(t, [first, second], 2.4e9, 0.5e-9, 2e-9)
    assert abs(a) == pytest.approx(0.6, rel=1e-4)
    assert abs(b) == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(np.angle(b / a)) == pytest.approx(-90.0, abs=0.01)
    b, a = model.phasors(t, [second, first], 2.4e9, 0.5e-9, 2e-9)
    assert math.degrees(np.angle(b / a)) == pytest.approx(-90.0, abs=0.01)


def test_phasors_refuse_a_short_or_broken_record():
    t, (first,) = sines(2.4e9, (0.6, 0.0))
    with pytest.raises(model.ModelError):
        model.phasors(t, [first], 2.4e9, 1.5e-9, 3e-9)
    with pytest.raises(model.ModelError):
        model.phasors(t, [first], 2.4e9, 1.9e-9, 2e-9)
    broken = first.copy()
    broken[100] = np.nan
    with pytest.raises(model.ModelError):
        model.phasors(t, [broken], 2.4e9, 0.5e-9, 2e-9)


def test_driven_admittance_of_capacitors_to_ground():
    # each node has C to ground: I_d / V_d = j omega C / 2
    omega, capacitance, resistance = 2 * math.pi * 2.4e9, 1e-12, 2.0
    node_p = 0.5 / (1 + 1j * omega * capacitance * resistance)
    drive = 0.5
    admittance = model.driven_admittance(drive, node_p, -drive, -node_p, resistance)
    assert admittance == pytest.approx(1j * omega * capacitance / 2, rel=1e-9)


def test_coil_from_its_admittance():
    frequency = np.linspace(2e9, 3e9, 5)
    admittance = 1 / (R_COIL + 2j * math.pi * frequency * L_COIL)
    inductance, resistance = model.coil(frequency, admittance)
    assert inductance == pytest.approx(L_COIL)
    assert resistance == pytest.approx(R_COIL)
    with pytest.raises(model.ModelError):
        model.coil(frequency, 1 / (R_COIL + 2j * math.pi * frequency * L_COIL * frequency / 2e9))


# ---- tables ------------------------------------------------------------------------

def test_complex_table_reads_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n 2e9 1 0 0 -0.5\n 3e9 0.5 0.5 0 1\n")
    table = model.read_complex(path, ["v(b)", "v(a)"])
    assert list(table["frequency"]) == [2e9, 3e9]
    assert list(table["v(b)"]) == [-0.5j, 1j]
    assert list(table["v(a)"]) == [1, 0.5 + 0.5j]


@pytest.mark.parametrize("text", [
    "",
    " frequency v(a) v(a)\n",
    " frequency v(a)\n 2e9 1\n",
    " time v(a) v(a)\n 0 1 0\n",
    " frequency v(a) v(a)\n 2e9 1 x\n",
    " frequency v(a) v(a)\n 2e9 1\n",
    " frequency v(a) v(a)\n 2e9 1 nan\n",
])
def test_complex_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_complex(path, ["v(a)"])


def test_complex_table_missing_file_or_column(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_complex(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a)\n 2e9 1 0\n")
    with pytest.raises(model.ModelError):
        model.read_complex(path, ["v(b)"])


def test_real_table_reads_a_noise_sweep(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e5 4e-18\n 1e6 1e-18\n")
    table = model.read_real(path, ["onoise_spectrum"])
    assert list(table["frequency"]) == [1e5, 1e6]
    assert list(table["onoise_spectrum"]) == [4e-18, 1e-18]


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " time onoise_spectrum\n 1e5 4e-18\n",
    " frequency onoise_spectrum\n 1e5 4e-1x\n",
    " frequency onoise_spectrum\n 1e5\n",
    " frequency onoise_spectrum\n 1e5 inf\n",
    " frequency other\n 1e5 4e-18\n",
])
def test_real_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_real(path, ["onoise_spectrum"])
    with pytest.raises(model.ModelError):
        model.read_real(tmp_path / "none.txt", ["onoise_spectrum"])


# ---- bench netlist -------------------------------------------------------------------

def test_model_tank_is_the_core_include_without_coils():
    cells = subcircuits()
    core_ports, core = cells["troq_core"]
    tank_ports, tank_instances = cells["troq_model_tank"]
    assert tank_ports == core_ports + ["tip", "tin", "tqp", "tqn"]
    assert sorted(tank_instances) == sorted(entry for entry in core if entry[0] not in ("xli", "xlq"))


def test_mismatch_header_switches_every_section(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        ".lib /kit/cornerMOSlv.lib mos_tt", ".lib /kit/cornerMOShv.lib mos_tt",
        ".lib /kit/cornerRES.lib res_typ", ".lib /kit/cornerCAP.lib cap_typ",
        ".lib /kit/cornerHBT.lib hbt_typ", ".option seed=1 reltol=1e-4", ""]))
    text = model_bench.mismatch_header(header, 7, tmp_path).read_text()
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert "seed=7" in text and "hbt_typ\n" in text
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    with pytest.raises(model.ModelError):
        model_bench.mismatch_header(header, 7, tmp_path)
