# ----------------------------------------------------------------------------
# urbos/model_fit.py  model parameters from block runs, SFDR against transistors
# ----------------------------------------------------------------------------
"""Model bench: takes the real-number model's parameters from block runs at
one corner and compares its SFDR with the whole circuit's.

Run by signoff as a command bench once per corner. Every transistor run it
needs is made here, around $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The whole
circuit is run only for the comparison record.
"""

import math
import os
import re
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from urbos import measure, rawfile, record, sha_model, spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sfdr_post  # noqa: E402
import sh_core_ron_post  # noqa: E402

polyval = np.polynomial.polynomial.polyval
polyfit = np.polynomial.polynomial.polyfit

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
LEVELS = np.round(np.arange(0.15, 1.6501, 0.125), 4)
MIDDLE = 6                       # LEVELS[6] is 0.9 V
PREROLL = 3
RAMP_SLOPE = 0.04e9
RAMP_CENTRE = 25.6e-9
RAMP_HALF = 5e-9
HOLD_STEPS = {"hold": 27.0e-9, "late": 37.0e-9}
CORE_KINDS = ("level", "rising", "falling", "hold", "late")

OTA_LEVELS = np.round(np.linspace(-0.8, 0.8, 9), 4)
OTA_KINDS = ("level", "rising", "falling", "settled")
SMALL_STEP = 5                   # OTA_LEVELS[5] is 0.2 V
LONG_HOLD = 100e-9
SLEW_GUARD = 1e-9

SFDR_FREQUENCY = 9.0625e6
SFDR_AMPLITUDE = 0.75
MODEL_STEP = 10e-12
SETTLING_STEPS = 4
TRAN_STEP = 20e-12
RON_STOP = 600e-9
WORKERS = 2
BOLTZMANN = 1.380649e-23

# Fit orders
TAU_ORDER = 4
STATIC_ORDER = 3
SQUARE_ORDER = 2
HOLD_ORDER = 4
HOLD_FIT_ORDER = 2
OTA_ORDER = 5
OTA_LAG_ORDER = 2
TAIL_ORDER = 3

# Loop fit grid
MARGINS = np.arange(30.0, 89.01, 0.5)
CROSSOVERS = np.geomspace(5e6, 500e6, 400)
TAIL_FROM, TAIL_TO = 0.5, 0.002

CORE_TRACES = ["v(clk_source)", "v(phi2)", "v(phi1e)", "v(outp)", "v(outn)",
               "v(vin_source)", "v(vin)", "v(vcm)", "v(xp)", "v(xn)"]
OTA_TRACES = ["v(clk_source)", "v(phi2)", "v(phi1e)", "v(outp)", "v(outn)", "v(xp)", "v(xn)", "v(level)"]
RON_TRACES = ["v(vin)", "v(xdut.bp_p)", "i(vmeas)"]
BENCH_CLOCK = "Vclk_source clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)"


class FitError(RuntimeError):
    """A block run that failed or a fit that cannot be made."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(folder, name, text, records=()):
    """Run one deck in its own folder and return that folder."""
    try:
        return spice.run(folder / name, f"{name}.sp", text, records)
    except spice.SpiceError as error:
        raise FitError(str(error)) from error


def record_of(path, names, stop):
    """Traces of a transient record that must reach `stop`."""
    traces = rawfile.read(path, names)
    short = spice.shortfall(traces["time"], stop, TRAN_STEP)
    if short:
        raise FitError(f"{path}: the record {short}")
    return traces


def bench_deck(bench, header, netlist):
    """A bench deck of benches/ with the corner's header and netlist."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = "\n".join(lines[1:])
    body = re.sub(r"^\.include (circuits|benches)/", rf".include {ROOT}/\1/", body, flags=re.MULTILINE)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def fixture_deck(name, title, header, netlist, fixture, sources, saved, stop):
    """A deck around one of the model's block fixtures in benches/."""
    return "\n".join([
        f"URBOS model: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/stage_load.sp",
        f".include {ROOT}/benches/{fixture}",
        *sources,
        ".control",
        "save " + " ".join(saved),
        f"tran {TRAN_STEP * 1e12:g}p {stop * 1e9:.0f}n 0 50p",
        "set filetype=binary",
        f"write {name}.raw " + " ".join(saved),
        "quit",
        ".endc",
        ".end", ""])


