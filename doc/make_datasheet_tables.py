#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  make_datasheet_tables.py   Datasheet tables from a signoff run
# ------------------------------------------------------------------------------

import argparse
import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from troq import runs, steps, waveform  # noqa: E402
from troq.runs import RunError  # noqa: E402

CORE_BENCHES = ("osc", "quad", "tune", "tail", "startup", "count", "countidle", "skew")
OTHER_SOURCES = {"divider": "schematic", "model": "model", "logic": "RTL", "flow": "routed netlist"}
CONTROLS = (0.2, 0.6, 1.0)
BANDS = range(8)
SECTIONS = ("run", "rows", "core", "operating", "supply", "tuning", "kvco", "kvco_halves", "coverage",
            "mismatch", "count", "detector", "timing", "model_figures", "model_pushing", "model_shares")
RANGE_GHZ = (2.36, 2.50)
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def load_limits(paths):
    """Corners of the first file that has them, and every [[spec]] row in file order."""
    corners, rows = [], []
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if not corners:
            corners = data.get("corner", [])
        rows += data.get("spec", [])
    if not corners:
        raise RunError(f"no [[corner]] in {', '.join(paths)}")
    return corners, rows


class Run:
    """One signoff run folder with its report, values and bench logs."""

    def __init__(self, folder, core_folder, corners):
        self.folder = folder
        self.report = runs.read_report(os.path.join(folder, "report.json"))
        self.values = runs.read_values(os.path.join(folder, "spec", "values.csv"))
        self.core_folder = core_folder
        self.corners = corners
        self.names = [corner["name"] for corner in corners]

    def figures(self, bench, corner, names, log="post.log"):
        return runs.bench_figures(self.folder, bench, corner, names, log)

    def path(self, bench, corner, name):
        return os.path.join(self.folder, "spec", bench, corner, name)


def core_extracted(report):
    """False when signoff says the QVCO core ran from its SPICE netlist."""
    for note in runs.spec_notes(report):
        if "simulated from the SPICE netlist" in note and "troq_qvco" in note.split(":")[0]:
            return False
    return True


def si_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise RunError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def deck_parameter(path, name):
    """A .param value of a run's deck."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    match = re.search(rf"^\.param\b.*?\b{re.escape(name)}=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RunError(f"{path}: no .param {name}")
    return si_number(match.group(1))


def reference_period(path):
    """Period of the REF_CLK pulse source of a run's deck."""
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            match = re.match(r"^VREF\s.*pulse\((.*)\)", line, re.IGNORECASE)
            if match:
                return si_number(match.group(1).split()[-1])
    raise RunError(f"{path}: no VREF pulse source")


# ------------------------------------------------------------------------------
#  Formatting
# ------------------------------------------------------------------------------

def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def block(name, lines):
    return [f".. begin {name}.", ""] + lines + ["", f".. end {name}.", ""]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def number(value, digits=4):
    return f"{value:.{digits}g}"


# ------------------------------------------------------------------------------
#  Sections
# ------------------------------------------------------------------------------

def run_section(run, label):
    verdict = run.report["verdict"]
    core = "as extracted from its drawn layout by Magic" if core_extracted(run.report) else "as its schematic"
    return [f"The figures come from ``signoff run`` on {label} (verdict {verdict}). The QVCO core ran "
            f"{core} in every bench that holds it, and every other block as its schematic with "
            f"estimated wire loads."]


def row_status(row, items, notes):
    if row.get("stretch"):
        for note in notes:
            match = re.match(rf"stretch row {re.escape(row['name'])}, ([a-z ]+?)(?: on the \w+)?:", note)
            if match:
                return f"{match.group(1)} (stretch)"
        return "stretch"
    item = items.get(row["name"])
    if item is None:
        return "-"
    if item["status"] == "pass":
        return "met"
    if "no [[bench]]" in item.get("text", ""):
        return "not built"
    return "open" if item.get("pending") else "failed"


