#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  make_count_points.py   Count settings of each corner, benches/count_points.inc
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import textwrap
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from troq import runs  # noqa: E402
from troq.runs import RunError  # noqa: E402

TARGETS    = {"lo": 2.36, "hi": 2.50}
CONTROLS   = {"lo": 0.2, "hi": 1.0}   # tune prints band{b}_lo_ghz at 0.2 V and band{b}_hi_ghz at 1.0 V
BANDS      = range(8)
RESOLUTION = 6                        # decimals of GHz kept in a distance, so printed ties stay ties
LIMITS     = os.path.join(ROOT, "signoff", "troq.limits.toml")

HEAD = """\
*==============================================================================
* count_points.inc : count settings of each corner, generated
*==============================================================================
{source}
* Regenerate it with make count-points rather than editing it.
* At each corner the lo run counts at the band and VTUNE (0.2 or 1.0 V) whose
* tune frequency is nearest 2.36 GHz, and the hi run nearest 2.50 GHz. The
* corner is found by VDD and temperature, and a corner without a row stops the
* run. The control block below runs ahead of the deck's own and leaves
* band_lo, vt_lo, band_hi and vt_hi.
*
"""

SELECT = """\
.csparam count_supply = {vdd}

.control
{vectors}

* row of this corner
let count_temp_now = $temp
let count_hit = (abs(count_vdd - count_supply) lt 1e-3) & (abs(count_temp - count_temp_now) lt 0.5)
let count_row = -1
let count_rows = 0
let count_k = 0
while count_k < length(count_hit)
  if count_hit[count_k]
    let count_row = count_k
    let count_rows = count_rows + 1
  end
  let count_k = count_k + 1
end
if count_rows ne 1
  echo "count_points.inc: no single row for VDD $&count_supply V and $&count_temp_now C"
  quit 1
end
let band_lo = count_band_lo[count_row]
let vt_lo   = count_vt_lo[count_row]
let band_hi = count_band_hi[count_row]
let vt_hi   = count_vt_hi[count_row]
echo "count points: band $&band_lo at $&vt_lo V and band $&band_hi at $&vt_hi V"
.endc
"""


# ------------------------------------------------------------------------------
#  Choice
# ------------------------------------------------------------------------------

def nearest(frequencies, target):
    """(band, control, GHz) nearest target among the bands' 0.2 and 1.0 V points.

    frequencies is {band: (GHz at 0.2 V, GHz at 1.0 V)}. A tie goes to the lower
    frequency, which keeps DIV4 further from the counter's clock limit, then to the
    lower band code.
    """
    candidates = []
    for band, (low, high) in frequencies.items():
        candidates += [(band, CONTROLS["lo"], low), (band, CONTROLS["hi"], high)]
    if not candidates:
        raise RunError("no band frequencies")
    return min(candidates, key=lambda item: (round(abs(item[2] - target), RESOLUTION), item[2], item[0]))


def corner_frequencies(run, bench, corner):
    """{band: (GHz at 0.2 V, GHz at 1.0 V)} from one corner's post log of the tune bench."""
    names = [f"band{band}_{end}_ghz" for band in BANDS for end in ("lo", "hi")]
    figures = runs.bench_figures(run, bench, corner, names)
    path = os.path.join(run, "spec", bench, corner, "post.log")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    frequencies = {}
    for band in BANDS:
        if f"band {band} is not monotonic" in text:
            raise RunError(f"{path}: band {band} is not monotonic in VTUNE, so its ends are not "
                           "at 0.2 and 1.0 V")
        frequencies[band] = (figures[f"band{band}_lo_ghz"], figures[f"band{band}_hi_ghz"])
    return frequencies


def load_corners(path):
    """(name, vdd, temp) of every locked corner."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise RunError(f"{path}: no [[corner]]")
    return [(corner["name"], float(corner["vdd"]), float(corner["temp"])) for corner in corners]


def table(run, bench, corners):
    """One row a corner: name, vdd, temp and the lo and hi choices."""
    rows = []
    for name, vdd, temp in corners:
        frequencies = corner_frequencies(run, bench, name)
        rows.append((name, vdd, temp, nearest(frequencies, TARGETS["lo"]),
                     nearest(frequencies, TARGETS["hi"])))
    return rows


# ------------------------------------------------------------------------------
#  Include
# ------------------------------------------------------------------------------

def spice_number(value):
    """A number for compose, negative ones in parentheses, which compose would subtract."""
    text = f"{value:g}"
    return f"({text})" if value < 0 else text


def render(rows, label):
    source = f"Generated by benches/make_count_points.py from {label}."
    lines = [HEAD.format(source="\n".join("* " + line for line in textwrap.wrap(source, 76)))]
    lines.append("*   corner     VDD    temp   lo: band  VTUNE  GHz      hi: band  VTUNE  GHz\n")
    for name, vdd, temp, low, high in rows:
        lines.append(f"*   {name:<9}  {vdd:<5.2f}  {temp:<5g}      {low[0]}     {low[1]:<4.1f}   "
                     f"{low[2]:.4f}       {high[0]}     {high[1]:<4.1f}   {high[2]:.4f}\n")
    lines.append("\n")

    columns = [("count_vdd", [row[1] for row in rows]),
               ("count_temp", [row[2] for row in rows]),
               ("count_band_lo", [row[3][0] for row in rows]),
               ("count_vt_lo", [row[3][1] for row in rows]),
               ("count_band_hi", [row[4][0] for row in rows]),
               ("count_vt_hi", [row[4][1] for row in rows])]
    width = max(len(name) for name, _ in columns)
    vectors = "\n".join(f"compose {name:<{width}} values " + " ".join(f"{spice_number(v):>6}" for v in values)
                        for name, values in columns)
    lines.append(SELECT.format(vdd="{vdd}", vectors=vectors))
    return "".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Count settings of each corner from a tune run.")
    parser.add_argument("--run", required=True, help="signoff run folder with spec/BENCH/CORNER/post.log")
    parser.add_argument("--label", required=True,
                        help="the tune runs read, with their commit and netlist, for the header")
    parser.add_argument("--bench", default="tune")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--output", default=os.path.join(ROOT, "benches", "count_points.inc"))
    options = parser.parse_args(arguments)

    try:
        rows = table(options.run, options.bench, load_corners(options.limits))
    except (RunError, OSError, KeyError, ValueError) as error:
        print(f"make_count_points: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w", encoding="ascii") as handle:
        handle.write(render(rows, options.label))
    for name, _, _, low, high in rows:
        print(f"{name}: band {low[0]} at {low[1]} V ({low[2]:.4f} GHz), "
              f"band {high[0]} at {high[1]} V ({high[2]:.4f} GHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
