# ------------------------------------------------------------------------------
#  waveform.py   Frequency, phase and amplitude from ngspice tables
# ------------------------------------------------------------------------------

import math

import numpy as np

HYSTERESIS      = 0.05   # each side of the level, fraction of the window's swing
PERIOD_SPREAD   = 0.30   # largest deviation of one period from the median
LOCK_TOLERANCE  = 0.01   # largest relative frequency difference in phase_lag_deg
HARMONICS       = 5      # fitted beside the fundamental, with DC
MIN_FUNDAMENTAL = 0.25   # least fundamental amplitude over half the swing
SUBHARMONIC     = 0.25   # largest f/2 content over the content at f
FINAL_PERIODS   = 10     # periods averaged for the final envelope
DRIFT_FRACTION  = 0.10   # largest drift of the final envelope, fraction of tol_db
TIME_TOLERANCE  = 1e-6   # relative, for t_stop and window edges


class ExtractionError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def read_table(path, columns, t_stop=None):
    """Read named columns of an ngspice wrdata table into arrays keyed by name and 'time'."""
    if isinstance(columns, str):
        columns = [columns]

    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError as error:
        raise ExtractionError(f"{path}: no such file") from error
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: unreadable ({error})") from error

    # header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    while numbered and not numbered[-1][1]:
        numbered.pop()
    if not numbered:
        raise ExtractionError(f"{path}: empty file")
    names = [name.lower() for name in numbered[0][1]]
    if not names or _is_number(names[0]):
        raise ExtractionError(f"{path}: no column names (the deck must set wr_vecnames)")
    if names[0] != "time":
        raise ExtractionError(f"{path}: first column is '{names[0]}', not time")
    if len(set(names)) != len(names):
        raise ExtractionError(f"{path}: repeated column names (the deck must set wr_singlescale)")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if not fields:
            raise ExtractionError(f"{path}:{number}: blank line inside the table (several blocks?)")
        if len(fields) != len(names):
            raise ExtractionError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ExtractionError(f"{path}:{number}: not a number ({error})") from error
    if len(rows) < 2:
        raise ExtractionError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        line = numbered[1 + int(np.flatnonzero(~np.isfinite(table).all(axis=1))[0])][0]
        raise ExtractionError(f"{path}:{line}: non-finite value")

    # time axis
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        line = numbered[2 + int(np.flatnonzero(steps < 0)[0])][0]
        raise ExtractionError(f"{path}:{line}: time goes backwards")
    if time[-1] <= time[0]:
        raise ExtractionError(f"{path}: time does not advance")
    if t_stop is not None and time[-1] < t_stop - TIME_TOLERANCE * abs(t_stop):
        raise ExtractionError(
            f"{path}: table ends at {time[-1]:.6g} s, before t_stop {t_stop:.6g} s (truncated)")

    # requested columns
    result = {"time": time}
    for column in columns:
        key = column.lower()
        if key not in names:
            raise ExtractionError(f"{path}: no column '{column}' (have {' '.join(names)})")
        result[column] = table[:, names.index(key)]
    return result


def _is_number(text):
    """True when text parses as a float."""
    try:
        float(text)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
#  Crossings and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level, rising=True, hysteresis=0.0):
    """Interpolated times at which v crosses level, optionally with a Schmitt band."""
    t, v = _signals(t, v)
    if not math.isfinite(level) or not hysteresis >= 0:
        raise ExtractionError(f"bad level {level} or hysteresis {hysteresis}")
    times = _edges(t, v, level, hysteresis) if rising else _edges(t, -v, -level, hysteresis)
    if times.size == 0:
        raise ExtractionError(f"no {'rising' if rising else 'falling'} crossing of {level:.6g}")
    return times


