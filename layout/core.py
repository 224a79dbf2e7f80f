#!/usr/bin/env python3
"""Drawn core of hoop-photoamp: transimpedance stage, follower and trim array."""
from devices import (BAR_GAP, BAR_HEIGHT, Group, IMPLANT_ENCLOSURE, PassiveBlock, PassiveFrame,
    RES_HEAD, RES_NPC_MARGIN, RES_PITCH, RES_RPM_MARGIN, RES_TAP_GAP, RES_TAP_WIDTH, RES_TRACK,
    RES_UNIT_WIDTH, TAP_TO_DIFF, TAP_WIDTH, WELL_ENCLOSURE, centre, column_via,
    draw_mim_capacitor, draw_res_high_po, finger_row, grow, island_in_well, label_on, mos_group,
    place, resistor_chain, resistor_tap_ring, snap, strap_columns, strap_tracks, tap_ring,
    tap_strip, turn_for_side, union, via, via_stack, wire, write_cell)


# Rf unit, the order of Rf2's and Rf1's strips among Rf's twelve columns, and Rf1's short piece
RF_UNIT = 143.53
RF2_ORDER = (2, 3, 6, 9, 11, 8, 5, 0)
RF1_ORDER = (1, 7, 10, 4)
RF_PIECE = 4.65

# MNfb's and MNcopy's strips among the copy group's nine columns: their centroids meet on the
# centre dummy, and a dummy closes each end
FEEDBACK_ORDER = (1, 5, 6)
COPY_ORDER = (2, 3, 7)
COPY_DUMMIES = (0, 4, 8)


def draw_resistor_array(canvas, origin, turn=0, mirror=False):
    """Every long res_high_po of the core in one array of 1.41 um strips on a 2 um pitch.

    Columns: Rsl, Rss (5), the copy group (Rfb and Rcopy, three strips each, with three
    dummies), dummy, Rf2 and Rf1 interleaved (12), dummy, Rg's fixed part; Rf1's 4.65 um piece
    hangs below its last strip. Pins at the south edge, rg0 at the
    east edge, vss on the ring's corners (with turn=0, mirror=False)."""
    width = RES_UNIT_WIDTH
    copy_base = 6
    group = [("rcopy", 114.58)] * 9
    for position in COPY_DUMMIES:
        group[position] = ("dummy", 114.58)
    columns = [("rsl", 33.53)] + [("rss", 139.0)] * 5 + group
    columns += [("dummy", RF_UNIT)] + [("rf", RF_UNIT)] * 12 + [("dummy", RF_UNIT)] + [("rgfix", 88.73)]
    rf_base = copy_base + len(group) + 1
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
        ([copy_base + p for p in FEEDBACK_ORDER], ["nfb", "rfb1", "rfb2", "vss"]),
        ([copy_base + p for p in COPY_ORDER], ["ncopy", "rcopy1", "rcopy2", "vss"]),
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
    south_pin(copy_base + FEEDBACK_ORDER[0], "nfb")
    south_pin(copy_base + COPY_ORDER[0], "ncopy")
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
    for column in (5, copy_base + FEEDBACK_ORDER[-1], copy_base + COPY_ORDER[-1]):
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


def matched_pair(cv, x, y):
    """M1 (40 x 8/2) split around M2 (6 x 8/2), M2 in its own well at s, dummies at both ends.

    M1's well is one ring-shaped n-well at vdd with an n-tap guard ring, with a hole for
    M2's island. g1 joins the two halves under the row on met1, tia_out over it on met2;
    s and d2 leave upwards, so neither crosses g1 or tia_out."""
    w, l, sd = 8.0, 2.0, 0.29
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

    # wells: the island, and M1's well around it
    island = (island_well_x, y0 - WELL_ENCLOSURE, island_well_x2, y0 + w + WELL_ENCLOSURE)
    outer = island_in_well(cv, island, ring)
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


