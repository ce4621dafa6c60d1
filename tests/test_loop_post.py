# ----------------------------------------------------------------------------
# tests/test_loop_post.py  gain margins of the loop bench on written loops
# ----------------------------------------------------------------------------
# Each loop here is a rational function written for the test, so the
# frequency where its phase passes -180 deg and its gain there are found by
# a dense search on the unwrapped phase, apart from the code under test.
import math
import sys

import numpy as np

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import loop_post  # noqa: E402

FREQUENCY = np.logspace(2, 10, 321)        # the bench's sweep, 40 points a decade


def response(frequency, gain, poles, zeros):
    s = 2j * np.pi * frequency
    value = gain * np.ones_like(s)
    for zero in zeros:
        value = value * (1 + s / (2 * np.pi * zero))
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    return value


def reference_passes(gain, poles, zeros):
    """(frequency, dB) wherever the unwrapped phase crosses -180 deg, on a fine grid."""
    fine = np.logspace(2, 10, 200001)
    value = response(fine, gain, poles, zeros)
    phase = np.degrees(np.unwrap(np.angle(value)))
    index = np.nonzero(np.diff(np.sign(phase + 180)))[0]
    return [(fine[i], 20 * math.log10(abs(value[i]))) for i in index]


def unity(frequency, value):
    magnitude = np.abs(value)
    i = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0][0]
    return frequency[i]


def test_conditionally_stable_loop_gives_both_margins():
    # Three poles at 10 kHz take the phase past -180 deg while the gain is
    # high; two zeros at 300 kHz bring it back; two poles at 300 MHz take it
    # past -180 deg again above the crossover.
    spec = (1e5, (1e4, 1e4, 1e4, 3e8, 3e8), (3e5, 3e5))
    value = response(FREQUENCY, *spec)
    crossing = unity(FREQUENCY, value)
    passes = reference_passes(*spec)
    below = [level for at, level in passes if at < crossing]
    above = [level for at, level in passes if at > crossing]
    assert below and above
    (low, low_at, low_bound), (high, high_at, high_bound) = loop_post.gain_margins(FREQUENCY, value, crossing)
    assert not low_bound and not high_bound
    assert low < 40
    assert math.isclose(low, min(below), abs_tol=0.2)
    assert math.isclose(high, -max(above), abs_tol=0.2)


def test_loop_that_never_reaches_180_deg_gives_bounds():
    # One dominant pole and one far pole: the phase stays above -180 deg.
    value = response(FREQUENCY, 1e3, (1e4, 1e9), ())
    crossing = unity(FREQUENCY, value)
    (low, _, low_bound), (high, _, high_bound) = loop_post.gain_margins(FREQUENCY, value, crossing)
    assert low_bound and high_bound
    assert math.isclose(low, 20 * math.log10(abs(value[0])), rel_tol=1e-9)
    assert math.isclose(high, -20 * math.log10(abs(value[-1])), rel_tol=1e-9)
