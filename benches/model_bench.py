# ------------------------------------------------------------------------------
#  model_bench.py   Block simulations and the model at one corner
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from troq import model, waveform  # noqa: E402

DRIVER_OHMS = 2.0
TRAN_STOP   = 10e-9
TRAN_LONG   = 30e-9      # once more, when the amplitude has not settled by TRAN_STOP
TRAN_READ   = 4e-9       # last part of the transient that is read
DRIVE_STOP  = 4e-9
DRIVE_READ  = 2e-9
MIN_CYCLES  = 6        # whole periods in the 4 ns read, at least 7 above 2 GHz
DRIFT       = 0.05       # largest change of the tank amplitude over the last 2 ns
OFFSET      = 1e6        # phase-noise figure
OFFSETS     = np.logspace(5, 7, 11)   # the curve, as model_bias_noise sweeps it
PUSH_ORDER  = ("vbc", "nb", "vdd")    # as model_push pulses them
PUSH_LINES  = {"nb": "v(xdut.nb)", "vbc": "v(xdut.vbc)", "vdd": "v(vdd)"}
PUSH_STEPS  = {"nb": 4e-3, "vbc": 10e-3, "vdd": 10e-3}
PUSH_EDGE   = 10e-9      # first edge; the start has settled as in model_tran
PUSH_GAP    = 4.5e-9     # between edges
PUSH_READ   = 3e-9       # last part of each gap that is read
PUSH_RISE   = 50e-12
PUSH_CYCLES = 5          # whole periods in the 3 ns read, at least 5 above 2 GHz
BIAS_LINES  = ("nb", "vbc")
PROBE       = 2.4e9      # small-signal capacitance at the bias point
SKEW_BANDS  = (0, 3)     # the skew bench's
SEEDS       = range(1, 31)
SPREAD_AT   = "tt"       # the corner of the quad bench's mismatch run
ERROR_LINE  = re.compile(r"^\s*(error\b|error:|fatal)|timestep too small|simulation\(s\) aborted|"
                         r"interrupted due to error|unable to open|unknown subckt|undefined parameter", re.I)
TRAN_COLUMNS  = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)",
                 "v(xdut.tip)", "v(xdut.tin)", "v(xdut.tqp)", "v(xdut.tqn)"]
DRIVE_COLUMNS = ["v(dip)", "v(tip)", "v(din)", "v(tin)", "v(dqp)", "v(tqp)", "v(dqn)", "v(tqn)"]


# ------------------------------------------------------------------------------
#  Running ngspice
# ------------------------------------------------------------------------------

