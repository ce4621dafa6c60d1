# ----------------------------------------------------------------------------
# urbos/long_records.py  4096-point spectra and sweeps on the model
# ----------------------------------------------------------------------------
"""Long records of the real-number model at each corner of a sign-off run.

Usage: python3 -m urbos.long_records --run build/signoff/urbos
           --out build/model/records [--corners tt,ss_hot] [--step 20e-12]
"""

import argparse
import math
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from urbos import measure, sha_model

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PERIOD = 50e-9
POINTS = 4096
PREROLL = 8
FULL_SCALE = 0.75
MAIN_FREQUENCY = 9.0625e6
SWEEP_COUNT = 12
SWEEP_LOW = 0.5e6
SWEEP_HIGH = 9.95e6
AMPLITUDE_COUNT = 8
HARMONICS = range(2, 7)
STEP = 20e-12
FLOOR_DBFS = -300.0

# The hold of the last sampled period ends in the period after it, so one
# period more than the samples is run.
PERIODS = POINTS + PREROLL + 1

FREQUENCY_HEADER = "frequency_hz,amplitude_v,sfdr_noise_off_db,sndr_db"
SPECTRUM_HEADER = "bin,frequency_hz,dbfs_noise_off,dbfs_noise_on"
SUMMARY_HEADER = "figure,value"


class RecordError(RuntimeError):
    """A corner without parameters, or a record that cannot be measured."""


# ----------------------------------------------------------------------------
# Bins
# ----------------------------------------------------------------------------
def bin_width():
    return 1.0 / (PERIOD * POINTS)