def held_pairs(traces, vdd, start):
    """(sampling edge, end of hold) of every held sample after `start`."""
    time = traces["time"]
    level = vdd / 2
    holds = measure.hold_ends(time, traces["v(phi2)"], traces["v(clk_source)"], record.PERIOD, level)
    edges = measure.sampling_instants(time, traces["v(phi1e)"], level)
    pairs = measure.pair_samples(edges, holds)
    return pairs[pairs[:, 0] > start]


def pwl(points):
    return " ".join(f"{at * 1e9:.3f}n {value:.5f}" for at, value in points)


def ramp(level, direction):
    """Corners of a ramp through `level` centred on the sampling edge."""
    first = level - direction * RAMP_SLOPE * RAMP_HALF
    last = level + direction * RAMP_SLOPE * RAMP_HALF
    return [(2.0e-9, first), (RAMP_CENTRE - RAMP_HALF, first), (RAMP_CENTRE + RAMP_HALF, last)]


# ----------------------------------------------------------------------------
# Switch on-resistance
# ----------------------------------------------------------------------------
def ron_run(header, netlist, folder):
    return simulate(folder, "ron", bench_deck("sh_core_ron.sp", header, netlist),
                    [spice.Record("ron.raw", stop=RON_STOP, step=TRAN_STEP)])


def ron_fit(where):
    """Lag of the input switch against level, from the drops of its own
    bench at the upward and downward ramps (benches/sh_core_ron.sp).

    The drop difference over twice the slope is the time by which the bottom
    plate follows the input, which is the switch's part of tau(v) with its
    bottom-plate parasitics counted in."""
    path = where / "ron.raw"
    return ron_lag(record_of(path, RON_TRACES, RON_STOP), path)


def ron_lag(traces, name):
    try:
        drops, currents = sh_core_ron_post.ramp_drops(traces)
    except measure.MeasurementError as error:
        raise FitError(f"{name}: {error}") from error
    swing = currents[0] - currents[1]
    lag = (drops[0] - drops[1]) / (2 * sh_core_ron_post.SLOPE)
    return {"levels": np.array(sh_core_ron_post.LEVELS), "lag": lag, "ohms": (drops[0] - drops[1]) / swing,
            "cs": float(np.mean(swing / (2 * sh_core_ron_post.SLOPE)))}


# ----------------------------------------------------------------------------
# Core run: sampling edge and input in hold
# ----------------------------------------------------------------------------
def core_periods():
    """(level, kind) of each period after the pre-roll."""
    return [(level, kind) for level in LEVELS for kind in CORE_KINDS]


def core_stop():
    return record.PERIOD * (PREROLL + len(core_periods())) + 10e-9


def core_source():
    """Input of the core run. Per level: the level held through the period,
    a ramp up and a ramp down through it at the sampling edge, and 0.9 V
    sampled with the level applied in hold, early and late."""
    points, value = [(0.0, 0.9)], 0.9
    for index, (level, kind) in enumerate(core_periods()):
        start = record.PERIOD * (PREROLL + index)
        if kind == "level":
            steps = [(2.0e-9, level)]
        elif kind in HOLD_STEPS:
            steps = [(2.0e-9, 0.9), (HOLD_STEPS[kind], 0.9), (HOLD_STEPS[kind] + 0.2e-9, level)]
        else:
            steps = ramp(level, 1 if kind == "rising" else -1)
        points += [(start + 1.8e-9, value)] + [(start + at, target) for at, target in steps]
        value = steps[-1][1]
    return "Vin_source vin_source 0 pwl(" + pwl(points) + ")"


def core_run(header, netlist, folder):
    text = fixture_deck("core", "core sampling edge and input in hold", header, netlist, "model_core.sp",
                        [core_source(), BENCH_CLOCK], CORE_TRACES, core_stop())
    return simulate(folder, "core", text, [spice.Record("core.raw", stop=core_stop(), step=TRAN_STEP)])


def hold_drift(time, vin, rate, feed, sampled, held_at):
    """Held-value change from the input during hold: a rate against the
    input level, integrated from the sampling edge, and a step that follows
    the input's change since the sampling edge."""
    inside = (time >= sampled) & (time <= held_at)
    integral = float(np.trapezoid(polyval(vin[inside] - 0.9, rate), time[inside]))
    ends = measure.value_at(time, vin, [sampled, held_at]) - 0.9
    return integral + float(polyval(ends[1], feed) - polyval(ends[0], feed))


