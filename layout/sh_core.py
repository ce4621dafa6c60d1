#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout/sh_core.py  sampling core layout drawn with gdstk
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from urbos import netlist  # noqa: E402

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvi": (75, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
SD = 0.29               # contacted source/drain between gates
CUT = 0.17              # licon, mcon
CUT_PITCH = 0.34
ENDCAP = 0.13
TRACK_W = 0.40          # met3 channel track
TRACK_PITCH = 0.90
RISER_W = 0.30          # met2 vertical
FINGER_MIN = 7.0        # the kit's widest model bin starts here
TAP_H = 1.2

MIM_ENCL = 0.14         # met3 around capm, capm around via3
MIM_CUT_PITCH = 1.0
MIM_GAP = 2.0           # capm to capm between plates of other nets
TRACK_GAP = 8.0         # capm to capm across four bottom-plate tracks


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_subckt(path, name):
    """{instance: (nets, model, w, l)} of one subcircuit."""
    found = netlist.instances(path).get(name, {})
    devices = {}
    for instance, (nets, model, params) in found.items():
        if instance[0].lower() != "x":
            continue
        w = float(params["w"]) if "w" in params else None
        l = float(params["l"]) if "l" in params else None
        devices[instance] = (nets, model, w, l)
    if not devices:
        raise SystemExit(f"no subcircuit {name} in {path}")
    return devices


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Canvas:
    """A gdstk cell that also keeps metal shapes by net for a short check."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer_no, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_no, datatype=datatype))
        if net is not None:
            self.shapes.append((layer, net, (x0, y0, x1, y1)))

    def box(self, layer, cx, cy, width, height, net=None):
        cx, cy = snap(cx), snap(cy)
        self.rect(layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2, net)

    def label(self, layer, text, x, y):
        layer_no, datatype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_no, texttype=datatype))
        self.box(layer, x, y, 0.4, 0.4)

    def check(self):
        """Shorts and close calls between nets on the routing metals."""
        space = {"met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
        for layer in space:
            items = [(net, r) for lay, net, r in self.shapes if lay == layer]
            for i, (net_a, a) in enumerate(items):
                for net_b, b in items[i + 1:]:
                    if net_a == net_b:
                        continue
                    gap = space[layer] - 1e-6
                    if a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap:
                        raise SystemExit(f"{self.cell.name}: {layer} {net_a} {a} too close to {net_b} {b}")


def cut_row(start, stop, size, pitch):
    """Centres of cuts that fit between start and stop."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch
    first = (start + stop) / 2 - span / 2
    return [first + i * pitch for i in range(count)]


def via1(canvas, x, y, net):
    canvas.box("via1", x, y, 0.15, 0.15)
    canvas.box("met1", x, y, 0.26, 0.32, net)
    canvas.box("met2", x, y, RISER_W, 0.32, net)


def via2(canvas, x, y, net):
    canvas.box("via2", x, y, 0.20, 0.20)
    canvas.box("met2", x, y, RISER_W, 0.37, net)
    canvas.box("met3", x, y, 0.40, 0.40, net)


def via3(canvas, x, y, net):
    canvas.box("via3", x, y, 0.20, 0.20)
    canvas.box("met3", x, y, 0.40, 0.40, net)
    canvas.box("met4", x, y, 0.50, 0.50, net)


def strip(canvas, layer, start, end, width, net):
    """A straight horizontal or vertical route between two points."""
    (x0, y0), (x1, y1) = start, end
    if abs(y1 - y0) < abs(x1 - x0):
        canvas.rect(layer, x0, y0 - width / 2, x1, y1 + width / 2, net)
    else:
        canvas.rect(layer, x0 - width / 2, y0, x1 + width / 2, y1, net)


def contact_column(canvas, x, y0, y1, net, end=0.06):
    """licon, li, mcon and met1 over one source, drain or tap strip."""
    licons = cut_row(y0 + end, y1 - end, CUT, CUT_PITCH)
    for y in licons:
        canvas.box("licon", x, y, CUT, CUT)
    li_y0, li_y1 = licons[0] - CUT / 2 - 0.08, licons[-1] + CUT / 2 + 0.08
    canvas.rect("li", x - CUT / 2, li_y0, x + CUT / 2, li_y1)
    mcons = cut_row(li_y0, li_y1, CUT, 0.36)
    for y in mcons:
        canvas.box("mcon", x, y, CUT, CUT)
    low = min(li_y0 - 0.03, mcons[0] - CUT / 2 - 0.06)
    high = max(li_y1 + 0.03, mcons[-1] + CUT / 2 + 0.06)
    canvas.rect("met1", x - 0.115, low, x + 0.115, high, net)


