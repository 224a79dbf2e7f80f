#!/usr/bin/env python3
"""Drawn diode select of hoop-photoamp: eight channel switches and four park switches in one row."""
from devices import (Group, IMPLANT_ENCLOSURE, LVT_ENCLOSURE, TAP_TO_DIFF, TAP_WIDTH, WELL_ENCLOSURE,
    centre, column_via, finger_row, grow, label_on, place, snap, strap_columns, tap_ring, union,
    via_stack, write_cell)

W = 10.0
L = 0.35
FLAVOUR = "pfet_01v8_lvt"
WELL_TO_PTAP = 0.6
RING_GAP = 1.1
HALF_GAP = 0.6

# met2 tracks over the diffusion, from its lower edge
TOP_BAND = (W - 1.4, W - 0.6)
BOTTOM_BAND = (0.6, 1.4)
DIODE_TRACK = (3.0, 3.8)
PARK_PAD = (W / 2 - 0.4, W / 2 + 0.4)

# gate lines run from the bar's met1 away from the diffusion
LINE_NEAR = 0.3
LINE_FAR = 0.83
STUB = 0.5
DIODE_STUB = 0.6


def segment(diode, top, bottom, top_gate, bottom_gate):
    """Sixteen fingers of one diode: its columns alternate with the two channels' columns,
    each channel column between two fingers of that channel's switch."""
    columns = [diode, top, diode, bottom] * 4 + [diode]
    fingers = ([(top_gate, "top")] * 2 + [(bottom_gate, "bottom")] * 2) * 4
    return columns, fingers


def gate_lines(cv, row):
    """The bars of each gate net joined on a met1 line outside the row, with a via pad to met2
    in the middle of the line."""
    low, high = row.diff[1], row.diff[3]
    spans = {}
    for net, side, bar in row.bars:
        spans.setdefault((net, side), []).append(bar)
    pads = []
    for (net, side), bars in spans.items():
        x1, x2 = min(b[0] for b in bars), max(b[2] for b in bars)
        if side == "top":
            y1, y2 = high + LINE_NEAR, high + LINE_FAR
        else:
            y1, y2 = low - LINE_FAR, low - LINE_NEAR
        cv.box("met1", x1, y1, x2, y2)
        x = centre((x1, y1, x2, y2))[0]
        pads.append((net, via_stack(cv, x - STUB / 2, y1, x + STUB / 2, y2, "met1", "met2")))
    return pads


def channel_half(cv, diodes, park_gates, top, bottom):
    """Two diodes' segments either side of a shared park column, on one diffusion.

    diodes gives (diode, top gate, bottom gate) for the west and east segments, and park_gates
    the west and east park fingers as (gate, side). The top channel's columns join on a band
    near the upper edge, the bottom channel's near the lower edge, each diode's on a track
    below the middle, and park on a pad in the middle. The bbox is the diffusion, so a copy
    turned by 180 degrees lands its bands on the other's."""
    west_columns, west_fingers = segment(diodes[0][0], top, bottom, *diodes[0][1:])
    east_columns, east_fingers = segment(diodes[1][0], top, bottom, *diodes[1][1:])
    nets = west_columns + ["park"] + east_columns
    gates = west_fingers + list(park_gates) + east_fingers
    row = finger_row(cv, 0.0, 0.0, FLAVOUR, W, L, nets, gates)
    group = Group(row.diff)

    # channel bands
    group.add(top, "met2", strap_columns(cv, row, top, *TOP_BAND))
    group.add(bottom, "met2", strap_columns(cv, row, bottom, *BOTTOM_BAND))

    # diode tracks, each up to met3 over its segment's fifth column
    for diode, first in ((diodes[0][0], 0), (diodes[1][0], len(west_columns) + 1)):
        strap_columns(cv, row, diode, *DIODE_TRACK)
        x = centre(row.columns[first + 4])[0]
        pad = via_stack(cv, x - DIODE_STUB / 2, DIODE_TRACK[0], x + DIODE_STUB / 2, DIODE_TRACK[1], "met2", "met3")
        group.add(diode, "met3", pad)

    # park column up to met3
    index = len(west_columns)
    x = centre(row.columns[index])[0]
    column_via(cv, row, index, PARK_PAD[0] + 0.1, PARK_PAD[1] - 0.1)
    group.add("park", "met3", via_stack(cv, x - 0.3, PARK_PAD[0], x + 0.3, PARK_PAD[1], "met2", "met3"))

    for net, pad in gate_lines(cv, row):
        group.add(net, "met2", pad)
    return group


