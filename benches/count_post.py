# ------------------------------------------------------------------------------
#  count_post.py   Count error of the test-mode runs
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from troq import steps, waveform  # noqa: E402
from troq.waveform import ExtractionError  # noqa: E402

BAND_RUNS  = ("lo", "hi")
OUTCOME    = ["out_ip", "out_in", "div4", "test", "window", "done", "err", "count", "stop"]
COLUMNS    = OUTCOME + ["vtune", "b2", "b1", "b0", "band", "control"]

READ_BEFORE = 1e-9    # results are read this long before TEST falls
CHECK_SPAN  = 20e-9   # DIV4 is checked over this span before the window
MIN_DIV4    = 8       # least DIV4 periods in that span
LOGIC_TOL   = 0.1     # bridge output levels are 0 and 1 V, unknown is 0.5 V
HYSTERESIS  = 0.05    # of the swing, for the crossings


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def read_run(path, columns=COLUMNS):
    """One run's table, checked against its planned end in the column stop."""
    table = waveform.read_table(path, columns)
    planned = table["stop"]
    if np.ptp(planned) != 0:
        raise ExtractionError(f"{path}: column stop is not constant")
    if table["time"][-1] < planned[0] * (1 - waveform.TIME_TOLERANCE):
        raise ExtractionError(
            f"{path}: run ends at {table['time'][-1]:.6g} s, before its planned end "
            f"{planned[0]:.6g} s (truncated)")
    return table


def logic(value, name):
    """A bridge output as 0 or 1. An unknown output reads 0.5 V and fails."""
    for level in (0, 1):
        if abs(value - level) <= LOGIC_TOL:
            return level
    raise ExtractionError(f"{name} reads {value:.3f} V, neither 0 nor 1 (unknown output)")


def outcome(table):
    """TEST's rise, and DONE, ERR and COUNT just before TEST falls (or at the end)."""
    t, test = table["time"], table["test"]
    level = (test.max() + test.min()) / 2
    if test.max() - test.min() < 0.5:
        raise ExtractionError("TEST never switches")
    band = HYSTERESIS * np.ptp(test)
    rises = waveform.crossings(t, test, level, hysteresis=band)
    if rises.size != 1:
        raise ExtractionError(f"TEST rises {rises.size} times, not once")
    try:
        falls = waveform.crossings(t, test, level, rising=False, hysteresis=band)
    except ExtractionError:
        falls = np.empty(0)
    falls = falls[falls > rises[0]]
    read_at = falls[0] - READ_BEFORE if falls.size else t[-1]

    done = logic(np.interp(read_at, t, table["done"]), "DONE")
    err = logic(np.interp(read_at, t, table["err"]), "ERR")
    value = np.interp(read_at, t, table["count"])
    if abs(value - round(value)) > LOGIC_TOL:
        raise ExtractionError(f"COUNT reads {value:.3f}, not a whole number (unknown bit)")
    return rises[0], read_at, done, err, int(round(value))


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def window_edges(table, t_from, t_to):
    """Opening and closing times of the counter's window flag, exactly one each."""
    t, flag = table["time"], table["window"]
    try:
        opens = waveform.crossings(t, flag, 0.5)
        closes = waveform.crossings(t, flag, 0.5, rising=False)
    except ExtractionError as error:
        raise ExtractionError(f"no whole window ({error})") from None
    opens = opens[(opens > t_from) & (opens < t_to)]
    closes = closes[(closes > t_from) & (closes < t_to)]
    if opens.size != 1 or closes.size != 1 or not opens[0] < closes[0]:
        raise ExtractionError(f"{opens.size} window openings and {closes.size} closings, not one each")
    return opens[0], closes[0]


