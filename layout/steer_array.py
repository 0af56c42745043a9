#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.netlist import logical_lines  # noqa: E402

CELLS = 17
SPARE = 16
GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}

# contacted strip between two gates
STRIP = 0.29
TRACK = 0.32
PITCH = 0.5
# room for the dummy bars on top of one cascode row and the VBC bar under the next
ROW_GAP = 1.1
# dummy poly beyond the end of a diffusion, kept from it by more than poly.4's 0.075 um
DUMMY_GAP = 0.08


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# netlist

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    w: float = 0.0
    l: float = 0.0
    nf: int = 1

    @property
    def finger(self):
        return snap(self.w / self.nf)


def size(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n)?", text.lower())
    if not match:
        raise ValueError(f"cannot read the size {text}")
    return float(match[1]) * (1e-3 if match[2] == "n" else 1.0)


def read_devices(path):
    devices, inside = {}, False
    for _, line in logical_lines(path.read_text(), path):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "steer_cell"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            at = next(n for n, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            device = Device(words[0].lower(), words[1:at], words[at].replace("sky130_fd_pr__", ""))
            for word in words[at + 1:]:
                key, _, value = word.lower().partition("=")
                if key in ("w", "l"):
                    setattr(device, key, size(value))
                elif key == "nf":
                    device.nf = int(float(value))
            devices[device.name] = device
    return devices


# drawing

class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def hline(self, layer, y, x0, x1, width):
        self.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    def mcon(self, x, y):
        self.box("mcon", x, y, 0.17)
        self.box("li", x, y, 0.17, 0.33)
        self.box("m1", x, y, 0.32, 0.29)

    def via1(self, x, y):
        self.box("via1", x, y, 0.15)
        self.box("m1", x, y, 0.32)
        self.box("m2", x, y, 0.32)

    def via2(self, x, y):
        self.box("via2", x, y, 0.2)
        self.box("m2", x, y, 0.38)
        self.box("m3", x, y, 0.38)

    def via3(self, x, y):
        self.box("via3", x, y, 0.2)
        self.box("m3", x, y, 0.38)
        self.box("m4", x, y, 0.38)

    def strap(self, x, y0, y1):
        self.vline("m1", x, y0, y1, 0.23)


@dataclass
class Island:
    x0: float
    x1: float
    y0: float
    length: float
    width: float
    strips: list
    gates: list
    strip_x: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)
    bars: dict = field(default_factory=dict)

    @property
    def y1(self):
        return self.y0 + self.width

    def at(self, net):
        return [x for x, name in zip(self.strip_x, self.strips) if name == net]


