# ----------------------------------------------------------------------------
# urbos/stress.py  terminal voltages of every IP transistor
# ----------------------------------------------------------------------------
"""Flatten the simulated netlist and find the worst device voltages."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from urbos import netlist

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
LOW_VOLTAGE = "1v8"
HIGH_VOLTAGE = "5v"
MOSFETS = {
    "sky130_fd_pr__nfet_01v8":       ("n", LOW_VOLTAGE),
    "sky130_fd_pr__pfet_01v8":       ("p", LOW_VOLTAGE),
    "sky130_fd_pr__nfet_01v8_lvt":   ("n", LOW_VOLTAGE),
    "sky130_fd_pr__pfet_01v8_lvt":   ("p", LOW_VOLTAGE),
    "sky130_fd_pr__nfet_g5v0d10v5":  ("n", HIGH_VOLTAGE),
    "sky130_fd_pr__pfet_g5v0d10v5":  ("p", HIGH_VOLTAGE),
}
PASSIVES = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_")
IP_SUBCKT = "urbos_sha"
SUBSTRATE_PORT = "vss"
GROUNDS = {"0", "gnd"}
PAIRS = ("vgs", "vgd", "vds", "vgb")


class StressError(RuntimeError):
    """A netlist or record that cannot give the stress figures."""


@dataclass
class Device:
    path: str
    model: str
    polarity: str
    rating: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Peak:
    value: float
    device: str
    model: str
    pair: str
    case: str
    time: float


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def _lines(path, root, seen):
    """Logical lines of a deck with its project includes inlined, controls dropped."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"netlist {path} does not exist")
    if path in seen:
        return []
    seen.add(path)
    result = []
    inside_control = False
    for line in netlist.logical_lines(path.read_text()):
        keyword = line.split()[0].lower()
        if keyword == ".control":
            inside_control = True
        elif keyword == ".endc":
            inside_control = False
        elif inside_control:
            continue
        elif keyword in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            # The kit's model files are absolute paths outside the project.
            if Path(target).is_absolute() and not target.startswith(str(root)):
                continue
            candidates = [path.parent / target, root / target]
            found = next((item for item in candidates if item.is_file()), None)
            if found is None:
                raise StressError(f"{path}: included file {target} is missing")
            result.extend(_lines(found, root, seen))
        else:
            result.append(line)
    return result


def read_deck(deck, root):
    """Subcircuits {name: (ports, instances)} and the top-level instances.

    An instance is (name, nodes, model) in lower case.
    """
    subcircuits = {}
    top = []
    current = None
    for line in _lines(deck, Path(root), set()):
        words = line.lower().split()
        keyword = words[0]
        if keyword == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [])
            continue
        if keyword.startswith(".ends"):
            if current is None:
                raise StressError(f"unmatched line {line!r}")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if keyword.startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        instance = (keyword, positional[:-1], positional[-1] if positional else "")
        (top if current is None else current[2]).append(instance)
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def flatten(subcircuits, top):
    """Every MOSFET of the IP instance with its nets as ngspice names them."""
    roots = [item for item in top if item[0].startswith("x") and item[2] == IP_SUBCKT]
    if len(roots) != 1:
        raise StressError(f"the deck has {len(roots)} instances of {IP_SUBCKT}, one expected")
    name, nodes, model = roots[0]
    ports = subcircuits[IP_SUBCKT][0]
    if len(ports) != len(nodes):
        raise StressError(f"{name} has {len(nodes)} nodes, {IP_SUBCKT} {len(ports)} ports")
    substrate = nodes[ports.index(SUBSTRATE_PORT)]
    devices = []
    _expand(subcircuits, name, model, nodes, devices, [])
    if not any(device.rating == LOW_VOLTAGE for device in devices):
        raise StressError(f"no 1.8 V device found under {name}")
    return devices, substrate


