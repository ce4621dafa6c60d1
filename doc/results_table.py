#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# doc/results_table.py  README results table from a sign-off run
# ----------------------------------------------------------------------------
"""Print the README's results table from build/signoff/NAME/spec/values.csv.

Usage: python3 doc/results_table.py RUN_LABEL [build/signoff/urbos]
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows():
    """Every [[spec]] row of the configuration and its included limits."""
    found = []
    for name in ("signoff/urbos.limits.toml", "signoff/urbos.toml"):
        with open(ROOT / name, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "reported"


def worst(row, values):
    """The value furthest on the failing side of the row's limit."""
    if not values:
        return None
    if "max" in row and "min" in row:
        middle = 0.5 * (row["max"] + row["min"])
        return max(values, key=lambda item: abs(item[1] - middle))
    if "min" in row:
        return min(values, key=lambda item: item[1])
    return max(values, key=lambda item: abs(item[1]))


def status(row, value):
    if value is None:
        return "not measured"
    if "min" not in row and "max" not in row:
        return "reported"
    low = row.get("min", float("-inf"))
    high = row.get("max", float("inf"))
    met = low <= value <= high
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, not met"
    return "met" if met else "not met"


def main(argv):
    if len(argv) not in (2, 3):
        sys.stderr.write(__doc__)
        return 2
    label = argv[1]
    folder = Path(argv[2]) if len(argv) == 3 else ROOT / "build" / "signoff" / "urbos"
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        sys.stderr.write(f"{table} is missing: run signoff first\n")
        return 1
    measured = {}
    with open(table) as handle:
        for entry in csv.DictReader(handle):
            measured.setdefault(entry["row"], []).append(
                (entry["where"], float(entry["value"]), entry["unit"], entry["netlist"]))

    print("| Row | Limit | Worst | Corner | Status | Source | Run |")
    print("|---|---|---|---|---|---|---|")
    for row in rows():
        values = [(where, value) for where, value, _, _ in measured.get(row["name"], [])]
        picked = worst(row, values)
        source = ", ".join(sorted({netlist for *_, netlist in measured.get(row["name"], [])})) or "-"
        value, where = (f"{picked[1]:.4g}", picked[0]) if picked else ("-", "-")
        print(f"| {row['name']} | {limit_text(row)} {row.get('unit', '')} | {value} | {where} | "
              f"{status(row, picked[1] if picked else None)} | {source} | {label} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