# ----------------------------------------------------------------------------
# Fingered MOSFET
# ----------------------------------------------------------------------------
def finger_count(w):
    """Fingers of at least FINGER_MIN, so each lands in the model bin of w."""
    count = max(1, int(w / FINGER_MIN + 1e-9))
    while abs(round(w / count / GRID) * GRID * count - w) > 1e-6:
        count -= 1
    return count


def draw_fet(canvas, x, y, model, w, l, nets):
    """Draw one device with its diffusion's lower left corner at (x, y).

    Returns the riser start points of d, g, s, b and the device's right edge.
    Sources are the even strips and run up to a met1 bus, drains the odd
    ones, which join on met2 below it. The body tap sits on the right.
    """
    drain, gate, source, body = nets
    pmos = "pfet" in model
    thick = "g5v0d10v5" in model
    low_vt = model.endswith("_lvt")
    fingers = finger_count(w)
    width = snap(w / fingers)
    pitch = l + SD
    diff_r = x + fingers * pitch + SD
    top = y + width

    # diffusion and gates
    canvas.rect("diff", x, y, diff_r, top)
    bar_y0, bar_y1 = top + 0.25, top + 0.60
    for i in range(fingers):
        gx = x + SD + i * pitch
        canvas.rect("poly", gx, y - ENDCAP, gx + l, bar_y1)
    canvas.rect("poly", x - 0.60, bar_y0, x + SD + (fingers - 1) * pitch + l, bar_y1)

    # gate contact
    gate_x, gate_y = x - 0.40, (bar_y0 + bar_y1) / 2
    canvas.box("licon", gate_x, gate_y, CUT, CUT)
    canvas.box("npc", gate_x, gate_y, CUT + 0.2, CUT + 0.2)
    canvas.box("li", gate_x, gate_y, CUT + 0.16, CUT)
    canvas.box("mcon", gate_x, gate_y, CUT, CUT)
    canvas.box("met1", gate_x, gate_y, 0.32, 0.29, gate)
    canvas.box("via1", gate_x, gate_y, 0.15, 0.15)
    canvas.box("met2", gate_x, gate_y, RISER_W, 0.32, gate)

    # source and drain strips
    drain_y = top + 0.90
    source_y = top + 1.50
    drain_xs, source_xs = [], []
    for j in range(fingers + 1):
        sx = x + j * pitch + SD / 2
        net = source if j % 2 == 0 else drain
        contact_column(canvas, sx, y, top, net)
        if j % 2 == 0:
            canvas.rect("met1", sx - 0.115, top - 0.2, sx + 0.115, source_y + 0.15, net)
            source_xs.append(sx)
        else:
            canvas.rect("met1", sx - 0.115, top - 0.2, sx + 0.115, drain_y, net)
            via1(canvas, sx, drain_y, net)
            drain_xs.append(sx)
    drain_riser = diff_r + 0.30
    canvas.rect("met2", drain_xs[0] - 0.15, drain_y - 0.15, drain_riser + 0.15, drain_y + 0.15, drain)
    canvas.rect("met1", source_xs[0] - 0.115, source_y, source_xs[-1] + 0.115, source_y + 0.30, source)
    via1(canvas, source_xs[0], source_y + 0.15, source)

    # body tap
    # It spans only the top of the fingers, because a full-height strip
    # loads a body tied to a boosted node and couples vss into the drain.
    tap_x0 = diff_r + 0.75
    tap_x = tap_x0 + SD / 2
    tap_y0 = max(y, top - TAP_H)
    canvas.rect("tap", tap_x0, tap_y0, tap_x0 + SD, top)
    contact_column(canvas, tap_x, tap_y0, top, body, end=0.12)
    canvas.rect("met1", tap_x - 0.115, top - 0.2, tap_x + 0.115, source_y + 0.15, body)
    via1(canvas, tap_x, source_y + 0.15, body)

    # implants and wells
    mid = (diff_r + tap_x0) / 2
    canvas.rect("psdm" if pmos else "nsdm", x - 0.125, y - 0.125, mid, top + 0.125)
    canvas.rect("nsdm" if pmos else "psdm", mid, tap_y0 - 0.125, tap_x0 + SD + 0.125, top + 0.125)
    right = tap_x0 + SD
    well = 0.33 if thick else 0.18
    if pmos:
        canvas.rect("nwell", x - well, y - well, right + well, top + well)
        right += well
    if thick:
        canvas.rect("hvi", x - 0.80, y - 0.40, right + 0.18, bar_y1 + 0.18)
    if low_vt:
        canvas.rect("lvtn", x + SD - 0.18, y - ENDCAP - 0.18, diff_r - SD + 0.18, top + 0.18)

    return {
        "g": (gate_x, gate_y), "d": (drain_riser, drain_y),
        "s": (source_xs[0], source_y + 0.15), "b": (tap_x, source_y + 0.15),
        "right": right, "clearance": 1.5 if thick else 1.0 if pmos else 0.0,
    }