def copy_pair(cv, x, y):
    """MNfb (A) and MNcopy (B) as two 4/8 fingers each, crossed on two rows (d A B d over
    d B A d) in one p-tap ring, so that both centroids sit at the group's centre.

    The x gate bars of both rows meet in the band between them. s and icopy cross in the
    channel between the halves on two met2 lines, nfb and ncopy leave upwards on met3."""
    w, l, sd, gap = 4.0, 8.0, 0.29, 2.4
    group = Group()
    x0 = snap(x + TAP_WIDTH + TAP_TO_DIFF)
    y0 = snap(y + TAP_WIDTH + 0.35 + BAR_HEIGHT + BAR_GAP)
    y1 = snap(y0 + w + 2 * BAR_GAP + BAR_HEIGHT)
    half = 2 * l + 3 * sd
    x1 = snap(x0 + half + gap)

    # rows: (x, y, column nets, (net, side) of each finger); a dummy's gate, source and drain
    # are all on the net of its neighbouring column, so that it is off and drops out of LVS
    rows = [
        (x0, y0, ["nfb", "nfb", "s"], [("nfb", "bottom"), ("x", "top")]),
        (x1, y0, ["icopy", "ncopy", "ncopy"], [("x", "top"), ("ncopy", "bottom")]),
        (x0, y1, ["ncopy", "ncopy", "icopy"], [("ncopy", "top"), ("x", "bottom")]),
        (x1, y1, ["s", "nfb", "nfb"], [("x", "bottom"), ("nfb", "top")]),
    ]
    drawn = [finger_row(cv, rx, ry, "nfet_01v8", w, l, nets, gates, sd) for rx, ry, nets, gates in rows]
    cv.box("nsdm", *grow(union(drawn[0].diff, drawn[3].diff), IMPLANT_ENCLOSURE))
    ring = (x, y, snap(x1 + half + TAP_TO_DIFF + TAP_WIDTH), snap(y1 + w + BAR_GAP + BAR_HEIGHT + 0.35 + TAP_WIDTH))
    ring_metal = tap_ring(cv, *ring, "p")
    group.add("vss", "met1", ring_metal[0])

    # each dummy's gate bar to the column on its right, the two x bars joined across the channel
    bars = {"x": []}
    for row, (rx, ry, nets, gates) in zip(drawn, rows):
        for net, side, bar in row.bars:
            if net == "x":
                bars["x"].append((side, bar))
                continue
            finger = [k for k, gate in enumerate(gates) if gate[0] == net][0]
            column = row.columns[finger + 1]
            if side == "bottom":
                cv.box("met1", bar[2] - 0.3, bar[1], column[2], column[1] + 0.3)
            else:
                cv.box("met1", bar[2] - 0.3, column[3] - 0.3, column[2], bar[3])
    x_bars = sorted(bar for side, bar in bars["x"])
    bridge = cv.box("met1", x_bars[0][0], x_bars[0][1], x_bars[-1][2], x_bars[0][3])
    group.add("x", "met1", bridge)

    # nfb and ncopy on met2 over their own fingers
    track = (0.3, 1.1)
    straps = {}
    for row in drawn:
        for net in ("nfb", "ncopy"):
            if net in row.nets:
                straps.setdefault(net, []).append(
                    strap_columns(cv, row, net, row.diff[1] + track[0], row.diff[1] + track[1]))

    # s and icopy: the inner columns, joined by met1 jogs to two met2 lines in the channel
    left = snap(x0 + half)
    line_s, line_i = snap(left + 0.8), snap(left + 1.7)
    jogs = [(drawn[0], 2, line_s, 2.2), (drawn[1], 0, line_i, 2.2),
            (drawn[2], 2, line_i, 1.2), (drawn[3], 0, line_s, 3.0)]
    for row, index, line, height in jogs:
        column = row.columns[index]
        jy = snap(row.diff[1] + height)
        cv.box("met1", min(column[0], line - 0.25), jy - 0.25, max(column[2], line + 0.25), jy + 0.25)
        cv.cuts("via", line - 0.075, jy - 0.075, line + 0.075, jy + 0.075)
    top = snap(ring[3] + 5.0)
    s_line = cv.box("met2", line_s - 0.25, snap(y0 + 2.2 - 0.25), line_s + 0.25, top)
    i_line = cv.box("met2", line_i - 0.25, snap(y0 + 1.2 - 0.25), line_i + 0.25, snap(y1 + 2.2 + 0.25))
    group.add("s", "met2", (s_line[0], top - 0.6, s_line[2], top))
    group.add("icopy", "met2", i_line)

    # nfb and ncopy up on met3 from each row's strap; ncopy's pair of lines outside nfb's
    rises = {"ncopy": [(straps["ncopy"][1], x0 + 1.5), (straps["ncopy"][0], x1 + half - 1.5)],
             "nfb": [(straps["nfb"][0], x0 + 5.0), (straps["nfb"][1], x1 + half - 5.0)]}
    levels = {"nfb": snap(ring[3] + 1.0), "ncopy": snap(ring[3] + 2.5)}
    for net, pair in rises.items():
        level = levels[net]
        for strap, rx in pair:
            rx = snap(rx)
            via_stack(cv, rx - 0.3, strap[1], rx + 0.3, strap[3], "met2", "met3")
            cv.box("met3", rx - 0.3, strap[1], rx + 0.3, level + 0.4)
        xs = [snap(rx) for strap, rx in pair]
        line = cv.box("met3", min(xs) - 0.3, level - 0.4, max(xs) + 0.3, level + 0.4)
        group.add(net, "met3", line)
    group.bbox = (x, y, ring[2], top)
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
    cf2 = draw_mim_capacitor(cv, (107.67, 60.0), 39.6, "pd", "rf_mid", "east")
    cf1 = draw_mim_capacitor(cv, (154.8, 60.0), 55.55, "rf_mid", "tia_out", "east")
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
    copy = copy_pair(cv, 2.0, 11.0)
    swp = place(cv, lambda c: mos_group(c, 0, 0, "pfet_01v8_lvt", 10.0, 0.35, ["pd", "rf_mid"] * 4 + ["pd"],
                                        "gate_p", "vdd"), 112.0, 44.5, turns=2)
    swn = place(cv, lambda c: mos_group(c, 0, 0, "nfet_01v8_lvt", 5.0, 0.15, ["pd", "rf_mid"] * 2 + ["pd"],
                                        "gate_n", "vss"), 120.0, 49.6, turns=2)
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
    wire(cv, "met3", x_pd, 57.5, 124.0, 57.5)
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

    # s: array down the west side, under the channel, to the pair's island, and west to
    # MNfb's drains in the copy pair
    x_s = centre(array.pin("s"))[0]
    pin = pair.pin("s")
    x_island = centre(pin)[0]
    x_drain = centre(copy.pin("s"))[0]
    wire(cv, "met2", x_s, 27.0, x_s, 60.5, 1.3)
    via(cv, x_s, 27.0, "met2", "met3")
    wire(cv, "met3", x_drain, 27.0, x_island, 27.0)
    via(cv, x_island, 27.0, "met2", "met3")
    wire(cv, "met2", x_island, 27.0, x_island, pin[3], 1.0)
    via(cv, x_drain, 27.0, "met2", "met3")

    # nfb, ncopy, nss, nsl: array down to the channel, west past the pair, then down to their
    # rows. nfb meets the copy pair on met1, under ncopy's met3 rise.
    routes = [("ncopy", 49.0, 59.0), ("nfb", 47.5, 56.0), ("nss", 46.0, 53.0), ("nsl", 44.5, 50.0)]
    for net, y_turn, x_down in routes:
        x_pin = centre(array.pin(net))[0]
        wire(cv, "met2", x_pin, y_turn, x_pin, 60.5, 1.3)
        via(cv, x_pin, y_turn, "met1", "met2")
        wire(cv, "met1", x_pin, y_turn, x_down, y_turn)
        via(cv, x_down, y_turn, "met1", "met2")
        if net == "nsl":
            wire(cv, "met2", x_down, y_turn, x_down, load.pin("nsl")[1], 1.0)
        elif net == "nss":
            y_end = 12.5
            wire(cv, "met2", x_down, y_turn, x_down, y_end)
            via(cv, x_down, y_end, "met2", "met3")
            sink = load.pin("nss")
            end = centre(sink)[0]
            wire(cv, "met2", end, sink[1], end, y_end, 1.0)
            wire(cv, "met3", x_down, y_end, end, y_end)
            via(cv, end, y_end, "met2", "met3")
        elif net == "ncopy":
            line = copy.pin("ncopy")
            y_end = centre(line)[1]
            wire(cv, "met2", x_down, y_turn, x_down, y_end)
            via(cv, x_down, y_end, "met2", "met3")
            wire(cv, "met3", line[2] - 0.4, y_end, x_down, y_end)
        else:
            line = copy.pin("nfb")
            y_end = centre(line)[1]
            wire(cv, "met2", x_down, y_turn, x_down, y_end)
            via(cv, x_down, y_end, "met1", "met2")
            x_end = snap(line[2] - 0.3)
            via(cv, x_end, y_end, "met1", "met3")
            wire(cv, "met1", x_end, y_end, x_down, y_end)

    # the copy pair's ring to the load row's
    cv.box("met1", 4.0, load.pin("vss", 1)[1], 6.0, copy.pin("vss")[3])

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
        ("xf", "met3", xf_line), ("x", "met1", copy.pin("x")), ("icopy", "met2", copy.pin("icopy")),
        ("tia_out", "met2", pair.pin("tia_out")), ("rf_mid", "met2", array.pin("rf_mid")),
        ("s", "met2", pair.pin("s")), ("d2", "met2", pair.pin("d2")), ("nsl", "met2", load.pin("nsl")),
        ("nss", "met2", load.pin("nss")), ("nfb", "met2", array.pin("nfb")),
        ("ncopy", "met2", array.pin("ncopy")),
        ("gate_p", "met2", swp.pin("gate_p")), ("gate_n", "met2", swn.pin("gate_n")),
        ("lo", "met2", drive.pin("lo")), ("lo_b", "met3", drive.pin("lo_b")),
    ]
    for net, layer, box in labels:
        label_on(cv, net, layer, box)


if __name__ == "__main__":
    write_cell("core", draw_core)
