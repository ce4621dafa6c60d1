#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design/size_ota.py  two-stage OTA sizes from the gm/ID tables
# ----------------------------------------------------------------------------
import math
import sys

import gmid

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SUPPLY = {"tt": 1.80, "ss_hot": 1.71, "ss_cold": 1.71, "ff_cold": 1.89}

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
CS = CH = 1e-12
CX = 0.4e-12              # input-pair gate and top-plate wiring
WIRING = 20e-15           # estimated top-plate wire load, the rest of CX is the gate
# Miller capacitor, set by the hold-phase noise against the settling row: at
# ss_hot with Rz 91 ohm, 4.26, 4.45 and 4.83 pF read 240.9, 239.1 and 237.5 uV
# (the last with Rz 125 ohm) and settled to 0.21, 0.08 and 2.06 mV, because
# the larger capacitor makes the second stage slew longer (URBOS design
# notes, section 2.10).
CC_MIN = 4.4e-12
# beta GBW at ss_hot. Settling needs far less than the 80 MHz of the first
# design (design review R17), so the crossover is traded for the noise row.
LOOP_HZ = 37.2e6
LOOP_MARGIN = 1.03
SLEW = 120e6              # V/s, both directions
SLEW_MARGIN = 1.1
VICM = 0.5
TAIL_HEADROOM = 0.3       # at ss_cold
# The tables hold the pair with its bulk on its source. On vdd the body
# effect raises its |VGS| by 0.076 V at ss_cold (loop-bench op), which the
# tail's headroom there must also give.
BODY_SHIFT_SS_COLD = 0.076
OUTPUT_SWING = (0.43, 1.37)
OFFSET_SIGMA = 2.4e-3     # input-referred, the whole OTA
PAIR_SHARE = 0.72         # part of that sigma given to the input pair
AVT = 10.9e-3             # V um per pfet_01v8_lvt device
RESET_PRODUCT = 0.05      # (gm1 R1/2)(gm2 R2/2) at every corner
RESET_MARGIN = 0.8

# ----------------------------------------------------------------------------
# Measured figures the derivation rests on
# ----------------------------------------------------------------------------
# The loop bench's crossover at ss_hot is 0.77 of beta gm1 / (2 pi Cc), the rest
# going to the high MIM corner and the cascode and nulling-resistor poles.
CROSSOVER_SHARE = 0.77
# Whole-circuit transient at ss_hot: the upward slew takes the second stage's
# PMOS current into 3.1 pF (load, Ch(1 - beta), CMFB sense and Cc together).
SLEW_CAP = 3.1e-12
# nfet_01v8 20/0.15 with its gate at vdd and both ends at 0.65 V (ohm um).
RESET_OHM_UM = {"tt": 86 * 20, "ss_hot": 149 * 20, "ss_cold": 134 * 20, "ff_cold": 40 * 20}
OUTPUT_RESET_OHM = 90     # sh_core XSRS, ss_cold, 1.3 V
RCM_END, RCM_PER_UM = gmid.HIGH_PO_0P35

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
UNIT_A = 20e-6            # bias mirror unit, pfet_01v8 8/0.5 (bias.XDP)
UNIT_W, UNIT_L = 8.0, 0.5
TRIM_A = 32 * 0.513e-6    # trim DAC current into each side at code 32 (bias.sp, 0.513 uA units)
PAIR = ("pfet_01v8_lvt", 0.5)
# At L=1 the pmos cascodes put 2 pF on the pair's drains, which diverts the
# pair's signal near the crossover but not the loads' noise. The hold noise
# per MHz of crossover at ss_hot measured 1490 uV^2 at L=1 and 1190 at L=0.75.
# At L=0.5 their output resistance costs 3 dB of DC gain.
# The tables hold no L=0.75, so its density is interpolated in 1/L.
CASCODE = ("pfet_01v8_lvt", 0.75, 11.0)     # model, L, gm/ID at tt
CASCODE_TABLES = (0.5, 1.0)
LOAD = ("nfet_01v8_lvt", 1.0, 14.5)         # first-stage load, copied by the second stage
# Load degeneration: the pmos cascodes need firstp under about 0.7 V. With
# 99 mV across the loads' poly the loop bench's operating point at ss_hot put
# them in triode (Vds 0.128 V against vdsat 0.165 V); with 65 mV and vbc at
# 0.175 V they keep 32 mV over saturation there and the pair 44 mV.
DEGENERATION_V = 0.0645   # at the design current and tt resistance
RS_END, RS_PER_UM = gmid.HIGH_PO_5P73
# Nulling resistor: under 1/gm2, since a larger Rz lets the drivers' noise
# through a wider band (hold 187, 199 and 223 uV at 200, 300 and 450 ohm) and
# the lower phase margin settles sooner within the hold window. Output caps
# of 0.25 and 0.49 pF took 3 to 10 uV off the noise but slowed the settling
# (0.37 mV against 0.08 mV at ss_hot), so there are none.
RZ_OHM = 90.0
CM_SENSE_R = 500e3        # first-stage CM sense, five times the stage's output resistance
CM_SENSE_ZERO = 1.3e6     # Hz, CF across each sense resistor
RESET_L = 0.15


