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
    for name in ("signoff/urbos.limits.toml", "signoff/common/urbos_benches.toml",
                 "signoff/common/urbos_timing.toml"):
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


def read_values(argv, run_name, usage):
    """(label, entries of values.csv) from the arguments RUN_LABEL [FOLDER]."""
    if len(argv) not in (2, 3):
        sys.stderr.write(usage)
        return None
    folder = Path(argv[2]) if len(argv) == 3 else ROOT / "build" / "signoff" / run_name
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        sys.stderr.write(f"{table} is missing: run the sign-off first\n")
        return None
    with open(table) as handle:
        entries = list(csv.DictReader(handle))
    # The sign-off command calls a run "schematic" while any block is; the
    # netlists folder shows which cells ran as extracted layouts.
    extracted = sorted(path.name.removesuffix(".spice") for path in (folder / "netlists").glob("*.spice")
                       if not path.name.endswith(".schematic.spice"))
    if extracted:
        for entry in entries:
            entry["netlist"] = "extracted " + ", ".join(extracted) + ", other blocks schematic"
    return argv[1], entries


def main(argv):
    found = read_values(argv, "urbos", __doc__)
    if found is None:
        return 1
    label, entries = found
    measured = {}
    for entry in entries:
        measured.setdefault(entry["row"], []).append(
            (entry["where"], float(entry["value"]), entry["unit"], entry["netlist"]))

    print("| Row | Limit | Worst | Corner | Status | Source | Run |")
    print("|---|---|---|---|---|---|---|")
    for row in rows():
        values = [(where, value) for where, value, _, _ in measured.get(row["name"], [])]
        picked = worst(row, values)
        source = ", ".join(sorted({netlist for *_, netlist in measured.get(row["name"], [])})) or "-"
        if row["figure"].startswith("model.") and source != "-":
            source = f"model figure, parameters from block runs, compared with the whole circuit ({source})"
        value, where = (f"{picked[1]:.4g}", picked[0]) if picked else ("-", "-")
        print(f"| {row['name']} | {limit_text(row)} {row.get('unit', '')} | {value} | {where} | "
              f"{status(row, picked[1] if picked else None)} | {source} | {label} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
