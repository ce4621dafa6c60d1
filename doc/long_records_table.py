#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# doc/long_records_table.py  long-record tables from the model's CSV files
# ----------------------------------------------------------------------------
"""Print doc/long_records.rst from the CSV files of urbos.long_records.

Usage: python3 doc/long_records_table.py --records build/model/records
           --label "model with parameters from the sign-off run at REV"
"""

import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SFDR_MIN_DB = 64.0
NOISE_MAX_V = 250e-6
FULL_SCALE = 0.75
NOISE_SET_DB = 1.0

HEADERS = {
    "summary": ["figure", "value"],
    "spectrum": ["bin", "frequency_hz", "dbfs_noise_off", "dbfs_noise_on"],
    "frequency": ["frequency_hz", "amplitude_v", "sfdr_noise_off_db", "sndr_db"],
    "amplitude": ["frequency_hz", "amplitude_v", "sfdr_noise_off_db", "sndr_db"],
}
SUMMARY = ("bin", "frequency_hz", "amplitude_v", "step_s", "seed", "noise_rms_v", "sfdr_noise_off_db",
           "thd_noise_off_db", "sndr_noise_off_db", "sfdr_db", "sndr_db", "enob_bits")


class TableError(RuntimeError):
    """A missing or garbled CSV file."""


# ----------------------------------------------------------------------------
# CSV files
# ----------------------------------------------------------------------------
def read_csv(path, kind):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADERS[kind]:
        raise TableError(f"{path}: header is not `{','.join(HEADERS[kind])}`")
    if len(rows) < 2:
        raise TableError(f"{path} holds no data")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADERS[kind]):
            raise TableError(f"{path}:{number}: {len(row)} fields, {len(HEADERS[kind])} expected")
        try:
            values = [row[0]] + [float(cell) for cell in row[1:]] if kind == "summary" \
                else [float(cell) for cell in row]
        except ValueError:
            raise TableError(f"{path}:{number}: `{','.join(row)}` holds a field that is no number") from None
        if not all(math.isfinite(value) for value in values[1:]):
            raise TableError(f"{path}:{number}: a value is not finite")
        table.append(values)
    return table


def read_corner(folder, corner):
    summary = dict(read_csv(folder / f"{corner}_summary.csv", "summary"))
    missing = [name for name in SUMMARY if name not in summary]
    if missing:
        raise TableError(f"{corner}_summary.csv lacks " + ", ".join(missing))
    read_csv(folder / f"{corner}_spectrum.csv", "spectrum")
    return {
        "summary": summary,
        "frequency": read_csv(folder / f"{corner}_frequency.csv", "frequency"),
        "amplitude": read_csv(folder / f"{corner}_amplitude.csv", "amplitude"),
    }


def find_corners(folder):
    found = sorted(path.name[:-len("_summary.csv")] for path in folder.glob("*_summary.csv"))
    ordered = [corner for corner in CORNERS if corner in found]
    ordered += [corner for corner in found if corner not in CORNERS]
    if not ordered:
        raise TableError(f"{folder} holds no CORNER_summary.csv")
    return ordered


# ----------------------------------------------------------------------------
# Figures and marks
# ----------------------------------------------------------------------------
def noise_only_db(amplitude, rms):
    return 20 * math.log10(amplitude / math.sqrt(2) / rms)


def sfdr_cell(value, judged=True):
    text = f"{value:.1f}"
    return text + " (missed)" if judged and value < SFDR_MIN_DB else text


def noise_set(rows, rms):
    """Rows whose SNDR lies within NOISE_SET_DB of what the noise alone allows."""
    return [row for row in rows if noise_only_db(row[1], rms) - row[3] <= NOISE_SET_DB]