def core_fit(where, vdd):
    """Sampled charge of the core through an ideal hold amplifier: static
    transfer, lag and slope-square terms at the sampling edge, the input
    pin's part of the lag, the input during hold and the clock windows."""
    path = where / "core.raw"
    traces = record_of(path, CORE_TRACES, core_stop())
    time = traces["time"]
    pairs = held_pairs(traces, vdd, record.PERIOD * PREROLL)
    count = len(core_periods())
    if len(pairs) < count:
        raise FitError(f"{path}: {len(pairs)} held samples after the pre-roll, {count} planned")
    sampled, held_at = pairs[:count, 0], pairs[:count, 1]
    into_period = np.mod(sampled, record.PERIOD)
    if np.any(np.abs(into_period - RAMP_CENTRE) > 0.8 * RAMP_HALF):
        raise FitError(f"{path}: sampling edges {(into_period - RAMP_CENTRE) * 1e9} ns from the ramps' centres")
    if np.any(into_period > min(HOLD_STEPS.values()) - 0.5e-9):
        raise FitError(f"{path}: sampling edges at {into_period * 1e9} ns reach the hold-phase step")

    vin = traces["v(vin_source)"]
    held = measure.value_at(time, traces["v(outp)"] - traces["v(outn)"], held_at)
    ideal = measure.value_at(time, vin - traces["v(vcm)"], sampled)
    pin = measure.value_at(time, vin - traces["v(vin)"], sampled)
    kinds = np.array([kind for _, kind in core_periods()])
    levels = np.array([level for level, _ in core_periods()])
    direction = np.select([kinds == "rising", kinds == "falling"], [1.0, -1.0], 0.0)

    # input in hold: held change against the 0.9 V level period, from a step
    # early and late in hold, split into a rate and a step
    reference = held[(kinds == "level") & (levels == LEVELS[MIDDLE])][0]
    shifts, spans = {}, {}
    for kind, step_at in HOLD_STEPS.items():
        chosen = kinds == kind
        shifts[kind] = held[chosen] - reference
        spans[kind] = held_at[chosen] - (np.floor(sampled[chosen] / record.PERIOD) * record.PERIOD
                                         + step_at + 0.1e-9)
    if np.any(spans["hold"] - spans["late"] < 5e-9):
        raise FitError(f"{path}: the two hold-phase steps lie too close together")
    rate_values = (shifts["hold"] - shifts["late"]) / (spans["hold"] - spans["late"])
    feed_values = shifts["hold"] - rate_values * spans["hold"]
    # Both lie within the run's tolerance at tt, so they are fitted at low
    # order and padded to the model's quartics.
    rate = padded(polyfit(LEVELS - 0.9, rate_values, HOLD_FIT_ORDER), HOLD_ORDER)
    feed = padded(polyfit(LEVELS - 0.9, feed_values, HOLD_FIT_ORDER), HOLD_ORDER)
    feed[0] = 0.0
    charge = held - np.array([hold_drift(time, vin, rate, feed, first, last)
                              for first, last in zip(sampled, held_at)])

    # sampling edge: static cubic, lag against the slope and its square, the
    # slope counted in units of the ramps' own
    use = np.isin(kinds, ("level", "rising", "falling"))
    columns = np.column_stack([ideal ** power for power in range(STATIC_ORDER + 1)]
                              + [direction * ideal ** power for power in range(TAU_ORDER + 1)]
                              + [direction ** 2 * ideal ** power for power in range(SQUARE_ORDER + 1)])
    solution, *_ = np.linalg.lstsq(columns[use], charge[use], rcond=None)
    static = solution[:STATIC_ORDER + 1]
    gain = static[1]
    lag = -solution[STATIC_ORDER + 1:STATIC_ORDER + TAU_ORDER + 2] / RAMP_SLOPE / gain
    square = solution[STATIC_ORDER + TAU_ORDER + 2:] / RAMP_SLOPE ** 2 / gain
    residual = charge[use] - columns[use] @ solution

    # input pin: the source resistor's drop over the slope
    rising, falling = kinds == "rising", kinds == "falling"
    pin_lag = (pin[rising] - pin[falling]) / (2 * RAMP_SLOPE)

    return {
        "gain_ratio": gain,
        "k2": static[2] / gain,
        "k3": static[3] / gain,
        "offset": static[0],
        "lag": lag,
        "square": square,
        "pin_lag": pin_lag,
        "hold_rate": rate,
        "hold_feed": feed,
        "rate_values": rate_values,
        "feed_values": feed_values,
        "residual": residual,
        "windows": windows_fit(traces, vdd),
    }


