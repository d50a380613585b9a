# ------------------------------------------------------------------------------
#  model.py   Frequency, quadrature error and phase noise of TROQ
# ------------------------------------------------------------------------------

import math
import re

import numpy as np
from scipy import optimize

from troq import waveform

HARMONICS   = 5        # fitted beside the fundamental, with DC
COIL_SPREAD = 0.02     # largest spread of the coil inductance over the AC points
BOLTZMANN   = 1.380649e-23
RETURN      = 0.1      # largest offset of a line after its pulse, over the pulse
HOLD        = 0.1      # largest move of the other lines during a pulse, over the pulse


class ModelError(ValueError):
    """An input that cannot give the figure asked for."""


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def _read_table(path):
    """Header names (lower case) and the finite rows of an ngspice wrdata table over frequency."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except FileNotFoundError as error:
        raise ModelError(f"{path}: no such file") from error
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: unreadable ({error})") from error
    if len(lines) < 2:
        raise ModelError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0]]
    if names[0] != "frequency":
        raise ModelError(f"{path}: the first column is not frequency")
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: not a number ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ModelError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: non-finite value")
    return names, table


def read_complex(path, columns):
    """Complex columns of an ngspice AC wrdata table (each vector as real and imaginary), keyed by name and 'frequency'."""
    names, table = _read_table(path)
    # header: frequency, then each name twice
    pairs = names[1::2]
    if (len(names) - 1) % 2 or names[2::2] != pairs:
        raise ModelError(f"{path}: columns are not real and imaginary pairs")
    result = {"frequency": table[:, 0]}
    for column in columns:
        key = column.lower()
        if key not in pairs:
            raise ModelError(f"{path}: no column '{column}'")
        index = 1 + 2 * pairs.index(key)
        result[column] = table[:, index] + 1j * table[:, index + 1]
    return result


def read_real(path, columns):
    """Real columns of an ngspice wrdata table over frequency (a noise sweep), keyed by name and 'frequency'."""
    names, table = _read_table(path)
    if len(set(names)) != len(names):
        raise ModelError(f"{path}: a column name stands twice")
    result = {"frequency": table[:, 0]}
    for column in columns:
        if column.lower() not in names:
            raise ModelError(f"{path}: no column '{column}'")
        result[column] = table[:, names.index(column.lower())]
    return result


def read_noise(text):
    """{name: V^2/Hz} of every onoise entry in an ngspice log, and the total and input-referred densities."""
    entries = {}
    for line in text.splitlines():
        found = re.match(r"^(onoise_.+?|inoise_spectrum)\s+=\s+(\S+)\s*$", line)
        if found:
            try:
                entries[found[1]] = float(found[2])
            except ValueError as error:
                raise ModelError(f"garbled noise line '{line}'") from error
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in entries:
            raise ModelError(f"no {name} in the noise output")
    if not all(math.isfinite(value) and value >= 0 for value in entries.values()):
        raise ModelError("negative or non-finite noise density")
    return entries


def device_noise(entries):
    """Each device's own total from the onoise entries, leaving out its parts (name_part)."""
    names = sorted(name[len("onoise_"):] for name in entries if name.startswith("onoise_"))
    names = [name for name in names if name != "spectrum"]
    devices = {}
    for name in names:
        if any(name.startswith(other + "_") for other in devices):
            continue
        devices[name] = entries["onoise_" + name]
    if not devices:
        raise ModelError("no device entries in the noise output")
    return devices


# ------------------------------------------------------------------------------
#  Phasors
# ------------------------------------------------------------------------------

