# ------------------------------------------------------------------------------
#  startup_post.py   Settling from the enable edge, NB, power-down, stress
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
from tank_devices import COLUMNS as DEVICE_COLUMNS, TANK_DEVICES  # noqa: E402
from troq import stress, waveform  # noqa: E402

T_ENABLE     = 3e-9
T_SEED       = 4e-9            # first charge of every start, 1 ns after EN
T_STOP       = 54e-9
FINAL        = 10e-9           # where the sequence and NB's final value are read
FINAL_CYCLES = 16              # band 7 at ff_hot runs near 2.1 GHz, 21 periods in FINAL
MAX_ERROR    = 10.0            # degrees from 90 that still count as Q lagging I
NB_BAND      = 0.01            # of NB's final value
RESIDUE      = 0.5e-9          # read before the first charge
SEED_LAG     = (0.5e-9, 2.0e-9)   # after the first charge, three periods or more around 1 ns after the seed
SEED_CYCLES  = 3
RUNS         = ("run1", "run2", "run3", "run4")
TANKS        = ("v(xdut.tip)", "v(xdut.tin)", "v(xdut.tqp)", "v(xdut.tqn)")
COLUMNS      = sorted({"i(vsup)", "v(xdut.nb)", *TANKS, *DEVICE_COLUMNS})


def seed_figures(t, tank_i, tank_q, frequency):
    """Amplitude that the enable edge leaves on each tank before the seed, and the lag of Q
    behind I just after it, both fitted at the run's final frequency, because the cores
    are not yet locked to each other there."""
    residue = [waveform.peak_to_peak(t, tank, T_SEED - RESIDUE, T_SEED) / 2 for tank in (tank_i, tank_q)]
    start, stop = T_SEED + SEED_LAG[0], T_SEED + SEED_LAG[1]
    periods = math.floor((stop - start) * frequency)
    if periods < SEED_CYCLES:
        raise waveform.ExtractionError(f"{periods} periods of {frequency:.4g} Hz after the seed")
    stop = start + periods / frequency
    if t[-1] < stop:
        raise waveform.ExtractionError(f"the record ends at {t[-1]:.4g} s, inside the seed window")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 8 * periods:
        raise waveform.ExtractionError("too few samples after the seed")
    signals = np.column_stack([tank_i[inside], tank_q[inside]])
    phasors = waveform.harmonics(t[inside], signals, frequency, 1, origin=0.0)[0]
    swing = np.ptp(signals, axis=0) / 2
    if not np.all((swing > 0) & (np.abs(phasors) >= waveform.MIN_FUNDAMENTAL * swing)):
        raise waveform.ExtractionError("a tank has no clear fundamental after the seed")
    lag = math.degrees(np.angle(phasors[0]) - np.angle(phasors[1]))
    return residue, 180.0 - (180.0 - lag) % 360.0


def measure(path):
    table = waveform.read_table(path, COLUMNS, t_stop=T_STOP)
    t = table["time"]
    tank_i = table["v(xdut.tip)"] - table["v(xdut.tin)"]
    tank_q = table["v(xdut.tqp)"] - table["v(xdut.tqn)"]

    lag = waveform.phase_lag_deg(t, tank_i, tank_q, T_STOP - FINAL, T_STOP, min_cycles=FINAL_CYCLES)
    if abs(lag - 90.0) > MAX_ERROR:
        raise waveform.ExtractionError(f"{path}: ends with Q lagging I by {lag:.1f} degrees")
    settle = max(waveform.settle_time(t, tank, T_ENABLE) for tank in (tank_i, tank_q))

    frequency = waveform.frequency(t, tank_i, T_STOP - FINAL, T_STOP, min_cycles=FINAL_CYCLES)
    residue, seed_lag = seed_figures(t, tank_i, tank_q, frequency)

    # NB after the edge
    nb = table["v(xdut.nb)"]
    final = nb[t >= T_STOP - FINAL].mean()
    outside = np.flatnonzero((t >= T_ENABLE) & (np.abs(nb - final) > NB_BAND * final))
    nb_settle = (t[outside[-1]] - T_ENABLE) if outside.size else 0.0
    nb_step = np.abs(nb[t >= T_ENABLE] - final).max()
    nb_offset = final - nb[(t >= 1e-9) & (t <= T_ENABLE - 0.5e-9)].mean()   # the enable kick not yet returned

    # power-down, EN low
    idle = (t >= 1e-9) & (t <= T_ENABLE - 0.5e-9)
    power_down = -np.trapezoid(table["i(vsup)"][idle], t[idle]) / (t[idle][-1] - t[idle][0])

    # whole run, enable edge included
    excursion = max(np.abs(table[tank] - table["v(vdd)"]).max() for tank in TANKS)
    worst = stress.worst_voltage(table, TANK_DEVICES)
    return {"settle": settle - T_ENABLE, "residue": residue, "seed_lag": seed_lag, "lag": lag,
            "nb_settle": nb_settle, "nb_step": nb_step, "nb_offset": nb_offset,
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
        print(f"{name}_residue_i_mv = {1e3 * results[-1]['residue'][0]:.3f}")
        print(f"{name}_residue_q_mv = {1e3 * results[-1]['residue'][1]:.3f}")
        print(f"{name}_lag_seed_deg = {results[-1]['seed_lag']:.1f}")
        print(f"{name}_lag_final_deg = {results[-1]['lag']:.1f}")
        print(f"{name}_dev_vmax_v = {results[-1]['stress'].volts:.4f}")

    def worst(key, scale):
        return scale * waveform.worst([result[key] for result in results])

    print(f"settle_ns = {worst('settle', 1e9):.2f}")
    print(f"residue_mv = {1e3 * waveform.worst([max(result['residue']) for result in results]):.3f}")
    print(f"nb_settle_ns = {worst('nb_settle', 1e9):.2f}")
    print(f"nb_step_mv = {worst('nb_step', 1e3):.2f}")
    offset = max((result["nb_offset"] for result in results), key=abs)
    print(f"nb_offset_mv = {1e3 * offset:.2f}")
    print(f"pd_ua = {worst('power_down', 1e6):.3f}")
    print(f"excursion_mv = {worst('excursion', 1e3):.1f}")
    top = max(range(len(RUNS)), key=lambda index: results[index]["stress"].volts)
    print(f"dev_vmax_v = {results[top]['stress'].volts:.4f}")
    print(f"worst device: {results[top]['stress'].device} ({results[top]['stress'].pair}) "
          f"in {RUNS[top]} at {results[top]['stress'].time * 1e9:.3f} ns")


if __name__ == "__main__":
    main()
