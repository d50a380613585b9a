# ------------------------------------------------------------------------------
#  core_post.py   Quadrature of the drawn core at every band code
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from troq import waveform  # noqa: E402

FIRST      = 12e-9     # band 0, from the start
PITCH      = 6e-9      # bands 1 to 7
BANDS      = 8
MEASURED   = 4e-9      # last part of each band
MIN_CYCLES = 6
COLUMNS    = ["v(tip)", "v(tin)", "v(tqp)", "v(tqn)", "v(b2)", "v(b1)", "v(b0)"]


def windows():
    """(band, start, stop) of each measured window, as the deck steps the bits."""
    ends = [FIRST + PITCH * band for band in range(BANDS)]
    return [(band, end - MEASURED, end) for band, end in enumerate(ends)]


def error_deg(lag):
    """|lag - 90| with the lag folded into (-180, 180]."""
    return abs((lag - 90.0 + 180.0) % 360.0 - 180.0)


def check_code(table, band, start, stop, vdd):
    """The band bits must hold the code over the whole window."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    for bit in range(3):
        level = vdd * ((band >> bit) & 1)
        values = table[f"v(b{bit})"][inside]
        if values.size == 0 or abs(values.max() - level) > 0.1 * vdd or abs(values.min() - level) > 0.1 * vdd:
            raise waveform.ExtractionError(f"band {band}: B{bit} is not at {level:.2f} V in its window")


def measure(path, vdd):
    """Lag of Q behind I and frequency for every band, in band order."""
    table = waveform.read_table(path, COLUMNS, t_stop=windows()[-1][2])
    t = table["time"]
    i_tank = table["v(tip)"] - table["v(tin)"]
    q_tank = table["v(tqp)"] - table["v(tqn)"]
    results = []
    for band, start, stop in windows():
        check_code(table, band, start, stop, vdd)
        lag = waveform.phase_lag_deg(t, i_tank, q_tank, start, stop, min_cycles=MIN_CYCLES)
        frequency = waveform.frequency(t, i_tank, start, stop, min_cycles=MIN_CYCLES)
        results.append((band, lag, frequency))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    results = measure(os.path.join(folder, "core_run.txt"), vdd)
    for band, lag, frequency in results:
        print(f"b{band}_lag_deg = {lag:.3f}")
        print(f"b{band}_f_ghz = {frequency / 1e9:.5f}")
    print(f"err_deg = {waveform.worst([error_deg(lag) for _, lag, _ in results]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except waveform.ExtractionError as error:
        sys.exit(f"core_post: {error}")
