# ------------------------------------------------------------------------------
#  startup_post.py   Settling from the enable edge, NB, power-down, stress
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
from tank_devices import COLUMNS as DEVICE_COLUMNS, TANK_DEVICES  # noqa: E402
from troq import stress, waveform  # noqa: E402

T_ENABLE  = 3e-9
T_STOP    = 44e-9
FINAL     = 10e-9     # where the sequence and NB's final value are read
FINAL_CYCLES = 16     # band 7 at ff_hot runs near 2.1 GHz, 21 periods in FINAL
MAX_ERROR = 10.0      # degrees from 90 that still count as Q lagging I
NB_BAND   = 0.01      # of NB's final value
RUNS      = ("run1", "run2", "run3", "run4")
TANKS     = ("v(xdut.tip)", "v(xdut.tin)", "v(xdut.tqp)", "v(xdut.tqn)")
COLUMNS   = sorted({"i(vsup)", "v(xdut.nb)", *TANKS, *DEVICE_COLUMNS})


def measure(path):
    table = waveform.read_table(path, COLUMNS, t_stop=T_STOP)
    t = table["time"]
    tank_i = table["v(xdut.tip)"] - table["v(xdut.tin)"]
    tank_q = table["v(xdut.tqp)"] - table["v(xdut.tqn)"]

    lag = waveform.phase_lag_deg(t, tank_i, tank_q, T_STOP - FINAL, T_STOP, min_cycles=FINAL_CYCLES)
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

    # whole run, enable edge included
    excursion = max(np.abs(table[tank] - table["v(vdd)"]).max() for tank in TANKS)
    worst = stress.worst_voltage(table, TANK_DEVICES)
    return {"settle": settle - T_ENABLE, "nb_settle": nb_settle, "nb_step": nb_step,
            "power_down": power_down, "excursion": excursion, "stress": worst}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results = []
    for name in RUNS:
        try:
            results.append(measure(os.path.join(folder, f"startup_{name}.txt")))
        except waveform.ExtractionError as error:
            sys.exit(f"startup_post: {name} gives no figure: {error}")
        print(f"{name}_settle_ns = {1e9 * results[-1]['settle']:.2f}")
        print(f"{name}_dev_vmax_v = {results[-1]['stress'].volts:.4f}")

    def worst(key, scale):
        return scale * waveform.worst([result[key] for result in results])

    print(f"settle_ns = {worst('settle', 1e9):.2f}")
    print(f"nb_settle_ns = {worst('nb_settle', 1e9):.2f}")
    print(f"nb_step_mv = {worst('nb_step', 1e3):.2f}")
    print(f"pd_ua = {worst('power_down', 1e6):.3f}")
    print(f"excursion_mv = {worst('excursion', 1e3):.1f}")
    top = max(range(len(RUNS)), key=lambda index: results[index]["stress"].volts)
    print(f"dev_vmax_v = {results[top]['stress'].volts:.4f}")
    print(f"worst device: {results[top]['stress'].device} ({results[top]['stress'].pair}) "
          f"in {RUNS[top]} at {results[top]['stress'].time * 1e9:.3f} ns")


if __name__ == "__main__":
    main()
