# ------------------------------------------------------------------------------
#  osc_post.py   Quadrature, swing and supply current of the osc runs
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from troq import waveform  # noqa: E402

WINDOW       = 10e-9     # measured at the end of each run
MIN_VPP      = 0.400     # buffered swing, differential
MAX_ERROR    = 3.0       # degrees from 90
REPLICA_AMPS = 1e-3      # current in the bench's load replica
RUNS         = (("run1", 0.2, 40e-9), ("run2", 0.6, 40e-9), ("run3", 1.0, 40e-9))
COLUMNS      = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "i(vsup)", "v(rrep)"]


def measure(path, vdd, t_stop):
    table = waveform.read_table(path, COLUMNS, t_stop=t_stop)
    t = table["time"]
    start, stop = t_stop - WINDOW, t_stop
    i_out = table["v(out_ip)"] - table["v(out_in)"]
    q_out = table["v(out_qp)"] - table["v(out_qn)"]

    # mean over whole periods of I
    edges = waveform.crossings(t, i_out, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise waveform.ExtractionError(f"{path}: I output not running at the end")
    inside = (t >= edges[0]) & (t <= edges[-1])

    def mean(values):
        return np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0])

    # 1 dB settling of both outputs, from the start
    settle = max(waveform.settle_time(t, signal, 0.0) for signal in (i_out, q_out))

    load = mean(table["v(rrep)"]) / REPLICA_AMPS
    outputs = ("v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)")
    return {
        "frequency": waveform.frequency(t, i_out, start, stop),
        "lag": waveform.phase_lag_deg(t, i_out, q_out, start, stop),
        "vpp_i": waveform.peak_to_peak(t, i_out, start, stop),
        "vpp_q": waveform.peak_to_peak(t, q_out, start, stop),
        "settle": settle,
        "idd": -mean(table["i(vsup)"]),
        "ibuf": np.mean([vdd - mean(table[name]) for name in outputs]) / load,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else 1.2
    results = {}
    for name, vtune, t_stop in RUNS:
        try:
            results[name] = measure(os.path.join(folder, f"osc_{name}.txt"), vdd, t_stop)
        except waveform.ExtractionError as error:
            print(f"osc_post: {name} (VTUNE {vtune} V) gives no figure: {error}")
            results[name] = None

    points, errors = 0, []
    for name, _, t_stop in RUNS:
        result = results[name]
        if result is None:
            continue
        error = abs((result["lag"] - 90.0 + 180.0) % 360.0 - 180.0)
        errors.append(error)
        settled = result["settle"] <= t_stop - WINDOW
        if not settled:
            print(f"osc_post: {name} settles at {1e9 * result['settle']:.2f} ns, inside the measured window")
        good = settled and error <= MAX_ERROR and min(result["vpp_i"], result["vpp_q"]) >= MIN_VPP
        points += good
        print(f"{name}_f_ghz = {result['frequency'] / 1e9:.5f}")
        print(f"{name}_lag_deg = {result['lag']:.3f}")
        print(f"{name}_vpp_mv = {1e3 * min(result['vpp_i'], result['vpp_q']):.1f}")
        print(f"{name}_settle_ns = {1e9 * result['settle']:.2f}")

    print(f"quad_points = {points}")
    if len(errors) != len(RUNS):
        sys.exit("osc_post: a run gave no figure, so err_deg, idd_ma and ibuf_ma are not printed")
    print(f"err_deg = {waveform.worst(errors):.3f}")
    print(f"idd_ma = {1e3 * waveform.worst([r['idd'] for r in results.values()]):.3f}")
    print(f"ibuf_ma = {1e3 * waveform.worst([r['ibuf'] for r in results.values()]):.4f}")


if __name__ == "__main__":
    main()