def rows_section(run, rows):
    items = runs.spec_items(run.report)
    notes = runs.spec_notes(run.report)
    extracted = core_extracted(run.report)
    body = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        cells, measured = [], False
        for corner in run.names:
            if row.get("samples"):
                found = runs.samples(run.values, row["name"])
                if corner in row.get("corners", run.names) and found:
                    cells.append(f"worst of {len(found)}: {max(found.values()) if 'max' in row else min(found.values()):g}")
                    measured = True
                    continue
            elif (value := runs.nominal(run.values, row["name"], corner)) is not None:
                cells.append(f"{value:g}")
                measured = True
                continue
            cells.append("-" if corner not in row.get("corners", run.names) else "no value")
        if bench in CORE_BENCHES:
            source = "extracted core" if extracted else "schematic"
        else:
            source = OTHER_SOURCES.get(bench, bench)
        body.append([row["name"], limit_text(row), *cells, source if measured else "-",
                     row_status(row, items, notes)])
    return list_table(["Row", "Limit", *run.names, "Source", "Status"], body)


def core_section(run):
    report = runs.read_report(os.path.join(run.core_folder, "report.json"))
    values = runs.read_values(os.path.join(run.core_folder, "spec", "values.csv"))
    body = []
    for check in ("drc", "lvs"):
        entry = report["checks"].get(check)
        if not entry:
            raise RunError(f"{run.core_folder}: no {check} check")
        text = "; ".join(item.get("text", "") for item in entry.get("items", []))
        body.append([check.upper(), entry["status"], text or "-"])
    cells = []
    for corner in run.names:
        value = runs.nominal(values, "core_quadrature", corner)
        if value is None:
            raise RunError(f"{run.core_folder}: no core_quadrature at {corner}")
        cells.append(f"{value:g}")
    body.append(["core_quadrature (deg)", "extracted core alone", ", ".join(
        f"{name} {cell}" for name, cell in zip(run.names, cells))])
    return list_table(["Check", "Status", "Result"], body)


OPERATING = [
    # label, unit, bench, figure, log, scale, digits
    ("Frequency, band 4, VTUNE 0.2 V", "GHz", "osc", "run1_f_ghz", "post.log", 1, 5),
    ("Frequency, band 4, VTUNE 0.6 V", "GHz", "osc", "run2_f_ghz", "post.log", 1, 5),
    ("Frequency, band 4, VTUNE 1.0 V", "GHz", "osc", "run3_f_ghz", "post.log", 1, 5),
    ("Supply current, normal mode", "mA", "osc", "idd_ma", "post.log", 1, 4),
    ("Buffer current, each of four", "mA", "osc", "ibuf_ma", "post.log", 1, 3),
    ("Least differential swing at the outputs", "mVpp", "tune", "vpp_min_mv", "post.log", 1, 4),
    ("Tank peak above VDD", "mV", "tune", "excursion_mv", "post.log", 1, 3),
    ("Largest LV device voltage, tune run", "V", "tune", "dev_vmax_v", "post.log", 1, 4),
    ("Lowest open bank plate, tune run", "V", "tune", "off_plate_min_v", "post.log", 1, 3),
    ("VPK, lowest over the tune run", "V", "tune", "vpk_min_v", "post.log", 1, 3),
    ("VPK, highest over the tune run", "V", "tune", "vpk_max_v", "post.log", 1, 3),
    ("Tail current, worst off its design", "%", "tail", "err_pct", "post.log", 1, 3),
    ("Start-up to within 1 dB", "ns", "startup", "settle_ns", "post.log", 1, 4),
    ("Supply current with EN low", "uA", "startup", "pd_ua", "post.log", 1, 3),
    ("Tank residue of the enable edge", "mV", "startup", "residue_mv", "post.log", 1, 3),
    ("NB at the end of start-up against its level before EN", "mV", "startup", "nb_offset_mv", "post.log", 1, 3),
    ("Frequency pushing of NB, model", "MHz/V", "model", "k_nb_mhz_per_v", "command.log", 1, 4),
    ("Frequency pushing of VBC, model", "MHz/V", "model", "k_vbc_mhz_per_v", "command.log", 1, 3),
    ("Frequency pushing of VDD, model", "MHz/V", "model", "k_vdd_mhz_per_v", "command.log", 1, 4),
    ("Bias lines' share of the phase noise at 1 MHz", "dBc/Hz", "model", "pn_bias_dbc", "command.log", 1, 4),
    ("Divider chain and converter current", "mA", "divider", "idd_div_ma", "run.log", 1, 3),
]