def frequency(t, v, t_from, t_to, min_cycles=20, level=None):
    """Frequency in Hz over the whole periods of v inside [t_from, t_to]."""
    t, v = _signals(t, v)
    edges = _periods(t, v, t_from, t_to, level, min_cycles)
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycles(t, v, t_from, t_to, level=None):
    """Number of whole periods (rising crossings less one) inside [t_from, t_to]."""
    t, v = _signals(t, v)
    edges = _window_edges(t, v, t_from, t_to, level)
    if edges.size == 0:
        raise ExtractionError(f"no rising crossing in {t_from:.6g} to {t_to:.6g} s")
    return edges.size - 1


def _edges(t, v, level, band):
    """Rising crossings of level, each counted only after v was below level - band."""
    state = np.where(v < level - band, -1, np.where(v >= level + band, 1, 0))
    known = np.flatnonzero(state)
    sequence = state[known]
    turns = np.flatnonzero((sequence[:-1] == -1) & (sequence[1:] == 1))
    if turns.size == 0:
        return np.empty(0)

    # Take the last plain crossing before each Schmitt edge, so a clean signal
    # gives the same time with or without the band.
    ends = known[turns + 1]
    plain = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    segment = plain[np.searchsorted(plain, ends, side="left") - 1]
    v0, v1 = v[segment], v[segment + 1]
    return t[segment] + (level - v0) * (t[segment + 1] - t[segment]) / (v1 - v0)


def _window(t, t_from, t_to):
    """Slice of the samples inside [t_from, t_to], which must lie within the record."""
    if not t_from < t_to:
        raise ExtractionError(f"empty window {t_from:.6g} to {t_to:.6g} s")
    slack = TIME_TOLERANCE * max(abs(t_from), abs(t_to), t[-1] - t[0])
    if t_from < t[0] - slack:
        raise ExtractionError(f"window starts at {t_from:.6g} s, before the record ({t[0]:.6g} s)")
    if t_to > t[-1] + slack:
        raise ExtractionError(
            f"record ends at {t[-1]:.6g} s, before the window end {t_to:.6g} s (truncated)")
    low = np.searchsorted(t, t_from, side="left")
    high = np.searchsorted(t, t_to, side="right")
    if high - low < 2:
        raise ExtractionError(f"fewer than two samples in {t_from:.6g} to {t_to:.6g} s")
    return slice(low, high)


def _window_edges(t, v, t_from, t_to, level):
    """Rising edges inside the window, at level or at the window's mid level."""
    span = _window(t, t_from, t_to)
    times, values = t[span], v[span]
    top, bottom = values.max(), values.min()
    if top == bottom:
        raise ExtractionError(f"flat signal in {t_from:.6g} to {t_to:.6g} s")
    if level is None:
        level = (top + bottom) / 2
    return _edges(times, values, level, HYSTERESIS * (top - bottom))


def _periods(t, v, t_from, t_to, level, min_cycles):
    """Rising edges bounding at least min_cycles regular whole periods."""
    if min_cycles < 2:
        raise ExtractionError(f"min_cycles must be at least 2, not {min_cycles}")
    edges = _window_edges(t, v, t_from, t_to, level)
    if edges.size == 0:
        raise ExtractionError(f"no rising crossing in {t_from:.6g} to {t_to:.6g} s")
    if edges.size - 1 < min_cycles:
        raise ExtractionError(
            f"{edges.size - 1} whole periods in {t_from:.6g} to {t_to:.6g} s, "
            f"fewer than {min_cycles} (truncated record or wrong window)")

    # period regularity
    durations = np.diff(edges)
    spread = np.abs(durations / np.median(durations) - 1)
    if spread.max() > PERIOD_SPREAD:
        raise ExtractionError(
            f"irregular periods in {t_from:.6g} to {t_to:.6g} s "
            f"(one is {100 * spread.max():.0f} % off the median)")

    # Crossings alone can't tell a strong second harmonic from the fundamental,
    # so fit at half the crossing rate over an even number of periods. Real
    # content at f must dominate, and content at f/2 means the period is twice
    # as long as the crossings say.
    even = edges[: edges.size - (edges.size - 1) % 2]
    if even.size < 3:
        raise ExtractionError("fewer than two whole periods to check the fundamental")
    rate = (even.size - 1) / (even[-1] - even[0])
    inside = (t >= even[0]) & (t <= even[-1])
    amplitude = np.abs(harmonics(t[inside], v[inside][:, None], rate / 2, 6)[:, 0])
    half_swing = np.ptp(v[inside]) / 2
    if amplitude[1] < MIN_FUNDAMENTAL * half_swing:
        raise ExtractionError(
            f"little content at the crossing rate {rate:.6g} Hz (missed crossings?)")
    if amplitude[0::2].max() > SUBHARMONIC * amplitude[1]:
        raise ExtractionError(
            f"content at half the crossing rate {rate:.6g} Hz (true period twice as long?)")
    return edges


