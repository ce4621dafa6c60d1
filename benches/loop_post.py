#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/loop_post.py  phase and gain margins and closed-loop poles
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import measure, record, rawfile  # noqa: E402

LOOPS = ("t_diff", "t_cm_hold", "t_cm_track")
SIGN_CHECK_HZ = 10e3      # above the cmc servo, below every crossover


def crossovers(frequency, gain):
    """(frequency, phase margin) at every downward unity crossing of |T|."""
    magnitude = np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise measure.MeasurementError(f"loop gain {10 ** magnitude[0]:.3g} at "
                                       f"{frequency[0]:.3g} Hz is under unity")
    phase = np.degrees(np.angle(gain))
    check = np.searchsorted(frequency, SIGN_CHECK_HZ)
    if check >= len(frequency) or abs(phase[check]) > 90:
        raise measure.MeasurementError(f"no negative feedback at {SIGN_CHECK_HZ:.3g} Hz")
    logf = np.log10(frequency)
    index = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if index.size == 0:
        raise measure.MeasurementError("the loop gain never falls through unity")
    # The hold-phase CM return ratio has a right-half-plane pole pair near
    # 1 MHz (the X common mode feeds back through the tail), so its phase
    # wraps before crossover. The margin is taken as the angular distance
    # from -180 deg, which reads right after a wrap.
    found = []
    for i in index:
        share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        crossing = 10 ** (logf[i] + share * (logf[i + 1] - logf[i]))
        angle = phase[i] + share * np.angle(gain[i + 1] / gain[i], deg=True)
        found.append((crossing, 180 - abs((angle + 180) % 360 - 180)))
    return found


def gain_margins(frequency, gain, crossing):
    """Lower and upper gain margins (dB) of a loop around its unity crossing.

    The return ratio meets -1 where its phase passes -180 deg. At such a
    frequency below the crossover the loop stays stable until its gain falls
    by |T| there (lower margin); above it, until its gain rises by 1/|T|
    (upper margin). Where the phase never passes -180 deg on one side within
    the sweep, the margin on that side is at least the loop gain at the first
    point of the sweep (lower) or its inverse at the last (upper); the flag
    says which figure is such a bound.
    """
    passes = np.nonzero((np.sign(gain.imag[:-1]) != np.sign(gain.imag[1:]))
                        & (gain.real[:-1] < 0) & (gain.real[1:] < 0))[0]
    below, above = [], []
    for i in passes:
        share = gain.imag[i] / (gain.imag[i] - gain.imag[i + 1])
        at = frequency[i] + share * (frequency[i + 1] - frequency[i])
        level = 20 * math.log10(abs(gain[i] + share * (gain[i + 1] - gain[i])))
        (below if at < crossing else above).append((at, level))
    if below:
        at, level = min(below, key=lambda item: item[1])
        lower = (level, at, False)
    else:
        lower = (20 * math.log10(abs(gain[0])), frequency[0], True)
    if above:
        at, level = max(above, key=lambda item: item[1])
        upper = (-level, at, False)
    else:
        upper = (-20 * math.log10(abs(gain[-1])), frequency[-1], True)
    return lower, upper


def slowest_pole(crossing, margin):
    """Real part (rad/s) of the slower closed-loop pole of the two-pole fit.

    The loop is fitted as T = wu / (s (1 + s / p2)) through its crossover and
    phase margin, so the closed loop has s^2 + p2 s + wu p2 = 0.
    """
    if margin <= 0:
        raise measure.MeasurementError(f"phase margin {margin:.1f} deg, the loop is unstable")
    wc = 2 * math.pi * crossing
    if margin >= 90:
        return -wc
    p2 = wc * math.tan(math.radians(margin))
    wu = wc * math.hypot(1, wc / p2)
    discriminant = p2 * p2 / 4 - wu * p2
    if discriminant < 0:
        return -p2 / 2
    return -p2 / 2 + math.sqrt(discriminant)


def main():
    traces = rawfile.read(record.run_folder() / "loop.raw", ["frequency", *LOOPS])
    frequency = np.real(traces["frequency"])
    results = {name: crossovers(frequency, traces[name]) for name in LOOPS}

    crossing, margin = results["t_diff"][0]
    differential = min(margin for _, margin in results["t_diff"])
    sigma = slowest_pole(crossing, margin)
    low = np.abs(traces["t_diff"][0])
    print(f"differential loop: {20 * math.log10(low):.1f} dB at {frequency[0]:.3g} Hz, "
          f"{len(results['t_diff'])} unity crossing(s)")
    lowers, uppers = [], []
    for name, label in (("t_cm_hold", "hold"), ("t_cm_track", "track")):
        cm_crossing, cm_margin = results[name][0]
        print(f"common-mode loop in {label}: crossover {cm_crossing / 1e6:.2f} MHz, "
              f"margin {min(m for _, m in results[name]):.2f} deg")
        lower, upper = gain_margins(frequency, traces[name], cm_crossing)
        for side, (margin, at, bound) in (("lower", lower), ("upper", upper)):
            if bound:
                print(f"common-mode loop in {label}: phase never passes -180 deg on the {side} side "
                      f"within the sweep, {side} gain margin at least {margin:.1f} dB "
                      f"(|T| at {at:.3g} Hz)")
            else:
                print(f"common-mode loop in {label}: phase passes -180 deg at {at / 1e6:.3g} MHz, "
                      f"{side} gain margin {margin:.1f} dB")
        lowers.append(lower[0])
        uppers.append(upper[0])
    print(f"closed-loop envelope time constant {1e9 / -sigma:.3f} ns (two-pole fit)")

    cm_margin = min(m for name in LOOPS[1:] for _, m in results[name])
    print(f"phase_margin_deg = {differential:.2f}")
    print(f"cm_phase_margin_deg = {cm_margin:.2f}")
    print(f"cm_gain_margin_low_db = {min(lowers):.2f}")
    print(f"cm_gain_margin_high_db = {min(uppers):.2f}")
    print(f"crossover_mhz = {crossing / 1e6:.2f}")
    print(f"pole_real_mhz = {-sigma / (2 * math.pi) / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
