#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/sh_core_ron_post.py  input switch on-resistance spread
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import measure, rawfile, record  # noqa: E402

PERIOD = 50e-9
CROSSINGS = (14e-9, 18e-9)    # upward and downward ramp through the level
LEVELS = [0.15 * i for i in range(1, 12)]
SLOPE = 0.1e9
CS = 1e-12

# The current's swing between the two ramps must be near twice Cs times the
# slope. The check only catches a record from the wrong phase or a switch
# that is not on.
CURRENT_RANGE = (0.8, 1.3)


def ramp_drops(traces):
    """Drops across the switch and its currents at the upward and downward
    crossings of every level, checked against twice Cs times the slope."""
    time = traces["time"]
    drops, currents = [], []
    for offset in CROSSINGS:
        instants = np.array([PERIOD * (k + 1) + offset for k in range(len(LEVELS))])
        if time[-1] < instants[-1]:
            raise measure.MeasurementError("the record ends before the last level")
        vin = measure.value_at(time, traces["v(vin)"], instants)
        plate = measure.value_at(time, traces["v(xdut.bp_p)"], instants)
        drops.append(vin - plate)
        currents.append(-measure.value_at(time, traces["i(vmeas)"], instants))
    swing = currents[0] - currents[1]
    ratio = swing / (2 * CS * SLOPE)
    if np.any(ratio < CURRENT_RANGE[0]) or np.any(ratio > CURRENT_RANGE[1]):
        raise measure.MeasurementError(f"ramp current swings {swing * 1e6} uA are not twice Cs times the slope")
    return drops, currents


def main():
    traces = rawfile.read(record.run_folder() / "ron.raw", ["v(vin)", "v(xdut.bp_p)", "i(vmeas)"])
    drops, currents = ramp_drops(traces)
    swing = currents[0] - currents[1]
    rising, falling = drops[0] / currents[0], drops[1] / currents[1]
    ron = (drops[0] - drops[1]) / swing

    for level, up, down, mean in zip(LEVELS, rising, falling, ron):
        print(f"level {level:.2f} V: {mean:.3f} ohm (rising {up:.3f}, falling {down:.3f})")
    print(f"ron_min_ohm = {ron.min():.3f}")
    print(f"ron_max_ohm = {ron.max():.3f}")
    print(f"ron_spread_ohm = {ron.max() - ron.min():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
