# ------------------------------------------------------------------------------
#  tune_post.py   Tuning span, buffered swing and tank excursion
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from troq import waveform  # noqa: E402

T_FIRST   = 15e-9
STEP      = 12e-9
MEASURED  = 5e-9
CONTROLS  = (0.2, 0.6, 1.0)
BANDS     = range(8)
CENTRE    = 2.43e9
OUTSIDE   = ("vdd", 0.0)  # band 7 after its three controls
TANKS     = ("v(xdut.tip)", "v(xdut.tin)", "v(xdut.tqp)", "v(xdut.tqn)")
COLUMNS   = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", *TANKS, "v(vdd)"]


def contiguous_span(intervals, centre):
    """The union of overlapping (low, high) intervals that holds centre."""
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= centre <= high:
            return low, high
    raise waveform.ExtractionError(f"no band covers {centre / 1e9:.3f} GHz: {merged}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    steps = len(BANDS) * len(CONTROLS)
    t_stop = T_FIRST + (steps + len(OUTSIDE)) * STEP
    table = waveform.read_table(os.path.join(folder, "tune_run.txt"), COLUMNS, t_stop=t_stop)
    t = table["time"]
    i_out = table["v(out_ip)"] - table["v(out_in)"]
    q_out = table["v(out_qp)"] - table["v(out_qn)"]

    frequencies, swings, excursion = {}, [], 0.0
    for band in BANDS:
        for index, control in enumerate(CONTROLS):
            stop = T_FIRST + (band * len(CONTROLS) + index + 1) * STEP
            start = stop - MEASURED
            frequencies[band, control] = waveform.frequency(t, i_out, start, stop, min_cycles=8)
            swings.append(min(waveform.peak_to_peak(t, i_out, start, stop),
                              waveform.peak_to_peak(t, q_out, start, stop)))
            inside = (t >= start) & (t <= stop)
            for tank in TANKS:
                excursion = max(excursion, abs(table[tank][inside] - table["v(vdd)"][inside]).max())

    # per band
    intervals = []
    for band in BANDS:
        values = [frequencies[band, control] for control in CONTROLS]
        if not values[0] < values[1] < values[2]:
            print(f"tune_post: band {band} is not monotonic in VTUNE: {values}")
        intervals.append((min(values), max(values)))
        print(f"band{band}_lo_ghz = {min(values) / 1e9:.4f}")
        print(f"band{band}_hi_ghz = {max(values) / 1e9:.4f}")

    # band 7 from 0 V to VDD
    sweep = [frequencies[7, 0.2], frequencies[7, 0.6], frequencies[7, 1.0]]
    for index in range(len(OUTSIDE)):
        stop = T_FIRST + (steps + index + 1) * STEP
        sweep.append(waveform.frequency(t, i_out, stop - MEASURED, stop, min_cycles=8))
    ordered = [sweep[4], *sweep[:3], sweep[3]]
    print(f"band7_vtune0_ghz = {ordered[0] / 1e9:.4f}")
    print(f"band7_vtunevdd_ghz = {ordered[-1] / 1e9:.4f}")
    print(f"monotonic_0_to_vdd = {int(all(a < b for a, b in zip(ordered, ordered[1:])))}")

    low, high = contiguous_span(intervals, CENTRE)
    print(f"span_lo_ghz = {low / 1e9:.4f}")
    print(f"span_hi_ghz = {high / 1e9:.4f}")
    print(f"vpp_min_mv = {1e3 * waveform.worst(swings, bad=min):.1f}")
    print(f"excursion_mv = {1e3 * excursion:.1f}")


if __name__ == "__main__":
    try:
        main()
    except waveform.ExtractionError as error:
        sys.exit(f"tune_post: {error}")
