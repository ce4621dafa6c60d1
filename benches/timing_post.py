#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/timing_post.py  clock gaps and windows at the switch gates
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import measure, rawfile, record  # noqa: E402

RECORDS = {"timing_low.raw": 0.15, "timing_high.raw": 1.65}
INPUT_TOLERANCE = 0.01
JUDGED = (99e-9, 210e-9)        # third and fourth periods and the next rise
STRETCHED_FALL = 275e-9         # clk falls here after the 75 ns track
EDGE_WINDOW = 20e-9
OVERDRIVE = 0.5                 # gate beyond the switch's terminal that counts as on
HOLD_LEVEL = 0.9
EXPECTED_FALLS = 2
EXPECTED_RISES = 3

CORE = "v(xdut.xfront.xcore.{})"
TRACES = {
    "clk": "v(clk)",
    "vin": "v(vin)",
    "vcm": "v(vcm)",
    "vicm": "v(vicm)",
    "xp": "v(xdut.xp)",
    "xn": "v(xdut.xn)",
    "phi1": "v(xdut.xfront.phi1)",
    "phi1e": "v(xdut.xfront.phi1e)",
    "phi2": "v(xdut.xfront.phi2)",
    "phi2b": "v(xdut.xfront.phi2b)",
    # the trim DAC lands on the OTA's first-stage outputs
    "firstp": "v(xdut.xfront.trimn)",
    "firstn": "v(xdut.xfront.trimp)",
    "gin_p": CORE.format("gin_p"),
    "gin_n": CORE.format("gin_n"),
    "gsh": CORE.format("gsh"),
    "grs": CORE.format("grs"),
    "bp_p": CORE.format("bp_p"),
    "bp_n": CORE.format("bp_n"),
}


# ----------------------------------------------------------------------------
# Switch conduction
# ----------------------------------------------------------------------------
def overdrives(traces):
    """Gate drive of every switch beyond the terminal that turns it on.

    An nfet counts as on while its gate is OVERDRIVE above the lower of its
    terminals, a pfet while its gate is OVERDRIVE below the higher one.
    """
    v = traces
    low = np.minimum
    high = np.maximum
    return {
        "input_p": v["gin_p"] - low(v["vin"], v["bp_p"]),
        "input_n": v["gin_n"] - low(v["vcm"], v["bp_n"]),
        "early_p": v["phi1e"] - low(v["xp"], v["vicm"]),
        "early_n": v["phi1e"] - low(v["xn"], v["vicm"]),
        # The outputs' common mode needs about eight periods to reach vcm
        # from the operating point, so the reset is judged against vcm.
        "reset": v["grs"] - v["vcm"],
        "first_short": v["phi1"] - low(v["firstp"], v["firstn"]),
        # The short's nfet and pfet conduct in parallel, and below about
        # 0.5 V on the plates the pfet never turns on.
        "short": high(v["gsh"] - low(v["bp_p"], v["bp_n"]),
                      high(v["bp_p"], v["bp_n"]) - v["phi2b"]),
    }


PHASE1 = ["input_p", "input_n", "early_p", "early_n", "reset", "first_short"]
INPUT = ["input_p", "input_n"]
EARLY = ["early_p", "early_n"]
SHORT = ["short"]


def first_crossing(time, signal, level, rising, after, name):
    found = measure.crossings(time, signal, level, rising)
    found = found[(found > after) & (found < after + EDGE_WINDOW)]
    if found.size == 0:
        edge = "rise" if rising else "fall"
        raise measure.MeasurementError(
            f"{name} does not {edge} through {level:.3f} V within "
            f"{EDGE_WINDOW * 1e9:.0f} ns of the clock edge at {after * 1e9:.2f} ns")
    return float(found[0])


def switch_edges(time, drive, names, turning_on, after):
    return {name: first_crossing(time, drive[name], OVERDRIVE, turning_on, after, name)
            for name in names}


