#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design/size_sh_core.py  sizes of the sampling core and gate booster
# ----------------------------------------------------------------------------
"""Print sizes of sh_core and bootstrap_switch, derivation on stderr."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
RON_SPREAD_MAX = 12.0        # ohm, input switch over 0.15 to 1.65 V
RON_SHORT_MAX = 500.0        # ohm, bottom-plate short over 0.5 to 1.3 V, ss_cold
X_EXCURSION_MAX = 5e-3       # V, X+ from vicm at the sampling instant, ss_hot
SAMPLING_PEAK = 42.7e-6      # A, Cs dVin/dt at the 9.0625 MHz full-scale peak
VDD_MAX = 1.89               # V, ff_cold
RON_RESET_AIM = 150.0        # ohm, output reset over 0.5 to 1.3 V, ss_cold
STRESS_MAX = 1.98            # V, any terminal pair of a 1.8 V device
RESET_GATE_MARGIN = 0.03     # V, reset gate under STRESS_MAX with the outputs at vss
VICM = 0.5                   # V
BOOST_RATIO_MIN = 0.96       # Vgs / vdd of the boosted gate
C_UNIT = 250e-15             # F, one MIM unit
MARGIN = 0.6                 # share of a budget spent in the first cut
MARGIN_AIM = 0.95            # share of the reset aim, which is not a hard limit

# ----------------------------------------------------------------------------
# Characterised constants
# ----------------------------------------------------------------------------
# The tables hold saturated devices at VDS 0.9 V, so triode resistance comes
# from the switch bench (swr.sp, nfet_01v8 at L 0.15, ss_cold), in ohm um.
# The input switch's figure comes from the drawn core: the sh_core
# configuration's ron bench on the extracted layout reads 10.75 ohm at ss_hot
# for 32 um with a 1.25 pF boost capacitor. Booster wiring on the gate and
# top nodes costs about 2.4 ohm of it, so the budget share is higher than
# MARGIN. A wider switch injects more channel charge into the floating
# plates at turn-off and moves the X common mode (94 mV at 36 um, 89 mV at
# 32 um, ff_cold), so the width stays at 32 um.
RON_W_INPUT_SPREAD = 344.0   # spread of Ron*W over 0.15 to 1.65 V, extracted, ss_hot
INPUT_MARGIN = 0.9           # share of the spread budget for the drawn input switch
RON_W_RESET = 4545.0         # Ron*W of nfet_01v8_lvt at 0.9 V, gate 1.795 V, ss_cold
RON_W_EARLY = 1902.0         # Ron*W with source at vicm 0.5 V and gate at vdd, ss_hot
# Short with its nfet gate boosted from vicm (0.5 V + 0.93 vdd) and its
# pfet_01v8 (L 0.15) gate at vss: Ron*W in ohm um against the plate voltage,
# nfet then pfet, at the slow corners (swr bench). A pfet_01v8_lvt needs
# L 0.35 and draws about three times the channel charge from the floating
# plates at the same resistance, which moved the X common mode by 105 mV.
RON_W_SHORT = {
    "ss_cold": {0.5: (829.0, 4.42e8), 0.9: (1763.0, 2.75e5), 1.0: (2826.0, 57422.0),
                1.1: (7030.0, 19987.0), 1.2: (41920.0, 10894.0), 1.3: (661397.0, 7488.0)},
    "ss_hot":  {0.5: (1181.0, 7.49e5), 0.9: (2228.0, 19006.0), 1.0: (3119.0, 12356.0),
                1.1: (5374.0, 9051.0), 1.2: (14094.0, 7159.0), 1.3: (72709.0, 5962.0)},
}
SHORT_MARGIN = 0.9           # share of the short's budget, its plates settle in 0.2 ns
W_SHORT_NFET = 8.0           # um, carries the bottom of the plate range
C_GATE_EXTRA = 10e-15        # F, drain junctions of XMTG and XMCA on the gate node
# Gate node of the reset's booster without XCRS, from grs at ss_cold (probe of
# the whole circuit, boost ratio 0.824 with a 102 fF XCRS and a 32 um XSRS).
C_RESET_GATE = 58e-15        # F
MIM_AREA_CAP = 2e-15         # F/um^2, cap_mim_m3_1
MIM_EDGE = 0.15              # um, drawn-to-effective growth of each side

# Booster devices chosen in the stress, timing and on-resistance benches
# (stress, timing, sh_core_ron and a block deck of one booster with its
# switch, driven by ideal clocks). XMCH, XMTG and XMWG are pfet_g5v0d10v5 at
# the kit's minimum length, because top stays at Vin + vdd while the gate
# falls at turn-off.
BOOSTER_FIXED = {
    "XMCH":  (4, 0.5),    # top back to vdd within the off phase, ss_cold
    "XMBOT": (2, 0.5),    # current-limited, bot within 3 mV of vss by turn-on, ss_cold
    "XMTG":  (18, 0.5),   # turn-on 0.31 ns at 8 um, 0.21 ns at 18 um, 1.65 V, ss_cold
    "XMIN":  (8, 0.15),   # lvt, conducts on a lower gate at turn-on
    "XMIC":  (4, 0.15),   # lvt, bot from the clock edge, narrow so top does not kick pg
    "XMPU":  (6, 0.15),   # local clk inverter, holds pg within 1.98 V, ff_cold
    "XMKI":  (6, 0.15),   # local clk inverter, pg low before top moves
    "XMCA":  (12, 0.5),   # nfet_g5v0d10v5 at its minimum length, fast turn-off
    "XMPD":  (8, 0.15),   # gate collapse opens XMIN before XMBOT moves bot
    "XMPM":  (8, 0.15),   # mid at vdd in track, lifts the gate through XMCA at turn-on
    "XMWV":  (3, 0.35),   # well to vdd, lvt at its minimum length, holds the floating well, ss_cold
    "XMWS":  (3, 0.35),   # stacked on XMWV against its leakage from top in track
    "XMWT":  (1, 0.35),   # well to top, its channel loads top in track
    "XMWG":  (1, 0.5),    # well to vdd while the gate is low
    "XMWC":  (6, 2),      # MOS cap from the well to top
}
L_SWITCH = 0.15
STEP = 2.0                   # um, width step of the switches


def log(text):
    print(text, file=sys.stderr)


def up(value, step):
    return float(f"{gmid.round_to(math.ceil(value / step - 1e-9) * step, 0.005):g}")


def mim_side(capacitance):
    area = capacitance / MIM_AREA_CAP
    return gmid.round_to(math.sqrt(area) - MIM_EDGE, 0.005)


def main():
    lines = []

    # capacitor unit
    side = mim_side(C_UNIT)
    log(f"MIM unit: {C_UNIT*1e15:.0f} fF -> w = l = {side} um "
        f"({MIM_AREA_CAP*(side+MIM_EDGE)**2*1e15:.1f} fF)")
    for group in ("XCSP*", "XCSN*", "XCHP*", "XCHN*"):
        lines.append(f"sh_core.{group} w={side:g} l={side:g}")

    # input switch
    w_input = up(RON_W_INPUT_SPREAD / (INPUT_MARGIN * RON_SPREAD_MAX), STEP * 2)
    log(f"input switch: spread {RON_W_INPUT_SPREAD:.0f} ohm um / "
        f"{INPUT_MARGIN*RON_SPREAD_MAX:.1f} ohm -> W {w_input} um, "
        f"spread {RON_W_INPUT_SPREAD/w_input:.1f} ohm")
    lines += [f"sh_core.XSIP w={w_input:g} l={L_SWITCH:g}",
              f"sh_core.XSIN w={w_input:g} l={L_SWITCH:g}"]

    # boost capacitor
    cgg = gmid.at_vgs("nfet_01v8", 0.15, 1.6, "ss_cold")["cgg_w"]
    w_gate = w_input + BOOSTER_FIXED["XMIN"][0]
    c_gate = cgg * w_gate + C_GATE_EXTRA
    c_boost = c_gate * BOOST_RATIO_MIN / (1 - BOOST_RATIO_MIN)
    c_boost = math.ceil(c_boost / C_UNIT) * C_UNIT
    side_boost = mim_side(c_boost)
    log(f"boost cap: gate node {c_gate*1e15:.0f} fF ({w_gate:g} um at "
        f"{cgg*1e15:.2f} fF/um), ratio {BOOST_RATIO_MIN} -> {c_boost*1e15:.0f} fF, "
        f"w = l = {side_boost} um")
    lines.append(f"bootstrap_switch.XCB w={side_boost:g} l={side_boost:g}")
    for name, (width, length) in BOOSTER_FIXED.items():
        lines.append(f"booster.{name} w={width} l={length}")

    # early switches
    r_early = X_EXCURSION_MAX / SAMPLING_PEAK
    w_early = up(RON_W_EARLY / r_early, STEP)
    log(f"early switch: {X_EXCURSION_MAX*1e3:.0f} mV at {SAMPLING_PEAK*1e6:.1f} uA -> "
        f"{r_early:.0f} ohm, W {w_early} um ({RON_W_EARLY/w_early:.0f} ohm at ss_hot)")
    lines += [f"sh_core.XSEP w={w_early:g} l={L_SWITCH:g}",
              f"sh_core.XSEN w={w_early:g} l={L_SWITCH:g}",
              f"sh_core.XDEP w={w_early/2:g} l={L_SWITCH}",
              f"sh_core.XDEN w={w_early/2:g} l={L_SWITCH}"]

    # bottom-plate short, nfet and pfet in parallel
    target = SHORT_MARGIN * RON_SHORT_MAX
    points = [(corner, plate, nfet, pfet) for corner, table in RON_W_SHORT.items()
              for plate, (nfet, pfet) in table.items()]
    w_pfet = up(max(pfet * (1 / target - W_SHORT_NFET / nfet) for _, _, nfet, pfet in points), STEP)
    worst = max(1 / (W_SHORT_NFET / nfet + w_pfet / pfet) for _, _, nfet, pfet in points)
    log(f"bottom-plate short: nfet {W_SHORT_NFET:g} um, pfet {w_pfet:g} um, "
        f"worst {worst:.0f} ohm over 0.5 to 1.3 V at the slow corners (aim {target:.0f})")
    lines += [f"sh_core.XSSH w={W_SHORT_NFET:g} l={L_SWITCH:g}",
              f"sh_core.XSSHP w={w_pfet:g} l={L_SWITCH:g}"]

    # output reset
    # Its gate reaches ratio * (vdd + vicm), and the outputs can still sit at
    # vss just after start-up, so the ratio is set by a capacitor on the gate.
    gate_max = STRESS_MAX - RESET_GATE_MARGIN
    ratio = gate_max / (VDD_MAX + VICM)
    c_divider = c_boost * (1 / ratio - 1) - C_RESET_GATE
    side_divider = gmid.round_to(math.sqrt(c_divider / MIM_AREA_CAP) - MIM_EDGE, 0.05)
    log(f"reset booster: gate {gate_max:.2f} V at ff_cold -> ratio {ratio:.3f}, "
        f"{c_divider*1e15:.0f} fF on the gate, w = l = {side_divider:g} um")
    w_reset = up(RON_W_RESET / (MARGIN_AIM * RON_RESET_AIM), STEP)
    log(f"output reset: nfet_01v8_lvt W {w_reset} um ({RON_W_RESET/w_reset:.0f} ohm at 0.9 V, ss_cold)")
    lines += [f"sh_core.XSRS w={w_reset:g} l={L_SWITCH:g}",
              f"sh_core.XCRS w={side_divider:g} l={side_divider:g}"]

    print("\n".join(lines))


if __name__ == "__main__":
    main()