def log(text):
    sys.stderr.write(text + "\n")


def poly_5p73(ohm):
    """Length (0.1 um step) of a res_high_po_5p73 near `ohm`, and its resistance."""
    length = round((ohm - RS_END) / RS_PER_UM, 1)
    return length, RS_END + RS_PER_UM * length


def density(model, length, gm_id, corner="tt"):
    return gmid.at_gm_id(model, length, gm_id, corner)


def density_between(model, length, gm_id, short, long, corner="tt"):
    """Current density at a length between two tabulated ones, linear in 1/L."""
    share = (1 / length - 1 / long) / (1 / short - 1 / long)
    low = density(model, long, gm_id, corner)["id_w"]
    high = density(model, short, gm_id, corner)["id_w"]
    return low + share * (high - low)


def gm_at_current(model, length, width, current, corner):
    """gm/ID and |VGS| of a device of given width at a given current."""
    rows = [row for row in gmid.device(model, length, corner) if row["vgs"] > 0.2]
    wanted = current / width
    gm_id = gmid._interpolate(rows, "id_w", wanted, "gm_id")
    vgs = gmid._interpolate(rows, "id_w", wanted, "vgs")
    return gm_id, vgs


# ----------------------------------------------------------------------------
# Feedback factor and Miller capacitor
# ----------------------------------------------------------------------------
beta = CH / (CS + CH + CX)
cc_side = math.ceil(gmid.mim_side(CC_MIN))
cc = gmid.MIM_DENSITY * (cc_side + gmid.MIM_EDGE_GROWTH) ** 2
log(f"beta {beta:.3f} for Cx {CX * 1e12:.2f} pF, Cc {cc * 1e12:.3f} pF ({cc_side} um MIM)")

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
pair_area = 2 * (AVT / (PAIR_SHARE * OFFSET_SIGMA)) ** 2
pair_w = 5 * math.ceil(pair_area / PAIR[1] / 5)
pair_sigma = math.sqrt(2) * AVT / math.sqrt(pair_w * PAIR[1])
log(f"pair: W L at least {pair_area:.1f} um2, {pair_w}/{PAIR[1]} gives {pair_sigma * 1e3:.2f} mV rms")

gm1_needed = 2 * math.pi * LOOP_HZ * LOOP_MARGIN * cc / beta / CROSSOVER_SHARE
side_a = None
for step in range(1600, 599, -5):
    point = density(PAIR[0], PAIR[1], step / 100, "ss_hot")
    current = point["id_w"] * pair_w
    if step / 100 * current >= gm1_needed:
        side_a = current
        break
