# ----------------------------------------------------------------------------
# tests/test_sizes.py  netlist sizes equal the sizing scripts' output
# ----------------------------------------------------------------------------
import fnmatch
import subprocess
import sys

import pytest

from conftest import ROOT
from urbos import netlist

SCRIPTS = sorted((ROOT / "design").glob("size_*.py"))


def all_subcircuits():
    found = {}
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        found.update(netlist.subcircuits(path))
    return found


def script_lines(script):
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"{script.name} failed:\n{result.stderr}"
    lines = [line.split() for line in result.stdout.splitlines() if line.strip()]
    assert lines, f"{script.name} printed no sizes"
    return lines


@pytest.mark.parametrize("script", SCRIPTS, ids=[path.stem for path in SCRIPTS])
def test_netlist_sizes_equal_script(script):
    circuits = all_subcircuits()
    for words in script_lines(script):
        subckt, _, pattern = words[0].partition(".")
        assert subckt in circuits, f"{script.name}: no subcircuit {subckt} in circuits/"
        matched = fnmatch.filter(circuits[subckt], pattern)
        assert matched, f"{script.name}: {words[0]} matches no instance"
        for name in matched:
            params = circuits[subckt][name][1]
            for item in words[1:]:
                key, value = item.split("=", 1)
                assert key in params, f"{subckt}.{name} has no {key}"
                assert float(params[key]) == pytest.approx(float(value), rel=1e-9, abs=1e-12), \
                    f"{subckt}.{name} {key}={params[key]}, {script.name} prints {value}"


def test_every_kit_device_is_sized_by_a_script():
    circuits = all_subcircuits()
    covered = {}
    for script in SCRIPTS:
        for words in script_lines(script):
            subckt, _, pattern = words[0].partition(".")
            covered.setdefault(subckt, []).append(pattern)
    missing = []
    for subckt, instances in circuits.items():
        for name in netlist.kit_devices(instances):
            if not any(fnmatch.fnmatch(name, pattern) for pattern in covered.get(subckt, [])):
                missing.append(f"{subckt}.{name}")
    assert not missing, "no sizing script covers " + ", ".join(missing)


def test_every_mosfet_has_junctions():
    bare = []
    for subckt, instances in all_subcircuits().items():
        for name, (model, params) in instances.items():
            if "fet" in model and not {"ad", "as", "pd", "ps"} <= set(params):
                bare.append(f"{subckt}.{name}")
    assert not bare, "MOSFETs without ad/as/pd/ps: " + ", ".join(bare)


def test_no_multiplier_on_project_subcircuits():
    circuits = all_subcircuits()
    flagged = [f"{subckt}.{name}" for subckt, instances in circuits.items()
               for name, (model, params) in instances.items()
               if model in circuits and "m" in {key.lower() for key in params}]
    assert not flagged, "m= on a project subcircuit: " + ", ".join(flagged)
