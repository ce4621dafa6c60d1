# ----------------------------------------------------------------------------
# tests/test_timing_post.py  timing figures from written gate waveforms
# ----------------------------------------------------------------------------
# Every gate here ramps linearly through its on level at an instant set by
# the test, so each gap, lead and window is known in advance.
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import timing_post  # noqa: E402
from urbos import measure  # noqa: E402

VDD = 1.8
TIME = np.arange(0, 277e-9, 5e-12)
NS = 1e-9

# clock edges at half the supply
RISES = [0.1, 50.1, 100.1, 150.1, 200.1]
FALLS = [25.1, 75.1, 125.1, 175.1, 275.1]

# switch edges after the clock edge that moves them, in ns
OFF_AFTER_FALL = {"early": 0.5, "input_p": 1.4, "input_n": 1.4, "reset": 1.45, "first_short": 1.25}
ON_AFTER_FALL = {"short_p": 2.2, "short_n": 2.6}
OFF_AFTER_RISE = {"short_p": 0.3, "short_n": 0.43}
ON_AFTER_RISE = {"early": 1.13, "input_p": 1.7, "input_n": 1.9, "reset": 5.0, "first_short": 1.13}
PHI2_RISE = 2.0         # through 0.9 V after the clock falls
PHI2_FALL = 0.31        # through 0.9 V after the clock rises
DROOP = 0.8e-3          # boosted Vgs above its stretched-track value


def ramp_through(points, at, rising, low=-0.5, high=1.5):
    """Two breakpoints of an edge crossing the midpoint of low and high at `at` ns."""
    first, second = (low, high) if rising else (high, low)
    points += [((at - 0.1) * NS, first), ((at + 0.1) * NS, second)]


def overdrive(on_after_rise, off_after_fall, on_rises, off_falls):
    points = [(0.0, -0.5)]
    for rise in on_rises:
        ramp_through(points, rise + on_after_rise, True)
    for fall in off_falls:
        ramp_through(points, fall + off_after_fall, False)
    points.sort()
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def short_drive(on_after_fall, off_after_rise):
    points = [(0.0, 1.5)]
    for rise in RISES:
        ramp_through(points, rise + off_after_rise, False)
    for fall in FALLS[:-1]:
        ramp_through(points, fall + on_after_fall, True)
    points.sort()
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def clock_wave(rises, falls, through_rise, through_fall):
    points = [(0.0, 0.0)]
    for rise in rises:
        ramp_through(points, rise + through_rise, True, 0.0, VDD)
    for fall in falls:
        ramp_through(points, fall + through_fall, False, 0.0, VDD)
    points.sort()
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def record(vin, shift=None):
    """Traces of one input end; `shift` moves chosen edges, in ns."""
    shift = shift or {}
    vcm, vicm, first = 0.9, 0.5, 0.6

    def phase1(name):
        return overdrive(ON_AFTER_RISE[name] + shift.get(name + "_on", 0.0),
                         OFF_AFTER_FALL[name] + shift.get(name + "_off", 0.0), RISES, FALLS)

    early = phase1("early")
    gate_p = vin + phase1("input_p")
    gate_n = vcm + phase1("input_n")

    # boosted gates droop over the stretched track
    droop = np.where(TIME < 200e-9, DROOP, DROOP * np.clip((275.1e-9 - TIME) / 75e-9, 0, 1))
    on_p = gate_p > vin + 1.0
    on_n = gate_n > vcm + 1.0
    gate_p = np.where(on_p, gate_p + droop, gate_p)
    gate_n = np.where(on_n, gate_n + droop, gate_n)

    short_p = short_drive(ON_AFTER_FALL["short_p"] + shift.get("short_p_on", 0.0), OFF_AFTER_RISE["short_p"])
    short_n = short_drive(ON_AFTER_FALL["short_n"], OFF_AFTER_RISE["short_n"])
    return {
        "time": TIME,
        "clk": clock_wave(RISES, FALLS, 0.0, 0.0),
        "vin": np.full_like(TIME, vin),
        "vcm": np.full_like(TIME, vcm),
        "vicm": np.full_like(TIME, vicm),
        "xp": np.full_like(TIME, vicm),
        "xn": np.full_like(TIME, vicm),
        "phi1": first + phase1("first_short"),
        "phi1e": vicm + early,
        "phi2": clock_wave(FALLS[:-1], RISES, PHI2_RISE, PHI2_FALL),
        "phi2b": max(vin, vcm) - short_p,
        "firstp": np.full_like(TIME, first),
        "firstn": np.full_like(TIME, first),
        "gin_p": gate_p,
        "gin_n": gate_n,
        "gsh": min(vin, vcm) + short_n,
        "grs": vcm + phase1("reset"),
        "bp_p": np.full_like(TIME, vin),
        "bp_n": np.full_like(TIME, vcm),
    }


def test_written_edges_give_their_figures():
    low = timing_post.judge(record(0.15), VDD)
    high = timing_post.judge(record(1.65, {"input_p_on": 0.4}), VDD)
    figures = timing_post.summarize([low, high])
    assert figures["gap12_min_ns"] == pytest.approx(2.2 - 1.45, abs=2e-3)
    assert figures["gap21_min_ns"] == pytest.approx(1.7 - 0.43, abs=2e-3)
    assert figures["gap21_max_ns"] == pytest.approx(1.9 - 0.43, abs=2e-3)
    assert figures["gap21_first_ns"] == pytest.approx(1.13 - 0.43, abs=2e-3)
    assert figures["gap_min_ns"] == pytest.approx(1.13 - 0.43, abs=2e-3)
    assert figures["gap_max_ns"] == pytest.approx(1.9 - 0.43, abs=2e-3)
    assert figures["early_lead_ns"] == pytest.approx(1.4 - 0.5, abs=2e-3)
    assert figures["hold_window_ns"] == pytest.approx(25.0 + PHI2_FALL - PHI2_RISE, abs=2e-3)
    assert figures["phi2_fall_after_clk_ns"] == pytest.approx(PHI2_FALL, abs=2e-3)
    assert figures["gate_settle_mv"] == pytest.approx(DROOP * 1e3, abs=1e-3)


def test_overlap_reads_as_a_negative_gap():
    low = timing_post.judge(record(0.15, {"short_p_on": -1.0}), VDD)
    high = timing_post.judge(record(1.65), VDD)
    figures = timing_post.summarize([low, high])
    assert figures["gap_min_ns"] == pytest.approx(1.2 - 1.45, abs=2e-3)


def test_late_input_switch_cuts_the_lead():
    figures = timing_post.summarize([timing_post.judge(record(0.15, {"input_n_off": -0.7}), VDD)])
    assert figures["early_lead_ns"] == pytest.approx(0.2, abs=2e-3)


def test_switch_that_stays_on_fails():
    traces = record(0.15)
    traces["grs"] = np.full_like(TIME, 2.0)
    with pytest.raises(measure.MeasurementError):
        timing_post.judge(traces, VDD)


def test_record_without_stretched_track_fails():
    traces = record(0.15)
    keep = TIME < 260e-9
    traces = {name: values[keep] for name, values in traces.items()}
    with pytest.raises(measure.MeasurementError):
        timing_post.judge(traces, VDD)
