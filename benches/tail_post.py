# ------------------------------------------------------------------------------
#  tail_post.py   Tail currents of each band against their design
# ------------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from troq import waveform  # noqa: E402

STOP     = 8e-9
MEASURED = 4e-9
UNIT_W   = 8e-6      # one tail unit, 8u/1u
UNIT_A   = 50e-6     # a unit at the bench's 50 uA reference
BANDS    = range(8)
TAILS    = {"xci": "troq_lc_core", "xcq": "troq_lc_core", "xki": "troq_coupler", "xkq": "troq_coupler"}
SIZE     = {"": 1e-6, "u": 1e-6, "n": 1e-9, "m": 1e-3}


class TailError(ValueError):
    """A cell or table that cannot give the tail figures."""


def groups(prefix, cell_text):
    """(drain, source, units, bit) of each NB-gated group of a tail cell, bit None for the base.

    The nets carry the instance prefix, as the extracted core names them."""
    found = []
    for line in cell_text.splitlines():
        words = line.split(";")[0].split()
        if len(words) < 6 or not words[0].upper().startswith("XMT") or words[2].upper() != "NB":
            continue
        width = None
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key.lower() == "w":
                match = re.fullmatch(r"([0-9.]+)([unm]?)", value.lower())
                if not match:
                    raise TailError(f"unreadable width in: {line}")
                width = float(match[1]) * SIZE[match[2]]
        if width is None:
            raise TailError(f"no width in: {line}")
        units = width / UNIT_W
        if abs(units - round(units)) > 1e-6:
            raise TailError(f"{words[0]} is not a whole number of units: {line}")
        suffix = words[0][3:]
        bit = int(suffix) if suffix else None
        found.append((f"{prefix}_{words[1].lower()}", f"{prefix}_{words[3].lower()}", int(round(units)), bit))
    if not found or sum(1 for group in found if group[3] is None) != 1:
        raise TailError(f"{prefix}: expected one base group and its segments, found {found}")
    return found


def probe(drain, source):
    """The saved column of a group, named as layout/merge_parallel.py names it."""
    low, high = sorted((drain, source))
    return f"@n.xdut.xcore.xnb_{low}_{high}.nsg13_lv_nmos[ids]"


def ratios(table, tails, band, unit_amps):
    """Mean tail current over whole periods of the I tank over its design, by tail."""
    t = table["time"]
    tank = table["v(xdut.tip)"] - table["v(xdut.tin)"]
    edges = waveform.crossings(t, tank, 0.0)
    edges = edges[(edges >= STOP - MEASURED) & (edges <= STOP)]
    if edges.size < 3:
        raise waveform.ExtractionError(f"band {band}: the I tank is not running in the last {MEASURED * 1e9:g} ns")
    inside = (t >= edges[0]) & (t <= edges[-1])

    result = {}
    for name, members in tails.items():
        current, design = 0.0, 0
        for drain, source, units, bit in members:
            values = table[probe(drain, source)][inside]
            current += abs(np.trapezoid(values, t[inside]) / (t[inside][-1] - t[inside][0]))
            if bit is None or (band >> bit) & 1:
                design += units
        result[name] = current / (design * unit_amps)
    return result


def worst(results):
    """The (band, tail, ratio) farthest from 1 of results."""
    if not results:
        raise TailError("no tail ratios")
    return max(results, key=lambda result: abs(result[2] - 1.0))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    texts = {}
    tails = {}
    for prefix, cell in TAILS.items():
        if cell not in texts:
            with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
                texts[cell] = handle.read()
        tails[prefix] = groups(prefix, texts[cell])
    columns = ["v(xdut.tip)", "v(xdut.tin)"] + [probe(d, s) for members in tails.values() for d, s, _, _ in members]

    results = []
    for band in BANDS:
        table = waveform.read_table(os.path.join(folder, f"tail_b{band}.txt"), columns, t_stop=STOP)
        for name, ratio in ratios(table, tails, band, UNIT_A).items():
            print(f"b{band}_{name}_ratio = {ratio:.4f}")
            results.append((band, name, ratio))
    band, name, ratio = worst(results)
    print(f"err_pct = {100 * abs(ratio - 1.0):.3f}")
    print(f"worst tail: {name} at band {band}, {ratio:.4f} of its design current")


if __name__ == "__main__":
    try:
        main()
    except (TailError, waveform.ExtractionError, OSError, KeyError) as error:
        sys.exit(f"tail_post: {error}")