def harmonics(times, signals, fundamental, count, origin=None):
    """Complex amplitudes of orders 1 to count per column, by weighted least squares with DC,
    with the cosine reference at origin (default: the first sample)."""
    origin = times[0] if origin is None else origin
    angle = 2 * math.pi * fundamental * (times - origin)
    basis = [np.ones_like(times)]
    for order in range(1, count + 1):
        basis += [np.cos(order * angle), np.sin(order * angle)]
    basis = np.column_stack(basis)

    # Weight each sample by the time it stands for, because ngspice steps are
    # uneven and dense stretches would otherwise dominate the fit.
    steps = np.diff(times)
    weight = np.zeros_like(times)
    weight[:-1] += steps / 2
    weight[1:] += steps / 2
    root = np.sqrt(weight)[:, None]
    coefficients, _, rank, _ = np.linalg.lstsq(basis * root, signals * root, rcond=None)
    if rank < basis.shape[1]:
        raise ExtractionError("too few samples per period for the harmonic fit")

    # c cos + s sin = Re(A exp(j angle)) with A = c - j s
    return coefficients[1::2] - 1j * coefficients[2::2]


# ------------------------------------------------------------------------------
#  Phase
# ------------------------------------------------------------------------------

def phase_lag_deg(t, a, b, t_from, t_to, min_cycles=20, lock_tolerance=LOCK_TOLERANCE):
    """Angle in degrees, in (-180, 180], by which the fundamental of b lags that of a.

    The fit is at the frequency of a. lock_tolerance is the largest relative
    difference of the two frequencies, looser only where the cores are still
    pulling into lock.
    """
    t, a, b = _signals(t, a, b)
    edges = _periods(t, a, t_from, t_to, None, min_cycles)
    f_a = (edges.size - 1) / (edges[-1] - edges[0])
    f_b = frequency(t, b, t_from, t_to, min_cycles)
    if abs(f_b / f_a - 1) > lock_tolerance:
        raise ExtractionError(f"b runs at {f_b:.6g} Hz and a at {f_a:.6g} Hz, not locked")

    # fit over whole periods of a
    inside = (t >= edges[0]) & (t <= edges[-1])
    signals = np.column_stack([a[inside], b[inside]])
    fundamental = harmonics(t[inside], signals, f_a, HARMONICS)[0]
    phases = []
    for name, column in (("a", 0), ("b", 1)):
        if abs(fundamental[column]) < MIN_FUNDAMENTAL * np.ptp(signals[:, column]) / 2:
            raise ExtractionError(f"{name} has no clear fundamental at {f_a:.6g} Hz")
        phases.append(np.angle(fundamental[column]))

    lag = math.degrees(phases[0] - phases[1])
    return 180.0 - (180.0 - lag) % 360.0


# ------------------------------------------------------------------------------
#  Amplitude and settling
# ------------------------------------------------------------------------------

def peak_to_peak(t, v, t_from, t_to):
    """Peak-to-peak of the samples inside [t_from, t_to]."""
    t, v = _signals(t, v)
    values = v[_window(t, t_from, t_to)]
    return float(values.max() - values.min())


