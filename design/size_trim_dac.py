#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design/size_trim_dac.py  trim DAC sizes and netlist writer
# ----------------------------------------------------------------------------
"""Sizes the trim DAC; with --netlist it also writes circuits/trim_dac.sp."""

import argparse
import sys
from pathlib import Path

import gmid

BITS = 6
STEP_MV = 0.75            # output step per code, from the offset budget
UNITS_PER_CODE = 2        # one code moves a unit from trimn to trimp
OUTPUT_MV_PER_UA = 0.74   # trim bench at tt: 16.6 mV over codes 16 to 48 of 0.35 uA units
UNIT_GM_ID = 8.0          # moderate inversion, matching before headroom
UNIT_L = 4.0              # long unit for matching and output resistance
MIN_W = 0.42

SWITCH = (1.0, 0.15)      # steers at most 32 units, about 16 uA
INVERTER_N = (0.42, 0.15)
INVERTER_P = (0.84, 0.15)


def sizes():
    unit_ua = STEP_MV / UNITS_PER_CODE / OUTPUT_MV_PER_UA
    point = gmid.at_gm_id("pfet_01v8", UNIT_L, UNIT_GM_ID)
    width = max(MIN_W, gmid.round_to(unit_ua * 1e-6 / point["id_w"], 0.01))
    sys.stderr.write(f"unit {unit_ua:.3f} uA at gm/ID {UNIT_GM_ID}, "
                     f"{point['id_w'] * 1e6:.3f} uA/um, |VGS| {point['vgs']:.3f} V at tt\n"
                     f"unit width {width} um, length {UNIT_L} um\n")
    return unit_ua, width


def netlist(unit_ua, width):
    unit = f"w={width:g} l={UNIT_L:g} {gmid.junctions(width)}"
    lines = ["* ----------------------------------------------------------------------------",
             "* trim_dac.sp  6-bit binary current trim DAC, 64 units",
             "* ----------------------------------------------------------------------------",
             "* Written by design/size_trim_dac.py --netlist.",
             "* Code k steers k units to trimp and 63 - k units plus the fixed unit to",
             "* trimn, so code 32 is balanced and one code moves two units.",
             "",
             ".subckt trim_dac " + " ".join(f"trim{b}" for b in reversed(range(BITS)))
             + " itrim trimp trimn vdd vss",
             ""]
    for bit in range(BITS):
        lines += [f"* bit {bit}",
                  f"XI{bit}N nb{bit} trim{bit} vss vss sky130_fd_pr__nfet_01v8 w={INVERTER_N[0]:g} "
                  f"l={INVERTER_N[1]:g} {gmid.junctions(INVERTER_N[0])}  $ static select, minimum size",
                  f"XI{bit}P nb{bit} trim{bit} vdd vdd sky130_fd_pr__pfet_01v8 w={INVERTER_P[0]:g} "
                  f"l={INVERTER_P[1]:g} {gmid.junctions(INVERTER_P[0])}  $ static select, twice the nfet",
                  f"XS{bit}P trimp nb{bit} s{bit} vdd sky130_fd_pr__pfet_01v8 w={SWITCH[0]:g} "
                  f"l={SWITCH[1]:g} {gmid.junctions(SWITCH[0])}  $ steering, minimum length, 16 uA at most",
                  f"XS{bit}N trimn trim{bit} s{bit} vdd sky130_fd_pr__pfet_01v8 w={SWITCH[0]:g} "
                  f"l={SWITCH[1]:g} {gmid.junctions(SWITCH[0])}  $ steering, as XS{bit}P"]
        for index in range(2 ** bit):
            lines.append(f"XU{bit}_{index} s{bit} itrim vdd vdd sky130_fd_pr__pfet_01v8 {unit}  "
                         f"$ unit {unit_ua:.2f} uA at gm/ID {UNIT_GM_ID:g}, {STEP_MV:g} mV a code")
        lines.append("")
    lines += ["* fixed unit",
              f"XUF trimn itrim vdd vdd sky130_fd_pr__pfet_01v8 {unit}  $ unit, balances code 32",
              "",
              ".ends trim_dac"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", action="store_true", help="write circuits/trim_dac.sp")
    args = parser.parse_args()
    unit_ua, width = sizes()
    print(f"trim_dac.XU* w={width:g} l={UNIT_L:g}")
    print(f"trim_dac.XS* w={SWITCH[0]:g} l={SWITCH[1]:g}")
    print(f"trim_dac.XI?N w={INVERTER_N[0]:g} l={INVERTER_N[1]:g}")
    print(f"trim_dac.XI?P w={INVERTER_P[0]:g} l={INVERTER_P[1]:g}")
    if args.netlist:
        path = Path(gmid.ROOT) / "circuits" / "trim_dac.sp"
        path.write_text(netlist(unit_ua, width))
        sys.stderr.write(f"wrote {path}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
