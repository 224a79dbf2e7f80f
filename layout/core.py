#!/usr/bin/env python3
"""Drawn core of hoop-photoamp: transimpedance stage, follower and trim array."""
import os
import sys

import klayout.db as db

DBU = 0.001
GRID = 0.005

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met4_label": (71, 5),
}

# cut size, spacing, enclosure by the lower and upper layer (tight side, wide side)
CUTS = {
    "licon": dict(size=0.17, space=0.17),
    "mcon": dict(size=0.17, space=0.19, below=("li", 0.0, 0.0), above=("met1", 0.03, 0.06)),
    "via": dict(size=0.15, space=0.17, below=("met1", 0.055, 0.085), above=("met2", 0.055, 0.085)),
    "via2": dict(size=0.2, space=0.2, below=("met2", 0.04, 0.085), above=("met3", 0.065, 0.065)),
    "via3": dict(size=0.2, space=0.2, below=("met3", 0.06, 0.09), above=("met4", 0.065, 0.065)),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """A cell with micron-unit drawing helpers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(
            db.Box(int(round(x1 / DBU)), int(round(y1 / DBU)), int(round(x2 / DBU)), int(round(y2 / DBU))))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(
            db.Text(text, db.Trans(int(round(snap(x) / DBU)), int(round(snap(y) / DBU)))))

    def cuts(self, cut, x1, y1, x2, y2):
        """Centred array of cuts filling the box; returns the box the cuts occupy."""
        rule = CUTS[cut]
        size, space = rule["size"], rule["space"]
        nx = max(1, int((x2 - x1 + space) // (size + space)))
        ny = max(1, int((y2 - y1 + space) // (size + space)))
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        x0 = snap((x1 + x2 - span_x) / 2)
        y0 = snap((y1 + y2 - span_y) / 2)
        for i in range(nx):
            for j in range(ny):
                cx = x0 + i * (size + space)
                cy = y0 + j * (size + space)
                self.box(cut, cx, cy, cx + size, cy + size)
        return (x0, y0, snap(x0 + span_x), snap(y0 + span_y))


# passive devices: res_high_po strips, the resistor array, Rg's segments, MIM capacitors

# res_high_po: poly head past the body, licon slots and the implants around the poly
RES_HEAD = 2.08
RES_SLOT = 0.19
RES_SLOT_PITCH = 0.71
RES_RPM_MARGIN = 0.2
RES_PSDM_MARGIN = 0.11
RES_NPC_MARGIN = 0.095

# resistor array and Rg block
RES_PITCH = 2.0
RES_UNIT_WIDTH = 1.41
RES_TAP_GAP = 1.0
RES_TAP_WIDTH = 0.5
RES_TRACK = 0.5

# MIM: met3 plate past capm, via3 inside capm, and the top plate's landing outside the plate
MIM_PLATE_MARGIN = 0.2
MIM_CUT_INSET = 0.3
MIM_TOP_INSET = 0.2
MIM_LANDING_GAP = 1.4
MIM_PIN = 1.2
MIM_STRAP = 1.6


class PassiveBlock:
    """A drawn passive block: bbox, pins by net on met1/met2, inner nodes for labels."""

    def __init__(self, bbox):
        self.bbox = bbox
        self.pins = {}
        self.nodes = {}

    def add_pin(self, net, layer, box):
        self.pins.setdefault(net, []).append((layer,) + tuple(box))

    def add_node(self, net, layer, box):
        self.nodes.setdefault(net, []).append((layer,) + tuple(box))

    def pin(self, net, index=0):
        return self.pins[net][index][1:]


class PassiveFrame:
    """Drawing frame for a block: local um coordinates measured from start, mirrored in x
    about the block's width, turned by quarter turns anticlockwise, then placed so that the
    block's lower-left corner is at origin."""

    def __init__(self, canvas, origin, size, turn=0, mirror=False, start=(0.0, 0.0)):
        self.canvas = canvas
        self.origin = (snap(origin[0]), snap(origin[1]))
        self.size = (snap(size[0]), snap(size[1]))
        self.turn = turn % 4
        self.mirror = mirror
        self.start = start

    def point(self, x, y):
        width, height = self.size
        x, y = x - self.start[0], y - self.start[1]
        if self.mirror:
            x = width - x
        if self.turn == 1:
            x, y = height - y, x
        elif self.turn == 2:
            x, y = width - x, height - y
        elif self.turn == 3:
            x, y = y, width - x
        return self.origin[0] + x, self.origin[1] + y

    def rect(self, x1, y1, x2, y2):
        ax, ay = self.point(x1, y1)
        bx, by = self.point(x2, y2)
        return (snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by)))

    def box(self, layer, x1, y1, x2, y2):
        return self.canvas.box(layer, *self.rect(x1, y1, x2, y2))

    def cuts(self, cut, x1, y1, x2, y2):
        return self.canvas.cuts(cut, *self.rect(x1, y1, x2, y2))

    def bbox(self):
        width, height = self.size
        if self.turn % 2:
            width, height = height, width
        return (self.origin[0], self.origin[1], snap(self.origin[0] + width), snap(self.origin[1] + height))


def turn_for_side(side, default):
    """Quarter turns that take a block's default pin side to the side asked for."""
    order = ["east", "north", "west", "south"]
    return (order.index(side) - order.index(default)) % 4


def draw_res_high_po(pen, x, y, width, length, implants=True):
    """One vertical res_high_po strip with its poly's lower-left corner at (x, y).

    The body marker covers exactly length, so the strip extracts as w=width l=length.
    Returns the met1 boxes of its (bottom, top) heads."""
    total = snap(length + 2 * RES_HEAD)
    pen.box("poly", x, y, x + width, y + total)
    pen.box("polyres", x, y + RES_HEAD, x + width, y + RES_HEAD + length)
    if implants:
        pen.box("rpm", x - RES_RPM_MARGIN, y - RES_RPM_MARGIN,
                x + width + RES_RPM_MARGIN, y + total + RES_RPM_MARGIN)
        pen.box("psdm", x - RES_PSDM_MARGIN, y - RES_PSDM_MARGIN,
                x + width + RES_PSDM_MARGIN, y + total + RES_PSDM_MARGIN)
        pen.box("npc", x - RES_NPC_MARGIN, y - RES_NPC_MARGIN,
                x + width + RES_NPC_MARGIN, y + total + RES_NPC_MARGIN)

    # licon slots, 2 um long, as many across as the kit's generator puts
    count = int((width - 0.69) / RES_SLOT_PITCH + 1e-6) + 1
    span = count * RES_SLOT + (count - 1) * (RES_SLOT_PITCH - RES_SLOT)
    left = snap(x + (width - span) / 2)
    heads = []
    bottom = (y + 0.03, y + RES_HEAD + 0.05, y, y + RES_HEAD + 0.08)
    top = (y + total - RES_HEAD - 0.05, y + total - 0.03, y + total - RES_HEAD - 0.08, y + total)
    for low, high, li_low, li_high in (bottom, top):
        for index in range(count):
            slot = snap(left + index * RES_SLOT_PITCH)
            pen.box("licon", slot, li_low + 0.08, slot + RES_SLOT, li_high - 0.08)
        pen.box("li", x, li_low, x + width, li_high)
        head = (x + 0.05, low, x + width - 0.05, high)
        pen.box("met1", *head)
        pen.cuts("mcon", head[0] + 0.06, head[1] + 0.06, head[2] - 0.06, head[3] - 0.06)
        heads.append(tuple(snap(value) for value in head))
    return heads[0], heads[1]