def div4_periods(table, t_open):
    """DIV4 periods checked before the window. Each must hold exactly four VCO periods."""
    t = table["time"]
    start = t_open - CHECK_SPAN
    if start < t[0]:
        raise ExtractionError("the record starts less than 20 ns before the window")
    inside = (t >= start) & (t <= t_open)
    vco = table["out_ip"] - table["out_in"]
    div4 = table["div4"]

    swing = np.ptp(div4[inside])
    if swing < 0.5:
        raise ExtractionError(f"DIV4 swings {swing:.3f} V before the window")
    level = (div4[inside].max() + div4[inside].min()) / 2
    div4_edges = waveform.crossings(t[inside], div4[inside], level, hysteresis=HYSTERESIS * swing)
    vco_edges = waveform.crossings(t[inside], vco[inside], 0.0,
                                   hysteresis=HYSTERESIS * np.ptp(vco[inside]))
    if div4_edges.size - 1 < MIN_DIV4:
        raise ExtractionError(f"{div4_edges.size - 1} DIV4 periods before the window, fewer than {MIN_DIV4}")

    inner = np.diff(np.searchsorted(vco_edges, div4_edges))
    if np.any(inner != 4):
        bad = int(np.flatnonzero(inner != 4)[0])
        raise ExtractionError(
            f"DIV4 period at {div4_edges[bad] * 1e9:.3f} ns holds {inner[bad]} VCO periods, not 4")
    return inner.size


def setting(table, t_from, t_to, vdd):
    """The run's stated band and control, checked against VTUNE and B[2:0] over [t_from, t_to]."""
    for name in ("band", "control"):
        if np.ptp(table[name]) != 0:
            raise ExtractionError(f"column {name} is not constant")
    band, control = int(round(table["band"][0])), float(table["control"][0])
    if band != table["band"][0] or band not in range(8):
        raise ExtractionError(f"band {table['band'][0]} is not a band code")
    pins = {"time": table["time"], "v(vtune)": table["vtune"],
            **{f"v(b{bit})": table[f"b{bit}"] for bit in range(3)}}
    steps.check_point(pins, t_from, t_to, band, control, vdd)
    return band, control


def band_run(table, vdd):
    """Count, VCO frequency and count error of a run that must give a count."""
    t_test, read_at, done, err, count = outcome(table)
    if not done or err:
        raise ExtractionError(f"ended with DONE {done} ERR {err} COUNT {count}, not a count")
    t_open, t_close = window_edges(table, t_test, read_at)
    band, control = setting(table, t_open, t_close, vdd)
    checked = div4_periods(table, t_open)

    vco = table["out_ip"] - table["out_in"]
    frequency = waveform.frequency(table["time"], vco, t_open, t_close)
    periods = frequency * (t_close - t_open)
    return {
        "band": band,
        "control": control,
        "count": count,
        "frequency": frequency,
        "periods": periods,
        "window": t_close - t_open,
        "checked": checked,
        "error": abs(count - periods / 4),
    }


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def main(folder, vdd):
    failures, errors, figures = [], [], []

    for name in BAND_RUNS:
        try:
            result = band_run(read_run(os.path.join(folder, f"count_{name}.txt")), vdd)
        except ExtractionError as error:
            failures.append(f"run {name}: {error}")
            continue
        print(f"run {name}: band {result['band']} at {result['control']:g} V, COUNT {result['count']}, "
              f"{result['periods']:.2f} VCO periods in {result['window'] * 1e9:.2f} ns, "
              f"DIV4 valid over {result['checked']} periods")
        figures += [(f"band_{name}", f"{result['band']}"),
                    (f"vtune_{name}_v", f"{result['control']:g}"),
                    (f"count_{name}", f"{result['count']}"),
                    (f"f_{name}_ghz", f"{result['frequency'] / 1e9:.5f}")]
        errors.append(result["error"])

    for name, value in figures:
        print(f"{name} = {value}")
    if failures:
        sys.exit("count_post: err_counts is not printed\n  " + "\n  ".join(failures))
    print(f"err_counts = {waveform.worst(errors):.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.2")))
