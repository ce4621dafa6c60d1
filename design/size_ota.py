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
CC_MIN = 2e-12            # Miller capacitor, set by the hold-phase noise
LOOP_HZ = 80e6            # beta GBW at ss_hot
LOOP_MARGIN = 1.03
SLEW = 120e6              # V/s, both directions
SLEW_MARGIN = 1.1
VICM = 0.5
TAIL_HEADROOM = 0.3       # at ss_cold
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
# res_high_po_2p85: R = 143.5 ohm + 113.9 ohm/um * l at tt (op of the kit cell)
RZ_END, RZ_PER_UM = 143.5, 113.9
# res_high_po_0p35: R = 963 ohm + 995 ohm/um * l at tt
RCM_END, RCM_PER_UM = 963.0, 995.0

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
UNIT_A = 20e-6            # bias mirror unit, pfet_01v8 8/0.5 (bias.XDP)
UNIT_W, UNIT_L = 8.0, 0.5
TRIM_A = 32 * 0.35e-6     # trim DAC current into each side at code 32
PAIR = ("pfet_01v8_lvt", 0.5)
# At L=1 the pmos cascodes put 2 pF on the pair's drains, which diverts the
# pair's signal near the crossover but not the loads' noise. The hold noise
# per MHz of crossover at ss_hot measured 1490 uV^2 at L=1 and 1190 at L=0.75.
# At L=0.5 their output resistance costs 3 dB of DC gain.
# The tables hold no L=0.75, so its density is interpolated in 1/L.
CASCODE = ("pfet_01v8_lvt", 0.75, 11.0)     # model, L, gm/ID at tt
CASCODE_TABLES = (0.5, 1.0)
NCASCODE = ("nfet_01v8", 0.5, 15.0)
LOAD = ("nfet_01v8_lvt", 1.0, 14.5)         # first-stage load, mirrored by the second stage
ZERO_HZ = 245e6           # nulling zero, three times the ss_hot crossover
CM_SENSE_R = 500e3        # first-stage CM sense, five times the stage's output resistance
CM_SENSE_ZERO = 1.3e6     # Hz, CF across each sense resistor
RESET_L = 0.15


def log(text):
    sys.stderr.write(text + "\n")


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
ncascode_w = round(side_a / density(NCASCODE[0], NCASCODE[1], NCASCODE[2])["id_w"])
load_a = side_a + TRIM_A
load_w = round(load_a / density(LOAD[0], LOAD[1], LOAD[2])["id_w"])
log(f"cascodes {cascode_w}/{CASCODE[1]:g} and {ncascode_w}/{NCASCODE[1]:g}, "
    f"loads {load_w}/{LOAD[1]:g} at {load_a * 1e6:.0f} uA")

# ----------------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------------
second_a = SLEW * SLEW_MARGIN * SLEW_CAP
second_units = math.ceil(second_a / (2 * UNIT_A))
second_a = 2 * second_units * UNIT_A
driver_w = round(load_w * second_a / load_a)
log(f"second stage {second_a * 1e6:.0f} uA a side for {SLEW * SLEW_MARGIN / 1e6:.0f} V/us "
    f"into {SLEW_CAP * 1e12:.1f} pF, {second_units} units on cmc and on vbp, driver {driver_w}/{LOAD[1]:g}")

for corner in CORNERS:
    driver_gm_id, vgs = gm_at_current(LOAD[0], LOAD[1], driver_w, second_a, corner)
    load_gm_id, _ = gm_at_current("pfet_01v8", UNIT_L, UNIT_W, UNIT_A, corner)
    low, high = 2 / driver_gm_id, 2 / load_gm_id
    log(f"{corner:8s} first-stage output {vgs:.3f} V, saturation near {low:.2f} V (driver) and "
        f"{high:.2f} V (loads) against {OUTPUT_SWING[0]:.2f} and {SUPPLY[corner] - OUTPUT_SWING[1]:.2f} V")
    if low > OUTPUT_SWING[0] or high > SUPPLY[corner] - OUTPUT_SWING[1]:
        sys.exit(f"ota: the output stage leaves saturation within the swing at {corner}")

# ----------------------------------------------------------------------------
# Nulling resistor and first-stage CM sense
# ----------------------------------------------------------------------------
gm2 = LOAD[2] * second_a
rz = 1 / gm2 + 1 / (2 * math.pi * ZERO_HZ * cc)
rz_l = round((rz - RZ_END) / RZ_PER_UM, 2)
cm_l = round((CM_SENSE_R - RCM_END) / RCM_PER_UM)
cf_side = gmid.mim_side(1 / (2 * math.pi * CM_SENSE_ZERO * CM_SENSE_R))
log(f"Rz {rz:.0f} ohm (1/gm2 {1 / gm2:.0f} ohm), zero at {ZERO_HZ / 1e6:.0f} MHz, l {rz_l} um")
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
print(f"ota.XN[12] w={ncascode_w:g} l={NCASCODE[1]:g}")
print(f"ota.XL[12] w={load_w:g} l={LOAD[1]:g}")
print(f"ota.XM[12] w={driver_w:g} l={LOAD[1]:g}")
print(f"ota.XM[3456] w={second_units * UNIT_W:g} l={UNIT_L:g}")
print(f"ota.XR[12] l={cm_l:g}")
print(f"ota.XCF[12] w={cf_side:g} l={cf_side:g}")
print(f"ota.XRZ[12] l={rz_l:g}")
print(f"ota.XCC[12] w={cc_side:g} l={cc_side:g}")
print(f"ota.XS w={reset_w:g} l={RESET_L:g}")
print(f"ota.XSD[12] w={reset_w / 2:g} l={RESET_L:g}")
