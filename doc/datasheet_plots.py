#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# doc/datasheet_plots.py  datasheet figures from a sign-off run
# ----------------------------------------------------------------------------
"""Usage: python3 doc/datasheet_plots.py --run build/signoff/urbos --label TEXT
          [--sweeps FOLDER] --out doc
"""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
from urbos import measure, rawfile, record, trim  # noqa: E402
import results_table  # noqa: E402
import settling_post  # noqa: E402
import sfdr_post  # noqa: E402

SCRIPT = "doc/datasheet_plots.py"
SIZE = (6.4, 4.0)
DPI = 100
GUARD = 0.2e-9
SAMPLE_RATE = 1 / record.PERIOD
INPUT_MHZ = sfdr_post.CYCLES * SAMPLE_RATE / sfdr_post.SAMPLES / 1e6
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SWEEP_HEADER = ["frequency_hz", "amplitude_v", "sfdr_noise_off_db", "sndr_db"]


class PlotError(RuntimeError):
    """An input that is missing, empty or cannot be read."""


# ----------------------------------------------------------------------------
# Sign-off run
# ----------------------------------------------------------------------------
class Run:
    def __init__(self, folder, label):
        self.folder = Path(folder)
        self.label = label
        table = self.folder / "spec" / "values.csv"
        if not table.is_file():
            raise PlotError(f"{table} is missing")
        # The netlists folder decides which cells ran extracted.
        if not (self.folder / "netlists").is_dir():
            raise PlotError(f"{self.folder / 'netlists'} is missing, so the netlist source is unknown")
        found = results_table.read_values(["", label, str(self.folder)], "urbos", "")
        if found is None:
            raise PlotError(f"{table} cannot be read")
        self.entries = found[1]
        self.limits = {row["name"]: row for row in results_table.rows()}

    def values(self, row):
        """[(where, value, netlist)] of one row of values.csv, in file order."""
        found = []
        for entry in self.entries:
            if entry.get("row") != row:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise PlotError(f"values.csv: {row} at {entry.get('where')} has the value "
                                f"{entry.get('value')!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"values.csv: {row} at {entry['where']} is {value}")
            found.append((entry["where"], value, entry["netlist"]))
        if not found:
            raise PlotError(f"values.csv holds no {row} row")
        return found

    def value(self, row, where):
        matches = [value for place, value, _ in self.values(row) if place == where]
        if len(matches) != 1:
            raise PlotError(f"values.csv holds {len(matches)} {row} values at {where}, one expected")
        return matches[0]

    def source(self, *rows):
        return ", ".join(sorted({netlist for row in rows for *_, netlist in self.values(row)}))

    def limit(self, row, side):
        if row not in self.limits or side not in self.limits[row]:
            raise PlotError(f"the specification gives no {side} limit for {row}")
        return float(self.limits[row][side])

    def bench(self, name, where):
        folder = self.folder / "spec" / name / where
        if not folder.is_dir():
            raise PlotError(f"{folder} is missing")
        return folder


def deck_setting(path, name):
    """A '.param vdd=' or '.temp' value of a run's deck or header."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    pattern = r"^\.param\s+vdd\s*=\s*(\S+)" if name == "vdd" else r"^\.temp\s+(\S+)"
    found = re.findall(pattern, path.read_text(), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise PlotError(f"{path} does not set {name}")
    try:
        values = {float(text) for text in found}
    except ValueError:
        raise PlotError(f"{path}: {name} is set to {', '.join(found)}") from None
    if len(values) != 1:
        raise PlotError(f"{path} sets {name} to different values: {', '.join(found)}")
    return values.pop()


def agree(measured, recorded, tolerance, what):
    if abs(measured - recorded) > tolerance:
        raise PlotError(f"{what}: the raw file gives {measured:.6g}, values.csv {recorded:.6g}")


# ----------------------------------------------------------------------------
# Figure frame
# ----------------------------------------------------------------------------
def figure(rows, columns, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def finish(fig, name, label, source):
    fig.text(0.01, 0.01, f"{label}; {source}", fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    return name, fig


def save(figures, out, label):
    for name, fig in figures:
        path = out / name
        fig.savefig(path, metadata={"Description": f"made by {SCRIPT} from the {label}"})
        plt.close(fig)
        print(f"{path}: {path.stat().st_size / 1024:.1f} kB")


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def spectrum_plot(run):
    corner = min(run.values("sfdr"), key=lambda entry: entry[1])[0]
    folder = run.bench("sfdr", corner)
    vdd = deck_setting(folder / "run.sp", "vdd")
    traces = rawfile.read(folder / "sfdr.raw", list(record.TRACES.values()))
    held = record.samples(traces, vdd, start=sfdr_post.PREROLL).held
    if held.size < sfdr_post.SAMPLES:
        raise PlotError(f"{folder / 'sfdr.raw'}: {held.size} held samples, {sfdr_post.SAMPLES} expected")
    held = held[-sfdr_post.SAMPLES:]
    sfdr = measure.sfdr_db(held, sfdr_post.CYCLES)
    agree(sfdr, run.value("sfdr", corner), 2e-3, f"SFDR at {corner}")

    power = np.abs(np.fft.rfft(held - held.mean())) ** 2
    level = 10 * np.log10(power[1:] / power[sfdr_post.CYCLES])
    frequency = np.arange(1, power.size) * SAMPLE_RATE / held.size / 1e6
    spurs = np.delete(np.arange(level.size), sfdr_post.CYCLES - 1)
    worst = spurs[np.argmax(level[spurs])]
    floor = 10 * math.floor(level.min() / 10) - 10

    fig, axes = figure(1, 1)
    axes.vlines(frequency, floor, level, color="tab:blue", linewidth=1.5)
    axes.plot(frequency[worst], level[worst], "v", color="tab:red")
    axes.axhline(-sfdr, color="tab:red", linestyle="--", linewidth=0.8)
    axes.annotate(f"SFDR {sfdr:.1f} dB", (frequency[worst], level[worst]),
                  xytext=(6, 8), textcoords="offset points", color="tab:red")
    axes.set_xlim(0, SAMPLE_RATE / 2e6 * 1.02)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"Held output at {corner} (worst corner), {sfdr_post.SAMPLES} samples, "
                   f"{INPUT_MHZ:g} MHz full scale", fontsize=10)
    axes.grid(alpha=0.3)
    return finish(fig, "datasheet_spectrum.png", run.label, run.source("sfdr"))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def settling_plot(run):
    folder = run.bench("settling", "tt")
    vdd = deck_setting(folder / "run.sp", "vdd")
    names = ["v(clk_source)", "v(xdut.xfront.phi2)", "v(outp)", "v(outn)"]
    traces = rawfile.read(folder / "settling.raw", names)
    time = traces["time"]
    windows = measure.hold_windows(time, traces[names[1]], traces[names[0]], record.PERIOD, vdd / 2)
    held = traces["v(outp)"] - traces["v(outn)"]
    results = measure.settling_errors(time, held, windows, record.PERIOD, GUARD)
    if len(results) != len(settling_post.STEPS):
        raise PlotError(f"{folder / 'settling.raw'}: {len(results)} long holds, "
                        f"{len(settling_post.STEPS)} expected")
    agree(max(abs(error) for error, _ in results) * 1e3, run.value("settling", "tt"), 2e-4,
          "settling error at tt")

    # First long hold, found as measure.settling_errors finds it
    durations = windows[:, 1] - windows[:, 0]
    normal = float(np.median(durations[durations < 2 * record.PERIOD]))
    start, end = windows[np.nonzero(durations > 10 * record.PERIOD)[0][0]]
    settled = measure.value_at(time, held, end - GUARD)
    step_at = normal - GUARD
    step_error = results[0][0]

    keep = (time >= start - 5e-9) & (time <= end - GUARD)
    since = (time[keep] - start) * 1e9
    error = np.abs(held[keep] - settled) * 1e3
    limit = run.limit("settling", "max")

    fig, (left, right) = figure(1, 2)
    shown = since <= 2 * normal * 1e9
    left.plot(since[shown], held[keep][shown], color="tab:blue")
    left.axvline(step_at * 1e9, color="tab:red", linestyle="--", linewidth=0.8)
    left.text(step_at * 1e9, 0.5, " end of\n normal hold", color="tab:red", fontsize=8,
              transform=left.get_xaxis_transform())
    left.set_xlabel("time from start of hold (ns)")
    left.set_ylabel("outp - outn (V)")
    left.set_title(f"Step {settling_post.STEPS[0]} at tt", fontsize=10)
    left.grid(alpha=0.3)

    after = since > 0.1
    right.loglog(since[after], error[after], color="tab:blue")
    right.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    right.text(since[after][0], limit * 1.3, f"limit {limit:g} mV", color="tab:red", fontsize=8)
    marker = (step_at * 1e9, max(abs(step_error) * 1e3, 1e-5))
    right.plot(*marker, "o", color="tab:red")
    right.annotate(f"end of normal hold\n{step_error * 1e3:+.4f} mV", marker,
                   xytext=(-8, -8), textcoords="offset points", color="tab:red", fontsize=8,
                   ha="right", va="top")
    right.set_ylim(1e-5, 2e3)
    right.set_xlabel("time from start of hold (ns)")
    right.set_ylabel("|error| against settled value (mV)")
    right.set_title(f"Settled value {settled:.4f} V after {(end - start) * 1e9:.0f} ns", fontsize=10)
    right.grid(alpha=0.3)
    return finish(fig, "datasheet_settling.png", run.label, run.source("settling"))


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------
def trim_offset(folder, name, vdd):
    # trim.offset takes its folder and supply from the sign-off environment.
    os.environ["SIGNOFF_DIR"] = str(folder)
    os.environ["SIGNOFF_VDD"] = repr(vdd)
    return trim.offset(f"{name}.raw")


def symmetric_bins(values, width):
    """Bin edges about zero that hold every value."""
    reach = width * (math.floor(max(abs(value) for value in values) / width) + 2)
    return np.linspace(-reach, reach, round(2 * reach / width) + 1)


def offset_plot(run):
    """Signs come from the code 32 and chosen-code raw files, because the
    trim log prints only the magnitudes of those two offsets."""
    untrimmed = run.values("offset_untrimmed")
    trimmed = dict((where, value) for where, value, _ in run.values("offset_trimmed"))
    folders = {path.name for path in (run.folder / "spec" / "trim").glob("*_sample_*")}
    wanted = {where.replace(" ", "_") for where, *_ in untrimmed}
    if folders != wanted or set(trimmed) != {where for where, *_ in untrimmed}:
        raise PlotError("the trim sample folders and the offset rows of values.csv name different samples")

    signed = {"untrimmed": [], "trimmed": []}
    for where, magnitude, _ in untrimmed:
        folder = run.bench("trim", where.replace(" ", "_"))
        vdd = deck_setting(folder / "header.spice", "vdd")
        for key, name, recorded in (("untrimmed", f"code{trim.MID_CODE}", magnitude),
                                    ("trimmed", "chosen", trimmed[where])):
            value = trim_offset(folder, name, vdd) * 1e3
            agree(abs(value), recorded, 2e-4, f"{key} offset of {where}")
            signed[key].append(value)
    limit = run.limit("offset_trimmed", "max")

    fig, (left, right) = figure(1, 2)
    left.hist(signed["untrimmed"], bins=symmetric_bins(signed["untrimmed"], 2.0), color="tab:blue",
              edgecolor="white")
    left.set_title(f"Untrimmed (code {trim.MID_CODE}), {len(untrimmed)} samples at tt", fontsize=10)
    right.hist(signed["trimmed"], bins=symmetric_bins(signed["trimmed"] + [limit], 0.1), color="tab:green",
               edgecolor="white")
    for side in (-limit, limit):
        right.axvline(side, color="tab:red", linestyle="--", linewidth=0.8)
    right.set_title(f"Trimmed (chosen code), limit +/-{limit:g} mV", fontsize=10)
    for axes in (left, right):
        axes.set_xlabel("output offset (mV)")
        axes.set_ylabel("samples")
        axes.yaxis.get_major_locator().set_params(integer=True)
        axes.grid(alpha=0.3)
    return finish(fig, "datasheet_offset.png", run.label, run.source("offset_untrimmed", "offset_trimmed"))


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def corners_plot(run):
    sfdr = run.values("sfdr")
    noise = dict((where, value) for where, value, _ in run.values("noise"))
    corners = [where for where, *_ in sfdr]
    if set(noise) != set(corners) or len(noise) != len(corners):
        raise PlotError("values.csv gives SFDR and noise at different corners")

    ticks = []
    for corner in corners:
        temps = {deck_setting(run.bench(bench, corner) / "run.sp", "temp") for bench in ("sfdr", "noise")}
        if len(temps) != 1:
            raise PlotError(f"the sfdr and noise runs at {corner} ran at different temperatures")
        ticks.append(f"{corner}\n{temps.pop():g} C")

    fig, (left, right) = figure(1, 2)
    position = np.arange(len(corners))
    panels = ((left, [value for _, value, _ in sfdr], "sfdr", "min", "SFDR (dB)", f"SFDR at {INPUT_MHZ:g} MHz"),
              (right, [noise[corner] for corner in corners], "noise", "max", "noise (uV rms)",
               "Output noise (estimate)"))
    for axes, values, row, side, unit, title in panels:
        limit = run.limit(row, side)
        axes.plot(position, values, "o", color="tab:blue")
        for index, value in enumerate(values):
            axes.annotate(f"{value:.4g}", (index, value), xytext=(0, 7), textcoords="offset points",
                          fontsize=8, ha="center")
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
        axes.text(len(corners) - 0.5, limit, f"limit {limit:g}",
                  color="tab:red", fontsize=8, ha="right", va="bottom")
        low, high = min(values + [limit]), max(values + [limit])
        axes.set_ylim(low - 0.15 * (high - low), high + 0.15 * (high - low))
        axes.set_xticks(position, ticks)
        axes.set_xlim(-0.5, len(corners) - 0.5)
        axes.set_ylabel(unit)
        axes.set_title(title, fontsize=10)
        axes.grid(alpha=0.3)
    return finish(fig, "datasheet_corners.png", run.label, run.source("sfdr", "noise"))


# ----------------------------------------------------------------------------
# Model sweeps
# ----------------------------------------------------------------------------
def sweep_file(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != SWEEP_HEADER:
            raise PlotError(f"{path}: header {header}, expected {','.join(SWEEP_HEADER)}")
        rows = []
        for number, line in enumerate(reader, start=2):
            try:
                values = [float(field) for field in line]
            except ValueError:
                raise PlotError(f"{path} line {number}: {','.join(line)!r} is not numeric") from None
            if len(values) != len(SWEEP_HEADER) or not all(map(math.isfinite, values)):
                raise PlotError(f"{path} line {number}: {len(SWEEP_HEADER)} finite values expected")
            rows.append(values)
    if not rows:
        raise PlotError(f"{path} holds no points")
    return np.array(rows)


def sweeps(folder, kind):
    """{corner: points} of every FOLDER/CORNER_KIND.csv."""
    found = {path.name.removesuffix(f"_{kind}.csv"): sweep_file(path)
             for path in sorted(folder.glob(f"*_{kind}.csv"))}
    if "tt" not in found:
        raise PlotError(f"{folder / f'tt_{kind}.csv'} is missing")
    return found


def held_constant(found, column, scale, unit):
    """' at VALUE UNIT' when every point of every corner shares one value."""
    values = np.unique(np.concatenate([points[:, column] for points in found.values()]))
    return f" at {values[0] * scale:.4g} {unit}" if values.size == 1 else ""


def sweep_plot(run_label, folder, limit):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"sweep folder {folder} is missing")
    frequency, amplitude = sweeps(folder, "frequency"), sweeps(folder, "amplitude")
    corners = sorted(set(frequency) | set(amplitude),
                     key=lambda name: (CORNERS.index(name) if name in CORNERS else len(CORNERS), name))
    colours = dict(zip(corners, plt.rcParams["axes.prop_cycle"].by_key()["color"] * len(corners)))

    fig, (left, right) = figure(1, 2, sharey=True)
    panels = ((left, frequency, 0, 1e-6, "input frequency (MHz)",
               "Against frequency" + held_constant(frequency, 1, 1.0, "V")),
              (right, amplitude, 1, 1.0, "amplitude (V)",
               "Against amplitude" + held_constant(amplitude, 0, 1e-6, "MHz")))
    for axes, found, column, scale, unit, title in panels:
        for corner in (name for name in corners if name in found):
            points = found[corner][np.argsort(found[corner][:, column])]
            axes.plot(points[:, column] * scale, points[:, 2], "o-", color=colours[corner], markersize=3,
                      label=f"SFDR {corner}, noise off")
            axes.plot(points[:, column] * scale, points[:, 3], "s--", color=colours[corner], markersize=3,
                      label=f"SNDR {corner}")
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
        axes.text(axes.get_xlim()[0], limit, f" SFDR limit {limit:g} dB", color="tab:red",
                  fontsize=8, va="bottom")
        axes.set_xlabel(unit)
        axes.set_title(title, fontsize=10)
        axes.grid(alpha=0.3)
    left.legend(fontsize=6, ncol=2, loc="lower left")
    left.set_ylabel("SFDR, SNDR (dB)")
    return finish(fig, "datasheet_sweep.png", run_label, f"real-number model figures from {folder}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet figures from a sign-off run.")
    parser.add_argument("--run", required=True, help="sign-off output folder, e.g. build/signoff/urbos")
    parser.add_argument("--label", required=True, help='e.g. "sign-off run at daff866"')
    parser.add_argument("--sweeps", help="folder of the model's CORNER_frequency.csv and CORNER_amplitude.csv")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    options = parser.parse_args()

    out = Path(options.out)
    try:
        if not Path(options.run).is_dir():
            raise PlotError(f"run folder {options.run} is missing")
        run = Run(options.run, options.label)
        figures = [spectrum_plot(run), settling_plot(run), offset_plot(run), corners_plot(run)]
        if options.sweeps:
            figures.append(sweep_plot(options.label, options.sweeps, run.limit("sfdr", "min")))

        # Nothing is written unless every figure could be drawn.
        out.mkdir(parents=True, exist_ok=True)
        save(figures, out, options.label)
    except (PlotError, measure.MeasurementError, rawfile.RawFileError, trim.TrimError, OSError) as error:
        sys.stderr.write(f"datasheet_plots: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
