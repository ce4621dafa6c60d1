#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design/size_clkgen.py  sizes of the non-overlapping clock generator
# ----------------------------------------------------------------------------
"""Sizes circuits/clkgen.sp from the inverter delay and gate tables."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SLOW = ("ss_hot", "ss_cold")
VDD = {"tt": 1.80, "ss_hot": 1.71, "ss_cold": 1.71, "ff_cold": 1.89}

# Loads are the charge per edge over vdd in the whole circuit with the wire
# estimates of urbos_sha.sp, largest over the corners, rounded up.
LOAD_FF = {"phi1": 110, "phi1b": 191, "phi1e": 61, "phi1eb": 43,
           "phi2": 39, "phi2b": 83}
EDGE_PS = 150            # 10-90 % target, 50 ps below the 200 ps budget for wiring

# The boosted gates and the phi2b pfet of the bottom-plate short turn on and
# off later than the clkgen edges, so the gaps at the switch gates are shorter than
# these estimates. The whole circuit measured gap12 0.64 ns at ff_cold and
# 1.07 ns at ss_cold, gap21 0.61 ns and 1.08 ns, worse input end each.
GAP12_PS = 1070          # corner mean, 0.4 ns at the gates at ff_cold
GAP21_PS = 850           # corner mean, 0.4 ns at the gates at ff_cold, 1.2 ns at ss_cold
LEAD_PS = 850            # corner mean, keeps ff_cold near 0.6 ns

# ----------------------------------------------------------------------------
# Choices not set by the tables
# ----------------------------------------------------------------------------
GRID = 0.005
LENGTH = 0.15
UNIT_N, UNIT_P = 0.5, 1.0   # inverter table unit
FANOUT = 4                  # taper of driver, pre-driver and splitter
NAND_SIZE = 1               # latch gates see only a few fF
INPUT_SIZE = 2              # input buffer, keeps the clk pin load near 5 fF
DELAY_SIZE = 1              # delay-element inverters, the MOS cap sets the delay
# n1d holds the top gate of the p1d NAND, whose channel rises with p1d, so a
# unit driver let n1d ride 0.13 V above vdd at ff_cold.
HOLD_SIZE = 4
SPLIT_NAND_SIZE = 2         # NANDs that drive a splitter and its pass gate
WIRE_FF = 3                 # wiring on every internal node
CAP_LENGTH = 2.0            # MOS load cap, longest table length
CAP_EFFECTIVE = 1.0         # gate cap over the 0 to vdd/2 swing per saturated table value
CAP_MIN_W = 0.42

# 10-90 % edge per RC time constant, fitted to the whole circuit at ss_cold,
# where phi1 measured 56 ps against 77 ps from a single pole (2.2)
TRANSITION_PER_TAU = 1.6
TG_RATIO = 1.0              # splitter pass gate against its inverter twin

# Offsets of the clkgen testbench against this estimate at tt. The table's
# 100 ps input edge and 10 fF smallest load overstate the lightly loaded
# gates. The phi1 side is slower because n1 also drives the early phase.
GAP12_CORRECTION_PS = -187
GAP21_CORRECTION_PS = -115
LEAD_CORRECTION_PS = -119


def log(text):
    sys.stderr.write(text + "\n")


# ----------------------------------------------------------------------------
# Table helpers
# ----------------------------------------------------------------------------
def table_edge(corner, size, load_ff):
    """Rise and fall delay of an inverter of any size, scaled from size 8."""
    rows = [row for row in gmid.inverter(corner) if row["size"] == 8]
    rows.sort(key=lambda row: row["load_ff"])
    scaled = load_ff * 8 / size

    def pick(column):
        points = [dict(load_ff=row["load_ff"], delay=row[column]) for row in rows]
        return gmid._interpolate(points, "load_ff", scaled, "delay")
    return pick("rise_ps"), pick("fall_ps")


def small_delay(corner, size, load_ff, column):
    """Delay of a table size (1, 2, 4, 8) in ps, one edge."""
    rows = sorted((row for row in gmid.inverter(corner) if row["size"] == size),
                  key=lambda row: row["load_ff"])
    points = [dict(load_ff=row["load_ff"], delay=row[column]) for row in rows]
    return gmid._interpolate(points, "load_ff", max(load_ff, 10.0), "delay")


def resistance_ohm(corner, size, column):
    """Switching resistance of an inverter from the 100 to 300 fF slope."""
    rows = {row["load_ff"]: row for row in gmid.inverter(corner) if row["size"] == 8}
    slope = (rows[300][column] - rows[100][column]) / 200.0  # ps/fF = kohm
    return slope * 1e3 / math.log(2) * 8 / size


def gate_ff(corner, size, length=LENGTH):
    vgs = min(VDD[corner], 1.8)
    cn = gmid.at_vgs("nfet_01v8", length, vgs, corner)["cgg_w"]
    cp = gmid.at_vgs("pfet_01v8", length, vgs, corner)["cgg_w"]
    return (cn * UNIT_N + cp * UNIT_P) * size * 1e15


def drain_ff(size):
    """Junction load of the inverter's own drains, 0.29 um diffusion."""
    return 1.0 * (UNIT_N + UNIT_P) * size


# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------
def driver_size(load_ff):
    worst = 0.0
    for corner in SLOW:
        for column in ("rise_ps", "fall_ps"):
            tau = resistance_ohm(corner, 1, column) * load_ff * 1e-15
            worst = max(worst, TRANSITION_PER_TAU * tau * 1e12 / EDGE_PS)
    return max(1, math.ceil(worst))


def taper(size):
    return max(1, round(size / FANOUT))


# Each phase is sized for its own load at the same edge and fanout, so the
# true and complement phases keep equal delay and cross together.
def sizes():
    chain = {}
    for name in LOAD_FF:
        load = LOAD_FF[name]
        big = driver_size(load + drain_ff(driver_size(load)))
        mid = taper(big)
        chain[name] = dict(big=big, mid=mid, split=taper(mid), load=load)
    return chain


def path_delay(corner, chain):
    """Splitter, pre-driver and driver delay of one phase in ps."""
    big, mid, split = chain["big"], chain["mid"], chain["split"]
    load = chain["load"]
    stages = [(split, gate_ff(corner, mid) + WIRE_FF),
              (mid, gate_ff(corner, big) + WIRE_FF),
              (big, load)]
    total = 0.0
    for size, cap in stages:
        rise, fall = table_edge(corner, size, cap + drain_ff(size))
        total += (rise + fall) / 2
    return total


def cap_per_um(corner):
    """Gate cap per um of width of the MOS load cap, fF."""
    vgs = min(VDD[corner], 1.8)
    return CAP_EFFECTIVE * gmid.at_vgs("nfet_01v8", CAP_LENGTH, vgs, corner)["cgg_w"] * 1e15


def element_delay(corner, cap_ff):
    """Three unit inverters, the first charging the MOS cap through its pfet.

    The pfet edge is used because it moves less over the corners than the
    nfet edge, and a gate cap tracks the oxide where a MIM cap does not."""
    first = cap_ff + gate_ff(corner, DELAY_SIZE) + drain_ff(DELAY_SIZE) + WIRE_FF
    second = gate_ff(corner, NAND_SIZE) + drain_ff(DELAY_SIZE) + WIRE_FF
    return (small_delay(corner, DELAY_SIZE, first, "rise_ps")
            + small_delay(corner, DELAY_SIZE, second, "fall_ps")
            + small_delay(corner, DELAY_SIZE, second, "rise_ps"))


def nand_delay(corner, load_ff):
    # series nfets double the pull-down resistance of the unit inverter
    rise = small_delay(corner, NAND_SIZE, load_ff, "rise_ps")
    fall = small_delay(corner, NAND_SIZE, 2 * load_ff, "fall_ps")
    return rise, fall


def solve_cap(target_ps, delay_of):
    """Smallest load cap whose delay, averaged over the corners, meets target."""
    low, high = 0.0, 290.0
    for _ in range(40):
        middle = (low + high) / 2
        if delay_of(middle) < target_ps:
            low = middle
        else:
            high = middle
    return high


