# ----------------------------------------------------------------------------
# tests/test_noise_post.py  noise bench accounting against known answers
# ----------------------------------------------------------------------------
import math
import sys

import pytest

from conftest import ROOT
from urbos.measure import MeasurementError

sys.path.insert(0, str(ROOT / "benches"))
import noise_post  # noqa: E402

NFET = "m.xdut.xfront.xota.xm1.msky130_fd_pr__nfet_01v8"
SWITCH = "m.xdut.xfront.xcore.x20.msky130_fd_pr__nfet_01v8_lvt"
BODY = "_r.xdut.xfront.xota.xrz1.x0.rbody"


def device(rms_by_generator, name):
    """A device entry as noise_terms gives it, its total from its generators."""
    generators = {f"{name}{suffix}": value for suffix, value in rms_by_generator.items()}
    return math.sqrt(sum(value ** 2 for value in generators.values())), generators


# ----------------------------------------------------------------------------
# Generator kinds
# ----------------------------------------------------------------------------
def test_generator_kinds():
    assert noise_post.generator_kind(NFET, NFET + ".id") == "thermal"
    assert noise_post.generator_kind(NFET, NFET + ".rbdb") == "thermal"
    assert noise_post.generator_kind(NFET, NFET + ".1overf") == "flicker"
    assert noise_post.generator_kind(NFET, NFET + ".igb") == "shot"
    assert noise_post.generator_kind("rin", "rin_thermal") == "thermal"
    assert noise_post.generator_kind(BODY, BODY + "_1overf") == "flicker"


def test_unknown_generator_fails():
    with pytest.raises(MeasurementError, match="unknown noise generator"):
        noise_post.generator_kind(NFET, NFET + ".corl")
    with pytest.raises(MeasurementError, match="no generator"):
        noise_post.generator_kind(NFET, "rin_thermal")


def test_kind_powers_by_block():
    devices = {
        NFET: device({".id": 3e-6, ".1overf": 4e-6, ".rd": 0.0}, NFET),
        SWITCH: device({".id": 2e-6, ".1overf": 0.0}, SWITCH),
        "rin": device({"_thermal": 1e-6, "_1overf": 0.0}, "rin"),
    }
    groups = noise_post.kind_powers(devices)
    assert groups["ota"]["thermal"] == pytest.approx(9e-12)
    assert groups["ota"]["flicker"] == pytest.approx(16e-12)
    assert groups["sh_core"]["thermal"] == pytest.approx(4e-12)
    assert groups["bench"] == pytest.approx({"thermal": 1e-12, "flicker": 0.0, "shot": 0.0})


def test_kind_powers_fail_on_missing_or_short_generators():
    with pytest.raises(MeasurementError, match="lists no noise generators"):
        noise_post.kind_powers({NFET: (3e-6, {})})
    value, generators = device({".id": 3e-6}, NFET)
    with pytest.raises(MeasurementError, match="its generators"):
        noise_post.kind_powers({NFET: (2 * value, generators)})


# ----------------------------------------------------------------------------
# Track split
# ----------------------------------------------------------------------------
def test_track_split_leaves_out_core_and_sources():
    devices = {NFET: (3e-6, {}), SWITCH: (2e-6, {}), "rin": (1e-6, {}), "rvdd": (0.5e-6, {})}
    (counted, counted_residual), (held, held_residual) = noise_post.split_track(devices, [], 1e-15)
    assert set(counted) == {NFET, "rvdd"}
    assert set(held) == {SWITCH, "rin"}
    assert (counted_residual, held_residual) == (1e-15, 0.0)
    assert noise_post.power(counted, counted_residual) == pytest.approx(9.25e-12 + 1e-15)


def test_track_split_assigns_negative_terms():
    devices = {NFET: (3e-6, {})}
    core_gate = "m.xdut.xfront.xcore.x19.msky130_fd_pr__nfet_g5v0d10v5"
    clock_driver = "m.xdut.xfront.xclkgen.xadn2.msky130_fd_pr__nfet_01v8"
    (_, counted_residual), (_, held_residual) = noise_post.split_track(devices, [core_gate], 4e-14)
    assert (counted_residual, held_residual) == (0.0, 4e-14)
    (_, counted_residual), (_, held_residual) = noise_post.split_track(devices, [core_gate, clock_driver], 4e-14)
    assert (counted_residual, held_residual) == (4e-14, 0.0)


# ----------------------------------------------------------------------------
# Boosted gates
# ----------------------------------------------------------------------------
LEVELS = {"gin_p": 2.438, "gin_n": 2.437, "grs": 1.776, "gsh": 2.105}


def pre_run(levels=LEVELS, drift=0.001):
    values = {f"{gate}_level": level for gate, level in levels.items()}
    values.update({f"{gate}_early": level + drift for gate, level in levels.items()})
    return values


def operating_points(offset=0.0004):
    node = noise_post.GATE_NODE.format
    return {"hold": {node("gsh"): LEVELS["gsh"] - offset},
            "track": {node(gate): LEVELS[gate] - offset for gate in ("gin_p", "gin_n", "grs")}}


def test_boosted_gates_known_levels():
    assert noise_post.boosted_gates(pre_run(), operating_points(), 1.71) == LEVELS


def test_boosted_gates_fail():
    with pytest.raises(MeasurementError, match="lacks grs"):
        noise_post.boosted_gates({k: v for k, v in pre_run().items() if not k.startswith("grs")},
                                 operating_points(), 1.71)
    with pytest.raises(MeasurementError, match="between pre-run periods"):
        noise_post.boosted_gates(pre_run(drift=0.02), operating_points(), 1.71)
    with pytest.raises(MeasurementError, match="static track run"):
        noise_post.boosted_gates(pre_run(), operating_points(offset=0.03), 1.71)
    with pytest.raises(MeasurementError, match="pre-run level"):
        noise_post.boosted_gates(pre_run(dict(LEVELS, gsh=0.0), drift=0.0), operating_points(), 1.71)


def test_gate_levels_from_garbled_file_fail(tmp_path):
    (tmp_path / "noise_gates.txt").write_text("Title: gates\nNo. Variables: 2\nNo. Points: 1\n"
                                              "Variables:\n\t0\tgsh_level\tnotype\n\t1\tgsh_early\n"
                                              "Values:\n 0\t2.1\n\tnot-a-number\n")
    with pytest.raises(MeasurementError, match="not a number"):
        noise_post.gate_levels(tmp_path, 1.71)
