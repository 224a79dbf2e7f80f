"""Device drawing shared by the block scripts: cuts, taps and rings, finger rows,
res_high_po strips and arrays, MIM capacitors, risers and the placing of drawn groups."""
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


def strip_array(cv, x, y, width, pitch, columns, chains):
    """res_high_po strips on a pitch, joined by chains into series resistors, in a p-tap ring.

    Neighbouring strips join in met1 at alternate ends. A chain's vss end goes to the ring,
    its other ends leave southwards on met2; dummies tie to the ring at both ends. (x, y) is
    the lower-left corner of the ring's implant. Returns the pins by net as (x, met2 box)
    and the ring's met1 sides."""
    margin = 0.13 + RES_TAP_WIDTH + RES_TAP_GAP
    px, py = snap(x + margin), snap(y + margin)

    def left(column):
        return snap(px + column * pitch)

    tallest = max(snap(length + 2 * RES_HEAD) for role, length in columns)
    poly = (px, py, left(len(columns) - 1) + width, py + tallest)
    ring = (px - RES_TAP_GAP - RES_TAP_WIDTH, py - RES_TAP_GAP - RES_TAP_WIDTH,
            poly[2] + RES_TAP_GAP + RES_TAP_WIDTH, poly[3] + RES_TAP_GAP + RES_TAP_WIDTH)
    cv.box("rpm", *grow(poly, RES_RPM_MARGIN))
    cv.box("npc", *grow(poly, RES_NPC_MARGIN))
    heads = {}
    for column, (role, length) in enumerate(columns):
        heads[column, "bottom"], heads[column, "top"] = draw_res_high_po(cv, left(column), py, width, length,
                                                                          implants=False)
    resistor_tap_ring(cv, *ring)
    inner = (ring[0] + RES_TAP_WIDTH, ring[1] + RES_TAP_WIDTH, ring[2] - RES_TAP_WIDTH, ring[3] - RES_TAP_WIDTH)

    def to_ring(column, end):
        head = heads[column, end]
        if end == "bottom":
            cv.box("met1", head[0], inner[1] - 0.2, head[2], head[3])
        else:
            cv.box("met1", head[0], head[1], head[2], inner[3] + 0.2)

    terminals = []
    for chain, nets in chains:
        straps, first, last = resistor_chain(list(chain), nets)
        for end, low, high, net in straps:
            a, b = heads[low, end], heads[high, end]
            cv.box("met1", a[0], a[1], b[2], a[3])
        terminals += [(first, nets[0]), (last, nets[-1])]

    # neighbouring ends of one net share a strap and one pin
    pins = {}
    terminals.sort()
    for index, ((column, end), net) in enumerate(terminals):
        if net == "vss":
            to_ring(column, end)
            continue
        if index and terminals[index - 1] == ((column - 1, end), net):
            a, b = heads[column - 1, end], heads[column, end]
            cv.box("met1", a[0], a[1], b[2], a[3])
            continue
        head = heads[column, end]
        middle = snap((head[0] + head[2]) / 2)
        half = max(STUB, width) / 2 if width < 1.0 else 0.25
        y_via = snap(head[1] + 0.4)
        if head[2] - head[0] < 0.32:
            cv.box("met1", middle - half, head[1], middle + half, snap(head[1] + 0.8))
        via1(cv, middle, y_via)
        stub = cv.box("met2", middle - half, y, middle + half, y_via + 0.25)
        pins.setdefault(net, []).append((middle, stub))
    for column, (role, length) in enumerate(columns):
        if role == "dummy":
            to_ring(column, "bottom")
            to_ring(column, "top")
    sides = [(ring[0], ring[1], ring[2], ring[1] + RES_TAP_WIDTH), (ring[0], ring[3] - RES_TAP_WIDTH, ring[2], ring[3]),
             (ring[0], ring[1], ring[0] + RES_TAP_WIDTH, ring[3]), (ring[2] - RES_TAP_WIDTH, ring[1], ring[2], ring[3])]
    return pins, sides, (x, y, snap(ring[2] + 0.13), snap(ring[3] + 0.13))


