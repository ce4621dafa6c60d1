#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# doc/timing_diagram.py  datasheet timing diagram from a timing bench run
# ----------------------------------------------------------------------------
"""Draw one period of the timing bench at tt, with the two transitions enlarged.

Usage: python3 doc/timing_diagram.py --label TEXT [--out doc/datasheet_timing.png]
       FOLDER [FOLDER ...]

The folders are those given to doc/timing_table.py; the one holding the
timing bench at tt is drawn.
"""

import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
from urbos import measure, rawfile  # noqa: E402
import timing_table  # noqa: E402

CORNER = timing_table.DIAGRAM_CORNER
INPUT_LEVEL = timing_table.DIAGRAM_INPUT_V
RECORD = "timing_high.raw"      # the bench's run at 1.65 V
INPUT_TOLERANCE = 0.01
PERIOD_START = 150e-9           # fourth period, inside the bench's judged span
NS = 1e-9
SIZE = (9.0, 7.5)
DPI = 100

# time windows after the clk rise, in ns
WINDOWS = (("One period", -2.0, 52.0),
           ("clk falling", 24.5, 28.5),
           ("clk rising", 49.6, 54.0))

CORE = "v(xdut.xfront.xcore.{})"
PANELS = (
    ("clk", {"clk": "v(clk)"}),
    ("phi1", {"phi1": "v(xdut.xfront.phi1)"}),
    ("phi1e", {"phi1e": "v(xdut.xfront.phi1e)"}),
    ("phi2", {"phi2": "v(xdut.xfront.phi2)"}),
    ("gin_p, vin", {"gin_p": CORE.format("gin_p"), "vin": "v(vin)"}),
    ("outp, outn", {"outp": "v(outp)", "outn": "v(outn)"}),
)


class DiagramError(RuntimeError):
    """A run that cannot give the diagram."""


def load(folders):
    _, sources, benches = timing_table.collect(folders)
    names = [trace for _, traces in PANELS for trace in traces.values()]
    traces = rawfile.read(benches[CORNER] / RECORD, names)
    held = float(np.median(traces["v(vin)"]))
    if abs(held - INPUT_LEVEL) > INPUT_TOLERANCE:
        raise DiagramError(f"{RECORD} has its input at {held:.3f} V, not {INPUT_LEVEL} V")
    return traces, sources[CORNER]


def clock_rise(traces):
    time = traces["time"]
    clk = traces["v(clk)"]
    rises = measure.crossings(time, clk, 0.5 * clk.max(), rising=True)
    near = rises[np.abs(rises - PERIOD_START) < 5 * NS]
    if near.size != 1:
        raise DiagramError(f"{near.size} clk rises near {PERIOD_START / NS:.0f} ns, one expected")
    return float(near[0])


def draw(traces, start, label, source, out):
    time = (traces["time"] - start) / NS
    figure, axes = plt.subplots(len(PANELS), len(WINDOWS), figsize=SIZE, sharex="col",
                                gridspec_kw={"width_ratios": (2.2, 1, 1)})
    for column, (title, low, high) in enumerate(WINDOWS):
        shown = (time >= low) & (time <= high)
        axes[0, column].set_title(title, fontsize=9)
        for row, (name, wanted) in enumerate(PANELS):
            axis = axes[row, column]
            for legend, trace in wanted.items():
                axis.plot(time[shown], traces[trace][shown], linewidth=1.0, label=legend)
            axis.set_xlim(low, high)
            axis.grid(True, linewidth=0.3)
            axis.tick_params(labelsize=7)
            if column == 0:
                axis.set_ylabel(f"{name} (V)", fontsize=8)
                if len(wanted) > 1:
                    axis.legend(fontsize=7, loc="upper right")
        axes[-1, column].set_xlabel("time after clk rising (ns)", fontsize=8)
    figure.suptitle(f"{CORNER}, vin {INPUT_LEVEL} V, {label} ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--label", required=True, help="the run's name, for example 'sign-off run at 94254d5'")
    parser.add_argument("--out", default=str(ROOT / "doc" / timing_table.DIAGRAM))
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args()
    try:
        traces, source = load(args.folders)
        draw(traces, clock_rise(traces), args.label, source, args.out)
    except (DiagramError, timing_table.TimingError, rawfile.RawFileError, measure.MeasurementError,
            OSError) as error:
        sys.stderr.write(f"timing_diagram: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
