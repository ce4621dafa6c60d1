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
# The trim unit comes from a replica of the OTA's input stage, so that its
# correction at the input, I/gm1, holds over temperature. In an op of the OTA,
# bias and DAC at tt (schematic), a unit fixed by the bench current gave I/gm1
# 17 % low at -40 C and 15 % high at 85 C, and the replica gives 1.3 % low
# and 0.8 % high.
OTA_TAIL_UNITS = 48                 # ota.XT, 384 um of mirror units
REPLICA_UNITS = 4                   # replica tail, one side at 40 uA
PAIR = (160.0, 0.5)                 # ota.XP1, pfet_01v8_lvt
PAIR_CASCODE = (680.0, 0.75)        # ota.XC1, pfet_01v8_lvt
DIVIDER_UNITS = (11, 1, 4)          # res_high_po_0p35 units: vdd to vg1, vg1 to vg2, vg2 to vss
DIVIDER_L = 20.0
# Op at tt: XLD0 and XLD1 carry 30.3 uA, 0.87 of gm/ID times the step from
# the tables, because the tail copies run below their unit (as ota.XT does)
# and the pair is pulled well apart.
REPLICA_SHARE = 0.87
# nfet_01v8_lvt, W and L. The sink's drain follows itrim over 0.19 V from -40
# to 85 C, and at L=4 its copy of XLD stays within 0.8 % (op at tt).
DIFFERENCE_UNIT = (20.0, 4.0)
DIFFERENCE_UNITS = 2                # per diode, the sink has one
# Start-up of the trim reference. The replica conducts only once the supply
# clears its tail and pair, and until then XSK draws a little current out of
# itrim, its gate held at vdd by XRS from the start of the ramp. A copy of the
# bench current there pulled itrim down just as the DAC's units crossed
# threshold, and their drain nodes went to -1.06 V (block ramp at ff_cold,
# schematic). XSH, a quarter of a difference unit, takes XRS's current and
# holds start within 70 mV of vss once the replica runs, where XSK leaks at
# most 16 pA (op at tt, ss_hot and ff_cold).
START_PULL_UP_L = 1000.0            # res_high_po_0p35, 1 Mohm
START_HANDOVER = (5.0, 4.0)         # nfet_01v8_lvt, gate on rd2
START_SINK = (0.42, 4.0)            # nfet_01v8_lvt, gate on start
# The pair (bulk on vdd) needs its drains under vicm + |Vth| and the cascode
# needs them above firstp + Vdsat. In a loop-bench op at the four corners and
# at ff, 85 C, 1.71 and 1.89 V, that window for vbc lay within 0.28 to 0.35 V
# at ff and 85 C and held 0.30 to 0.35 V at every other corner, so vbc is a
# fixed share of the supply from like units.
CASCODE_GATE_UNITS = (14, 3)        # res_high_po_5p73 units: vdd to vbc, vbc to vss
CASCODE_GATE_L = 9.3
# The OTA's cascode gates couple several pF from the pair's drains onto vbc,
# which dipped to -0.13 V after a phase change and recovered over 44 ns
# without a stiff source. The divider's source resistance and a MIM to vss
# hold it.
CASCODE_GATE_CAP = 2e-12            # F, MIM from vbc to vss
CASCODE_COUPLING = 6.2e-12          # F, gate capacitance of the OTA's two cascodes
RCG_END, RCG_PER_UM = gmid.HIGH_PO_0P35
RWIDE_END, RWIDE_PER_UM = gmid.HIGH_PO_5P73
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def at_density(name, length, density, corner):
    rows = [row for row in gmid.device(name, length, corner) if row["vgs"] > 0.2]
    return gmid._interpolate(rows, "id_w", density, "vgs")