# ----------------------------------------------------------------------------
# Routing channel
# ----------------------------------------------------------------------------
class Channel:
    """Horizontal met3 tracks fed by met2 risers.

    Every track slot holds segments of one or more nets; a segment spans its
    risers and any fixed extent it is given.
    """

    def __init__(self, slot_y):
        self.y = dict(slot_y)
        self.slot_of = {}
        self.spans = {}
        self.risers = []

    def assign(self, net, slot, *extent):
        self.slot_of[net] = slot
        if extent:
            self._cover(net, *extent)

    def _cover(self, net, *xs):
        lo, hi = self.spans.get(net, (math.inf, -math.inf))
        self.spans[net] = (min(lo, *xs), max(hi, *xs))

    def top(self):
        return max(self.y.values())

    def rise(self, net, x, y):
        """A met2 riser from (x, y) to the track of net."""
        self._cover(net, x)
        self.risers.append((net, x, y, "met2"))

    def drop4(self, net, x, y):
        """A met4 riser from (x, y) down to the track of net, through via3."""
        self._cover(net, x)
        self.risers.append((net, x, y, "met4"))

    def free_x(self, x):
        """The first x from x on that keeps clear of every met2 riser."""
        while any(abs(x - other) < 0.8 for _, other, _, layer in self.risers if layer == "met2"):
            x += 0.1
        return x

    def draw(self, canvas):
        for net, (lo, hi) in self.spans.items():
            ty = self.y[self.slot_of[net]]
            canvas.rect("met3", lo - 0.25, ty - TRACK_W / 2, hi + 0.25, ty + TRACK_W / 2, net)
        for net, x, y, layer in self.risers:
            ty = self.y[self.slot_of[net]]
            if layer == "met2":
                canvas.rect("met2", x - RISER_W / 2, min(y, ty), x + RISER_W / 2, max(y, ty), net)
                via2(canvas, x, ty, net)
            else:
                canvas.rect("met4", x - 0.25, min(y, ty), x + 0.25, max(y, ty), net)
                via3(canvas, x, ty, net)


def place_row(canvas, channel, devices, order, x, top, gaps=None, avoid=()):
    """Devices left to right with their diffusion tops at top, each terminal
    risen to its track.

    Aligning the tops keeps every riser short, which matters most on the
    boosted gate. A device moves right until none of its risers comes near
    an x in avoid.
    """
    gaps = gaps or {}
    for name in order:
        nets, model, w, l = devices[name]
        x += gaps.get(name, 0.0) + 0.80
        y = top - snap(w / finger_count(w))
        while True:
            pins = draw_fet(Canvas("trial"), x, y, model, w, l, nets)
            if all(abs(pins[key][0] - other) > 0.8 for key in "dgsb" for other in avoid):
                break
            x += 0.5
        pins = draw_fet(canvas, x, y, model, w, l, nets)
        for key, net in zip("dgsb", nets):
            channel.rise(net, *pins[key])
        x = pins["right"] + 0.5 + pins["clearance"]
    return x


# ----------------------------------------------------------------------------
# MIM unit
# ----------------------------------------------------------------------------
def mim(canvas, x, y, side, top_net, bottom_net, extend=None):
    """capm of side x side at (x, y), its met3 plate and its met4 top plate.

    extend maps a plate edge ('s', 'n', 'w', 'e') to how far the met3 plate
    reaches past the capm there.
    """
    reach = {"s": MIM_ENCL, "n": MIM_ENCL, "w": MIM_ENCL, "e": MIM_ENCL}
    reach.update(extend or {})
    canvas.rect("capm", x, y, x + side, y + side)
    canvas.rect("met3", x - reach["w"], y - reach["s"], x + side + reach["e"], y + side + reach["n"], bottom_net)
    canvas.rect("met4", x + 0.075, y + 0.075, x + side - 0.075, y + side - 0.075, top_net)
    cuts = cut_row(x + MIM_ENCL, x + side - MIM_ENCL, 0.2, MIM_CUT_PITCH)
    for cx in cuts:
        for cy in cut_row(y + MIM_ENCL, y + side - MIM_ENCL, 0.2, MIM_CUT_PITCH):
            canvas.box("via3", cx, cy, 0.2, 0.2)