def compose(name, folder, header, netlist, replace=()):
    """The deck of benches/NAME.sp with the corner's header and netlist after its title line."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    for pattern, value in replace:
        text, count = re.subn(pattern, value, text, flags=re.M)
        if count != 1:
            raise model.ModelError(f"{name}.sp: '{pattern}' found {count} times")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def start(deck):
    """ngspice on a deck in its own folder, its output and its messages beside it.

    The messages go to a file of their own, because ngspice writes them unbuffered
    and they landed inside a printed value of the buffered output."""
    log = open(deck.with_suffix(".log"), "w")
    messages = open(deck.with_suffix(".err"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=messages)


def finish(process, deck):
    """Wait for a run and fail on its exit code or an error line in its output or messages."""
    code = process.wait()
    text = deck.with_suffix(".log").read_text(errors="replace")
    messages = deck.with_suffix(".err").read_text(errors="replace")
    bad = [line for line in (text + "\n" + messages).splitlines() if ERROR_LINE.search(line)]
    if code != 0 or bad:
        raise model.ModelError(f"{deck.name} failed (exit {code}): {' | '.join(bad[:3])}")
    return text


def simulate(deck):
    return finish(start(deck), deck)


# ------------------------------------------------------------------------------
#  Reading the runs
# ------------------------------------------------------------------------------

def transient(folder, stop):
    """Frequency at the buffered I output, tank amplitudes and the lag of Q, over the last
    part of the run, and how far the amplitude still moves there."""
    table = waveform.read_table(folder / "model_tran.txt", TRAN_COLUMNS, t_stop=stop)
    t = table["time"]
    start_time = stop - TRAN_READ
    i_out = table["v(out_ip)"] - table["v(out_in)"]
    q_out = table["v(out_qp)"] - table["v(out_qn)"]
    frequency = waveform.frequency(t, i_out, start_time, stop, min_cycles=MIN_CYCLES)
    lag = waveform.phase_lag_deg(t, i_out, q_out, start_time, stop, min_cycles=MIN_CYCLES)
    tanks = [table["v(xdut.tip)"] - table["v(xdut.tin)"], table["v(xdut.tqp)"] - table["v(xdut.tqn)"]]
    amplitudes = np.abs(model.phasors(t, tanks, frequency, start_time, stop))
    middle = (start_time + stop) / 2
    early = np.abs(model.phasors(t, tanks, frequency, start_time, middle))
    late = np.abs(model.phasors(t, tanks, frequency, middle, stop))
    drift = float(np.max(np.abs(late / early - 1)))
    return frequency, amplitudes, lag, drift


def settled_transient(folder, header, netlist, first_run):
    """The transient of TRAN_STOP, or of TRAN_LONG where the amplitude still moved more
    than DRIFT over the last 2 ns, because the model is taken at the settled amplitude."""
    finish(first_run, folder / "model_tran.sp")
    result = transient(folder, TRAN_STOP)
    if result[3] > DRIFT:
        deck = compose("model_tran", folder, header, netlist,
                       [(r"^tran 5p 10n 0 6p$", f"tran 5p {TRAN_LONG * 1e9:g}n 0 6p")])
        simulate(deck)
        result = transient(folder, TRAN_LONG)
    if result[3] > DRIFT:
        raise model.ModelError(f"tank amplitude still moves {100 * result[3]:.1f} % over the last 2 ns")
    return result


def small_signal(path, frequency):
    """Tank admittance and coil admittance at the AC points, and the tank's interpolated at frequency."""
    table = model.read_complex(path, DRIVE_COLUMNS[:4] + ["v(dlp)", "v(lcp)", "v(dln)", "v(lcn)"])
    tank = model.driven_admittance(table["v(dip)"], table["v(tip)"], table["v(din)"], table["v(tin)"], DRIVER_OHMS)
    coil = model.driven_admittance(table["v(dlp)"], table["v(lcp)"], table["v(dln)"], table["v(lcn)"], DRIVER_OHMS)
    points = table["frequency"]
    if not points[0] <= frequency <= points[-1]:
        raise model.ModelError(f"{frequency:.4g} Hz outside the AC points of {path.name}")
    at = np.interp(frequency, points, tank.real) + 1j * np.interp(frequency, points, tank.imag)
    return at, points, coil


def driven(path, frequency):
    """I tank admittance, and the I and Q tank voltage phasors, of one driven run."""
    table = waveform.read_table(path, DRIVE_COLUMNS, t_stop=DRIVE_STOP)
    signals = [table[name] for name in DRIVE_COLUMNS]
    drive_p, node_p, drive_n, node_n, _, node_qp, _, node_qn = model.phasors(
        table["time"], signals, frequency, DRIVE_STOP - DRIVE_READ, DRIVE_STOP)
    admittance = model.driven_admittance(drive_p, node_p, drive_n, node_n, DRIVER_OHMS)
    return complex(admittance), node_p - node_n, node_qp - node_qn