# ----------------------------------------------------------------------------
# One record
# ----------------------------------------------------------------------------
def judge(traces, vdd):
    """Figures of one record, worst over its judged periods."""
    time = traces["time"]
    half = vdd / 2
    drive = overdrives(traces)
    clk_falls = measure.crossings(time, traces["clk"], half, rising=False)
    clk_rises = measure.crossings(time, traces["clk"], half, rising=True)
    falls = clk_falls[(clk_falls > JUDGED[0]) & (clk_falls < JUDGED[1])]
    rises = clk_rises[(clk_rises > JUDGED[0]) & (clk_rises < JUDGED[1])]
    if falls.size != EXPECTED_FALLS or rises.size != EXPECTED_RISES:
        raise measure.MeasurementError(
            f"{falls.size} clock falls and {rises.size} rises in the judged periods, "
            f"{EXPECTED_FALLS} and {EXPECTED_RISES} expected")

    figures = {"gap12": [], "gap21": [], "gap21_first": [], "lead": [],
               "hold": [], "phi2_fall": [], "settle": []}

    # track to hold
    for fall in falls:
        off = switch_edges(time, drive, PHASE1, False, fall)
        on = switch_edges(time, drive, SHORT, True, fall)
        figures["gap12"].append(min(on.values()) - max(off.values()))
        figures["lead"].append(min(off[name] for name in INPUT) - max(off[name] for name in EARLY))

    # hold to track
    for rise in rises:
        off = switch_edges(time, drive, SHORT, False, rise)
        on = switch_edges(time, drive, PHASE1, True, rise)
        figures["gap21"].append(min(on[name] for name in INPUT) - max(off.values()))
        figures["gap21_first"].append(min(on.values()) - max(off.values()))
        figures["phi2_fall"].append(first_crossing(time, traces["phi2"], half, False, rise, "phi2") - rise)

    # hold window
    for fall in falls:
        start = first_crossing(time, traces["phi2"], HOLD_LEVEL, True, fall, "phi2")
        later = clk_rises[clk_rises > fall]
        if later.size == 0:
            raise measure.MeasurementError(f"no clock rise follows the fall at {fall * 1e9:.2f} ns")
        end = first_crossing(time, traces["phi2"], HOLD_LEVEL, False, later[0], "phi2")
        figures["hold"].append(end - start)

    # boosted gates against their value at the end of the stretched track
    stretched = clk_falls[np.abs(clk_falls - STRETCHED_FALL) < 1e-9]
    if stretched.size != 1:
        raise measure.MeasurementError(f"the stretched track does not end at {STRETCHED_FALL * 1e9:.0f} ns")
    for gate, source in (("gin_p", "vin"), ("gin_n", "vcm")):
        vgs = traces[gate] - traces[source]
        final = measure.value_at(time, vgs, stretched[0])
        figures["settle"].extend(np.abs(measure.value_at(time, vgs, falls) - final))

    return {name: np.asarray(values, dtype=float) for name, values in figures.items()}


# ----------------------------------------------------------------------------
# Both ends of the input range
# ----------------------------------------------------------------------------
def summarize(results):
    merged = {name: np.concatenate([result[name] for result in results]) for name in results[0]}
    gaps_min = np.concatenate([merged["gap12"], merged["gap21"], merged["gap21_first"]])
    gaps_max = np.concatenate([merged["gap12"], merged["gap21"]])
    return {
        "gap_min_ns": gaps_min.min() * 1e9,
        "gap_max_ns": gaps_max.max() * 1e9,
        "gap12_min_ns": merged["gap12"].min() * 1e9,
        "gap12_max_ns": merged["gap12"].max() * 1e9,
        "gap21_min_ns": merged["gap21"].min() * 1e9,
        "gap21_max_ns": merged["gap21"].max() * 1e9,
        "gap21_first_ns": merged["gap21_first"].min() * 1e9,
        "early_lead_ns": merged["lead"].min() * 1e9,
        "hold_window_ns": merged["hold"].min() * 1e9,
        "gate_settle_mv": merged["settle"].max() * 1e3,
        "phi2_fall_after_clk_ns": merged["phi2_fall"].min() * 1e9,
    }


def main():
    vdd = record.supply()
    folder = record.run_folder()
    results = []
    for name, level in RECORDS.items():
        traces = rawfile.read(folder / name, list(TRACES.values()))
        traces = {key: traces[trace] for key, trace in TRACES.items()} | {"time": traces["time"]}
        held = float(np.median(traces["vin"]))
        if abs(held - level) > INPUT_TOLERANCE:
            raise measure.MeasurementError(f"{name} has its input at {held:.3f} V, not {level} V")
        results.append(judge(traces, vdd))
    for name, value in summarize(results).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
