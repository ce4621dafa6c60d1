# ----------------------------------------------------------------------------
# tests/test_spice.py  ngspice runner and command-bench record checks
# ----------------------------------------------------------------------------
import shutil

import numpy as np
import pytest

from urbos import model_fit, record, spice, trim

PERIOD = record.PERIOD
VDD = 1.8

RC = """v1 a 0 pwl(0 0 1n 0 1.2n 1.8)
r1 a b 1k
c1 b 0 1p
"""


def rc_deck(control):
    return "runner case: an RC step\n" + RC + ".control\n" + control + "\nquit\n.endc\n.end\n"


TRAN = "set filetype=binary\ntran 10p 10n\nwrite step.raw v(a) v(b)"


@pytest.fixture(autouse=True)
def ngspice_present():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------
def test_control_error_on_stderr_fails(tmp_path):
    deck = rc_deck(TRAN + "\nlinearise all")
    with pytest.raises(spice.SpiceError, match="no such command") as caught:
        spice.run(tmp_path / "control", "control.sp", deck, [spice.Record("step.raw", stop=10e-9, step=10e-12)])
    assert "exit status" not in str(caught.value)
    assert (tmp_path / "control" / "step.raw").is_file()


def test_missing_vector_fails(tmp_path):
    deck = rc_deck("tran 10p 10n\nlet gain = v(c) / v(a)\nwrite gain.raw gain")
    with pytest.raises(spice.SpiceError, match="not available"):
        spice.run(tmp_path, "vector.sp", deck)


def test_failed_measurement_fails(tmp_path):
    deck = rc_deck("tran 10p 10n\nmeas tran late find v(b) at=20n")
    with pytest.raises(spice.SpiceError, match="late"):
        spice.run(tmp_path, "meas.sp", deck)


def test_nonzero_exit_fails(tmp_path):
    deck = "runner case: a missing include\n.include nowhere.sp\n" + RC + ".end\n"
    with pytest.raises(spice.SpiceError, match="exit status 1"):
        spice.run(tmp_path, "include.sp", deck)
    assert "nowhere.sp" in (tmp_path / "run.log").read_text()


def test_harmless_lines_pass():
    log = "\n".join([
        "Circuit: urbos settling: error against a long hold",
        "error_mv = 0.125",
        "xdut.error_node                      0.9",
        "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping",
        "Reset re-loads circuit urbos trim: held offset at mid-scale input",
    ])
    assert spice.failures(log) == []


# ----------------------------------------------------------------------------
# Short records
# ----------------------------------------------------------------------------
def test_good_deck_returns_its_folder(tmp_path):
    where = spice.run(tmp_path / "good", "good.sp", rc_deck(TRAN),
                      [spice.Record("step.raw", stop=10e-9, step=10e-12)])
    assert where == tmp_path / "good"
    assert (where / "good.sp").is_file() and (where / "run.log").is_file()


def test_run_short_of_its_stop_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ends at 10.000 ns, 15.000 ns planned"):
        spice.run(tmp_path, "short.sp", rc_deck(TRAN), [spice.Record("step.raw", stop=15e-9, step=10e-12)])


def test_ascii_record(tmp_path):
    deck = rc_deck("set filetype=ascii\ntran 10p 10n\nwrite step.txt v(b)")
    spice.run(tmp_path, "ascii.sp", deck, [spice.Record("step.txt", stop=10e-9, step=10e-12)])
    with pytest.raises(spice.SpiceError, match="ends at 10.000 ns"):
        spice.check_record(tmp_path / "step.txt", spice.Record("step.txt", stop=12e-9, step=10e-12))


def test_point_count(tmp_path):
    deck = rc_deck("set filetype=binary\nac dec 10 1k 1meg\nwrite gain.raw v(b)")
    spice.run(tmp_path, "ac.sp", deck, [spice.Record("gain.raw", points=31)])
    with pytest.raises(spice.SpiceError, match="31 points, 32 planned"):
        spice.run(tmp_path, "ac.sp", deck, [spice.Record("gain.raw", points=32)])


def test_old_record_does_not_pass(tmp_path):
    spice.run(tmp_path, "first.sp", rc_deck(TRAN), [spice.Record("step.raw", stop=10e-9, step=10e-12)])
    with pytest.raises(spice.SpiceError, match="was not written"):
        spice.run(tmp_path, "second.sp", rc_deck("tran 10p 10n"), [spice.Record("step.raw", stop=10e-9, step=10e-12)])


