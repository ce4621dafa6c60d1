# ----------------------------------------------------------------------------
# design/gmid.py  lookups in the generated sizing tables
# ----------------------------------------------------------------------------
"""Read build/tables (made by `make tables`) for the sizing scripts."""

import csv
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"


def _read(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run `make tables` first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} has no rows")
    return [{key: float(value) for key, value in row.items()} for row in rows]


def device(name, length, corner="tt"):
    """Rows of one device table, ordered by gate voltage."""
    return _read(TABLES / corner / f"{name}_L{length:g}.csv")


def _interpolate(rows, key, value, wanted):
    """Linear interpolation of column `wanted` where column `key` equals value."""
    for lower, upper in zip(rows, rows[1:]):
        low, high = lower[key], upper[key]
        if (low - value) * (high - value) <= 0 and low != high:
            share = (value - low) / (high - low)
            return lower[wanted] + share * (upper[wanted] - lower[wanted])
    raise ValueError(f"{key}={value} lies outside the table")


def at_gm_id(name, length, gm_id, corner="tt"):
    """Current density, gate voltage, fT, gds/ID and Cgg/W at one gm/ID."""
    rows = [row for row in device(name, length, corner) if row["vgs"] > 0.2]
    return {column: _interpolate(rows, "gm_id", gm_id, column)
            for column in ("vgs", "id_w", "gds_id", "ft", "cgg_w")}


def at_vgs(name, length, vgs, corner="tt"):
    rows = device(name, length, corner)
    return {column: _interpolate(rows, "vgs", vgs, column)
            for column in ("id_w", "gm_id", "gds_id", "ft", "cgg_w")}


def inverter(corner="tt"):
    """Inverter delay rows: size, load_ff, rise_ps, fall_ps."""
    return _read(TABLES / corner / "inverter.csv")


def inverter_delay(size, load_ff, corner="tt"):
    """Worse of rise and fall delay in ps, interpolated in load."""
    rows = sorted((row for row in inverter(corner) if row["size"] == size),
                  key=lambda row: row["load_ff"])
    if not rows:
        raise ValueError(f"no inverter of size {size} in the table")
    worst = [dict(load_ff=row["load_ff"], delay=max(row["rise_ps"], row["fall_ps"])) for row in rows]
    return _interpolate(worst, "load_ff", load_ff, "delay")


def round_to(value, grid):
    """Round a size to the drawing grid (um)."""
    return round(round(value / grid) * grid, 4)


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
MIM_DENSITY = 2e-15      # F/um2, the kit's typical sw_cap_mim_ca
# Poly resistors at tt: ohm at the ends, ohm per um of length
HIGH_PO_0P35 = (963.0, 995.0)    # res_high_po_0p35, op of the kit cell
HIGH_PO_5P73 = (68.05, 56.46)    # res_high_po_5p73, rcon and rsheet of the kit cell
MIM_EDGE_GROWTH = 0.15   # um, the kit's sw_cap_mim_dw added to w and l


def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 of the given capacitance, on a 0.01 um step."""
    side = (capacitance / MIM_DENSITY) ** 0.5 - MIM_EDGE_GROWTH
    return round(side, 2)


def junctions(width):
    """ad, as, pd, ps of a single finger with 0.29 um of diffusion."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
