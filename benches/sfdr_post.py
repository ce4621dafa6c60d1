#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/sfdr_post.py  SFDR of the 64 held samples
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import measure, record  # noqa: E402

SAMPLES = 64
CYCLES = 29
PERIODS = 67
PREROLL = 3 * record.PERIOD


def cpu_seconds(log):
    """Transient analysis time that ngspice reports for the run (one thread,
    so it is the CPU time of the transient)."""
    found = re.findall(r"Transient analysis time = ([0-9.eE+-]+)", log.read_text())
    if not found:
        raise measure.MeasurementError(f"{log} reports no CPU time")
    return float(found[-1])


def sfdr_db(traces, vdd):
    """SFDR of the last SAMPLES held samples after the pre-roll."""
    held = record.samples(traces, vdd, start=PREROLL)
    if held.held.size < SAMPLES:
        raise measure.MeasurementError(f"only {held.held.size} held samples, {SAMPLES} expected")
    return measure.sfdr_db(held.held[-SAMPLES:], CYCLES)


def main():
    print(f"sfdr_db = {sfdr_db(record.load('sfdr.raw'), record.supply()):.3f}")
    log = record.run_folder() / "run.log"
    print(f"cpu_s_per_period = {cpu_seconds(log) / PERIODS:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
