# ----------------------------------------------------------------------------
# urbos/netlist.py  subcircuit instances of the project's SPICE files
# ----------------------------------------------------------------------------
"""Read instances and their parameters from hand-written SPICE subcircuits."""

import re
from pathlib import Path


def logical_lines(text):
    """Lines with '+' continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s\$$|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instances(path):
    """{subckt name: {instance name: (nets, model, {param: value text})}}."""
    result = {}
    current = None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            result[current] = {}
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword[0] in "xmcr":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1] if positional else ""
            result[current][words[0]] = (positional[:-1], model, params)
    return result


def subcircuits(path):
    """{subckt name: {instance name: (model, {param: value text})}}."""
    return {name: {instance: (model, params) for instance, (_, model, params) in found.items()}
            for name, found in instances(path).items()}


def kit_devices(instances):
    """Instances that are the kit's devices (MOSFETs, capacitors, resistors)."""
    return {name: value for name, value in instances.items()
            if value[0].startswith("sky130_fd_pr__")}