def contacts(low, high, size, space):
    count = max(1, int((high - low - size) // (size + space) + 1e-9) + 1)
    start = (low + high) / 2 - (count - 1) * (size + space) / 2
    return [snap(start + n * (size + space)) for n in range(count)]


def span(strips, length):
    return len(strips) * STRIP + (len(strips) - 1) * length


def island(canvas, x0, y0, length, width, strips, gates, bars=None, dummy=None):
    """One diffusion: contacted strips with m1 straps inside it, and poly bars on the side that bars gives a gate net.

    x0 is the left edge of the first strip. dummy ("top" or "bottom") adds a dummy poly line beyond each end strip,
    outside the diffusion so that it makes no transistor, tied to that strip through a bar on that side. It must be
    the side where the real gates have no bar, because the two li bars would touch. A dummy finger on the diffusion
    would load the end strip's net with its gate and junction capacitance and leak into it.
    """
    pitch = length + STRIP
    strip_x = [snap(x0 + STRIP / 2 + n * pitch) for n in range(len(strips))]
    gate_x = [snap(x0 + STRIP + length / 2 + n * pitch) for n in range(len(gates))]
    extra = pitch if dummy else 0.0
    shape = Island(snap(x0 - extra), snap(strip_x[-1] + STRIP / 2 + extra), y0, length, width, strips, gates,
                   strip_x, gate_x)
    canvas.rect("diff", x0, y0, strip_x[-1] + STRIP / 2, y0 + width)

    margin = max(0.06, min(0.195, (width - 0.17) / 2))
    licons = contacts(y0 + margin, y0 + width - margin, 0.17, 0.17)
    li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
    mcons = contacts(li_low, li_high, 0.17, 0.19)
    for x in shape.strip_x:
        for y in licons:
            canvas.box("licon", x, y, 0.17)
        canvas.rect("li", x - 0.085, li_low, x + 0.085, li_high)
        for y in mcons:
            canvas.box("mcon", x, y, 0.17)
        canvas.rect("m1", x - 0.115, mcons[0] - 0.145, x + 0.115, mcons[-1] + 0.145)

    # end dummies
    if dummy:
        sign, edge = (1, y0 + width) if dummy == "top" else (-1, y0)
        y = snap(edge + sign * 0.32)
        head = max(length, 0.27)
        for inner, step in ((strip_x[0], -1), (strip_x[-1], 1)):
            # the poly keeps 0.08 um from the diffusion's end
            gate = snap(inner + step * (STRIP / 2 + DUMMY_GAP + length / 2))
            canvas.rect("li", inner - 0.085, li_low if sign < 0 else li_high, inner + 0.085, y)
            # li.5: the li runs 0.08 um past the gate's licon
            canvas.rect("li", min(inner - 0.085, gate - 0.165), y - 0.085, max(inner + 0.085, gate + 0.165), y + 0.085)
            canvas.rect("poly", gate - length / 2, y0 - 0.13, gate + length / 2, y0 + width + 0.13)
            canvas.rect("poly", gate - head / 2, edge + sign * 0.13, gate + head / 2, edge + sign * 0.485)
            canvas.box("licon", gate, y, 0.17)
            canvas.rect("npc", gate - 0.185, edge + sign * 0.135, gate + 0.185, edge + sign * 0.505)

    bars = bars or {}
    for x, net in zip(shape.gate_x, gates):
        side = bars.get(net)
        low = y0 - (0.485 if side == "bottom" else 0.13)
        high = y0 + width + (0.485 if side == "top" else 0.13)
        canvas.rect("poly", x - length / 2, low, x + length / 2, high)
    for group in runs(gates):
        net = gates[group[0]]
        if net not in bars:
            continue
        centres = [shape.gate_x[n] for n in group]
        left, right = centres[0] - length / 2, centres[-1] + length / 2
        if right - left < 0.27:
            left, right = (left + right) / 2 - 0.135, (left + right) / 2 + 0.135
        sign, edge = (1, y0 + width) if bars[net] == "top" else (-1, y0)
        canvas.rect("poly", left, edge + sign * 0.155, right, edge + sign * 0.485)
        y = snap(edge + sign * 0.32)
        spots = spread(centres, 0.34)
        for x in spots:
            canvas.box("licon", x, y, 0.17)
        canvas.rect("li", spots[0] - 0.165, y - 0.085, spots[-1] + 0.165, y + 0.085)
        canvas.rect("npc", spots[0] - 0.185, edge + sign * 0.135, spots[-1] + 0.185, edge + sign * 0.505)
        shape.bars.setdefault(net, []).append((spots, y))
    return shape


def runs(items):
    groups = []
    for n, item in enumerate(items):
        if groups and items[groups[-1][-1]] == item:
            groups[-1].append(n)
        else:
            groups.append([n])
    return groups


def spread(points, least):
    kept = [points[0]]
    for x in points[1:]:
        if x - kept[-1] >= least:
            kept.append(x)
    return kept


def bar_contact(canvas, shape, net, x):
    """An mcon and m1 pad on a gate bar at x, stretching its li when x lies beyond the bar."""
    spots, y = shape.bars[net][0]
    canvas.rect("li", min(spots[0] - 0.165, x - 0.085), y - 0.085, max(spots[-1] + 0.165, x + 0.085), y + 0.085)
    canvas.box("mcon", x, y, 0.17)
    canvas.box("m1", x, y, 0.32, 0.29)
    return y


def tap_strip(canvas, kind, x0, x1, y, avoid=()):
    """A tap of 0.41 um with its li, and mcon pads on it away from the x in avoid. Returns the pad centres."""
    canvas.rect("tap", x0, y, x1, y + 0.41)
    canvas.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    canvas.rect("li", x0 + 0.04, y + 0.12, x1 - 0.04, y + 0.29)
    for x in contacts(x0 + 0.12, x1 - 0.12, 0.17, 0.33):
        canvas.box("licon", x, y + 0.205, 0.17)
    pads = []
    for x in contacts(x0 + 0.5, x1 - 0.5, 0.32, 1.7):
        if all(abs(x - a) > 0.7 for a in avoid):
            canvas.mcon(x, y + 0.205)
            pads.append(x)
    return pads


def tap_column(canvas, x, y0, y1, vias):
    """A vertical n tap on VDD, tied to the plane through via stacks at the y in vias."""
    canvas.rect("tap", x - 0.205, y0, x + 0.205, y1)
    canvas.rect("nsdm", x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
    canvas.rect("li", x - 0.085, y0 + 0.04, x + 0.085, y1 - 0.04)
    for y in contacts(y0 + 0.12, y1 - 0.12, 0.17, 0.33):
        canvas.box("licon", x, y, 0.17)
    mcons = contacts(y0 + 0.2, y1 - 0.2, 0.17, 0.6)
    for y in mcons:
        canvas.box("mcon", x, y, 0.17)
    canvas.rect("m1", x - 0.115, mcons[0] - 0.145, x + 0.115, mcons[-1] + 0.145)
    for y in vias:
        canvas.via1(x, y)
        canvas.via2(x, y)


def capacitor(canvas, x, y, width, length):
    x0, x1 = x - width / 2, x + width / 2
    canvas.rect("capm", x0, y, x1, y + length)
    canvas.rect("m4", x0 + 0.2, y + 0.2, x1 - 0.2, y + length - 0.2)
    for cx in contacts(x0 + 0.4, x1 - 0.4, 0.2, 0.6):
        for cy in contacts(y + 0.4, y + length - 0.4, 0.2, 0.6):
            canvas.box("via3", cx, cy, 0.2)


def divisors(number):
    return [n for n in range(1, number + 1) if number % n == 0]


# floorplan

def column_order():
    """The cell in each column: the spare in the middle, the others alternately on either side of it."""
    order = [None] * CELLS
    order[CELLS // 2] = SPARE
    for k in range(CELLS - 1):
        step = k // 2 + 1
        order[CELLS // 2 - step if k % 2 == 0 else CELLS // 2 + step] = k
    return order


def extent(p_dev, n_dev, strips, dummy):
    """How far a p and n pair reaches left and right of its rightmost real strip."""
    pitch = max(p_dev.l, n_dev.l) + STRIP
    return STRIP / 2 + (strips - 1 + dummy) * pitch, STRIP / 2 + dummy * pitch


def switch_offsets(dev):
    """x of the switch section's parts from the lane, the B strap on which the calibration switch sits."""
    pairs = {"cal": ("xcalp", "xcaln", True), "clamp": ("xclp", "xcln", False), "inv": ("xisp", "xisn", False),
             "invc": ("xicp", "xicn", False), "s2": ("xs2p", "xs2n", True), "s1": ("xs1p", "xs1n", True),
             "d1": ("xd1p", "xd1n", True)}
    reach = {name: extent(dev[p], dev[n], 2, dummy) for name, (p, n, dummy) in pairs.items()}
    at = {"cal": 0.0}

    edge = -reach["cal"][0]
    at["clamp"] = edge - 0.45 - reach["clamp"][1]
    at["samp"] = at["clamp"] - reach["clamp"][0] - 0.75
    at["inv"] = at["samp"] - 0.75 - reach["inv"][1]
    at["invc"] = at["inv"] - reach["inv"][0] - 0.45 - reach["invc"][1]
    at["calen"] = at["invc"] - reach["invc"][0] - 0.75

    edge = reach["cal"][1]
    for name in ("s2", "s1", "d1"):
        at[name] = edge + 0.6 + reach[name][0]
        edge = at[name] + reach[name][1]
    at["glink"] = edge + 0.6
    return {name: snap(x) for name, x in at.items()}


@dataclass
class Plan:
    tile: float
    lane: float
    casc_x: float
    casc_fingers: int
    casc_rows: int


def plan_tile(dev, offsets):
    """Fold the cascode into rows that keep the array near square, and place the switch section on a B strap.

    casc_x is the left edge of the cascode's first real strip, one dummy finger in from its diffusion.
    """
    casc, trim, hold = dev["xcasc"], dev["xtrim"], dev["xhold"]
    pitch = casc.l + STRIP
    left_need = 0.3 - offsets["calen"]
    right_need = 0.6 + span(["x"] * (trim.nf + 3), trim.l) + 0.8
    best = None
    for fingers in divisors(casc.nf):
        # an even count puts S at both ends of a row, and both end dummies on S
        if fingers % 2:
            continue
        rows = casc.nf // fingers
        width = span(["x"] * (fingers + 1), casc.l)
        for strap in range(1, fingers, 2):
            casc_x = snap(max(1.2 + pitch, left_need - STRIP / 2 - strap * pitch))
            lane = snap(casc_x + STRIP / 2 + strap * pitch)
            tile = snap(max(hold.w + 1.2, casc_x + width + pitch + 1.2, lane + right_need))
            # the main rows, channel and switch rows add about 80 um to the cascode's height
            height = rows * (casc.finger + ROW_GAP) + 80
            cost = tile * (CELLS + 2) + height
            if best is None or cost < best[0]:
                best = (cost, Plan(tile, lane, casc_x, fingers, rows))
    return best[1]


def main_groups(order, pairs):
    """Drain cells along one main row: column g holds halves of the cells in columns g and 16 - g, mirrored."""
    groups = []
    for g in range(CELLS):
        mirror = CELLS - 1 - g
        if g == mirror:
            groups.append([order[g]] * pairs)
            continue
        first, second = (order[g], order[mirror]) if g < mirror else (order[mirror], order[g])
        sequence = [first if n % 2 == 0 else second for n in range(pairs)]
        if pairs % 2 and g > mirror:
            # with an odd count the halves differ by one pair, and the mirror column gives the extra pair to the other cell
            sequence = [second if c == first else first for c in sequence]
        groups.append(sequence if g < mirror else sequence[::-1])
    return [cell for group in groups for cell in group]


def draw(canvas, dev):
    main_, trim, casc = dev["xmain"], dev["xtrim"], dev["xcasc"]
    sp, sn = dev["xsp"], dev["xsn"]
    calp, caln, s1p, s1n, s2p, s2n = (dev[n] for n in ("xcalp", "xcaln", "xs1p", "xs1n", "xs2p", "xs2n"))
    d1p, d1n, clp, cln = (dev[n] for n in ("xd1p", "xd1n", "xclp", "xcln"))
    icp, icn, isp, isn = (dev[n] for n in ("xicp", "xicn", "xisp", "xisn"))
    hold = dev["xhold"]
    order = column_order()
    column = {cell: n for n, cell in enumerate(order)}
    offsets = switch_offsets(dev)
    plan = plan_tile(dev, offsets)
    tile, lane_x = plan.tile, plan.lane
    width = snap(tile * (CELLS + 2))

    # main source, two fingers around each drain
    fingers = main_.nf if main_.nf % 2 == 0 else 2 * main_.nf
    main_w = snap(main_.w / fingers)
    pairs = fingers // 2
    room = width - 3.0
    choices = [r for r in divisors(pairs) if span(["x"] * (2 * CELLS * pairs // r + 5), main_.l) <= room]
    even = [r for r in choices if (pairs // r) % 2 == 0]
    main_rows = (even or choices or [pairs])[0]
    drains = main_groups(order, pairs // main_rows)
    main_strips = ["VDD"] * 3 + [net for cell in drains for net in (f"S{cell}", "VDD")] + ["VDD"] * 2
    main_gates = ["VDD"] * 2 + ["VBP"] * (len(main_strips) - 5) + ["VDD"] * 2

    # the switch section is placed relative to the lane, the B strap that runs on up to the steering pair
    x_clamp, x_samp, x_inv, x_invc, x_calen = (offsets[n] for n in ("clamp", "samp", "inv", "invc", "calen"))
    x_s2, x_s1, x_d1, x_glink = (offsets[n] for n in ("s2", "s1", "d1", "glink"))
    x_trim = snap(0.6 + trim.l + STRIP)
    x_dp = snap(-(sp.nf + 1) * (sp.l + STRIP) - 0.75)
    x_dn = snap((sn.nf + 1) * (sn.l + STRIP) + 0.75)

    # heights
    y_tap = 0.3
    y_main = [snap(1.5 + k * (main_w + 1.71)) for k in range(main_rows)]
    y_main_top = y_main[-1] + main_w
    y_track = [snap(y_main_top + 0.55 + n * PITCH) for n in range(CELLS)]
    y_vbc = snap(y_track[-1] + TRACK / 2 + 0.2 + 0.175)
    y_casc = [snap(y_vbc + 0.175 + 0.5 + k * (casc.finger + ROW_GAP)) for k in range(plan.casc_rows)]
    y_casc_top = y_casc[-1] + casc.finger
    y_link = (snap(y_casc_top + 0.45), snap(y_casc_top + 0.95))
    y_trim = snap(y_link[1] + 0.5)
    y_trim_top = y_trim + trim.finger
    y_gnode = snap(y_trim_top + 1.1)
    p_widths = [calp.finger, s2p.finger, s1p.finger, d1p.finger, clp.finger, icp.finger, isp.finger]
    y5 = snap(y_trim_top + 0.9 + max(p_widths))
    y_lines = [snap(y5 + 0.32 + n * 0.55) for n in range(5)]
    y6 = snap(y_lines[-1] + 0.085 + 0.235)
    n_widths = [caln.finger, s2n.finger, s1n.finger, d1n.finger, cln.finger, icn.finger, isn.finger]
    y6_top = y6 + max(n_widths)
    y_up = [snap(y6_top + 0.45 + n * PITCH) for n in range(4)]
    y_ptap = snap(y_up[-1] + 0.5)
    y7 = snap(y_ptap + 0.41 + 0.7)
    y7_top = y7 + sp.finger
    y7_mid = snap(y7 + sp.finger / 2)
    y_ntap = snap(y7_top + 0.8)
    y_top = snap(y_ntap + 0.7)
    y_plane = snap(y5 - 0.3)
    y_cap_top = snap(y_trim - 0.5)
    y_cap = snap(y_cap_top - hold.l)

    # bottom tap and VDD rail
    pads = tap_strip(canvas, "n", 0.4, width - 0.4, y_tap)
    canvas.rect("m2", 0.0, y_tap - 0.1, width, y_tap + 0.51)
    canvas.label("m2", "VDD", 0.3, y_tap + 0.2)
    for x in pads:
        canvas.via1(x, y_tap + 0.205)

    # main source rows
    main_length = span(main_strips, main_.l)
    x_main = snap(width / 2 - main_length / 2)
    bars = {"VBP": "bottom", "VDD": "bottom"}
    rows = [island(canvas, x_main, y, main_.l, main_w, main_strips, main_gates, bars) for y in y_main]
    row = rows[0]
    vdd_strips = row.at("VDD")
    risers = (snap(row.x0 - 0.9), snap(row.x1 + 0.9))
    for shape in rows:
        spots, y = shape.bars["VBP"][0]
        canvas.hline("m2", y, risers[0] - 0.16, risers[1] + 0.16, TRACK)
        for x in row.gate_x[3:-2:4]:
            canvas.mcon(x, y)
            canvas.via1(x, y)
        for x in risers:
            canvas.via1(x, y)
        # the end dummies have their gates on VDD too, so that LVS drops them as shorted devices
        for (spots, y), x in zip(shape.bars["VDD"], (shape.strip_x[0], shape.strip_x[-1])):
            canvas.rect("li", min(spots[0], x) - 0.165, y - 0.085, max(spots[-1], x) + 0.165, y + 0.085)
            canvas.mcon(x, y)
            canvas.strap(x, y, shape.y0 + 0.6)
        canvas.rect("m2", row.x0 - 0.3, shape.y0 + 0.2, row.x1 + 0.3, shape.y1 - 0.2)
        for x in vdd_strips:
            for y in contacts(shape.y0 + 0.4, shape.y1 - 0.4, 0.32, 1.2):
                canvas.via1(x, y)
        canvas.rect("psdm", row.x0 - 0.125, shape.y0 - 0.125, row.x1 + 0.125, shape.y1 + 0.125)
        for x in vdd_strips[::2]:
            for y in contacts(shape.y0 + 0.5, shape.y1 - 0.5, 0.38, 2.0):
                canvas.via2(x, y)
    for x in risers:
        canvas.vline("m1", x, rows[0].bars["VBP"][0][1] - 0.16, rows[-1].bars["VBP"][0][1] + 0.16, 0.32)
    canvas.label("m2", "VBP", risers[0], rows[0].bars["VBP"][0][1])
    for shape in rows[:-1]:
        y = snap(shape.y1 + 0.3)
        canvas.rect("tap", row.x0, y, row.x1, y + 0.41)
        canvas.rect("nsdm", row.x0 - 0.125, y - 0.125, row.x1 + 0.125, y + 0.535)
        canvas.rect("li", row.x0 + 0.04, y + 0.12, row.x1 - 0.04, y + 0.29)
        for x in contacts(row.x0 + 0.12, row.x1 - 0.12, 0.17, 0.33):
            canvas.box("licon", x, y + 0.205, 0.17)
        for x in vdd_strips:
            canvas.mcon(x, y + 0.205)
            canvas.strap(x, shape.y0 + 0.3, y + 0.205)

    # drains up to the S tracks
    reach = {}
    for x, net in zip(row.strip_x, row.strips):
        if net.startswith("S"):
            cell = int(net[1:])
            y = y_track[column[cell]]
            canvas.strap(x, y_main[0] + 0.3, y + 0.16)
            canvas.via1(x, y)
            reach.setdefault(cell, []).append(x)

    canvas.hline("m2", y_vbc, 0.0, width, 0.35)
    canvas.label("m2", "VBC", 0.3, y_vbc)

    casc_strips = ["S" if n % 2 == 0 else "B" for n in range(plan.casc_fingers + 1)]
    notches, through = [], []
    for c in range(CELLS):
        cell = order[c]
        x0 = snap(tile * (c + 1))
        lane = x0 + lane_x
        sx, bx, gx, vdd = f"S{cell}", f"B{cell}", f"G{cell}", "VDD"

        # cascode rows
        stack = [island(canvas, x0 + plan.casc_x, y, casc.l, casc.finger, [n + str(cell) for n in casc_strips],
                        ["VBC"] * plan.casc_fingers, {"VBC": "bottom"}, "top") for y in y_casc]
        bottom = stack[0]
        ends = (snap(bottom.x0 - 0.6), snap(bottom.x1 + 0.6))
        for shape in stack:
            spots, y = shape.bars["VBC"][0]
            canvas.rect("li", ends[0] - 0.085, y - 0.085, ends[1] + 0.085, y + 0.085)
            for x in ends:
                canvas.mcon(x, y)
        for x in ends:
            canvas.vline("m1", x, y_vbc, stack[-1].bars["VBC"][0][1] + 0.145, 0.32)
            canvas.via1(x, y_vbc)
        for x in bottom.strip_x:
            canvas.strap(x, y_casc[0] + 0.3, y_casc_top - 0.3)
        for x in bottom.at(sx):
            canvas.strap(x, y_casc_top - 0.3, y_link[0] + 0.16)
            canvas.via1(x, y_link[0])
        b_straps = bottom.at(bx)
        for x in b_straps:
            canvas.via1(x, stack[-1].y1 - 0.6)
        canvas.hline("m2", stack[-1].y1 - 0.6, b_straps[0] - 0.16, b_straps[-1] + 0.16, TRACK)

        # S drops onto a VDD strip of the main rows, because no drain strap runs up into the channel there
        near = [(abs(xs - xv), xs, xv) for xs in bottom.at(sx) for xv in vdd_strips if bottom.x0 < xv < bottom.x1]
        _, x_s, x_drop = min(near) if near else (0, bottom.at(sx)[0], bottom.at(sx)[0])
        y_jog = snap(y_casc[0] - 0.6)
        canvas.strap(x_s, y_jog - 0.115, y_casc[0] + 0.6)
        canvas.hline("m1", y_jog, x_s - 0.115, x_drop + 0.115, 0.23)
        canvas.strap(x_drop, y_jog + 0.115, y_track[c] - 0.16)
        canvas.via1(x_drop, y_track[c])
        reach.setdefault(cell, []).append(x_drop)

        # trim and S link
        trim_strips = [vdd if n % 2 == 0 else sx for n in range(trim.nf + 1)]
        trim_isl = island(canvas, lane + x_trim, y_trim, trim.l, trim.finger, trim_strips, [gx] * trim.nf, {gx: "top"},
                          "bottom")
        for x in trim_isl.at(sx):
            canvas.strap(x, y_link[1] - 0.16, y_trim + 0.6)
            canvas.via1(x, y_link[1])
        link = bottom.at(sx) + trim_isl.at(sx)
        canvas.rect("m2", min(link) - 0.16, y_link[0] - 0.16, max(link) + 0.16, y_link[1] + 0.16)
        for x in trim_isl.at(vdd):
            y = snap(y_trim + trim.finger / 2)
            canvas.via1(x, y)
            canvas.via2(x, y)
        canvas.rect("psdm", bottom.x0 - 0.125, y_casc[0] - 0.125, max(bottom.x1, trim_isl.x1) + 0.125, y_trim_top + 0.125)
        canvas.rect("lvtn", bottom.x0 - 0.18, y_casc[0] - 0.18, max(bottom.x1, trim_isl.x1) + 0.18, y_trim_top + 0.18)

        # switch rows
        def pair(p_dev, n_dev, right_x, strips, p_gate, n_gate, n_strips=None, dummy=False):
            count = len(strips)
            p_isl = island(canvas, right_x - STRIP / 2 - (count - 1) * (p_dev.l + STRIP), y5 - p_dev.finger,
                           p_dev.l, p_dev.finger, strips, p_gate, dummy=dummy and "bottom")
            n_isl = island(canvas, right_x - STRIP / 2 - (count - 1) * (n_dev.l + STRIP), y6,
                           n_dev.l, n_dev.finger, n_strips or strips, n_gate, dummy=dummy and "top")
            return p_isl, n_isl

        samp, sampb, calen, calenb, mid = f"SAMP{cell}", f"SAMPB{cell}", f"CALEN{cell}", f"CALENB{cell}", f"MID{cell}"
        cal = pair(calp, caln, lane, ["CAL", bx], [calenb], [calen], dummy=True)
        clamp = pair(clp, cln, lane + x_clamp, ["VGREF", mid], [samp], [sampb])
        s2 = pair(s2p, s2n, lane + x_s2, [bx, mid], [sampb], [samp], dummy=True)
        s1 = pair(s1p, s1n, lane + x_s1, [mid, gx], [sampb], [samp], dummy=True)
        d1 = pair(d1p, d1n, lane + x_d1, [gx, gx], [samp], [sampb], dummy=True)
        inv_c = pair(icp, icn, lane + x_invc, [calenb, vdd], [calen], [calen], [calenb, "VSS"])
        inv_s = pair(isp, isn, lane + x_inv, [vdd, sampb], [samp], [samp], ["VSS", sampb])

        # gate lines, bottom up: CALENB, SAMPB, SAMP, SAMPB, CALEN
        line = {calenb: 0, samp: 2, calen: 4}
        reach_line = {n: [] for n in range(5)}

        def stub(x, length, index, from_below):
            y = y_lines[index]
            if from_below:
                canvas.rect("poly", x - length / 2, y5, x + length / 2, y)
            else:
                canvas.rect("poly", x - length / 2, y, x + length / 2, y6)
            head = max(length, 0.27)
            canvas.rect("poly", x - head / 2, y - 0.165, x + head / 2, y + 0.165)
            canvas.box("licon", x, y, 0.17)
            reach_line[index].append(x)

        for p_isl, n_isl in (inv_c, inv_s, cal, clamp, s2, s1, d1):
            for x, net in zip(p_isl.gate_x, p_isl.gates):
                stub(x, p_isl.length, 1 if net == sampb else line[net], True)
            for x, net in zip(n_isl.gate_x, n_isl.gates):
                stub(x, n_isl.length, 3 if net == sampb else line[net], False)
        # inverter outputs
        x_calenb, x_sampb = inv_c[0].at(calenb)[0], inv_s[0].at(sampb)[0]
        for x, index in ((x_calenb, 0), (x_sampb, 1), (x_sampb, 3)):
            canvas.box("mcon", x, y_lines[index], 0.17)
            reach_line[index].append(x)

        # CALEN and SAMP inputs
        for x, index, net in ((lane + x_calen, 4, calen), (lane + x_samp, 2, samp)):
            y = y_lines[index]
            canvas.mcon(x, y)
            canvas.via1(x, y)
            canvas.via2(x, y)
            canvas.vline("m3", x, y - 0.19, y_top, 0.38)
            canvas.label("m3", net, x, y_top - 0.3)
            reach_line[index].append(x)
        for index, xs in reach_line.items():
            canvas.rect("li", min(xs) - 0.165, y_lines[index] - 0.085, max(xs) + 0.165, y_lines[index] + 0.085)
        canvas.rect("npc", lane + x_calen - 0.3, y5 + 0.135, d1[0].x1 + 0.1, y6 - 0.135)

        # straps across the band
        for (p_isl, n_isl), keep in ((inv_c, vdd), (inv_s, vdd), (cal, None), (clamp, None), (s2, None), (s1, gx)):
            count = len(p_isl.strips)
            for i in range(count):
                k = count - 1 - i
                if p_isl.strips[k] == keep or n_isl.strips[k] == "VSS":
                    continue
                xp, xn = p_isl.strip_x[k], n_isl.strip_x[k]
                if i == 0:
                    canvas.strap(xp, p_isl.y0 + 0.2, n_isl.y1 - 0.2)
                    continue
                y_jog = snap(y5 + 0.6 + (i - 1) * 0.5)
                canvas.strap(xp, p_isl.y0 + 0.2, y_jog + 0.115)
                canvas.strap(xn, y_jog - 0.115, n_isl.y1 - 0.2)
                canvas.hline("m1", y_jog, xp - 0.115, xn + 0.115, 0.23)

        # the p and n sides of G join right of every gate line, so that no G wire crosses SAMP or SAMPB
        y_gp = snap(min(s1[0].y0, d1[0].y0) - 0.4)
        y_gn = snap(max(s1[1].y1, d1[1].y1) + 0.4)
        for x in s1[0].at(gx) + d1[0].at(gx):
            canvas.strap(x, y_gp - 0.115, s1[0].y1 - 0.2 if x in s1[0].strip_x else d1[0].y1 - 0.2)
        for x in s1[1].at(gx) + d1[1].at(gx):
            canvas.strap(x, s1[1].y0 + 0.2, y_gn + 0.115)
        x_gl = lane + x_glink
        canvas.hline("m1", y_gp, s1[0].at(gx)[0] - 0.115, x_gl + 0.115, 0.23)
        canvas.hline("m1", y_gn, s1[1].at(gx)[0] - 0.115, x_gl + 0.115, 0.23)
        y_bar = bar_contact(canvas, trim_isl, gx, x_gl)
        canvas.strap(x_gl, y_bar, y_gn + 0.115)
        canvas.via1(x_gl, y_gnode)
        canvas.via2(x_gl, y_gnode)
        canvas.via3(x_gl, y_gnode)
        canvas.box("m3", x_gl, y_gnode, 0.5)
        notches.append((x_gl, y_gnode))

        # upper tracks
        for x, y in ((s2[1].at(bx)[0], y_up[0]), (s2[1].at(mid)[0], y_up[1]), (s1[1].at(mid)[0], y_up[1]),
                     (clamp[1].at(mid)[0], y_up[1]), (cal[1].at("CAL")[0], y_up[2]), (clamp[1].at("VGREF")[0], y_up[3])):
            canvas.strap(x, y6 + 0.2, y + 0.16)
            canvas.via1(x, y)
        canvas.via1(lane, y_up[0])
        canvas.hline("m2", y_up[0], lane - 0.16, s2[1].at(bx)[0] + 0.16, TRACK)
        canvas.hline("m2", y_up[1], clamp[1].at(mid)[0] - 0.16, s1[1].at(mid)[0] + 0.16, TRACK)
        through.append(lane)
        for p_isl, n_isl in (inv_c, inv_s):
            x_vss = n_isl.at("VSS")[0]
            through.append(x_vss)
            canvas.strap(x_vss, y6 + 0.2, y_ptap + 0.205)
            canvas.via1(x_vss, y_ptap + 0.205)
            x_vdd = p_isl.at(vdd)[0]
            canvas.via1(x_vdd, snap(p_isl.y0 + p_isl.width / 2))
            canvas.via2(x_vdd, snap(p_isl.y0 + p_isl.width / 2))
        canvas.strap(lane, y_casc_top - casc.finger / 2, y7 + sp.finger / 2)

        p_all, n_all = [p[0] for p in (inv_c, inv_s, clamp, cal, s2, s1, d1)], [p[1] for p in (inv_c, inv_s, clamp, cal, s2, s1, d1)]
        canvas.rect("psdm", inv_c[0].x0 - 0.125, min(s.y0 for s in p_all) - 0.125, d1[0].x1 + 0.125, y5 + 0.125)
        canvas.rect("nsdm", inv_c[1].x0 - 0.125, y6 - 0.125, d1[1].x1 + 0.125, max(s.y1 for s in n_all) + 0.125)
        canvas.rect("lvtn", clamp[0].x0 - 0.18, min(s.y0 for s in p_all[2:]) - 0.18,
                    d1[0].x1 + 0.18, max(s.y1 for s in n_all[2:]) + 0.18)

        # steering pair
        st_strips = [bx if n % 2 == 0 else "OUTP" for n in range(sp.nf + 1)]
        st_strips += [bx if n % 2 == 0 else "OUTN" for n in range(1, sn.nf + 1)]
        st_gates = [f"DP{cell}"] * sp.nf + [f"DN{cell}"] * sn.nf
        steer = island(canvas, lane - STRIP / 2 - sp.nf * (sp.l + STRIP), y7, sp.l, sp.finger, st_strips, st_gates,
                       {f"DP{cell}": "top", f"DN{cell}": "top"}, "bottom")
        for x, net in zip(steer.strip_x, steer.strips):
            canvas.via1(x, y7_mid + {"OUTP": -1.0, "OUTN": 1.0}.get(net, 0.0))
        b_st = steer.at(bx)
        canvas.hline("m2", y7_mid, b_st[0] - 0.16, b_st[-1] + 0.16, TRACK)
        for net, x in ((f"DP{cell}", lane + x_dp), (f"DN{cell}", lane + x_dn)):
            y = bar_contact(canvas, steer, net, x)
            canvas.via1(x, y)
            canvas.via2(x, y)
            canvas.vline("m3", x, y - 0.19, y_top, 0.38)
            canvas.label("m3", net, x, y_top - 0.3)
        canvas.rect("psdm", steer.x0 - 0.125, y7 - 0.125, steer.x1 + 0.125, y7_top + 0.125)
        canvas.rect("lvtn", steer.x0 - 0.18, y7 - 0.18, steer.x1 + 0.18, y7_top + 0.18)

        # hold capacitor
        capacitor(canvas, x0 + tile / 2, y_cap, hold.w, hold.l)
        canvas.vline("m4", x_gl, y_cap_top - 0.5, y_gnode + 0.25, 0.5)

    tap_vias = [snap(y - 0.45) for y in y_casc[1:]] + [snap(y_link[1] + 0.6), snap(y_trim_top - 0.6)]
    for c in range(CELLS + 1):
        tap_column(canvas, snap(tile * (c + 1)), y_casc[0] - 0.3, y5, tap_vias)

    for cell, xs in reach.items():
        canvas.hline("m2", y_track[column[cell]], min(xs) - 0.16, max(xs) + 0.16, TRACK)

    # dummy capacitors on VDD
    for c in (0, CELLS + 1):
        x = tile * c + tile / 2
        capacitor(canvas, x, y_cap, hold.w, hold.l)
        canvas.vline("m4", x, y_cap_top - 0.5, y_cap_top + 1.0, 0.5)
        canvas.via3(x, y_cap_top + 0.7)

    # buses, taps and shields
    canvas.hline("m2", y_up[2], 0.0, width, TRACK)
    canvas.label("m2", "CAL", 0.3, y_up[2])
    canvas.hline("m2", y_up[3], 0.0, width, TRACK)
    canvas.label("m2", "VGREF", 0.3, y_up[3])
    pads = tap_strip(canvas, "p", 0.4, width - 0.4, y_ptap, avoid=through)
    canvas.rect("m2", 0.0, y_ptap - 0.1, width, y_ptap + 0.51)
    canvas.label("m2", "VSS", 0.3, y_ptap + 0.2)
    for x in pads:
        canvas.via1(x, y_ptap + 0.205)
    for k, net in ((-2, "VDD"), (-1, "OUTP"), (1, "OUTN"), (2, "VDD")):
        canvas.hline("m2", y7_mid + k * 1.0, 0.0, width, TRACK)
        if net != "VDD":
            canvas.label("m2", net, 0.3, y7_mid + k * 1.0)
    pads = tap_strip(canvas, "n", 0.4, width - 0.4, y_ntap)
    canvas.rect("m2", 0.0, y_ntap - 0.1, width, y_ntap + 0.51)
    for x in pads:
        canvas.via1(x, y_ntap + 0.205)

    # VDD risers at both ends
    for x in (0.6, width - 0.6):
        canvas.vline("m3", x, 0.0, y_top, 0.8)
        for y in (y_tap + 0.205, y7_mid - 2.0, y7_mid + 2.0, y_ntap + 0.205):
            canvas.via2(x, y)

    # wells and the VDD plane
    # unrelated metal3 must keep 1.2 um from a MIM bottom plate, hence the notch around each G stack
    canvas.rect("nwell", 0.0, 0.0, width, y5 + 0.18)
    canvas.rect("nwell", 0.0, y7 - 0.3, width, y_top)
    plane = gdstk.rectangle((0.0, 0.0), (width, y_plane), *LAYER["m3"])
    holes = [gdstk.rectangle((snap(x - 1.5), snap(y - 1.5)), (snap(x + 1.5), y_top), *LAYER["m3"]) for x, y in notches]
    for shape in gdstk.boolean(plane, holes, "not", layer=LAYER["m3"][0], datatype=LAYER["m3"][1]):
        canvas.cell.add(shape)


def main():
    parser = argparse.ArgumentParser(description="draw steer_array on sky130A from the sizes in steer_cell")
    parser.add_argument("--cell", default=str(ROOT / "spice/steer_cell.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/steer_array.gds"))
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("steer_array")
    draw(Canvas(cell), read_devices(Path(args.cell)))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
