# ----------------------------------------------------------------------------
# urbos/model_fit.py  model parameters from block runs, SFDR against transistors
# ----------------------------------------------------------------------------
"""Model bench: fits the real-number model at one corner and compares SFDR.

Run by signoff as a command bench once per corner. Every transistor run it
needs is made here, around $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from urbos import measure, rawfile, record, sha_model, spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sfdr_post  # noqa: E402

LEVELS = np.round(np.arange(0.15, 1.6501, 0.125), 4)
PREROLL = 3
RAMP_SLOPE = 0.04e9
RAMP_CENTRE = 25.6e-9
RAMP_HALF = 5e-9
SFDR_FREQUENCY = 9.0625e6
SFDR_AMPLITUDE = 0.75
MODEL_STEP = 10e-12
SETTLING_STEPS = 4
BETA_RANGE = (0.3, 0.55)
MARGIN_CAP = 89.0
TRAN_STEP = 20e-12
LOOP_POINTS = 40 * 8 + 1     # ac dec 40 100 10g in benches/loop.sp
NOISE_FILES = [f"noise_{phase}{part}.txt" for phase in ("hold", "track") for part in ("_op", "_ac", "")]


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


def post(bench, where):
    """Run a bench's post script on a run folder and return its figures."""
    env = dict(os.environ, SIGNOFF_DIR=str(where))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}_post.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    (where / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"{bench}_post.py failed; see {where / 'post.log'}")
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}, result.stdout


# ----------------------------------------------------------------------------
# Sampling run: ramps through each level at the sampling edge
# ----------------------------------------------------------------------------
def ramp_levels():
    """(level, direction) of each period after the pre-roll."""
    return [(level, direction) for level in LEVELS for direction in (1, -1)]


def sampling_stop():
    return record.PERIOD * (PREROLL + len(ramp_levels())) + 10e-9


def sampling_deck(header, netlist):
    """Whole circuit, each period ramping through one level at the sampling
    edge, rising and then falling, so that the lag of the sampling network
    separates from the static transfer."""
    points = ["0 0.9"]
    value = 0.9
    for index, (level, direction) in enumerate(ramp_levels()):
        start = record.PERIOD * (PREROLL + index)
        first = level - direction * RAMP_SLOPE * RAMP_HALF
        last = level + direction * RAMP_SLOPE * RAMP_HALF
        for offset, target in ((1.8e-9, value), (2.0e-9, first),
                               (RAMP_CENTRE - RAMP_HALF, first), (RAMP_CENTRE + RAMP_HALF, last)):
            points.append(f"{(start + offset) * 1e9:.3f}n {target:.5f}")
        value = last
    stop = sampling_stop()
    saved = list(record.TRACES.values()) + ["v(xdut.xp)", "v(xdut.xn)"]
    return "\n".join([
        "URBOS model: sampled ramps through each input level",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/urbos_sha.sp",
        ".param code = 32",
        f".include {ROOT}/benches/harness.sp",
        "Vsupply     vsupply    0 {vdd}",
        "Vin_source  vin_source 0 pwl(" + " ".join(points) + ")",
        "Vclk_source clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)",
        "Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha",
        ".ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmc)={vdd - 1.15}",
        ".control",
        "save " + " ".join(saved),
        f"tran 20p {stop * 1e9:.0f}n 0 50p",
        "set filetype=binary",
        "write sampling.raw " + " ".join(saved),
        "quit",
        ".endc",
        ".end", ""])


