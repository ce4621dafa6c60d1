#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# doc/datasheet_tables.py  datasheet result tables from sign-off runs
# ----------------------------------------------------------------------------
"""Write doc/datasheet_results.rst from the runs that made the figures.

Usage: python3 doc/datasheet_tables.py --revision REV [--extracted FOLDER]
       [--schematic FOLDER] [--records FOLDER] [--fast-hot FOLDER]
       > doc/datasheet_results.rst
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODEL_FIGURES = ("transistor_sfdr_db", "model_sfdr_db", "sfdr_error_db", "settling_error_uv",
                 "loop_crossover_mhz", "slew_v_per_us", "lag_spread_ps")


class TableError(RuntimeError):
    """A run folder that cannot give its table."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def values(folder):
    table = Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        raise TableError(f"{table} is missing")
    measured = {}
    with open(table) as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except ValueError as error:
                raise TableError(f"{table}: {entry}") from error
            measured.setdefault(entry["row"], []).append((entry["where"], value))
    return measured


def model_figures(folder):
    """Figures the model bench printed at each corner."""
    found = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise TableError(f"{log} is missing")
        text = log.read_text()
        figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.MULTILINE))
        missing = [name for name in MODEL_FIGURES if name not in figures]
        if missing:
            raise TableError(f"{log} lacks {', '.join(missing)}")
        found[corner] = {name: float(figures[name]) for name in MODEL_FIGURES}
    return found


def records(folder):
    """Long-record summaries and sweeps of the model, per corner."""
    found = {}
    for corner in CORNERS:
        summary = Path(folder) / f"{corner}_summary.csv"
        sweep = Path(folder) / f"{corner}_frequency.csv"
        if not summary.is_file() or not sweep.is_file():
            raise TableError(f"the long records of {corner} are missing in {folder}")
        with open(summary) as handle:
            figures = {entry["figure"]: entry["value"] for entry in csv.DictReader(handle)}
        with open(sweep) as handle:
            points = list(csv.DictReader(handle))
        if not figures or not points:
            raise TableError(f"the long records of {corner} are empty")
        found[corner] = (figures, points)
    return found


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
# The stimulus of a bench, where the row's own description leaves it open
STIMULUS = {
    "settling": "steps of 0.1 to 1.7 V, 1.7 to 0.1 V and 0.1 to 1.1 V input, each after eight "
                "periods of steady sampling, settled value from a 1 us hold",
}


def conditions(row, all_corners="four corners"):
    parts = []
    corners = row.get("corners")
    # Rows with samples are run at the typical corner alone, unless they name their corners.
    if "samples" in row:
        parts.append(f"{', '.join(corners) if corners else 'tt'}, {row['samples']} mismatch samples")
    else:
        parts.append("tt" if corners == ["tt"] else all_corners if not corners else ", ".join(corners))
    for name, setting in row.get("at", {}).items():
        parts.append(f"{name} {', '.join(str(item) for item in setting)}")
    if row["name"] in STIMULUS:
        parts.append(STIMULUS[row["name"]])
    return ", ".join(parts)


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for cells in [header] + body:
        # A bare |Vgs| in a row's description would read as a substitution.
        cells = [str(cell).replace("|", "\\|") for cell in cells]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def transistor_table(folder, run, rows=None, all_corners="four corners"):
    measured = values(folder)
    body = []
    for row in rows if rows is not None else results_table.rows():
        found = measured.get(row["name"], [])
        picked = results_table.worst(row, found)
        if row["name"] == "model_agreement":
            continue
        value = f"{picked[1]:.4g} {row.get('unit', '')}".strip() if picked else "not measured"
        where = picked[0] if picked else "-"
        body.append([row["about"], conditions(row, all_corners),
                     f"{results_table.limit_text(row)} {row.get('unit', '')}".strip(),
                     value, where, results_table.status(row, picked[1] if picked else None), run])
    return list_table(["Parameter", "Conditions", "Limit", "Worst", "Corner", "Status", "Run"], body,
                      (30, 14, 11, 10, 10, 10, 15))


