#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/function_post.py  held error of the function record
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import measure, record  # noqa: E402

SETTLE = 200e-9     # the first four periods bring the CMFB to its steady state


def main():
    held = record.samples(record.load("function.raw"), record.supply(), start=SETTLE)
    if held.held.size < 24:
        raise measure.MeasurementError(f"only {held.held.size} held samples, 25 expected")
    error = held.held - held.ideal
    print(f"held_error_mv = {abs(measure.worst(error)) * 1e3:.4f}")
    print(f"held_samples = {held.held.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
