#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design/size_bias.py  bias mirror sizes
# ----------------------------------------------------------------------------
import sys

import gmid

REFERENCE_A = 20e-6        # bench current into ibias, one branch each
INPUT = ("nfet_01v8", 1.0, 10.0)    # input diode and its sinks: L, gm/ID
PMOS_REFERENCE = (8.0, 0.5)         # vbp and vbcm diodes, the OTA's mirror unit
# The output common mode at the end of hold sits at vcm + cmc - vbcm. With
# the second stage of the quiet OTA (drivers copying the degenerated loads,
# 25 units on the pmos side) a 6.1 um vbcm diode left it 25 to 34 mV high
# (function bench, tt), because the pmos side carries a little more than the
# loads give the drivers; at XDP's own density, 8 um, vbcm sits at vbp.
CM_REFERENCE_W = 8.0
TRIM_UNIT = (1.06, 4.0)             # trim DAC unit, from size_trim_dac.py
TRIM_UNIT_A = 0.507e-6
CASCODE_GATE = 0.175                # vbc at tt, splits the pair and cascode headroom
# The OTA's cascode gates couple several pF from the pair's drains onto vbc,
# which dipped to -0.13 V after a phase change and recovered over 44 ns.
# Mirror units into a short resistor and a MIM to vss hold it near 0.175 V,
# which the OTA's degenerated loads need (design notes, the quiet OTA).
CASCODE_GATE_UNITS = 6
CASCODE_GATE_CAP = 2e-12            # F, MIM from vbc to vss
CASCODE_COUPLING = 6.2e-12          # F, gate capacitance of the OTA's two cascodes
RCG_END, RCG_PER_UM = 963.0, 995.0  # res_high_po_0p35 at tt: ohm, ohm/um (op of the kit cell)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def at_density(name, length, density, corner):
    rows = [row for row in gmid.device(name, length, corner) if row["vgs"] > 0.2]
    return gmid._interpolate(rows, "id_w", density, "vgs")


point = gmid.at_gm_id(INPUT[0], INPUT[1], INPUT[2])
input_w = gmid.round_to(REFERENCE_A / point["id_w"], 0.5)
trim_units = round(REFERENCE_A / TRIM_UNIT_A)
cascode_gate_a = CASCODE_GATE_UNITS * REFERENCE_A
cascode_gate_l = max(0.5, gmid.round_to((CASCODE_GATE / cascode_gate_a - RCG_END) / RCG_PER_UM, 0.5))
cascode_gate_r = RCG_END + RCG_PER_UM * cascode_gate_l
cascode_gate_v = cascode_gate_a * cascode_gate_r
cascode_cap_side = gmid.mim_side(CASCODE_GATE_CAP)

for corner in CORNERS:
    vbp = at_density("pfet_01v8", PMOS_REFERENCE[1], REFERENCE_A / PMOS_REFERENCE[0], corner)
    sys.stderr.write(f"{corner:8s} |VGS| vbp {vbp:.3f} V\n")
sys.stderr.write(f"input diode {input_w} um at gm/ID {INPUT[2]:g}, "
                 f"trim reference {trim_units} DAC units of {REFERENCE_A / trim_units * 1e6:.3f} uA\n"
                 f"vbc {cascode_gate_v:.3f} V at tt, {cascode_gate_a * 1e6:.0f} uA into {cascode_gate_l:g} um "
                 f"of res_high_po_0p35 ({cascode_gate_r:.0f} ohm)\n"
                 f"vbc kick {CASCODE_COUPLING / (CASCODE_COUPLING + CASCODE_GATE_CAP):.2f} of the cascode "
                 f"sources' step, recovery {cascode_gate_r * (CASCODE_COUPLING + CASCODE_GATE_CAP) * 1e9:.0f} ns "
                 f"with a {cascode_cap_side:g} um MIM\n")

print(f"bias.XN[RPCT] w={input_w:g} l={INPUT[1]:g}")
print(f"bias.XPC* w={PMOS_REFERENCE[0]:g} l={PMOS_REFERENCE[1]:g}")
print(f"bias.XDP w={PMOS_REFERENCE[0]:g} l={PMOS_REFERENCE[1]:g}")
print(f"bias.XDC w={CM_REFERENCE_W:g} l={PMOS_REFERENCE[1]:g}")
print(f"bias.XDT* w={TRIM_UNIT[0]:g} l={TRIM_UNIT[1]:g}")
print(f"bias.XRC l={cascode_gate_l:g}")
print(f"bias.XCC w={cascode_cap_side:g} l={cascode_cap_side:g}")
