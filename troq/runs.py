# ------------------------------------------------------------------------------
#  runs.py   Readers of a signoff run's values, figures and report
# ------------------------------------------------------------------------------

import csv
import json
import os
import re

from troq.figures import number as finite_number

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE   = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$")
WHERE         = re.compile(r"^([A-Za-z0-9_]+)(?: sample ([0-9]+))?$")


class RunError(ValueError):
    """A run's output is missing, incomplete or unreadable."""


def _number(text, where):
    return finite_number(text, where, RunError)


# ------------------------------------------------------------------------------
#  spec/values.csv
# ------------------------------------------------------------------------------

def read_values(path):
    """Records of a values.csv, each with row, corner, sample (None at nominal), value, unit, netlist."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            lines = list(enumerate(reader, 2))
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    if header != VALUE_COLUMNS:
        raise RunError(f"{path}: header {header}, not {VALUE_COLUMNS}")

    records = []
    for number, fields in lines:
        where = f"{path}:{number}"
        if len(fields) != len(VALUE_COLUMNS):
            raise RunError(f"{where}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        row, place, value, unit, netlist = fields
        match = WHERE.match(place)
        if not row or not match:
            raise RunError(f"{where}: row '{row}' at '{place}' is not understood")
        records.append({
            "row": row,
            "corner": match.group(1),
            "sample": int(match.group(2)) if match.group(2) else None,
            "value": _number(value, where),
            "unit": unit,
            "netlist": netlist,
        })
    if not records:
        raise RunError(f"{path}: no values")
    return records


def nominal(records, row, corner):
    """The one nominal value of a row at a corner, or None when the run has none."""
    found = [r["value"] for r in records if r["row"] == row and r["corner"] == corner and r["sample"] is None]
    if len(found) > 1:
        raise RunError(f"row {row} has {len(found)} values at {corner}")
    return found[0] if found else None


def samples(records, row):
    """{sample number: value} of a row's mismatch samples."""
    found = {}
    for record in records:
        if record["row"] == row and record["sample"] is not None:
            if record["sample"] in found:
                raise RunError(f"row {row} has sample {record['sample']} twice")
            found[record["sample"]] = record["value"]
    return found


# ------------------------------------------------------------------------------
#  Bench logs
# ------------------------------------------------------------------------------

def read_figures(path):
    """{name: [values]} of the 'name = number' lines of a bench log. Other lines are text."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        figures.setdefault(match.group(1), []).append(_number(match.group(2), f"{path}:{number}"))
    return figures


def bench_figures(run, bench, folder, names, log="post.log"):
    """Named figures of one run of a bench. Each name must be printed exactly once."""
    path = os.path.join(run, "spec", bench, folder, log)
    figures = read_figures(path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    repeated = [name for name in names if len(figures[name]) > 1]
    if repeated:
        raise RunError(f"{path}: {', '.join(repeated)} printed more than once")
    return {name: figures[name][0] for name in names}


def operating_point(path, node):
    """A node's voltage in the operating-point listing of an ngspice log (its first listing)."""
    pattern = re.compile(rf"^{re.escape(node)}\s+(\S+)\s*$", re.IGNORECASE)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            for number, line in enumerate(handle, 1):
                match = pattern.match(line)
                if match:
                    return _number(match.group(1), f"{path}:{number}")
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    raise RunError(f"{path}: no operating point of {node}")


# ------------------------------------------------------------------------------
#  report.json
# ------------------------------------------------------------------------------

def read_report(path):
    """A signoff report with its spec check, which must be present."""
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise RunError(f"{path}: no verdict")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise RunError(f"{path}: no spec check with items")
    return report


def spec_items(report):
    """{row name: item} of the spec check."""
    return {item["name"]: item for item in report["checks"]["spec"]["items"]}


def spec_notes(report):
    return [note for note in report["checks"]["spec"].get("notes", []) if isinstance(note, str)]
