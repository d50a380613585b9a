#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  make_datasheet_plots.py   Datasheet curves from a signoff run
# ------------------------------------------------------------------------------

import argparse
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from troq import runs  # noqa: E402
from troq.runs import RunError  # noqa: E402

CONTROLS  = (0.2, 0.6, 1.0)
BANDS     = range(8)
RANGE_GHZ = (2.36, 2.50)
SIZE      = (5.6, 3.2)
DPI       = 90


def save(figure, path):
    """PNG in a 256-colour palette, which keeps a line plot near 20 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)


def quad_points(run, corner):
    names = {(band, control): f"b{band}_v{int(round(control * 10)):02d}_f_ghz"
             for band in BANDS for control in CONTROLS}
    figures = runs.bench_figures(run, "quad", corner, list(names.values()))
    return {key: figures[name] for key, name in names.items()}


def tuning_plot(run, corners, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.axhspan(*RANGE_GHZ, color="0.85", label="2.36 to 2.50 GHz")
    styles = {corners[0]: dict(linestyle="-", marker="o", markersize=3)}
    for corner in corners[1:]:
        styles[corner] = dict(linestyle="--", linewidth=0.8)
    for corner in corners:
        points = quad_points(run, corner)
        for band in BANDS:
            colour = plt.cm.viridis(band / 7)
            label = f"band {band}" if corner == corners[0] else None
            axis.plot(CONTROLS, [points[band, control] for control in CONTROLS], color=colour,
                      label=label, **styles[corner])
    axis.set_xlabel("VTUNE (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"solid {corners[0]}, dashed {', '.join(corners[1:])}", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    save(figure, path)


def mismatch_plot(run, path, row="quad_error_mismatch"):
    found = runs.samples(runs.read_values(os.path.join(run, "spec", "values.csv")), row)
    if not found:
        raise RunError(f"{run}: no mismatch samples of {row}")
    numbers = sorted(found)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.bar(numbers, [found[n] for n in numbers], color="tab:blue")
    axis.axhline(3.0, color="tab:red", linewidth=1, label="limit, 3 deg")
    axis.axhline(1.0, color="tab:orange", linewidth=1, linestyle="--", label="stretch, 1 deg")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("quadrature error (deg)")
    axis.set_xticks(numbers if len(numbers) <= 20 else numbers[::10])
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a signoff run.")
    parser.add_argument("--run", default="build/signoff/troq")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot",
                        help="the first drawn solid, the others dashed")
    parser.add_argument("--folder", default="doc")
    arguments = parser.parse_args(argv)

    corners = arguments.corners.split(",")
    try:
        tuning_plot(arguments.run, corners, os.path.join(arguments.folder, "tuning.png"))
        mismatch_plot(arguments.run, os.path.join(arguments.folder, "quad_mismatch.png"))
    except RunError as error:
        sys.exit(f"make_datasheet_plots: {error}")
    print(f"make_datasheet_plots: tuning.png and quad_mismatch.png written to {arguments.folder}")


if __name__ == "__main__":
    main()