def _expand(subcircuits, path, model, nodes, devices, stack):
    if model not in subcircuits:
        raise StressError(f"{path}: subcircuit {model} is not defined")
    if model in stack:
        raise StressError(f"{path}: {model} instantiates itself")
    ports, instances = subcircuits[model]
    if len(ports) != len(nodes):
        raise StressError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
    mapping = dict(zip(ports, nodes))

    def net(node):
        if node in GROUNDS:
            return "0"
        return mapping.get(node, f"{path}.{node}")

    for name, inner, inner_model in instances:
        full = f"{path}.{name}"
        kind = name[0]
        if kind in "cr" and not inner_model.startswith("sky130_fd_pr__"):
            continue
        if kind != "x":
            raise StressError(f"{full}: element {name} of {model} cannot be mapped")
        if inner_model in MOSFETS:
            if len(inner) != 4:
                raise StressError(f"{full}: {inner_model} needs d g s b, has {inner}")
            polarity, rating = MOSFETS[inner_model]
            devices.append(Device(full, inner_model, polarity, rating,
                                  *(net(node) for node in inner)))
        elif inner_model.startswith(PASSIVES):
            continue
        elif inner_model in subcircuits:
            _expand(subcircuits, full, inner_model, [net(node) for node in inner],
                    devices, stack + [model])
        else:
            raise StressError(f"{full}: model {inner_model} cannot be mapped")


# ----------------------------------------------------------------------------
# Cases of the deck
# ----------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise StressError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def cases(deck):
    """(raw file, stop time) of each tran in the control block, in order."""
    found = []
    stop = None
    inside = False
    for line in netlist.logical_lines(Path(deck).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            inside = True
        elif keyword == ".endc":
            inside = False
        elif inside and keyword == "tran":
            stop = spice_number(words[2])
        elif inside and keyword == "write":
            if stop is None:
                raise StressError(f"{deck}: {words[1]} is written before any tran")
            found.append((words[1], stop))
            stop = None
    if not found:
        raise StressError(f"{deck} writes no transient raw file")
    return found


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------
def _voltage(traces, net):
    if net == "0":
        return np.zeros_like(traces["time"])
    name = f"v({net})"
    if name not in traces:
        raise StressError(f"the raw file has no trace {name}")
    return traces[name]


def pair_voltages(device, traces):
    """|Vgs|, |Vgd|, |Vds| and |Vgb| while no channel can form."""
    drain, gate, source, body = (_voltage(traces, net) for net in
                                 (device.drain, device.gate, device.source, device.body))
    # The gate counts as off only beyond both diffusions. Between there and
    # threshold the surface is depleted and the oxide sees well under 1 V,
    # however large Vgb is (a booster's switch while its gate falls).
    if device.polarity == "n":
        off = gate <= np.minimum(drain, source)
    else:
        off = gate >= np.maximum(drain, source)
    return {
        "vgs": np.abs(gate - source),
        "vgd": np.abs(gate - drain),
        "vds": np.abs(drain - source),
        "vgb": np.where(off, np.abs(gate - body), 0.0),
    }


def forward_bias(device, traces, substrate):
    """Largest forward bias of the device's diffusions and of its n-well."""
    drain, source, body = (_voltage(traces, net) for net in
                           (device.drain, device.source, device.body))
    if device.polarity == "n":
        return np.maximum(body - drain, body - source)
    well = np.maximum(drain - body, source - body)
    return np.maximum(well, _voltage(traces, substrate) - body)


def device_peaks(devices, traces, case, rating, pairs=PAIRS):
    """{device path: Peak} of the chosen pairs for the devices of one rating."""
    peaks = {}
    time = traces["time"]
    for device in devices:
        if device.rating != rating:
            continue
        for pair, values in pair_voltages(device, traces).items():
            if pair not in pairs:
                continue
            index = int(np.argmax(values))
            peak = Peak(float(values[index]), device.path, device.model, pair, case,
                        float(time[index]))
            peaks[device.path] = larger(peaks.get(device.path), peak)
    return peaks


def worst(devices, traces, case, rating, pairs=PAIRS):
    """Peak of the chosen pairs over the devices of one rating."""
    best = None
    for peak in device_peaks(devices, traces, case, rating, pairs).values():
        best = larger(best, peak)
    return best


def worst_forward(devices, traces, case, substrate):
    best = None
    time = traces["time"]
    for device in devices:
        values = forward_bias(device, traces, substrate)
        index = int(np.argmax(values))
        if best is None or values[index] > best.value:
            best = Peak(float(values[index]), device.path, device.model, "junction", case,
                        float(time[index]))
    return best


def larger(first, second):
    if first is None:
        return second
    if second is None:
        return first
    return second if second.value > first.value else first