# device rules used below (um)
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
LVT_ENCLOSURE = 0.18
TAP_TO_DIFF = 0.34
TAP_WIDTH = 0.29
GATE_EXTENSION = 0.13
BAR_GAP = 0.25
BAR_HEIGHT = 0.33
STUB = 0.32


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
    # The top and bottom sides' met1 covers only their centred cuts, which on some lengths
    # leaves a notch under 0.14 um beside a corner post, so both run the full length in met1.
    cv.box("met1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y1 + width - 0.03)
    cv.box("met1", x1 + 0.03, y2 - width + 0.03, x2 - 0.03, y2 - 0.03)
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


def tie_columns(cv, row, gate, body, tap):
    """Body columns down to the tap, gate columns up to the bar, in met1."""
    bar = row.bars[0][2]
    for column, net in zip(row.columns, row.nets):
        if net == body:
            cv.box("met1", column[0], tap[1], column[2], column[3])
        if net == gate:
            cv.box("met1", column[0], column[1], column[2], bar[3])
            cv.box("met1", min(bar[0], column[0]), bar[1], max(bar[2], column[2]), bar[3])


def tapped_row(cv, x, y, flavour, w, l, nets, gate, body, reach=0.0):
    """A finger row over its own body tap, gate bar on top, with body and gate columns tied.

    (x, y) is the well's lower-left corner for PMOS, the tap's for NMOS; the tap runs reach
    further west than the diffusion, to give the body a way out."""
    polarity = FLAVOURS[flavour][0]
    edge = WELL_ENCLOSURE if polarity == "p" else 0.0
    tap_y = snap(y + edge)
    y0 = snap(tap_y + TAP_WIDTH + TAP_TO_DIFF)
    row = finger_row(cv, snap(x + edge + reach), y0, flavour, w, l, nets, [(gate, "top")] * (len(nets) - 1))
    metal = tap_strip(cv, x + edge, tap_y, row.diff[2], tap_y + TAP_WIDTH, "n" if polarity == "p" else "p")
    if polarity == "p":
        cv.box("nwell", x, y, row.diff[2] + edge, y0 + w + edge)
    tie_columns(cv, row, gate, body, metal)
    return row, metal


def mos_capacitor(cv, x, y):
    """The 59 pF capacitor of an nbias filter: two rows of eight 25/20 NMOS fingers, every
    source and drain at vss on a tap between the rows, gate bars along the outer sides, in a
    p-tap ring.

    The bars join on met2 over the first fingers, and nbias leaves through the west side."""
    w, l, sd, count = 25.0, 20.0, 0.29, 8
    group = Group()
    x0 = snap(x + TAP_WIDTH + TAP_TO_DIFF)
    y_low = snap(y + TAP_WIDTH + 0.6 + BAR_HEIGHT + BAR_GAP)
    lower = finger_row(cv, x0, y_low, "nfet_01v8", w, l, ["vss"] * (count + 1), [("nbias", "bottom")] * count, sd)
    y_mid = snap(y_low + w + TAP_TO_DIFF)
    y_high = snap(y_mid + TAP_WIDTH + TAP_TO_DIFF)
    upper = finger_row(cv, x0, y_high, "nfet_01v8", w, l, ["vss"] * (count + 1), [("nbias", "top")] * count, sd)
    x2 = snap(lower.diff[2] + TAP_TO_DIFF + TAP_WIDTH)
    y2 = snap(y_high + w + BAR_GAP + BAR_HEIGHT + 0.6 + TAP_WIDTH)
    ring_metal = tap_ring(cv, x, y, x2, y2, "p")

    # sources and drains onto the middle tap, which joins the ring at both ends
    middle = tap_strip(cv, x0, y_mid, lower.diff[2], y_mid + TAP_WIDTH, "p")
    cv.box("psdm", x, y_mid - 0.125, x2, y_mid + TAP_WIDTH + 0.125)
    for column in lower.columns:
        cv.box("met1", column[0], column[1], column[2], middle[3])
    for column in upper.columns:
        cv.box("met1", column[0], middle[1], column[2], column[3])
    for side in ring_metal[2:]:
        cv.box("met1", min(side[0], middle[0]), middle[1], max(side[2], middle[2]), middle[3])

    # nbias: both bars on a met2 line over the first fingers, out to the west edge
    low_bar, high_bar = lower.bars[0][2], upper.bars[0][2]
    x_line = snap(x0 + sd + 0.8)
    via_stack(cv, x_line - 0.3, low_bar[1] - 0.15, x_line + 0.3, low_bar[3], "met1", "met2")
    via_stack(cv, x_line - 0.3, high_bar[1], x_line + 0.3, high_bar[3] + 0.15, "met1", "met2")
    cv.box("met2", x_line - 0.3, low_bar[1] - 0.15, x_line + 0.3, high_bar[3] + 0.15)
    y_pin = snap(y_low + w / 2)
    group.add("nbias", "met2", cv.box("met2", x - 0.13, y_pin - 0.3, x_line + 0.3, y_pin + 0.3))
    group.add("vss", "met1", ring_metal[1])
    group.bbox = (snap(x - 0.13), snap(y - 0.13), snap(x2 + 0.13), snap(y2 + 0.13))
    return group


# met2 risers from devices, rings and gate bars

def via1(cv, x, y):
    cv.cuts("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cv, x, y):
    cv.cuts("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def riser(cv, x, y1, y2, width=STUB):
    return cv.box("met2", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def track_riser(cv, y, track, x, y_from):
    """A met2 line from y_from to the met3 track of the given width centred at y, and the
    via2 onto it."""
    riser(cv, x, y_from, y + track / 2 if y_from < y else y - track / 2)
    via2(cv, x, y)


def column_riser(cv, column, top):
    """via1 on a source/drain column and a met2 line from there up to top."""
    x = centre(column)[0]
    y = snap(column[3] - 0.2)
    via1(cv, x, y)
    riser(cv, x, y - 0.16, top)
    return x


def bar_riser(cv, bar, x, top):
    """met1 pad on a gate bar at x, via1, and a met2 line up to top."""
    y = centre(bar)[1]
    via_stack(cv, x - 0.2, y - 0.2, x + 0.2, y + 0.2, "met1", "met2")
    riser(cv, x, y, top)
    return x


def ring_riser(cv, side, x, top):
    """via1 pad on a met1 ring side at x and a met2 line from it to top (up or down)."""
    via_stack(cv, x - 0.3, side[1] - 0.1, x + 0.3, side[3] + 0.1, "met1", "met2")
    riser(cv, x, centre(side)[1], top)
    return x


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


def write_cell(name, draw):
    """Draws the top cell name with draw(canvas) and writes it to the path on the command line,
    or to build/gds/NAME.gds."""
    layout = db.Layout()
    layout.dbu = DBU
    top = Canvas(layout, name)
    draw(top)
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", name + ".gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)


def island_in_well(cv, island, ring):
    """An n-well island, and around it the ring's own n-well with a hole 1.27 um wider than
    the island on every side, so that the island's well keeps its spacing."""
    cv.box("nwell", *island)
    hole = grow(island, 1.27)
    outer = grow(tuple(ring), WELL_ENCLOSURE)
    cv.box("nwell", outer[0], outer[1], hole[0], outer[3])
    cv.box("nwell", hole[2], outer[1], outer[2], outer[3])
    cv.box("nwell", hole[0], outer[1], hole[2], hole[1])
    cv.box("nwell", hole[0], hole[3], hole[2], outer[3])
    return outer
