#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design/size_cmfb.py  switched-capacitor CMFB sizes
# ----------------------------------------------------------------------------
import sys

import gmid

SENSE_CAP = 100e-15       # the whole budget, to couple the output CM past the CM devices' gates on cmc
PERIOD = 50e-9
SETTLE_TAUS = 10          # refresh charge settles to 5e-5 within half a period

# lvt transmission gate, minimum sizes; 10.4 kohm worst from 0.3 to 1.5 V at
# ss_cold (tg bench), where the standard-threshold gate reads 314 kohm at 0.9 V
NFET = (1.0, 0.15)
PFET = (2.0, 0.35)
WORST_GATE_OHM = 10.4e3

side = gmid.mim_side(SENSE_CAP)
tau = WORST_GATE_OHM * SENSE_CAP
sys.stderr.write(f"sense and refresh MIM: side {side} um\n"
                 f"gate time constant {tau * 1e9:.2f} ns, {SETTLE_TAUS} of them "
                 f"{'fit' if SETTLE_TAUS * tau < PERIOD / 2 else 'do not fit'} in half a period\n")
if SETTLE_TAUS * tau >= PERIOD / 2:
    sys.exit("cmfb: the transmission gates are too weak")
print(f"cmfb.XC[SR][PN] w={side} l={side}")
print(f"cmfb.XN* w={NFET[0]:g} l={NFET[1]:g}")
print(f"cmfb.XP* w={PFET[0]:g} l={PFET[1]:g}")
print(f"cmfb.XDN3[PN] w={NFET[0] / 2:g} l={NFET[1]:g}")
print(f"cmfb.XDP3[PN] w={PFET[0] / 2:g} l={PFET[1]:g}")
