# ------------------------------------------------------------------------------
#  steps.py   Windows and control checks of stepped transients
# ------------------------------------------------------------------------------

import numpy as np

from troq.waveform import ExtractionError

CONTROL_TOLERANCE = 0.005   # volts, mean of VTUNE in a window against its setting
BIT_MARGIN        = 0.25    # of VDD, a band bit away from its rail


def windows(lengths, measured):
    """(start, stop) of the measured end of each point of a stepped run, from the points' lengths."""
    lengths = np.asarray(lengths, dtype=float)
    if lengths.ndim != 1 or lengths.size < 1 or not 0 < measured <= lengths.min():
        raise ExtractionError(f"bad schedule: lengths {lengths}, measured {measured}")
    stops = np.cumsum(lengths)
    return [(float(stop - measured), float(stop)) for stop in stops]


def check_point(table, start, stop, band, control, vdd):
    """Raise unless VTUNE and B[2:0] in the window hold the point's band and control."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise ExtractionError(f"fewer than two samples in {start:.4g} to {stop:.4g} s")
    vtune = table["v(vtune)"][inside].mean()
    if abs(vtune - control) > CONTROL_TOLERANCE:
        raise ExtractionError(f"VTUNE is {vtune:.4f} V in {start:.4g} to {stop:.4g} s, "
                              f"not {control:.4f} V (deck and post disagree)")
    for bit in range(3):
        values = table[f"v(b{bit})"][inside]
        want = vdd if (band >> bit) & 1 else 0.0
        if np.abs(values - want).max() > BIT_MARGIN * vdd:
            raise ExtractionError(f"B{bit} is not at {want:.2f} V in {start:.4g} to {stop:.4g} s "
                                  f"(deck and post disagree on band {band})")
