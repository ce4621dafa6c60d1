# ----------------------------------------------------------------------------
# tests/test_model.py  Verilator model against closed-form figures
# ----------------------------------------------------------------------------
import cmath
import math
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from urbos import long_records, measure, model_fit, sha_model

SAMPLE_RATE = 20e6
CYCLES = 29
COUNT = 64
FREQUENCY = CYCLES / COUNT * SAMPLE_RATE
AMPLITUDE = 0.75

# Ideal hold: a loop far faster than the hold window, no slewing, no noise
IDEAL = {
    "tau0": 100e-12, "tau1": 0.0, "tau2": 0.0, "tau3": 0.0, "tau4": 0.0,
    "track_start": 1e-9, "sample_at": 24e-9, "hold_start": 26e-9, "read_at": 49e-9,
    "period": 50e-9,
    "k2": 0.0, "k3": 0.0,
    "slope_square0": 0.0, "slope_square1": 0.0, "slope_square2": 0.0,
    "hold_rate0": 0.0, "hold_rate1": 0.0, "hold_rate2": 0.0, "hold_rate3": 0.0, "hold_rate4": 0.0,
    "hold_feed1": 0.0, "hold_feed2": 0.0, "hold_feed3": 0.0, "hold_feed4": 0.0,
    "slow_tail1": 0.0, "slow_tail2": 0.0, "slow_tail3": 0.0,
    "gain_ratio": 1.0, "inv_beta": 2.38, "offset": 0.0,
    "h1": 0.0, "h2": 0.0, "h3": 0.0, "h4": 0.0, "h5": 0.0,
    "loop_crossover_hz": 10e9, "phase_margin_deg": 65.0, "slew_rate": 1e15,
    "noise_rms": 0.0, "seed": 1,
}