def hang_cap(canvas, channel, x, y, side, nets):
    """A unit above a channel, each plate dropped to its own track."""
    top_net, bottom_net = nets
    mim(canvas, x, y, side, top_net, bottom_net, extend={"s": 0.9})
    drop = channel.free_x(x + 1.0)
    via2(canvas, drop, y - 0.5, bottom_net)
    channel.rise(bottom_net, drop, y - 0.5)
    channel.drop4(top_net, x + side - 1.0, y + 0.5)


def mim_side(devices, name):
    nets, model, w, l = devices[name]
    if abs(w - l) > 1e-9:
        raise SystemExit(f"{name}: only square MIM units are drawn")
    return w


# ----------------------------------------------------------------------------
# Booster
# ----------------------------------------------------------------------------
# Devices on the boosted gate and top plate sit at the right, next to the
# switch. Devices that the list does not name follow them. The well track
# lies beside top, which it follows in track, because its charge comes from
# the boost capacitor and any coupling to a clock or vss widens the Ron spread.
# XMWG follows XMCH, because a 1.8 V pfet's well placed before a 5 V one
# falls 30 nm short of the 2 um nwell.8 spacing.
BOOSTER_ORDER = ["XMBOT", "XMPM", "XMPD", "XMKI", "XMPU", "XMIC", "XMIN", "XMCA", "XMTG", "XMCH", "XMWG", "XMWV", "XMWT", "XMWC"]
BOOSTER_PORTS = ["in", "gate", "clk", "clkb", "vdd", "vss"]
BOOSTER_SLOTS = ["gate", "top", "well", "in", "bot", "mid", "pg", "vss", "vdd", "clkb", "clk"]
BOOTSTRAPPED = ["in", "gate"]
ROW_Y = 1.0


def booster_geometry(netlists):
    """Device sizes of the booster core with its two capacitors."""
    path = netlists / "bootstrap_switch.sp"
    core = read_subckt(path, "booster")
    outer = read_subckt(path, "bootstrap_switch")
    core_inst = [name for name, value in outer.items() if value[1] == "booster"]
    if len(core_inst) != 1:
        raise SystemExit("bootstrap_switch must hold one booster")
    ports = outer[core_inst[0]][0]
    formal = ["in", "gate", "top", "bot", "clk", "clkb", "vdd", "vss"]
    if ports != formal:
        raise SystemExit(f"booster instance nets {ports}, layout follows {formal}")
    caps = {name: value for name, value in outer.items() if value[1].startswith("sky130_fd_pr__cap")}
    order = [name for name in BOOSTER_ORDER if name in core]
    order += sorted(name for name in core if name not in order)
    return core, caps, order


def build_booster(netlists, labels=False):
    core, caps, order = booster_geometry(netlists)
    canvas = Canvas("bootstrap_switch")
    tallest = max(snap(w / finger_count(w)) for _, _, w, _ in core.values())
    nets = {net for value in core.values() for net in value[0]}
    slots = BOOSTER_SLOTS + sorted(nets - set(BOOSTER_SLOTS))
    channel = Channel({slot: ROW_Y + tallest + 2.4 + i * TRACK_PITCH for i, slot in enumerate(slots)})
    for net in slots:
        channel.assign(net, net)

    # devices
    right = place_row(canvas, channel, core, order, 0.4, ROW_Y + tallest,
                      gaps={"XMIN": 0.6, "XMCA": 0.6})

    # capacitors above the channel, the boost capacitor over the pfets on its top plate
    names = sorted(caps, key=lambda name: caps[name][0][0] == "top")
    sides = [mim_side(caps, name) for name in names]
    cap_y = channel.top() + TRACK_W / 2 + 2.2
    width = max(right + 0.6, sum(sides) + MIM_GAP + 3.0)
    x = (width - sum(sides) - MIM_GAP) / 2
    for name, side in zip(names, sides):
        hang_cap(canvas, channel, x, cap_y, side, caps[name][0])
        x += side + MIM_GAP
    height = cap_y + max(sides) + 1.0

    # ports leave on the right, the switch side; supplies and clocks on both
    for net in BOOSTER_PORTS:
        channel.assign(net, net, width - 0.25)
        if net not in BOOTSTRAPPED:
            channel.assign(net, net, 0.25)
    channel.draw(canvas)

    if labels:
        for net in BOOSTER_PORTS:
            canvas.label("met3", net, width - 0.6, channel.y[net])
    canvas.check()
    return canvas, width, height, dict(channel.y)


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Letters are Cs+, Cs-, Ch+, Ch-. Each capacitor has one unit in every row and
# column, and its four units share the array's centre.
PATTERN = ["BDAC",
           "ACDB",
           "CABD",
           "DBCA"]