if side_a is None:
    sys.exit("ota: the pair cannot reach gm1 within the tables")
tail_units = math.ceil(2 * side_a / UNIT_A)
side_a = tail_units * UNIT_A / 2
log(f"gm1 {gm1_needed * 1e3:.2f} mS at ss_hot for {LOOP_HZ * LOOP_MARGIN / 1e6:.1f} MHz, "
    f"tail {tail_units} units ({2 * side_a * 1e6:.0f} uA)")

for corner in CORNERS:
    gm_id, vgs = gm_at_current(PAIR[0], PAIR[1], pair_w, side_a, corner)
    cgg = density(PAIR[0], PAIR[1], gm_id, corner)["cgg_w"] * pair_w
    headroom = SUPPLY[corner] - VICM - vgs
    if corner == "ss_cold":
        headroom -= BODY_SHIFT_SS_COLD
    log(f"{corner:8s} pair gm/ID {gm_id:5.2f}, gm1 {gm_id * side_a * 1e3:.2f} mS, |VGS| {vgs:.3f} V, "
        f"tail {headroom:.3f} V, Cgg {cgg * 1e15:.0f} fF")
    if corner == "ss_cold" and headroom < TAIL_HEADROOM:
        sys.exit(f"ota: tail keeps {headroom:.3f} V at ss_cold")
    if cgg > CX - WIRING:
        sys.exit(f"ota: pair gate {cgg * 1e15:.0f} fF over the top-plate budget")

# ----------------------------------------------------------------------------
# First-stage cascodes and loads
# ----------------------------------------------------------------------------
cascode_w = 10 * round(side_a / density_between(*CASCODE, *CASCODE_TABLES) / 10)
load_a = side_a + TRIM_A
load_w = round(load_a / density(LOAD[0], LOAD[1], LOAD[2])["id_w"])
rs_l, rs = poly_5p73(DEGENERATION_V / load_a)
log(f"cascodes {cascode_w}/{CASCODE[1]:g}, loads {load_w}/{LOAD[1]:g} at {load_a * 1e6:.0f} uA "
    f"on {rs:.0f} ohm of res_high_po_5p73 (l {rs_l:g} um, {rs * load_a * 1e3:.0f} mV)")

# ----------------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------------
# The drivers copy the loads at the same current, so that their current
# follows the loads through the same drop on the same poly, and the pmos
# side carries that current in mirror units, the larger part on cmc.
second_units = round(load_a / UNIT_A)
second_a = second_units * UNIT_A
cmc_units = second_units - second_units // 2
driver_w = load_w
if second_a < SLEW * SLEW_MARGIN * SLEW_CAP:
    sys.exit(f"ota: {second_a * 1e6:.0f} uA a side is short of the slew rate")
log(f"second stage {second_a * 1e6:.0f} uA a side ({SLEW * SLEW_MARGIN * SLEW_CAP * 1e6:.0f} uA for "
    f"{SLEW * SLEW_MARGIN / 1e6:.0f} V/us into {SLEW_CAP * 1e12:.2f} pF), {cmc_units} units on cmc and "
    f"{second_units - cmc_units} on vbp, drivers {driver_w}/{LOAD[1]:g} on two of the loads' resistors in parallel")

for corner in CORNERS:
    driver_gm_id, vgs = gm_at_current(LOAD[0], LOAD[1], driver_w, second_a, corner)
    load_gm_id, _ = gm_at_current("pfet_01v8", UNIT_L, UNIT_W, UNIT_A, corner)
    low, high = 2 / driver_gm_id, 2 / load_gm_id
    log(f"{corner:8s} first-stage output {vgs + rs * load_a:.3f} V with the loads' drop, saturation near {low:.2f} V (driver) and "
        f"{high:.2f} V (loads) against {OUTPUT_SWING[0]:.2f} and {SUPPLY[corner] - OUTPUT_SWING[1]:.2f} V")
    if low > OUTPUT_SWING[0] or high > SUPPLY[corner] - OUTPUT_SWING[1]:
        sys.exit(f"ota: the output stage leaves saturation within the swing at {corner}")