def operating_section(run):
    body = [["Supply", "V", *[f"{corner['vdd']:g}" for corner in run.corners], "corner"],
            ["Temperature", "C", *[f"{corner['temp']:g}" for corner in run.corners], "corner"],
            ["Process (MOS, res, cap)", "-", *[f"{corner['process']}, {corner['res']}, {corner['cap']}"
                                               for corner in run.corners], "corner"]]
    for label, unit, bench, figure, log, scale, digits in OPERATING:
        cells = [number(scale * run.figures(bench, corner, [figure], log)[figure], digits)
                 for corner in run.names]
        body.append([label, unit, *cells, bench])
    return list_table(["Parameter", "Unit", *run.names, "Bench"], body)


def supply_section(run):
    names = [f"idd_b{band}_ma" for band in BANDS]
    figures = {corner: run.figures("tune", corner, names) for corner in run.names}
    body = [[str(band), *[number(figures[corner][f"idd_b{band}_ma"], 4) for corner in run.names]]
            for band in BANDS]
    return list_table(["Band", *run.names], body)


MODEL_FIGURES = [
    # label, figure, digits
    ("Transistor frequency, extracted core (GHz)", "f_tran_ghz", 5),
    ("Model frequency (GHz)", "f_model_ghz", 5),
    ("LC resonance (GHz)", "f_lc_ghz", 5),
    ("f_err_pct (%, limit 1.5)", "f_err_pct", 3),
    ("C, large-signal (pF)", "c_tank_pf", 4),
    ("C, small-signal at the bias point (pF)", "c_small_pf", 4),
    ("Loaded Q", "q_loaded", 3),
    ("A (V)", "amp_i_v", 3),
    ("I_core (mA)", "i_core_ma", 3),
    ("I_c (mA)", "i_coupler_ma", 3),
    ("m", "m_ratio", 3),
    ("phi (deg)", "lag_deg", 3),
    ("i_n (pA per root Hz)", "in_pa_rthz", 3),
    ("CPU time of the bench (s)", "cpu_s", 3),
]

MODEL_PUSHING = [
    ("K_NB (MHz/V)", "k_nb_mhz_per_v", 4),
    ("K_VBC (MHz/V)", "k_vbc_mhz_per_v", 3),
    ("K_VDD (MHz/V)", "k_vdd_mhz_per_v", 4),
    ("v_NB at 1 MHz (nV per root Hz)", "vn_nb_nv_rthz", 3),
    ("v_VBC at 1 MHz (nV per root Hz)", "vn_vbc_nv_rthz", 3),
    ("LTI term (dBc/Hz)", "pn_lti_dbc", 4),
    ("Bias lines' share (dBc/Hz, limit -120)", "pn_bias_dbc", 4),
    ("Total, pn_1mhz_dbc (dBc/Hz, limit -108)", "pn_1mhz_dbc", 4),
]


MODEL_SHARES = [
    ("core (pairs, couplers, gate resistors, varactors, bank)", "share_core_pct", 3),
    ("coils", "share_coil_pct", 3),
    ("tails (gate on NB)", "share_tail_pct", 2),
    ("troq_bias (NB and VBC reference)", "share_bias_pct", 2),
    ("loads (buffers, detector, dividers, wires)", "share_loads_pct", 2),
]


def model_section(run, rows):
    figures = {corner: run.figures("model", corner, [name for _, name, _ in rows], "command.log")
               for corner in run.names}
    body = [[label, *[number(figures[corner][name], digits) for corner in run.names]]
            for label, name, digits in rows]
    return list_table(["Figure", *run.names], body)


