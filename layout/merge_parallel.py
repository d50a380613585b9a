#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  merge_parallel.py   Parallel bias fingers of the extracted core as one instance
# ------------------------------------------------------------------------------
# Usage: python3 layout/merge_parallel.py IN.spice OUT.spice GATE [GATE ...] [--probe GATE ...]
#
# Magic extracts every gate stripe as a MOS of its own, and a run's cost follows
# the number of instances. Fingers of one model, w and l whose gate is one of the
# GATE nets, and whose drain, source and bulk join the same nets (drain and
# source in either order), become one instance with m = N. Their ad, as, pd and
# ps are summed on the net that each side joins and divided by N, so the
# junctions total what the fingers had. A finger with as = 0 first gets the
# junctions that the kit's subcircuit then computes from w (as = ad = w z1,
# ps = pd = 2 (w + z1), one finger), which is how it simulated before.
#
# Only bias and switch gates are given. The kit scales the delvto and factuo
# spread by 1/sqrt(m w l), but draws dw and dl (4 nm and 2 nm) once for an
# instance, so a merged device's length varies as one finger's would, sqrt(N)
# times as much as the average of N fingers. On a varactor or a pair at the tank
# that would overstate the capacitance mismatch, so those fingers stay apart.
# Every other line passes unchanged.
#
# Magic numbers its devices in no lasting order, so a bench can't probe one by
# its extracted name. Every MOS on a --probe gate, merged or single, is renamed
# X<GATE>_<a>_<b>, where a and b are its drain and source nets in alphabetical
# order (XNB_xci_td_xci_ts is the I core's base tail). It is written with a as
# its drain, so its line does not follow Magic's choice of sides (the kit's PSP
# reports ids, vds and gm the same either way). Two instances that would take
# one name stop the merge.

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
Z1 = 0.34e-6        # the kit's default z1 of sg13_lv_nmos and sg13_lv_pmos
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter ('2.72p', '0.7804m', '0')."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text, re.I)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters of one MOS line."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        if any(field in MOS_MODELS for field in fields):
            raise MergeError(f"MOS line without four nets: {line}")
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"unreadable parameter {item!r} in: {line}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise MergeError(f"no {key} in: {line}")
    if "m" in params and number(params["m"]) != 1:
        raise MergeError(f"already multiplied: {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(lines, gates, probes=()):
    """The lines with each group of parallel fingers on the given gate nets written
    as one instance, every MOS on a probe gate named from its nets, and the number
    of MOS instances before and after."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    out = []
    groups = {}
    singles = []
    kept = 0
    for line in lines:
        if line.startswith("+"):
            raise MergeError(f"continuation lines are not read: {line}")
        mos = parse_mos(line) if line[:1] in "Xx" else None
        if mos is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = mos
        if gate not in gates:
            if gate in probes:
                singles.append((len(out), mos))
            out.append(line)
            kept += 1
            continue

        # as = 0: the junctions that the kit computes for one finger
        if number(params["as"]) <= 1e-50:
            if "ng" in params:
                raise MergeError(f"as = 0 with ng given: {line}")
            width = number(params["w"])
            area, perimeter = f"{width * Z1:.6g}", f"{2 * (width + Z1):.6g}"
            params.update({"ad": area, "as": area, "pd": perimeter, "ps": perimeter})

        low, high = sorted((drain, source))
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        key = (low, high, gate, bulk, model, rest)
        if key not in groups:
            groups[key] = (len(out), [])
            out.append(None)
        groups[key][1].append(mos)

    # merged lines, then the probe names, each unique in the netlist
    entries = list(groups.values()) + [(index, [mos]) for index, mos in singles]
    probed = [(index, fingers) for index, fingers in entries if fingers[0][2] in probes]
    for index, fingers in groups.values():
        out[index] = merged_line(fingers)
    skipped = {index for index, _ in probed}
    taken = {}
    for index, text in enumerate(out):
        for words in [] if index in skipped else [part.split() for part in text.split("\n")]:
            if words and not words[0].startswith("*"):
                taken[words[0].lower()] = words[0]
    for index, fingers in probed:
        first, drain, gate, source, *_ = fingers[0]
        low, high = sorted((drain, source), key=lambda net: (net.lower(), net))
        name = f"X{gate}_{low}_{high}"
        if name.lower() in taken:
            raise MergeError(f"{name} would name both {taken[name.lower()]} and {first}")
        taken[name.lower()] = first
        out[index] = merged_line(fingers, name, low)

    fingers = sum(len(members) for _, members in groups.values())
    return [part for line in out for part in line.split("\n")], kept + fingers, kept + len(groups)


def merged_line(fingers, name=None, drain=None):
    """One instance for fingers in parallel, junctions summed side by side. It takes
    the first finger's name and drain side unless others are given."""
    first, first_drain, gate, first_source, bulk, model, params = fingers[0]
    name = name or first
    drain = drain or first_drain
    source = first_source if drain == first_drain else first_drain
    total = dict.fromkeys(JUNCTION, 0.0)
    for _, d, _, _, _, _, p in fingers:
        same = d == drain
        total["ad"] += number(p["ad"] if same else p["as"])
        total["as"] += number(p["as"] if same else p["ad"])
        total["pd"] += number(p["pd"] if same else p["ps"])
        total["ps"] += number(p["ps"] if same else p["pd"])
    count = len(fingers)
    merged = dict(params)
    for key in JUNCTION:
        merged[key] = f"{total[key] / count:.6g}"
    if count > 1:
        merged["m"] = str(count)
    text = " ".join([name, drain, gate, source, bulk, model]
                    + [f"{k}={v}" for k, v in merged.items()])
    if count == 1:
        return text
    return f"* {count} fingers: " + " ".join(f[0] for f in fingers) + "\n" + text


def main(argv):
    parser = argparse.ArgumentParser(prog="merge_parallel.py")
    parser.add_argument("source", metavar="IN.spice")
    parser.add_argument("target", metavar="OUT.spice")
    parser.add_argument("gates", metavar="GATE", nargs="+")
    parser.add_argument("--probe", metavar="GATE", action="append", default=[])
    try:
        arguments = parser.parse_args(argv[1:])
    except SystemExit as error:
        return error.code
    try:
        with open(arguments.source) as handle:
            lines = handle.read().splitlines()
        result, before, after = merge(lines, set(arguments.gates), set(arguments.probe))
    except (OSError, MergeError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as handle:
        handle.write(f"* generated by layout/merge_parallel.py from {arguments.source}\n")
        handle.write("\n".join(result) + "\n")
    print(f"merge_parallel: {before} MOS in, {after} out, {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