def windows_fit(traces, vdd):
    """Clock windows after the bench clock's rising edge, from the clock
    generator in the core run. The hold ends after the next clock edge, so
    it is timed from the edge before its sample."""
    time = traces["time"]
    level = vdd / 2
    clock = measure.crossings(time, traces["v(clk_source)"], level, rising=True)
    pairs = held_pairs(traces, vdd, 0.0)

    def after_clock(instants, reference_at=None):
        reference_at = instants if reference_at is None else reference_at
        keep = reference_at > clock[0]
        if not keep.any():
            raise FitError("no clock edge precedes the phase edges")
        reference = clock[np.searchsorted(clock, reference_at[keep]) - 1]
        return float(np.median(instants[keep] - reference))

    early = measure.crossings(time, traces["v(phi1e)"], level, rising=True)
    hold = measure.crossings(time, traces["v(phi2)"], level, rising=True)
    return {
        "track_start": after_clock(early),
        "sample_at": after_clock(pairs[:, 0]),
        "hold_start": after_clock(hold),
        "read_at": after_clock(pairs[:, 1], pairs[:, 0]),
    }


# ----------------------------------------------------------------------------
# OTA in hold
# ----------------------------------------------------------------------------
def ota_periods():
    """(level, kind, start, length) of each period after the pre-roll: per
    level an ordinary period, a ramp up and a ramp down through it at the
    sampling edge and a period whose hold lasts LONG_HOLD."""
    periods, start = [], record.PERIOD * PREROLL
    for level in OTA_LEVELS:
        for kind in OTA_KINDS:
            length = record.PERIOD / 2 + LONG_HOLD if kind == "settled" else record.PERIOD
            periods.append((level, kind, start, length))
            start += length
    return periods


def ota_stop():
    _, _, start, length = ota_periods()[-1]
    return start + length + 10e-9


def ota_sources():
    """Plate level and clock of the OTA run. The clock rises at each
    period's start and falls 25 ns later, so a long period has a long hold."""
    starts = [record.PERIOD * period for period in range(PREROLL)]
    starts += [start for _, _, start, _ in ota_periods()] + [ota_stop() - 10e-9]
    clock = [(0.0, 0.0)]
    for start in starts:
        clock += [(start + 0.01e-9, 0.0), (start + 0.21e-9, 1.0), (start + 25.01e-9, 1.0), (start + 25.21e-9, 0.0)]
    levels, value = [(0.0, 0.0)], 0.0
    for level, kind, start, _ in ota_periods():
        steps = ramp(level, 1 if kind == "rising" else -1) if kind in ("rising", "falling") else [(2.0e-9, level)]
        levels += [(start + 1.8e-9, value)] + [(start + at, target) for at, target in steps]
        value = steps[-1][1]
    return ["Vlevel level 0 pwl(" + pwl(levels) + ")",
            "Vclk_unit clk_unit 0 pwl(" + pwl(clock) + ")",
            "Bclk_source clk_source 0 v = {vdd} * v(clk_unit)"]


def ota_run(header, netlist, folder):
    text = fixture_deck("ota", "ota hold-phase transfer, loop and slew", header, netlist, "model_ota.sp",
                        ota_sources(), OTA_TRACES, ota_stop())
    return simulate(folder, "ota", text, [spice.Record("ota.raw", stop=ota_stop(), step=TRAN_STEP)])


def step_error(crossover_hz, margin_deg, time):
    """Normalised error of the model's loop K/(s(1 + s/p)) after a step,
    for every crossover (rows) at the times given (columns)."""
    omega = 2 * np.pi * np.asarray(crossover_hz)[:, None]
    pole = omega * math.tan(math.radians(margin_deg))
    gain = omega * np.sqrt(1 + (omega / pole) ** 2)
    # s^2 + p s + K p = 0
    discriminant = (pole * pole - 4 * gain * pole).astype(complex)
    first = (-pole + np.sqrt(discriminant)) / 2
    second = (-pole - np.sqrt(discriminant)) / 2
    return np.real((second * np.exp(first * time) - first * np.exp(second * time)) / (second - first))