def band_ends(run, corner):
    """{band: (f at 0.2 V, f at 1.0 V)} in GHz from the tune run."""
    names = [f"band{band}_{end}_ghz" for band in BANDS for end in ("lo", "hi")]
    figures = run.figures("tune", corner, names)
    return {band: (figures[f"band{band}_lo_ghz"], figures[f"band{band}_hi_ghz"]) for band in BANDS}


def kvco(low_ghz, high_ghz, span_v):
    """Mean tuning gain in MHz/V between two control points."""
    if span_v <= 0:
        raise RunError(f"control span {span_v} V")
    return 1e3 * (high_ghz - low_ghz) / span_v


def tuning_section(run):
    ends = {corner: band_ends(run, corner) for corner in run.names}
    body = [[str(band), *[f"{ends[c][band][0]:.4f} to {ends[c][band][1]:.4f}" for c in run.names]]
            for band in BANDS]
    return list_table(["Band", *run.names], body)


def kvco_section(run):
    ends = {corner: band_ends(run, corner) for corner in run.names}
    span = CONTROLS[-1] - CONTROLS[0]
    body = [[str(band), *[f"{kvco(*ends[c][band], span):.0f}" for c in run.names]] for band in BANDS]
    return list_table(["Band", *run.names], body)


def coverage_section(run):
    """Margins of the band ends to the specified range, and the least overlap of adjacent bands."""
    low, high, overlap = [], [], []
    for corner in run.names:
        ends = band_ends(run, corner)
        low.append(f"{1e3 * (RANGE_GHZ[0] - min(f for f, _ in ends.values())):.0f}")
        high.append(f"{1e3 * (max(f for _, f in ends.values()) - RANGE_GHZ[1]):.0f}")
        least = min((ends[band + 1][1] - ends[band][0], band) for band in BANDS if band + 1 in ends)
        overlap.append(f"{1e3 * least[0]:.1f} (bands {least[1]} and {least[1] + 1})")
    return list_table(["Margin (MHz)", *run.names], [
        [f"Lowest band end below {RANGE_GHZ[0]:g} GHz", *low],
        [f"Highest band end above {RANGE_GHZ[1]:g} GHz", *high],
        ["Least overlap of adjacent bands", *overlap]])


def quad_frequencies(run, corner):
    """{(band, control): GHz} from the quad run."""
    names = {(band, control): f"b{band}_v{int(round(control * 10)):02d}_f_ghz"
             for band in BANDS for control in CONTROLS}
    figures = run.figures("quad", corner, list(names.values()))
    return {key: figures[name] for key, name in names.items()}


def kvco_halves_section(run):
    halves = {}
    for corner in run.names:
        found = quad_frequencies(run, corner)
        for band in BANDS:
            halves[corner, band] = (kvco(found[band, 0.2], found[band, 0.6], 0.4),
                                    kvco(found[band, 0.6], found[band, 1.0], 0.4))
    first = run.names[0]
    body = []
    for band in BANDS:
        every = [value for corner in run.names for value in halves[corner, band]]
        body.append([str(band), f"{halves[first, band][0]:.0f}", f"{halves[first, band][1]:.0f}",
                     f"{min(every):.0f}", f"{max(every):.0f}"])
    return list_table(["Band", f"0.2 to 0.6 V at {first}", f"0.6 to 1.0 V at {first}",
                       "least of both, any corner", "greatest of both, any corner"], body)


def mismatch_section(run, row="quad_error_mismatch"):
    found = runs.samples(run.values, row)
    if not found:
        raise RunError(f"no mismatch samples of {row}")
    body = [[str(sample), f"{value:g}"] for sample, value in sorted(found.items())]
    values = np.array(list(found.values()))
    body.append(["worst", f"{values.max():g}"])
    body.append(["mean", f"{values.mean():.3f}"])
    return list_table(["Sample", "Quadrature error (deg)"], body)


