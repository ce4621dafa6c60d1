#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# doc/timing_table.py  datasheet timing table from timing bench runs
# ----------------------------------------------------------------------------
"""Write the datasheet's timing table, with the diagram's figure directive.

Usage: python3 doc/timing_table.py --label TEXT [--out FILE] FOLDER [FOLDER ...]

Each FOLDER is a sign-off run (build/signoff/urbos) or a `signoff sim ...
timing` output folder; together they must hold the timing bench at every
corner once.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "common" / "urbos_timing.toml"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
DIAGRAM = "datasheet_timing.png"
DIAGRAM_CORNER = "tt"
DIAGRAM_INPUT_V = 1.65
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$", re.MULTILINE)

# Parameter, figure(s) of the post script, row of the configuration
LINES = (
    ("Least gap at the switch gates, either transition", ("gap_min_ns",), "clock_gap_min"),
    ("Largest gap at the switch gates, either transition", ("gap_max_ns",), "clock_gap_max"),
    ("phi1 switches off to the short on (phi1 falling to phi2 rising)",
     ("gap12_min_ns", "gap12_max_ns"), None),
    ("Short off to the input switches on (phi2 falling to phi1 rising)",
     ("gap21_min_ns", "gap21_max_ns"), None),
    ("Short off to the first phase-1 switch on", ("gap21_first_ns",), None),
    ("Early switches off ahead of the input switches (phi1e lead)", ("early_lead_ns",), "early_phase_lead"),
    ("Hold window, phi2 above 0.9 V", ("hold_window_ns",), "hold_window"),
    ("Boosted gate, distance from its final Vgs when clk falls", ("gate_settle_mv",), "boosted_gate_settling"),
    ("phi2 falling after clk rising", ("phi2_fall_after_clk_ns",), "phi2_fall_after_clk"),
)


class TimingError(RuntimeError):
    """A run folder that cannot give the table."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def rows():
    with open(CONFIG, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def source(folder):
    """How the run's netlists were made, from its netlists folder."""
    netlists = Path(folder) / "netlists"
    if not netlists.is_dir():
        raise TimingError(f"{netlists} is missing, so the netlist source is unknown")
    extracted = sorted(path.name.removesuffix(".spice") for path in netlists.glob("*.spice")
                       if not path.name.endswith(".schematic.spice"))
    if not extracted:
        return "all blocks schematic"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def post_figures(log):
    figures = {}
    for name, text in FIGURE_LINE.findall(log.read_text()):
        value = float(text)
        if not math.isfinite(value):
            raise TimingError(f"{log}: {name} is {text}")
        figures[name] = value
    needed = {name for _, names, _ in LINES for name in names}
    missing = sorted(needed - figures.keys())
    if missing:
        raise TimingError(f"{log} lacks {', '.join(missing)}")
    return figures


def collect(folders):
    """({corner: figures}, {corner: netlist source}, {corner: bench folder})."""
    figures, sources, benches = {}, {}, {}
    for folder in folders:
        folder = Path(folder)
        logs = sorted((folder / "spec" / "timing").glob("*/post.log"))
        if not logs:
            raise TimingError(f"{folder} holds no timing bench run (spec/timing/CORNER/post.log)")
        for log in logs:
            corner = log.parent.name
            if corner not in CORNERS:
                raise TimingError(f"{log}: {corner} is not a sign-off corner")
            if corner in figures:
                raise TimingError(f"the timing bench at {corner} is found twice, in {benches[corner]} "
                                  f"and {log.parent}")
            figures[corner] = post_figures(log)
            sources[corner] = source(folder)
            benches[corner] = log.parent
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise TimingError(f"no timing bench run at {', '.join(missing)}")
    return figures, sources, benches


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def unit(names):
    return "mV" if names[0].endswith("_mv") else "ns"


def limit_text(row):
    if row is None:
        return "reported"
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        return "reported"
    judged = row.get("corners")
    return ", ".join(parts) + (f" at {' and '.join(judged)}" if judged else "")


def missed(row, corner, value):
    if row is None or corner not in row.get("corners", CORNERS):
        return False
    return value < row.get("min", -math.inf) or value > row.get("max", math.inf)


def cell(figures, names, row, corner):
    values = [figures[name] for name in names]
    digits = 2 if unit(names) == "ns" else 3
    text = " to ".join(f"{value:.{digits}f}" for value in values)
    if any(missed(row, corner, value) for value in values):
        text += " (missed)"
    return text


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def misses(figures, limits):
    """{row name: sentence part} of every row missed where it is judged."""
    found = {}
    for _, names, name in LINES:
        row = limits.get(name) if name else None
        corners = [corner for corner in CORNERS if any(missed(row, corner, figures[corner][figure])
                                                       for figure in names)]
        if corners:
            pick = max if "max" in row else min
            values = [pick(figures[corner][figure] for figure in names) for corner in corners]
            bound = row["max"] if "max" in row else row["min"]
            found[name] = (f"The row {name} reads {series(f'{value:.3f}' for value in values)} {row['unit']} at "
                           f"{series(corners)} against {bound:g} {row['unit']}")
    return found


def pending_rows():
    if not PENDING.is_file():
        raise TimingError(f"{PENDING} is missing")
    return {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}


def miss_text(found):
    if not found:
        return "Every timing row is met at the corners where it is judged."
    text = " ".join(f"{part}." for part in found.values())
    listed = pending_rows()
    absent = [name for name in found if f"urbos:spec:{name}" not in listed]
    if absent:
        return text + f" signoff/pending holds no row for {series(absent)}."
    return text + (" This row stands" if len(found) == 1 else " These rows stand") + \
        " in signoff/pending with their cause."


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {text}" for text in cells[1:]]
    return "\n".join(lines) + "\n"


def document(figures, sources, label):
    limits = rows()
    for _, _, name in LINES:
        if name and name not in limits:
            raise TimingError(f"{CONFIG.name} has no row {name}")
    kinds = sorted(set(sources.values()))
    body = []
    for text, names, name in LINES:
        row = limits.get(name) if name else None
        body.append([text, limit_text(row)]
                    + [cell(figures[corner], names, row, corner) for corner in CORNERS] + [unit(names)])

    parts = [".. Generated by doc/timing_table.py from the run named below; do not edit by hand.", ""]
    parts.append(f"The following table gives the timing bench's figures at each corner, worst over "
                 f"the third and fourth periods at 0.15 and 1.65 V input, from the {label} "
                 f"({'; '.join(kinds)}). A range gives the least and the largest value. Gaps are "
                 f"taken at the switch gates, and a switch counts as on while its gate is more than "
                 f"0.5 V beyond the terminal that turns it on.")
    parts.append("")
    parts.append(list_table(["Parameter", "Limit"] + list(CORNERS) + ["Unit"], body,
                            (32, 17, 11, 11, 11, 11, 7)))
    parts.append(miss_text(misses(figures, limits)))
    parts.append("")
    parts.append(f".. figure:: {DIAGRAM}")
    parts.append("")
    parts.append(f"   One period at {DIAGRAM_CORNER} with {DIAGRAM_INPUT_V:g} V input, drawn by "
                 f"doc/timing_diagram.py from the timing bench in the {label} "
                 f"({sources[DIAGRAM_CORNER]}). The boosted gate is gin_p, the input switch's gate. "
                 f"The bench starts from the operating point, so in this fourth period the output "
                 f"common mode has not yet reached vcm.")
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--label", required=True, help="the run's name, for example 'sign-off run at 94254d5'")
    parser.add_argument("--out", help="file to write, standard output if left out")
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args()
    try:
        figures, sources, _ = collect(args.folders)
        text = document(figures, sources, args.label)
    except (TimingError, OSError, KeyError, ValueError) as error:
        sys.stderr.write(f"timing_table: {error}\n")
        return 1
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