def loop_fit(time, output, start, end, final):
    """Crossover and margin of the model's loop that best follow one long
    hold's settling, aligned where the error falls through TAIL_FROM."""
    inside = (time > start) & (time < end)
    error = (final - output[inside]) / final
    instants = time[inside]
    above = np.nonzero(np.abs(error) > TAIL_FROM)[0]
    if above.size == 0 or above[-1] + 1 >= error.size:
        raise FitError(f"the long hold at {start * 1e9:.1f} ns never falls below {TAIL_FROM:.0%} of its step")
    origin = instants[above[-1] + 1]
    below = np.nonzero(np.abs(error) > TAIL_TO)[0]
    stop = instants[below[-1]] if below.size else instants[-1]
    chosen = (instants >= origin) & (instants <= stop)
    grid = np.linspace(0.0, stop - origin, 200)
    measured = np.interp(grid + origin, instants[chosen], error[chosen])

    best = (np.inf, None, None)
    fine = np.linspace(0.0, 20.0, 4000)[None, :] / (2 * np.pi * CROSSOVERS[:, None])
    for margin in MARGINS:
        # model time of its own TAIL_FROM crossing, for each crossover
        model = step_error(CROSSOVERS, margin, fine)
        late = np.abs(model) > TAIL_FROM
        index = np.where(late.any(axis=1), late.shape[1] - 1 - np.argmax(late[:, ::-1], axis=1), 0)
        shift = fine[np.arange(CROSSOVERS.size), np.minimum(index + 1, fine.shape[1] - 1)]
        curves = step_error(CROSSOVERS, margin, grid[None, :] + shift[:, None])
        cost = np.sum((curves - measured[None, :]) ** 2, axis=1)
        at = int(np.argmin(cost))
        if cost[at] < best[0]:
            best = (float(cost[at]), float(CROSSOVERS[at]), float(margin))
    cost, crossover, margin = best
    return crossover, margin, math.sqrt(cost / grid.size)


def ota_fit(where, vdd):
    """From the OTA run: its DC transfer over the output swing at the end
    of the long holds, the feedback factor of the hold network, the slew
    rate and the loop that settles the small step."""
    path = where / "ota.raw"
    traces = record_of(path, OTA_TRACES, ota_stop())
    time = traces["time"]
    pairs = held_pairs(traces, vdd, record.PERIOD * PREROLL)
    periods = ota_periods()
    if len(pairs) < len(periods):
        raise FitError(f"{path}: {len(pairs)} held samples after the pre-roll, {len(periods)} planned")
    sampled, held_at = pairs[:len(periods), 0], pairs[:len(periods), 1]
    output = traces["v(outp)"] - traces["v(outn)"]
    held = measure.value_at(time, output, held_at)
    inputs = measure.value_at(time, traces["v(xp)"] - traces["v(xn)"], held_at)
    ideal = measure.value_at(time, traces["v(level)"], sampled)
    kinds = np.array([kind for _, kind, _, _ in periods])
    levels = np.array([level for level, _, _, _ in periods])

    # DC transfer
    settled = kinds == "settled"
    if np.ptp(held[settled]) < 0.8 * np.ptp(OTA_LEVELS):
        raise FitError(f"{path}: the held outputs span {np.ptp(held[settled]):.3f} V "
                       f"for levels over {np.ptp(OTA_LEVELS)} V")
    curve = polyfit(held[settled], inputs[settled], OTA_ORDER)

    # The fixture's capacitors are equal, so the held error is the OTA input
    # times (Cs + Ch + Cx) / Ch.
    error = held[settled] - ideal[settled]
    columns = np.column_stack([inputs[settled], np.ones(settled.sum())])
    (inv_beta, _), *_ = np.linalg.lstsq(columns, error, rcond=None)

    # loop from the small step's long hold
    holds = measure.hold_windows(time, traces["v(phi2)"], traces["v(clk_source)"], record.PERIOD, vdd / 2)

    def window_of(index):
        inside = (holds[:, 0] > sampled[index]) & (holds[:, 0] < held_at[index])
        return holds[np.nonzero(inside)[0][0]]

    small = np.nonzero(settled & (levels == OTA_LEVELS[SMALL_STEP]))[0][0]
    window = window_of(small)
    crossover, margin, misfit = loop_fit(time, output, window[0], held_at[small], held[small])

    # slow tail: what each long hold still lacks at the ordinary read
    ordinary = np.nonzero(kinds == "level")[0]
    length = float(np.median([held_at[index] - window_of(index)[0] for index in ordinary]))
    early = np.array([measure.value_at(time, output, window_of(index)[0] + length)
                      for index in np.nonzero(settled)[0]])
    tail_values = early - held[settled]
    powers = np.column_stack([held[settled] ** power for power in range(1, TAIL_ORDER + 1)])
    tail, *_ = np.linalg.lstsq(powers, tail_values, rcond=None)

    # lag at the sampling edge against level; the constant part is the
    # fixture's ideal network and is dropped
    rising, falling = kinds == "rising", kinds == "falling"
    lag_values = -(held[rising] - held[falling]) / (2 * RAMP_SLOPE)
    lag = polyfit(OTA_LEVELS, lag_values, OTA_LAG_ORDER)
    own_lag = lag[0]
    lag[0] = 0.0

    # steepest slope in hold; the plate short first kicks the outputs through
    # Ch faster than the OTA drives them, so that kick is left out
    steepness = np.abs(np.gradient(output, time))
    slew = max(float(steepness[(time > start + SLEW_GUARD) & (time < end)].max()) for start, end in holds)

    return {
        "h": curve,
        "inv_beta": float(inv_beta),
        "slew_rate": slew,
        "crossover_hz": crossover,
        "margin_deg": margin,
        "loop_misfit": misfit,
        "tail": tail,
        "tail_values": tail_values,
        "lag": lag,
        "lag_values": lag_values,
        "own_lag": own_lag,
        "settled": held[settled],
        "residual": inputs[settled] - polyval(held[settled], curve),
    }


