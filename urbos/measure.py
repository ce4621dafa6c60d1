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


def hold_ends(time, hold_phase, clock, period, level, guard=0.2e-9, min_window=0.4):
    """Sampling instants at the end of each hold phase.

    An instant is taken `guard` before each falling edge of hold_phase. Each
    one is checked against the bench clock, which is low through hold: the
    window before the edge must last at least min_window periods and the
    clock must be low at its middle. A record whose phase is swapped (the
    end of track or the start of hold offered as the end of hold) fails.
    """
    rises = crossings(time, hold_phase, level, rising=True)
    falls = crossings(time, hold_phase, level, rising=False)
    instants = []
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
        instants.append(fall - guard)
    if not instants:
        raise MeasurementError("the record holds no complete hold phase")
    return np.array(instants)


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
