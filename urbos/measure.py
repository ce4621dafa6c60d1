# ----------------------------------------------------------------------------
# urbos/measure.py  held values, SFDR, settling, offset and gain
# ----------------------------------------------------------------------------
"""Measurements on sampled-and-held records of the whole front end."""

import numpy as np


class MeasurementError(RuntimeError):
    """A record that cannot give the figure asked for."""


# ----------------------------------------------------------------------------
# Edges and held values
# ----------------------------------------------------------------------------
def crossings(time, signal, level, rising):
    """Interpolated times where signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    return np.interp(instants, time, signal)


def hold_windows(time, hold_phase, clock, period, level, min_window=0.4):
    """(start, end) of each complete hold phase, checked against the clock.

    Each window must last at least min_window periods and the bench clock,
    which is low through hold, must be low at its middle. A record whose
    phase is swapped (the end of track or the start of hold offered as the
    end of hold) fails.
    """
    rises = crossings(time, hold_phase, level, rising=True)
    falls = crossings(time, hold_phase, level, rising=False)
    windows = []
    for fall in falls:
        earlier = rises[rises < fall]
        if earlier.size == 0:
            continue
        start = earlier[-1]
        if fall - start < min_window * period:
            raise MeasurementError(
                f"hold window at {fall * 1e9:.2f} ns lasts {(fall - start) * 1e9:.2f} ns, "
                f"under {min_window} of the {period * 1e9:.1f} ns period")
        middle = 0.5 * (start + fall)
        if value_at(time, clock, middle) > level:
            raise MeasurementError(
                f"the phase that ends at {fall * 1e9:.2f} ns is asserted while the clock is high, "
                "so it is not the hold phase")
        windows.append((start, fall))
    if not windows:
        raise MeasurementError("the record holds no complete hold phase")
    return np.array(windows)


def hold_ends(time, hold_phase, clock, period, level, guard=0.2e-9, min_window=0.4):
    """Sampling instants `guard` before the end of each hold phase."""
    return hold_windows(time, hold_phase, clock, period, level, min_window)[:, 1] - guard


def settling_errors(time, held, windows, period, guard=0.2e-9):
    """Settling error and memory of every long hold in a record.

    A long hold (over ten periods) follows a step sample. Its value at the
    normal hold length, taken from the median of the ordinary windows, is
    the step sample; its value at its own end is the settled value. The
    second ordinary hold after it samples the same input again, and its
    difference from the step sample shows memory. Returns a list of
    (error, memory) pairs in volts.
    """
    durations = windows[:, 1] - windows[:, 0]
    ordinary = durations < 2 * period
    long_holds = np.nonzero(durations > 10 * period)[0]
    if not ordinary.any() or long_holds.size == 0:
        raise MeasurementError("a settling record needs ordinary holds and at least one long hold")
    normal = float(np.median(durations[ordinary]))
    results = []
    for index in long_holds:
        start, end = windows[index]
        if index + 2 >= len(windows) or not ordinary[index + 1: index + 3].all():
            raise MeasurementError(f"the long hold ending at {end * 1e9:.1f} ns is not followed "
                                   "by two ordinary holds")
        step = value_at(time, held, start + normal - guard)
        settled = value_at(time, held, end - guard)
        later = value_at(time, held, windows[index + 2][1] - guard)
        results.append((float(step - settled), float(step - later)))
    return results


def sampling_instants(time, early_phase, level):
    """Falling edges of phi1e, where the input is sampled."""
    instants = crossings(time, early_phase, level, rising=False)
    if instants.size == 0:
        raise MeasurementError("the record holds no sampling edge")
    return instants


def pair_samples(samples, holds):
    """Pair each hold end with the latest sampling edge before it."""
    pairs = []
    for hold in holds:
        earlier = samples[samples < hold]
        if earlier.size:
            pairs.append((earlier[-1], hold))
    if not pairs:
        raise MeasurementError("no hold end follows a sampling edge")
    return np.array(pairs)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def worst(values):
    """Largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def sfdr_db(samples, cycles):
    """SFDR of a coherent record of len(samples) points holding `cycles` cycles."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    if np.gcd(int(cycles), count) != 1 or not 0 < cycles < count / 2:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not a coherent prime record")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[cycles]
    spurs = np.delete(spectrum[1:], cycles - 1)
    if fundamental <= 0 or fundamental < 100 * spurs.max(initial=0):
        raise MeasurementError("the fundamental does not stand out of the spectrum")
    return float(10 * np.log10(fundamental / spurs.max()))


def gain_and_offset(inputs, outputs):
    """Least-squares line through held outputs against ideal outputs."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 2 or np.ptp(inputs) == 0:
        raise MeasurementError("a gain needs at least two different inputs")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return float(slope), float(intercept)


def gain_error_pct(inputs, outputs):
    slope, _ = gain_and_offset(inputs, outputs)
    return 100.0 * (slope - 1.0)