def sampling_fit(where, vdd, inv_beta):
    """Static transfer, lag against input, OTA curve, windows and slew."""
    path = where / "sampling.raw"
    traces = record_of(path, list(record.TRACES.values()) + ["v(xdut.xp)", "v(xdut.xn)"], sampling_stop())
    time = traces["time"]
    held = record.samples(traces, vdd, start=record.PERIOD * PREROLL)
    count = len(ramp_levels())
    if held.held.size < count:
        raise FitError(f"{path}: {held.held.size} held samples after the pre-roll, {count} planned")
    sampled_at, held_at = held.sampled_at[:count], held.held_at[:count]
    output, ideal = held.held[:count], held.ideal[:count]
    into_ramp = np.mod(sampled_at, record.PERIOD) - RAMP_CENTRE
    if np.any(np.abs(into_ramp) > 0.8 * RAMP_HALF):
        raise FitError(f"sampling edges {into_ramp * 1e9} ns from the ramps' centres")
    slope = RAMP_SLOPE * np.array([direction for _, direction in ramp_levels()])
    inputs = measure.value_at(time, traces["v(xdut.xp)"] - traces["v(xdut.xn)"], held_at)

    # OTA input against output
    otacurve = np.polyfit(output, inputs, 5)[::-1]

    # sampled charge: static cubic plus a lag of quartic time constant. The
    # OTA term is taken from the fitted curve, as the model evaluates it,
    # because the OTA input read at the end of hold also carries a part that
    # follows the input's direction and not the output.
    charge = output - inv_beta * np.polynomial.polynomial.polyval(output, otacurve)
    columns = np.column_stack([ideal ** power for power in range(4)]
                              + [slope * ideal ** power for power in range(5)])
    solution, *_ = np.linalg.lstsq(columns, charge, rcond=None)
    static, lag = solution[:4], solution[4:]
    gain = static[1]
    tau = -lag / gain
    residual = charge - columns @ solution

    # clock windows after the bench clock's rising edge; the hold ends after
    # the next one, so it is timed from the edge before its sample
    level = vdd / 2
    clock = measure.crossings(time, traces[record.TRACES["clock"]], level, rising=True)

    def after_clock(instants, reference_at=None):
        reference_at = instants if reference_at is None else reference_at
        keep = reference_at > clock[0]
        if not keep.any():
            raise FitError("no clock edge precedes the phase edges")
        reference = clock[np.searchsorted(clock, reference_at[keep]) - 1]
        return float(np.median(instants[keep] - reference))

    early = measure.crossings(time, traces[record.TRACES["early"]], level, rising=True)
    hold = measure.crossings(time, traces[record.TRACES["hold"]], level, rising=True)
    windows = {
        "track_start": after_clock(early),
        "sample_at": after_clock(sampled_at),
        "hold_start": after_clock(hold),
        "read_at": after_clock(held_at, sampled_at),
    }

    # steepest output slope in hold
    difference = traces[record.TRACES["outp"]] - traces[record.TRACES["outn"]]
    steepness = np.abs(np.gradient(difference, time))
    holds = measure.hold_windows(time, traces[record.TRACES["hold"]], traces[record.TRACES["clock"]],
                                 record.PERIOD, level)
    slew = max(float(steepness[(time > start) & (time < end)].max()) for start, end in holds)

    return {
        "h": otacurve,
        "gain_ratio": gain,
        "k2": static[2] / gain,
        "k3": static[3] / gain,
        "offset": static[0] + inv_beta * otacurve[0],
        "tau": tau,
        "windows": windows,
        "slew_rate": slew,
        "residual": residual,
    }


