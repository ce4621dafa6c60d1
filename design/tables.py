#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design/tables.py  gm/ID and inverter delay tables from the kit
# ----------------------------------------------------------------------------
"""Sweeps the kit's devices in ngspice and writes the sizing tables.

build/tables/CORNER/DEVICE_L<length>.csv   vgs, id_w, gm_id, gds_id, ft, cgg_w
build/tables/CORNER/inverter.csv          size, load_ff, rise_ps, fall_ps
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import kit  # noqa: E402

# ----------------------------------------------------------------------------
# Sweep plan
# ----------------------------------------------------------------------------
LENGTHS = {
    "nfet_01v8":     [0.15, 0.5, 1.0, 2.0, 4.0],
    "pfet_01v8":     [0.15, 0.5, 1.0, 2.0, 4.0],
    "nfet_01v8_lvt": [0.15, 0.5, 1.0, 2.0],
    "pfet_01v8_lvt": [0.35, 0.5, 1.0, 2.0],
}
WIDTH = 5.0           # um, one finger
VDS = 0.9             # |VDS| of the sweep
VGS_STEP = 0.01

INVERTER_SIZES = [1, 2, 4, 8]          # multiples of nfet 0.5 um / pfet 1.0 um
INVERTER_LOADS = [10, 30, 100, 300]    # fF
INPUT_EDGE = 100e-12


def junctions(width):
    """ad, as, pd, ps for a single finger with 0.29 um diffusion."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def run_ngspice(deck, workdir):
    (workdir / ".spiceinit").write_text(kit.SPICEINIT)
    (workdir / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("reltol", ""):
        tail = (result.stdout + result.stderr)[-2000:]
        raise RuntimeError(f"ngspice failed in {workdir}:\n{tail}")
    return result.stdout


# ----------------------------------------------------------------------------
# Device sweep
# ----------------------------------------------------------------------------
def device_deck(corner, device, lengths, outdir):
    pmos = device.startswith("pfet")
    lines = [f"gm/ID sweep {device}", kit.header(corner)]
    lines.append(f"vg g 0 {0 if pmos else 0.9}")
    names = []
    for index, length in enumerate(lengths):
        name = f"x{index}"
        model = f"sky130_fd_pr__{device}"
        if pmos:
            # source and bulk at vdd, drain at vdd - VDS; gate swept downward
            lines.append(f"vs{index} s{index} 0 {{vdd}}")
            lines.append(f"vd{index} d{index} 0 {{vdd - {VDS}}}")
            lines.append(f"{name} d{index} gate s{index} s{index} {model} "
                         f"w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")
        else:
            lines.append(f"vd{index} d{index} 0 {VDS}")
            lines.append(f"{name} d{index} g 0 0 {model} "
                         f"w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")
        names.append((name, model, length))
    if pmos:
        lines.append("egate gate 0 vol='vdd - v(g)'")
    lines.append(".control")
    saves = []
    for name, model, _ in names:
        for item in ("gm", "id", "gds", "cgg"):
            saves.append(f"@m.{name}.m{model}[{item}]")
    lines.append("save v(g) " + " ".join(saves))
    lines.append(f"dc vg 0 1.8 {VGS_STEP}")
    for name, model, length in names:
        device_path = f"@m.{name}.m{model}"
        out = outdir / f"{device}_L{length:g}.dat"
        lines.append(f"wrdata {out} {device_path}[gm] {device_path}[id] "
                     f"{device_path}[gds] {device_path}[cgg]")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_device_tables(corner, device, outdir, workdir):
    lengths = LENGTHS[device]
    run_ngspice(device_deck(corner, device, lengths, workdir), workdir)
    for length in lengths:
        raw = (workdir / f"{device}_L{length:g}.dat").read_text().split("\n")
        rows = ["vgs,id_w,gm_id,gds_id,ft,cgg_w"]
        for line in raw:
            fields = line.split()
            if len(fields) != 8:
                continue
            vgs, gm, _, current, _, gds, _, cgg = (float(x) for x in fields)
            current = abs(current)
            if current < 1e-12 or cgg <= 0:
                continue
            ft = gm / (2 * 3.141592653589793 * cgg)
            rows.append(f"{vgs:.3f},{current / WIDTH:.6e},{gm / current:.6e},"
                        f"{gds / current:.6e},{ft:.6e},{cgg / WIDTH:.6e}")
        if len(rows) < 50:
            raise RuntimeError(f"{device} L={length} at {corner}: sweep gave {len(rows) - 1} points")
        (outdir / f"{device}_L{length:g}.csv").write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Inverter delay
# ----------------------------------------------------------------------------
def inverter_deck(corner):
    lines = ["inverter delay sweep", kit.header(corner), "vdd vdd 0 {vdd}"]
    period = 10e-9
    lines.append(f"vin in 0 pulse(0 {{vdd}} 0.5n {INPUT_EDGE} {INPUT_EDGE} {period / 2} {period})")
    cases = []
    for size in INVERTER_SIZES:
        for load in INVERTER_LOADS:
            tag = f"s{size}c{load}"
            wn, wp = 0.5 * size, 1.0 * size
            lines.append(f"xn{tag} o{tag} in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {junctions(wn)}")
            lines.append(f"xp{tag} o{tag} in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {junctions(wp)}")
            lines.append(f"c{tag} o{tag} 0 {load}f")
            cases.append((size, load, tag))
    half = kit.corners()[corner]["vdd"] / 2
    lines += [".control", f"tran 2p {period * 1.25}"]
    for size, load, tag in cases:
        lines.append(f"meas tran f{tag} trig v(in) val={half} rise=1 targ v(o{tag}) val={half} fall=1")
        lines.append(f"meas tran r{tag} trig v(in) val={half} fall=1 targ v(o{tag}) val={half} rise=1")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", cases


def write_inverter_table(corner, outdir, workdir):
    deck, cases = inverter_deck(corner)
    log = run_ngspice(deck, workdir)
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}
    rows = ["size,load_ff,rise_ps,fall_ps"]
    for size, load, tag in cases:
        rise, fall = found.get(f"r{tag}"), found.get(f"f{tag}")
        if rise is None or fall is None or rise <= 0 or fall <= 0:
            raise RuntimeError(f"inverter size {size} load {load} fF at {corner}: no delay measured")
        rows.append(f"{size},{load},{rise * 1e12:.2f},{fall * 1e12:.2f}")
    (outdir / "inverter.csv").write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    args = parser.parse_args()

    jobs = []
    for corner in kit.corners():
        outdir = Path(args.out) / corner
        outdir.mkdir(parents=True, exist_ok=True)
        for device in LENGTHS:
            jobs.append((write_device_tables, corner, device, outdir))
        jobs.append((write_inverter_table, corner, None, outdir))

    with tempfile.TemporaryDirectory() as scratch:
        def run(job):
            function, corner, device, outdir = job
            workdir = Path(scratch) / f"{corner}_{device or 'inverter'}"
            workdir.mkdir()
            if device:
                function(corner, device, outdir, workdir)
            else:
                function(corner, outdir, workdir)
            return f"{corner} {device or 'inverter'}"

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for done in pool.map(run, jobs):
                print(f"tables: {done}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
