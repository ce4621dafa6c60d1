#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/noise_post.py  output noise estimate from the .noise runs
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import record  # noqa: E402
from urbos.measure import MeasurementError  # noqa: E402

BOLTZMANN = 1.380649e-23
CC_BUDGET = 2e-12          # Miller capacitor of the architecture's noise budget
BAND = "1 kHz to 10 GHz"

# limits
CM_TOLERANCE = 0.02        # V, output common mode against vcm
DIFF_TOLERANCE = 0.01      # V, differential output and top plates
SUM_TOLERANCE = 1e-3       # relative, total power against the device terms
NEGATIVE_LIMIT = 1e-2      # relative, largest power of negative terms
GATE_TOLERANCE = 5e-3      # V, boosted gate between pre-run periods and in the static runs

BLOCKS = {"xota": "ota", "xcore": "sh_core", "xcmfb": "cmfb", "xbias": "bias",
          "xtrim": "trim_dac", "xclkgen": "clkgen"}
GENERATOR_SEPARATORS = (".", "_")

# generators of the kit's BSIM4 devices and of R elements
GENERATOR_KINDS = {
    "id": "thermal", "rd": "thermal", "rs": "thermal", "rg": "thermal",
    "rbps": "thermal", "rbpd": "thermal", "rbpb": "thermal", "rbsb": "thermal", "rbdb": "thermal",
    "thermal": "thermal",
    "1overf": "flicker",
    "igs": "shot", "igd": "shot", "igb": "shot",
}
KINDS = ("thermal", "flicker", "shot")

# Devices whose track-phase noise is already in the top-plate kT(Cs + Ch + Cx).
# The static track phase leaves every device of the sampling core without DC
# current, and the bench's drive of vin, vcm and vicm lies in series with its
# switches, so their noise is the thermal noise of the network that the
# equipartition charge describes.
TOP_PLATE_BLOCKS = ("sh_core",)
SOURCE_RESISTORS = ("rin", "rcm", "ricm")

