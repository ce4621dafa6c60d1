#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/function_post.py  held error and common modes of the record
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import measure, rawfile, record  # noqa: E402

SETTLE = 400e-9     # the first eight periods bring the CMFB to its steady state
EXPECTED = 25
COMMON = ["v(vicm)", "v(xdut.xp)", "v(xdut.xn)"]


def main():
    traces = record.load("function.raw", extra=COMMON)
    held = record.samples(traces, record.supply(), start=SETTLE)
    if held.held.size != EXPECTED:
        raise measure.MeasurementError(f"{held.held.size} held samples, {EXPECTED} expected")

    error = held.held - held.ideal
    time = traces["time"]
    vcm = measure.value_at(time, traces["v(vcm)"], held.held_at)
    vicm = measure.value_at(time, traces["v(vicm)"], held.held_at)
    x_common = 0.5 * (measure.value_at(time, traces["v(xdut.xp)"], held.held_at)
                      + measure.value_at(time, traces["v(xdut.xn)"], held.held_at))

    print(f"held_error_mv = {abs(measure.worst(error)) * 1e3:.4f}")
    print(f"x_cm_error_mv = {abs(measure.worst(x_common - vicm)) * 1e3:.4f}")
    print(f"out_cm_error_mv = {abs(measure.worst(held.common - vcm)) * 1e3:.4f}")
    print(f"held_samples = {held.held.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
