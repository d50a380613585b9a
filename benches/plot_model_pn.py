# ------------------------------------------------------------------------------
#  plot_model_pn.py   Model phase-noise estimate against offset, as a PNG
# ------------------------------------------------------------------------------

import argparse

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT   = -108    # dBc/Hz at 1 MHz, the specification's
STRETCH = -112


def main():
    parser = argparse.ArgumentParser(description="Plot the model's phase-noise estimate of one corner.")
    parser.add_argument("table", help="model_pn_curve.txt written by benches/model_bench.py")
    parser.add_argument("png", help="output file")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    table = np.loadtxt(arguments.table, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise SystemExit(f"{arguments.table}: not a table of offset and phase noise")
    offset, noise = table[:, 0], table[:, 1]

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.semilogx(offset, noise, label=f"model estimate, {arguments.corner}")
    axis.plot([1e6], [LIMIT], "v", color="tab:red", label="limit at 1 MHz")
    axis.plot([1e6], [STRETCH], "v", color="tab:orange", label="stretch at 1 MHz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