@pytest.fixture(scope="session")
def model():
    result = subprocess.run(["make", "-s", "build/model/urbos_sha_model"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"model build failed:\n{result.stdout}\n{result.stderr}")
    return sha_model.BINARY


def harmonic_dbc(samples, order):
    """Level of one harmonic of a coherent record, folded into the first Nyquist zone."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    index = order * CYCLES % COUNT
    index = min(index, COUNT - index)
    return 20 * math.log10(spectrum[index] / spectrum[CYCLES])


def sine_samples(params, folder, dt=10e-12):
    record = sha_model.sine_record(FREQUENCY, AMPLITUDE, sha_model.VCM, COUNT, dt=dt)
    sampled, held = sha_model.run(params, *record, folder)
    assert held.size == COUNT
    assert sampled == pytest.approx(np.arange(COUNT) * params["period"] + params["sample_at"], abs=1e-15)
    return held


def dc_samples(params, folder, level, periods, dt):
    time, _, vcm, clk = sha_model.sine_record(FREQUENCY, 0.0, 0.0, periods, dt=dt)
    return sha_model.run(params, time, np.full_like(time, level), vcm, clk, folder)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def test_switch_resistance_slope_gives_second_harmonic(model, tmp_path):
    tau1 = 20e-12
    held = sine_samples({**IDEAL, "tau1": tau1}, tmp_path)

    # v = vin - tau(v) dvin/dt, so the tau1 term is tau1 A^2 omega sin(2 omega t) / 2
    expected = 20 * math.log10(2 * math.pi * FREQUENCY * AMPLITUDE * tau1 / 2)
    assert harmonic_dbc(held, 2) == pytest.approx(expected, abs=0.5)
    assert measure.sfdr_db(held, CYCLES) == pytest.approx(-expected, abs=0.5)


def test_ota_cubic_gives_third_harmonic(model, tmp_path):
    h3 = 1e-3
    params = {**IDEAL, "h3": h3}
    held = sine_samples(params, tmp_path, dt=50e-12)

    # vf = A sin + inv_beta h3 A^3 sin^3 to first order, and sin^3 holds sin(3x)/4
    expected = 20 * math.log10(params["inv_beta"] * h3 * AMPLITUDE ** 2 / 4)
    assert harmonic_dbc(held, 3) == pytest.approx(expected, abs=0.5)
    assert measure.sfdr_db(held, CYCLES) == pytest.approx(-expected, abs=0.5)


def test_slope_square_gives_second_harmonic(model, tmp_path):
    square = -1e-19
    held = sine_samples({**IDEAL, "slope_square0": square}, tmp_path)

    # (A omega cos)^2 holds A^2 omega^2 cos(2 omega t) / 2
    expected = 20 * math.log10(abs(square) * AMPLITUDE * (2 * math.pi * FREQUENCY) ** 2 / 2)
    assert harmonic_dbc(held, 2) == pytest.approx(expected, abs=0.5)


def test_hold_rate_adds_over_the_hold(model, tmp_path):
    rate, level = 2e3, 0.5
    params = {**IDEAL, "hold_rate1": rate}
    _, flat = dc_samples(IDEAL, tmp_path / "flat", sha_model.VCM + level, 2, 10e-12)
    _, drifting = dc_samples(params, tmp_path / "drifting", sha_model.VCM + level, 2, 10e-12)

    # the rate runs from the sampling edge to the read
    window = params["read_at"] - params["sample_at"]
    assert drifting - flat == pytest.approx(rate * level * window, rel=1e-3)


def test_hold_feed_follows_the_input_change(model, tmp_path):
    feed, level = 1e-4, 0.5
    time, _, vcm, clk = sha_model.sine_record(FREQUENCY, 0.0, 0.0, 2, dt=10e-12)

    # 0.9 V at the sampling edge, the level from 5 ns into hold to the read
    phase = np.mod(time, IDEAL["period"])
    vin = np.where((phase > IDEAL["hold_start"] + 5e-9) | (phase < IDEAL["track_start"]), 0.9 + level, 0.9)
    _, flat = sha_model.run(IDEAL, time, vin, vcm, clk, tmp_path / "flat")
    _, fed = sha_model.run({**IDEAL, "hold_feed1": feed}, time, vin, vcm, clk, tmp_path / "fed")
    assert fed - flat == pytest.approx(np.full(fed.size, feed * level), rel=1e-6)


def test_slow_tail_adds_at_the_read(model, tmp_path):
    tail, level = 1e-4, 0.5
    _, flat = dc_samples(IDEAL, tmp_path / "flat", sha_model.VCM + level, 2, 10e-12)
    _, slow = dc_samples({**IDEAL, "slow_tail3": tail}, tmp_path / "slow", sha_model.VCM + level, 2, 10e-12)
    assert slow - flat == pytest.approx(tail * flat ** 3, rel=1e-6)


# ----------------------------------------------------------------------------
# Hold settling
# ----------------------------------------------------------------------------
def loop_constants(crossover, margin_deg):
    omega = 2 * math.pi * crossover
    pole = omega * math.tan(math.radians(margin_deg))
    gain = omega * math.sqrt(1 + (omega / pole) ** 2)
    return gain, pole


@pytest.mark.parametrize("margin_deg", [65.0, 80.0])
def test_two_pole_step_response(model, tmp_path, margin_deg):
    params = {**IDEAL, "loop_crossover_hz": 20e6, "phase_margin_deg": margin_deg}
    step = 0.4
    _, held = dc_samples(params, tmp_path, sha_model.VCM + step, 2, 10e-12)

    # poles of K p / (s^2 + p s + K p), complex at 65 degrees and real at 80
    gain, pole = loop_constants(20e6, margin_deg)
    root = cmath.sqrt(pole ** 2 / 4 - gain * pole)
    first, second = -pole / 2 + root, -pole / 2 - root
    hold = params["read_at"] - params["hold_start"]
    error = (second * cmath.exp(first * hold) - first * cmath.exp(second * hold)) / (second - first)
    expected = step * (1 - error.real)

    assert abs(error.imag) < 1e-12
    assert abs(step - expected) > 1e-3
    assert held == pytest.approx(expected, abs=1e-9)


def test_slewing_output_lags_the_ramp(model, tmp_path):
    rate = 5e6
    params = {**IDEAL, "loop_crossover_hz": 20e6, "slew_rate": rate}
    step = 0.4
    _, held = dc_samples(params, tmp_path, sha_model.VCM + step, 2, 10e-12)

    # vint ramps at the slew rate and vout follows it through the pole
    gain, pole = loop_constants(20e6, 65.0)
    hold = params["read_at"] - params["hold_start"]
    expected = rate * hold - rate / pole * (1 - math.exp(-pole * hold))
    assert gain * (step - expected) > rate
    assert held == pytest.approx(expected, abs=1e-9)


# ----------------------------------------------------------------------------
# Sampled noise
# ----------------------------------------------------------------------------
def test_noise_rms(model, tmp_path):
    rms = 200e-6
    params = {**IDEAL, "noise_rms": rms, "seed": 7}
    _, held = dc_samples(params, tmp_path, 1.1, 4096, 1e-9)
    assert held.size == 4096
    assert np.std(held) == pytest.approx(rms, rel=0.05)


def test_noise_seed(model, tmp_path):
    params = {**IDEAL, "noise_rms": 200e-6, "seed": 7}
    first = dc_samples(params, tmp_path / "first", 1.1, 64, 1e-9)[1]
    again = dc_samples(params, tmp_path / "again", 1.1, 64, 1e-9)[1]
    other = dc_samples({**params, "seed": 8}, tmp_path / "other", 1.1, 64, 1e-9)[1]
    assert np.array_equal(first, again)
    assert np.count_nonzero(first == other) == 0


# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------
def test_missing_parameter_fails(model, tmp_path):
    params = {name: value for name, value in IDEAL.items() if name != "h3"}
    record = sha_model.sine_record(FREQUENCY, AMPLITUDE, sha_model.VCM, 2)
    with pytest.raises(sha_model.ModelError, match="h3 is missing"):
        sha_model.run(params, *record, tmp_path)


@pytest.mark.parametrize("start, stop, replacement, message", [
    (1500, 1501, ["1.5e-08 1.2 0.9"], "record.txt:1501"),
    (1500, 1501, ["1.5e-08 1.2 0.9 x"], "record.txt:1501"),
    (1500, 1501, [], "step differs"),
    (2900, None, [], "no sample"),
])
def test_bad_record_fails(model, tmp_path, start, stop, replacement, message):
    record = sha_model.sine_record(FREQUENCY, AMPLITUDE, sha_model.VCM, 2)
    sha_model.write_params(IDEAL, tmp_path / "params.txt")
    sha_model.write_record(tmp_path / "record.txt", *record)
    lines = (tmp_path / "record.txt").read_text().splitlines()
    lines[start:stop] = replacement
    (tmp_path / "record.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sha_model.ModelError, match=message):
        sha_model.run_files(tmp_path / "params.txt", tmp_path / "record.txt", tmp_path / "held.txt")


# ----------------------------------------------------------------------------
# Generated sine records
# ----------------------------------------------------------------------------
def test_generated_sine_matches_file(model, tmp_path):
    params = {**IDEAL, "tau1": 20e-12, "h3": 1e-3, "noise_rms": 200e-6, "seed": 7}
    sha_model.write_params(params, tmp_path / "params.txt")

    # full precision, so that the file and the generator hold the same doubles
    time, vin, vcm, clk = sha_model.sine_record(FREQUENCY, AMPLITUDE, sha_model.VCM, 8, dt=10e-12)
    np.savetxt(tmp_path / "record.txt", np.column_stack([time, vin, vcm, clk]), fmt="%.17e %.17e %.17e %d")
    from_file = sha_model.run_files(tmp_path / "params.txt", tmp_path / "record.txt", tmp_path / "file.txt")
    generated = sha_model.run_files(tmp_path / "params.txt", f"sine:{FREQUENCY!r}:{AMPLITUDE!r}:8:1e-11",
                                    tmp_path / "generated.txt")

    assert from_file[1].size == 8
    assert np.array_equal(from_file[0], generated[0])
    assert np.array_equal(from_file[1], generated[1])
    assert (tmp_path / "file.txt").read_text() == (tmp_path / "generated.txt").read_text()


@pytest.mark.parametrize("record, message", [
    ("sine:9e6:0.75:8", "expected sine:FREQUENCY"),
    ("sine:9e6:0.75:8:1e-11:0", "expected sine:FREQUENCY"),
    ("sine:9 MHz:0.75:8:1e-11", "frequency"),
    ("sine:-9e6:0.75:8:1e-11", "frequency"),
    ("sine:9e6:0.75v:8:1e-11", "amplitude"),
    ("sine:9e6:0.75:8.5:1e-11", "periods"),
    ("sine:9e6:0.75:0:1e-11", "periods"),
    ("sine:9e6:0.75:8:", "step"),
    ("sine:9e6:0.75:8:3e-12", "whole number"),
])
def test_garbled_sine_fails(model, tmp_path, record, message):
    sha_model.write_params(IDEAL, tmp_path / "params.txt")
    with pytest.raises(sha_model.ModelError, match=f"exited with 2: .*{message}"):
        sha_model.run_files(tmp_path / "params.txt", record, tmp_path / "held.txt")
    assert not (tmp_path / "held.txt").exists()


# ----------------------------------------------------------------------------
# Long-record figures
# ----------------------------------------------------------------------------
LONG_BIN = 1857


def tones(levels, offset=0.0):
    """A 0.75 V sine at LONG_BIN with harmonics at the given dBc levels."""
    index = np.arange(long_records.POINTS)
    phase = 2 * np.pi * LONG_BIN * index / long_records.POINTS
    samples = offset + AMPLITUDE * np.sin(phase)
    for order, level in levels.items():
        samples += AMPLITUDE * 10 ** (level / 20) * np.cos(order * phase + 0.3)
    return samples


def test_long_record_figures_known_harmonics():
    samples = tones({2: -70.0, 3: -66.0}, offset=0.01)
    distortion = 10 * math.log10(10 ** -7.0 + 10 ** -6.6)
    assert long_records.thd_db(samples, LONG_BIN) == pytest.approx(distortion, abs=0.01)
    assert long_records.sndr_db(samples, LONG_BIN) == pytest.approx(-distortion, abs=0.01)
    assert long_records.sfdr_db(samples, LONG_BIN) == pytest.approx(66.0, abs=0.01)
    assert long_records.enob(-distortion) == pytest.approx((-distortion - 1.76) / 6.02)


def test_long_record_sndr_counts_noise():
    rms = 300e-6
    noise = np.random.default_rng(3).normal(0.0, rms, long_records.POINTS)
    expected = 20 * math.log10(AMPLITUDE / math.sqrt(2) / rms)
    assert long_records.sndr_db(tones({}) + noise, LONG_BIN) == pytest.approx(expected, abs=0.2)


def test_long_record_dbfs():
    level = long_records.dbfs(0.5 * tones({3: -66.0}))
    assert level[LONG_BIN] == pytest.approx(-6.02, abs=0.01)
    assert level[3 * LONG_BIN % long_records.POINTS] == pytest.approx(-72.02, abs=0.01)
    assert level.size == long_records.POINTS // 2 + 1


def test_long_record_bins():
    assert long_records.odd_bin(9.0625e6) == LONG_BIN
    assert long_records.odd_bin(9.0576e6) == 1855
    bins = long_records.sweep_bins(LONG_BIN)
    assert LONG_BIN in bins and len(bins) == 12
    assert all(index % 2 == 1 for index in bins)
    assert bins[0] * long_records.bin_width() == pytest.approx(0.5e6, rel=0.02)
    assert bins[-1] * long_records.bin_width() < 10e6
    for index in (1856, 0, 2049):
        with pytest.raises(long_records.RecordError, match="coherent"):
            long_records.check_coherent(index)


@pytest.mark.parametrize("samples, message", [
    (np.zeros(4000), "4000 samples"),
    (np.full(long_records.POINTS, np.nan), "not finite"),
])
def test_long_record_bad_samples_fail(samples, message):
    with pytest.raises(measure.MeasurementError, match=message):
        long_records.sndr_db(samples, LONG_BIN)


def test_short_model_record_fails(monkeypatch, tmp_path):
    short = np.arange(long_records.PREROLL + long_records.POINTS - 1) * 50e-9
    monkeypatch.setattr(sha_model, "run_files", lambda *args: (short, np.zeros(short.size)))
    with pytest.raises(long_records.RecordError, match="4103 held samples"):
        long_records.held_record(tmp_path / "params.txt", LONG_BIN, AMPLITUDE, 20e-12, tmp_path)


def test_missing_corner_fails(tmp_path, capsys):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    sha_model.write_params(IDEAL, folder / "model_params.txt")
    sha_model.write_params(IDEAL, folder / "model_params_noise.txt")
    status = long_records.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "out"),
                                "--corners", "tt,ss_hot"])
    assert status != 0
    assert "ss_hot" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_params_fail(tmp_path):
    (tmp_path / "params.txt").write_text("period 5e-08\nnoise_rms 1e-4 2\nseed 1\n")
    with pytest.raises(long_records.RecordError, match="name value"):
        long_records.read_params(tmp_path / "params.txt")


# ----------------------------------------------------------------------------
# Block fits of the model bench
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("crossover, margin", [(50e6, 70.0), (30e6, 60.0)])
def test_loop_fit_recovers_a_two_pole_step(crossover, margin):
    time = np.arange(0.0, 120e-9, 20e-12)
    start = 10e-9
    error = model_fit.step_error(np.array([crossover]), margin, np.clip(time - start, 0.0, None))[0]
    output = 0.2 * (1 - error)
    found, found_margin, misfit = model_fit.loop_fit(time, output, start, time[-1], 0.2)
    assert found == pytest.approx(crossover, rel=0.02)
    assert found_margin == pytest.approx(margin, abs=1.0)
    assert misfit < 1e-3


def test_loop_fit_without_settling_fails():
    time = np.arange(0.0, 50e-9, 20e-12)
    with pytest.raises(model_fit.FitError, match="never falls below"):
        model_fit.loop_fit(time, np.zeros_like(time), 5e-9, 45e-9, 0.2)


def ron_case():
    table = np.loadtxt(ROOT / "tests" / "cases" / "ron_tt.txt")
    return {name: table[:, index] for index, name in enumerate(["time"] + model_fit.RON_TRACES)}


def test_switch_lag_of_the_recorded_ron_run():
    found = model_fit.ron_lag(ron_case(), "ron_tt.txt")
    assert found["ohms"][0] == pytest.approx(28.24, abs=0.01)
    assert found["ohms"][-1] == pytest.approx(34.01, abs=0.01)
    assert np.ptp(found["lag"]) == pytest.approx(6.00e-12, abs=0.01e-12)
    assert found["cs"] == pytest.approx(1.0425e-12, rel=1e-3)


def test_switch_lag_with_too_little_ramp_current_fails():
    traces = ron_case()
    traces["i(vmeas)"] = 0.5 * traces["i(vmeas)"]
    with pytest.raises(model_fit.FitError, match="not twice Cs times the slope"):
        model_fit.ron_lag(traces, "ron_tt.txt")