# ----------------------------------------------------------------------------
# Noise for long records
# ----------------------------------------------------------------------------
def sampled_noise(ron, ota, temperature):
    """Top-plate kT/C of both sides frozen at phi1e, at the output:
    kT (Cs + Ch + Cx) per side over Ch squared, with Ch equal to the Cs of
    the on-resistance bench and Cs + Ch + Cx from the OTA run's 1/beta."""
    hold_cap = ron["cs"]
    return math.sqrt(2 * BOLTZMANN * (temperature + 273.15) * ota["inv_beta"] / hold_cap)


# ----------------------------------------------------------------------------
# Transistor SFDR record
# ----------------------------------------------------------------------------
def sfdr_run(header, netlist, folder):
    return simulate(folder, "sfdr", bench_deck("sfdr.sp", header, netlist),
                    [spice.Record("sfdr.raw", stop=sfdr_post.PERIODS * record.PERIOD, step=TRAN_STEP)])


def transistor_sfdr(where, vdd):
    path = where / "sfdr.raw"
    traces = record_of(path, list(record.TRACES.values()), sfdr_post.PERIODS * record.PERIOD)
    try:
        return sfdr_post.sfdr_db(traces, vdd)
    except measure.MeasurementError as error:
        raise FitError(f"{path}: {error}") from error


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def bench_record(periods):
    """The sfdr bench's input and clock at the model's step.

    The clock is pulse(0 vdd 0 200p 200p 24.8n 50n), high from its 0.1 ns
    crossing to its 25.1 ns one."""
    per_period = int(round(record.PERIOD / MODEL_STEP))
    index = np.arange(periods * per_period)
    time = index * MODEL_STEP
    phase = index % per_period
    clk = ((phase >= int(round(0.1e-9 / MODEL_STEP))) & (phase < int(round(25.1e-9 / MODEL_STEP)))).astype(int)
    vin = 0.9 + SFDR_AMPLITUDE * np.sin(2 * math.pi * SFDR_FREQUENCY * time)
    return time, vin, np.full_like(time, 0.9), clk


def model_sfdr(params, folder):
    _, held = sha_model.run(params, *bench_record(sfdr_post.PERIODS), folder)
    if held.size < sfdr_post.SAMPLES:
        raise FitError(f"the model gave {held.size} held samples")
    return measure.sfdr_db(held[-sfdr_post.SAMPLES:], sfdr_post.CYCLES)


