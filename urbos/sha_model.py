# ----------------------------------------------------------------------------
# urbos/sha_model.py  records through the Verilator model
# ----------------------------------------------------------------------------
"""Runs build/model/urbos_sha_model on a parameter set and a record."""

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "urbos_sha_model"
VCM = 0.9


class ModelError(RuntimeError):
    """The model is missing or refused its input."""


def write_params(params, path):
    lines = []
    for name, value in params.items():
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            lines.append(f"{name} {int(value)}")
        else:
            lines.append(f"{name} {float(value)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_record(path, time, vin, vcm, clk):
    table = np.column_stack([time, vin, vcm, np.asarray(clk, dtype=float)])
    np.savetxt(path, table, fmt="%.12e %.12e %.12e %d")


def run_files(params_path, record_path, out_path):
    if not BINARY.is_file():
        raise ModelError(f"{BINARY} is missing (make model)")
    result = subprocess.run([str(BINARY), str(params_path), str(record_path), str(out_path)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model exited with {result.returncode}: {result.stderr.strip()}")
    held = np.loadtxt(out_path, ndmin=2)
    if held.shape[0] == 0 or held.shape[1] != 2:
        raise ModelError(f"{out_path} holds no `sampled_at held` lines")
    return held[:, 0], held[:, 1]


def run(params, time, vin, vcm, clk, folder):
    """Sampling instants and held differential outputs of one record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_params(params, folder / "params.txt")
    write_record(folder / "record.txt", time, vin, vcm, clk)
    return run_files(folder / "params.txt", folder / "record.txt", folder / "held.txt")


def sine_record(frequency, amplitude, offset, periods, dt=10e-12, period=50e-9):
    """A sine on vin with vcm at 0.9 V and clk rising at every k * period."""
    per_period = int(round(period / dt))
    if abs(per_period * dt - period) > 1e-9 * period:
        raise ValueError(f"the period of {period} s is not a whole number of {dt} s steps")
    index = np.arange(int(round(periods * per_period)))
    time = index * dt
    vin = offset + amplitude * np.sin(2 * np.pi * frequency * time)
    clk = (index % per_period < per_period / 2).astype(int)
    return time, vin, np.full_like(time, VCM), clk
