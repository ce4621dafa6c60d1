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
RON_RESET_AIM = 150.0        # ohm, output reset over 0.5 to 1.3 V, ss_cold
TAU_X_MAX = 1.0e-9           # s, X reset time constant, 23 ns of track is 23 tau
BOOST_RATIO_MIN = 0.93       # Vgs / vdd of the boosted gate
C_UNIT = 250e-15             # F, one MIM unit
C_X_NODE = 2.4e-12           # F, Cs + Ch + Cx seen by the early switch
MARGIN = 0.6                 # share of a budget spent in the first cut
MARGIN_AIM = 2 / 3           # share of the reset aim, which is not a hard limit

# ----------------------------------------------------------------------------
# Characterised constants
# ----------------------------------------------------------------------------
# The tables hold saturated devices at VDS 0.9 V, so triode resistance comes
# from the switch bench (swr.sp, nfet_01v8 at L 0.15, ss_cold), in ohm um.
RON_W_INPUT_SPREAD = 220.0   # spread of Ron*W over 0.15 to 1.65 V, boosted gate
RON_W_BOOSTED_HIGH = 918.0   # Ron*W at a 1.3 V node with a boosted gate
RON_W_EARLY = 1564.0         # Ron*W with source at vicm 0.5 V and gate at vdd
C_GATE_EXTRA = 10e-15        # F, drain junctions of XMTG and XMCA on the gate node
MIM_AREA_CAP = 2e-15         # F/um^2, cap_mim_m3_1
MIM_EDGE = 0.15              # um, drawn-to-effective growth of each side

# Booster devices chosen in the stress and timing benches (stress.py, swr.sp).
BOOSTER_FIXED = {
    "XMCH":  (2, 0.15),   # recharges top in about 1 ns
    "XMBOT": (12, 0.15),  # with XCBH keeps bot above -70 mV at ff_cold
    "XMTG":  (6, 0.15),   # gate settles to 1 mV within 1.5 ns of the edge
    "XMIN":  (8, 0.15),   # turn-on at 1.65 V input within 0.45 ns, ss_cold
    "XMPU":  (1, 0.15),   # must lose against XMTR while on
    "XMKI":  (1, 0.15),   # only starts XMTG
    "XMTR":  (1, 0.15),   # carries no current once on
    "XMCA":  (4, 0.5),    # nfet_g5v0d10v5 at its minimum length
    "XMPD":  (2, 0.15),   # turn-off within 0.45 ns at ss_cold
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
    w_input = up(RON_W_INPUT_SPREAD / (MARGIN * RON_SPREAD_MAX), STEP * 2)
    log(f"input switch: spread {RON_W_INPUT_SPREAD:.0f} ohm um / "
        f"{MARGIN*RON_SPREAD_MAX:.1f} ohm -> W {w_input} um, "
        f"spread {RON_W_INPUT_SPREAD/w_input:.1f} ohm")
    lines += [f"sh_core.XSIP w={w_input:g} l={L_SWITCH:g}",
              f"sh_core.XSIN w={w_input:g} l={L_SWITCH:g}"]

    # boost capacitor
    cgg = gmid.at_vgs("nfet_01v8", 0.15, 1.6, "ss_cold")["cgg_w"]
    w_gate = w_input + BOOSTER_FIXED["XMIN"][0] + BOOSTER_FIXED["XMTR"][0]
    c_gate = cgg * w_gate + C_GATE_EXTRA
    c_boost = c_gate * BOOST_RATIO_MIN / (1 - BOOST_RATIO_MIN)
    c_boost = math.ceil(c_boost / C_UNIT) * C_UNIT
    side_boost = mim_side(c_boost)
    log(f"boost cap: gate node {c_gate*1e15:.0f} fF ({w_gate:g} um at "
        f"{cgg*1e15:.2f} fF/um), ratio {BOOST_RATIO_MIN} -> {c_boost*1e15:.0f} fF, "
        f"w = l = {side_boost} um")
    lines += [f"bootstrap_switch.XCB w={side_boost:g} l={side_boost:g}",
              f"bootstrap_switch.XCBH w={side_boost:g} l={side_boost:g}"]
    for name, (width, length) in BOOSTER_FIXED.items():
        lines.append(f"bootstrap_switch.{name} w={width} l={length}")

    # early switches
    r_early = TAU_X_MAX / C_X_NODE
    w_early = up(RON_W_EARLY / r_early, STEP)
    log(f"early switch: tau {TAU_X_MAX*1e9:.1f} ns on {C_X_NODE*1e12:.1f} pF -> "
        f"{r_early:.0f} ohm, W {w_early} um ({RON_W_EARLY/w_early:.0f} ohm)")
    lines += [f"sh_core.XSEP w={w_early:g} l={L_SWITCH:g}",
              f"sh_core.XSEN w={w_early:g} l={L_SWITCH:g}",
              f"sh_core.XDEP w={w_early/2:g} l={L_SWITCH}",
              f"sh_core.XDEN w={w_early/2:g} l={L_SWITCH}"]

    # boosted short and reset
    w_short = up(RON_W_BOOSTED_HIGH / (MARGIN * RON_SHORT_MAX), STEP)
    w_reset = up(RON_W_BOOSTED_HIGH / (MARGIN_AIM * RON_RESET_AIM), STEP)
    log(f"bottom-plate short: W {w_short} um ({RON_W_BOOSTED_HIGH/w_short:.0f} ohm)")
    log(f"output reset: W {w_reset} um ({RON_W_BOOSTED_HIGH/w_reset:.0f} ohm)")
    lines += [f"sh_core.XSSH w={w_short:g} l={L_SWITCH:g}",
              f"sh_core.XSRS w={w_reset:g} l={L_SWITCH:g}"]

    print("\n".join(lines))


if __name__ == "__main__":
    main()