def count_section(run):
    body = {key: [] for key in ("setting_lo", "count_lo", "f_lo", "tune_lo", "offset_lo",
                                "setting_hi", "count_hi", "f_hi", "tune_hi", "offset_hi", "error")}
    for corner in run.names:
        figures = run.figures("count", corner, ["count_lo", "f_lo_ghz", "count_hi", "f_hi_ghz", "err_counts",
                                                "band_lo", "vtune_lo_v", "band_hi", "vtune_hi_v"])
        quad = quad_frequencies(run, corner)
        for end in ("lo", "hi"):
            band = int(figures[f"band_{end}"])
            control = figures[f"vtune_{end}_v"]
            if (band, control) not in quad:
                raise RunError(f"count at {corner}: band {band} at {control} V is not a point of the quad run")
            normal = quad[band, control]
            body[f"setting_{end}"].append(f"{band}, {control:g} V")
            body[f"count_{end}"].append(f"{figures[f'count_{end}']:g}")
            body[f"f_{end}"].append(f"{figures[f'f_{end}_ghz']:.4f}")
            body[f"tune_{end}"].append(f"{normal:.4f}")
            body[f"offset_{end}"].append(f"{100 * (figures[f'f_{end}_ghz'] / normal - 1):+.2f}")
        body["error"].append(f"{figures['err_counts']:g}")
    labels = {"setting_lo": ("First run: band, VTUNE", "-"), "count_lo": ("COUNT", "counts"),
              "f_lo": ("VCO from the waveform, test mode", "GHz"),
              "tune_lo": ("Same setting, quad run, normal mode", "GHz"),
              "offset_lo": ("Test mode against normal mode", "%"),
              "setting_hi": ("Second run: band, VTUNE", "-"), "count_hi": ("COUNT", "counts"),
              "f_hi": ("VCO from the waveform, test mode", "GHz"),
              "tune_hi": ("Same setting, quad run, normal mode", "GHz"),
              "offset_hi": ("Test mode against normal mode", "%"),
              "error": ("Count error, worst of both (count_error)", "counts")}
    return list_table(["Parameter", "Unit", *run.names],
                      [[*labels[key], *cells] for key, cells in body.items()])