def table(header, lines):
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += [" ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip() for cells in lines]
    out.append(rule)
    return out


def join(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def title(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return textwrap.fill(text, width=78, break_on_hyphens=False).splitlines() + [""]


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
def spectra(corners, data):
    first = data[corners[0]]["summary"]
    lines = title("1. 4096-point spectra", "=")
    lines += paragraph(f"Each corner was run at full scale ({FULL_SCALE} V amplitude) on bin {int(first['bin'])} "
                       f"of 4096 ({first['frequency_hz'] * 1e-6:.4f} MHz), once with the noise off and once "
                       "with it on. The following table gives the results.")

    header = ["Corner", "Noise (uV rms)", "SFDR, no noise (dB)", "THD, no noise (dB)", "SFDR (dB)",
              "SNDR (dB)", "ENOB (bit)", "Noise-only SNDR (dB)"]
    rows = []
    for corner in corners:
        summary = data[corner]["summary"]
        rms = summary["noise_rms_v"]
        rows.append([
            corner,
            f"{rms * 1e6:.0f}" + (" (missed)" if rms > NOISE_MAX_V else ""),
            sfdr_cell(summary["sfdr_noise_off_db"]),
            f"{summary['thd_noise_off_db']:.1f}",
            sfdr_cell(summary["sfdr_db"]),
            f"{summary['sndr_db']:.1f}",
            f"{summary['enob_bits']:.2f}",
            f"{noise_only_db(FULL_SCALE, rms):.1f}",
        ])
    lines += table(header, rows) + [""]

    missed = [corner for corner in corners
              if min(data[corner]["summary"]["sfdr_noise_off_db"], data[corner]["summary"]["sfdr_db"]) < SFDR_MIN_DB]
    if missed:
        lines += paragraph(f"SFDR misses the specification's limit of {SFDR_MIN_DB:.0f} dB at {join(missed)}.")
    else:
        lines += paragraph(f"SFDR meets the specification's limit of {SFDR_MIN_DB:.0f} dB at every corner.")

    allowed = noise_only_db(FULL_SCALE, NOISE_MAX_V)
    noisy = [corner for corner in corners if data[corner]["summary"]["noise_rms_v"] > NOISE_MAX_V]
    text = (f"The specification's output noise row of {NOISE_MAX_V * 1e6:.0f} uV rms would alone allow an "
            f"SNDR of {allowed:.1f} dB at full scale.")
    if noisy:
        text += (f" The noise estimate misses that row at {join(noisy)}, so SNDR there falls short of "
                 f"{allowed:.1f} dB.")
    lines += paragraph(text + " The last column gives the SNDR that the noise in the parameter file alone "
                       "allows.")
    return lines


def frequency_sweep(corners, data):
    lines = title("2. SFDR and SNDR against input frequency", "=")
    lines += paragraph(f"The input frequency was swept on odd bins up to Nyquist at full scale ({FULL_SCALE} V "
                       "amplitude). The following table gives SFDR with the noise off and SNDR with it on, in dB.")
    lines += sweep_table(corners, data, "frequency", "Frequency (MHz)", lambda row: f"{row[0] * 1e-6:.3f}",
                         judged=lambda row: True)
    missed = [f"{corner} ({join(f'{row[0] * 1e-6:.2f}' for row in data[corner]['frequency'] if row[2] < SFDR_MIN_DB)} MHz)"
              for corner in corners if any(row[2] < SFDR_MIN_DB for row in data[corner]["frequency"])]
    if missed:
        lines += paragraph(f"SFDR misses the specification's limit of {SFDR_MIN_DB:.0f} dB at {join(missed)}.")
    else:
        lines += paragraph(f"SFDR meets the specification's limit of {SFDR_MIN_DB:.0f} dB at every frequency "
                           "and corner.")
    lines += noise_sentence(corners, data, "frequency", lambda row: f"{row[0] * 1e-6:.2f} MHz")
    return lines


def amplitude_sweep(corners, data):
    first = data[corners[0]]["summary"]
    lines = title("3. SFDR and SNDR against amplitude", "=")
    lines += paragraph(f"The amplitude was stepped down from {FULL_SCALE} V in 6 dB steps on bin "
                       f"{int(first['bin'])} ({first['frequency_hz'] * 1e-6:.4f} MHz). The following table gives "
                       "SFDR in dBc with the noise off and SNDR in dB with it on.")
    lines += sweep_table(corners, data, "amplitude", "Amplitude (V)",
                         lambda row: f"{row[1]:.4g} ({20 * math.log10(row[1] / FULL_SCALE):.1f} dBFS)",
                         judged=lambda row: row[1] >= FULL_SCALE)
    missed = [corner for corner in corners
              if any(row[1] >= FULL_SCALE and row[2] < SFDR_MIN_DB for row in data[corner]["amplitude"])]
    lines += paragraph("The specification's SFDR limit is stated for a full-scale input, so only the "
                       f"{FULL_SCALE} V row is held to it. "
                       + (f"That row misses {SFDR_MIN_DB:.0f} dB at {join(missed)}." if missed
                          else f"That row meets {SFDR_MIN_DB:.0f} dB at every corner."))
    lines += noise_sentence(corners, data, "amplitude", lambda row: f"{row[1] * 1e3:.1f} mV")
    return lines


def sweep_table(corners, data, kind, first, label, judged):
    header = [first]
    for corner in corners:
        header += [f"{corner} SFDR", f"{corner} SNDR"]
    points = [row for row in data[corners[0]][kind]]
    lines = []
    for index, point in enumerate(points):
        cells = [label(point)]
        for corner in corners:
            rows = data[corner][kind]
            if index >= len(rows) or abs(rows[index][0] - point[0]) > 1e-3 or abs(rows[index][1] - point[1]) > 1e-9:
                raise TableError(f"{corner}_{kind}.csv does not hold the points of {corners[0]}_{kind}.csv")
            cells += [sfdr_cell(rows[index][2], judged(rows[index])), f"{rows[index][3]:.1f}"]
        lines.append(cells)
    for corner in corners:
        if len(data[corner][kind]) != len(points):
            raise TableError(f"{corner}_{kind}.csv does not hold the points of {corners[0]}_{kind}.csv")
    return table(header, lines) + [""]


def noise_sentence(corners, data, kind, label):
    """Where the noise sets SNDR, as one sentence."""
    parts, others = [], []
    for corner in corners:
        rows = data[corner][kind]
        rms = data[corner]["summary"]["noise_rms_v"]
        set_by_noise = noise_set(rows, rms)
        if len(set_by_noise) == len(rows):
            parts.append(corner)
        else:
            rest = [row for row in rows if row not in set_by_noise]
            others.append(f"{corner} at {join(label(row) for row in rest)}")
    text = (f"SNDR is taken as set by the noise where it lies within {NOISE_SET_DB:.0f} dB of the figure that "
            "the noise alone allows.")
    if parts:
        text += f" That holds at every point at {join(parts)}."
    if others:
        text += f" Distortion takes a larger share at {join(others)}."
    return paragraph(text)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def document(folder, label):
    corners = find_corners(folder)
    data = {corner: read_corner(folder, corner) for corner in corners}
    steps = sorted({data[corner]["summary"]["step_s"] for corner in corners})
    seeds = sorted({int(data[corner]["summary"]["seed"]) for corner in corners})
    lines = [
        ".. " + "-" * 75,
        ".. long_records.rst  model spectra and sweeps over the corners",
        ".. " + "-" * 75,
        ".. This file is generated by doc/long_records_table.py from the CSV files",
        ".. of python3 -m urbos.long_records. Edit the script, not this file.",
        "",
    ]
    lines += ["=" * 18, "URBOS long records", "=" * 18, ""]
    lines += paragraph(
        f"The figures below come from the {label}. They are model figures, not transistor ones, and "
        f"cover the corner{'s' if len(corners) > 1 else ''} {join(corners)}. The real-number model was stepped at "
        f"{join(f'{step * 1e12:.0f} ps' for step in steps)} through generated sine records at 20 MS/s "
        "with the input on vin around 0.9 V. Each record gives 4096 held differential samples after "
        "8 samples of pre-roll. Every input lies on an odd bin of 4096, so the records are coherent and "
        "are analysed without a window.")
    lines += paragraph(
        "SNDR is the power of the fundamental over that of every other bin but DC, SFDR is the "
        "fundamental over the largest other bin, and THD is the sum of harmonics 2 to 6 over the "
        "fundamental. With the noise on, the model adds the noise estimate of the parameter file to each "
        f"sample, drawn with the fixed seed {join(str(seed) for seed in seeds)}.")
    lines += spectra(corners, data)
    lines += frequency_sweep(corners, data)
    lines += amplitude_sweep(corners, data)
    while lines and lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of doc/long_records.rst")
    parser.add_argument("--records", required=True, help="folder of the CSV files (build/model/records)")
    parser.add_argument("--label", required=True, help="source of the figures, as a phrase")
    args = parser.parse_args(argv)
    try:
        text = document(Path(args.records), args.label)
    except TableError as error:
        sys.stderr.write(f"long_records_table: {error}\n")
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
