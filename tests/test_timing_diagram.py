# ----------------------------------------------------------------------------
# tests/test_timing_diagram.py  period choice of the datasheet timing diagram
# ----------------------------------------------------------------------------
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import timing_diagram  # noqa: E402

TIME = np.arange(0, 277e-9, 10e-12)


def clock(first_rise):
    phase = np.mod(TIME - first_rise, 50e-9)
    return {"time": TIME, "v(clk)": np.where(phase < 25e-9, 1.8, 0.0)}


def test_rise_of_the_fourth_period():
    start = timing_diagram.clock_rise(clock(0.1e-9))
    assert start == pytest.approx(150.1e-9, abs=20e-12)


def test_no_rise_near_the_fourth_period_fails():
    traces = clock(0.1e-9)
    traces["v(clk)"] = np.where(TIME < 140e-9, traces["v(clk)"], 1.8)
    with pytest.raises(timing_diagram.DiagramError, match="0 clk rises"):
        timing_diagram.clock_rise(traces)
