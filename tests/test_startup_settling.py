# ----------------------------------------------------------------------------
# tests/test_startup_settling.py  common-mode settling count after start-up
# ----------------------------------------------------------------------------
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import startup_settling  # noqa: E402


def test_settled_from_the_first_hold_inside_the_bound():
    error = np.array([-0.080, -0.040, -0.020, -0.031, -0.010, 0.002])
    assert startup_settling.settled_from(error, 0.030) == 4
    assert startup_settling.settled_from(error, 0.050) == 1


def test_settled_at_once():
    assert startup_settling.settled_from(np.array([0.01, -0.01]), 0.030) == 0


def test_still_off_at_the_end_fails():
    with pytest.raises(startup_settling.StartupError, match="still 40.0 mV off"):
        startup_settling.settled_from(np.array([0.01, -0.04]), 0.030)