def resistor_tap_ring(pen, x1, y1, x2, y2, width=RES_TAP_WIDTH):
    """p-tap ring with li and met1 whose outer edge is the box, with psdm over the whole box."""
    pen.box("psdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for index, side in enumerate(sides):
        for layer in ("tap", "li", "met1"):
            pen.box(layer, *side)
        horizontal = index < 2
        # cuts on the sides stay clear of those on the top and bottom
        along = 0.12 if horizontal else 0.37
        if horizontal:
            pen.cuts("licon", side[0] + along, side[1] + 0.1, side[2] - along, side[3] - 0.1)
            pen.cuts("mcon", side[0] + along, side[1] + 0.1, side[2] - along, side[3] - 0.1)
        else:
            pen.cuts("licon", side[0] + 0.1, side[1] + along, side[2] - 0.1, side[3] - along)
            pen.cuts("mcon", side[0] + 0.1, side[1] + along, side[2] - 0.1, side[3] - along)


def draw_mim_capacitor(canvas, origin, side, top, bottom, bottom_side="south"):
    """Square sky130_fd_pr__cap_mim_m3_1 of side x side um, its lower-left corner at origin.

    The met3 bottom plate (net bottom) lands on a met2 pin along the bottom_side edge, and the
    met4 top plate (net top) comes down through via3 and via2 to a met2 pin along the
    opposite edge. Nothing else may run on met3 within 1.34 um of capm."""
    side = snap(side)
    margin = MIM_PLATE_MARGIN
    width = snap(side + 2 * margin)
    plate_y = snap(MIM_PIN + 0.3)
    top_y = snap(plate_y + side)
    landing = (snap(top_y + MIM_LANDING_GAP), snap(top_y + MIM_LANDING_GAP + MIM_PIN))
    height = landing[1]
    pen = PassiveFrame(canvas, origin, (width, height), turn_for_side(bottom_side, "south"))
    block = PassiveBlock(pen.bbox())

    # plates
    pen.box("capm", margin, plate_y, margin + side, top_y)
    pen.box("met3", 0, 0, width, top_y + margin)

    # top plate straps
    # The capm plate is contacted by two met4 straps along its sides, not by a full met4
    # plate, because Magic counts met4 over met3 as wiring capacitance even where capm
    # shields it, and a full plate would add 4 % of the MIM across Rf.
    for x1 in (margin + MIM_TOP_INSET, margin + side - MIM_TOP_INSET - MIM_STRAP):
        pen.box("met4", x1, plate_y + MIM_TOP_INSET, x1 + MIM_STRAP, top_y)
        pen.cuts("via3", x1 + 0.1, plate_y + MIM_CUT_INSET, x1 + MIM_STRAP - 0.1, top_y - MIM_CUT_INSET)
    pen.box("met4", margin + MIM_TOP_INSET, top_y - MIM_STRAP, margin + side - MIM_TOP_INSET, height)

    # bottom plate down to its pin
    pin = pen.box("met2", 0, 0, width, MIM_PIN)
    pen.cuts("via2", 0.15, 0.15, width - 0.15, MIM_PIN - 0.15)
    block.add_pin(bottom, "met2", pin)

    # top plate down to its pin through a met3 landing clear of the bottom plate
    pen.box("met3", margin, landing[0], margin + side, landing[1])
    cut_box = (margin + MIM_TOP_INSET + 0.1, landing[0] + 0.15, margin + side - MIM_TOP_INSET - 0.1, landing[1] - 0.15)
    pen.cuts("via3", *cut_box)
    pen.cuts("via2", *cut_box)
    pin = pen.box("met2", margin, landing[0], margin + side, landing[1])
    block.add_pin(top, "met2", pin)
    return block


# Rf unit, the order of Rf2's and Rf1's strips among Rf's twelve columns, and Rf1's short piece
RF_UNIT = 143.53
RF2_ORDER = (2, 3, 6, 9, 11, 8, 5, 0)
RF1_ORDER = (1, 7, 10, 4)
RF_PIECE = 4.65


def resistor_chain(columns, nets):
    """Series strips joined at alternate ends, the first entered at the bottom.

    Returns the straps as (end, first column, last column, net) and the chain's two
    terminals as (column, end)."""
    straps = []
    end = "bottom"
    for index in range(len(columns) - 1):
        end = "top" if end == "bottom" else "bottom"
        low, high = sorted((columns[index], columns[index + 1]))
        straps.append((end, low, high, nets[index + 1]))
    last = "top" if end == "bottom" else "bottom"
    return straps, (columns[0], "bottom"), (columns[-1], last)


def strap_tracks(straps):
    """Track index for each strap, so that straps on one end and track never share a column."""
    tracks = {}
    for end in ("bottom", "top"):
        taken = []
        for strap in sorted((s for s in straps if s[0] == end), key=lambda s: (s[1], s[2])):
            track = 0
            while any(t == track and not (strap[1] > high or strap[2] < low) for t, low, high in taken):
                track += 1
            if track > 2:
                raise ValueError("a head holds three strap tracks, %s needs a fourth" % (strap,))
            taken.append((track, strap[1], strap[2]))
            tracks[strap] = track
    return tracks


def draw_resistor_array(canvas, origin, turn=0, mirror=False):
    """Every long res_high_po of the core in one array of 1.41 um strips on a 2 um pitch.

    Columns: Rsl, Rss (5), Rfb (3), dummy, Rf2 and Rf1 interleaved (12), dummy, Rg's fixed
    part; Rf1's 4.65 um piece hangs below its last strip. Pins at the south edge, rg0 at the
    east edge, vss on the ring's corners (with turn=0, mirror=False)."""
    width = RES_UNIT_WIDTH
    columns = [("rsl", 33.53)] + [("rss", 137.74)] * 5 + [("rfb", 114.58)] * 3
    columns += [("dummy", RF_UNIT)] + [("rf", RF_UNIT)] * 12 + [("dummy", RF_UNIT)] + [("rgfix", 88.73)]
    rf_base = 10
    piece_column = rf_base + RF1_ORDER[-1]

    def left(column):
        return snap(column * RES_PITCH)

    def total(column):
        return snap(columns[column][1] + 2 * RES_HEAD)

    piece_top = -1.0
    piece_bottom = snap(piece_top - RF_PIECE - 2 * RES_HEAD)
    poly = (0.0, piece_bottom, left(len(columns) - 1) + width, total(rf_base))
    ring = (poly[0] - RES_TAP_GAP - RES_TAP_WIDTH, poly[1] - RES_TAP_GAP - RES_TAP_WIDTH,
            poly[2] + RES_TAP_GAP + RES_TAP_WIDTH, poly[3] + RES_TAP_GAP + RES_TAP_WIDTH)
    edge = tuple(snap(value) for value in (ring[0] - 0.13, ring[1] - 0.13, ring[2] + 0.13, ring[3] + 0.13))
    pen = PassiveFrame(canvas, origin, (edge[2] - edge[0], edge[3] - edge[1]), turn, mirror, edge[:2])
    block = PassiveBlock(pen.bbox())

    # strips under one implant
    pen.box("rpm", poly[0] - RES_RPM_MARGIN, poly[1] - RES_RPM_MARGIN, poly[2] + RES_RPM_MARGIN, poly[3] + RES_RPM_MARGIN)
    pen.box("npc", poly[0] - RES_NPC_MARGIN, poly[1] - RES_NPC_MARGIN, poly[2] + RES_NPC_MARGIN, poly[3] + RES_NPC_MARGIN)
    heads = {}
    for column, (role, length) in enumerate(columns):
        bottom, top = draw_res_high_po(pen, left(column), 0.0, width, length, implants=False)
        heads[column, "bottom"], heads[column, "top"] = bottom, top
    piece = draw_res_high_po(pen, left(piece_column), piece_bottom, width, RF_PIECE, implants=False)
    resistor_tap_ring(pen, *ring)

    # series chains
    rf2 = [rf_base + p for p in RF2_ORDER]
    rf1 = [rf_base + p for p in RF1_ORDER]
    chains = [
        ([0], ["nsl", "vss"]),
        ([1, 2, 3, 4, 5], ["nss", "rss1", "rss2", "rss3", "rss4", "vss"]),
        ([6, 7, 8], ["nfb", "rfb1", "rfb2", "vss"]),
        (rf2, ["pd", "rf2a", "rf2b", "rf2c", "rf2d", "rf2e", "rf2f", "rf2g", "rf_mid"]),
        (rf1, ["rf_mid", "rf1a", "rf1b", "rf1c", "rf1d"]),
        ([len(columns) - 1], ["s", "rg0"]),
    ]
    straps = []
    terminals = {}
    for chain, nets in chains:
        chain_straps, first, last = resistor_chain(chain, nets)
        straps += chain_straps
        terminals.setdefault(nets[0], []).append(first)
        terminals.setdefault(nets[-1], []).append(last)
    # Rf2's end and Rf1's start meet in one strap
    rf_mid = sorted(column for column, end in terminals.pop("rf_mid"))
    straps.append(("bottom", rf_mid[0], rf_mid[1], "rf_mid"))
    tracks = strap_tracks(straps)

    def track_y(column, end, track):
        head = heads[column, end]
        if end == "bottom":
            return snap(head[1] + 0.39 + 0.66 * track)
        return snap(head[3] - 0.39 - 0.66 * track)

    def via_row(column, end, track):
        head = heads[column, end]
        y = track_y(column, end, track)
        pen.cuts("via", head[0] + 0.085, y - 0.075, head[2] - 0.085, y + 0.075)
        return y

    # straps: met2 bars over the heads, with via1 at the two columns they join
    strap_of = {}
    for strap in straps:
        end, low, high, net = strap
        track = tracks[strap]
        y = via_row(low, end, track)
        via_row(high, end, track)
        bar = pen.box("met2", heads[low, end][0], y - RES_TRACK / 2, heads[high, end][2], y + RES_TRACK / 2)
        block.add_node(net, "met2", bar)
        strap_of[low, end] = strap_of[high, end] = (strap, y)

    # pins at the south edge: a met2 stub from the head (or its strap) down across the ring
    def south_pin(column, net):
        head = heads[column, "bottom"]
        if (column, "bottom") in strap_of:
            y = strap_of[column, "bottom"][1]
        else:
            y = via_row(column, "bottom", 0)
        stub = pen.box("met2", head[0], edge[1], head[2], y + RES_TRACK / 2)
        block.add_pin(net, "met2", stub)

    south_pin(0, "nsl")
    south_pin(1, "nss")
    south_pin(6, "nfb")
    south_pin(rf2[0], "pd")
    south_pin(rf_mid[0], "rf_mid")
    south_pin(len(columns) - 1, "s")

    # Rf1's last strip into the piece, the piece's far end is tia_out
    head = heads[piece_column, "bottom"]
    pen.box("met1", head[0], piece[1][1], head[2], head[3])
    block.add_node("rf1d", "met1", (head[0], piece[1][1], head[2], head[3]))
    y = snap(piece[0][1] + 0.39)
    pen.cuts("via", piece[0][0] + 0.085, y - 0.075, piece[0][2] - 0.085, y + 0.075)
    stub = pen.box("met2", piece[0][0], edge[1], piece[0][2], y + RES_TRACK / 2)
    block.add_pin("tia_out", "met2", stub)

    # rg0 out to the east edge
    head = heads[len(columns) - 1, "top"]
    y = via_row(len(columns) - 1, "top", 0)
    block.add_pin("rg0", "met2", pen.box("met2", head[0], y - RES_TRACK / 2, edge[2], y + RES_TRACK / 2))

    # vss ends and both ends of each dummy go to the ring in met1
    head = heads[0, "top"]
    pen.box("met1", ring[0], head[1], head[2], head[3])
    for column in (5, 8):
        head = heads[column, "top"]
        pen.box("met1", head[0], head[1], head[2], ring[3])
    for column, (role, length) in enumerate(columns):
        if role == "dummy":
            pen.box("met1", heads[column, "bottom"][0], ring[1], heads[column, "bottom"][2], heads[column, "bottom"][3])
            pen.box("met1", heads[column, "top"][0], heads[column, "top"][1], heads[column, "top"][2], ring[3])

    # vss pins on the ring's four corners
    for x1, y1, x2, y2 in ((ring[0], edge[1], ring[0] + 1.0, ring[1] + RES_TAP_WIDTH),
                           (ring[2] - 1.0, edge[1], ring[2], ring[1] + RES_TAP_WIDTH),
                           (ring[0], ring[3] - RES_TAP_WIDTH, ring[0] + 1.0, edge[3]),
                           (ring[2] - 1.0, ring[3] - RES_TAP_WIDTH, ring[2], edge[3])):
        low, high = (ring[1], ring[1] + RES_TAP_WIDTH) if y1 == edge[1] else (ring[3] - RES_TAP_WIDTH, ring[3])
        pen.cuts("via", x1 + 0.1, low + 0.085, x2 - 0.1, high - 0.085)
        block.add_pin("vss", "met2", pen.box("met2", x1, y1, x2, y2))
    return block


# Rg's trimmed segments, in series from vdd: (net at the far end, width, body length)
RG_SEGMENTS = (("rg4", 2.85, 20.07), ("rg3", 2.85, 9.41), ("rg2", 5.73, 9.44),
               ("rg1", 5.73, 4.08), ("rg0", 5.73, 1.4))
RG_GAP = 1.4
RG_SIDE_GAP = 2.0


def draw_rg_segments(canvas, origin, pins_side="north", mirror=False):
    """Rg's five trim segments, xrg4..xrg0, as vertical strips in series from vdd to rg0.

    The strips hang from one top line, and every node of the chain (vdd, rg4 .. rg0) rises
    in its own gap between strips as a met2 line to the pin edge, in that order from the
    west, so a switch can reach across each segment. pins_side turns the block; vss pins sit
    on the ring's corners at the pin edge."""
    x = RG_SIDE_GAP
    strips = []
    for net, width, length in RG_SEGMENTS:
        strips.append((net, snap(x), width, length))
        x = snap(x + width + RG_GAP)
    right = snap(x - RG_GAP + RG_SIDE_GAP)
    depth = max(snap(length + 2 * RES_HEAD) for net, width, length in RG_SEGMENTS)
    poly = (RG_SIDE_GAP, -depth, snap(right - RG_SIDE_GAP), 0.0)
    ring = (0.0 - RES_TAP_WIDTH, poly[1] - RES_TAP_GAP - RES_TAP_WIDTH, right + RES_TAP_WIDTH, RES_TAP_GAP + RES_TAP_WIDTH)
    edge = tuple(snap(value) for value in (ring[0] - 0.13, ring[1] - 0.13, ring[2] + 0.13, ring[3] + 0.13))
    size = (edge[2] - edge[0], edge[3] - edge[1])
    pen = PassiveFrame(canvas, origin, size, turn_for_side(pins_side, "north"), mirror, edge[:2])
    block = PassiveBlock(pen.bbox())

    pen.box("rpm", poly[0] - RES_RPM_MARGIN, poly[1] - RES_RPM_MARGIN, poly[2] + RES_RPM_MARGIN, poly[3] + RES_RPM_MARGIN)
    pen.box("npc", poly[0] - RES_NPC_MARGIN, poly[1] - RES_NPC_MARGIN, poly[2] + RES_NPC_MARGIN, poly[3] + RES_NPC_MARGIN)
    heads = []
    for net, left, width, length in strips:
        heads.append(draw_res_high_po(pen, left, -snap(length + 2 * RES_HEAD), width, length, implants=False))
    resistor_tap_ring(pen, *ring)

    # one node per gap: vdd west of the first strip, rgN east of the strip that ends in it
    gaps = [(0.0, strips[0][1])] + [(left + width, left + width + RG_GAP) for net, left, width, length in strips[:-1]]
    gaps.append((strips[-1][1] + strips[-1][2], right))
    nets = ["vdd"] + [net for net, left, width, length in strips]
    for index, net in enumerate(nets):
        # vdd enters the chain at the bottom, then the joins alternate top, bottom, ...
        end = 1 if index % 2 else 0
        touching = [heads[k][end] for k in (index - 1, index) if 0 <= k < len(heads)]
        low, high = gaps[index]
        if index == 0:
            low = snap(high - 1.6)
        if index == len(nets) - 1:
            high = snap(low + 1.6)
        middle = snap((low + high) / 2)
        bridge = (min([h[0] for h in touching] + [low]), min(h[1] for h in touching),
                  max([h[2] for h in touching] + [high]), max(h[3] for h in touching))
        pen.box("met1", *bridge)
        # the closed switch carries the segment's current, so many cuts
        pen.cuts("via", middle - 0.315, bridge[1] + 0.085, middle + 0.315, bridge[3] - 0.085)
        line = pen.box("met2", middle - 0.4, snap(bridge[1]), middle + 0.4, edge[3])
        block.add_pin(net, "met2", line)

    # vss pins on the ring's corners at the pin edge
    for x1, x2 in ((ring[0], ring[0] + 1.0), (ring[2] - 1.0, ring[2])):
        pen.cuts("via", x1 + 0.1, ring[3] - RES_TAP_WIDTH + 0.085, x2 - 0.1, ring[3] - 0.085)
        block.add_pin("vss", "met2", pen.box("met2", x1, ring[3] - RES_TAP_WIDTH, x2, edge[3]))
    return block


# device rules used below (um)
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
LVT_ENCLOSURE = 0.18
TAP_TO_DIFF = 0.34
TAP_WIDTH = 0.29
GATE_EXTENSION = 0.13
BAR_GAP = 0.25
BAR_HEIGHT = 0.33


class Group:
    """What a drawn group hands to the wiring: its extent and its pins by net."""

    def __init__(self, bbox=None, pins=None):
        self.bbox = bbox
        self.pins = pins if pins is not None else {}

    def add(self, net, layer, box):
        self.pins.setdefault(net, []).append((layer,) + tuple(box))

    def pin(self, net, index=0):
        return self.pins[net][index][1:]


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def mcon_strip(cv, x1, y1, x2, y2):
    """mcon cuts in a li box and the met1 over them; returns the met1 box."""
    cuts = cv.cuts("mcon", x1, y1, x2, y2)
    across, along = round(cuts[2] - cuts[0], 3), round(cuts[3] - cuts[1], 3)
    wide = across >= along
    ex, ey = (0.06, 0.03) if wide else (0.03, 0.06)
    m1 = [cuts[0] - ex, cuts[1] - ey, cuts[2] + ex, cuts[3] + ey]
    # met1 minimum area, grown along the strip (across it for a single cut)
    if (m1[2] - m1[0]) * (m1[3] - m1[1]) < 0.09:
        if across > along:
            m1[0], m1[2] = (m1[0] + m1[2]) / 2 - 0.2, (m1[0] + m1[2]) / 2 + 0.2
        else:
            m1[1], m1[3] = (m1[1] + m1[3]) / 2 - 0.2, (m1[1] + m1[3]) / 2 + 0.2
    return cv.box("met1", *m1)


def via_stack(cv, x1, y1, x2, y2, low, high):
    """Every metal from low to high over the box, with cut arrays between them."""
    order = ["li", "met1", "met2", "met3", "met4"]
    cut_of = {"met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3"}
    levels = order[order.index(low):order.index(high) + 1]
    for layer in levels:
        cv.box(layer, x1, y1, x2, y2)
    for upper in levels[1:]:
        rule = CUTS[cut_of[upper]]
        margin = max(rule[key][2] for key in ("below", "above") if key in rule)
        cv.cuts(cut_of[upper], x1 + margin, y1 + margin, x2 - margin, y2 - margin)
    return (x1, y1, x2, y2)


def tap_strip(cv, x1, y1, x2, y2, kind):
    """Substrate (p) or well (n) tap strip with its implant, contacts, li and met1."""
    cv.box("tap", x1, y1, x2, y2)
    cv.box("psdm" if kind == "p" else "nsdm", *grow((x1, y1, x2, y2), IMPLANT_ENCLOSURE))
    if kind == "n":
        cv.box("nwell", *grow((x1, y1, x2, y2), WELL_ENCLOSURE))
    horizontal = (x2 - x1) >= (y2 - y1)
    mx, my = (0.12, 0.06) if horizontal else (0.06, 0.12)
    cuts = cv.cuts("licon", x1 + mx, y1 + my, x2 - mx, y2 - my)
    li = cv.box("li", *grow(cuts, 0.08 if horizontal else 0.0, 0.0 if horizontal else 0.08))
    return mcon_strip(cv, *li)


def tap_ring(cv, x1, y1, x2, y2, kind, width=TAP_WIDTH):
    """Tap ring whose outer edge is the box; returns its four met1 sides."""
    sides = [
        (x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
        (x1, y1 + width + 0.2, x1 + width, y2 - width - 0.2),
        (x2 - width, y1 + width + 0.2, x2, y2 - width - 0.2),
    ]
    metal = [tap_strip(cv, *side, kind) for side in sides]
    # close the corners in tap, li and met1 without more cuts
    for layer, inset in (("tap", 0.0), ("li", 0.06), ("met1", 0.03)):
        cv.box(layer, x1 + inset, y1 + inset, x1 + width - inset, y2 - inset)
        cv.box(layer, x2 - width + inset, y1 + inset, x2 - inset, y2 - inset)
    return metal


FLAVOURS = {
    "nfet_01v8": ("n", False), "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False), "pfet_01v8_lvt": ("p", True),
}


class Fingers:
    """A drawn finger row: met1 columns by index and gate met1 bars by net."""

    def __init__(self):
        self.columns = []
        self.nets = []
        self.bars = []
        self.diff = None


def finger_row(cv, x, y, flavour, w, l, nets, gates, sd=None):
    """One diffusion crossed by len(gates) poly fingers of w/l.

    nets lists the net of every source/drain column (one more than the fingers), and gates
    gives (net, side) for each finger, side "top" or "bottom" for the poly bar it joins.
    The row's lower-left diffusion corner is (x, y)."""
    polarity, lvt = FLAVOURS[flavour]
    if sd is None:
        sd = 0.29 if l >= 0.5 else 0.33
    count = len(gates)
    assert len(nets) == count + 1
    row = Fingers()
    x2 = snap(x + count * l + (count + 1) * sd)
    y2 = snap(y + w)
    row.diff = cv.box("diff", x, y, x2, y2)
    cv.box("psdm" if polarity == "p" else "nsdm", *grow(row.diff, IMPLANT_ENCLOSURE))
    if lvt:
        cv.box("lvtn", *grow(row.diff, LVT_ENCLOSURE))

    # source and drain columns
    for index, net in enumerate(nets):
        cx = snap(x + index * (l + sd) + sd / 2)
        cuts = cv.cuts("licon", cx - 0.085, y + 0.06, cx + 0.085, y2 - 0.06)
        li = cv.box("li", cx - 0.085, cuts[1] - 0.08, cx + 0.085, cuts[3] + 0.08)
        cuts = cv.cuts("mcon", cx - 0.085, li[1] + 0.03, cx + 0.085, li[3] - 0.03)
        top, bottom = cuts[3] + 0.03, cuts[1] - 0.03
        if top - bottom < 0.4:
            top, bottom = (top + bottom) / 2 + 0.2, (top + bottom) / 2 - 0.2
        row.columns.append(cv.box("met1", cx - 0.145, bottom, cx + 0.145, top))
        row.nets.append(net)

    # poly fingers, joined on each side into bars of one net
    bar_y = {"top": (y2 + BAR_GAP, y2 + BAR_GAP + BAR_HEIGHT),
             "bottom": (y - BAR_GAP - BAR_HEIGHT, y - BAR_GAP)}
    for index, (net, side) in enumerate(gates):
        px = snap(x + sd + index * (l + sd))
        low = bar_y["bottom"][0] if side == "bottom" else y - GATE_EXTENSION
        high = bar_y["top"][1] if side == "top" else y2 + GATE_EXTENSION
        cv.box("poly", px, low, px + l, high)
    index = 0
    used_sides = set()
    while index < count:
        net, side = gates[index]
        end = index
        while end + 1 < count and gates[end + 1] == (net, side):
            end += 1
        bx1 = snap(x + sd + index * (l + sd))
        bx2 = snap(x + sd + end * (l + sd) + l)
        if bx2 - bx1 < 0.45:
            middle = (bx1 + bx2) / 2
            bx1, bx2 = snap(middle - 0.225), snap(middle + 0.225)
        by1, by2 = bar_y[side]
        cv.box("poly", bx1, by1, bx2, by2)
        cuts = cv.cuts("licon", bx1 + 0.05, by1 + 0.08, bx2 - 0.05, by2 - 0.08)
        li = cv.box("li", cuts[0] - 0.08, cuts[1], cuts[2] + 0.08, cuts[3])
        m1 = mcon_strip(cv, *li)
        row.bars.append((net, side, m1))
        used_sides.add(side)
        index = end + 1
    for side in used_sides:
        by1, by2 = bar_y[side]
        cv.box("npc", x - 0.1, by1 - 0.02, x2 + 0.1, by2 + 0.02)
    return row


def column_via(cv, row, index, y1, y2):
    """A via1 from column index up to met2 between y1 and y2 (met2 drawn by the caller)."""
    column = row.columns[index]
    cx = (column[0] + column[2]) / 2
    cuts = cv.cuts("via", cx - 0.075, y1, cx + 0.075, y2)
    cv.box("met1", column[0], min(column[1], cuts[1] - 0.085), column[2], max(column[3], cuts[3] + 0.085))
    return cuts


def strap_columns(cv, row, net, y1, y2):
    """met2 strap over the row joining every column of net through via1; returns the strap."""
    indices = [i for i, n in enumerate(row.nets) if n == net]
    for index in indices:
        column_via(cv, row, index, y1 + 0.085, y2 - 0.085)
    return cv.box("met2", row.columns[indices[0]][0], y1, row.columns[indices[-1]][2], y2)


def matched_pair(cv, x, y):
    """M1 (40 x 8/2) split around M2 (6 x 8/2), M2 in its own well at s, dummies at both ends.

    M1's well is one ring-shaped n-well at vdd with an n-tap guard ring, with a hole for
    M2's island. g1 joins the two halves under the row on met1, tia_out over it on met2;
    s and d2 leave upwards, so neither crosses g1 or tia_out."""
    w, l, sd = 8.0, 2.0, 0.29
    pitch = l + sd
    group = Group()
    y0 = y + 2.38
    ring = [x + 0.18, y0 - 2.2, None, y0 + w + 2.2]
    half = 21 * l + 22 * sd

    # M1 left half, M2's island, M1 right half
    left_x = ring[0] + TAP_WIDTH + TAP_TO_DIFF
    island_well_x = snap(left_x + half + WELL_ENCLOSURE + 1.27)
    tap_left = island_well_x + WELL_ENCLOSURE
    m2_x = snap(tap_left + TAP_WIDTH + TAP_TO_DIFF)
    m2_width = 6 * l + 7 * sd
    tap_right = snap(m2_x + m2_width + TAP_TO_DIFF)
    island_well_x2 = snap(tap_right + TAP_WIDTH + WELL_ENCLOSURE)
    right_x = snap(island_well_x2 + 1.27 + WELL_ENCLOSURE)
    ring[2] = snap(right_x + half + TAP_TO_DIFF + TAP_WIDTH)

    m1_nets = ["vdd"] + ["vdd" if i % 2 == 0 else "tia_out" for i in range(21)]
    m1_gates = [("vdd", "top")] + [("g1", "bottom")] * 20
    left = finger_row(cv, left_x, y0, "pfet_01v8_lvt", w, l, m1_nets, m1_gates, sd)
    right = finger_row(cv, right_x, y0, "pfet_01v8_lvt", w, l, m1_nets[::-1], m1_gates[::-1], sd)
    m2 = finger_row(cv, m2_x, y0, "pfet_01v8_lvt", w, l, ["s", "d2"] * 3 + ["s"],
                    [("tia_out", "bottom")] * 6, sd)
    taps = [tap_strip(cv, tx, y0, tx + TAP_WIDTH, y0 + w, "n") for tx in (tap_left, tap_right)]

    # wells: the island, and M1's well around it with a hole 1.27 wider than the island
    island = (island_well_x, y0 - WELL_ENCLOSURE, island_well_x2, y0 + w + WELL_ENCLOSURE)
    cv.box("nwell", *island)
    hole = grow(island, 1.27)
    outer = grow(tuple(ring), WELL_ENCLOSURE)
    cv.box("nwell", outer[0], outer[1], hole[0], outer[3])
    cv.box("nwell", hole[2], outer[1], outer[2], outer[3])
    cv.box("nwell", hole[0], outer[1], hole[2], hole[1])
    cv.box("nwell", hole[0], hole[3], hole[2], outer[3])
    ring_metal = tap_ring(cv, *ring, "n")

    # tia_out: M1 drains on met2 across the whole row, out through both sides
    track = (y0 + 0.4, y0 + 1.4)
    strap_columns(cv, left, "tia_out", *track)
    strap_columns(cv, right, "tia_out", *track)
    tia = cv.box("met2", ring[0] - 0.6, track[0], ring[2] + 0.6, track[1])
    group.add("tia_out", "met2", (tia[0], tia[1], tia[0] + 0.6, tia[3]))
    group.add("tia_out", "met2", (tia[2] - 0.6, tia[1], tia[2], tia[3]))

    # M2's gate bar to tia_out
    bar = [b for b in m2.bars if b[0] == "tia_out"][0][2]
    cv.box("met1", bar[0], y0 - 0.75, bar[2], bar[3])
    middle = snap((bar[0] + bar[2]) / 2)
    via_stack(cv, middle - 1.0, y0 - 0.75, middle + 1.0, y0 - 0.35, "met1", "met2")
    cv.box("met2", middle - 1.0, y0 - 0.75, middle + 1.0, track[1])

    # g1: both halves' bars joined on met1 under the row, out downwards on met2
    bars = [b[2] for b in left.bars + right.bars if b[0] == "g1"]
    bridge = cv.box("met1", bars[0][0], y0 - 1.3, bars[1][2], y0 - 0.9)
    for bar in bars:
        cv.box("met1", bar[0], bridge[1], bar[0] + 1.0, bar[3])
        cv.box("met1", bar[2] - 1.0, bridge[1], bar[2], bar[3])
    via_stack(cv, middle - 0.5, y0 - 1.3, middle + 0.5, y0 - 0.9, "met1", "met2")
    g1 = cv.box("met2", middle - 0.5, y, middle + 0.5, y0 - 0.9)
    group.add("g1", "met2", (g1[0], g1[1], g1[2], g1[1] + 0.6))

    # M1 sources and the dummies' gates to the ring at vdd
    vdd_track = (y0 + 6.6, y0 + 7.6)
    for row in (left, right):
        strap = strap_columns(cv, row, "vdd", *vdd_track)
        bar = [b for b in row.bars if b[0] == "vdd"][0][2]
        cv.box("met1", bar[0], bar[1], bar[2], bar[3] + 0.3)
        via_stack(cv, bar[0], bar[1], bar[2], bar[3] + 0.3, "met1", "met2")
        side = ring_metal[1]
        via_stack(cv, bar[0], side[1] - 0.1, bar[2], side[3] + 0.1, "met1", "met2")
        cv.box("met2", bar[0], strap[1], bar[2], side[3])
    group.add("vdd", "met1", ring_metal[1])
    group.add("vdd", "met1", ring_metal[0])

    # M2: s through the island's taps and out upwards at the left tap, d2 out in the middle
    s_track = (y0 + 2.6, y0 + 3.4)
    strap_columns(cv, m2, "s", *s_track)
    for tap in taps:
        via_stack(cv, tap[0] - 0.05, s_track[0], tap[2] + 0.05, s_track[1], "met1", "met2")
    cv.box("met2", taps[0][0] - 0.2, s_track[0], taps[1][2] + 0.2, s_track[1])
    s_exit = cv.box("met2", taps[0][0] - 0.2, s_track[0], taps[0][2] + 0.6, ring[3] + 0.8)
    group.add("s", "met2", (s_exit[0], s_exit[3] - 0.6, s_exit[2], s_exit[3]))
    d2_track = (y0 + 4.6, y0 + 5.4)
    strap_columns(cv, m2, "d2", *d2_track)
    d2_exit = cv.box("met2", middle - 0.5, d2_track[0], middle + 0.5, ring[3] + 0.8)
    group.add("d2", "met2", (d2_exit[0], d2_exit[3] - 0.6, d2_exit[2], d2_exit[3]))

    group.bbox = (x, y, snap(outer[2]), snap(max(outer[3], ring[3] + 0.8)))
    return group


def even_tracks(y0, w, count):
    """met2 track spans for count nets spread over a finger width."""
    height = min(1.0, (w - 0.2 - (count - 1) * 0.4) / count)
    if count == 1:
        return [(y0 + 0.1, y0 + 0.1 + height)]
    step = (w - 0.2 - height) / (count - 1)
    return [(snap(y0 + 0.1 + k * step), snap(y0 + 0.1 + k * step + height)) for k in range(count)]


def mos_group(cv, x, y, flavour, w, l, nets, gate, body, rows=None, sd=None, gap=1.0, offsets=None):
    """Finger rows side by side over one body tap strip, each column net on a met2 track.

    rows lists (nets, gate, tracks) for several devices sharing one tap (and well), where
    tracks maps each net to a track index, so that a net shared by neighbouring rows stays
    on one track and is joined across the gap; offsets, if given, puts each row's left edge.
    The gate bars rise to met2 pads."""
    polarity = FLAVOURS[flavour][0]
    group = Group()
    if rows is None:
        rows = [(nets, gate, None)]
    edge = WELL_ENCLOSURE if polarity == "p" else 0.0
    tap_y = y + edge
    y0 = snap(tap_y + TAP_WIDTH + TAP_TO_DIFF)
    cursor = x + edge
    drawn = []
    for index, (row_nets, row_gate, _) in enumerate(rows):
        if offsets:
            cursor = snap(x + edge + offsets[index])
        row = finger_row(cv, cursor, y0, flavour, w, l, row_nets, [(row_gate, "top")] * (len(row_nets) - 1), sd)
        drawn.append(row)
        cursor = snap(row.diff[2] + gap)
    x2 = drawn[-1].diff[2]
    tap = tap_strip(cv, x + edge, tap_y, x2, tap_y + TAP_WIDTH, "n" if polarity == "p" else "p")
    if polarity == "p":
        cv.box("nwell", x, y, x2 + edge, y0 + w + WELL_ENCLOSURE)

    straps = []
    for row, (row_nets, row_gate, tracks) in zip(drawn, rows):
        distinct = []
        for net in row_nets:
            if net not in distinct:
                distinct.append(net)
        spans = even_tracks(y0, w, max(2, len(distinct)))
        for k, net in enumerate(distinct):
            span = spans[tracks[net] if tracks else k]
            strap = strap_columns(cv, row, net, *span)
            if straps and straps[-1][0] == net and straps[-1][1][1] == strap[1]:
                strap = cv.box("met2", straps[-1][1][0], strap[1], strap[2], strap[3])
                group.pins[net].pop()
            straps.append((net, strap))
            group.add(net, "met2", strap)
        for net, side, bar in row.bars:
            pad = (bar[0], bar[1], max(bar[2], bar[0] + 0.5), bar[3] + 0.5)
            via_stack(cv, *pad, "met1", "met2")
            group.add(net, "met2", pad)

    # body tap, joined to its track where the body is one of the row's nets
    tied = [strap for net, strap in straps if net == body]
    if tied:
        strap = tied[0]
        via_stack(cv, strap[0], tap_y - 0.05, strap[2], tap_y + TAP_WIDTH + 0.05, "met1", "met2")
        cv.box("met2", strap[0], tap_y - 0.05, strap[2], strap[3])
    else:
        group.add(body, "met1", tap)
    group.bbox = (x, y, snap(x2 + edge), snap(y0 + w + BAR_GAP + BAR_HEIGHT + 0.5))
    return group


def load_row(cv, x, y, nsl_exits=()):
    """TIA load (20 x 8/8) and the follower sink (8/8) in one row, sink in the middle, p-tap ring.

    tia_out runs the whole row low in the diffusion and leaves at both ends; nsl runs above
    it and leaves upwards at the x positions in nsl_exits."""
    w, l, sd = 8.0, 8.0, 0.29
    group = Group()
    y0 = y + TAP_WIDTH + TAP_TO_DIFF
    x0 = x + TAP_WIDTH + TAP_TO_DIFF
    load_nets = ["nsl" if i % 2 == 0 else "tia_out" for i in range(11)]
    left = finger_row(cv, x0, y0, "nfet_01v8", w, l, load_nets, [("nbias", "top")] * 10, sd)
    sink = finger_row(cv, left.diff[2] + 0.5, y0, "nfet_01v8", w, l, ["nss", "xf"], [("nbias", "top")], sd)
    right = finger_row(cv, sink.diff[2] + 0.5, y0, "nfet_01v8", w, l, load_nets, [("nbias", "top")] * 10, sd)
    cv.box("nsdm", *grow(union(left.diff, right.diff), IMPLANT_ENCLOSURE))
    ring = (x, y, snap(right.diff[2] + TAP_TO_DIFF + TAP_WIDTH), snap(y0 + w + BAR_GAP + BAR_HEIGHT + 0.35 + TAP_WIDTH))
    ring_metal = tap_ring(cv, *ring, "p")
    group.add("vss", "met1", ring_metal[0])
    group.add("vss", "met1", ring_metal[1])

    # gate bars joined into one nbias line, out upwards on the left and right thirds
    bars = [b[2] for b in left.bars + sink.bars + right.bars]
    line = cv.box("met1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    for fraction in (0.25, 0.75):
        cx = snap(line[0] + fraction * (line[2] - line[0]))
        via_stack(cv, cx - 0.5, line[1] - 0.1, cx + 0.5, line[3] + 0.1, "met1", "met2")
        pin = cv.box("met2", cx - 0.5, line[1] - 0.1, cx + 0.5, ring[3] + 0.6)
        group.add("nbias", "met2", (pin[0], pin[3] - 0.6, pin[2], pin[3]))

    # load drains and sources across the whole row, out at both ends
    track = (y0 + 0.4, y0 + 1.4)
    strap_columns(cv, left, "tia_out", *track)
    strap_columns(cv, right, "tia_out", *track)
    strap = cv.box("met2", x - 0.6, track[0], ring[2] + 0.6, track[1])
    group.add("tia_out", "met2", (strap[0], strap[1], strap[0] + 0.6, strap[3]))
    group.add("tia_out", "met2", (strap[2] - 0.6, strap[1], strap[2], strap[3]))
    track = (y0 + 2.0, y0 + 3.0)
    left_strap = strap_columns(cv, left, "nsl", *track)
    right_strap = strap_columns(cv, right, "nsl", *track)
    cv.box("met2", left_strap[0], track[0], right_strap[2], track[1])
    for cx in nsl_exits:
        pin = cv.box("met2", cx - 0.5, track[0], cx + 0.5, ring[3] + 0.6)
        group.add("nsl", "met2", (pin[0], pin[3] - 0.6, pin[2], pin[3]))

    # sink's source and drain straight up
    for index, net in enumerate(sink.nets):
        column = sink.columns[index]
        cx = snap((column[0] + column[2]) / 2)
        column_via(cv, sink, index, y0 + 4.5, y0 + 7.5)
        pin = cv.box("met2", cx - 0.5, y0 + 4.4, cx + 0.5, ring[3] + 0.6)
        group.add(net, "met2", (pin[0], pin[3] - 0.6, pin[2], pin[3]))
    group.bbox = (x - 0.6, y, ring[2] + 0.6, ring[3] + 0.6)
    return group


def place(cv, build, x, y, turns=0, mirror=False):
    """Draws a group at the origin of a scratch cell, then copies it into cv turned by
    turns x 90 degrees (flipped top to bottom first), its lower-left corner at (x, y).
    Returns the group with its bbox and pins moved the same way."""
    scratch = Canvas(cv.layout, "scratch")
    group = build(scratch)
    turn = db.Trans(turns % 4, mirror, 0, 0)
    moved = db.Box(*[int(round(v / DBU)) for v in group.bbox]).transformed(turn)
    shift = db.Trans(int(round(x / DBU)) - moved.left, int(round(y / DBU)) - moved.bottom)
    whole = shift * turn
    for layer in cv.index.values():
        for shape in scratch.cell.shapes(layer).each():
            cv.cell.shapes(layer).insert(shape, whole)
    cv.layout.delete_cell(scratch.cell.cell_index())

    def move(box):
        b = db.Box(*[int(round(v / DBU)) for v in box]).transformed(whole)
        return (b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU)

    result = Group(tuple(round(v, 3) for v in move(group.bbox)))
    for net, boxes in group.pins.items():
        for layer, *box in boxes:
            result.add(net, layer, tuple(round(v, 3) for v in move(box)))
    return result


# range switch drive: (name, flavour, w, l, drain, gate, source); sources at a rail run to the tap
DRIVE_PMOS = [
    ("xinvp", "pfet_01v8", 1.0, 0.15, "lo_b", "lo", "vdd"),
    ("xpup", "pfet_01v8", 0.42, 0.15, "gate_p", "lo", "p_up"),
    ("xpsource", "pfet_01v8", 0.42, 4.0, "p_up", "pfc", "vdd"),
    ("xrampref", "pfet_01v8", 0.42, 4.0, "ramp_n", "pfc", "vdd"),
    ("xnsource", "pfet_01v8", 0.42, 4.0, "n_up", "pfc", "vdd"),
    ("xnup", "pfet_01v8", 0.42, 0.15, "gate_n", "lo_b", "n_up"),
]
DRIVE_NMOS = [
    ("xinvn", "nfet_01v8", 0.42, 0.15, "lo_b", "lo", "vss"),
    ("xpdown", "nfet_01v8", 0.42, 0.15, "gate_p", "lo", "p_down"),
    ("xpsink", "nfet_01v8", 1.0, 4.0, "p_down", "ramp_n", "vss"),
    ("xrampdiode", "nfet_01v8", 1.0, 4.0, "ramp_n", "ramp_n", "vss"),
    ("xnsink", "nfet_01v8", 1.0, 4.0, "n_down", "ramp_n", "vss"),
    ("xndown", "nfet_01v8", 0.42, 0.15, "gate_n", "lo_b", "n_down"),
]
# channel tracks from the PMOS row up; PMOS-only nets low, NMOS-only nets high
DRIVE_TRACKS = ["pfc", "p_up", "n_up", "lo", "lo_b", "gate_p", "gate_n", "ramp_n", "p_down", "n_down"]


def range_drive(cv, x, y):
    """Current-starved gate drivers of the range switch, with their gate capacitors.

    PMOS row over an n-tap at the bottom, NMOS row under a p-tap above it, and a channel of
    met3 tracks between the rows that every terminal reaches on its own met2 line. The two
    MIMs sit on top; gate_p and gate_n leave upwards along the west and east sides."""
    sd, gap = 0.8, 0.6
    group = Group()
    tap_y = y + WELL_ENCLOSURE
    p_y0 = snap(tap_y + TAP_WIDTH + TAP_TO_DIFF)
    p_pad = snap(p_y0 + 2.1)
    track0 = snap(p_pad + 0.9)
    tracks = {net: snap(track0 + 0.8 * k) for k, net in enumerate(DRIVE_TRACKS)}
    n_pad = snap(tracks[DRIVE_TRACKS[-1]] + 0.9)
    n_top = snap(n_pad + 1.1)
    x_start = x + 1.6
    reach = {}

    def terminal(net, cx, pad_y, column, toward):
        if net in ("vdd", "vss"):
            return
        if toward > 0:
            cv.box("met1", cx - 0.15, min(column[1], pad_y - 0.25), cx + 0.15, pad_y + 0.25)
        else:
            cv.box("met1", cx - 0.15, pad_y - 0.25, cx + 0.15, max(column[3], pad_y + 0.25))
        cv.cuts("via", cx - 0.075, pad_y - 0.075, cx + 0.075, pad_y + 0.075)
        track = tracks[net]
        cv.box("met2", cx - 0.15, min(pad_y, track) - 0.25, cx + 0.15, max(pad_y, track) + 0.25)
        cv.cuts("via2", cx - 0.1, track - 0.1, cx + 0.1, track + 0.1)
        reach.setdefault(net, []).append(cx)

    rows = []
    for devices, polarity in ((DRIVE_PMOS, "p"), (DRIVE_NMOS, "n")):
        cursor = x_start
        for name, flavour, w, l, drain, gate, source in devices:
            if polarity == "p":
                y0, side, pad_y, toward = p_y0, "top", p_pad, 1
            else:
                y0, side, pad_y, toward = snap(n_top - w), "bottom", n_pad, -1
            row = finger_row(cv, cursor, y0, flavour, w, l, [drain, source], [(gate, side)], sd)
            rows.append((polarity, row))
            for index, net in enumerate((drain, source)):
                column = row.columns[index]
                terminal(net, centre(column)[0], pad_y, column, toward)
            bar = row.bars[0][2]
            gx = snap(cursor + sd + l / 2)
            if toward > 0:
                cv.box("met1", gx - 0.15, bar[1], gx + 0.15, pad_y + 0.25)
            else:
                cv.box("met1", gx - 0.15, pad_y - 0.25, gx + 0.15, bar[3])
            terminal(gate, gx, pad_y, bar, toward)
            cursor = snap(row.diff[2] + gap)
    x_end = max(r.diff[2] for polarity, r in rows)
    for polarity, implant in (("p", "psdm"), ("n", "nsdm")):
        cv.box(implant, *grow(union(*[r.diff for pol, r in rows if pol == polarity]), IMPLANT_ENCLOSURE))

    # tracks
    for net, xs in reach.items():
        cv.box("met3", min(xs) - 0.2, tracks[net] - 0.2, max(xs) + 0.2, tracks[net] + 0.2)

    # taps: sources at a rail run straight to them
    n_tap = tap_strip(cv, x + 0.5, tap_y, x_end, tap_y + TAP_WIDTH, "n")
    cv.box("nwell", x, y, x_end + WELL_ENCLOSURE, p_pad - 0.3)
    p_tap_y = snap(n_top + TAP_TO_DIFF)
    p_tap = tap_strip(cv, x + 0.5, p_tap_y, x_end, p_tap_y + TAP_WIDTH, "p")
    for polarity, row in rows:
        for index, net in enumerate(row.nets):
            column = row.columns[index]
            if net == "vdd":
                cv.box("met1", column[0], n_tap[1], column[2], column[3])
            if net == "vss":
                cv.box("met1", column[0], column[1], column[2], p_tap[3])
    group.add("vdd", "met1", n_tap)
    group.add("vss", "met1", p_tap)

    # gate capacitors over the p-tap, bottom plates down to it
    cap_y = snap(p_tap_y + TAP_WIDTH + 1.0)
    cap_p = draw_mim_capacitor(cv, (x, cap_y), 8.0, "gate_p", "vss", "east")
    cap_n = draw_mim_capacitor(cv, (x_end - 12.1 + 1.2, cap_y), 8.0, "gate_n", "vss", "west")
    for cap in (cap_p, cap_n):
        pin = cap.pin("vss")
        cv.box("met2", pin[0], p_tap[1] - 0.1, pin[2], pin[1] + 0.5)
        via_stack(cv, pin[0], p_tap[1] - 0.1, pin[2], p_tap[3] + 0.1, "met1", "met2")

    # gate_p and gate_n: track ends out to the sides and up along the capacitors' pins
    top = snap(cap_y + 8.4 + 1.0)
    for net, cap in (("gate_p", cap_p), ("gate_n", cap_n)):
        pin = cap.pin(net)
        cx = centre(pin)[0]
        xs = reach[net]
        cv.box("met3", min(xs + [cx]) - 0.2, tracks[net] - 0.2, max(xs + [cx]) + 0.2, tracks[net] + 0.2)
        cv.cuts("via2", cx - 0.1, tracks[net] - 0.1, cx + 0.1, tracks[net] + 0.1)
        line = cv.box("met2", cx - 0.4, tracks[net] - 0.25, cx + 0.4, top)
        group.add(net, "met2", (line[0], top - 0.6, line[2], top))

    # pfc and lo out to the west side on met2
    for net in ("pfc", "lo"):
        cx = snap(x + 0.6 if net == "pfc" else x + 1.2)
        xs = reach[net]
        cv.box("met3", cx - 0.2, tracks[net] - 0.2, max(xs) + 0.2, tracks[net] + 0.2)
        cv.cuts("via2", cx - 0.1, tracks[net] - 0.1, cx + 0.1, tracks[net] + 0.1)
        group.add(net, "met2", cv.box("met2", cx - 0.2, tracks[net] - 0.25, cx + 0.2, tracks[net] + 0.25))
    group.add("lo_b", "met3", (min(reach["lo_b"]), tracks["lo_b"] - 0.2, max(reach["lo_b"]), tracks["lo_b"] + 0.2))
    group.bbox = (x, y, snap(max(x_end + WELL_ENCLOSURE, cap_n.bbox[2])), top)
    return group


def wire(cv, layer, x1, y1, x2, y2, width=0.8):
    """Straight wire between two points on one axis, with square ends half a width past them."""
    half = width / 2
    return cv.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cv, x, y, low, high, size=0.8):
    return via_stack(cv, x - size / 2, y - size / 2, x + size / 2, y + size / 2, low, high)


def centre(box):
    return (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))


def label_on(cv, net, layer, box):
    x, y = centre(box)
    cv.label(layer, net, x, y)


def draw_core(cv):
    """Floorplan and wiring of the core.

    Rows from the bottom: the load row, the follower parts, the matched pair (g1 up), a
    channel for pd, rf_mid and tia_out, then the resistor array with Cc, Rg and the trim
    switches on its west and Cf2, Cf1 on its east. The switch drive sits in the bottom
    right corner, beyond tia_out's line up the east side. pd, g1 and tia_out run on met3
    and so never pass under another wire; other signals use met1 and met2."""
    # blocks
    load = load_row(cv, 0.6, 0.0, nsl_exits=[50.0])
    pair = place(cv, lambda c: matched_pair(c, 0, 0), 61.5, 30.0, mirror=True)
    array = draw_resistor_array(cv, (41.0, 60.0), mirror=True)
    cf2 = draw_mim_capacitor(cv, (95.67, 60.0), 44.3, "pd", "rf_mid", "east")
    cf1 = draw_mim_capacitor(cv, (147.5, 60.0), 62.1, "rf_mid", "tia_out", "east")
    cc = draw_mim_capacitor(cv, (2.0, 62.0), 32.0, "tia_out", "vdd", "west")
    rg = draw_rg_segments(cv, (4.0, 136.67))
    trim_rows = [
        (["vdd", "rg4"], "trim4", {"vdd": 0, "rg4": 1}),
        (["rg4", "rg3", "rg4"], "trim3", {"rg4": 1, "rg3": 0}),
        (["rg3", "rg2"] * 2 + ["rg3"], "trim2", {"rg3": 0, "rg2": 1}),
        (["rg2", "rg1"] * 4 + ["rg2"], "trim1", {"rg2": 1, "rg1": 0}),
        (["rg1", "rg0"] * 8 + ["rg1"], "trim0", {"rg1": 0, "rg0": 1}),
    ]
    trim = mos_group(cv, 4.0, 166.0, "pfet_01v8", 9.0, 0.15, None, None, "vdd", rows=trim_rows,
                     offsets=[2.0, 7.0, 12.0, 18.0, 25.0])
    cx = draw_mim_capacitor(cv, (130.0, 13.0), 12.0, "xf", "vss", "east")
    mc2 = place(cv, lambda c: mos_group(c, 0, 0, "pfet_01v8_lvt", 8.0, 1.0, ["d2", "xf", "d2"], "pfc", "d2"),
                118.3, 17.0, turns=2)
    mfb = mos_group(cv, 103.0, 14.0, "nfet_01v8", 8.0, 8.0, ["nfb", "s"], "x", "vss")
    swp = place(cv, lambda c: mos_group(c, 0, 0, "pfet_01v8_lvt", 10.0, 0.35, ["pd", "rf_mid"] * 4 + ["pd"],
                                        "gate_p", "vdd"), 100.0, 44.5, turns=2)
    swn = place(cv, lambda c: mos_group(c, 0, 0, "nfet_01v8_lvt", 5.0, 0.15, ["pd", "rf_mid"] * 2 + ["pd"],
                                        "gate_n", "vss"), 108.0, 49.6, turns=2)
    drive = range_drive(cv, 182.5, 12.0)

    # tia_out: array to the pair's west end, Cc into that, and the load row, the pair's
    # east end and Cf1 on one line up the east side
    x_tia = centre(array.pin("tia_out"))[0]
    wire(cv, "met2", x_tia, 58.5, x_tia, 60.5, 1.3)
    via(cv, x_tia, 58.5, "met2", "met3")
    pin = pair.pin("tia_out", 0)
    wire(cv, "met3", x_tia, 58.5, x_tia, centre(pin)[1])
    via(cv, x_tia, centre(pin)[1], "met2", "met3")
    wire(cv, "met2", pin[0], centre(pin)[1], x_tia, centre(pin)[1], 1.0)
    pin = cc.pin("tia_out")
    wire(cv, "met2", centre(pin)[0], 60.0, centre(pin)[0], pin[1] + 0.5, 1.2)
    via(cv, centre(pin)[0], 60.0, "met2", "met3")
    wire(cv, "met3", centre(pin)[0], 60.0, centre(pin)[0], 50.0)
    wire(cv, "met3", centre(pin)[0], 50.0, x_tia, 50.0)
    east = 180.5
    for pin in (load.pins["tia_out"][1][1:], pair.pins["tia_out"][1][1:]):
        y = centre(pin)[1]
        wire(cv, "met2", pin[0], y, east, y, 1.0)
        via(cv, east, y, "met2", "met3")
    pin = cf1.pin("tia_out")
    x_cf1 = centre(pin)[0]
    wire(cv, "met3", east, centre(load.pins["tia_out"][1][1:])[1], east, 58.0)
    wire(cv, "met3", east, 58.0, x_cf1, 58.0)
    via(cv, x_cf1, 58.0, "met2", "met3")
    wire(cv, "met2", x_cf1, 58.0, x_cf1, 60.5, 1.2)

    # pd: array to Cf2's top plate, with the range switch on the way
    x_pd = centre(array.pin("pd"))[0]
    wire(cv, "met2", x_pd, 57.5, x_pd, 60.5, 1.3)
    via(cv, x_pd, 57.5, "met2", "met3")
    pin = cf2.pin("pd")
    x_cf2 = centre(pin)[0]
    wire(cv, "met2", x_cf2, 57.5, x_cf2, 60.5, 1.2)
    via(cv, x_cf2, 57.5, "met2", "met3")
    wire(cv, "met3", x_pd, 57.5, 112.0, 57.5)
    for group in (swp, swn):
        track = group.pin("pd")
        x = snap(track[0] + 0.6)
        wire(cv, "met3", x, 57.5, x, centre(track)[1])
        via(cv, x, centre(track)[1], "met2", "met3")

    # rf_mid: array to the switch and to both capacitors' shared node
    x_rf = centre(array.pin("rf_mid"))[0]
    wire(cv, "met2", x_rf, 53.0, x_rf, 60.5, 1.3)
    via(cv, x_rf, 53.0, "met2", "met3")
    ends = [centre(cf2.pin("rf_mid"))[0], centre(cf1.pin("rf_mid"))[0]]
    wire(cv, "met3", x_rf, 53.0, ends[1], 53.0)
    for x in ends:
        via(cv, x, 53.0, "met2", "met3")
        wire(cv, "met2", x, 53.0, x, 60.5, 1.2)
    for group in (swp, swn):
        track = group.pin("rf_mid")
        x = snap(track[2] - 0.6)
        wire(cv, "met3", x, 53.0, x, centre(track)[1])
        via(cv, x, centre(track)[1], "met2", "met3")

    # s: array down the west side, under the channel, to the pair's island and MNfb's drain
    x_s = centre(array.pin("s"))[0]
    pin = pair.pin("s")
    x_island = centre(pin)[0]
    wire(cv, "met2", x_s, 27.0, x_s, 60.5, 1.3)
    via(cv, x_s, 27.0, "met2", "met3")
    wire(cv, "met3", x_s, 27.0, x_island, 27.0)
    via(cv, x_island, 27.0, "met2", "met3")
    wire(cv, "met2", x_island, 27.0, x_island, pin[3], 1.0)
    drain = centre(mfb.pin("s"))
    via(cv, *drain, "met2", "met3")
    wire(cv, "met3", drain[0], drain[1], drain[0], 27.0)

    # nfb, nss, nsl: array down to the channel, west past the pair, then down to their rows
    routes = [("nfb", 47.5, 56.0, 15.2), ("nss", 46.0, 53.0, 12.5), ("nsl", 44.5, 50.0, None)]
    for net, y_turn, x_down, y_end in routes:
        x_pin = centre(array.pin(net))[0]
        wire(cv, "met2", x_pin, y_turn, x_pin, 60.5, 1.3)
        via(cv, x_pin, y_turn, "met1", "met2")
        wire(cv, "met1", x_pin, y_turn, x_down, y_turn)
        via(cv, x_down, y_turn, "met1", "met2")
        if y_end is None:
            wire(cv, "met2", x_down, y_turn, x_down, load.pin("nsl")[1], 1.0)
            continue
        wire(cv, "met2", x_down, y_turn, x_down, y_end)
        via(cv, x_down, y_end, "met2", "met3")
        if net == "nfb":
            end = centre(mfb.pin("nfb"))
        else:
            sink = load.pin("nss")
            end = (centre(sink)[0], y_end)
            wire(cv, "met2", end[0], sink[1], end[0], y_end, 1.0)
        wire(cv, "met3", x_down, y_end, end[0], y_end)
        via(cv, end[0], y_end, "met2", "met3")
        if net == "nfb":
            wire(cv, "met2", end[0], end[1], end[0], y_end)

    # d2 and xf around M2's cascode and the sink, Cx on xf
    pin = pair.pin("d2")
    track = mc2.pin("d2")
    wire(cv, "met2", centre(pin)[0], centre(track)[1], centre(pin)[0], pin[3], 1.0)
    y_xf = centre(mc2.pin("xf"))[1]
    sink = load.pin("xf")
    wire(cv, "met2", centre(sink)[0], sink[1], centre(sink)[0], y_xf, 1.0)
    via(cv, centre(sink)[0], y_xf, "met2", "met3")
    via(cv, centre(mc2.pin("xf"))[0], y_xf, "met2", "met3")
    # Cx's top plate pin carries its own met3 landing, so the line ends on it without a via
    x_cx = centre(cx.pin("xf"))[0]
    xf_line = wire(cv, "met3", centre(sink)[0], y_xf, x_cx, y_xf)

    # Rg's nodes up to the trim switches, and rg0 across to the array
    for net in ("rg4", "rg3", "rg2", "rg1", "rg0"):
        x = centre(rg.pin(net))[0]
        top = rg.pin(net)[3]
        track = [b[1:] for b in trim.pins[net] if b[1] <= x - 0.4 and b[3] >= x + 0.4][0]
        via(cv, x, top - 0.45, "met2", "met3")
        via(cv, x, centre(track)[1], "met2", "met3")
        wire(cv, "met3", x, top - 0.45, x, centre(track)[1])
    x = centre(rg.pin("rg0"))[0]
    stub = array.pin("rg0")
    y = centre(stub)[1]
    wire(cv, "met3", x, y, stub[0] + 1.5, y, 0.5)
    via_stack(cv, stub[0] + 1.0, stub[1], stub[0] + 2.0, stub[3], "met2", "met3")
    wire(cv, "met3", x, top - 0.45, x, y, 0.8)

    # trim lines straight up to the cell's top edge
    top_edge = array.bbox[3]
    for index in range(5):
        net = "trim%d" % index
        pad = trim.pin(net)
        line = cv.box("met2", pad[0], pad[1], pad[0] + 0.5, top_edge)
        label_on(cv, net, "met2", (line[0], top_edge - 0.5, line[2], top_edge))

    # supplies: vdd on met4 from the pair's ring to Cc, Rg and the trim well; vss on the
    # load row's ring, with Cx and the array's ring tied to it
    strap = cv.box("met4", 0.2, 28.2, 178.0, 29.6)
    ring = pair.pins["vdd"][0][1:]
    for x in (70.0, 90.0, 150.0, 170.0):
        via_stack(cv, x - 0.4, ring[1] - 0.3, x + 0.4, ring[3] + 0.3, "met1", "met4")
        cv.box("met4", x - 0.4, strap[1], x + 0.4, ring[3] + 0.3)
    spine = cv.box("met4", 0.2, 28.2, 1.6, 168.5)
    pin = cc.pin("vdd")
    x = centre(pin)[0]
    wire(cv, "met2", x, 59.5, x, pin[1] + 0.5, 1.2)
    via(cv, x, 59.5, "met2", "met4")
    cv.box("met4", spine[0], 59.1, x + 0.4, 59.9)
    pin = rg.pin("vdd")
    x = centre(pin)[0]
    tap = trim.pins["vdd"][-1][1:]
    via(cv, x, pin[3] - 0.45, "met2", "met3")
    wire(cv, "met3", x, pin[3] - 0.45, x, centre(tap)[1])
    via(cv, x, centre(tap)[1], "met1", "met4")
    cv.box("met4", spine[0], centre(tap)[1] - 0.4, x + 0.4, centre(tap)[1] + 0.4)
    well = swp.bbox
    cv.box("nwell", well[0], pair.bbox[3] - 0.5, well[2], well[1] + 1.5)
    vss_ring = load.pins["vss"][1][1:]
    for pin in (cx.pin("vss"), array.pins["vss"][1][1:]):
        x = centre(pin)[0]
        wire(cv, "met2", x, centre(vss_ring)[1], x, pin[1] + 0.3, 0.8)
        via(cv, x, centre(vss_ring)[1], "met1", "met2")

    # switch gates: along the channel's floor from the drive, under tia_out's east line
    for net, group, y in (("gate_p", swp, 44.9), ("gate_n", swn, 45.9)):
        pin = drive.pin(net)
        x_out = centre(pin)[0]
        wire(cv, "met2", x_out, pin[1], x_out, y)
        via(cv, x_out, y, "met1", "met2")
        pad = group.pin(net)
        x_in = snap(pad[0] + 0.4)
        wire(cv, "met1", x_in, y, x_out, y)
        if pad[1] > y + 0.4:
            via(cv, x_in, y, "met1", "met2")
            wire(cv, "met2", x_in, y, x_in, centre(pad)[1])

    # pfc from the drive to M2's cascode gate, under tia_out's east line
    pin = drive.pin("pfc")
    y = centre(pin)[1]
    gate = mc2.pin("pfc")
    x_gate = snap(gate[2] - 0.5)
    via(cv, centre(pin)[0], y, "met1", "met2")
    wire(cv, "met1", x_gate, y, centre(pin)[0], y)
    via(cv, x_gate, y, "met1", "met2")
    wire(cv, "met2", x_gate, y, x_gate, centre(gate)[1])

    # drive's supplies: vdd from the pair's ring and vss from the load row's ring, both
    # under tia_out's east line
    tap = drive.pin("vdd")
    x = snap(tap[0] + 0.45)
    y = centre(tap)[1]
    via(cv, x, y, "met1", "met2")
    ring = pair.bbox[2] - 0.33
    via_stack(cv, ring - 0.25, 35.6, ring + 0.25, 36.4, "met1", "met2")
    wire(cv, "met2", ring, 36.0, 181.5, 36.0)
    wire(cv, "met2", 181.5, y, 181.5, 36.0)
    wire(cv, "met2", 181.5, y, x, y)
    tap = drive.pin("vss")
    x = 212.8
    cv.box("met1", tap[2] - 0.8, tap[1], x + 0.4, tap[3])
    via_stack(cv, x - 0.4, tap[1] - 0.2, x + 0.4, tap[3] + 0.2, "met1", "met2")
    wire(cv, "met2", x, 3.4, x, centre(tap)[1])
    side = (load.bbox[2] - 1.0, 3.0, load.bbox[2] - 0.2, 3.8)
    via_stack(cv, *side, "met1", "met2")
    wire(cv, "met2", side[0] + 0.4, 3.4, x, 3.4)

    # ports and probed nets
    labels = [
        ("vdd", "met1", pair.pins["vdd"][1][1:]), ("vss", "met1", vss_ring),
        ("pd", "met2", array.pin("pd")), ("g1", "met2", pair.pin("g1")),
        ("nbias", "met2", load.pin("nbias")), ("pfc", "met2", mc2.pin("pfc")),
        ("xf", "met3", xf_line), ("x", "met2", mfb.pin("x")),
        ("tia_out", "met2", pair.pin("tia_out")), ("rf_mid", "met2", array.pin("rf_mid")),
        ("s", "met2", pair.pin("s")), ("d2", "met2", pair.pin("d2")), ("nsl", "met2", load.pin("nsl")),
        ("nss", "met2", load.pin("nss")), ("nfb", "met2", array.pin("nfb")),
        ("gate_p", "met2", swp.pin("gate_p")), ("gate_n", "met2", swn.pin("gate_n")),
        ("lo", "met2", drive.pin("lo")), ("lo_b", "met3", drive.pin("lo_b")),
    ]
    for net, layer, box in labels:
        label_on(cv, net, layer, box)


def main():
    layout = db.Layout()
    layout.dbu = DBU
    top = Canvas(layout, "core")
    draw_core(top)
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "core.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main()
