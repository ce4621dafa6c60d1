# ----------------------------------------------------------------------------
# urbos/kit.py  SKY130 model headers for plain ngspice runs
# ----------------------------------------------------------------------------
"""Model headers for design sweeps run outside signoff.

The corners are read from the locked limits file, so the sweeps and the
sign-off runs see the same process, supply, temperature and passives.
"""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "urbos.limits.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


def corners():
    """Corner name to its table (process, vdd, temp, res, cap)."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def pdk_combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not path.is_dir():
        raise RuntimeError(f"no SKY130 combined models under {path}")
    return path


def header(name, mismatch=False, seed=1):
    """Model includes, temperature and vdd for one corner."""
    corner = corners()[name]
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res", ""), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap", ""), "nom")
    rescap = {"nom": "typical"}.get(res, res) + "__cap_" + {"nom": "typical"}.get(cap, cap)
    kit = pdk_combined()
    switch = 1 if mismatch else 0

    lines = [f"* {name}: {process}, {corner['vdd']} V, {corner['temp']} C",
             f".param MC_MM_SWITCH={switch}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for part in (f"parameters_fet_{process}", f"parameters_res_{res}",
                 f"parameters_cap_{cap}", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {kit}/continuous/{part}.spice")
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rescap}.spice",
              f".include {kit}/rescap/res_{rescap}__lin.spice",
              f".option seed={seed}",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2 or argv[1] not in corners():
        sys.stderr.write(f"usage: python3 -m urbos.kit CORNER  ({' '.join(corners())})\n")
        return 2
    sys.stdout.write(header(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
