#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# doc/crossings_table.py  crossings table from the crossings run
# ----------------------------------------------------------------------------
"""Print the crossings table of doc/crossings.rst, one column per crossing.

Usage: python3 doc/crossings_table.py RUN_LABEL [build/signoff/crossings]
"""

import sys
import tomllib
from pathlib import Path

import results_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "crossings" / "crossings.toml"


def missed(row, value):
    return value < row.get("min", float("-inf")) or value > row.get("max", float("inf"))


def main(argv):
    found = results_table.read_values(argv, "crossings", __doc__)
    if found is None:
        return 1
    label, entries = found
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config["corner"]]
    measured = {(entry["row"], entry["where"]): float(entry["value"]) for entry in entries}

    header = ["Row", "Limit"] + corners
    lines = []
    for row in config["spec"]:
        limit = " ".join(part for part in (
            f"min {row['min']:g}" if "min" in row else "",
            f"max {row['max']:g}" if "max" in row else "") if part)
        cells = [row["name"], f"{limit} {row.get('unit', '')}"]
        for corner in corners:
            value = measured.get((row["name"], corner))
            if value is None:
                cells.append("not run")
            else:
                cells.append(f"{value:.4g}" + (" (missed)" if missed(row, value) else ""))
        lines.append(cells)

    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    print(f"Schematic figures of the run {label}.")
    print()
    print(rule)
    print(" ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    print(rule)
    for cells in lines:
        print(" ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip())
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
