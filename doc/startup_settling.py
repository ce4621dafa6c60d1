#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# doc/startup_settling.py  output common mode after the start-up ramp
# ----------------------------------------------------------------------------
"""Print, per corner, how soon the output common mode settles after the
start-up bench's supply ramp.

Usage: python3 doc/startup_settling.py FOLDER [FOLDER ...]

Each FOLDER is a sign-off run or a `signoff sim ... startup` output folder.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from urbos import measure, rawfile, record  # noqa: E402

RAMP_END = 1.0e-6
VCM = 0.9
BOUNDS_MV = (30.0, 16.0)        # output_common_mode and startup rows
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


class StartupError(RuntimeError):
    """A run that cannot give the figures."""


def supply(deck):
    if not deck.is_file():
        raise StartupError(f"{deck} is missing")
    found = set(re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", deck.read_text(), re.IGNORECASE | re.MULTILINE))
    if len(found) != 1:
        raise StartupError(f"{deck} sets vdd {len(found)} times, once expected")
    return float(found.pop())


def settled_from(error, bound):
    """Index of the first hold from which every later |error| stays within bound."""
    outside = np.flatnonzero(np.abs(error) > bound)
    if outside.size == 0:
        return 0
    if outside[-1] == error.size - 1:
        raise StartupError(f"the last hold of the record is still {abs(error[-1]) * 1e3:.1f} mV off")
    return int(outside[-1] + 1)


def figures(bench):
    vdd = supply(bench / "run.sp")
    traces = rawfile.read(bench / "startup.raw", list(record.TRACES.values()))
    # Hold windows inside the ramp are short, so the record is cut just
    # before the ramp ends and only holds sampled after it are read.
    traces = record.after(traces, RAMP_END - 0.5 * record.PERIOD)
    held = record.samples(traces, vdd, start=RAMP_END)
    common = held.common - VCM
    sample = held.held - held.ideal
    found = {"first_hold_ns": held.held_at[0] * 1e9,
             "first_cm_error_mv": common[0] * 1e3,
             "first_held_error_mv": sample[0] * 1e3}
    for name, error in (("cm", common), ("held", sample)):
        for bound in BOUNDS_MV:
            settled = settled_from(error, bound * 1e-3)
            found[f"{name}_within_{bound:g}mv_hold"] = settled + 1
            found[f"{name}_within_{bound:g}mv_after_ramp_ns"] = (held.held_at[settled] - RAMP_END) * 1e9
    return found


def main(argv):
    if len(argv) < 2:
        sys.stderr.write(__doc__)
        return 2
    try:
        runs = {}
        for folder in argv[1:]:
            for bench in sorted((Path(folder) / "spec" / "startup").glob("*/startup.raw")):
                corner = bench.parent.name
                if corner in runs:
                    raise StartupError(f"the start-up bench at {corner} is found twice")
                runs[corner] = figures(bench.parent)
        if not runs:
            raise StartupError("no start-up bench run (spec/startup/CORNER/startup.raw) found")
    except (StartupError, rawfile.RawFileError, measure.MeasurementError) as error:
        sys.stderr.write(f"startup_settling: {error}\n")
        return 1
    for corner in sorted(runs, key=lambda name: CORNERS.index(name) if name in CORNERS else len(CORNERS)):
        for name, value in runs[corner].items():
            print(f"{corner} {name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
