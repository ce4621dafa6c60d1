# ----------------------------------------------------------------------------
# urbos/trim.py  offset trim procedure on short transistor runs
# ----------------------------------------------------------------------------
"""Trim bench: offset at codes 16 and 48, interpolation, one confirming run.

Run by signoff as a command bench once per mismatch sample. It writes one
ngspice deck around $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every offset
run of the sample shares its mismatch draw, and prints the trim figures.
"""

import os
import sys
from pathlib import Path

import numpy as np

from urbos import measure, rawfile, record, spice

ROOT = Path(__file__).resolve().parent.parent
CODES = (16, 48)
MID_CODE = 32
LAST_CODE = 63
DRIFT_TEMPS = (-40, 85)
PERIODS = 3
STOP = PERIODS * record.PERIOD + 10e-9
STEP = 20e-12
DECK_TITLE = "URBOS trim: held offset at mid-scale input"


class TrimError(RuntimeError):
    """A trim run that failed or gave no offset."""


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------
def interpolate_code(low_offset, high_offset, low=CODES[0], high=CODES[1]):
    """Code where the straight line through the two offsets crosses zero,
    rounded to the nearest code and kept within the word."""
    if not np.isfinite(low_offset) or not np.isfinite(high_offset):
        raise TrimError("an offset run gave no finite value")
    if high_offset == low_offset:
        raise TrimError(f"codes {low} and {high} give the same offset, so the trim has no effect")
    exact = low - low_offset * (high - low) / (high_offset - low_offset)
    return int(min(max(round(exact), 0), LAST_CODE)), exact


def headroom(code):
    return min(code, LAST_CODE - code)


# ----------------------------------------------------------------------------
# Deck and runs
# ----------------------------------------------------------------------------
def deck(header, netlist, runs):
    """One deck that runs every (name, code, temperature) in `runs`."""
    lines = [DECK_TITLE,
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT}/circuits/urbos_sha.sp",
             ".param code = 32",
             f".include {ROOT}/benches/harness.sp",
             "Vsupply     vsupply    0 {vdd}",
             "Vin_source  vin_source 0 0.9",
             "Vclk_source clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)",
             "Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha",
             ".ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmc)={vdd - 1.15}",
             ".control",
             "set filetype=binary",
             "save " + " ".join(record.TRACES.values())]
    for name, code, temp in runs:
        # set temp must follow reset, which restores the header's .temp
        lines += [f"alterparam code = {code}",
                  "reset",
                  f"set temp = {temp}",
                  f"tran {STEP * 1e12:g}p {STOP * 1e9:g}n 0 50p",
                  f"write {name}.raw " + " ".join(record.TRACES.values()),
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, runs):
    records = [spice.Record(f"{name}.raw", stop=STOP, step=STEP) for name, _, _ in runs]
    try:
        spice.run(folder, "trim.sp", deck(header, netlist, runs), records, log="trim.log")
    except spice.SpiceError as error:
        raise TrimError(str(error)) from error
    return {name: offset(f"{name}.raw") for name, _, _ in runs}


def offset(name):
    return held_offset(record.load(name), record.run_folder() / name)


def held_offset(traces, name):
    """Held output minus Vin - Vcm at the end of the last hold, from a record
    that covers every planned period."""
    short = spice.shortfall(traces["time"], STOP, STEP)
    if short:
        raise TrimError(f"{name}: the record {short}")
    held = record.samples(traces, record.supply())
    last_period = (PERIODS - 1) * record.PERIOD
    if held.held.size < PERIODS or held.held_at[-1] < last_period:
        raise TrimError(f"{name}: {held.held.size} held samples, the last at {held.held_at[-1] * 1e9:.1f} ns, "
                        f"where {PERIODS} are planned with the last after {last_period * 1e9:.0f} ns")
    return float(held.held[-1] - held.ideal[-1])


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.stderr.write("trim: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set\n")
        return 2
    folder = record.run_folder()
    nominal = float(os.environ.get("SIGNOFF_TEMP", "27"))

    try:
        first = simulate(folder, header, netlist,
                         [("code32", MID_CODE, nominal),
                          (f"code{CODES[0]}", CODES[0], nominal),
                          (f"code{CODES[1]}", CODES[1], nominal)])
        code, exact = interpolate_code(first[f"code{CODES[0]}"], first[f"code{CODES[1]}"])
        second = simulate(folder, header, netlist,
                          [("chosen", code, nominal)]
                          + [(f"drift{index}", code, temp) for index, temp in enumerate(DRIFT_TEMPS)])
    except (TrimError, measure.MeasurementError, rawfile.RawFileError) as error:
        sys.stderr.write(f"trim: {error}\n")
        return 1

    residual = second["chosen"]
    drift = max(abs(second[f"drift{index}"] - residual) for index in range(len(DRIFT_TEMPS)))
    print(f"code {CODES[0]}: offset {first[f'code{CODES[0]}'] * 1e3:+.4f} mV")
    print(f"code {CODES[1]}: offset {first[f'code{CODES[1]}'] * 1e3:+.4f} mV")
    print(f"zero crossing at code {exact:.2f}, chosen code {code}")
    for index, temp in enumerate(DRIFT_TEMPS):
        print(f"at {temp} C: offset {second[f'drift{index}'] * 1e3:+.4f} mV")
    print(f"untrimmed_offset_mv = {abs(first['code32']) * 1e3:.4f}")
    print(f"residual_offset_mv = {abs(residual) * 1e3:.4f}")
    print(f"drift_mv = {drift * 1e3:.4f}")
    print(f"code_headroom = {headroom(code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