LETTER_PREFIX = {"A": "XCSP", "B": "XCSN", "C": "XCHP", "D": "XCHN"}

# Top-plate fingers in the row gaps (gap g lies above row g), as the net of
# each half. The xp comb enters from the left, the xn comb from the right,
# so each is the other turned by 180 degrees.
FINGERS = [("xp", "xp"), ("xn", "xn"), ("xp", "xn"), ("xp", "xp"), ("xn", "xn")]
COLUMN_GAPS = [MIM_GAP, TRACK_GAP, MIM_GAP, TRACK_GAP, MIM_GAP]
TRACK_ORDER = [["bp_p", "outp", "outn", "bp_n"], ["bp_n", "outn", "outp", "bp_p"]]
RING_BAND = 1.3
TRUNK_W = 0.8
BOOSTER_OVERLAP = 16.0  # outer array columns that sit above or below a booster


def array_units(core):
    return [name for name in core if any(name.startswith(prefix) for prefix in LETTER_PREFIX.values())]


def array_caps(core):
    """Nets of each letter from the unit capacitors of sh_core."""
    caps = {name: value for name, value in core.items() if value[1].startswith("sky130_fd_pr__cap")}
    letters = {}
    sides = set()
    for letter, prefix in LETTER_PREFIX.items():
        units = [name for name in caps if name.startswith(prefix)]
        if len(units) != 4:
            raise SystemExit(f"{prefix}: {len(units)} units, the array holds four")
        nets = {tuple(caps[name][0]) for name in units}
        if len(nets) != 1:
            raise SystemExit(f"{prefix}: units on different nets")
        letters[letter] = nets.pop()
        sides.update(mim_side(caps, name) for name in units)
    if len(sides) != 1:
        raise SystemExit("the array holds 16 equal units")
    if {letters["A"][0], letters["C"][0]} != {"xp"} or {letters["B"][0], letters["D"][0]} != {"xn"}:
        raise SystemExit("Cs+ and Ch+ must share xp, Cs- and Ch- xn")
    return letters, sides.pop()


def array_width(side):
    return 6 * side + sum(COLUMN_GAPS) + 2 * RING_BAND


