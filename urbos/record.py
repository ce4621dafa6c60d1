# ----------------------------------------------------------------------------
# urbos/record.py  held samples of a whole-circuit transient
# ----------------------------------------------------------------------------
"""Pairs each sampling edge with the end of its hold in a bench raw file."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from urbos import measure, rawfile

PERIOD = 50e-9
TRACES = {
    "clock": "v(clk_source)",
    "hold": "v(xdut.xfront.phi2)",
    "early": "v(xdut.xfront.phi1e)",
    "outp": "v(outp)",
    "outn": "v(outn)",
    "vin": "v(vin_source)",
    "vcm": "v(vcm)",
}


@dataclass
class Samples:
    sampled_at: np.ndarray    # phi1e falling edges
    held_at: np.ndarray       # ends of the following holds
    ideal: np.ndarray         # Vin - Vcm at the sampling edge
    held: np.ndarray          # outp - outn at the end of hold
    common: np.ndarray        # (outp + outn) / 2 at the end of hold


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def load(name, extra=()):
    return rawfile.read(run_folder() / name, list(TRACES.values()) + list(extra))


def after(traces, start):
    """The traces from `start` seconds on, for records whose beginning is no
    ordinary operation (a supply ramp)."""
    keep = traces["time"] >= start
    if keep.sum() < 2:
        raise measure.MeasurementError(f"the record ends before {start * 1e9:.0f} ns")
    return {name: values[keep] for name, values in traces.items()}


def samples(traces, vdd, start=0.0):
    """Held samples whose sampling edge lies after `start` seconds."""
    time = traces["time"] if "time" in traces else None
    if time is None:
        raise measure.MeasurementError("the raw file has no time axis")
    level = vdd / 2
    holds = measure.hold_ends(time, traces[TRACES["hold"]], traces[TRACES["clock"]], PERIOD, level)
    edges = measure.sampling_instants(time, traces[TRACES["early"]], level)
    pairs = measure.pair_samples(edges, holds)
    pairs = pairs[pairs[:, 0] > start]
    if pairs.size == 0:
        raise measure.MeasurementError(f"no held sample after {start * 1e9:.0f} ns")
    sampled, held = pairs[:, 0], pairs[:, 1]

    def at(name, instants):
        return measure.value_at(time, traces[TRACES[name]], instants)

    outp, outn = at("outp", held), at("outn", held)
    return Samples(sampled, held, at("vin", sampled) - at("vcm", sampled),
                   outp - outn, 0.5 * (outp + outn))