def mismatch_header(header, seed, folder):
    """The corner's header with the kit's mismatch sections and a seed of its own."""
    text = header.read_text()
    text, count = re.subn(r"^(\.lib \S+/corner(?:MOSlv|MOShv|RES|CAP)\.lib \w+?)(_mismatch)?$", r"\1_mismatch", text, flags=re.M)
    if count != 4:
        raise model.ModelError(f"{header}: {count} of the 4 model sections found for mismatch")
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise model.ModelError(f"{header}: no seed option")
    path = folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def spread(log, folder):
    """Relative tank capacitance, relative coupling ratio and coupler lag of I over Q in one sample."""
    currents = {}
    for name in ("vcip", "vcin", "vcqp", "vcqn", "vkip", "vkin", "vkqp", "vkqn"):
        found = re.search(rf"^i\({name}\) = (\S+)$", log, flags=re.M)
        if not found:
            raise model.ModelError(f"no operating current of {name}")
        currents[name] = float(found[1])
    ratio_i = (currents["vkip"] + currents["vkin"]) / (currents["vcip"] + currents["vcin"])
    ratio_q = (currents["vkqp"] + currents["vkqn"]) / (currents["vcqp"] + currents["vcqn"])

    run_i = model.read_complex(folder / "model_spread_i.txt",
                               ["v(dip)", "v(tip)", "v(din)", "v(tin)", "i(vkip)", "i(vkin)", "i(vkqp)", "i(vkqn)"])
    run_q = model.read_complex(folder / "model_spread_q.txt", ["v(dqp)", "v(tqp)", "v(dqn)", "v(tqn)"])
    tank_i = model.driven_admittance(run_i["v(dip)"], run_i["v(tip)"], run_i["v(din)"], run_i["v(tin)"], DRIVER_OHMS)
    tank_q = model.driven_admittance(run_q["v(dqp)"], run_q["v(tqp)"], run_q["v(dqn)"], run_q["v(tqn)"], DRIVER_OHMS)
    lag_i = np.angle(run_i["i(vkip)"] - run_i["i(vkin)"])
    lag_q = np.angle(run_i["i(vkqp)"] - run_i["i(vkqn)"])
    return (float(tank_i.imag[0] / tank_q.imag[0] - 1), ratio_i / ratio_q - 1,
            float(math.remainder(lag_q[0] - lag_i[0], 2 * math.pi)))


def spreads(folder, header, netlist, frequency):
    """Standard deviations of the I-Q differences over the fixed seeds."""
    samples = []
    for seed in SEEDS:
        deck = compose("model_spread", folder, mismatch_header(header, seed, folder), netlist,
                       [(r"^set carrier = .*$", f"set carrier = {frequency:.6e}")])
        deck = deck.rename(folder / f"model_spread_seed{seed}.sp")
        samples.append(spread(simulate(deck), folder))
    return np.std(np.array(samples), axis=0, ddof=1)


# ------------------------------------------------------------------------------
#  Pushing and bias-line noise
# ------------------------------------------------------------------------------

def supply(header):
    """VDD of the corner, from its header."""
    found = re.search(r"^\.param vdd=(\S+)\s*$", Path(header).read_text(), flags=re.M)
    try:
        return float(found[1])
    except (TypeError, ValueError):
        raise model.ModelError(f"{header}: no numeric .param vdd") from None


def push_deck(folder, header, netlist, steps=PUSH_STEPS):
    """model_push.sp with the steps, the edges and the supply's pulse of this corner."""
    edges = [PUSH_EDGE + k * PUSH_GAP for k in range(2 * len(PUSH_ORDER))]
    up, down = edges[2 * PUSH_ORDER.index("vdd")], edges[2 * PUSH_ORDER.index("vdd") + 1]
    vdd, step = supply(header), steps["vdd"]
    pulse = [0, vdd, up, vdd, up + PUSH_RISE, vdd + step, down, vdd + step, down + PUSH_RISE, vdd]
    stop = PUSH_EDGE + len(edges) * PUSH_GAP
    return compose("model_push", folder, header, netlist, [
        (r"^\.param dnb=.*$", f".param dnb={steps['nb']:.6g} dvbc={steps['vbc']:.6g} edge={PUSH_EDGE:.6g} "
                              f"interval={PUSH_GAP:.6g} rise={PUSH_RISE:.6g}"),
        (r"^alter @vsup\[pwl\] = .*$", "alter @vsup[pwl] = [ " + " ".join(f"{value:.6g}" for value in pulse) + " ]"),
        (r"^tran 5p \S+ 0 6p$", f"tran 5p {stop * 1e9:g}n 0 6p")])


