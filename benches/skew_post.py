# ------------------------------------------------------------------------------
#  skew_post.py   Quadrature sensitivity to capacitance on the I tank
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from troq import waveform  # noqa: E402

T_STOP     = 27e-9
POINTS     = ((0, 15e-9), (3, 27e-9))   # band and end of its point
MEASURED   = 5e-9
MIN_CYCLES = 8
RAMP       = (0.5e-9, 2.5e-9)           # around the 1 V ramp of the measured capacitor
COLUMNS    = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "v(b1)", "v(b0)", "i(vskm)", "v(skm)"]


def lags(path, vdd):
    """Lag of Q behind I at the end of each point."""
    table = waveform.read_table(path, COLUMNS, t_stop=T_STOP)
    t = table["time"]
    i_out = table["v(out_ip)"] - table["v(out_in)"]
    q_out = table["v(out_qp)"] - table["v(out_qn)"]
    result = {}
    for band, stop in POINTS:
        start = stop - MEASURED
        inside = (t >= start) & (t <= stop)
        for bit in (0, 1):
            want = vdd if (band >> bit) & 1 else 0.0
            if np.abs(table[f"v(b{bit})"][inside] - want).max() > 0.25 * vdd:
                raise waveform.ExtractionError(f"{path}: B{bit} is not at {want:.2f} V at band {band}")
        result[band] = waveform.phase_lag_deg(t, i_out, q_out, start, stop, min_cycles=MIN_CYCLES)
    return result, table


def capacitance(table):
    """Charge into the ramped capacitor over its voltage step, in farads."""
    t = table["time"]
    inside = (t >= RAMP[0]) & (t <= RAMP[1])
    if np.count_nonzero(inside) < 3:
        raise waveform.ExtractionError("too few samples on the capacitance ramp")
    charge = -np.trapezoid(table["i(vskm)"][inside], t[inside])
    step = table["v(skm)"][inside][-1] - table["v(skm)"][inside][0]
    if step < 0.5:
        raise waveform.ExtractionError(f"capacitance ramp steps {step:.3f} V, not 1 V")
    return charge / step


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    reference, _ = lags(os.path.join(folder, "skew_run1.txt"), vdd)
    skewed, table = lags(os.path.join(folder, "skew_run2.txt"), vdd)
    added = capacitance(table)
    if not 5e-15 < added < 20e-15:
        raise waveform.ExtractionError(f"added capacitance reads {added * 1e15:.2f} fF, not about 10 fF")

    changes = []
    for band, _ in POINTS:
        change = (skewed[band] - reference[band] + 180.0) % 360.0 - 180.0
        changes.append(abs(change))
        print(f"b{band}_lag_ref_deg = {reference[band]:.3f}")
        print(f"b{band}_lag_skew_deg = {skewed[band]:.3f}")
    print(f"added_ff = {added * 1e15:.3f}")
    print(f"sens_deg_per_ff = {waveform.worst(changes) / (added * 1e15):.4f}")


if __name__ == "__main__":
    try:
        main()
    except waveform.ExtractionError as error:
        sys.exit(f"skew_post: {error}")