def tune_module():
    spec = importlib.util.spec_from_file_location("tune_post", os.path.join(ROOT, "benches", "tune_post.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def detector_running(table_path, reference, tune):
    """Least mean PKD_OUT - reference over the measured windows of the tune run, in volts."""
    spans = steps.windows([tune.FIRST] + [tune.PITCH] * (len(tune.POINTS) - 1), tune.MEASURED)
    table = waveform.read_table(table_path, ["v(pkd_out)"], t_stop=spans[-1][1])
    t = table["time"]
    least = None
    for (band, control), (start, stop) in zip(tune.POINTS, spans):
        if control not in CONTROLS:
            continue
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise RunError(f"{table_path}: no samples in {start:.4g} to {stop:.4g} s")
        difference = table["v(pkd_out)"][inside].mean() - reference
        if least is None or difference < least[0]:
            least = (difference, band, control)
    return least


def detector_section(run):
    tune = tune_module()
    idle, running, where = [], [], []
    for corner in run.names:
        log = run.path("tune", corner, "run.log")
        reference = runs.operating_point(log, "pkd_ref")
        idle.append(f"{1e3 * (runs.operating_point(log, 'pkd_out') - reference):+.1f}")
        least, band, control = detector_running(run.path("tune", corner, "tune_run.txt"), reference, tune)
        running.append(f"{1e3 * least:.0f}")
        where.append(f"band {band}, {control:g} V")
    return list_table(["Parameter", "Unit", *run.names], [
        ["Not oscillating (operating point)", "mV", *idle],
        ["Oscillating, least over the tune points", "mV", *running],
        ["Point of the least", "-", *where]])


def count_timing(table_path, period):
    """TEST rise to window, window length and window close to DONE of a count run, in seconds."""
    table = waveform.read_table(table_path, ["test", "window", "done"])
    t = table["time"]
    test = table["test"]
    if np.ptp(test) < 0.5:
        raise RunError(f"{table_path}: TEST never switches")
    rise = waveform.crossings(t, test, (test.max() + test.min()) / 2)[0]
    opens = waveform.crossings(t, table["window"], 0.5)
    closes = waveform.crossings(t, table["window"], 0.5, rising=False)
    opens, closes = opens[opens > rise], closes[closes > rise]
    if not opens.size or not closes.size or closes[0] < opens[0]:
        raise RunError(f"{table_path}: no whole window after TEST rises")
    done = waveform.crossings(t, table["done"], 0.5)
    done = done[done > closes[0]]
    if not done.size:
        raise RunError(f"{table_path}: DONE never rises after the window")
    return {"open": opens[0] - rise, "window": closes[0] - opens[0], "done": done[0] - closes[0],
            "period": period}


def timing_section(run):
    corner = run.names[0]
    period = reference_period(run.path("count", corner, "run.sp"))
    win = int(deck_parameter(run.path("count", corner, "run.sp"), "win"))
    found = count_timing(run.path("count", corner, "count_lo.txt"), period)
    body = [["Reference clock period", f"{1e9 * period:.3g}", "1"],
            ["WIN", f"{win}", "-"]]
    for key, label in (("open", "TEST rise to window opening"), ("window", "Window"),
                       ("done", "Window closing to DONE")):
        body.append([label, f"{1e9 * found[key]:.1f}", f"{found[key] / period:.2f}"])
    return list_table(["Interval", "ns", "reference cycles"], body)


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def commit_label():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"no commit given and git gave none ({error})") from None
    return f"commit {done.stdout.strip()}"


def generate(run, rows, sections, label):
    makers = {
        "run": lambda: run_section(run, label),
        "rows": lambda: rows_section(run, rows),
        "core": lambda: core_section(run),
        "operating": lambda: operating_section(run),
        "supply": lambda: supply_section(run),
        "tuning": lambda: tuning_section(run),
        "kvco": lambda: kvco_section(run),
        "kvco_halves": lambda: kvco_halves_section(run),
        "coverage": lambda: coverage_section(run),
        "mismatch": lambda: mismatch_section(run),
        "count": lambda: count_section(run),
        "detector": lambda: detector_section(run),
        "timing": lambda: timing_section(run),
        "model_figures": lambda: model_section(run, MODEL_FIGURES),
        "model_pushing": lambda: model_section(run, MODEL_PUSHING),
        "model_shares": lambda: model_section(run, MODEL_SHARES),
    }
    lines = [f".. Generated by doc/make_datasheet_tables.py from the signoff run of {label}.",
             "   Regenerate it with make datasheet-tables rather than editing it.", ""]
    for name in sections:
        lines += block(name, makers[name]())
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a signoff run.")
    parser.add_argument("--run", default="build/signoff/troq", help="signoff run folder of troq.toml")
    parser.add_argument("--core-run", default="build/signoff/troq_qvco", help="run folder of troq_qvco.toml")
    parser.add_argument("--limits", action="append",
                        help="files with [[corner]] and [[spec]] (default: the locked limits, then "
                             "signoff/troq.toml)")
    parser.add_argument("--sections", default=",".join(SECTIONS))
    parser.add_argument("--label", help="what made the run (default: the commit checked out)")
    parser.add_argument("--output", default="doc/datasheet_tables.rst")
    arguments = parser.parse_args(argv)

    sections = [name for name in arguments.sections.split(",") if name]
    unknown = [name for name in sections if name not in SECTIONS]
    if unknown:
        parser.error(f"unknown sections {unknown}")
    try:
        corners, rows = load_limits(arguments.limits or ["signoff/troq.limits.toml", "signoff/troq.toml"])
        run = Run(arguments.run, arguments.core_run, corners)
        text = generate(run, rows, sections, arguments.label or commit_label())
    except (RunError, waveform.ExtractionError) as error:
        sys.exit(f"make_datasheet_tables: {error}")
    with open(arguments.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"make_datasheet_tables: {len(sections)} tables written to {arguments.output}")


if __name__ == "__main__":
    main()