def phasors(t, signals, frequency, t_from, t_to):
    """Complex fundamentals (peak, cosine reference at t = 0) of each signal over whole periods in [t_from, t_to]."""
    t = np.asarray(t, dtype=float)
    signals = np.atleast_2d(np.asarray(signals, dtype=float))
    if signals.shape[-1] != t.size:
        signals = signals.T
    if signals.shape[-1] != t.size or t.size < 2:
        raise ModelError("time and signals differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(signals))):
        raise ModelError("non-finite sample")
    if not frequency > 0:
        raise ModelError(f"bad frequency {frequency}")
    if t_from < t[0] or t_to > t[-1] * (1 + 1e-9):
        raise ModelError(f"window {t_from:.4g} to {t_to:.4g} s outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")

    # whole periods ending at t_to
    count = math.floor((t_to - t_from) * frequency + 1e-9)
    if count < 2:
        raise ModelError(f"fewer than two periods in {t_from:.4g} to {t_to:.4g} s")
    start = t_to - count / frequency
    inside = (t >= start - 1e-15) & (t <= t_to + 1e-15)
    times, values = t[inside], signals[:, inside]
    if times.size < 4 * (2 * HARMONICS + 1):
        raise ModelError("too few samples per period")

    try:
        return waveform.harmonics(times, values.T, frequency, HARMONICS, origin=0.0)[0]
    except waveform.ExtractionError as error:
        raise ModelError(str(error)) from None


def driven_admittance(drive_p, node_p, drive_n, node_n, resistance):
    """Differential admittance (I_d / V_d) that a circuit draws from two drivers through their resistances."""
    current_p = (np.asarray(drive_p) - np.asarray(node_p)) / resistance
    current_n = (np.asarray(drive_n) - np.asarray(node_n)) / resistance
    voltage = np.asarray(node_p) - np.asarray(node_n)
    if np.any(np.abs(voltage) == 0):
        raise ModelError("no differential voltage at the port")
    return (current_p - current_n) / 2 / voltage


# ------------------------------------------------------------------------------
#  Coil and tank
# ------------------------------------------------------------------------------

def coil(frequency, admittance):
    """Series inductance and resistance of a differential coil from its admittance over frequency."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    impedance = 1 / np.atleast_1d(np.asarray(admittance, dtype=complex))
    inductance = impedance.imag / (2 * math.pi * frequency)
    resistance = impedance.real
    if not np.all(inductance > 0):
        raise ModelError("coil does not read inductive")
    if np.ptp(inductance) > COIL_SPREAD * np.mean(inductance):
        raise ModelError(f"coil inductance spreads {np.ptp(inductance) / np.mean(inductance):.1%} over frequency")
    return float(np.mean(inductance)), float(np.mean(resistance))


def coil_admittance(omega, inductance, resistance):
    """Admittance of a series inductance and resistance."""
    return 1 / (resistance + 1j * omega * inductance)


class Tank:
    """One tank and its coupler, described at the driven amplitude.

    capacitance   differential large-signal capacitance (F)
    loss          differential loss conductance of loads and cascodes, tails off (S)
    core_current  fundamental current of the cross-coupled pair (A, peak)
    coupler       fundamental current of the coupler (A, peak)
    lag           lag of the coupler current behind the other tank's driving voltage (rad)
    amplitude     differential peak voltage (V)
    inductance, resistance   the coil, in series, differential
    """

    def __init__(self, capacitance, loss, core_current, coupler, lag, amplitude, inductance, resistance):
        values = (capacitance, loss, core_current, coupler, amplitude, inductance, resistance)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
            raise ModelError(f"tank values must be positive and finite: {values}")
        if not (isinstance(lag, (int, float)) and math.isfinite(lag)):
            raise ModelError(f"bad lag {lag}")
        self.capacitance, self.loss = capacitance, loss
        self.core_current, self.coupler, self.lag = core_current, coupler, lag
        self.amplitude, self.inductance, self.resistance = amplitude, inductance, resistance

    @property
    def ratio(self):
        """Coupling ratio m, coupler over core fundamental current."""
        return self.coupler / self.core_current

    def resonance(self):
        """LC resonance in Hz."""
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance))

    def susceptance(self, omega):
        """Tank susceptance with the coupler's quadrature share: zero at the oscillation."""
        coil_part = coil_admittance(omega, self.inductance, self.resistance).imag
        coupling = self.ratio * self.core_current * math.cos(self.lag) / self.amplitude
        return omega * self.capacitance + coil_part - coupling

    def frequency(self):
        """Oscillation frequency in Hz, where the susceptance crosses zero."""
        centre = 2 * math.pi * self.resonance()
        low, high = 0.7 * centre, 1.4 * centre
        if not self.susceptance(low) < 0 < self.susceptance(high):
            raise ModelError("no zero of the tank susceptance within -30 % to +40 % of the LC resonance")
        return optimize.brentq(self.susceptance, low, high, xtol=1e-6) / (2 * math.pi)

    def quality(self, frequency=None):
        """Loaded Q of the tank: coil and loads, at the oscillation."""
        omega = 2 * math.pi * (self.frequency() if frequency is None else frequency)
        conductance = self.loss + coil_admittance(omega, self.inductance, self.resistance).real
        return omega * self.capacitance / conductance


# ------------------------------------------------------------------------------
#  Quadrature error
# ------------------------------------------------------------------------------

def _angles(ratio, lag):
    """Phase x of the coupler current against the core's, and the derivatives of the tank phase."""
    x = math.pi / 2 - lag
    norm = 1 + 2 * ratio * math.cos(x) + ratio ** 2
    by_phase = ratio * (ratio + math.cos(x)) / norm
    by_ratio = math.sin(x) / norm
    if not by_phase > 0:
        raise ModelError(f"coupling of ratio {ratio:.3f} and lag {math.degrees(lag):.1f} deg holds no quadrature")
    return by_phase, by_ratio


def quad_sensitivity(quality, ratio, lag):
    """Quadrature error (rad) per unit of (C_I - C_Q)/C, per unit of (m_I - m_Q)/m, and per rad of lag difference."""
    if not (quality > 0 and ratio > 0):
        raise ModelError(f"bad Q {quality} or ratio {ratio}")
    by_phase, by_ratio = _angles(ratio, lag)
    per_capacitance = quality / (2 * by_phase)
    per_ratio = ratio * by_ratio / (2 * by_phase)
    per_lag = 0.5
    return per_capacitance, per_ratio, per_lag


def quad_sigma_deg(quality, ratio, lag, sigma_capacitance, sigma_ratio, sigma_lag):
    """Standard deviation of the quadrature error (deg) from the relative spreads of C and m and the lag spread (rad)."""
    spreads = (sigma_capacitance, sigma_ratio, sigma_lag)
    if not all(math.isfinite(value) and value >= 0 for value in spreads):
        raise ModelError(f"bad spreads {spreads}")
    terms = [gain * spread for gain, spread in zip(quad_sensitivity(quality, ratio, lag), spreads)]
    return math.degrees(math.sqrt(sum(term ** 2 for term in terms)))


def skew_deg_per_ff(tank, quality):
    """Predicted skew bench figure: quadrature error per fF added to each node of one tank."""
    per_capacitance, _, _ = quad_sensitivity(quality, tank.ratio, tank.lag)

    # 1 fF on each node adds 0.5 fF to the differential capacitance
    return math.degrees(per_capacitance * 0.5e-15 / tank.capacitance)


# ------------------------------------------------------------------------------
#  Phase noise
# ------------------------------------------------------------------------------

def _positive(name, values):
    """Values as a float array, every one finite and above zero."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}: not numeric ({error})") from None
    if array.size == 0 or not np.all(np.isfinite(array)) or not np.all(array > 0):
        raise ModelError(f"{name} must be finite and positive: {values}")
    return array


def lti_noise(current_density, capacitance, amplitude, offset):
    """(i_n^2/df) / (4 C^2 A^2 (2 pi df)^2), per Hz."""
    for name, value in (("noise", current_density), ("capacitance", capacitance), ("amplitude", amplitude)):
        _positive(name, value)
    offset = _positive("offsets", offset)
    return current_density / (4 * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2)


def phase_noise_dbc(current_density, capacitance, amplitude, offset):
    """LTI estimate L(df) = (i_n^2/df) / (4 C^2 A^2 (2 pi df)^2) in dBc/Hz."""
    return 10 * np.log10(lti_noise(current_density, capacitance, amplitude, offset))


def bias_noise(gains, densities, offset):
    """Sum over the bias lines b of (K_b v_b)^2 / (2 df^2), per Hz, with K_b in Hz/V (either
    sign) and v_b in V per root Hz at each offset."""
    offset = _positive("offsets", offset)
    if len(gains) != len(densities) or len(gains) == 0:
        raise ModelError(f"{len(gains)} gains for {len(densities)} lines")
    total = np.zeros_like(offset)
    for gain, density in zip(gains, densities):
        if not (isinstance(gain, (int, float)) and math.isfinite(gain)):
            raise ModelError(f"bad pushing {gain}")
        density = _positive("line noise", density)
        if density.shape not in ((), offset.shape):
            raise ModelError(f"{density.size} noise densities for {offset.size} offsets")
        total = total + (gain * density) ** 2 / (2 * offset ** 2)
    return total


def bias_phase_noise_dbc(gains, densities, offset):
    """The bias lines' share of L(df) in dBc/Hz."""
    return 10 * np.log10(bias_noise(gains, densities, offset))


def total_phase_noise_dbc(current_density, capacitance, amplitude, gains, densities, offset):
    """L(df) = (i_n^2/df) / (4 C^2 A^2 (2 pi df)^2) + sum over b of (K_b v_b)^2 / (2 df^2), in dBc/Hz."""
    lti = lti_noise(current_density, capacitance, amplitude, offset)
    return 10 * np.log10(lti + bias_noise(gains, densities, offset))


# ------------------------------------------------------------------------------
#  Frequency pushing
# ------------------------------------------------------------------------------

def window_mean(t, v, t_from, t_to):
    """Time average of v over [t_from, t_to], with the window's ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ModelError("time and signal differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise ModelError("non-finite sample or time going backwards")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ModelError(f"window {t_from:.4g} to {t_to:.4g} s outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (t_to - t_from))


def pushing(windows):
    """Pushing K_b (Hz/V) of n lines from a run that pulses them one at a time. The 2n + 1
    windows are pairs of frequency and the n lines' mean voltages: one before the first
    pulse, then one on and one after each pulse in turn. Each pulse is read against the mean
    of the windows before and after it, which cancels a steady drift of the oscillator, and
    the changes solve df_i = sum over b of K_b dv_ib, so a line that moves a little during
    another line's pulse does not bias the result."""
    try:
        frequencies = np.array([frequency for frequency, _ in windows], dtype=float)
        voltages = np.array([lines for _, lines in windows], dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"windows must be pairs of frequency and line voltages ({error})") from None
    count = (len(frequencies) - 1) // 2
    if count < 1 or voltages.shape != (2 * count + 1, count):
        raise ModelError(f"{len(frequencies)} windows for {voltages.shape[-1] if voltages.ndim == 2 else '?'} lines")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(voltages)) and np.all(frequencies > 0)):
        raise ModelError("non-finite or non-positive window")

    frequency_changes = np.empty(count)
    voltage_changes = np.empty((count, count))
    for line in range(count):
        before, on, after = 2 * line, 2 * line + 1, 2 * line + 2
        frequency_changes[line] = frequencies[on] - (frequencies[before] + frequencies[after]) / 2
        voltage_changes[line] = voltages[on] - (voltages[before] + voltages[after]) / 2
        step = voltage_changes[line, line]
        if step == 0:
            raise ModelError(f"line {line} did not move")

        # a line that does not come back, or that others drag along, was not held
        if abs(voltages[after, line] - voltages[before, line]) > RETURN * abs(step):
            raise ModelError(f"line {line} moved {step:.4g} V and came back "
                             f"{voltages[after, line] - voltages[before, line]:.4g} V from where it started")
        others = np.abs(np.delete(voltage_changes[line], line)).sum()
        if others > HOLD * abs(step):
            raise ModelError(f"the other lines moved {others:.4g} V during the {step:.4g} V pulse on line {line}")
    return np.linalg.solve(voltage_changes, frequency_changes)
