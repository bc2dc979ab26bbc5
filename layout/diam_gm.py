# Diam transconductor core (diam_gm_core), drawn on the SKY130 layers with klayout.db.

import argparse
import math
import os
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut layer, cut size, cut spacing, pad drawn around the cuts on the lower and the upper layer
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("m1", "m2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("m2", "m3"): ("via2", 0.2, 0.2, 0.085, 0.085),
    ("m3", "m4"): ("via3", 0.2, 0.2, 0.09, 0.065),
}

GRID = 0.005
SD = 0.29          # source or drain with one contact column
ENDCAP = 0.15
BAR_GAP = 0.2      # diffusion to gate bar
BAR_H = 0.37
STRIPE = 0.26      # met1 over a contact column
TRACK = 0.32       # met2 track
PITCH = 0.6        # met2 track pitch
TRUNK = 0.4        # met3 trunk
HEAD = 2.1         # res_high_po contact head past the body


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def floor_snap(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def meet(self, other):
        x0, y0 = max(self.x0, other.x0), max(self.y0, other.y0)
        x1, y1 = min(self.x1, other.x1), min(self.y1, other.y1)
        return Box(x0, y0, x1, y1) if x0 < x1 - 1e-9 and y0 < y1 - 1e-9 else None

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def cut_grid(area, size, space, least):
    """Square cuts centred in an area, at least `least` of them in each direction."""
    pitch = size + space
    across = max(least, int((area.width - size) / pitch + 1e-6) + 1)
    up = max(least, int((area.height - size) / pitch + 1e-6) + 1)
    x0 = floor_snap(area.xc - (across * pitch - space) / 2)
    y0 = floor_snap(area.yc - (up * pitch - space) / 2)
    for i in range(across):
        for j in range(up):
            yield Box(snap(x0 + i * pitch), snap(y0 + j * pitch), snap(x0 + i * pitch + size),
                      snap(y0 + j * pitch + size))


class Sheet:
    """One cell, and the net of every wire that takes part in joining."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.text_index = {key: self.layout.layer(*value) for key, value in TEXT.items()}
        self.wires = {layer: [] for layer in ("li", "m1", "m2", "m3", "m4")}
        self.cuts = {"mcon": [], "via": [], "via2": [], "via3": []}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = Box(snap(x0), snap(y0), snap(x1), snap(y1))
        self.cell.shapes(self.index[layer]).insert(db.DBox(box.x0, box.y0, box.x1, box.y1))
        if net is not None:
            self.wires[layer].append((net, box))
        return box

    def box(self, layer, box, net=None):
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1, net)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def cut_array(self, layer, area, size, space):
        for one in cut_grid(area, size, space, 0):
            self.box(layer, one)

    def join(self, lower, upper):
        """Cuts wherever a wire on lower crosses one on upper of the same net."""
        cut, size, space, low_pad, high_pad = CUTS[(lower, upper)]
        pad = max(low_pad, high_pad)
        by_net = {}
        for net, box in self.wires[upper]:
            by_net.setdefault(net, []).append(box)
        for net, box in list(self.wires[lower]):
            for other in by_net.get(net, []):
                common = box.meet(other)
                if common is None or common.width < size - 1e-9 or common.height < size - 1e-9:
                    continue
                dx = pad if common.width >= size + 2 * pad else 0
                dy = pad if common.height >= size + 2 * pad else 0
                made = list(self._fresh(cut, size, space, common.grown(-dx, -dy)))
                if not made:
                    continue
                for one in made:
                    self.box(cut, one)
                    self.cuts[cut].append(one)

                # One pad over the whole array, since pads of single cuts would leave notches.
                around = Box(min(c.x0 for c in made), min(c.y0 for c in made), max(c.x1 for c in made), max(c.y1 for c in made))
                if low_pad:
                    self.box(lower, around.grown(low_pad))
                if high_pad:
                    self.box(upper, around.grown(high_pad))

    def _fresh(self, cut, size, space, area):
        for one in cut_grid(area, size, space, 1):
            if all(one.grown(space - 1e-6).meet(old) is None for old in self.cuts[cut]):
                yield one

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# devices

def mosfet(sheet, x, y, width, gates, regions, flip=False, reach=None, stubs=(), bar_out=(0, 0), sd=SD):
    """Fingers on one diffusion with the gate bar above it (below when flipped).

    gates: (length, net) from left to right; regions: the nets beside and between them, sd wide.
    reach: {region index: y or (y, ...)} stretches that region's met1 over those heights.
    stubs: [(x, y)] met1 from the gate bar under x to height y.
    bar_out: how far the first and the last bar run past the diffusion.
    """
    assert len(regions) == len(gates) + 1
    top = y + width

    def frame(value):
        return 2 * y + width - value if flip else value

    def draw(layer, x0, a, x1, b, net=None):
        return sheet.rect(layer, x0, frame(a), x1, frame(b), net)

    # diffusion and gates
    edges, cursor = [], x
    for length, _ in gates:
        edges.append((cursor + sd, cursor + sd + length))
        cursor += sd + length
    diff = draw("diff", x, y, cursor + sd, top)
    bar_y0, bar_y1 = top + BAR_GAP, top + BAR_GAP + BAR_H
    for g0, g1 in edges:
        draw("poly", g0, y - ENDCAP, g1, bar_y1)

    # a gate bar for each run of gates on one net
    bars, start = [], 0
    for i in range(1, len(gates) + 1):
        if i == len(gates) or gates[i][1] != gates[start][1]:
            x0, x1 = edges[start][0], edges[i - 1][1]
            if start == 0:
                x0 -= bar_out[0]
            if i == len(gates):
                x1 += bar_out[1]
            if x1 - x0 < BAR_H:
                x0, x1 = (x0 + x1) / 2 - BAR_H / 2, (x0 + x1) / 2 + BAR_H / 2
            draw("poly", x0, bar_y0, x1, bar_y1)
            count = max(1, int((x1 - x0 - 0.2 - 0.17) / 0.34 + 1e-6) + 1)
            first = floor_snap((x0 + x1) / 2 - (count * 0.34 - 0.17) / 2)
            for k in range(count):
                draw("licon", first + k * 0.34, bar_y0 + 0.1, first + k * 0.34 + 0.17, bar_y0 + 0.27)
            last = first + (count - 1) * 0.34 + 0.17
            draw("npc", first - 0.1, bar_y0, last + 0.1, bar_y1)
            bars.append((gates[start][1], draw("li", first - 0.08, bar_y0 + 0.06, last + 0.08, bar_y0 + 0.31, gates[start][1])))
            start = i

    # contact columns
    for k, net in enumerate(regions):
        xc = (x if k == 0 else edges[k - 1][1]) + sd / 2
        count = max(1, int((width - 0.2 - 0.17) / 0.34 + 1e-6) + 1)
        first = floor_snap(y + width / 2 - (count * 0.34 - 0.17) / 2)
        for j in range(count):
            draw("licon", xc - 0.085, first + j * 0.34, xc + 0.085, first + j * 0.34 + 0.17)
        li0, li1 = first - 0.08, first + (count - 1) * 0.34 + 0.17 + 0.08
        draw("li", xc - 0.085, li0, xc + 0.085, li1)
        count = max(1, int((li1 - li0 - 0.17) / 0.36 + 1e-6) + 1)
        start_y = floor_snap((li0 + li1) / 2 - (count * 0.36 - 0.19) / 2)
        for j in range(count):
            draw("mcon", xc - 0.085, start_y + j * 0.36, xc + 0.085, start_y + j * 0.36 + 0.17)
        targets = (reach or {}).get(k, ())
        heights = (frame(start_y - 0.06), frame(start_y + (count - 1) * 0.36 + 0.23),
                   *(targets if isinstance(targets, tuple) else (targets,)))
        sheet.rect("m1", xc - STRIPE / 2, min(heights), xc + STRIPE / 2, max(heights), net)

    for xc, target in stubs:
        net, li = next((net, li) for net, li in bars if li.x0 + 0.145 <= xc + 1e-6 <= li.x1 - 0.145 + 2e-6)
        end = li.y1 if flip else li.y0
        sheet.rect("m1", xc - STRIPE / 2, min(end, target), xc + STRIPE / 2, max(end, target), net)
    return diff


def implant(sheet, box, kind):
    sheet.box("nsdm" if kind == "n" else "psdm", box.grown(0.125))


def tap_strip(sheet, x0, x1, y, net, kind):
    """Substrate (p) or well (n) tie along x, 0.41 um high, with li on it."""
    tap = sheet.rect("tap", x0, y, x1, y + 0.41)
    sheet.box("psdm" if kind == "p" else "nsdm", tap.grown(0.125))
    sheet.cut_array("licon", Box(x0 + 0.1, y + 0.12, x1 - 0.1, y + 0.29), 0.17, 0.17)
    sheet.rect("li", x0 + 0.02, y + 0.04, x1 - 0.02, y + 0.37, net)


def resistor(sheet, x, y, width, length):
    """res_high_po body from y to y + length, licon slots in the heads. Returns the heads.

    Magic reads a head as the poly past the marker plus 0.08 um of the body and wants 2.16 um of
    it, so a head of 2.1 um keeps the extracted l equal to the marker's length.
    """
    sheet.rect("poly", x, y - HEAD, x + width, y + length + HEAD)
    sheet.rect("polyres", x, y, x + width, y + length)
    slots = max(1, int((width - 0.16 - 0.19) / 0.71 + 1e-6) + 1)
    first = floor_snap(x + width / 2 - (slots * 0.71 - 0.52) / 2)
    for k in range(slots):
        sheet.rect("licon", first + k * 0.71, y - 2.0, first + k * 0.71 + 0.19, y)
        sheet.rect("licon", first + k * 0.71, y + length, first + k * 0.71 + 0.19, y + length + 2.0)
    return Box(x, y - HEAD, x + width, y), Box(x, y + length, x + width, y + length + HEAD)


def resistor_marks(sheet, box):
    sheet.box("psdm", box.grown(0.2))
    sheet.box("npc", box.grown(0.2))
    sheet.box("rpm", box.grown(0.3))


def mim(sheet, x, y, width, length, top_net):
    """cap_mim_m3_1: capm on a met3 plate, met4 over it on a via3 array. Returns the met4."""
    sheet.rect("m3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    cap = sheet.rect("capm", x, y, x + width, y + length)
    sheet.cut_array("via3", cap.grown(-0.3), 0.2, 0.6)
    return sheet.rect("m4", x + 0.1, y + 0.1, x + width - 0.1, y + length - 0.1, top_net)


# wiring

def tracks(sheet, nets, y, spans):
    """met2 tracks upward from y, one for each net, each over its own span of x."""
    made = {}
    for k, net in enumerate(nets):
        x0, x1 = spans[net]
        made[net] = sheet.rect("m2", x0, y + k * PITCH, x1, y + k * PITCH + TRACK, net)
    return made


def stack(sheet, net, xc, yc, layers):
    """Pads over one point on each listed layer, for join to put a via between each pair."""
    size = {"m1": 0.32, "m2": 0.5, "m3": 0.6, "m4": 0.6}
    for layer in layers:
        half = size[layer] / 2
        sheet.rect(layer, xc - half, yc - half, xc + half, yc + half, net)


# floor plan, in um from the bottom of the switch row's tracks
CENTRE = 310.5
LEFT, RIGHT = -4.0, 625.0
SIDES = ("p", "n")

SWITCH_TRACKS = ["vdd", "vss", "x_n", "x_p", "f_n", "f_p",
                 "selb4", "selb3", "selb2", "selb1", "selb0", "sel4", "sel3", "sel2", "sel1", "sel0"]
N_STRIP_Y, N_STRIP_W = 10.5, 4.0
PTAP_Y = 15.0
WELL_Y = 15.81
NTAP_Y = 16.11
P_STRIP_Y, P_STRIP_W = 17.02, 8.0
TAP_BAR_Y = 25.95
R1_BODY_Y = 29.1
RAIL_Y = 34.4
B_BOTTOM_Y = 36.0
B_MAIN_Y = 41.4
B_GATE_Y = 49.9
B_CASC_Y = 52.42
B_TOP_Y = 61.4
A_BOTTOM_Y = 70.6

# mirror tracks reach this far either side of the centre, past both ends of the M2 row
REACH = 192.0

MIM_X = {"p": CENTRE - 247.5, "n": CENTRE + 202.5}
MIM_Y = 35.0
RZ_X = {"p": CENTRE - 200.5, "n": CENTRE + 200.15}
RZ_Y = 38.1
RZ_LENGTH = 5.0

# met3 trunks between the blocks run in a channel on each side of the mirrors
CHANNEL = ["vss", "m", "y", "x", "f", "d2", "d3", "d4"]


def channel_x(side, net):
    x = CENTRE - 199.0 + CHANNEL.index(net)
    return x if side == "p" else 2 * CENTRE - x


# R1 string: 17, 7, 10, 14 and 20 units from the centre, taps named as in the schematic
UNIT_W, UNIT_L, SLOT = 4.0, 2.4, 4.5
UNITS = 68
TAPS = {17: "t4", 24: "t3", 34: "t2", 48: "t1", 68: "t0"}
JUMP = 34


def slot_of(side, k):
    """Slot of unit k (1 to 68) of one half: the halves alternate and mirror about the centre."""
    slot = 70 - 2 * k if k <= JUMP else 2 * k
    return slot if side == "p" else 137 - slot


def junction_net(side, j):
    if j == 0:
        return "mid"
    return f"{TAPS[j]}_{side}" if j in TAPS else f"r{j}_{side}"


def draw_r1(sheet):
    """R1 in one row of 138 slots, dummies at the ends. Returns where each tap is met."""
    y0 = R1_BODY_Y
    heads = {}
    for slot in range(138):
        heads[slot] = resistor(sheet, slot * SLOT + (SLOT - UNIT_W) / 2, y0, UNIT_W, UNIT_L)
    margin = (SLOT - UNIT_W) / 2
    resistor_marks(sheet, Box(margin, y0 - HEAD, 138 * SLOT - margin, y0 + UNIT_L + HEAD))

    def level(side, where):
        # jumpers of the p half run 0.5 um from the body, those of the n half 1.5 um
        offset = 0.5 if side == "p" else 1.5
        return y0 - offset if where == "bottom" else y0 + UNIT_L + offset

    # serpentine: junction j is on the bottom heads when even
    ends = {}
    for side in SIDES:
        for k in range(1, UNITS + 1):
            slot = slot_of(side, k)
            for j in (k - 1, k):
                where = "bottom" if j % 2 == 0 else "top"
                sheet.box("li", heads[slot][where == "top"], junction_net(side, j))
                ends.setdefault((side, j), []).append((slot, where))
    ends[("p", 0)] += ends.pop(("n", 0))

    # jumpers
    # Unit 34 of a half ends at the far end of the row and unit 35 starts by the centre. That
    # jump goes on met4, since both met1 levels are taken there and met3 carries the trunks.
    for (side, j), places in ends.items():
        net = junction_net(side, j)
        yc = level(side, places[0][1])
        slots = sorted(slot for slot, _ in places) * (2 if len(places) == 1 else 1)
        if j == JUMP:
            for slot in slots:
                xc = slot * SLOT + SLOT / 2
                sheet.rect("m1", xc - 0.9, yc - 0.16, xc + 0.9, yc + 0.16, net)
                stack(sheet, net, xc, yc, ("m2", "m3", "m4"))
            sheet.rect("m4", slots[0] * SLOT + SLOT / 2 - 0.3, yc - 0.3, slots[1] * SLOT + SLOT / 2 + 0.3, yc + 0.3, net)
        else:
            sheet.rect("m1", slots[0] * SLOT + 0.35, yc - 0.16, slots[1] * SLOT + SLOT - 0.35, yc + 0.16, net)

    # dummies, both heads on the vss rail so that LVS drops them
    for slot in (0, 137):
        for head in heads[slot]:
            sheet.box("li", head, "vss")
        xc = slot * SLOT + SLOT / 2
        sheet.rect("m1", xc - 0.13, y0 - HEAD + 0.3, xc + 0.13, RAIL_Y + 0.41, "vss")

    # vss rail
    tap_strip(sheet, LEFT, RIGHT, RAIL_Y, "vss", "p")
    sheet.rect("m1", LEFT + 0.1, RAIL_Y + 0.045, RIGHT - 0.1, RAIL_Y + 0.365, "vss")
    sheet.rect("m2", LEFT + 0.1, RAIL_Y + 0.045, RIGHT - 0.1, RAIL_Y + 0.365, "vss")

    taps = {}
    for side in SIDES:
        for j, name in TAPS.items():
            slot, where = ends[(side, j)][-1 if j == JUMP else 0]
            taps[f"{name}_{side}"] = (slot, level(side, where))
    return taps


def draw_switches(sheet, taps, track):
    """A tap switch under each tap: nfet strip, substrate and well ties, pfet strip.

    Two force fingers sit in the middle of twelve sense fingers. The nfet's 0.15 um gates are
    spread to the pfet's 0.35 um pitch, so that one met1 column serves a region in both strips.
    """
    regions = ["t", "x", "t", "x", "t", "x", "t", "f", "t", "x", "t", "x", "t", "x", "t"]
    fingers = len(regions) - 1
    length = fingers * 0.35 + len(regions) * SD
    nfet_sd = SD + 0.35 - 0.15
    for name, (slot, level_y) in taps.items():
        tap, side = name.split("_")
        code = tap[1]
        xc = slot * SLOT + SLOT / 2
        x0 = xc - length / 2
        nets = [{"f": f"f_{side}", "t": name, "x": f"x_{side}"}[r] for r in regions]
        reach = {k: (TAP_BAR_Y + 0.32 if net == name else track[net].y0) for k, net in enumerate(nets)}
        mosfet(sheet, x0 + (SD - nfet_sd) / 2, N_STRIP_Y, N_STRIP_W, [(0.15, f"sel{code}")] * fingers, nets,
               flip=True, reach=reach, stubs=[(x0 - 0.45, track[f"sel{code}"].y0)], bar_out=(1.2, 0), sd=nfet_sd)
        mosfet(sheet, x0, P_STRIP_Y, P_STRIP_W, [(0.35, f"selb{code}")] * fingers, nets, reach=reach,
               bar_out=(0, 1.2))

        # selb runs down past both strips on the right
        stub_x = x0 + length + 0.45
        sheet.rect("m1", stub_x - STRIPE / 2, track[f"selb{code}"].y0, stub_x + STRIPE / 2,
                   P_STRIP_Y + P_STRIP_W + BAR_GAP + 0.31, f"selb{code}")

        # tap bar, and the drop from R1
        sheet.rect("m1", x0 + SD / 2 - 0.13, TAP_BAR_Y, x0 + length - SD / 2 + 0.13, TAP_BAR_Y + 0.32, name)
        sheet.rect("m2", xc - 0.16, TAP_BAR_Y, xc + 0.16, level_y + 0.16, name)

    # implants, ties and well along the row
    sheet.rect("nsdm", LEFT, N_STRIP_Y - 0.125, RIGHT, N_STRIP_Y + N_STRIP_W + 0.125)
    sheet.rect("psdm", LEFT, P_STRIP_Y - 0.125, RIGHT, P_STRIP_Y + P_STRIP_W + 0.125)
    tap_strip(sheet, LEFT + 0.4, RIGHT - 0.4, PTAP_Y, "vss", "p")
    tap_strip(sheet, LEFT + 0.4, RIGHT - 0.4, NTAP_Y, "vdd", "n")
    well_top = P_STRIP_Y + P_STRIP_W + BAR_GAP + BAR_H + 0.2
    sheet.rect("nwell", LEFT + 0.1, WELL_Y, RIGHT - 0.1, well_top)
    sheet.rect("lvtn", LEFT + 0.1, N_STRIP_Y - BAR_GAP - BAR_H - 0.3, RIGHT - 0.1, well_top)
    for x in (LEFT + 1.0, RIGHT - 1.0):
        sheet.rect("m1", x - 0.13, track["vss"].y0, x + 0.13, PTAP_Y + 0.37, "vss")
    for x in (LEFT + 2.0, RIGHT - 2.0):
        sheet.rect("m1", x - 0.13, track["vdd"].y0, x + 0.13, NTAP_Y + 0.37, "vdd")


def draw_mirrors(sheet):
    """M2, M3 and M4 of both halves in one common-centroid row, their cascodes in a row above."""
    # The left half holds each M2 and M3 group four times about its own centre, and the right
    # half is its mirror with the sides swapped, so all eight groups share the row's centroid.
    left = ["p2", "n3", "p3", "n2", "n2", "p3", "n3", "p2"] * 2
    swap = {"p": "n", "n": "p"}
    order = ["D", *left, "p4", "n4", *(swap[unit[0]] + unit[1] for unit in reversed(left)), "D"]
    bottom_nets = ["vss", "d2_p", "d2_n", "d3_p", "d3_n", "d4_p", "d4_n"]
    gate_nets = ["yg_p", "yg_n", "vbn"]
    top_nets = ["f_p", "f_n", "sum_p", "sum_n", "rep_p", "rep_n", "d2_p", "d2_n", "d3_p", "d3_n", "d4_p", "d4_n", "vss"]

    def span(net):
        if net == "vss":
            return channel_x("p", "vss") - 0.3, channel_x("n", "vss") + 0.3
        if net in gate_nets or net.startswith(("sum", "rep")):
            return CENTRE - REACH, CENTRE + REACH
        key, side = net.split("_")
        edge = channel_x(side, key)
        if side == "p":
            return (MIM_X["p"] + 44.8 if key == "f" else edge - 0.3), CENTRE + REACH
        return CENTRE - REACH, (MIM_X["n"] + 0.2 if key == "f" else edge + 0.3)

    bottom = tracks(sheet, bottom_nets, B_BOTTOM_Y, {net: span(net) for net in bottom_nets})
    gate = tracks(sheet, gate_nets, B_GATE_Y, {net: span(net) for net in gate_nets})
    top = tracks(sheet, top_nets, B_TOP_Y, {net: span(net) for net in top_nets})
    for net in gate_nets + ["sum_p", "sum_n", "rep_p", "rep_n"]:
        box = gate.get(net) or top.get(net)
        sheet.label("m2", net, box.x0 + 0.3, box.yc)

    # main row, two fingers a device, sources shared
    gates, regions = [], ["vss"]
    for unit in order:
        dummy = unit == "D"
        gates += [(5.0, "vss" if dummy else f"yg_{unit[0]}")] * 2
        regions += ["vss" if dummy else f"d{unit[1]}_{unit[0]}", "vss"]
    length = len(gates) * 5.0 + len(regions) * SD
    x0 = CENTRE - length / 2
    reach = {k: bottom[net].y0 for k, net in enumerate(regions)}
    for k in (1, len(regions) - 2):
        reach[k] = (bottom["vss"].y0, B_MAIN_Y + 7.5 + BAR_GAP + BAR_H)
    stubs = [(x0 + SD + k * (5.0 + SD) + 2.5, gate[net].y1) for k, (_, net) in enumerate(gates) if k % 2 == 0 and net != "vss"]
    diff = mosfet(sheet, x0, B_MAIN_Y, 7.5, gates, regions, reach=reach, stubs=stubs)
    implant(sheet, diff, "n")
    tap_strip(sheet, x0 - 0.5, x0 + length + 0.5, B_MAIN_Y - 1.1, "vss", "p")

    # cascodes, gate bar below
    islands = ["D", "2p", "3n", "4p", "4n", "3p", "2n", "D"]
    outputs = {"2": "f", "3": "sum", "4": "rep"}
    parts = []
    for island in islands:
        if island == "D":
            parts.append(([(0.5, "vss")] * 2, ["vss"] * 3))
            continue
        copy, side = island
        fingers = 2 if copy == "4" else 16
        source, drain = f"d{copy}_{side}", f"{outputs[copy]}_{side}"
        parts.append(([(0.5, "vbn")] * fingers, [source, drain] * (fingers // 2) + [source]))
    widths = [len(g) * 0.5 + len(r) * SD for g, r in parts]
    x = first_x = CENTRE - (sum(widths) + 1.0 * (len(parts) - 1)) / 2
    for (gates, regions), width in zip(parts, widths):
        reach = {k: top[net].y1 for k, net in enumerate(regions)}
        stubs = []
        if gates[0][1] == "vss":
            reach[1] = (top["vss"].y1, B_CASC_Y - BAR_GAP - BAR_H)
        else:
            stubs = [(x + width / 2, gate["vbn"].y0)]
        mosfet(sheet, x, B_CASC_Y, 7.5, gates, regions, flip=True, reach=reach, stubs=stubs)
        x += width + 1.0
    implant(sheet, Box(first_x, B_CASC_Y, x - 1.0, B_CASC_Y + 7.5), "n")
    tap_strip(sheet, first_x - 0.5, x - 0.5, B_CASC_Y + 8.2, "vss", "p")
    sheet.rect("lvtn", x0 - 0.6, B_MAIN_Y - 0.5, x0 + length + 0.6, B_CASC_Y + 8.0)
    return bottom, top


def draw_compensation(sheet, side, top):
    """Miller capacitor and its zero-nulling resistor beside the mirrors of one half."""
    plate = mim(sheet, MIM_X[side], MIM_Y, 45.0, 45.0, f"cz_{side}")
    f_track = top[f"f_{side}"]
    tab_x = MIM_X[side] + 45.0 if side == "p" else MIM_X[side] - 0.9
    sheet.rect("m3", tab_x, f_track.y0 - 0.3, tab_x + 0.9, f_track.y1 + 0.3, f"f_{side}")

    # Rz stands 2 um off the capacitor: Magic wants unrelated met3 1.34 um from capm.
    bottom_head, top_head = resistor(sheet, RZ_X[side], RZ_Y, 0.35, RZ_LENGTH)
    resistor_marks(sheet, Box(RZ_X[side] - 0.3, RZ_Y - HEAD, RZ_X[side] + 0.65, RZ_Y + RZ_LENGTH + HEAD))
    xc = RZ_X[side] + 0.175
    sheet.box("li", bottom_head, f"cz_{side}")
    sheet.box("li", top_head, f"y_{side}")

    yc = bottom_head.yc
    sheet.rect("m1", xc - 0.16, yc - 0.5, xc + 0.16, yc + 0.5, f"cz_{side}")
    stack(sheet, f"cz_{side}", xc, yc, ("m2", "m3", "m4"))
    inner = plate.x1 - 0.5 if side == "p" else plate.x0 + 0.5
    sheet.rect("m4", min(inner, xc), yc - 0.3, max(inner, xc), yc + 0.3, f"cz_{side}")

    yc = top_head.y1 - 0.4
    sheet.rect("m1", xc - 0.16, yc - 0.5, xc + 0.16, yc + 0.5, f"y_{side}")
    trunk_x = channel_x(side, "y")
    sheet.rect("m2", min(xc, trunk_x) - 0.25, yc - 0.16, max(xc, trunk_x) + 0.25, yc + 0.16, f"y_{side}")


def draw_pair(sheet):
    """M1 with its cascode halves, ABBA over BAAB, each group in a well on its own x."""
    unit_gates = [0.35] * 4 + [4.0] * 4 + [0.35] * 4
    unit_regions = ["m", "y", "m", "y", "m", "x", "m", "x", "m", "y", "m", "y", "m"]
    unit_len = sum(unit_gates) + 13 * SD
    dummy_len = 0.7 + 3 * SD
    nets = ["x_p", "x_n", "m_p", "m_n", "y_p", "y_n"]

    def span(net):
        key, side = net.split("_")
        edge = channel_x(side, key)
        return (edge - 0.3, CENTRE + 55.0) if side == "p" else (CENTRE - 55.0, edge + 0.3)

    row1_y = A_BOTTOM_Y + 6 * PITCH + 1.2
    gate_y = row1_y + 6.25 + BAR_GAP + BAR_H + 0.8
    row2_y = gate_y + PITCH + TRACK + 0.8 + BAR_H + BAR_GAP
    low = tracks(sheet, nets, A_BOTTOM_Y, {net: span(net) for net in nets})
    gate = tracks(sheet, ["inp", "inn"], gate_y, {net: (CENTRE - 55.0, CENTRE + 55.0) for net in ("inp", "inn")})
    high = tracks(sheet, nets, row2_y + 6.25 + 1.2, {net: span(net) for net in nets})
    for net in ("inp", "inn"):
        sheet.label("m2", net, gate[net].x0 + 0.3, gate[net].yc)
    for net in ("x_p", "x_n", "y_p", "y_n"):
        sheet.label("m2", net, high[net].x0 + 0.3 if net.endswith("n") else high[net].x1 - 0.3, high[net].yc)

    # Row one's gate stubs rise from the sixth gate and row two's fall from the seventh, so
    # that they pass each other between the two gate tracks.
    total = 2 * dummy_len + 4 * unit_len + 3 * 0.6 + 2 * 2.5
    for y, flip, order, band, stub_gate in ((row1_y, False, "pnnp", low, 5), (row2_y, True, "nppn", high, 6)):
        x = CENTRE - total / 2
        groups = [[(order[0], True), (order[0], False)], [(order[1], False), (order[2], False)],
                  [(order[3], False), (order[3], True)]]
        for group in groups:
            side = group[0][0]
            start = x
            for k, (_, dummy) in enumerate(group):
                x += 0.6 if k else 0
                if dummy:
                    # all terminals on x, so that LVS drops it
                    far = band[f"x_{side}"].y1 if flip else band[f"x_{side}"].y0
                    bar_edge = y - BAR_GAP - BAR_H if flip else y + 6.25 + BAR_GAP + BAR_H
                    mosfet(sheet, x, y, 6.25, [(0.35, f"x_{side}")] * 2, [f"x_{side}"] * 3, flip=flip,
                           reach={0: far, 1: (far, bar_edge), 2: far})
                    x += dummy_len
                    continue
                regions = [f"{r}_{side}" for r in unit_regions]
                reach = {k: (band[net].y1 if flip else band[net].y0) for k, net in enumerate(regions)}
                net = f"in{side}"
                gate_x = x + SD + sum(unit_gates[:stub_gate]) + stub_gate * SD + unit_gates[stub_gate] / 2
                mosfet(sheet, x, y, 6.25, [(length, net) for length in unit_gates], regions, flip=flip,
                       reach=reach, stubs=[(gate_x, gate[net].y0 if flip else gate[net].y1)])
                x += unit_len
            ntap_y = y + 6.25 + 0.6 if flip else y - 1.01
            tap_strip(sheet, start, x, ntap_y, f"x_{side}", "n")
            implant(sheet, Box(start, y, x, y + 6.25), "p")
            well_low = y - BAR_GAP - BAR_H - 0.2 if flip else ntap_y - 0.3
            well_high = ntap_y + 0.71 if flip else y + 6.25 + BAR_GAP + BAR_H + 0.2
            sheet.rect("nwell", start - 0.5, well_low, x + 0.5, well_high)
            x += 2.5
    sheet.rect("lvtn", CENTRE - total / 2 - 0.6, row1_y - 0.5, CENTRE + total / 2 + 0.6, row2_y + 6.75)
    return low, high


def draw(path):
    sheet = Sheet("diam_gm_core")

    switch_tracks = tracks(sheet, SWITCH_TRACKS, 0.0, {net: (LEFT, RIGHT) for net in SWITCH_TRACKS})
    for net in SWITCH_TRACKS:
        sheet.label("m2", net, LEFT + 0.3, switch_tracks[net].yc)
    draw_switches(sheet, draw_r1(sheet), switch_tracks)
    bottom, top = draw_mirrors(sheet)
    for side in SIDES:
        draw_compensation(sheet, side, top)
    low, high = draw_pair(sheet)

    # trunks
    for side in SIDES:
        spans = {
            "m": (low[f"m_{side}"].y0, high[f"m_{side}"].y1),
            "y": (RZ_Y + RZ_LENGTH, high[f"y_{side}"].y1),
            "x": (switch_tracks[f"x_{side}"].y0, high[f"x_{side}"].y1),
            "f": (switch_tracks[f"f_{side}"].y0, top[f"f_{side}"].y1),
            **{key: (bottom[f"{key}_{side}"].y0, top[f"{key}_{side}"].y1) for key in ("d2", "d3", "d4")},
        }
        if side == "p":
            spans["vss"] = (switch_tracks["vss"].y0, top["vss"].y1)
        for key, (y0, y1) in spans.items():
            x = channel_x(side, key)
            sheet.rect("m3", x - TRUNK / 2, y0, x + TRUNK / 2, y1, "vss" if key == "vss" else f"{key}_{side}")

    for pair in (("li", "m1"), ("m1", "m2"), ("m2", "m3"), ("m3", "m4")):
        sheet.join(*pair)
    sheet.write(path)


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(png), 1400, 400)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw diam_gm_core.")
    parser.add_argument("gds", nargs="?", default="build/layout/diam_gm_core.gds")
    parser.add_argument("--png", help="also render the cell to this PNG")
    arguments = parser.parse_args()
    draw(arguments.gds)
    if arguments.png:
        render(arguments.gds, arguments.png)