def draw_array(canvas, x0, y0, letters, side):
    """Unit grid with its dummy ring; (x0, y0) is the ring's outer corner.

    Returns the track x positions of each bottom-plate net, the two trunk x
    positions and the outer size.
    """
    col_x = [x0 + RING_BAND]
    for gap in COLUMN_GAPS:
        col_x.append(col_x[-1] + side + gap)
    row_y = [y0 + RING_BAND]
    for _ in range(5):
        row_y.append(row_y[-1] + side + MIM_GAP)
    row_y.reverse()                       # row_y[0] is the top ring row
    width = array_width(side)
    height = row_y[0] + side + RING_BAND - y0
    col = lambda c: col_x[c + 1]
    row = lambda r: row_y[r + 1]

    # bottom-plate tracks
    tracks = {}
    for k, gap_col in enumerate((0, 2)):
        edge = col(gap_col) + side
        for i, net in enumerate(TRACK_ORDER[k]):
            x = edge + 1.8 + 1.35 * i
            tracks.setdefault(net, []).append(x)

    # units
    trunk = {"xp": x0 - 1.0, "xn": x0 + width + 1.0}
    users = {}
    tabs = {}
    for r in range(4):
        for c in range(4):
            top_net, bottom_net = letters[PATTERN[r][c]]
            x, y = col(c), row(r)
            mim(canvas, x, y, side, top_net, bottom_net)

            # bottom plate to its track
            east = c in (0, 2)
            track_x = tracks[bottom_net][0 if c < 2 else 1]
            tab_y = y + side * (0.65 if east else 0.25)
            if east:
                canvas.rect("met3", x + side, tab_y, track_x + 0.2, tab_y + 1.0, bottom_net)
            else:
                canvas.rect("met3", track_x - 0.2, tab_y, x, tab_y + 1.0, bottom_net)
            via2(canvas, track_x, tab_y + 0.5, bottom_net)
            tabs.setdefault((bottom_net, track_x), []).append(tab_y + 0.5)

            # top plate to its finger, up in the upper rows where it can
            half = 0 if c < 2 else 1
            options = [r, r + 1] if r < 2 else [r + 1, r]
            gap = next(g for g in options if FINGERS[g][half] == top_net)
            gap_y = row(gap) + side + MIM_GAP / 2
            stub_x = x + side / 2
            plate = y + side - 0.075 if gap_y > y else y + 0.075
            canvas.rect("met4", stub_x - 0.5, plate, stub_x + 0.5, gap_y, top_net)
            users.setdefault((gap, half, top_net), []).append(stub_x)

    # fingers
    for (gap, half, net), xs in users.items():
        gap_y = row(gap) + side + MIM_GAP / 2
        far = max(xs) + 0.5 if net == "xp" else min(xs) - 0.5
        canvas.rect("met4", trunk[net], gap_y - 0.3, far, gap_y + 0.3, net)

    # dummy ring
    ring = [(r, c) for r in range(-1, 5) for c in range(-1, 5) if r in (-1, 4) or c in (-1, 4)]
    for r, c in ring:
        x, y = col(c), row(r)
        extend = {}
        if r == -1:
            extend["n"] = RING_BAND
        if r == 4:
            extend["s"] = RING_BAND
        if c == -1:
            extend["w"] = RING_BAND
        if c == 4:
            extend["e"] = RING_BAND
        mim(canvas, x, y, side, "vss", "vss", extend)
        centre = (x + side / 2, y + side / 2)
        if "n" in extend:
            tie = (centre[0], y + side + 0.7)
        elif "s" in extend:
            tie = (centre[0], y - 0.7)
        elif "w" in extend:
            tie = (x - 0.7, centre[1])
        else:
            tie = (x + side + 0.7, centre[1])
        strip(canvas, "met4", min(centre, tie), max(centre, tie), 0.5, "vss")
        via3(canvas, tie[0], tie[1], "vss")

    # ring bridges along the outer bands
    for c in range(-1, 4):
        for r, sign in ((-1, 1), (4, -1)):
            y = row(r) + side + 0.14 if sign > 0 else row(r) - RING_BAND
            canvas.rect("met3", col(c) + side, y, col(c + 1), y + RING_BAND - 0.14, "vss")
    for r in range(-1, 4):
        for c, sign in ((-1, -1), (4, 1)):
            x = col(c) - RING_BAND if sign < 0 else col(c) + side + 0.14
            canvas.rect("met3", x, row(r + 1) + side, x + RING_BAND - 0.14, row(r), "vss")

    # trunks run the array's full height and beyond, up to the OTA side
    bottom = row(4) + side + MIM_GAP / 2 - 0.3
    for net, x in trunk.items():
        canvas.rect("met4", x - TRUNK_W / 2, bottom, x + TRUNK_W / 2, y0 + height, net)

    vss_tie = (col(1) + side + MIM_GAP / 2, row(4) - 0.8)
    via2(canvas, *vss_tie, "vss")
    return {"tracks": tracks, "tabs": tabs, "trunk": trunk, "width": width, "height": height,
            "vss": vss_tie, "bottom": bottom}


# ----------------------------------------------------------------------------
# Switch groups
# ----------------------------------------------------------------------------
# Net to track slot for nets that no booster port sets. The bottom group is
# the input side, the top group (drawn the same way, then flipped) the OTA side.
EXTRA_SLOTS = {
    "input": {"bp_p": "e1", "bp_n": "e3"},
    "ota": {"phi1e": "mid", "phi1eb": "pg", "xp": "e0", "xn": "e1",
            "outn": "e2", "outp": "e3", "bp_p": "e4", "bp_n": "e6"},
}
GROUP_DEVICES = {
    "input": (["XBIP"], [["XSIP"], ["XSIN"]], ["XBIN"]),
    "ota": (["XBSH"], [["XSSH", "XSSHP", "XSEP", "XDEP"], ["XSRS", "XDEN", "XSEN"]], ["XBRS"]),
}


