# ------------------------------------------------------------------------------
#  tune_post.py   Tuning span, swing, supply current, stress and park level
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
from tank_devices import COLUMNS as DEVICE_COLUMNS, TANK_DEVICES  # noqa: E402
from troq import steps, stress, waveform  # noqa: E402

FIRST      = 10e-9
PITCH      = 7e-9
MEASURED   = 4e-9
MIN_CYCLES = 6
SETTLED    = 2e-9     # the charge that sets the start at 0.2 ns overshoots for about 1 ns
CENTRE     = 2.43e9
CONTROLS   = (0.2, 0.6, 1.0)
VDD_POINT  = "vdd"
TANKS      = ("v(xdut.tip)", "v(xdut.tin)", "v(xdut.tqp)", "v(xdut.tqn)")
OUTPUTS    = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]
SUPPLY     = "i(vsup)"
PARK       = "v(xdut.vpk)"
PLATES     = {bit: [f"v(xdut.xcore.{bank}_b{bit}{side})" for bank in ("xbi", "xbq") for side in "pn"]
              for bit in range(3)}

# run order, as in the deck
POINTS = ([(0, 0.2), (0, 0.6), (7, 0.6), (7, 0.2), (7, 1.0), (0, 0.0), (0, 1.0), (0, VDD_POINT)]
          + [(band, control) for band in range(1, 7)
             for control in ((1.0, 0.2) if band % 2 else (0.2, 1.0))])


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


def supply_current(t, edges, supply, start, stop):
    """Mean current out of the supply between the first and last of edges inside [start, stop]."""
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CYCLES + 1:
        raise waveform.ExtractionError(
            f"{max(edges.size - 1, 0)} whole periods in {start:.6g} to {stop:.6g} s for the supply current")
    inside = (t >= edges[0]) & (t <= edges[-1])
    return -np.trapezoid(supply[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def off_plate_min(table, vdd):
    """Lowest voltage of any bank plate while its bit is below VDD/2."""
    lowest = []
    for bit, plates in PLATES.items():
        off = table[f"v(b{bit})"] < vdd / 2
        if off.any():
            lowest += [table[plate][off].min() for plate in plates]
    if not lowest:
        raise waveform.ExtractionError("no band bit is ever low, so no plate is off")
    return min(lowest)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    spans = steps.windows([FIRST] + [PITCH] * (len(POINTS) - 1), MEASURED)
    columns = sorted(set(OUTPUTS + ["v(vtune)", "v(b2)", "v(b1)", "v(b0)", SUPPLY, PARK] + DEVICE_COLUMNS))
    table = waveform.read_table(os.path.join(folder, "tune_run.txt"), columns, t_stop=spans[-1][1])
    t = table["time"]
    i_out = table["v(out_ip)"] - table["v(out_in)"]
    q_out = table["v(out_qp)"] - table["v(out_qn)"]
    edges = waveform.crossings(t, i_out, 0.0, hysteresis=waveform.HYSTERESIS * np.ptp(i_out))

    # each point
    frequencies, swings, currents = {}, [], {band: [] for band in range(8)}
    for (band, control), (start, stop) in zip(POINTS, spans):
        volts = vdd if control == VDD_POINT else control
        steps.check_point(table, start, stop, band, volts, vdd)
        frequencies[band, control] = waveform.frequency(t, i_out, start, stop, min_cycles=MIN_CYCLES)
        currents[band].append(supply_current(t, edges, table[SUPPLY], start, stop))
        if control in CONTROLS:
            swings.append(min(waveform.peak_to_peak(t, i_out, start, stop),
                              waveform.peak_to_peak(t, q_out, start, stop)))

    # per band
    intervals = []
    for band in range(8):
        values = [frequencies[band, control] for control in CONTROLS if (band, control) in frequencies]
        if not all(a < b for a, b in zip(values, values[1:])):
            print(f"tune_post: band {band} is not monotonic in VTUNE: {values}")
        intervals.append((min(values), max(values)))
        print(f"band{band}_lo_ghz = {min(values) / 1e9:.4f}")
        print(f"band{band}_hi_ghz = {max(values) / 1e9:.4f}")

    # band 0 from 0 V to VDD
    ordered = [frequencies[0, control] for control in (0.0, *CONTROLS, VDD_POINT)]
    print(f"band0_vtune0_ghz = {ordered[0] / 1e9:.4f}")
    print(f"band0_vtunevdd_ghz = {ordered[-1] / 1e9:.4f}")
    print(f"monotonic_0_to_vdd = {int(all(a < b for a, b in zip(ordered, ordered[1:])))}")

    low, high = contiguous_span(intervals, CENTRE)
    print(f"span_lo_ghz = {low / 1e9:.4f}")
    print(f"span_hi_ghz = {high / 1e9:.4f}")
    print(f"vpp_min_mv = {1e3 * waveform.worst(swings, bad=min):.1f}")

    # supply current, worst point of each band
    for band in range(8):
        print(f"idd_b{band}_ma = {1e3 * waveform.worst(currents[band]):.3f}")
    print(f"idd_max_ma = {1e3 * waveform.worst(sum(currents.values(), [])):.3f}")

    # whole run after the stated start, band steps included
    after = t >= SETTLED
    run = {name: values[after] for name, values in table.items()}
    excursion = max(np.abs(run[tank] - run["v(vdd)"]).max() for tank in TANKS)
    worst = stress.worst_voltage(run, TANK_DEVICES)
    print(f"off_plate_min_v = {off_plate_min(run, vdd):.4f}")
    print(f"vpk_min_v = {run[PARK].min():.4f}")
    print(f"vpk_max_v = {run[PARK].max():.4f}")
    print(f"excursion_mv = {1e3 * excursion:.1f}")
    print(f"dev_vmax_v = {worst.volts:.4f}")
    print(f"worst device: {worst.device} ({worst.pair}) at {worst.time * 1e9:.3f} ns")


if __name__ == "__main__":
    try:
        main()
    except waveform.ExtractionError as error:
        sys.exit(f"tune_post: {error}")
