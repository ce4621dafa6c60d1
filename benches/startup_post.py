#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/startup_post.py  errors of the samples held after 2 us
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import measure, record  # noqa: E402

JUDGED_FROM = 2.0e-6    # 1 us after the end of the supply ramp
EXPECTED = 3


def main():
    traces = record.after(record.load("startup.raw"), JUDGED_FROM - 2 * record.PERIOD)
    held = record.samples(traces, record.supply(), start=JUDGED_FROM - record.PERIOD)
    judged = held.held_at > JUDGED_FROM
    if judged.sum() != EXPECTED:
        raise measure.MeasurementError(f"{judged.sum()} samples held after 2 us, {EXPECTED} expected")
    error = held.held[judged] - held.ideal[judged]
    common = held.common[judged] - 0.9
    print(f"held_error_mv = {abs(measure.worst(error)) * 1e3:.4f}")
    print(f"cm_error_mv = {abs(measure.worst(common)) * 1e3:.4f}")
    print(f"error_mv = {max(abs(measure.worst(error)), abs(measure.worst(common))) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
