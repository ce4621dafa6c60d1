#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/gain_post.py  gain error of the four held levels
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import measure, record  # noqa: E402

FIRST_LEVEL = 40e-9     # the mid-scale period before it only starts the loops
EXPECTED = 4


def main():
    held = record.samples(record.load("gain.raw"), record.supply(), start=FIRST_LEVEL)
    if held.held.size != EXPECTED:
        raise measure.MeasurementError(f"{held.held.size} held samples, {EXPECTED} expected")
    slope, intercept = measure.gain_and_offset(held.ideal, held.held)
    for ideal, value in zip(held.ideal, held.held):
        print(f"level {ideal:+.4f} V: held {value:+.5f} V")
    print(f"offset_mv = {intercept * 1e3:.4f}")
    print(f"error_pct = {100.0 * (slope - 1.0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