# boosted gates: phase in which the gate is driven, and what it switches
BOOSTED_GATES = {
    "gin_p": ("track", "input switch, vin"),
    "gin_n": ("track", "input switch, vcm"),
    "grs":   ("track", "output reset"),
    "gsh":   ("hold",  "bottom-plate short"),
}
GATE_NODE = "v(xdut.xfront.xcore.{})"


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------
# The noise plots hold several thousand vectors of one point each. spicelib
# (urbos.rawfile) took 2 minutes and 16 GB for one of them, so the deck writes
# ASCII raw files and they are read here line by line.
def read_ascii(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasurementError(f"{path} is missing or empty")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasurementError(f"{path} has no raw header: {error}") from error
    if points != 1:
        raise MeasurementError(f"{path} holds {points} points, one expected")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasurementError(f"{path}: garbled variable line {line!r}")
        name = fields[1]
        if name.startswith("v(onoise") or name.startswith("v(inoise"):
            name = name[2:-1]
        names.append(name)

    fields = [line.split()[-1] for line in lines[values_at:values_at + count]]
    if len(fields) != count:
        raise MeasurementError(f"{path} holds {len(fields)} values for {count} variables")
    values = {}
    for name, field in zip(names, fields):
        try:
            parts = [float(part) for part in field.split(",")]
        except ValueError as error:
            raise MeasurementError(f"{path}: value {field!r} of {name} is not a number") from error
        values[name] = complex(parts[0], parts[1]) if len(parts) == 2 else parts[0]
    return values


def one(values, name, path):
    if name not in values:
        raise MeasurementError(f"{path} lacks {name}")
    value = values[name]
    value = value.real if isinstance(value, complex) else value
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {name} is {value}")
    return value


# ----------------------------------------------------------------------------
# Operating point and capacitances
# ----------------------------------------------------------------------------
def check_operating_point(folder, phase):
    path = folder / f"noise_{phase}_op.txt"
    values = read_ascii(path)
    outp, outn = one(values, "v(outp)", path), one(values, "v(outn)", path)
    xp, xn = one(values, "v(xdut.xp)", path), one(values, "v(xdut.xn)", path)
    vcm, vicm = one(values, "v(vcm)", path), one(values, "v(vicm)", path)
    common = (outp + outn) / 2
    if abs(common - vcm) > CM_TOLERANCE:
        raise MeasurementError(f"{phase}: output common mode {common:.4f} V, vcm {vcm:.4f} V")
    if abs(outp - outn) > DIFF_TOLERANCE:
        raise MeasurementError(f"{phase}: differential output {outp - outn:+.4f} V at rest")
    if max(abs(xp - vicm), abs(xn - vicm)) > CM_TOLERANCE:
        raise MeasurementError(f"{phase}: top plates at {xp:.4f} V and {xn:.4f} V, vicm {vicm:.4f} V")


def capacitances(folder):
    hold = folder / "noise_hold_ac.txt"
    track = folder / "noise_track_ac.txt"
    hold_cap = one(read_ascii(hold), "ch", hold)
    total = one(read_ascii(track), "ctotal", track)
    if not 0.5e-12 < hold_cap < 2e-12:
        raise MeasurementError(f"Ch measures {hold_cap * 1e12:.4f} pF")
    parasitic = total - 2 * hold_cap
    if not 0 < parasitic < hold_cap:
        raise MeasurementError(f"Cs + Ch + Cx measures {total * 1e12:.4f} pF against Ch {hold_cap * 1e12:.4f} pF")
    return hold_cap, total


def boosted_gates(levels, operating_points, vdd):
    """{gate: level} of the pre-run, checked for settling and against the
    static operating point of the phase that drives the gate."""
    gates = {}
    for gate, (phase, _) in BOOSTED_GATES.items():
        early, level = levels.get(f"{gate}_early"), levels.get(f"{gate}_level")
        if early is None or level is None:
            raise MeasurementError(f"the gate pre-run lacks {gate}")
        if not (math.isfinite(level) and vdd / 2 < level < 2 * vdd):
            raise MeasurementError(f"{gate} pre-run level {level} V, supply {vdd} V")
        if abs(level - early) > GATE_TOLERANCE:
            raise MeasurementError(f"{gate} moved from {early:.4f} V to {level:.4f} V between pre-run periods")
        node = GATE_NODE.format(gate)
        if node not in operating_points[phase]:
            raise MeasurementError(f"the {phase} operating point lacks {node}")
        held = operating_points[phase][node]
        if abs(held - level) > GATE_TOLERANCE:
            raise MeasurementError(f"{gate} sits at {held:.4f} V in the static {phase} run, "
                                   f"{level:.4f} V in the pre-run")
        gates[gate] = level
    return gates


def read_levels(path):
    values = read_ascii(path)
    return {name: one(values, name, path) for name in values}


def gate_levels(folder, vdd):
    levels = read_levels(folder / "noise_gates.txt")
    operating_points = {phase: read_levels(folder / f"noise_{phase}_op.txt") for phase in ("hold", "track")}
    return boosted_gates(levels, operating_points, vdd)


# ----------------------------------------------------------------------------
# Noise terms
# ----------------------------------------------------------------------------
def noise_terms(folder, phase):
    """{device: (rms, {generator: rms})} of the clean devices, the devices
    with a negative term, and the residual power.

    ngspice reports a negative noise power as nan. A device with such a term
    is left out of the device list, and the residual of onoise_total against
    the clean devices is its signed power, which is counted at its magnitude
    so that the estimate rests on no negative term.
    """
    path = folder / f"noise_{phase}.txt"
    values = {name: value for name, value in read_ascii(path).items() if name.startswith("onoise_total")}
    if "onoise_total" not in values:
        raise MeasurementError(f"{path} lacks onoise_total")
    total = values.pop("onoise_total")
    if not math.isfinite(total) or total <= 0:
        raise MeasurementError(f"{phase}: onoise_total is {total}")
    entries = {name[len("onoise_total") + 1:]: value for name, value in values.items()}

    devices = {}
    generators = {}
    for name, value in entries.items():
        parent = None
        for separator in GENERATOR_SEPARATORS:
            head, found, _ = name.rpartition(separator)
            if found and head in entries:
                parent = head
        if parent is None:
            devices[name] = value
        else:
            generators.setdefault(parent, {})[name] = value

    def clean(device):
        terms = [devices[device], *generators.get(device, {}).values()]
        return all(math.isfinite(term) and term >= 0 for term in terms)

    negative = sorted(device for device in devices if not clean(device))
    kept = {device: (devices[device], generators.get(device, {})) for device in devices if device not in negative}
    residual = total ** 2 - sum(value ** 2 for value, _ in kept.values())
    if not negative and abs(residual) > SUM_TOLERANCE * total ** 2:
        raise MeasurementError(f"{phase}: device terms differ from onoise_total {uv(total)} "
                               f"by {residual * 1e12:+.4f} uV^2")
    if negative:
        if abs(residual) > NEGATIVE_LIMIT * total ** 2:
            raise MeasurementError(f"{phase}: devices with negative noise ({', '.join(negative[:6])}) "
                                   f"carry {residual * 1e12:+.4f} uV^2 of {total ** 2 * 1e12:.1f} uV^2")
        print(f"{phase}: the kit gives negative thermal noise in {len(negative)} fully-on devices "
              f"({', '.join(instance(device) for device in negative)}), together {residual * 1e12:+.4f} uV^2, "
              f"counted at its magnitude")
    return kept, negative, abs(residual)


def instance(device):
    """Instance path of a noise device name (m.xdut.xfront.xota.xl1.msky130... -> xdut.xfront.xota.xl1)."""
    parts = device.split(".")
    if len(parts) > 1 and parts[0] in ("m", "r"):
        parts = parts[1:]
    if parts[-1].startswith("msky130_fd_pr__"):
        parts = parts[:-1]
    return ".".join(parts)


def block(device):
    parts = instance(device).split(".")
    if parts[0] != "xdut":
        return "bench"
    if len(parts) > 2 and parts[1] == "xfront":
        return BLOCKS.get(parts[2], parts[2])
    return "wiring"


def held_by_top_plate(device):
    return block(device) in TOP_PLATE_BLOCKS or device in SOURCE_RESISTORS


def split_track(devices, negative, residual):
    """(counted, held) of the track devices, held being those already in the
    top-plate term, each as ({device: (rms, generators)}, residual power).

    A negative term is known only as part of the residual. The residual goes
    to the held side only when every device with such a term lies there, and
    otherwise stays in the track term, which then can only overstate."""
    counted = {device: entry for device, entry in devices.items() if not held_by_top_plate(device)}
    held = {device: entry for device, entry in devices.items() if held_by_top_plate(device)}
    if negative and all(held_by_top_plate(device) for device in negative):
        return (counted, 0.0), (held, residual)
    return (counted, residual), (held, 0.0)


def power(devices, residual):
    return sum(value ** 2 for value, _ in devices.values()) + residual


def generator_kind(device, generator):
    """Kind of noise (thermal, flicker or shot) of one generator of a device."""
    if not generator.startswith(device) or generator[len(device):len(device) + 1] not in GENERATOR_SEPARATORS:
        raise MeasurementError(f"{generator} is no generator of {device}")
    suffix = generator[len(device) + 1:]
    if suffix not in GENERATOR_KINDS:
        raise MeasurementError(f"unknown noise generator {suffix!r} of {device}")
    return GENERATOR_KINDS[suffix]


def kind_powers(devices):
    """{block: {kind: power}}, each device's generators adding up to its total."""
    groups = {}
    for device, (value, generators) in devices.items():
        if not generators:
            raise MeasurementError(f"{device} lists no noise generators")
        powers = groups.setdefault(block(device), dict.fromkeys(KINDS, 0.0))
        total = 0.0
        for generator, term in generators.items():
            powers[generator_kind(device, generator)] += term ** 2
            total += term ** 2
        if abs(total - value ** 2) > SUM_TOLERANCE * max(value ** 2, 1e-30):
            raise MeasurementError(f"{device} totals {uv(value)}, its generators {uv(math.sqrt(total))}")
    return groups


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def uv(value):
    return f"{value * 1e6:.2f} uV"


def breakdown(phase, devices):
    groups = kind_powers(devices)
    ranked = sorted(((math.sqrt(sum(powers.values())), name) for name, powers in groups.items()), reverse=True)
    print(f"{phase} by block: " + ", ".join(f"{name} {uv(value)}" for value, name in ranked if value > 0.05e-6))
    words = []
    for value, name in ranked:
        if value > 0.05e-6:
            powers = groups[name]
            word = f"{name} {math.sqrt(powers['thermal']) * 1e6:.2f} and {math.sqrt(powers['flicker']) * 1e6:.2f}"
            if powers["shot"] > 0:
                word += f" (shot {math.sqrt(powers['shot']) * 1e6:.2f})"
            words.append(word)
    print(f"{phase} thermal and flicker by block, uV: " + ", ".join(words))
    largest = sorted(((value, device) for device, (value, _) in devices.items()), reverse=True)[:6]
    print(f"{phase} largest: " + ", ".join(f"{instance(device)} {uv(value)}" for value, device in largest))


def print_track_split(counted, held, negative):
    groups = {}
    for device, (value, _) in counted[0].items():
        groups.setdefault(block(device), []).append(value)
    ranked = sorted(((rss(values), name) for name, values in groups.items()), reverse=True)
    print(f"track term: {uv(math.sqrt(power(*counted)))}, the active blocks and the bench's supply, trim "
          f"and clock resistors and stage loads; by block "
          + ", ".join(f"{name} {uv(value)}" for value, name in ranked))
    if negative and counted[1]:
        print(f"track term: the negative terms ({counted[1] * 1e12:.4f} uV^2) stay in it whole, "
              f"because not every device that has one is held by the top-plate kT/C")

    devices, residual = held
    core = rss(value for device, (value, _) in devices.items() if block(device) in TOP_PLATE_BLOCKS)
    sources = ", ".join(f"{device} {uv(value)}" for device, (value, _) in sorted(devices.items())
                        if device in SOURCE_RESISTORS)
    share = f", {residual * 1e12:.4f} uV^2 of it negative terms at their magnitude" if residual else ""
    print(f"left out of the track sum, held by the top-plate kT/C: {uv(math.sqrt(power(*held)))}, "
          f"sh_core {uv(core)} (every switch and booster device) and the bench's sources {sources}{share}")


# ----------------------------------------------------------------------------
# Kit device checks
# ----------------------------------------------------------------------------
# A poly resistor body must be a noisy R element. The body of a res_xhigh_po
# becomes a behavioral source in ngspice, so only its heads (rend1, rend2)
# appear, and that fails here.
def poly_resistors(hold, track):
    bodies = sorted(device for device in hold
                    if device.endswith(".rbody") or device.endswith(".rsky130_fd_pr__res_generic_po"))
    silent = sorted(device[:-len(".rend1")] for device in hold if device.endswith(".rend1"))
    if silent:
        raise MeasurementError("poly resistor bodies without noise (res_xhigh_po): " + ", ".join(silent))
    for device in bodies:
        for phase, devices in (("hold", hold), ("track", track)):
            value, generators = devices.get(device, (0.0, {}))
            thermal = generators.get(device + "_thermal", 0.0)
            if not thermal > 0:
                raise MeasurementError(f"poly resistor {device} makes no thermal noise in {phase}")
        path = instance(device).rsplit(".", 2)[0]
        print(f"poly resistor {path}: {uv(hold[device][0])} in hold, {uv(track[device][0])} in track")
    print(f"poly resistors: {len(bodies)} bodies, each makes thermal noise in both runs")


# The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. Each 5 V
# device, nfet or pfet, must have finite, positive terms that add up to its
# total, or be named in the negative list of its phase.
def thick_oxide_cascodes(phases):
    words = []
    for phase, (devices, negative) in phases.items():
        found = {device: entry for device, entry in devices.items() if "fet_g5v0d10v5" in device}
        for device, (value, generators) in found.items():
            power = sum(term ** 2 for term in generators.values())
            if abs(power - value ** 2) > SUM_TOLERANCE * max(value ** 2, 1e-30):
                raise MeasurementError(f"{phase}: {device} totals {uv(value)}, its terms {uv(math.sqrt(power))}")
        flagged = sum(1 for device in negative if "fet_g5v0d10v5" in device)
        words.append(f"{len(found)} positive with {uv(rss(value for value, _ in found.values()))} "
                     f"and {flagged} negative in {phase}")
    print("5 V devices: " + ", ".join(words))


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    return float(value)


def main():
    folder = record.run_folder()
    celsius = temperature()
    thermal = BOLTZMANN * (celsius + 273.15)

    for phase in ("hold", "track"):
        check_operating_point(folder, phase)
    gates = gate_levels(folder, record.supply())
    hold_cap, total_cap = capacitances(folder)
    beta = hold_cap / total_cap

    hold_devices, hold_negative, hold_residual = noise_terms(folder, "hold")
    track_devices, track_negative, track_residual = noise_terms(folder, "track")
    poly_resistors(hold_devices, track_devices)
    thick_oxide_cascodes({"hold": (hold_devices, hold_negative), "track": (track_devices, track_negative)})
    counted, held = split_track(track_devices, track_negative, track_residual)
    hold, track = math.sqrt(power(hold_devices, hold_residual)), math.sqrt(power(*counted))

    # top-plate charge kT(Cs + Ch + Cx) per side, frozen at phi1e
    top_plate = math.sqrt(2 * thermal * total_cap) / hold_cap
    output = math.sqrt(top_plate ** 2 + track ** 2 + hold ** 2)

    print(f"estimate: static-clock .noise in hold and track plus analytic top-plate kT/C, "
          f"{BAND}, {celsius:g} C (ngspice has no periodic noise analysis)")
    print(f"top plate: Ch {hold_cap * 1e12:.4f} pF, Cs + Ch + Cx {total_cap * 1e12:.4f} pF, beta {beta:.4f}")
    print(f"hold check: 2kT/(beta Cc) for Cc 2 pF gives {uv(math.sqrt(2 * thermal / (beta * CC_BUDGET)))}")
    print("boosted gates from the pre-run: " + ", ".join(
        f"{gate} {level:.4f} V ({BOOSTED_GATES[gate][1]}, {BOOSTED_GATES[gate][0]})" for gate, level in gates.items()))
    breakdown("hold", hold_devices)
    breakdown("track run", track_devices)
    print_track_split(counted, held, track_negative)
    print(f"ktc_uv = {top_plate * 1e6:.2f}")
    print(f"track_uv = {track * 1e6:.2f}")
    print(f"hold_uv = {hold * 1e6:.2f}")
    print(f"cx_pf = {(total_cap - 2 * hold_cap) * 1e12:.4f}")
    print(f"output_uv = {output * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