def model_table(extracted, schematic, folder_records, run, schematic_run):
    figures = model_figures(extracted)
    against_schematic = model_figures(schematic) if schematic else None
    long = records(folder_records)
    body = []

    def worst_of(name, pick):
        corner = pick(CORNERS, key=lambda item: figures[item][name])
        return figures[corner][name], corner

    value, corner = worst_of("sfdr_error_db", max)
    body.append(["Difference between the model's SFDR and the transistors' on the sfdr bench's record",
                 "four corners, 9.0625 MHz, 64 samples", "at most 3 dB", f"{value:.3g} dB", corner,
                 "met" if value <= 3 else "not met", run])
    if against_schematic:
        corner = max(CORNERS, key=lambda item: against_schematic[item]["sfdr_error_db"])
        value = against_schematic[corner]["sfdr_error_db"]
        body.append(["The same difference with the core's schematic, parameters from its block runs",
                     "four corners, 9.0625 MHz, 64 samples", "at most 3 dB", f"{value:.3g} dB", corner,
                     "met" if value <= 3 else "not met", schematic_run])
    value, corner = worst_of("model_sfdr_db", min)
    body.append(["Model SFDR on the sfdr bench's record, noise off", "four corners, 9.0625 MHz, 64 samples",
                 "at least 64 dB", f"{value:.4g} dB", corner, "met" if value >= 64 else "not met", run])
    value, corner = worst_of("settling_error_uv", max)
    body.append(["Model settling error after a 1.6 V step, against an ideally fast loop",
                 "four corners", "at most 750 uV", f"{value:.3g} uV", corner,
                 "met" if value <= 750 else "not met", run])

    corner = min(CORNERS, key=lambda item: float(long[item][0]["sfdr_noise_off_db"]))
    value = float(long[corner][0]["sfdr_noise_off_db"])
    body.append(["SFDR of a 4096-point record, noise off", "four corners, 9.0674 MHz, 0.75 V",
                 "at least 64 dB", f"{value:.4g} dB", corner, "met" if value >= 64 else "not met",
                 f"long records, {run}"])
    corner = min(CORNERS, key=lambda item: float(long[item][0]["sndr_db"]))
    value = float(long[corner][0]["sndr_db"])
    body.append(["SNDR of a 4096-point record, noise from the model's noise parameter (top-plate kT/C only)",
                 "four corners, 9.0674 MHz, 0.75 V", "reported", f"{value:.4g} dB", corner, "reported",
                 f"long records, {run}"])
    worst_sweep = min(((float(point["sfdr_noise_off_db"]), float(point["frequency_hz"]), corner)
                       for corner in CORNERS for point in long[corner][1]))
    body.append(["SFDR against input frequency, noise off", "four corners, 0.5 to 9.95 MHz, 0.75 V",
                 "at least 64 dB", f"{worst_sweep[0]:.4g} dB at {worst_sweep[1] / 1e6:.2f} MHz", worst_sweep[2],
                 "met" if worst_sweep[0] >= 64 else "not met", f"long records, {run}"])
    return list_table(["Parameter", "Conditions", "Limit", "Worst", "Corner", "Status", "Run"], body,
                      (30, 14, 11, 10, 10, 10, 15))


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--revision", required=True)
    parser.add_argument("--extracted", default=str(ROOT / "build" / "signoff" / "urbos"))
    parser.add_argument("--schematic", default=str(ROOT / "build" / "signoff" / "urbos_schematic"),
                        help='folder of `make schematic`, or "none" where that run was not made')
    parser.add_argument("--records", default=str(ROOT / "build" / "model" / "records"))
    parser.add_argument("--fast-hot", default=str(ROOT / "build" / "signoff" / "fast_hot"),
                        help="folder of the run of signoff/fast_hot.toml")
    args = parser.parse_args()

    extracted_run = f"sign-off run at {args.revision}"
    schematic_run = f"schematic run at {args.revision}"
    try:
        extracted = transistor_table(args.extracted, extracted_run)
        with_schematic = args.schematic != "none"
        schematic = transistor_table(args.schematic, schematic_run) if with_schematic else None
        model = model_table(args.extracted, args.schematic if with_schematic else None, args.records,
                            extracted_run, schematic_run)
        with open(ROOT / "signoff" / "fast_hot.toml", "rb") as handle:
            fast_hot_config = tomllib.load(handle)
        fast_hot = transistor_table(args.fast_hot, f"sign-off run of fast_hot at {args.revision}",
                                    fast_hot_config["spec"],
                                    ", ".join(corner["name"] for corner in fast_hot_config["corner"]))
    except (TableError, KeyError, ValueError) as error:
        sys.stderr.write(f"datasheet_tables: {error}\n")
        return 1

    print(".. Generated by doc/datasheet_tables.py from the runs named in each table; "
          "do not edit by hand.\n")
    print("Extracted core\n--------------\n")
    print("The following table gives every row on transistors with sh_core extracted from its "
          "layout and the other blocks as schematics (`signoff run signoff/urbos.toml`).\n")
    print(extracted)
    print("Fast and hot\n------------\n")
    print("The sign-off corners hold no fast and hot corner, so the following table gives the rows of "
          "`signoff run signoff/fast_hot.toml` at ff, 85 C, fast passives, 1.71 and 1.89 V, with sh_core "
          "extracted and the other blocks as schematics.\n")
    print(fast_hot)
    print("Schematic core\n--------------\n")
    if schematic:
        print("The following table gives the same rows with the core's schematic "
              "(`make schematic`).\n")
        print(schematic)
    else:
        print(f"The core's schematic (`make schematic`) was not run at {args.revision}, so no table "
              "with it is given here.\n")
    print("Model\n-----\n")
    print("The following table gives the real-number model's figures, with parameters that the "
          "model bench took from block runs at each corner in the extracted run, and the long records made from "
          "those parameters (`make records`). These are model figures.\n")
    print(model)
    return 0


if __name__ == "__main__":
    sys.exit(main())
