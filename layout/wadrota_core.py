#!/usr/bin/env python3
"""Wadrota core layout"""

import math
import sys
from pathlib import Path

import klayout.db as db

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "layout" / "wadrota_core.gds"
TOP = "wadrota_core"

# device sizes, as in cells/wadrota_core.spice and cells/wadrota_bank.spice
PAIR_W = 36.0
PAIR_L = 0.15
PAIR_NF = 6
INJ_W = 60.0
INJ_L = 0.15
INJ_NF = 10
TAIL_W = 220.0
TAIL_L = 0.5
TAIL_NF = 22
UNIT_W = 2.0
SWITCH_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
SWITCH_L = 0.15
BIT_SWITCH = {0: (5.8, 1), 1: (12.9, 3), 2: (27.0, 5), 3: (57.2, 11), 4: (120.7, 17)}
DIR_SWITCH = (36.05, 7)
PULL_W = 0.42
PULL_L = 0.15
PARK_W = 1.0
PARK_L = 0.35
PARK_BODY = 10.0
PARK_SEGMENTS = 4
LOW_BODY = 7.0
MID_CAP = (3.0, 4.0)
MIM_UNIT = 3.0
MIM_FIXED = 11.5
MIM_HALF = 5.0
MIM_DIR = 7.0
BITS = 5

# floorplan
SD = 0.29
TANK_X = (7.5, 10.5)
BUS_SPACE = 0.4
BUS = [
    ("tune4", 0.5), ("tune2", 0.5), ("tune0", 0.5), ("vdd", 0.8), ("mid", 0.5), ("inj", 0.5),
    ("vss", 0.8), ("nbias", 0.5), ("dir", 0.5), ("tune1", 0.5), ("tune3", 0.5),
]
PORTS = ["outp", "outn", "inj", "nbias", "tune4", "tune3", "tune2", "tune1", "tune0", "dir", "vdd", "vss"]
RING_TAP = 0.5
RING_GAP = 1.0
BAND_GAP = 1.6
UNIT_SPACE = 1.0
UNIT_COLUMNS = 4
PLATE_MARGIN = 0.3
PULL_DEPTH = 3.7
PARK_PITCH = 0.6
MIM_GAP = 1.1
FEED_W = 6.0
FEED_LANDING = 5.5
VSS_BAND = 3.1
INJ_BAND = 1.735
DRAIN_BAND = 1.96

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
}
PINS = {"m3": ((70, 16), (70, 5)), "m5": ((72, 16), (72, 5))}

# cut size and spacing
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2), "via4": (0.8, 0.8),
}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
STACK_CUT = {"m1": "mcon", "m2": "via1", "m3": "via2", "m4": "via3", "m5": "via4"}
STACK_INSET = {"mcon": 0.06, "via1": 0.085, "via2": 0.085, "via3": 0.09, "via4": 0.31}

GRID = 0.005


