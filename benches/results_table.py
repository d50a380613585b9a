# ------------------------------------------------------------------------------
#  results_table.py   README results table from a signoff run's values.csv
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}"


def main():
    parser = argparse.ArgumentParser(description="Markdown table of every row at every corner.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", action="append",
                        help="a file with [[spec]] rows, in table order (default: the locked "
                             "limits, then the project's own rows of signoff/troq.toml)")
    arguments = parser.parse_args()

    rows = []
    for path in arguments.limits or ["signoff/troq.limits.toml", "signoff/troq.toml"]:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    found = {}
    with open(arguments.values, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split(" sample ")[0]
            key = (record["row"], where if " sample " not in record["where"] else "mismatch")
            value = float(record["value"])
            found.setdefault(key, []).append((value, record["netlist"]))

    def worst(row, values):
        if "min" in row:
            return min(values)
        return max(values)

    header = ["Row", "Limit", *CORNERS, "Source"]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        cells, sources = [], set()
        measured = any(key[0] == row["name"] for key in found)
        for corner in CORNERS:
            values = found.get((row["name"], corner))
            if not values:
                if corner not in row.get("corners", CORNERS):
                    cells.append("-")
                else:
                    cells.append("no value" if measured else "not built")
                continue
            cells.append(f"{worst(row, [v for v, _ in values]):g}")
            sources.update(source for _, source in values)
        mismatch = found.get((row["name"], "mismatch"))
        if mismatch:
            cells[0] = f"{worst(row, [v for v, _ in mismatch]):g} (worst of {len(mismatch)} samples)"
            sources.update(source for _, source in mismatch)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {', '.join(sorted(sources)) or '-'} |")


if __name__ == "__main__":
    sys.exit(main())