def push_gains(path):
    """K of each line (Hz/V), from the frequency at the buffered I output and each line's
    mean over the read of every gap."""
    count = 2 * len(PUSH_ORDER) + 1
    stop = PUSH_EDGE + (count - 1) * PUSH_GAP
    columns = [PUSH_LINES[line] for line in PUSH_ORDER]
    table = waveform.read_table(path, ["v(out_ip)", "v(out_in)", *columns], t_stop=stop)
    t = table["time"]
    output = table["v(out_ip)"] - table["v(out_in)"]
    windows = []
    for k in range(count):
        end = PUSH_EDGE + k * PUSH_GAP
        start = end - PUSH_READ
        frequency = waveform.frequency(t, output, start, end, min_cycles=PUSH_CYCLES)
        windows.append((frequency, [model.window_mean(t, table[column], start, end) for column in columns]))
    return dict(zip(PUSH_ORDER, model.pushing(windows)))


def line_noise(folder, log):
    """Noise density (V per root Hz) of each bias line at 1 MHz and at OFFSETS."""
    parts = re.split(r"^---- (\w+)\s*$", log, flags=re.M)
    sections = dict(zip(parts[1::2], parts[2::2]))
    at_offset, curves = {}, {}
    for line in BIAS_LINES:
        if line not in sections:
            raise model.ModelError(f"model_bias_noise: no noise printed for {line}")
        entries = model.read_noise(sections[line])

        # A kit's poly resistor can lose its noise in ngspice, so the bias resistors must show theirs
        resistors = sum(value for name, value in entries.items()
                        if re.fullmatch(r"onoise_n\.xdut\.xbias\.\S+_body thermal noise", name))
        if not resistors > 0:
            raise model.ModelError(f"model_bias_noise: no thermal noise of the troq_bias resistors on {line}")

        sweep = model.read_real(folder / f"model_bias_noise_{line}.txt", ["onoise_spectrum"])
        if sweep["frequency"].shape != OFFSETS.shape or not np.allclose(sweep["frequency"], OFFSETS, rtol=1e-6):
            raise model.ModelError(f"model_bias_noise: the {line} sweep is not at the model's offsets")
        curve = sweep["onoise_spectrum"]
        point = curve[np.argmin(np.abs(OFFSETS - OFFSET))]
        if not (np.all(curve > 0) and math.isclose(point, entries["onoise_spectrum"], rel_tol=1e-3)):
            raise model.ModelError(f"model_bias_noise: the {line} sweep does not hold its 1 MHz run")
        at_offset[line] = math.sqrt(entries["onoise_spectrum"])
        curves[line] = np.sqrt(curve)
    return at_offset, curves


# ------------------------------------------------------------------------------
#  Noise shares
# ------------------------------------------------------------------------------

