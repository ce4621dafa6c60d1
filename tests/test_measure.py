# ----------------------------------------------------------------------------
# tests/test_measure.py  measurement code against known answers
# ----------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from urbos import measure, rawfile, trim

PERIOD = 50e-9
VDD = 1.8


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------
def clock_record(periods=6, step=0.05e-9, gap=0.8e-9, delay=0.4e-9):
    """Bench clock, phi2 and phi1e as an ideal front end would see them."""
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    # phi2 falls a little after the clock rises, as the clock generator delays it
    late_tail = (phase < delay) & (time > PERIOD)
    phi2 = np.where((phase > PERIOD / 2 + gap) | late_tail, VDD, 0.0)
    phi1e = np.where((phase > delay + gap) & (phase < PERIOD / 2 - gap), VDD, 0.0)
    return time, clock, phi2, phi1e


def held_output(time, values):
    """A differential output that holds values[k] through the k-th hold."""
    values = np.asarray(values)
    shifted = time - PERIOD / 2
    index = np.clip(np.floor(shifted / PERIOD).astype(int), 0, len(values) - 1)
    in_hold = np.mod(shifted, PERIOD) < PERIOD / 2 + 0.4e-9
    return np.where(in_hold & (shifted >= 0), values[index], 0.0)


# ----------------------------------------------------------------------------
# Held values and the swapped edge
# ----------------------------------------------------------------------------
def test_hold_ends_pick_end_of_hold():
    time, clock, phi2, _ = clock_record()
    values = [0.1, -0.3, 0.5, -0.7, 0.2, 0.6]
    out = held_output(time, values)
    instants = measure.hold_ends(time, phi2, clock, PERIOD, VDD / 2)
    held = measure.value_at(time, out, instants)
    assert np.allclose(held, values[:len(held)], atol=1e-9)
    assert len(held) >= 5


def test_swapped_phase_is_caught():
    time, clock, phi2, phi1e = clock_record()
    with pytest.raises(measure.MeasurementError, match="clock is high"):
        measure.hold_ends(time, phi1e, clock, PERIOD, VDD / 2)


def test_inverted_hold_phase_is_caught():
    time, clock, phi2, _ = clock_record()
    with pytest.raises(measure.MeasurementError):
        measure.hold_ends(time, VDD - phi2, clock, PERIOD, VDD / 2)


def test_short_window_is_caught():
    time, clock, phi2, _ = clock_record()
    phase = np.mod(time, PERIOD)
    glitch = np.where((phase > 30e-9) & (phase < 35e-9), VDD, 0.0)
    with pytest.raises(measure.MeasurementError, match="lasts"):
        measure.hold_ends(time, glitch, clock, PERIOD, VDD / 2)


def test_pairs_follow_sampling_edges():
    time, clock, phi2, phi1e = clock_record()
    samples = measure.sampling_instants(time, phi1e, VDD / 2)
    holds = measure.hold_ends(time, phi2, clock, PERIOD, VDD / 2)
    pairs = measure.pair_samples(samples, holds)
    assert np.all(pairs[:, 1] > pairs[:, 0])
    assert np.all(pairs[:, 1] - pairs[:, 0] < PERIOD)


# ----------------------------------------------------------------------------
# SFDR
# ----------------------------------------------------------------------------
def sine(count=64, cycles=29, amplitude=0.75, harmonic=3, level_dbc=-66.0, phase=0.3):
    index = np.arange(count)
    wave = amplitude * np.sin(2 * np.pi * cycles * index / count + phase)
    spur = amplitude * 10 ** (level_dbc / 20)
    return wave + spur * np.sin(2 * np.pi * harmonic * cycles * index / count + 1.1)


def test_sfdr_of_known_third_harmonic():
    assert measure.sfdr_db(sine(), 29) == pytest.approx(66.0, abs=0.1)


def test_sfdr_is_not_off_by_a_factor_of_two():
    # half the spur amplitude is 6 dB more, not 3 dB
    assert measure.sfdr_db(sine(level_dbc=-72.0), 29) == pytest.approx(72.0, abs=0.1)


def test_sfdr_takes_the_largest_spur_in_either_order():
    first = sine(level_dbc=-66.0) + sine(amplitude=0.75 * 10 ** (-70 / 20), harmonic=1, level_dbc=-200, cycles=5)
    second = sine(level_dbc=-70.0) + sine(amplitude=0.75 * 10 ** (-66 / 20), harmonic=1, level_dbc=-200, cycles=5)
    assert measure.sfdr_db(first, 29) == pytest.approx(66.0, abs=0.1)
    assert measure.sfdr_db(second, 29) == pytest.approx(66.0, abs=0.1)


def test_sfdr_refuses_incoherent_record():
    with pytest.raises(measure.MeasurementError):
        measure.sfdr_db(sine(), 32)


