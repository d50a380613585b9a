# ------------------------------------------------------------------------------
#  plot_osc.py   I and Q outputs of an osc run, as a PNG
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from troq import waveform  # noqa: E402

COLUMNS = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]


def main():
    parser = argparse.ArgumentParser(description="Plot the buffered I and Q outputs of an osc run.")
    parser.add_argument("table", help="osc_runN.txt written by benches/osc.sp")
    parser.add_argument("png", help="output file")
    parser.add_argument("--last", type=float, default=2e-9, help="seconds shown at the end of the run")
    arguments = parser.parse_args()

    table = waveform.read_table(arguments.table, COLUMNS)
    t = table["time"]
    shown = t >= t[-1] - arguments.last
    i_out = table["v(out_ip)"] - table["v(out_in)"]
    q_out = table["v(out_qp)"] - table["v(out_qn)"]

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(1e9 * t[shown], 1e3 * i_out[shown], label="I (OUT_IP - OUT_IN)")
    axis.plot(1e9 * t[shown], 1e3 * q_out[shown], label="Q (OUT_QP - OUT_QN)")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential output (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