def model_settling(params, folder):
    """Largest distance of a full-scale held step from the value that an
    ideally fast loop holds, from 0.1 V to 1.7 V and back."""
    periods = 2 * SETTLING_STEPS + 1
    time, _, vcm, clk = bench_record(periods)
    number = (time // record.PERIOD).astype(int)
    vin = np.where(number % 2 == 0, 0.1, 1.7)
    fast = dict(params, loop_crossover_hz=1e12, slew_rate=1e15)
    _, held = sha_model.run(params, time, vin, vcm, clk, folder / "step")
    _, settled = sha_model.run(fast, time, vin, vcm, clk, folder / "settled")
    if held.size < 2 * SETTLING_STEPS or held.size != settled.size:
        raise FitError(f"the model gave {held.size} and {settled.size} held steps")
    return float(np.abs(held - settled).max())


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def padded(coefficients, order):
    return np.pad(np.asarray(coefficients, dtype=float), (0, order + 1 - len(coefficients)))


def sampling_lag(ron, core, ota):
    """tau(v) against v - 0.9 V in four parts: the input switch from its
    own bench, the bench's source resistor on the input pin and the rest of
    the core run's lag (the early switches), and the OTA's level-dependent
    part.

    The OTA's part follows the charge that the lag leaves on one side's top
    plate, which moves the top plates' common mode in hold. The OTA run
    gives it per unit of its own network's lag, so it is scaled to the
    core run's lag at 0.9 V."""
    switch = polyfit(ron["levels"] - 0.9, ron["lag"], TAU_ORDER)
    pin = polyfit(LEVELS - 0.9, core["pin_lag"], TAU_ORDER)
    span = np.linspace(LEVELS[0], LEVELS[-1], 61) - 0.9
    rest = polyfit(span, polyval(span, core["lag"]) - polyval(span, switch) - polyval(span, pin), TAU_ORDER)
    scale = core["lag"][0] / ota["own_lag"]
    amplifier = scale * padded(ota["lag"], TAU_ORDER)
    return {"switch": switch, "pin": pin, "rest": rest, "ota": amplifier, "scale": scale,
            "tau": switch + pin + rest + amplifier}


def parameters(core, ota, lag):
    params = {f"tau{index}": value for index, value in enumerate(lag["tau"])}
    params.update(core["windows"])
    params.update({
        "period": record.PERIOD,
        "k2": core["k2"], "k3": core["k3"],
        "gain_ratio": core["gain_ratio"], "inv_beta": ota["inv_beta"],
        "offset": core["offset"] + ota["inv_beta"] * ota["h"][0],
        "loop_crossover_hz": ota["crossover_hz"],
        "phase_margin_deg": ota["margin_deg"],
        "slew_rate": ota["slew_rate"],
        "noise_rms": 0.0, "seed": 1,
    })
    params.update({f"h{index}": ota["h"][index] for index in range(1, OTA_ORDER + 1)})
    params.update({f"slow_tail{index + 1}": value for index, value in enumerate(ota["tail"])})
    params.update({f"slope_square{index}": value for index, value in enumerate(padded(core["square"], SQUARE_ORDER))})
    params.update({f"hold_rate{index}": value for index, value in enumerate(core["hold_rate"])})
    params.update({f"hold_feed{index}": core["hold_feed"][index] for index in range(1, HOLD_ORDER + 1)})
    return params


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def timed(function, *arguments):
    start = clock_time.monotonic()
    result = function(*arguments)
    return result, clock_time.monotonic() - start


def block_runs(header, netlist, folder, vdd, seconds):
    """The block runs in turn, beside the transistor record."""
    where, seconds["on-resistance"] = timed(ron_run, header, netlist, folder)
    ron = ron_fit(where)
    where, seconds["core"] = timed(core_run, header, netlist, folder)
    core = core_fit(where, vdd)
    where, seconds["ota"] = timed(ota_run, header, netlist, folder)
    ota = ota_fit(where, vdd)
    return ron, core, ota


def report(ron, core, ota, noise, lag, params, figures, seconds):
    centred = LEVELS - 0.9

    def picoseconds(coefficients):
        return ", ".join(f"{value * 1e12:.2f}" for value in polyval(centred, coefficients))

    print("levels (V): " + ", ".join(f"{level:.3f}" for level in LEVELS))
    print("switch on-resistance (sh_core_ron bench, ohm): " + ", ".join(
        f"{level:.2f} V {ohm:.2f}" for level, ohm in zip(ron["levels"], ron["ohms"])))
    print(f"sampling lag, input switch (sh_core_ron bench, ps): {picoseconds(lag['switch'])}")
    print(f"sampling lag, input pin (core run, ps): {picoseconds(lag['pin'])}")
    print(f"sampling lag, rest of the sampling edge (core run, ps): {picoseconds(lag['rest'])}")
    print(f"sampling lag, OTA's level-dependent part (OTA run, scaled by {lag['scale']:.3f} to the core run's "
          f"lag, ps): {picoseconds(lag['ota'])}")
    print(f"sampling lag tau(v) of the model (ps): {picoseconds(lag['tau'])}")
    square = [params[f"slope_square{index}"] for index in range(SQUARE_ORDER + 1)]
    print(f"slope-square term at {RAMP_SLOPE * 1e-6:.0f} V/us (core run, uV): "
          + ", ".join(f"{value * RAMP_SLOPE ** 2 * 1e6:+.1f}" for value in polyval(centred, square)))
    print("input in hold, rate (core run, uV/us): "
          + ", ".join(f"{value:+.2f}" for value in core["rate_values"]))
    print("input in hold, step (core run, uV): "
          + ", ".join(f"{value * 1e6:+.2f}" for value in core["feed_values"]))
    print(f"core run: gain {core['gain_ratio']:.6f}, k2 {core['k2']:.3e}, k3 {core['k3']:.3e}, "
          f"offset {core['offset'] * 1e3:.3f} mV, fit residual {np.abs(core['residual']).max() * 1e6:.1f} uV")
    print("OTA DC gain over the output (OTA run, long holds): " + ", ".join(
        f"{v:+.2f} V {20 * math.log10(1 / abs(polyval(v, np.polynomial.polynomial.polyder(ota['h'])))):.1f} dB"
        for v in (-0.75, -0.4, 0.0, 0.4, 0.75))
        + f", fit residual {np.abs(ota['residual']).max() * 1e6:.2f} uV")
    print("OTA run, long hold at the ordinary read against its end (uV): " + ", ".join(
        f"{level:+.2f} V {value * 1e6:+.1f}" for level, value in zip(OTA_LEVELS, ota["tail_values"])))
    print("OTA run, lag at the sampling edge (ps): " + ", ".join(
        f"{level:+.2f} V {value * 1e12:.2f}" for level, value in zip(OTA_LEVELS, ota["lag_values"])))
    print(f"OTA run: 1/beta {ota['inv_beta']:.4f}, loop crossover {ota['crossover_hz'] * 1e-6:.2f} MHz, "
          f"margin {ota['margin_deg']:.1f} deg (small-step fit, rms misfit {ota['loop_misfit'] * 100:.2f} % "
          f"of the step), slew {ota['slew_rate'] * 1e-6:.1f} V/us (differential)")
    print("clock windows after clk rising (clock generator in the core run): " + ", ".join(
        f"{name} {value * 1e9:.3f} ns" for name, value in core["windows"].items()))
    print(f"noise for long records {noise * 1e6:.1f} uV, the top plates' kT/C alone (the OTA's and the "
          "bench's noise are not counted), off in the comparison because the transistor transient is noiseless")
    print("wall time: " + ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items()))
    transistor, modelled, settling = figures
    print(f"transistor_sfdr_db = {transistor:.3f}")
    print(f"model_sfdr_db = {modelled:.3f}")
    print(f"sfdr_error_db = {abs(modelled - transistor):.3f}")
    print(f"settling_error_uv = {settling * 1e6:.3f}")
    print(f"loop_crossover_mhz = {ota['crossover_hz'] * 1e-6:.2f}")
    print(f"slew_v_per_us = {ota['slew_rate'] * 1e-6:.1f}")
    print(f"lag_spread_ps = {np.ptp(polyval(centred, lag['tau'])) * 1e12:.3f}")
    print(f"switch_lag_spread_ps = {np.ptp(polyval(centred, lag['switch'])) * 1e12:.3f}")
    print(f"bench_wall_s = {seconds['bench']:.0f}")


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.stderr.write("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set\n")
        return 2
    folder = record.run_folder()
    start = clock_time.monotonic()
    seconds = {}

    try:
        vdd = record.supply()

        # The comparison record is the longest run, so the block runs go
        # beside it, one ngspice at a time.
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            job = pool.submit(timed, sfdr_run, header, netlist, folder)
            try:
                ron, core, ota = block_runs(header, netlist, folder, vdd, seconds)
            finally:
                where, seconds["sfdr"] = job.result()
        transistor = transistor_sfdr(where, vdd)

        lag = sampling_lag(ron, core, ota)
        params = parameters(core, ota, lag)
        noise = sampled_noise(ron, ota, float(os.environ.get("SIGNOFF_TEMP", "27")))
        sha_model.write_params(params, folder / "model_params.txt")
        sha_model.write_params(dict(params, noise_rms=noise), folder / "model_params_noise.txt")
        modelled = model_sfdr(params, folder / "model")
        settling = model_settling(params, folder / "model")
    except (FitError, measure.MeasurementError, rawfile.RawFileError, sha_model.ModelError, KeyError) as error:
        sys.stderr.write(f"model: {error}\n")
        return 1

    seconds["bench"] = clock_time.monotonic() - start
    report(ron, core, ota, noise, lag, params, (transistor, modelled, settling), seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