# ----------------------------------------------------------------------------
# Gain, offset and worst values
# ----------------------------------------------------------------------------
def test_gain_and_offset_line():
    ideal = np.linspace(-0.8, 0.8, 9)
    slope, offset = measure.gain_and_offset(ideal, 0.996 * ideal + 0.003)
    assert slope == pytest.approx(0.996, abs=1e-9)
    assert offset == pytest.approx(0.003, abs=1e-9)
    assert measure.gain_error_pct(ideal, 0.996 * ideal) == pytest.approx(-0.4, abs=1e-6)
    assert measure.gain_error_pct(ideal, -0.996 * ideal) < -100


def test_gain_needs_two_inputs():
    with pytest.raises(measure.MeasurementError):
        measure.gain_and_offset([0.2, 0.2], [0.1, 0.1])


@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.9, 0.5], -0.9),
    ([-0.9, 0.2, 0.5], -0.9),
    ([0.5, 0.2, 0.9], 0.9),
    ([0.9, 0.5, -0.2], 0.9),
])
def test_worst_keeps_sign_in_any_order(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        measure.worst([])


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------
def test_raw_file_from_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "ramp.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, check=True, capture_output=True)
    traces = rawfile.read(tmp_path / "ramp.raw", ["time", "v(b)"])
    final = np.interp(9.9e-9, traces["time"], traces["v(b)"])
    # 1k and 1p: 8.7 time constants after the step
    assert final == pytest.approx(1.8 * (1 - np.exp(-8.7)), abs=2e-3)


def test_raw_file_missing(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="does not exist"):
        rawfile.read(tmp_path / "none.raw")


def test_raw_file_garbled():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / "garbled.raw")


def test_raw_file_cut_short(tmp_path):
    shutil.copy(CASES / "ramp.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = (tmp_path / "ramp.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "cut.raw")


def test_raw_file_missing_trace(tmp_path):
    shutil.copy(CASES / "ramp.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, check=True, capture_output=True)
    with pytest.raises(rawfile.RawFileError, match="lacks"):
        rawfile.read(tmp_path / "ramp.raw", ["v(nothing)"])


# ----------------------------------------------------------------------------
# Settling against a long hold
# ----------------------------------------------------------------------------
def settling_record(tau=4e-9, target=0.8, later_shift=0.0):
    """Holds of 25 ns with one 1 us hold; each settles exponentially to target."""
    starts = [25e-9, 75e-9, 125e-9, 1175e-9, 1225e-9]
    ends = [50e-9, 100e-9, 1150e-9, 1200e-9, 1250e-9]
    targets = [-target, -target, target, target, target + later_shift]
    time = np.arange(0, 1260e-9, 0.02e-9)
    held = np.zeros_like(time)
    for start, end, value in zip(starts, ends, targets):
        inside = (time >= start) & (time <= end)
        held[inside] = value * (1 - np.exp(-(time[inside] - start) / tau))
    return time, held, np.array(list(zip(starts, ends)))


def test_settling_error_of_known_exponential():
    time, held, windows = settling_record()
    (error, memory), = measure.settling_errors(time, held, windows, PERIOD)
    expected = -0.8 * np.exp(-(25e-9 - 0.2e-9) / 4e-9)
    assert error == pytest.approx(expected, rel=1e-3)
    assert memory == pytest.approx(0.0, abs=1e-9)


def test_settling_memory_against_a_later_sample():
    time, held, windows = settling_record(later_shift=1e-3)
    (_, memory), = measure.settling_errors(time, held, windows, PERIOD)
    assert memory == pytest.approx(-1e-3 * (1 - np.exp(-(25e-9 - 0.2e-9) / 4e-9)), rel=1e-3)


def test_settling_needs_a_long_hold():
    time, held, windows = settling_record()
    ordinary = windows[[0, 1, 3, 4]]
    with pytest.raises(measure.MeasurementError, match="long hold"):
        measure.settling_errors(time, held, ordinary, PERIOD)


def test_settling_needs_holds_after_the_long_one():
    time, held, windows = settling_record()
    with pytest.raises(measure.MeasurementError, match="followed"):
        measure.settling_errors(time, held, windows[:4], PERIOD)


# ----------------------------------------------------------------------------
# Trim procedure
# ----------------------------------------------------------------------------
def test_trim_code_from_a_known_line():
    # 0.75 mV a code, zero offset at code 37.4
    code, exact = trim.interpolate_code((16 - 37.4) * 0.75e-3, (48 - 37.4) * 0.75e-3)
    assert exact == pytest.approx(37.4)
    assert code == 37
    assert trim.headroom(code) == 26


def test_trim_code_with_the_sign_reversed():
    code, exact = trim.interpolate_code((37.4 - 16) * 0.75e-3, (37.4 - 48) * 0.75e-3)
    assert code == 37


def test_trim_code_is_clamped_to_the_word():
    code, _ = trim.interpolate_code(40e-3, 60e-3)
    assert code == 0 and trim.headroom(code) == 0
    code, _ = trim.interpolate_code(-60e-3, -40e-3)
    assert code == 63 and trim.headroom(code) == 0


def test_trim_without_effect_fails():
    with pytest.raises(trim.TrimError, match="no effect"):
        trim.interpolate_code(5e-3, 5e-3)
    with pytest.raises(trim.TrimError, match="finite"):
        trim.interpolate_code(float("nan"), 5e-3)


def test_trim_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert trim.main() != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