def cap_width(cap_ff):
    return max(CAP_MIN_W, gmid.round_to(cap_ff / cap_per_um("tt"), 0.05))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    chain = sizes()
    for name, stages in chain.items():
        log(f"{name:7s} load {LOAD_FF[name]:3d} fF  driver {stages['big']:2d}  "
            f"pre-driver {stages['mid']:2d}  splitter {stages['split']}")
    log(f"{'edge, ps':8s} " + " ".join(f"{name:>6s}" for name in chain))
    for corner in ("ss_cold", "ss_hot", "ff_cold"):
        edges = []
        for name in chain:
            big = chain[name]["big"]
            load = LOAD_FF[name] + drain_ff(big)
            edges.append(max(TRANSITION_PER_TAU * resistance_ohm(corner, big, column) * load * 1e-3
                             for column in ("rise_ps", "fall_ps")))
        log(f"{corner:8s} " + " ".join(f"{edge:6.0f}" for edge in edges))

    nand_load = gate_ff("tt", 1) + drain_ff(2) + WIRE_FF

    def gap_at(corner, cap, phase, correction):
        fall = nand_delay(corner, nand_load)[1]
        rise = nand_delay(corner, nand_load)[0]
        return (element_delay(corner, cap) + fall + rise
                + path_delay(corner, chain[phase]) + correction)

    def gap12_at(corner, cap):
        return gap_at(corner, cap, "phi2", GAP12_CORRECTION_PS)

    def gap21_at(corner, cap):
        return gap_at(corner, cap, "phi1", GAP21_CORRECTION_PS)

    def lead_at(corner, cap):
        return element_delay(corner, cap) + LEAD_CORRECTION_PS

    def mean(function, cap):
        return sum(function(corner, cap) for corner in CORNERS) / len(CORNERS)

    gap12_cap = solve_cap(GAP12_PS, lambda cap: mean(gap12_at, cap))
    gap21_cap = solve_cap(GAP21_PS, lambda cap: mean(gap21_at, cap))
    lead_cap = solve_cap(LEAD_PS, lambda cap: mean(lead_at, cap))
    widths = {name: cap_width(cap) for name, cap in
              (("gap12", gap12_cap), ("gap21", gap21_cap), ("lead", lead_cap))}
    log(f"{'corner':8s} {'gap12':>6s} {'gap21':>6s} {'lead':>6s}  estimate, ps")
    for corner in CORNERS:
        log(f"{corner:8s} {gap12_at(corner, gap12_cap):6.0f} {gap21_at(corner, gap21_cap):6.0f} "
            f"{lead_at(corner, lead_cap):6.0f}")
    for name, cap in (("gap12", gap12_cap), ("gap21", gap21_cap), ("lead", lead_cap)):
        log(f"{name:6s} element {cap:5.1f} fF  nfet cap w={widths[name]} l={CAP_LENGTH}")

    # ------------------------------------------------------------------
    # Device lines
    # ------------------------------------------------------------------
    def line(pattern, width):
        print(f"clkgen.{pattern} w={gmid.round_to(width, GRID):g} l={LENGTH:g}")

    def inverter(prefix, size, suffix="*"):
        line(f"{prefix}N{suffix}", UNIT_N * size)
        line(f"{prefix}P{suffix}", UNIT_P * size)

    def gate(prefix, size):
        line(f"{prefix}N*", UNIT_N * size * TG_RATIO)
        line(f"{prefix}P*", UNIT_P * size * TG_RATIO)

    inverter("XIN", INPUT_SIZE)
    line("XLN*", 2 * UNIT_N * NAND_SIZE)
    line("XLP*", UNIT_P * NAND_SIZE)
    line("XHN*", 2 * UNIT_N * SPLIT_NAND_SIZE)
    line("XHP*", UNIT_P * SPLIT_NAND_SIZE)
    inverter("XG", NAND_SIZE)
    inverter("XDG", DELAY_SIZE)
    inverter("XDL", DELAY_SIZE, "[12]")
    inverter("XDL", HOLD_SIZE, "3")
    for tag, true, complement in (("A", "phi1", "phi1b"), ("B", "phi2", "phi2b")):
        gate(f"X{tag}T", chain[true]["split"])
        inverter(f"X{tag}S", chain[complement]["split"])
        for index, name in ((1, true), (2, complement)):
            inverter(f"X{tag}M", chain[name]["mid"], index)
            inverter(f"X{tag}D", chain[name]["big"], index)
    inverter("XES", chain["phi1e"]["split"])
    gate("XET", chain["phi1eb"]["split"])
    for tag, name in (("E", "phi1e"), ("F", "phi1eb")):
        inverter(f"X{tag}M", chain[name]["mid"])
        inverter(f"X{tag}D", chain[name]["big"])
    print(f"clkgen.XCG1 w={widths['gap12']:g} l={CAP_LENGTH:g}")
    print(f"clkgen.XCG2 w={widths['gap21']:g} l={CAP_LENGTH:g}")
    print(f"clkgen.XCL1 w={widths['lead']:g} l={CAP_LENGTH:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