# ----------------------------------------------------------------------------
# Transistor SFDR record
# ----------------------------------------------------------------------------
def transistor_sfdr(where, vdd):
    path = where / "sfdr.raw"
    traces = record_of(path, list(record.TRACES.values()), sfdr_post.PERIODS * record.PERIOD)
    try:
        return sfdr_post.sfdr_db(traces, vdd)
    except measure.MeasurementError as error:
        raise FitError(f"{path}: {error}") from error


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
# Bench
# ----------------------------------------------------------------------------
def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.stderr.write("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set\n")
        return 2
    folder = record.run_folder()
    vdd = record.supply()

    try:
        loop, _ = post("loop", simulate(folder, "loop", bench_deck("loop.sp", header, netlist),
                                        [spice.Record("loop.raw", points=LOOP_POINTS)]))
        noise, noise_log = post("noise", simulate(folder, "noise", bench_deck("noise.sp", header, netlist),
                                                  [spice.Record(name, points=1) for name in NOISE_FILES]))
        found = re.search(r"beta ([0-9.]+)", noise_log)
        if not found:
            raise FitError("the noise bench printed no feedback factor")
        beta = float(found.group(1))
        found = re.search(r"Ch ([0-9.]+) pF", noise_log)
        if not found:
            raise FitError("the noise bench printed no hold capacitance")
        cs = float(found.group(1)) * 1e-12
        if not BETA_RANGE[0] < beta < BETA_RANGE[1]:
            raise FitError(f"feedback factor {beta} is out of range")

        sampling = simulate(folder, "sampling", sampling_deck(header, netlist),
                            [spice.Record("sampling.raw", stop=sampling_stop(), step=TRAN_STEP)])
        static = sampling_fit(sampling, vdd, 1 / beta)
        sfdr = simulate(folder, "sfdr", bench_deck("sfdr.sp", header, netlist),
                        [spice.Record("sfdr.raw", stop=sfdr_post.PERIODS * record.PERIOD, step=TRAN_STEP)])
        transistor = transistor_sfdr(sfdr, vdd)

        params = {f"tau{index}": value for index, value in enumerate(static["tau"])}
        params.update(static["windows"])
        params.update({
            "period": record.PERIOD,
            "k2": static["k2"], "k3": static["k3"],
            "gain_ratio": static["gain_ratio"], "inv_beta": 1 / beta, "offset": static["offset"],
            "loop_crossover_hz": loop["crossover_mhz"] * 1e6,
            "phase_margin_deg": min(loop["phase_margin_deg"], MARGIN_CAP),
            "slew_rate": static["slew_rate"],
            "noise_rms": 0.0, "seed": 1,
        })
        params.update({f"h{index}": static["h"][index] for index in range(1, 6)})
        sha_model.write_params(params, folder / "model_params.txt")
        sha_model.write_params(dict(params, noise_rms=noise["output_uv"] * 1e-6), folder / "model_params_noise.txt")
        modelled = model_sfdr(params, folder / "model")
        settling = model_settling(params, folder / "model")
    except (FitError, measure.MeasurementError, rawfile.RawFileError, sha_model.ModelError, KeyError) as error:
        sys.stderr.write(f"model: {error}\n")
        return 1

    tau = np.polynomial.polynomial.polyval(LEVELS - 0.9, static["tau"])
    print("sampling lag: " + ", ".join(f"{level:.3f} V {value * 1e12:.2f} ps" for level, value in zip(LEVELS, tau)))
    print(f"sampling lag spread {np.ptp(tau) * 1e12:.3f} ps over {LEVELS[0]} to {LEVELS[-1]} V, "
          f"{np.ptp(tau) / cs:.2f} ohm of series resistance on Cs, taken equal to Ch ({cs * 1e12:.3f} pF)")
    print("OTA gain over the output: " + ", ".join(
        f"{v:+.2f} V {20 * math.log10(1 / abs(np.polyval(np.polyder(static['h'][::-1]), v))):.1f} dB"
        for v in (-0.75, -0.4, 0.0, 0.4, 0.75)))
    print("clock windows after clk rising: " + ", ".join(f"{name} {value * 1e9:.3f} ns"
                                                       for name, value in static["windows"].items()))
    print(f"static fit: gain {static['gain_ratio']:.6f}, k2 {static['k2']:.3e}, k3 {static['k3']:.3e}, "
          f"offset {static['offset'] * 1e3:.3f} mV, fit residual {np.abs(static['residual']).max() * 1e6:.1f} uV")
    if loop["phase_margin_deg"] > MARGIN_CAP:
        print(f"the loop's margin of {loop['phase_margin_deg']:.2f} deg lies beyond the two-pole model, "
              f"which settles as a single pole at {MARGIN_CAP:g} deg")
    print(f"loop: crossover {loop['crossover_mhz']:.2f} MHz, margin {loop['phase_margin_deg']:.2f} deg, "
          f"beta {beta:.4f}, slew {static['slew_rate'] * 1e-6:.1f} V/us (differential)")
    print(f"noise for long records {noise['output_uv']:.1f} uV (estimate of the noise bench), "
          "off in the comparison because the transistor transient is noiseless")
    print(f"transistor_sfdr_db = {transistor:.3f}")
    print(f"model_sfdr_db = {modelled:.3f}")
    print(f"sfdr_error_db = {abs(modelled - transistor):.3f}")
    print(f"settling_error_uv = {settling * 1e6:.3f}")
    print(f"loop_crossover_mhz = {loop['crossover_mhz']:.2f}")
    print(f"slew_v_per_us = {static['slew_rate'] * 1e-6:.1f}")
    print(f"lag_spread_ps = {np.ptp(tau) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