def subcircuits(paths):
    """{cell: {instance: (nodes, cell)}} of the netlists, lower case."""
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text().lower())
        for name, body in re.findall(r"(?ms)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
            instances = {}
            for line in body.split("\n"):
                words = [word for word in line.split(";")[0].split() if "=" not in word]
                if words and words[0][0] == "x":
                    instances[words[0]] = (words[1:-1], words[-1])
            found[name] = instances
    return found


def group(device, cells):
    """Share a noise entry belongs to: coil, tail, core, bias or loads."""
    parts = device.lower().split(".")[1:]
    if parts and parts[0] in ("xli", "xlq"):
        return "coil"
    if len(parts) < 2 or parts[0] != "xdut":
        return "loads"
    block = parts[1]
    if block == "xbias":
        return "bias"
    if block != "xcore":
        return "loads"

    # walk down to the kit device; a MOS with its gate on nb is a tail
    cell = "troq_qvco"
    for part in parts[2:]:
        nodes, child = cells.get(cell, {}).get(part, (None, None))
        if child is None:
            break
        if child not in cells:
            if child.startswith("sg13_lv_") and nodes[1] == "nb":
                return "tail"
            break
        cell = child
    return "core"


def noise(text, netlists):
    """Tank noise current density (A^2/Hz) and each group's share of it."""
    entries = model.read_noise(text)
    current = entries["inoise_spectrum"]
    gain = entries["onoise_spectrum"] / current
    cells = subcircuits(netlists)
    shares = {}
    for device, value in model.device_noise(entries).items():
        name = group(device, cells)
        shares[name] = shares.get(name, 0.0) + value / gain
    total = sum(shares.values())
    if not 0.9 < total / current < 1.1:
        raise model.ModelError(f"device shares add to {total / current:.3f} of the total")
    return current, {name: value / total for name, value in shares.items()}


# ------------------------------------------------------------------------------
#  Corner
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # transistor transient beside the small-signal run
    tran_deck = compose("model_tran", folder, header, netlist)
    small_deck = compose("model_small", folder, header, netlist)
    tran_run = start(tran_deck)
    simulate(small_deck)
    f_tran, (amplitude_i, amplitude_q), lag_out, drift = settled_transient(folder, header, netlist, tran_run)
    if not 85 < lag_out < 95:
        raise model.ModelError(f"transient ends with Q {lag_out:.1f} deg behind I, not in quadrature")

    # pushing steps beside the rest
    push = push_deck(folder, header, netlist)
    push_run = start(push)

    # small signal: coil, losses with the tails off, capacitance at the bias point
    _, points, coil_admittance = small_signal(folder / "model_small_off_b4.txt", PROBE)
    inductance, resistance = model.coil(points, coil_admittance)
    on_small, _, _ = small_signal(folder / "model_small_on_b4.txt", PROBE)
    small_capacitance = on_small.imag / (2 * math.pi * PROBE)
    f_drive = 1 / (2 * math.pi * math.sqrt(inductance * small_capacitance))
    off, _, _ = small_signal(folder / "model_small_off_b4.txt", f_drive)

    # driven runs at the drive frequency and the transient's amplitudes
    drive_deck = compose("model_drive", folder, header, netlist, [
        (r"^\.param freq=.*$", f".param freq={f_drive:.6e} ai={amplitude_i:.5f} aq={amplitude_q:.5f} qon=0")])
    simulate(drive_deck)
    still, v_i, _ = driven(folder / "model_drive_still.txt", f_drive)
    quad, v_i2, v_q2 = driven(folder / "model_drive_quad.txt", f_drive)

    # tank from the driven runs
    omega = 2 * math.pi * f_drive
    amplitude = abs(v_i2)
    coupler = quad - still
    injected = -coupler * v_i2
    lag = math.remainder(np.angle(-v_q2) - np.angle(injected), 2 * math.pi)
    core_current = (off.real - still.real) * abs(v_i)
    tank = model.Tank(capacitance=still.imag / omega, loss=off.real, core_current=core_current,
                      coupler=abs(coupler) * amplitude, lag=lag, amplitude=amplitude,
                      inductance=inductance, resistance=resistance)
    f_model = tank.frequency()
    quality = tank.quality(f_model)
    residual = (quad + model.coil_admittance(omega, inductance, resistance)).real

    # noise at the model's frequency
    noise_deck = compose("model_noise", folder, header, netlist,
                         [(r"^set carrier = .*$", f"set carrier = {f_model:.6e}")])
    current, shares = noise(simulate(noise_deck), [netlist, ROOT / "benches" / "model_tank.inc"])

    # bias lines through their pushing
    line_deck = compose("model_bias_noise", folder, header, netlist)
    densities, density_curves = line_noise(folder, simulate(line_deck))
    finish(push_run, push)
    gains = push_gains(folder / "model_push.txt")
    line_gains = [gains[line] for line in BIAS_LINES]
    pn_lti = float(model.phase_noise_dbc(current, tank.capacitance, amplitude, OFFSET))
    pn_bias = float(model.bias_phase_noise_dbc(line_gains, [densities[line] for line in BIAS_LINES], OFFSET))
    pn = float(model.total_phase_noise_dbc(current, tank.capacitance, amplitude, line_gains,
                                           [densities[line] for line in BIAS_LINES], OFFSET))
    curve = model.total_phase_noise_dbc(current, tank.capacitance, amplitude, line_gains,
                                        [density_curves[line] for line in BIAS_LINES], OFFSETS)
    np.savetxt(folder / "model_pn_curve.txt", np.column_stack([OFFSETS, curve]),
               header="offset_hz pn_dbc_hz (model estimate, LTI and bias-line pushing terms)", fmt="%.6e")

    # skew bands: band 4's large-signal part, each band's bank and losses
    sensitivities = {4: model.skew_deg_per_ff(tank, quality)}
    band_frequencies = {}
    for band in SKEW_BANDS:
        on_band, _, _ = small_signal(folder / f"model_small_on_b{band}.txt", PROBE)
        capacitance = tank.capacitance + (on_band.imag - on_small.imag) / (2 * math.pi * PROBE)
        estimate = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
        off_band, _, _ = small_signal(folder / f"model_small_off_b{band}.txt", estimate)
        band_tank = model.Tank(capacitance=capacitance, loss=off_band.real, core_current=tank.core_current,
                               coupler=tank.coupler, lag=tank.lag, amplitude=tank.amplitude,
                               inductance=inductance, resistance=resistance)
        band_frequencies[band] = band_tank.frequency()
        sensitivities[band] = model.skew_deg_per_ff(band_tank, band_tank.quality(band_frequencies[band]))

    # figures
    error = abs(f_model - f_tran) / f_tran * 100
    sensitivity = waveform.worst([sensitivities[band] for band in SKEW_BANDS])
    if os.environ.get("SIGNOFF_CORNER") == SPREAD_AT:
        sigma_c, sigma_m, sigma_lag = spreads(folder, header, netlist, f_model)
        sigma = model.quad_sigma_deg(quality, tank.ratio, tank.lag, sigma_c, sigma_m, sigma_lag)
    figures = [
        ("f_tran_ghz", f_tran / 1e9, "5f"), ("f_model_ghz", f_model / 1e9, "5f"),
        ("f_lc_ghz", tank.resonance() / 1e9, "5f"), ("f_err_pct", error, "3f"),
        ("c_tank_pf", tank.capacitance * 1e12, "4f"), ("c_small_pf", small_capacitance * 1e12, "4f"),
        ("l_coil_nh", inductance * 1e9, "4f"), ("r_coil_ohm", resistance, "3f"),
        ("q_loaded", quality, "3f"), ("amp_i_v", amplitude_i, "4f"), ("amp_q_v", amplitude_q, "4f"),
        ("i_core_ma", core_current * 1e3, "4f"), ("i_coupler_ma", tank.coupler * 1e3, "4f"),
        ("m_ratio", tank.ratio, "4f"), ("lag_deg", math.degrees(lag), "3f"),
        ("g_residual_ms", residual * 1e3, "4f"), ("lag_tran_deg", lag_out, "3f"),
        ("amp_drift_pct", 100 * drift, "3f"),
        ("f_b0_ghz", band_frequencies[0] / 1e9, "5f"), ("f_b3_ghz", band_frequencies[3] / 1e9, "5f"),
        ("sens_b0_deg_per_ff", sensitivities[0], "4f"), ("sens_b3_deg_per_ff", sensitivities[3], "4f"),
        ("sens_b4_deg_per_ff", sensitivities[4], "4f"), ("sens_deg_per_ff", sensitivity, "4f"),
        ("in_pa_rthz", math.sqrt(current) * 1e12, "4f"),
        ("k_nb_mhz_per_v", gains["nb"] / 1e6, "3f"), ("k_vbc_mhz_per_v", gains["vbc"] / 1e6, "3f"),
        ("k_vdd_mhz_per_v", gains["vdd"] / 1e6, "3f"),
        ("vn_nb_nv_rthz", densities["nb"] * 1e9, "4f"), ("vn_vbc_nv_rthz", densities["vbc"] * 1e9, "4f"),
        ("pn_lti_dbc", pn_lti, "2f"), ("pn_bias_dbc", pn_bias, "2f"), ("pn_1mhz_dbc", pn, "2f"),
    ]
    if os.environ.get("SIGNOFF_CORNER") == SPREAD_AT:
        figures += [("sigma_c_pct", 100 * sigma_c, "4f"), ("sigma_m_pct", 100 * sigma_m, "4f"),
                    ("sigma_lag_deg", math.degrees(sigma_lag), "4f"), ("quad_sigma_deg", sigma, "4f")]
    for name in ("tail", "bias", "coil", "core", "loads"):
        figures.append((f"share_{name}_pct", 100 * shares.get(name, 0.0), "2f"))
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, waveform.ExtractionError, KeyError, OSError) as error:
        sys.exit(f"model_bench: {error}")
