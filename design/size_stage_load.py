#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design/size_stage_load.py  next-stage load sizes
# ----------------------------------------------------------------------------
import sys

import gmid

SAMPLING_CAP = 1e-12                 # the first 1.5-bit stage, per side
COMPARATOR_INPUT = (1.0, 0.15)       # nfet_01v8 input device of a StrongARM latch

side = gmid.mim_side(SAMPLING_CAP)
sys.stderr.write(f"1 pF MIM: side {side} um\n")
print(f"stage_load.XC w={side} l={side}")
print(f"stage_load.XM[AB] w={COMPARATOR_INPUT[0]:g} l={COMPARATOR_INPUT[1]:g}")