def draw_select(cv):
    """Floorplan and wiring of the select block.

    One row in one n-well: d0 and d1 on the west diffusion, d2 and d3 on the east one, which
    is the west one's layout turned by 180 degrees with pd_a and pd_b exchanged, so that the
    two channel nets see the same junctions and the same wiring. The park switches share a
    park column in the middle of each diffusion. An n-tap ring at vdd closes the well and a
    p-tap ring at vss closes the cell. Gates leave on met2 through the top and bottom edges,
    diodes and park on met3, pd_a through the east edge and pd_b through the west edge."""
    x0 = snap(TAP_WIDTH + WELL_TO_PTAP + WELL_ENCLOSURE + TAP_WIDTH + TAP_TO_DIFF)
    y0 = snap(TAP_WIDTH + WELL_TO_PTAP + WELL_ENCLOSURE + TAP_WIDTH + RING_GAP)

    # the two halves
    west = place(cv, lambda c: channel_half(c, [("d0", "a0_n", "b0_n"), ("d1", "a1_n", "b1_n")],
                                            [("p0_n", "top"), ("p1_n", "bottom")], "pd_a", "pd_b"), x0, y0)
    east = place(cv, lambda c: channel_half(c, [("d3", "b3_n", "a3_n"), ("d2", "b2_n", "a2_n")],
                                            [("p3_n", "top"), ("p2_n", "bottom")], "pd_b", "pd_a"),
                 snap(west.bbox[2] + HALF_GAP), y0, turns=2)
    row = union(west.bbox, east.bbox)
    cv.box("psdm", *grow(row, IMPLANT_ENCLOSURE))
    cv.box("lvtn", *grow(row, LVT_ENCLOSURE))

    # wells and rings
    n_ring = (snap(x0 - TAP_TO_DIFF - TAP_WIDTH), snap(y0 - RING_GAP - TAP_WIDTH),
              snap(row[2] + TAP_TO_DIFF + TAP_WIDTH), snap(row[3] + RING_GAP + TAP_WIDTH))
    n_sides = tap_ring(cv, *n_ring, "n")
    well = cv.box("nwell", *grow(n_ring, WELL_ENCLOSURE))
    cell = (0.0, 0.0, snap(well[2] + WELL_TO_PTAP + TAP_WIDTH), snap(well[3] + WELL_TO_PTAP + TAP_WIDTH))
    p_sides = tap_ring(cv, *cell, "p")
    middle = centre(row)

    def pins(net):
        return [pin[1:] for half in (west, east) for pin in half.pins.get(net, [])]

    def to_edge(layer, pad):
        """A line from the pad to the nearer of the top and bottom edges."""
        if centre(pad)[1] > middle[1]:
            return cv.box(layer, pad[0], pad[1], pad[2], cell[3])
        return cv.box(layer, pad[0], cell[1], pad[2], pad[3])

    ports = {}

    # channels: bands joined across the halves, pd_a out east, pd_b out west
    band = union(*pins("pd_a"))
    ports["pd_a"] = ("met2", cv.box("met2", band[2] - 1.0, band[1], cell[2], band[3]))
    cv.box("met2", *band)
    band = union(*pins("pd_b"))
    ports["pd_b"] = ("met2", cv.box("met2", cell[0], band[1], band[0] + 1.0, band[3]))
    cv.box("met2", *band)

    # diodes and gates to the edges
    for net in ("d0", "d1", "d2", "d3"):
        ports[net] = ("met3", to_edge("met3", pins(net)[0]))
    for net in ("a0_n", "a1_n", "a2_n", "a3_n", "b0_n", "b1_n", "b2_n", "b3_n", "p0_n", "p1_n", "p2_n", "p3_n"):
        ports[net] = ("met2", to_edge("met2", pins(net)[0]))

    # park: both pads on a met3 line through the middle, out through both edges
    pads = pins("park")
    cv.box("met3", *union(*pads))
    ports["park"] = ("met3", cv.box("met3", middle[0] - 0.3, cell[1], middle[0] + 0.3, cell[3]))

    # ports
    ports["vdd"] = ("met1", n_sides[0])
    ports["vss"] = ("met1", p_sides[0])
    order = ["vdd", "vss", "d0", "d1", "d2", "d3", "pd_a", "pd_b", "park", "a0_n", "a1_n", "a2_n", "a3_n",
             "b0_n", "b1_n", "b2_n", "b3_n", "p0_n", "p1_n", "p2_n", "p3_n"]
    for net in order:
        layer, box = ports[net]
        label_on(cv, net, layer, box)


if __name__ == "__main__":
    write_cell("select", draw_select)
