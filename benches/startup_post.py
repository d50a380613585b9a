# ------------------------------------------------------------------------------
#  startup_post.py   Settling from the enable edge, NB and power-down
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from troq import waveform  # noqa: E402

T_ENABLE  = 5e-9
T_STOP    = 100e-9
FINAL     = 10e-9     # where the sequence and NB's final value are read
MAX_ERROR = 10.0      # degrees from 90 that still count as Q lagging I
NB_BAND   = 0.01      # of NB's final value
RUNS      = ("run1", "run2", "run3", "run4")
COLUMNS   = ["v(xdut.tip)", "v(xdut.tin)", "v(xdut.tqp)", "v(xdut.tqn)", "v(xdut.nb)", "i(vsup)"]


def measure(path):
    table = waveform.read_table(path, COLUMNS, t_stop=T_STOP)
    t = table["time"]
    tank_i = table["v(xdut.tip)"] - table["v(xdut.tin)"]
    tank_q = table["v(xdut.tqp)"] - table["v(xdut.tqn)"]

    lag = waveform.phase_lag_deg(t, tank_i, tank_q, T_STOP - FINAL, T_STOP)
    if abs(lag - 90.0) > MAX_ERROR:
        raise waveform.ExtractionError(f"{path}: ends with Q lagging I by {lag:.1f} degrees")
    settle = max(waveform.settle_time(t, tank, T_ENABLE) for tank in (tank_i, tank_q))

    # NB after the edge
    nb = table["v(xdut.nb)"]
    final = nb[t >= T_STOP - FINAL].mean()
    outside = np.flatnonzero((t >= T_ENABLE) & (np.abs(nb - final) > NB_BAND * final))
    nb_settle = (t[outside[-1]] - T_ENABLE) if outside.size else 0.0
    nb_step = np.abs(nb[t >= T_ENABLE] - final).max()

    # power-down, EN low
    idle = (t >= 1e-9) & (t <= T_ENABLE - 0.5e-9)
    power_down = -np.trapezoid(table["i(vsup)"][idle], t[idle]) / (t[idle][-1] - t[idle][0])
    return settle - T_ENABLE, nb_settle, nb_step, power_down


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results = []
    for name in RUNS:
        try:
            results.append(measure(os.path.join(folder, f"startup_{name}.txt")))
        except waveform.ExtractionError as error:
            sys.exit(f"startup_post: {name} gives no figure: {error}")
        print(f"{name}_settle_ns = {1e9 * results[-1][0]:.2f}")

    print(f"settle_ns = {1e9 * waveform.worst([r[0] for r in results]):.2f}")
    print(f"nb_settle_ns = {1e9 * waveform.worst([r[1] for r in results]):.2f}")
    print(f"nb_step_mv = {1e3 * waveform.worst([r[2] for r in results]):.2f}")
    print(f"pd_ua = {1e6 * waveform.worst([r[3] for r in results]):.3f}")


if __name__ == "__main__":
    main()