point = gmid.at_gm_id(INPUT[0], INPUT[1], INPUT[2])
input_w = gmid.round_to(REFERENCE_A / point["id_w"], 0.5)
scale = OTA_TAIL_UNITS // REPLICA_UNITS
replica_w = gmid.round_to(PAIR[0] / scale, 0.01)
replica_cascode_w = gmid.round_to(PAIR_CASCODE[0] / scale, 0.01)
replica_side_a = REPLICA_UNITS * REFERENCE_A / 2
replica_rows = [row for row in gmid.device("pfet_01v8_lvt", PAIR[1]) if row["vgs"] > 0.2]
replica_gm_id = gmid._interpolate(replica_rows, "id_w", replica_side_a / replica_w, "gm_id")
divider_units = sum(DIVIDER_UNITS)
divider_r = RCG_END + RCG_PER_UM * DIVIDER_L
gate_low = 1.8 * DIVIDER_UNITS[2] / divider_units
gate_step = 1.8 * DIVIDER_UNITS[1] / divider_units
difference_a = REPLICA_SHARE * replica_gm_id * replica_side_a * gate_step
sink_a = difference_a / DIFFERENCE_UNITS
trim_units = round(sink_a / TRIM_UNIT_A)
cascode_unit_r = RWIDE_END + RWIDE_PER_UM * CASCODE_GATE_L
cascode_top, cascode_bottom = CASCODE_GATE_UNITS
cascode_share = cascode_bottom / (cascode_top + cascode_bottom)
cascode_gate_r = cascode_unit_r * cascode_top * cascode_bottom / (cascode_top + cascode_bottom)
cascode_gate_a = 1.8 / (cascode_unit_r * (cascode_top + cascode_bottom))
cascode_cap_side = gmid.mim_side(CASCODE_GATE_CAP)

for corner in CORNERS:
    vbp = at_density("pfet_01v8", PMOS_REFERENCE[1], REFERENCE_A / PMOS_REFERENCE[0], corner)
    sys.stderr.write(f"{corner:8s} |VGS| vbp {vbp:.3f} V\n")
sys.stderr.write(f"input diode {input_w} um at gm/ID {INPUT[2]:g}\n"
                 f"trim replica 1/{scale}: pair {replica_w:g} um at {replica_side_a / replica_w * 1e6:.2f} uA/um, "
                 f"gm/ID {replica_gm_id:.2f}, cascodes {replica_cascode_w:g} um\n"
                 f"gates {gate_low + gate_step:.4f} and {gate_low:.4f} V at 1.8 V, step {gate_step * 1e3:.1f} mV, "
                 f"divider {divider_units} units of {divider_r / 1e3:.1f} kohm, "
                 f"{1.8 / (divider_units * divider_r) * 1e6:.2f} uA\n"
                 f"difference {difference_a * 1e6:.1f} uA, sink {sink_a * 1e6:.2f} uA into {trim_units} DAC units "
                 f"of {sink_a / trim_units * 1e6:.3f} uA\n"
                 f"start-up pull-up {(RCG_END + RCG_PER_UM * START_PULL_UP_L) / 1e6:.2f} Mohm\n"
                 f"vbc {1.71 * cascode_share:.3f} to {1.89 * cascode_share:.3f} V over the supply, "
                 f"{cascode_top} + {cascode_bottom} units of {cascode_unit_r:.0f} ohm, "
                 f"{cascode_gate_a * 1e6:.0f} uA at 1.8 V, source {cascode_gate_r:.0f} ohm\n"
                 f"vbc kick {CASCODE_COUPLING / (CASCODE_COUPLING + CASCODE_GATE_CAP):.2f} of the cascode "
                 f"sources' step, recovery {cascode_gate_r * (CASCODE_COUPLING + CASCODE_GATE_CAP) * 1e9:.0f} ns "
                 f"with a {cascode_cap_side:g} um MIM\n")

print(f"bias.XN[RPC] w={input_w:g} l={INPUT[1]:g}")
print(f"bias.XDP w={PMOS_REFERENCE[0]:g} l={PMOS_REFERENCE[1]:g}")
print(f"bias.XDC w={CM_REFERENCE_W:g} l={PMOS_REFERENCE[1]:g}")
print(f"bias.XDT* w={TRIM_UNIT[0]:g} l={TRIM_UNIT[1]:g}")
print(f"bias.XTR* w={PMOS_REFERENCE[0]:g} l={PMOS_REFERENCE[1]:g}")
print(f"bias.XPR? w={replica_w:g} l={PAIR[1]:g}")
print(f"bias.XCR? w={replica_cascode_w:g} l={PAIR_CASCODE[1]:g}")
print(f"bias.XL[ABDS]? w={DIFFERENCE_UNIT[0]:g} l={DIFFERENCE_UNIT[1]:g}")
print(f"bias.XRS l={START_PULL_UP_L:g}")
print(f"bias.XSH w={START_HANDOVER[0]:g} l={START_HANDOVER[1]:g}")
print(f"bias.XSK w={START_SINK[0]:g} l={START_SINK[1]:g}")
print(f"bias.XRD* l={DIVIDER_L:g}")
print(f"bias.XRT* l={CASCODE_GATE_L:g}")
print(f"bias.XRB* l={CASCODE_GATE_L:g}")
print(f"bias.XCC w={cascode_cap_side:g} l={cascode_cap_side:g}")
