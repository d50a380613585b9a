# ------------------------------------------------------------------------------
#  quad_post.py   Quadrature error at every band code and control
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from troq import steps, waveform  # noqa: E402

FIRST      = 10e-9    # point 0, from the start
ENTRY      = 6e-9     # first point of each other band
PITCH      = 4e-9     # the others
MEASURED   = 2.5e-9
MIN_CYCLES = 4
CONTROLS   = (0.2, 0.6, 1.0)
COLUMNS    = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "v(vtune)", "v(b2)", "v(b1)", "v(b0)"]


def points():
    """(band, control) in run order: controls up in even bands, down in odd ones."""
    order = []
    for band in range(8):
        order += [(band, control) for control in (CONTROLS if band % 2 == 0 else CONTROLS[::-1])]
    return order


def lengths(order):
    """Length of each point, as the deck sets them."""
    return [FIRST] + [ENTRY if band != previous else PITCH
                      for (band, _), (previous, _) in zip(order[1:], order[:-1])]


def error_deg(lag):
    """|lag - 90| with the lag folded into (-180, 180]."""
    return abs((lag - 90.0 + 180.0) % 360.0 - 180.0)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    order = points()
    spans = steps.windows(lengths(order), MEASURED)
    table = waveform.read_table(os.path.join(folder, "quad_run.txt"), COLUMNS, t_stop=spans[-1][1])
    t = table["time"]
    i_out = table["v(out_ip)"] - table["v(out_in)"]
    q_out = table["v(out_qp)"] - table["v(out_qn)"]

    errors = []
    for (band, control), (start, stop) in zip(order, spans):
        steps.check_point(table, start, stop, band, control, vdd)
        lag = waveform.phase_lag_deg(t, i_out, q_out, start, stop, min_cycles=MIN_CYCLES)
        frequency = waveform.frequency(t, i_out, start, stop, min_cycles=MIN_CYCLES)
        name = f"b{band}_v{round(10 * control):02d}"
        print(f"{name}_lag_deg = {lag:.3f}")
        print(f"{name}_f_ghz = {frequency / 1e9:.5f}")
        errors.append(error_deg(lag))

    print(f"err_deg = {waveform.worst(errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except waveform.ExtractionError as error:
        sys.exit(f"quad_post: {error}")