def build_group(kind, core, booster, booster_w, booster_h, slot_y, middle, incoming, free_caps):
    """One row of switches between two boosters, with its channel.

    The booster's port tracks continue into the middle at their own heights,
    and seven more slots above them carry the other nets. incoming lists
    (net, x, layer) wires that arrive from the array at the top edge.
    free_caps, the capacitors outside the array and the boosters, go above
    the tracks in the middle.
    """
    canvas = Canvas(f"sh_core_{kind}")
    channel = Channel(slot_y)
    for i in range(7):
        channel.y[f"e{i}"] = max(slot_y.values()) + (i + 1) * TRACK_PITCH
    row_top = slot_y["gate"] - 2.4
    left_boosters, middle_rows, right_boosters = GROUP_DEVICES[kind]
    width = 2 * booster_w + middle

    # boosters and their port tracks
    for name, mirrored in [(left_boosters[0], False), (right_boosters[0], True)]:
        nets, model, _, _ = core[name]
        if model != "bootstrap_switch":
            raise SystemExit(f"{name} is no bootstrap_switch")
        if mirrored:
            canvas.cell.add(gdstk.Reference(booster, (width, 0), rotation=math.pi, x_reflection=True))
            edge = width - booster_w + 0.6
        else:
            canvas.cell.add(gdstk.Reference(booster, (0, 0)))
            edge = booster_w - 0.6
        for port, net in zip(BOOSTER_PORTS, nets):
            if channel.slot_of.get(net, port) != port:
                raise SystemExit(f"{net} meets two booster ports")
            channel.assign(net, port, edge)
    for net, slot in EXTRA_SLOTS[kind].items():
        channel.assign(net, slot)

    # switches, the first run from the left booster, the last up to the right one
    avoid = [x for _, x, layer in incoming if layer == "met2"]
    first, last = middle_rows
    end = place_row(canvas, channel, core, first, booster_w, row_top, avoid=avoid)
    length = place_row(Canvas("trial"), Channel(channel.y), core, last, 0.0, row_top)
    start = max(end, booster_w + middle - length)
    end = place_row(canvas, channel, core, last, start, row_top, avoid=avoid)
    if end > booster_w + middle + 0.5:
        raise SystemExit(f"the {kind} switches do not fit between the boosters: {start - booster_w:.1f} {end - booster_w:.1f} {middle:.1f}")

    # capacitors outside the array, centred between the X trunks
    cap_y = max(channel.y.values()) + TRACK_W / 2 + 2.2
    sides = [core[name][2] for name in free_caps]
    x = booster_w + (middle - sum(sides) - MIM_GAP * (len(sides) - 1)) / 2
    for name, side in zip(free_caps, sides):
        if cap_y + side + 1.0 > booster_h or x < booster_w + 4.0:
            raise SystemExit(f"{name} does not fit in the {kind} group")
        hang_cap(canvas, channel, x, cap_y, side, core[name][0])
        x += side + MIM_GAP

    # wires from the array
    for net, x, layer in incoming:
        if layer == "met2":
            channel.rise(net, x, booster_h)
        else:
            channel.drop4(net, x, booster_h)
    channel.draw(canvas)
    canvas.check()
    return canvas, channel, width


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
STRAPS = ["phi1", "phi1b", "vdd", "vss"]

# Column-gap tracks that leave the array, by group, as indices into the two
# track gaps. The short in the OTA group needs the bottom plates once only.
TRACK_EXITS = {
    "input": {"bp_p": (0, 1), "bp_n": (0, 1)},
    "ota": {"bp_p": (0,), "bp_n": (0,), "outp": (0, 1), "outn": (0, 1)},
}
PORT_PLACES = {
    "input": ["vin", "vcm", "phi1", "phi1b", "vdd", "vss"],
    "ota": ["vicm", "xp", "xn", "outp", "outn", "phi1e", "phi1eb", "phi2", "phi2b"],
}