def odd_bin(frequency):
    """Nearest odd bin to `frequency`, ties going up."""
    position = frequency / bin_width()
    index = 2 * math.floor(position / 2) + 1
    return int(min(max(index, 1), POINTS // 2 - 1))


def check_coherent(index):
    if not 0 < index < POINTS // 2 or math.gcd(index, POINTS) != 1:
        raise RecordError(f"bin {index} of {POINTS} is not a coherent prime bin")
    return index


def sweep_bins(main_bin):
    """Odd bins spread evenly over the sweep range, the nearest one moved
    onto the main bin so that the main record serves the sweep too."""
    bins = [odd_bin(frequency) for frequency in np.linspace(SWEEP_LOW, SWEEP_HIGH, SWEEP_COUNT)]
    nearest = min(range(len(bins)), key=lambda index: abs(bins[index] - main_bin))
    bins[nearest] = main_bin
    if len(set(bins)) != len(bins):
        raise RecordError(f"the sweep bins {bins} repeat")
    return sorted(check_coherent(index) for index in bins)


def amplitudes():
    return [FULL_SCALE / 2 ** step for step in range(AMPLITUDE_COUNT)]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def power_spectrum(samples):
    """One-sided power per bin, so that the bins sum to the mean square."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    power = np.abs(np.fft.rfft(samples)) ** 2 / count ** 2
    power[1:count // 2] *= 2
    return power


def check_record(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    if samples.size != POINTS:
        raise measure.MeasurementError(f"{samples.size} samples, {POINTS} expected")
    if not np.all(np.isfinite(samples)):
        raise measure.MeasurementError("the record holds a value that is not finite")
    check_coherent(cycles)
    return samples


def sndr_db(samples, cycles):
    """Fundamental over every other bin but DC."""
    power = power_spectrum(check_record(samples, cycles))
    rest = power[1:].sum() - power[cycles]
    if not rest > 0:
        raise measure.MeasurementError("the record holds nothing but the fundamental")
    return float(10 * np.log10(power[cycles] / rest))


def thd_db(samples, cycles):
    """Harmonics 2 to 6, folded into the first Nyquist zone, over the fundamental."""
    power = power_spectrum(check_record(samples, cycles))
    total = 0.0
    for order in HARMONICS:
        index = order * cycles % POINTS
        total += power[min(index, POINTS - index)]
    if not total > 0:
        raise measure.MeasurementError("the record holds no harmonic")
    return float(10 * np.log10(total / power[cycles]))


def sfdr_db(samples, cycles):
    return measure.sfdr_db(check_record(samples, cycles), cycles)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def dbfs(samples):
    """Sine amplitude of each bin against the full-scale amplitude."""
    power = power_spectrum(samples)
    amplitude = np.sqrt(2 * power)
    amplitude[[0, -1]] = np.sqrt(power[[0, -1]])
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / FULL_SCALE)
    return np.maximum(level, FLOOR_DBFS)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise RecordError(f"{path}: `{line}` is not a `name value` line")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise RecordError(f"{path}: `{line}` holds no number") from None
    for name in ("period", "noise_rms", "seed"):
        if name not in values:
            raise RecordError(f"{path}: parameter {name} is missing")
    if abs(values["period"] - PERIOD) > 1e-9 * PERIOD:
        raise RecordError(f"{path}: period {values['period']} s, not {PERIOD} s")
    return values


def param_files(run, corner):
    folder = Path(run) / "spec" / "model" / corner
    files = {"noise_off": folder / "model_params.txt", "noise_on": folder / "model_params_noise.txt"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise RecordError(f"corner {corner}: no parameter file " + ", ".join(missing))
    return files


def held_record(params_path, cycles, amplitude, step, folder):
    """The 4096 held samples after the pre-roll of one generated sine."""
    frequency = check_coherent(cycles) * bin_width()
    record = f"sine:{frequency!r}:{amplitude!r}:{PERIODS}:{step!r}"
    out = Path(folder) / f"held_{cycles}_{amplitude!r}.txt"
    sampled, held = sha_model.run_files(params_path, record, out)
    if held.size < PREROLL + POINTS:
        raise RecordError(f"{record}: {held.size} held samples, {PREROLL + POINTS} expected")
    sampled = sampled[PREROLL:PREROLL + POINTS]
    if np.abs(np.diff(sampled) - PERIOD).max() > step / 2:
        raise RecordError(f"{record}: the samples are not one period apart")
    return held[PREROLL:PREROLL + POINTS]


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------
def write_csv(path, header, rows):
    lines = [header] + [",".join(cell if isinstance(cell, str) else repr(cell) for cell in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def corner_records(corner, files, out, step, folder):
    noise = read_params(files["noise_on"])
    main_bin = check_coherent(odd_bin(MAIN_FREQUENCY))
    width = bin_width()

    # The noise source would set the SFDR at its largest bin, so the sweeps
    # take SFDR from the quiet record and SNDR from the noisy one.
    def point(cycles, amplitude):
        quiet = held_record(files["noise_off"], cycles, amplitude, step, folder)
        noisy = held_record(files["noise_on"], cycles, amplitude, step, folder)
        return float(sfdr_db(quiet, cycles)), float(sndr_db(noisy, cycles)), quiet, noisy

    # main spectrum
    main = point(main_bin, FULL_SCALE)
    quiet, noisy = main[2], main[3]
    summary = {
        "bin": main_bin,
        "frequency_hz": main_bin * width,
        "amplitude_v": FULL_SCALE,
        "step_s": step,
        "seed": int(noise["seed"]),
        "noise_rms_v": noise["noise_rms"],
        "sfdr_noise_off_db": main[0],
        "thd_noise_off_db": thd_db(quiet, main_bin),
        "sndr_noise_off_db": sndr_db(quiet, main_bin),
        "sfdr_db": float(sfdr_db(noisy, main_bin)),
        "sndr_db": main[1],
        "enob_bits": enob(main[1]),
    }
    write_csv(out / f"{corner}_summary.csv", SUMMARY_HEADER, summary.items())
    write_csv(out / f"{corner}_spectrum.csv", SPECTRUM_HEADER,
              [(index, index * width, float(off), float(on))
               for index, (off, on) in enumerate(zip(dbfs(quiet), dbfs(noisy)))])

    # input frequency
    frequency_rows = []
    for cycles in sweep_bins(main_bin):
        sfdr, sndr, *_ = main if cycles == main_bin else point(cycles, FULL_SCALE)
        frequency_rows.append((cycles * width, FULL_SCALE, sfdr, sndr))
    write_csv(out / f"{corner}_frequency.csv", FREQUENCY_HEADER, frequency_rows)

    # amplitude
    amplitude_rows = []
    for amplitude in amplitudes():
        sfdr, sndr, *_ = main if amplitude == FULL_SCALE else point(main_bin, amplitude)
        amplitude_rows.append((main_bin * width, amplitude, sfdr, sndr))
    write_csv(out / f"{corner}_amplitude.csv", FREQUENCY_HEADER, amplitude_rows)
    return summary, frequency_rows, amplitude_rows


def report(corner, summary, frequency_rows, amplitude_rows, seconds):
    frequency = np.array(frequency_rows)
    amplitude = np.array(amplitude_rows)
    worst = np.argmin(frequency[:, 2])
    print(f"{corner}: bin {summary['bin']} ({summary['frequency_hz'] * 1e-6:.4f} MHz), "
          f"{FULL_SCALE} V, step {summary['step_s'] * 1e12:.0f} ps, {seconds:.0f} s")
    print(f"  noise off: SFDR {summary['sfdr_noise_off_db']:.2f} dB, THD {summary['thd_noise_off_db']:.2f} dB, "
          f"SNDR {summary['sndr_noise_off_db']:.2f} dB")
    print(f"  noise {summary['noise_rms_v'] * 1e6:.0f} uV rms: SNDR {summary['sndr_db']:.2f} dB, "
          f"ENOB {summary['enob_bits']:.2f}, SFDR {summary['sfdr_db']:.2f} dB")
    print(f"  {frequency[0, 0] * 1e-6:.2f} to {frequency[-1, 0] * 1e-6:.2f} MHz: "
          f"SFDR {frequency[:, 2].min():.2f} to {frequency[:, 2].max():.2f} dB "
          f"(lowest at {frequency[worst, 0] * 1e-6:.2f} MHz), "
          f"SNDR {frequency[:, 3].min():.2f} to {frequency[:, 3].max():.2f} dB")
    print("  " + ", ".join(f"{row[1] * 1e3:.1f} mV {row[2]:.1f}/{row[3]:.1f}" for row in amplitude)
          + " dB SFDR/SNDR")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m urbos.long_records",
                                     description="4096-point spectra and sweeps on the model")
    parser.add_argument("--run", required=True, help="sign-off run folder (build/signoff/urbos)")
    parser.add_argument("--out", required=True, help="folder for the CSV files")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--step", type=float, default=STEP, help="model time step in seconds")
    args = parser.parse_args(argv)

    corners = [name for name in args.corners.split(",") if name]
    out = Path(args.out)
    try:
        if not corners:
            raise RecordError("no corner named")
        if not args.step > 0:
            raise RecordError(f"step {args.step} s is not positive")
        files = {corner: param_files(args.run, corner) for corner in corners}
        out.mkdir(parents=True, exist_ok=True)
        started = time.perf_counter()
        with tempfile.TemporaryDirectory(prefix="urbos_records_") as folder:
            for corner in corners:
                begun = time.perf_counter()
                results = corner_records(corner, files[corner], out, args.step, Path(folder))
                report(corner, *results, time.perf_counter() - begun)
    except (RecordError, sha_model.ModelError, measure.MeasurementError) as error:
        sys.stderr.write(f"long_records: {error}\n")
        return 1
    print(f"{len(corners)} corner{'s' if len(corners) > 1 else ''} in {time.perf_counter() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