def snap(value):
    """Nearest point of the manufacturing grid, the same for +x and -x."""
    steps = math.floor(abs(value) / GRID + 0.5)
    return math.copysign(steps * GRID, value)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def pair(self, layer, x0, y0, x1, y1):
        """A box and its mirror image across the axis."""
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, -x1, y0, -x0, y1)

    def pair_cuts(self, layer, x0, y0, x1, y1, keepout=()):
        """Cuts in a box and in its mirror image; keepout boxes are given on the right."""
        drawn = self.cuts(layer, x0, y0, x1, y1, keepout=keepout)
        mirrored = [(-kx1, ky0, -kx0, ky1) for kx0, ky0, kx1, ky1 in keepout]
        self.cuts(layer, -x1, y0, -x0, y1, keepout=mirrored)
        return drawn

    def cuts(self, layer, x0, y0, x1, y1, size=None, space=None, keepout=()):
        """Centred array of square cuts inside a box; the box already holds the enclosures.

        Cuts that would touch a keepout box are left out. Returns the cuts drawn.
        """
        size = size or CUTS[layer][0]
        space = space or CUTS[layer][1]
        width, height = x1 - x0, y1 - y0
        if width < size - 1e-6 or height < size - 1e-6:
            raise ValueError(f"no room for {layer} in ({x0:.3f}, {y0:.3f}) ({x1:.3f}, {y1:.3f})")
        columns = int((width + space + 1e-6) // (size + space))
        rows = int((height + space + 1e-6) // (size + space))
        left = snap((x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2)
        bottom = snap((y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2)
        drawn = []
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                if any(x < kx1 and x + size > kx0 and y < ky1 and y + size > ky0 for kx0, ky0, kx1, ky1 in keepout):
                    continue
                self.box(layer, x, y, x + size, y + size)
                drawn.append((x, y, x + size, y + size))
        return drawn

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal on every level from low to high over one box, with cuts between."""
        levels = METALS[METALS.index(low): METALS.index(high) + 1]
        for metal in levels:
            self.box(metal, x0, y0, x1, y1)
        for metal in levels[1:]:
            cut = STACK_CUT[metal]
            inset = STACK_INSET[cut]
            self.cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    def label(self, metal, net, x0, y0, x1, y1):
        pin, text = PINS[metal]
        self.cell.shapes(self.layout.layer(*pin)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        self.cell.shapes(self.layout.layer(*text)).insert(
            db.DText(net, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))
        )


class Row:
    """One MOS finger row: fingers run vertically, source and drain regions alternate."""

    def __init__(self, left, bottom, width, length, nets):
        self.bottom = bottom
        self.top = bottom + width
        self.nets = nets
        self.regions = []
        self.gates = []
        x = left
        for index in range(len(nets)):
            self.regions.append((x, x + SD))
            x += SD
            if index < len(nets) - 1:
                self.gates.append((x, x + length))
                x += length
        self.left = left
        self.right = x

    @classmethod
    def centred(cls, bottom, width, length, nets):
        fingers = len(nets) - 1
        span = len(nets) * SD + fingers * length
        return cls(snap(-span / 2), bottom, width, length, nets)

    def draw(self, canvas, implant="nsdm", low=0.13, high=0.13):
        """Diffusion, implant, gates from low under to high over, and contacted strips to metal 1."""
        canvas.box("diff", self.left, self.bottom, self.right, self.top)
        canvas.box(implant, self.left - 0.125, self.bottom - 0.125, self.right + 0.125, self.top + 0.125)
        for x0, x1 in self.gates:
            canvas.box("poly", x0, self.bottom - low, x1, self.top + high)
        for x0, x1 in self.regions:
            self.strip(canvas, x0, x1)

    def strip(self, canvas, x0, x1):
        width = self.top - self.bottom
        end = 0.04 if width > 1.0 else snap((width - 0.33) / 2)
        canvas.cuts("licon", x0 + 0.06, self.bottom + end + 0.08, x1 - 0.06, self.top - end - 0.08)
        canvas.box("li", x0 + 0.06, self.bottom + end, x1 - 0.06, self.top - end)
        canvas.cuts("mcon", x0 + 0.06, self.bottom + end + 0.06, x1 - 0.06, self.top - end - 0.06)
        canvas.box("m1", x0 + 0.015, self.bottom + end - 0.02, x1 - 0.015, self.top - end + 0.02)

    def strap(self, canvas, net, y0, y1, left=None, right=None):
        """Metal 2 strap across the row, with vias from the strips of its net."""
        left = self.left if left is None else left
        right = self.right if right is None else right
        canvas.box("m2", left, y0, right, y1)
        for (x0, x1), region_net in zip(self.regions, self.nets):
            if region_net == net:
                canvas.cuts("via1", x0 + 0.07, y0 + 0.085, x1 - 0.07, y1 - 0.085)


def poly_contact(canvas, x0, y0, x1, y1):
    """Poly pad with one licon, its npc and a local interconnect pad."""
    canvas.box("poly", x0, y0, x1, y1)
    cx, cy = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
    canvas.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    canvas.box("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
    canvas.box("li", cx - 0.165, cy - 0.165, cx + 0.165, cy + 0.165)
    return cx, cy


def li_to_m1(canvas, cx, cy):
    """mcon and a metal 1 pad over a local interconnect pad centred at (cx, cy)."""
    canvas.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    canvas.box("m1", cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)


def m1_up(canvas, cx, cy, high):
    """Via stack from a metal 1 pad at (cx, cy) up to metal 2 or metal 3."""
    canvas.box("via1", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
    canvas.box("m2", cx - 0.23, cy - 0.23, cx + 0.23, cy + 0.23)
    if high == "m3":
        canvas.box("via2", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
        canvas.box("m3", cx - 0.25, cy - 0.25, cx + 0.25, cy + 0.25)


def guard_ring(canvas, x0, y0, x1, y1):
    """P-tap ring on vss, the box being its outer edge."""
    w = RING_TAP
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        canvas.box("tap", sx0, sy0, sx1, sy1)
        canvas.box("li", sx0, sy0, sx1, sy1)
        canvas.box("m1", sx0, sy0, sx1, sy1)
    canvas.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    canvas.box("psdm", x0 - 0.125, y1 - w - 0.125, x1 + 0.125, y1 + 0.125)
    canvas.box("psdm", x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y1 + 0.125)
    canvas.box("psdm", x1 - w - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    inset = 0.165
    for layer in ("licon", "mcon"):
        canvas.cuts(layer, x0 + inset, y0 + inset, x1 - inset, y0 + w - inset)
        canvas.cuts(layer, x0 + inset, y1 - w + inset, x1 - inset, y1 - inset)
        canvas.cuts(layer, x0 + inset, y0 + w + 0.3, x0 + w - inset, y1 - w - 0.3)
        canvas.cuts(layer, x1 - w + inset, y0 + w + 0.3, x1 - inset, y1 - w - 0.3)


def bus_lines():
    """x extent of each bus line, centred on the axis."""
    total = sum(width for _, width in BUS) + BUS_SPACE * (len(BUS) - 1)
    x = snap(-total / 2)
    lines = {}
    for net, width in BUS:
        lines[net] = (x, x + width)
        x += width + BUS_SPACE
    return lines, snap(total / 2)


def pair_nets():
    """Source and drain nets of the interdigitated pair, dummies included.

    Fingers go in twos, p p n n p p n n ..., so the row mirrored across the axis, with
    outp and outn exchanged, is the same row.
    """
    if PAIR_NF % 2:
        raise ValueError("the pair is drawn in finger couples, so PAIR_NF must be even")
    nets = ["cs", "cs"]
    for group in range(PAIR_NF):
        nets += ["outp" if group % 2 == 0 else "outn", "cs"]
    return nets + ["cs"]


def strap_bands(bottom, width, count, gap=0.3, inset=0.075):
    """Equal metal 2 bands across a row, bottom to top."""
    height = snap((width - 2 * inset - (count - 1) * gap) / count)
    return [(bottom + inset + i * (height + gap), bottom + inset + i * (height + gap) + height) for i in range(count)]


def dummy_pad(canvas, row, index, low):
    """Poly pad on an end dummy's gate, tied to the region outside it.

    The outer region carries the net of the region inside, so the dummy has every
    terminal but its body on one net and LVS drops it.
    """
    x0, x1 = row.gates[index]
    outer = row.regions[0] if index == 0 else row.regions[-1]
    if x1 - x0 >= 0.35:
        pad = (x0, x1)
    else:
        pad = (x0 - 0.2, x1) if index == 0 else (x0, x1 + 0.2)
    y0, y1 = (row.bottom - 0.47, row.bottom - 0.12) if low else (row.top + 0.12, row.top + 0.47)
    canvas.box("poly", x0, min(y0, row.bottom), x1, max(y1, row.top))
    cx, cy = poly_contact(canvas, pad[0], y0, pad[1], y1)
    strip = (outer[0] + 0.06, outer[1] - 0.06)
    canvas.box("li", min(strip[0], cx), cy - 0.165, max(strip[1], cx), cy + 0.165)
    if low:
        canvas.box("li", strip[0], cy, strip[1], row.bottom + 0.1)
    else:
        canvas.box("li", strip[0], row.top - 0.1, strip[1], cy)


def gate_bar(canvas, row, low, contacts=()):
    """Poly bar joining every active gate, with licons, local interconnect and npc along it.

    Metal 1 landings go at the x positions in contacts.
    """
    x0 = row.gates[1][0]
    x1 = row.gates[-2][1]
    y0, y1 = (row.bottom - 0.47, row.bottom - 0.12) if low else (row.top + 0.12, row.top + 0.47)
    canvas.box("poly", x0, y0, x1, y1)
    for gx0, gx1 in row.gates[1:-1]:
        canvas.box("poly", gx0, min(y0, row.bottom), gx1, max(y1, row.top))
    cy = snap((y0 + y1) / 2)
    canvas.cuts("licon", x0 + 0.13, cy - 0.085, x1 - 0.13, cy + 0.085)
    canvas.box("li", x0 + 0.05, y0 + 0.02, x1 - 0.05, y1 - 0.02)
    canvas.box("npc", row.left - 0.1, cy - 0.185, row.right + 0.1, cy + 0.185)
    for x in contacts:
        li_to_m1(canvas, x, cy)
    return cy


def bands(bottom, heights, gap=0.3, inset=0.075):
    """Metal 2 bands of the given heights across a row, bottom to top."""
    spans = []
    y = bottom + inset
    for height in heights:
        spans.append((snap(y), snap(y + height)))
        y += height + gap
    return spans


def gate_bars(canvas, row):
    """Poly bars on every active gate at both ends, each strapped on metal 1; returns their heights."""
    x0, x1 = row.gates[1][0], row.gates[-2][1]
    for gx0, gx1 in row.gates[1:-1]:
        canvas.box("poly", gx0, row.bottom - 0.47, gx1, row.top + 0.47)
    heights = []
    for y0, y1 in ((row.bottom - 0.47, row.bottom - 0.12), (row.top + 0.12, row.top + 0.47)):
        cy = snap((y0 + y1) / 2)
        canvas.box("poly", x0, y0, x1, y1)
        canvas.cuts("licon", x0 + 0.13, cy - 0.085, x1 - 0.13, cy + 0.085)
        canvas.box("li", x0 + 0.05, y0 + 0.02, x1 - 0.05, y1 - 0.02)
        canvas.box("npc", row.left - 0.1, cy - 0.185, row.right + 0.1, cy + 0.185)
        canvas.cuts("mcon", x0 + 0.13, cy - 0.085, x1 - 0.13, cy + 0.085)
        canvas.box("m1", x0 + 0.07, cy - 0.145, x1 - 0.07, cy + 0.145)
        heights.append(cy)
    return heights


def couple_pad(canvas, x0, x1, edge, up):
    """Poly pad bridging a gate couple beyond the diffusion edge, with two licons to a metal 1 pad.

    Returns the pad's centre x and the metal 1 span.
    """
    sign = 1 if up else -1
    cx = snap((x0 + x1) / 2)

    def span(near, far):
        return sorted((edge + sign * near, edge + sign * far))

    poly, licon, li, mcon, metal = span(0.1, 0.79), span(0.2, 0.71), span(0.14, 0.79), span(0.19, 0.72), span(0.13, 0.78)
    canvas.box("poly", x0, poly[0], x1, poly[1])
    canvas.cuts("licon", cx - 0.085, licon[0], cx + 0.085, licon[1])
    canvas.box("li", cx - 0.165, li[0], cx + 0.165, li[1])
    canvas.cuts("mcon", cx - 0.085, mcon[0], cx + 0.085, mcon[1])
    canvas.box("m1", cx - 0.16, metal[0], cx + 0.16, metal[1])
    return cx, metal


def draw_pair_block(canvas, base, bus):
    """Tail reference, tail, injection switch and pair inside one p-tap ring.

    Returns the ring's top, the height where each bus line ends, and the parts that
    carry the tail current, for the current and resistance table.
    """
    half = max(x for line in bus.values() for x in line)
    nbias_x = snap(sum(bus["nbias"]) / 2)
    vss_x = bus["vss"]
    riser = (half + 0.5, half + 1.3)
    cs_riser = (half - 1.1, half + 0.1)
    vss_pad = (snap(max(-bus["inj"][0], bus["nbias"][1]) + 0.4), FEED_LANDING + 1.1)

    # draw the tail's reference unit on the axis, its gate pad below
    unit = Row.centred(snap(base + RING_TAP + RING_GAP + 0.5), UNIT_W, TAIL_L, ["vss", "nbias"])
    unit.draw(canvas, low=0.5, high=0.13)
    gx0, gx1 = unit.gates[0]
    pad_x, pad_y = poly_contact(canvas, gx0, unit.bottom - 0.5, gx1, unit.bottom - 0.15)
    drain = unit.regions[1]
    canvas.box("li", pad_x - 0.165, pad_y - 0.165, drain[1] - 0.06, pad_y + 0.165)
    canvas.box("li", drain[0] + 0.06, pad_y, drain[1] - 0.06, unit.bottom + 0.1)
    tap_y = snap(unit.bottom + UNIT_W / 2)
    canvas.box("m1", drain[0] + 0.015, tap_y - 0.2, nbias_x + 0.25, tap_y + 0.2)
    m1_up(canvas, nbias_x, tap_y, "m3")

    # place the tail row above it
    nets = ["vss"] + ["vss" if i % 2 == 0 else "tail" for i in range(TAIL_NF + 1)] + ["vss"]
    tail = Row.centred(snap(unit.top + 0.7), TAIL_W / TAIL_NF, TAIL_L, nets)
    tail.draw(canvas, low=0.13, high=0.47)
    bar_y = gate_bar(canvas, tail, low=False, contacts=[nbias_x])
    m1_up(canvas, nbias_x, bar_y, "m3")
    dummy_pad(canvas, tail, 0, False)
    dummy_pad(canvas, tail, len(tail.gates) - 1, False)
    ring_in = snap(-tail.left + RING_GAP)
    ring_out = ring_in + RING_TAP

    # strap the sources low and the drains high
    vss_band = (snap(tail.bottom + 0.05), snap(tail.bottom + 0.05 + VSS_BAND))
    tail_band = (snap(vss_band[1] + 0.4), snap(tail.top - 0.25))
    tail.strap(canvas, "vss", *vss_band, -ring_out + 0.05, ring_out - 0.05)
    tail.strap(canvas, "tail", *tail_band)
    for sign in (-1, 1):
        x = sign * (ring_in + RING_TAP / 2)
        canvas.cuts("via1", x - 0.075, vss_band[0] + 0.085, x + 0.075, vss_band[1] - 0.085)

    # tie the unit's source into the source band
    source = unit.regions[0]
    canvas.cuts("via1", source[0] + 0.07, unit.bottom + 0.1, source[1] - 0.07, unit.top - 0.1)
    canvas.box("m2", source[0] - 0.015, unit.bottom + 0.05, source[1] + 0.015, vss_band[0] + 0.5)

    # land the metal 5 feed on the source band through metal 4 and two metal 3 pads
    canvas.box("m5", -FEED_LANDING, vss_band[0], FEED_LANDING, vss_band[1])
    canvas.cuts("via4", -FEED_LANDING + 0.31, vss_band[0] + 0.31, FEED_LANDING - 0.31, vss_band[1] - 0.31)
    canvas.box("m4", -vss_pad[1], vss_band[0], vss_pad[1], vss_band[1])
    canvas.pair("m3", vss_pad[0], vss_band[0], vss_pad[1], vss_band[1])
    for cut in ("via2", "via3"):
        canvas.pair_cuts(cut, vss_pad[0] + 0.09, vss_band[0] + 0.09, vss_pad[1] - 0.09, vss_band[1] - 0.09)
    canvas.cuts("via2", vss_x[0] + 0.09, vss_band[0] + 0.09, vss_x[1] - 0.09, vss_band[1] - 0.09)

    # place the injection switch above the tail, gates contacted at both ends
    nets = ["tail", "tail"] + ["cs" if i % 2 == 0 else "tail" for i in range(INJ_NF)] + ["tail"]
    inj = Row.centred(snap(tail.top + 1.97), INJ_W / INJ_NF, INJ_L, nets)
    inj.draw(canvas, low=0.13, high=0.13)
    canvas.box("lvtn", inj.left - 0.18, inj.bottom - 0.18, inj.right + 0.18, inj.top + 0.18)
    dummy_pad(canvas, inj, 0, True)
    dummy_pad(canvas, inj, len(inj.gates) - 1, True)
    bar_low, bar_high = gate_bars(canvas, inj)

    # land the injection line on the lower gate bar and run it on over the switch to the upper
    # Metal 3 over the switch keeps the join off the substrate, where metal 1 around the
    # row's ends loaded the line with 3 fF more.
    landing = (bus["inj"][0] - 0.5, bar_low - 0.75, bus["inj"][1] + 0.5, bar_low + 0.145)
    upper = (bus["inj"][0] - 0.1, bar_high - 0.145, bus["inj"][1] + 0.1, bar_high + 0.255)
    for x0, y0, x1, y1 in (landing, upper):
        for metal in ("m1", "m2", "m3"):
            canvas.box(metal, x0, y0, x1, y1)
        for cut in ("via1", "via2"):
            canvas.cuts(cut, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)
    canvas.box("m3", bus["inj"][0], landing[3], bus["inj"][1], upper[1])

    # strap the switch: tail at both ends, the common source in the middle
    low_tail, inj_cs, high_tail = bands(inj.bottom, [INJ_BAND] * 3, inset=0.1)
    for band in (low_tail, high_tail):
        inj.strap(canvas, "tail", *band, -riser[1] - 0.1, riser[1] + 0.1)
        canvas.pair_cuts("via2", riser[0] + 0.09, band[0] + 0.09, riser[1] - 0.09, band[1] - 0.09)
    inj.strap(canvas, "cs", *inj_cs, -cs_riser[1] - 0.1, cs_riser[1] + 0.1)
    canvas.pair_cuts("via2", cs_riser[0] + 0.09, inj_cs[0] + 0.09, cs_riser[1] - 0.09, inj_cs[1] - 0.09)

    # join the tail node on metal 3
    canvas.pair_cuts("via2", riser[0] + 0.09, tail_band[0] + 0.09, riser[1] - 0.09, tail_band[1] - 0.09)
    canvas.pair("m3", riser[0], tail_band[0], riser[1], high_tail[1])

    # place the cross-coupled pair above the switch, the common source strap between the drains
    pair = Row.centred(snap(inj.top + 4.75), PAIR_W / PAIR_NF, PAIR_L, pair_nets())
    pair.draw(canvas, low=0.13, high=0.13)
    dummy_pad(canvas, pair, 0, True)
    dummy_pad(canvas, pair, len(pair.gates) - 1, True)
    outn_band, pair_cs, outp_band = bands(pair.bottom, [DRAIN_BAND, PAIR_W / PAIR_NF - 0.75 - 2 * DRAIN_BAND, DRAIN_BAND])
    stack_x = (TANK_X[0] + 0.4, TANK_X[1] - 0.4)
    pair.strap(canvas, "cs", *pair_cs, -cs_riser[1] - 0.1, cs_riser[1] + 0.1)
    pair.strap(canvas, "outn", *outn_band, pair.left, stack_x[1])
    pair.strap(canvas, "outp", *outp_band, -stack_x[1], pair.right)
    canvas.pair_cuts("via2", cs_riser[0] + 0.09, pair_cs[0] + 0.09, cs_riser[1] - 0.09, pair_cs[1] - 0.09)

    # Each common source riser runs on over one drain strap, the outp one on the left and
    # the outn one on the right, so that both tank lines see the same riser.
    canvas.pair("m3", cs_riser[0], inj_cs[0], cs_riser[1], outp_band[1])

    # contact each gate couple at both ends and run it to its gate buses above and below
    buses = {}
    for edge, sign in ((pair.top, 1), (pair.bottom, -1)):
        canvas.box("npc", pair.left - 0.1, edge + sign * 0.1, pair.right + 0.1, edge + sign * 0.81)
        for net, near in (("outp", 1.1), ("outn", 2.1)):
            buses[edge, net] = tuple(sorted((edge + sign * near, edge + sign * (near + 0.6))))
    risers = {"outp": [], "outn": []}
    for region, net in enumerate(pair.nets):
        if net not in risers:
            continue
        gate_net = "outn" if net == "outp" else "outp"
        x0, x1 = pair.gates[region - 1][0], pair.gates[region][1]
        for edge in (pair.top, pair.bottom):
            lines = buses[edge, gate_net]
            cx, metal = couple_pad(canvas, x0, x1, edge, edge == pair.top)
            canvas.box("m1", cx - 0.16, min(metal[0], lines[0]), cx + 0.16, max(metal[1], lines[1]))
            canvas.cuts("via1", cx - 0.075, lines[0] + 0.06, cx + 0.075, lines[1] - 0.06)
        risers[gate_net].append(cx)
    for edge in (pair.top, pair.bottom):
        canvas.box("m2", -stack_x[1], buses[edge, "outp"][0], max(risers["outp"]) + 0.2, buses[edge, "outp"][1])
        canvas.box("m2", min(risers["outn"]) - 0.2, buses[edge, "outn"][0], stack_x[1], buses[edge, "outn"][1])

    # tap the tank lines, metal 2 to metal 5
    low, high = buses[pair.bottom, "outn"][0], buses[pair.top, "outn"][1]
    for sign in (-1, 1):
        x0, x1 = sorted((sign * stack_x[0], sign * stack_x[1]))
        canvas.stack(x0, low, x1, high, "m2", "m5")

    # close the ring and drop the vss bus line onto its lower side
    top = snap(high + RING_GAP + RING_TAP)
    guard_ring(canvas, -ring_out, base, ring_out, top)
    canvas.cuts("via1", vss_x[0] + 0.1, base + 0.1, vss_x[1] - 0.1, base + RING_TAP - 0.1)
    canvas.box("m2", vss_x[0], base, vss_x[1], base + RING_TAP)
    canvas.cuts("via2", vss_x[0] + 0.1, base + 0.065, vss_x[1] - 0.1, base + RING_TAP - 0.065)

    ends = {"vss": vss_band[1], "nbias": bar_y + 0.25, "inj": landing[3], "feed": vss_band[1]}
    parts = {
        "tail": tail, "inj": inj, "pair": pair,
        "vss_band": vss_band, "tail_band": tail_band, "vss_pad": vss_pad,
        "inj_bands": {"tail": [low_tail, high_tail], "cs": [inj_cs]},
        "pair_bands": {"outn": [outn_band], "cs": [pair_cs], "outp": [outp_band]},
        "riser": riser, "cs_riser": cs_riser, "stack_x": stack_x, "buses": buses,
        "landing": landing, "upper": upper,
    }
    return top, ends, parts


def switch_nets(fingers):
    """Alternating plate nets of a bank switch, left plate first.

    The count is odd, so the row mirrored across the axis, with the plates exchanged,
    is the same row and both tank lines see the same switch.
    """
    if fingers % 2 == 0:
        raise ValueError("a bank switch is drawn mirrored, so its finger count must be odd")
    return ["p" if i % 2 == 0 else "n" for i in range(fingers + 1)]


def switch_row(ys, switch):
    """The switch's finger row and its two strap bands, n below p.

    The bands stay under 3 um, where metal 2 would need wide-metal spacing to the gate landings.
    """
    width, fingers = switch
    finger = width / fingers
    row = Row.centred(ys, finger, SWITCH_L, switch_nets(fingers))
    inset = max(0.075, snap((finger - 0.3 - 2 * 2.95) / 2))
    n_band, p_band = strap_bands(ys, finger, 2, inset=inset)
    return row, n_band, p_band


def band_height(switch, units, unit):
    width, fingers = switch
    finger = width / fingers
    columns = min(UNIT_COLUMNS, units)
    rows = math.ceil(units / columns)
    block = rows * unit + (rows - 1) * UNIT_SPACE + 2 * PLATE_MARGIN
    devices = finger + 0.13 + PULL_DEPTH + 2 * PLATE_MARGIN
    return snap(max(block, devices)), snap(block), finger


def park_rows(top):
    """Centre lines of the park resistor's segments, top first."""
    return [snap(top - k * PARK_PITCH) for k in range(PARK_SEGMENTS)]


PARK_HEAD = 2.08


def draw_park(canvas, inner, top, sign, low=False):
    """Park resistor: one res_high_po segment a row, running away from the axis on side sign.

    The first and last segments end at inner, where metal 1 lands on their heads, and the
    rest join head to head on local interconnect. Returns the x where that metal 1 lands.
    With low set, a short segment of LOW_BODY follows the last one from inner, with its
    free head at the far end, and the metal 1 on the last head taps the join.
    """
    head = PARK_HEAD
    outer = inner + 2 * head + PARK_BODY
    rows = park_rows(top)

    def box(layer, x0, y0, x1, y1):
        canvas.box(layer, sign * x0, y0, sign * x1, y1)

    def cuts(layer, x0, y0, x1, y1):
        left, right = sorted((sign * x0, sign * x1))
        canvas.cuts(layer, left, y0, right, y1)

    # draw the segments with a contact slot in each head
    for y in rows:
        box("poly", inner, y - 0.175, outer, y + 0.175)
        box("polyres", inner + head, y - 0.175, outer - head, y + 0.175)
        box("licon", inner + 0.08, y - 0.095, inner + head, y + 0.095)
        box("licon", outer - head, y - 0.095, outer - 0.08, y + 0.095)

    # join the heads in turn, outer end first
    for k in range(PARK_SEGMENTS - 1):
        x0, x1 = (outer - head - 0.08, outer) if k % 2 == 0 else (inner, inner + head + 0.08)
        box("li", x0, rows[k + 1] - 0.175, x1, rows[k] + 0.175)

    # land metal 1 on the two free heads
    for y in (rows[0], rows[-1]):
        box("li", inner, y - 0.175, inner + head + 0.08, y + 0.175)
        cuts("mcon", inner + 0.1, y - 0.085, inner + head + 0.02, y + 0.085)
        box("m1", inner + 0.045, y - 0.145, inner + head + 0.035, y + 0.145)
    bottom = rows[-1]

    # add the short segment below, joined at inner, its far head landed on metal 1
    if low:
        y = snap(rows[-1] - PARK_PITCH)
        end = inner + 2 * head + LOW_BODY
        box("poly", inner, y - 0.175, end, y + 0.175)
        box("polyres", inner + head, y - 0.175, end - head, y + 0.175)
        box("licon", inner + 0.08, y - 0.095, inner + head, y + 0.095)
        box("licon", end - head, y - 0.095, end - 0.08, y + 0.095)
        box("li", inner, y - 0.175, inner + head + 0.08, rows[-1] + 0.175)
        box("li", end - head - 0.08, y - 0.175, end, y + 0.175)
        cuts("mcon", end - head - 0.02, y - 0.085, end - 0.1, y + 0.085)
        box("m1", end - head - 0.035, y - 0.145, end - 0.045, y + 0.145)
        bottom = y

    # mark the resistor body and cover it with its implant and masks
    box("psdm", inner - 0.11, bottom - 0.285, outer + 0.11, rows[0] + 0.285)
    box("npc", inner - 0.095, bottom - 0.27, outer + 0.095, rows[0] + 0.27)
    box("rpm", inner - 0.2, bottom - 0.635, outer + 0.2, rows[0] + 0.635)
    return sign * (inner + 0.3)


def draw_band(canvas, bottom, switch, units, unit, tune, bus, half):
    """One bank bit: a mirrored pair of MIM blocks, their switch, pull-downs and park devices on the axis.

    Returns the band's top, the heights of its gate bar and mid rail, and the switch
    row with its n and p strap bands.
    """
    height, block_h, finger = band_height(switch, units, unit)
    top = bottom + height
    cap_x = half + 1.5
    pull_x = half + 0.75

    # place the switch row, full metal 1 on every strip, and the pull devices below it
    devices = finger + 0.13 + PULL_DEPTH
    ys = snap(bottom + (height - devices) / 2 + PULL_DEPTH)
    row, n_band, p_band = switch_row(ys, switch)
    row.draw(canvas, low=0.12, high=0.13)
    canvas.box("lvtn", row.left - 0.18, row.bottom - 0.18, row.right + 0.18, row.top + 0.18)
    bar = (ys - 0.47, ys - 0.12)
    canvas.box("poly", -pull_x - 0.075, bar[0], pull_x + 0.075, bar[1])
    for x0, x1 in row.gates:
        canvas.box("poly", x0, bar[1] - 0.01, x1, ys)
    bar_y = snap(sum(bar) / 2)
    canvas.cuts("licon", -half - 0.1, bar_y - 0.085, half + 0.1, bar_y + 0.085)
    canvas.box("li", -half - 0.2, bar[0] + 0.02, half + 0.2, bar[1] - 0.02)
    canvas.box("npc", -half - 0.3, bar_y - 0.185, half + 0.3, bar_y + 0.185)
    tune_x = snap(sum(bus[tune]) / 2)
    li_to_m1(canvas, tune_x, bar_y)
    m1_up(canvas, tune_x, bar_y, "m3")

    # Each plate is parked at mid through its park resistor and a low-Vt PMOS in its own
    # well at mid. A standard PMOS with its well at vdd barely conducts at mid, so its
    # drain followed the plate and rectified the swing, pulling the plate low.
    nmos = (ys - 1.0, ys - 0.58)
    pmos = (snap(ys - 1.6 - PARK_W), ys - 1.6)
    nmos_y = snap(sum(nmos) / 2)
    pmos_y = snap(sum(pmos) / 2)
    for sign in (-1, 1):
        nets = ["supply", "plate"] if sign > 0 else ["plate", "supply"]
        pull = Row(snap(sign * pull_x - PULL_L / 2 - SD), nmos[0], PULL_W, PULL_L, nets)
        pull.draw(canvas, implant="nsdm", low=0.0, high=0.0)
        park = Row(snap(sign * pull_x - PARK_L / 2 - SD), pmos[0], PARK_W, PARK_L, nets)
        park.draw(canvas, implant="psdm", low=0.13, high=0.13)
        canvas.box("lvtn", park.left - 0.18, pmos[0] - 0.18, park.right + 0.18, pmos[1] + 0.18)
        canvas.box("psdm", sign * (pull_x - PARK_L / 2 - SD - 0.125), pmos[0] - 0.125, sign * (pull_x + 1.0), pmos[1] + 0.125)
        canvas.box("poly", sign * pull_x - 0.075, pmos[1], sign * pull_x + 0.075, bar[0] + 0.01)
        outer = sign * (pull_x + 0.075 + SD / 2)
        canvas.box("via1", outer - 0.075, nmos_y - 0.075, outer + 0.075, nmos_y + 0.075)

        # run the plate into the park resistor and its far end back to the PMOS drain
        landing = draw_park(canvas, pull_x + 1.0, nmos_y, sign)
        last = park_rows(nmos_y)[-1]
        canvas.box("m1", sign * (pull_x + 0.09), nmos_y - 0.125, landing, nmos_y + 0.125)
        drain = park.regions[-1] if sign > 0 else park.regions[0]
        canvas.box("m1", drain[0] + 0.015, last - 0.125, drain[1] - 0.015, pmos_y)
        canvas.box("m1", sign * (pull_x + PARK_L / 2 + 0.015), last - 0.125, landing, last + 0.125)
    canvas.box("nsdm", -pull_x - 0.6, nmos[0] - 0.125, pull_x + 0.6, ys)
    canvas.box("nwell", -pull_x - 0.7, pmos[0] - 0.28, pull_x + 0.7, pmos[1] + 0.18)

    # run the low rail along the pull-downs and mid along the park PMOS, with an n-tap on mid and a p-tap strip
    inner = pull_x - 0.075 - 0.015
    canvas.box("m1", -inner, nmos[0] + 0.025, inner, nmos[1] - 0.025)
    inner = pull_x - PARK_L / 2 - 0.015
    canvas.box("m1", -inner, pmos[0] + 0.025, inner, pmos[1] - 0.025)
    canvas.box("tap", -0.3, pmos[0], 0.3, pmos[1])
    canvas.box("nsdm", -0.425, pmos[0] - 0.125, 0.425, nmos[0])
    canvas.cuts("licon", -0.2, pmos[0] + 0.125, 0.2, pmos[1] - 0.125)
    canvas.box("li", -0.25, pmos[0] + 0.045, 0.25, pmos[1] - 0.045)
    canvas.cuts("mcon", -0.2, pmos[0] + 0.125, 0.2, pmos[1] - 0.125)
    ptap = (ys - PULL_DEPTH, ys - PULL_DEPTH + 0.4)
    canvas.box("tap", -half, ptap[0], half, ptap[1])
    canvas.box("psdm", -half - 0.125, ptap[0] - 0.125, half + 0.125, ptap[1] + 0.125)
    canvas.box("li", -half, ptap[0], half, ptap[1])
    canvas.box("m1", -half, ptap[0], half, ptap[1])
    canvas.cuts("licon", -half + 0.1, ptap[0] + 0.115, half - 0.1, ptap[1] - 0.115)
    canvas.cuts("mcon", -half + 0.1, ptap[0] + 0.115, half - 0.1, ptap[1] - 0.115)
    vss_x = snap(sum(bus["vss"]) / 2)
    mid_x = snap(sum(bus["mid"]) / 2)
    low_x = snap(sum(bus["vdd"]) / 2)
    m1_up(canvas, low_x, nmos_y, "m3")
    m1_up(canvas, vss_x, snap(sum(ptap) / 2), "m3")
    m1_up(canvas, mid_x, pmos_y, "m3")

    # strap the plates and drop into each bottom plate, the risers mirrored
    row.strap(canvas, "p", *p_band, -(half + 1.35), row.right)
    row.strap(canvas, "n", *n_band, row.left, half + 1.35)
    riser = pull_x + 0.075 + SD / 2
    canvas.pair("m2", riser - 0.16, nmos[0], riser + 0.16, p_band[1])
    canvas.cuts("via2", -(half + 1.35) + 0.085, p_band[0] + 0.085, -(half + 0.6) - 0.085, p_band[1] - 0.085)
    canvas.cuts("via2", half + 0.6 + 0.085, n_band[0] + 0.085, half + 1.35 - 0.085, n_band[1] - 0.085)

    # place the MIM blocks, top plates to the tank lines
    columns = min(UNIT_COLUMNS, units)
    rows = math.ceil(units / columns)
    block_w = columns * unit + (columns - 1) * UNIT_SPACE
    cap_y = snap(bottom + (height - block_h) / 2 + PLATE_MARGIN)
    plate_top = cap_y + rows * unit + (rows - 1) * UNIT_SPACE
    canvas.pair("m3", cap_x - PLATE_MARGIN, cap_y - PLATE_MARGIN, cap_x + block_w + PLATE_MARGIN, plate_top + PLATE_MARGIN)
    low = min(cap_y - PLATE_MARGIN, n_band[0] - 0.1, p_band[0] - 0.1)
    high = max(plate_top + PLATE_MARGIN, n_band[1] + 0.1, p_band[1] + 0.1)
    canvas.pair("m3", half + 0.5, low, cap_x, high)
    canvas.pair("m4", cap_x - 0.1, cap_y - 0.1, cap_x + block_w + 0.1, plate_top + 0.1)
    x1 = min(TANK_X[1], cap_x + block_w + 0.1)
    via4 = canvas.pair_cuts("via4", TANK_X[0] + 0.31, cap_y - 0.1 + 0.31, x1 - 0.31, plate_top + 0.1 - 0.31)
    # Magic reads a via4 as a contact grown by its metal 4 enclosure, which would clip
    # any MIM contact nearby, so the units' via3s keep clear of the via4s.
    keepout = [(x0 - 0.35, y0 - 0.35, x1 + 0.35, y1 + 0.35) for x0, y0, x1, y1 in via4]
    for index in range(units):
        x = cap_x + (index % columns) * (unit + UNIT_SPACE)
        y = cap_y + (index // columns) * (unit + UNIT_SPACE)
        canvas.pair("capm", x, y, x + unit, y + unit)
        canvas.pair_cuts("via3", x + 0.14, y + 0.14, x + unit - 0.14, y + unit - 0.14, keepout)
    return top, bar_y, (pmos_y, nmos_y), (row, n_band, p_band)


def draw_mid(canvas, bottom, bus, half):
    """Mid-supply and low rail divider from vdd to vss, and the MOS capacitor on mid.

    Returns the band's top and where the vdd, mid and low lines start and end.
    """
    vdd_x = snap(sum(bus["vdd"]) / 2)
    low_x = vdd_x
    mid_x = snap(sum(bus["mid"]) / 2)
    vss_x = snap(sum(bus["vss"]) / 2)

    # run a p-tap strip along the bottom
    ptap = (bottom, bottom + 0.4)
    canvas.box("tap", -half, ptap[0], half, ptap[1])
    canvas.box("psdm", -half - 0.125, ptap[0] - 0.125, half + 0.125, ptap[1] + 0.125)
    canvas.box("li", -half, ptap[0], half, ptap[1])
    canvas.box("m1", -half, ptap[0], half, ptap[1])
    canvas.cuts("licon", -half + 0.1, ptap[0] + 0.115, half - 0.1, ptap[1] - 0.115)
    canvas.cuts("mcon", -half + 0.1, ptap[0] + 0.115, half - 0.1, ptap[1] - 0.115)
    m1_up(canvas, vss_x, snap(sum(ptap) / 2), "m3")

    # Each side is a park string and a short segment. The left one runs from vdd at its
    # far head to mid, the right one from mid to vss at its far head, and the low rail is
    # tapped between the right string and its short segment.
    first = snap(bottom + 0.9 + PARK_SEGMENTS * PARK_PITCH)
    last = park_rows(first)[-1]
    short = snap(last - PARK_PITCH)
    inner = half + 1.75
    left = draw_park(canvas, inner, first, -1, low=True)
    right = draw_park(canvas, inner, first, 1, low=True)
    far = inner + 2 * PARK_HEAD + LOW_BODY - PARK_HEAD / 2

    # join both strings to mid at the top row
    canvas.box("m1", left, first - 0.125, right, first + 0.125)

    # run vdd in to the left far head along the bottom row
    canvas.box("m1", -far, short - 0.125, vdd_x, short + 0.125)

    # take the right far head down to the p-tap strip's metal 1
    canvas.box("m1", half - 0.2, ptap[0], far + 0.16, ptap[1])
    canvas.box("m1", far - 0.16, ptap[0], far + 0.16, short + 0.125)

    # lift the low tap two rows before crossing to the low line, clear of vdd's landing
    tap = park_rows(first)[1]
    canvas.box("m1", right - 0.125, last, right + 0.125, tap)
    canvas.box("m1", low_x, tap - 0.125, right, tap + 0.125)
    for x, y in ((vdd_x, short), (mid_x, first), (low_x, tap)):
        canvas.box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        m1_up(canvas, x, y, "m3")

    # place the MOS capacitor above, gate on mid, diffusion on vss
    width, length = MID_CAP
    cap = Row.centred(snap(first + 0.8), width, length, ["vss", "vss"])
    cap.draw(canvas, low=0.13, high=0.47)
    cx, cy = poly_contact(canvas, mid_x - 0.2, cap.top + 0.12, mid_x + 0.2, cap.top + 0.47)
    li_to_m1(canvas, cx, cy)
    m1_up(canvas, cx, cy, "m3")
    cap.strap(canvas, "vss", cap.bottom + 0.3, cap.bottom + 0.9)
    canvas.cuts("via2", vss_x - 0.3, cap.bottom + 0.35, vss_x + 0.3, cap.bottom + 0.85)
    top = snap(cap.top + 0.7)
    return top, {"mid": first - 0.25, "low": tap - 0.25}, {"vdd": short + 0.25, "mid": cy + 0.25}


def draw_fixed_cap(canvas, bottom):
    """Fixed MIM as two anti-parallel halves on the axis; returns the top.

    The lower half has its top plate on outn, the upper one on outp, so each tank line
    carries one bottom plate.
    """
    side = MIM_FIXED / 2
    y = bottom
    for plate_sign in (1, -1):
        y0, y1 = y + PLATE_MARGIN, y + PLATE_MARGIN + MIM_HALF
        tank = (plate_sign * TANK_X[0], plate_sign * TANK_X[1])
        canvas.box("m3", -plate_sign * TANK_X[1], y, plate_sign * (side + PLATE_MARGIN), y1 + PLATE_MARGIN)
        canvas.box("capm", -side, y0, side, y1)
        canvas.cuts("via3", -side + 0.14, y0 + 0.14, side - 0.14, y1 - 0.14)
        canvas.box("m4", -plate_sign * (side + 0.1), y0 - 0.1, plate_sign * TANK_X[1], y1 + 0.1)
        x0, x1 = sorted(tank)
        canvas.cuts("via4", x0 + 0.31, y0 - 0.1 + 0.31, x1 - 0.31, y1 + 0.1 - 0.31)
        canvas.box("m4", -x1, y0, -x0, y1)
        canvas.cuts("via3", -x1 + 0.09, y0 + 0.09, -x0 - 0.09, y1 - 0.09)
        canvas.cuts("via4", -x1 + 0.31, y0 + 0.31, -x0 - 0.31, y1 - 0.31)
        y = y1 + PLATE_MARGIN + MIM_GAP
    return y - MIM_GAP


def draw():
    """The whole core in a new layout; returns the layout, its cell and the pair block's parts."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    canvas = Canvas(layout, cell)
    bus, half = bus_lines()
    ends = {}

    # draw the mid-supply divider, then the bank bands from the direction offset up
    print("drawing the mid-supply divider", flush=True)
    top, starts, mid_ends = draw_mid(canvas, 1.0, bus, half)
    ends.update(mid_ends)
    y = snap(top + BAND_GAP)
    bands = [("dir", DIR_SWITCH, 1, MIM_DIR)]
    bands += [(f"tune{bit}", BIT_SWITCH[bit], 2**bit, MIM_UNIT) for bit in range(BITS)]
    for tune, switch, units, unit in bands:
        print(f"drawing the {tune} band: {units} x {unit:g} um MIM a side, switch {switch[0]:g} um in {switch[1]}", flush=True)
        top, bar_y, (mid_y, low_y), _ = draw_band(canvas, y, switch, units, unit, tune, bus, half)
        ends[tune] = bar_y + 0.25
        ends["mid"] = mid_y + 0.25
        ends["low"] = low_y + 0.25
        y = top + BAND_GAP

    print("drawing the pair block", flush=True)
    base = snap(y)
    top, block_ends, parts = draw_pair_block(canvas, base, bus)
    ends.update(block_ends)

    print("drawing the fixed capacitor", flush=True)
    top = draw_fixed_cap(canvas, top + 1.5)
    top = snap(top + 1.0)

    # end each pair of mirrored control lines at one height, so they load outp and outn alike
    for left, right in (("tune4", "tune3"), ("tune2", "tune1"), ("tune0", "dir")):
        ends[left] = ends[right] = max(ends[left], ends[right])

    # run the bus lines up from their pins at the bottom edge; mid stays inside the bank
    for net, (x0, x1) in bus.items():
        canvas.box("m3", x0, starts.get(net, 0.0), x1, ends[net])
        if net in PORTS and net != "vss":
            canvas.label("m3", net, x0, 0.0, x1, 0.8)

    # run the low rail in the vdd track above the divider
    canvas.box("m3", bus["vdd"][0], starts["low"], bus["vdd"][1], ends["low"])

    # feed vss on metal 5 from its pin to the tail, and join the metal 3 line at the pin
    canvas.box("m5", -FEED_W / 2, 0.0, FEED_W / 2, ends["feed"])
    canvas.label("m5", "vss", -FEED_W / 2, 0.0, FEED_W / 2, 2.0)
    x0, x1 = bus["vss"]
    canvas.box("m4", x0 - 0.2, 0.2, x1 + 0.2, 1.4)
    canvas.cuts("via3", x0 + 0.09, 0.29, x1 - 0.09, 1.31)
    canvas.cuts("via4", x0, 0.4, x1, 1.2)

    # take the tank lines out at the top on metal 5
    canvas.box("m5", -TANK_X[1], 1.0, -TANK_X[0], top)
    canvas.box("m5", TANK_X[0], 1.0, TANK_X[1], top)
    canvas.label("m5", "outp", -TANK_X[1], top - 2.0, -TANK_X[0], top)
    canvas.label("m5", "outn", TANK_X[0], top - 2.0, TANK_X[1], top)

    box = cell.dbbox()
    canvas.box("boundary", box.left, box.bottom, box.right, box.top)
    return layout, cell, parts


def main():
    layout, cell, _ = draw()
    box = cell.dbbox()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2", flush=True)


if __name__ == "__main__":
    sys.exit(main())