def build_sh_core(netlists):
    core = read_subckt(netlists / "sh_core.sp", "sh_core")
    booster, booster_w, booster_h, slot_y = build_booster(netlists)
    letters, side = array_caps(core)
    top = Canvas("sh_core")

    # array between the two groups, its outer columns over the boosters
    middle = array_width(side) - 2 * BOOSTER_OVERLAP
    array_x = booster_w - BOOSTER_OVERLAP
    array_y = booster_h + 1.5
    geometry = draw_array(top, array_x, array_y, letters, side)
    array_top = array_y + geometry["height"]

    incoming = {"input": [], "ota": []}
    for kind, exits in TRACK_EXITS.items():
        for net, gaps in exits.items():
            for k in gaps:
                incoming[kind].append((net, geometry["tracks"][net][k], "met2"))
    trunk_in = {"xp": booster_w + 2.0, "xn": booster_w + middle - 2.0}
    for net, x in trunk_in.items():
        incoming["ota"].append((net, x, "met4"))
    incoming["input"].append(("vss", geometry["vss"][0], "met2"))

    # every other device must belong to a group
    placed = set(array_units(core))
    for left, runs, right in GROUP_DEVICES.values():
        placed.update(left + right + runs[0] + runs[1])
    free_caps = sorted(name for name, value in core.items()
                       if name not in placed and value[1].startswith("sky130_fd_pr__cap"))
    unplaced = sorted(set(core) - placed - set(free_caps))
    if unplaced:
        raise SystemExit(f"no place in the layout for {', '.join(unplaced)}")
    missing = sorted(placed - set(core))
    if missing:
        raise SystemExit(f"the layout places {', '.join(missing)}, which sh_core no longer holds")

    groups = {}
    for kind in ("input", "ota"):
        groups[kind] = build_group(kind, core, booster.cell, booster_w, booster_h, slot_y,
                                   middle, incoming[kind], free_caps if kind == "ota" else [])
    width = groups["input"][2]
    flip_y = array_top + 1.5 + booster_h
    top.cell.add(gdstk.Reference(groups["input"][0].cell, (0, 0)))
    top.cell.add(gdstk.Reference(groups["ota"][0].cell, (0, flip_y), x_reflection=True))

    # array wires into the groups
    for net, xs in geometry["tracks"].items():
        for k, x in enumerate(xs):
            ys = geometry["tabs"][(net, x)]
            low = booster_h - 0.5 if k in TRACK_EXITS["input"].get(net, ()) else min(ys) - 0.3
            high = array_top + 2.0 if k in TRACK_EXITS["ota"].get(net, ()) else max(ys) + 0.3
            top.rect("met2", x - RISER_W / 2, low, x + RISER_W / 2, high, net)
    jog_y = array_top + 0.75
    for net, x in geometry["trunk"].items():
        strip(top, "met4", (x, array_top - 1.0), (x, jog_y + TRUNK_W / 2), TRUNK_W, net)
        strip(top, "met4", (min(x, trunk_in[net]) - TRUNK_W / 2, jog_y),
              (max(x, trunk_in[net]) + TRUNK_W / 2, jog_y), TRUNK_W, net)
        strip(top, "met4", (trunk_in[net], jog_y - TRUNK_W / 2), (trunk_in[net], array_top + 2.0), TRUNK_W, net)
    vx, vy = geometry["vss"]
    top.rect("met2", vx - RISER_W / 2, booster_h - 0.5, vx + RISER_W / 2, vy, "vss")

    # supplies and clocks between the groups, past the right boosters
    for k, net in enumerate(STRAPS):
        x = width + 1.0 + k * 1.0
        ys = [groups["input"][1].y[groups["input"][1].slot_of[net]],
              flip_y - groups["ota"][1].y[groups["ota"][1].slot_of[net]]]
        for y in ys:
            top.rect("met3", width - 0.5, y - TRACK_W / 2, x + 0.2, y + TRACK_W / 2, net)
            via2(top, x, y, net)
        top.rect("met2", x - RISER_W / 2, ys[0], x + RISER_W / 2, ys[1], net)

    # port labels
    for kind, names in PORT_PLACES.items():
        canvas, ys, _ = groups[kind]
        for net in names:
            x, y = port_point(canvas, net)
            if kind == "ota":
                y = flip_y - y
            top.label("met3", net, x, y)
    top.check()
    return top, booster, [g[0] for g in groups.values()]


def port_point(canvas, net):
    """Middle of the longest met3 track of net in a group."""
    best = None
    for layer, name, rect in canvas.shapes:
        if layer == "met3" and name == net and abs(rect[3] - rect[1] - TRACK_W) < 1e-6:
            if best is None or rect[2] - rect[0] > best[2] - best[0]:
                best = rect
    if best is None:
        raise SystemExit(f"{net}: no track to label")
    return (best[0] + best[2]) / 2, (best[1] + best[3]) / 2


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Draw sh_core.")
    parser.add_argument("--out", default=str(ROOT / "build/gds/sh_core.gds"))
    parser.add_argument("--netlists", default=str(ROOT / "circuits"))
    parser.add_argument("--top", default="sh_core", choices=["sh_core", "bootstrap_switch"])
    args = parser.parse_args()
    netlists = Path(args.netlists)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    if args.top == "bootstrap_switch":
        top, _, _, _ = build_booster(netlists, labels=True)
        library.add(top.cell)
    else:
        top, booster, groups = build_sh_core(netlists)
        library.add(top.cell, booster.cell, *[group.cell for group in groups])
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