def test_cut_raw_file_fails(tmp_path):
    spice.run(tmp_path, "cut.sp", rc_deck(TRAN))
    data = (tmp_path / "step.raw").read_bytes()
    (tmp_path / "step.raw").write_bytes(data[:-800])
    with pytest.raises(spice.SpiceError, match="bytes"):
        spice.check_record(tmp_path / "step.raw", spice.Record("step.raw", stop=10e-9, step=10e-12))


def test_bench_runner_keeps_its_error(tmp_path):
    with pytest.raises(model_fit.FitError, match="no such command"):
        model_fit.simulate(tmp_path, "broken", rc_deck("tran 10p 10n\nlinearise all"))


# ----------------------------------------------------------------------------
# Records of the command benches
# ----------------------------------------------------------------------------
def write_raw(path, traces):
    """Binary ngspice raw file of real transient traces."""
    names = list(traces)
    points = len(traces["time"])
    header = ["Title: runner case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header += ["Binary:", ""]
    table = np.column_stack([traces[name] for name in names]).astype("<f8")
    path.write_bytes("\n".join(header).encode() + table.tobytes())


def bench_record(stop, held_mv=(1.0, 2.0, 3.0), step=0.05e-9):
    """Bench clock, phases and an output holding held_mv[k] in the k-th hold."""
    time = np.arange(0, stop + step / 2, step)
    phase = np.mod(time, PERIOD)
    period = np.minimum(np.floor(time / PERIOD).astype(int), len(held_mv) - 1)
    held = np.asarray(held_mv)[period] * 1e-3
    return {
        "time": time,
        record.TRACES["clock"]: np.where(phase < PERIOD / 2, VDD, 0.0),
        record.TRACES["hold"]: np.where(phase > PERIOD / 2 + 0.8e-9, VDD, 0.0),
        record.TRACES["early"]: np.where((phase > 1.2e-9) & (phase < PERIOD / 2 - 0.8e-9), VDD, 0.0),
        record.TRACES["outp"]: 0.9 + held / 2,
        record.TRACES["outn"]: 0.9 - held / 2,
        record.TRACES["vin"]: np.full_like(time, 0.9),
        record.TRACES["vcm"]: np.full_like(time, 0.9),
    }


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_trim_offset_of_a_whole_record(run_folder):
    write_raw(run_folder / "code32.raw", bench_record(trim.STOP))
    assert trim.offset("code32.raw") == pytest.approx(3e-3, abs=1e-9)


def test_trim_record_cut_after_two_periods_fails(run_folder):
    write_raw(run_folder / "code32.raw", bench_record(2 * PERIOD + 5e-9))
    with pytest.raises(trim.TrimError, match="code32.raw: the record ends at 105.000 ns"):
        trim.offset("code32.raw")


def test_trim_record_with_a_missing_hold_fails(run_folder):
    traces = bench_record(trim.STOP)
    late = traces["time"] > 2 * PERIOD
    traces[record.TRACES["hold"]][late] = 0.0
    write_raw(run_folder / "code32.raw", traces)
    with pytest.raises(trim.TrimError, match="2 held samples"):
        trim.offset("code32.raw")


def test_model_core_record_cut_short_fails(run_folder):
    traces = bench_record(4 * PERIOD)
    core = {"time": traces["time"]}
    core.update({name: np.full_like(traces["time"], 0.5) for name in model_fit.CORE_TRACES})
    write_raw(run_folder / "core.raw", core)
    with pytest.raises(model_fit.FitError, match="core.raw: the record ends at 200.000 ns"):
        model_fit.core_fit(run_folder, VDD)


def test_model_ota_record_cut_short_fails(run_folder):
    traces = bench_record(4 * PERIOD)
    ota = {name: np.full_like(traces["time"], 0.9) for name in model_fit.OTA_TRACES}
    ota["time"] = traces["time"]
    write_raw(run_folder / "ota.raw", ota)
    with pytest.raises(model_fit.FitError, match="ota.raw: the record ends at 200.000 ns"):
        model_fit.ota_fit(run_folder, VDD)


def test_model_core_stimulus_plans_every_period():
    source = model_fit.core_source()
    points = [float(word.rstrip("n")) for word in source.split("(")[1].rstrip(")").split()[0::2]]
    assert np.all(np.diff(points) > 0)
    assert points[-1] * 1e-9 < model_fit.core_stop()


def test_model_sfdr_record_cut_short_fails(run_folder):
    write_raw(run_folder / "sfdr.raw", bench_record(3 * PERIOD))
    with pytest.raises(model_fit.FitError, match="sfdr.raw: the record ends at 150.000 ns, 3350.000 ns planned"):
        model_fit.transistor_sfdr(run_folder, VDD)
