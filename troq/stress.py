# ------------------------------------------------------------------------------
#  stress.py   Worst terminal-pair voltage of devices over a run
# ------------------------------------------------------------------------------

import collections

import numpy as np

from troq.waveform import ExtractionError

GROUND = "0"
PAIRS  = (("gs", 1, 3), ("gd", 1, 2), ("ds", 2, 3))

Stress = collections.namedtuple("Stress", "volts device pair time")


def worst_voltage(table, devices):
    """Largest |Vgs|, |Vgd| or |Vds| of any device over the whole table.

    devices holds (name, gate, drain, source) with node columns of table, or
    GROUND for a terminal on the reference node.
    """
    if "time" not in table:
        raise ExtractionError("table has no time column")
    time = np.asarray(table["time"], dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ExtractionError("table has fewer than two samples")
    devices = list(devices)
    if not devices:
        raise ExtractionError("no devices")

    # node columns
    def node(name):
        if name == GROUND:
            return np.zeros_like(time)
        if name not in table:
            raise ExtractionError(f"no column '{name}' in the table")
        values = np.asarray(table[name], dtype=float)
        if values.shape != time.shape:
            raise ExtractionError(f"column '{name}' has {values.size} samples, time has {time.size}")
        if not np.all(np.isfinite(values)):
            raise ExtractionError(f"column '{name}' holds a non-finite value")
        return values

    worst = None
    for entry in devices:
        if len(entry) != 4:
            raise ExtractionError(f"device entry {entry!r} is not (name, gate, drain, source)")
        voltages = [None, *(node(name) for name in entry[1:])]
        for pair, first, second in PAIRS:
            difference = np.abs(voltages[first] - voltages[second])
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst.volts:
                worst = Stress(float(difference[index]), entry[0], pair, float(time[index]))
    return worst