# ----------------------------------------------------------------------------
# Nulling resistor and first-stage CM sense
# ----------------------------------------------------------------------------
gm2 = LOAD[2] * second_a
rz_l, rz = poly_5p73(RZ_OHM)
log(f"Rz {rz:.0f} ohm ({rz * gm2:.2f}/gm2 at tt) of res_high_po_5p73, l {rz_l} um, "
    f"right-half-plane zero near {gm2 / (2 * math.pi * cc * (1 - rz * gm2)) / 1e6:.0f} MHz at tt")
cm_l = round((CM_SENSE_R - RCM_END) / RCM_PER_UM)
cf_side = gmid.mim_side(1 / (2 * math.pi * CM_SENSE_ZERO * CM_SENSE_R))
log(f"CM sense {CM_SENSE_R / 1e3:.0f} kohm (l {cm_l} um) with {cf_side} um MIM, zero at "
    f"{CM_SENSE_ZERO / 1e6:.1f} MHz")

# ----------------------------------------------------------------------------
# First-stage reset
# ----------------------------------------------------------------------------
reset_w = 0
for corner in CORNERS:
    gm_id1, _ = gm_at_current(PAIR[0], PAIR[1], pair_w, side_a, corner)
    gm_id2, _ = gm_at_current(LOAD[0], LOAD[1], driver_w, second_a, corner)
    second = gm_id2 * second_a * OUTPUT_RESET_OHM / 2
    width = gm_id1 * side_a * RESET_OHM_UM[corner] / 2 * second / (RESET_MARGIN * RESET_PRODUCT)
    reset_w = max(reset_w, 5 * math.ceil(width / 5))
for corner in CORNERS:
    gm_id1, _ = gm_at_current(PAIR[0], PAIR[1], pair_w, side_a, corner)
    gm_id2, _ = gm_at_current(LOAD[0], LOAD[1], driver_w, second_a, corner)
    product = (gm_id1 * side_a * RESET_OHM_UM[corner] / reset_w / 2) * (gm_id2 * second_a * OUTPUT_RESET_OHM / 2)
    log(f"{corner:8s} reset product {product:.4f} with a {reset_w} um reset")

power = (2 * side_a + 2 * second_a) * SUPPLY["tt"]
log(f"OTA supply current {(2 * side_a + 2 * second_a) * 1e6:.0f} uA, {power * 1e3:.2f} mW at tt")

print(f"ota.XT w={tail_units * UNIT_W:g} l={UNIT_L:g}")
print(f"ota.XP[12] w={pair_w:g} l={PAIR[1]:g}")
print(f"ota.XC[12] w={cascode_w:g} l={CASCODE[1]:g}")
print(f"ota.XL[12] w={load_w:g} l={LOAD[1]:g}")
print(f"ota.XRS[12] l={rs_l:g}")
print(f"ota.XRC[12] l={rs_l:g}")
print(f"ota.XM[12] w={driver_w:g} l={LOAD[1]:g}")
print(f"ota.XM[34] w={cmc_units * UNIT_W:g} l={UNIT_L:g}")
print(f"ota.XM[56] w={(second_units - cmc_units) * UNIT_W:g} l={UNIT_L:g}")
print(f"ota.XR[12] l={cm_l:g}")
print(f"ota.XCF[12] w={cf_side:g} l={cf_side:g}")
print(f"ota.XRZ[12] l={rz_l:g}")
print(f"ota.XCC[12] w={cc_side:g} l={cc_side:g}")
print(f"ota.XS w={reset_w:g} l={RESET_L:g}")
print(f"ota.XSD[12] w={reset_w / 2:g} l={RESET_L:g}")