def settle_time(t, v, t_from, tol_db=1.0, period=None):
    """Time after t_from from which the period envelope stays within tol_db of its final value."""
    t, v = _signals(t, v)
    if not tol_db > 0:
        raise ExtractionError(f"tol_db must be positive, not {tol_db}")
    if not t[0] <= t_from < t[-1]:
        raise ExtractionError(f"t_from {t_from:.6g} s outside the record")
    if period is None:
        middle = t_from + (t[-1] - t_from) / 2
        period = 1 / frequency(t, v, middle, t[-1], min_cycles=FINAL_PERIODS)
    elif not (math.isfinite(period) and period > 0):
        raise ExtractionError(f"bad period {period}")

    # per-period envelope
    count = int((t[-1] - t_from) / period * (1 + 1e-9))
    if count <= FINAL_PERIODS:
        raise ExtractionError(
            f"{count} periods after t_from, too short to know the final envelope")
    bounds = t_from + period * np.arange(count + 1)
    edge_values = np.interp(bounds, t, v)
    indices = np.searchsorted(t, bounds, side="right")
    envelope = np.empty(count)
    for k in range(count):
        values = np.concatenate(([edge_values[k]], v[indices[k]:indices[k + 1]],
                                 [edge_values[k + 1]]))
        envelope[k] = values.max() - values.min()

    # final value, checked for drift
    final = envelope[-FINAL_PERIODS:].mean()
    if not final > 0:
        raise ExtractionError("no final envelope (flat signal)")
    half = FINAL_PERIODS // 2
    drift = 20 * math.log10(envelope[-half:].mean() / envelope[-FINAL_PERIODS:-half].mean())
    if abs(drift) > DRIFT_FRACTION * tol_db:
        raise ExtractionError(
            f"envelope still moves {drift:.2f} dB over the last {FINAL_PERIODS} periods "
            "(record too short to know)")

    with np.errstate(divide="ignore"):
        error = 20 * np.log10(envelope / final)
    outside = np.flatnonzero(np.abs(error) > tol_db)
    if outside.size == 0:
        return float(t_from)
    if outside[-1] >= count - FINAL_PERIODS:
        raise ExtractionError(f"envelope leaves the {tol_db} dB band in the final periods")

    # interpolate in dB between period centres
    k = outside[-1] + 1
    centre = t_from + (k - 0.5) * period
    if not math.isfinite(error[k - 1]):
        return float(t_from + k * period)
    limit = math.copysign(tol_db, error[k - 1])
    fraction = (limit - error[k - 1]) / (error[k] - error[k - 1])
    return float(centre + fraction * period)


# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

def worst(values, bad=max):
    """Worst of a list of figures, bad=max or bad=min giving the direction."""
    try:
        items = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ExtractionError(f"not a list of numbers ({error})") from error
    if not items:
        raise ExtractionError("no values")
    if not all(math.isfinite(item) for item in items):
        raise ExtractionError(f"non-finite value in {items}")
    return bad(items)


# ------------------------------------------------------------------------------
#  Input checks
# ------------------------------------------------------------------------------

def _signals(t, *signals):
    """Time and signals as equal-length finite float arrays, time never decreasing."""
    try:
        arrays = [np.asarray(item, dtype=float) for item in (t, *signals)]
    except (TypeError, ValueError) as error:
        raise ExtractionError(f"not numeric ({error})") from error
    if any(array.ndim != 1 or array.size != arrays[0].size for array in arrays):
        raise ExtractionError("time and signals must be 1-D and of equal length")
    if arrays[0].size < 2:
        raise ExtractionError("fewer than two samples")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ExtractionError("non-finite sample")
    time = arrays[0]
    if np.any(np.diff(time) < 0):
        raise ExtractionError("time goes backwards")
    if time[-1] <= time[0]:
        raise ExtractionError("time does not advance")
    return arrays if signals else arrays[0]
