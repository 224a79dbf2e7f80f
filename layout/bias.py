#!/usr/bin/env python3
"""Drawn bias reference of hoop-photoamp: beta multiplier, start-up, gate lines and nbias filter."""
from devices import (Group, RES_UNIT_WIDTH, STUB, TAP_TO_DIFF, TAP_WIDTH, WELL_ENCLOSURE, bar_riser,
    centre, column_riser, draw_mim_capacitor, finger_row, island_in_well, label_on, mos_capacitor, place,
    ring_riser, riser, snap, strip_array, tap_ring, tap_strip, tapped_row, track_riser, via1, via_stack, write_cell)

TRACK = 0.5

# strips of the 1.41 um array, west to east: (role, body length)
UNIT = 137.74
ARRAY_COLUMNS = ([("dummy", UNIT)] + [("rnf", UNIT)] * 5 + [("rna", UNIT)] * 5 + [("rnb", UNIT)] * 5
                 + [("rnc", UNIT)] * 10 + [("rref", 72.61)] * 2 + [("rfs", 130.5)] * 6 + [("dummy", UNIT)])
ARRAY_CHAINS = [
    (range(1, 6), ["snf", "rnf1", "rnf2", "rnf3", "rnf4", "vss"]),
    (range(6, 11), ["sna", "rna1", "rna2", "rna3", "rna4", "vss"]),
    (range(11, 16), ["snb", "rnb1", "rnb2", "rnb3", "rnb4", "vss"]),
    (range(16, 26), ["snc", "rnc1", "rnc2", "rnc3", "rnc4", "smid", "rnc5", "rnc6", "rnc7", "rnc8", "vss"]),
    (range(26, 28), ["sref", "rref1", "vdd"]),
    (range(28, 34), ["vdd", "rfs1", "rfs2", "rfs3", "rfs4", "rfs5", "pfr"]),
]

# the nbias filter: thirty 0.35 um strips between two dummies
FILTER_LENGTH = 132.4
FILTER_WIDTH = 0.35
FILTER_COLUMNS = [("dummy", FILTER_LENGTH)] + [("rf", FILTER_LENGTH)] * 30 + [("dummy", FILTER_LENGTH)]
FILTER_CHAINS = [(range(1, 31), ["ng"] + ["rf%d" % k for k in range(1, 30)] + ["nbias"])]


def beta_pair(cv, x, y, top):
    """xmpa (2 x 8/2) split around xmpk (6 x 8/2), xmpk in its own well at sref, dummies at both ends.

    xmpa's well is one ring-shaped n-well at vdd with an n-tap guard ring and a hole for the
    island. Every gate bar sits below the row on one pg bridge; pg, sref, ng and vdd rise on
    met2 to top."""
    w, l, sd = 8.0, 2.0, 0.29
    group = Group()
    y0 = snap(y + 2.38)
    ring = [x + 0.18, y0 - 2.2, None, y0 + w + 2.2]
    side = 2 * l + 3 * sd

    # unit's west half, the K device's island, unit's east half
    left_x = snap(ring[0] + TAP_WIDTH + TAP_TO_DIFF)
    island_well_x = snap(left_x + side + WELL_ENCLOSURE + 1.27)
    tap_left = snap(island_well_x + WELL_ENCLOSURE)
    k_x = snap(tap_left + TAP_WIDTH + TAP_TO_DIFF)
    tap_right = snap(k_x + 6 * l + 7 * sd + TAP_TO_DIFF)
    island_well_x2 = snap(tap_right + TAP_WIDTH + WELL_ENCLOSURE)
    right_x = snap(island_well_x2 + 1.27 + WELL_ENCLOSURE)
    ring[2] = snap(right_x + side + TAP_TO_DIFF + TAP_WIDTH)

    flavour = "pfet_01v8_lvt"
    left = finger_row(cv, left_x, y0, flavour, w, l, ["vdd", "vdd", "pg"], [("vdd", "top"), ("pg", "bottom")], sd)
    right = finger_row(cv, right_x, y0, flavour, w, l, ["pg", "vdd", "vdd"], [("pg", "bottom"), ("vdd", "top")], sd)
    k_row = finger_row(cv, k_x, y0, flavour, w, l, ["sref", "ng"] * 3 + ["sref"], [("pg", "bottom")] * 6, sd)
    taps = [tap_strip(cv, tx, y0, tx + TAP_WIDTH, y0 + w, "n") for tx in (tap_left, tap_right)]

    # wells: the island, and the unit's well around it
    island = (island_well_x, y0 - WELL_ENCLOSURE, island_well_x2, y0 + w + WELL_ENCLOSURE)
    outer = island_in_well(cv, island, ring)
    ring_metal = tap_ring(cv, *ring, "n")

    # pg: every bar onto one bridge under the row, the unit's drains down to it
    bridge = cv.box("met1", left.bars[-1][2][0], y0 - 1.3, right.bars[0][2][2], y0 - 0.9)
    for row in (left, right, k_row):
        for net, where, bar in row.bars:
            if net == "pg":
                cv.box("met1", bar[0], bridge[1], bar[2], bar[3])
    for row, index in ((left, 2), (right, 0)):
        column = row.columns[index]
        cv.box("met1", column[0], bridge[1], column[2], column[3])
    group.add("pg", "met2", (column_riser(cv, left.columns[2], top),))

    # vdd: the unit's sources and the dummies up to the ring
    ring_top = ring_metal[1]
    for row, first, last in ((left, 0, 1), (right, 1, 2)):
        cv.box("met1", row.columns[first][0], row.columns[first][1], row.columns[last][2], ring_top[3])
    group.add("vdd", "met2", (ring_riser(cv, ring_top, snap(right_x + 3.3), top),))
    group.add("vdd", "met1", ring_top)

    # sref: sources and the island's taps on one strap, out at the west tap
    track = (y0 + 2.6, y0 + 3.4)
    for index, net in enumerate(k_row.nets):
        if net == "sref":
            column = k_row.columns[index]
            via1(cv, centre(column)[0], snap((track[0] + track[1]) / 2))
    for tap in taps:
        via_stack(cv, tap[0] - 0.05, track[0], tap[2] + 0.05, track[1], "met1", "met2")
    cv.box("met2", taps[0][0] - 0.05, track[0], taps[1][2] + 0.05, track[1])
    x_sref = centre(taps[0])[0]
    riser(cv, x_sref, track[0], top)
    group.add("sref", "met2", (x_sref,))

    # ng: drains on a strap, out in the middle
    track = (y0 + 4.6, y0 + 5.4)
    ng_columns = [k_row.columns[i] for i, net in enumerate(k_row.nets) if net == "ng"]
    for column in ng_columns:
        via1(cv, centre(column)[0], snap((track[0] + track[1]) / 2))
    cv.box("met2", ng_columns[0][0], track[0], ng_columns[-1][2], track[1])
    x_ng = centre(k_row.diff)[0]
    riser(cv, x_ng, track[0], top)
    group.add("ng", "met2", (x_ng,))
    group.bbox = (x, y, snap(outer[2]), snap(outer[3]))
    return group


# NMOS units and start-up NMOS in one p-tap ring: (name, w, l, source, drain, gate)
UNITS = [("xmnf", 8.0, 8.0, "snf", "pfc", "ng"), ("xmna", 8.0, 8.0, "sna", "ng", "ng"),
         ("xmnb", 8.0, 8.0, "snb", "pg", "ng"), ("xmnc", 4.0, 8.0, "snc", "pcasc", "ng")]


def nmos_units(cv, sources, y, top):
    """xmnf, xmna, xmnb and xmnc with each source column at the x given in sources, then
    xmsense and xmstart, tops aligned, in one p-tap ring.

    Every ng gate joins one met1 line over the row. Drains, the line and start-up nets rise
    on met2 to top; sources are left for lines coming down onto them."""
    group = Group()
    y_top = snap(y + TAP_WIDTH + TAP_TO_DIFF + 8.0)
    rows = []
    for (name, w, l, source, drain, gate), x_source in zip(UNITS, sources):
        rows.append(finger_row(cv, snap(x_source - 0.145), snap(y_top - w), "nfet_01v8", w, l,
                               [source, drain], [(gate, "top")]))
    cursor = snap(rows[-1].diff[2] + 1.0)
    sense = finger_row(cv, cursor, snap(y_top - 1.0), "nfet_01v8", 1.0, 4.0, ["vss", "st"], [("ng", "top")])
    start = finger_row(cv, snap(sense.diff[2] + 1.0), snap(y_top - 1.0), "nfet_01v8", 1.0, 1.0,
                       ["ng", "pg"], [("st", "top")])
    ring = (snap(rows[0].diff[0] - TAP_TO_DIFF - TAP_WIDTH), y, snap(start.diff[2] + TAP_TO_DIFF + TAP_WIDTH),
            snap(y_top + 1.29))
    ring_metal = tap_ring(cv, *ring, "p")
    group.add("vss", "met1", ring_metal[0])
    group.add("vss", "met1", ring_metal[1])

    # ng line over every unit and the sense device; xmna's drain joins it
    bars = [row.bars[0][2] for row in rows + [sense]]
    line = cv.box("met1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    column = rows[1].columns[1]
    cv.box("met1", column[0], column[1], column[2], line[3])
    x_line = snap(centre(rows[1].diff)[0])
    group.add("ng", "met2", (bar_riser(cv, line, x_line, top),))

    for row, unit in zip(rows, UNITS):
        group.add(unit[3], "met1", row.columns[0])
        if unit[4] != "ng":
            group.add(unit[4], "met2", (column_riser(cv, row.columns[1], top),))

    # start-up: the sense source to the ring, the rest up
    column = sense.columns[0]
    cv.box("met1", column[0], ring_metal[0][1], column[2], column[3])
    group.add("st", "met1", sense.columns[1])
    group.add("st", "met2", (column_riser(cv, sense.columns[1], top),))
    group.add("ng", "met2", (column_riser(cv, start.columns[0], top),))
    group.add("pg", "met2", (column_riser(cv, start.columns[1], top),))
    group.add("st", "met2", (bar_riser(cv, start.bars[0][2], centre(start.diff)[0], top),))
    group.ring = ring_metal
    group.bbox = ring
    return group


# channel tracks between the device row and the resistors, from the bottom
CHANNEL_Y = 22.0
TRACKS = ["vss", "vdd", "pg", "ng", "st", "pcasc", "pfc", "pfr", "sref"]


def draw_bias(cv):
    """Floorplan and wiring of the reference.

    The device row sits at the bottom: the NMOS units under the array with each source
    straight below its resistor, the K pair, the pcasc and pfc PMOS, and the two MIMs, with
    the start-up pull-up under the NMOS ring. Above it a channel of met3 tracks, one per
    net, then the 1.41 um array, the filter's 0.35 um array and the MOS capacitor. Every
    vertical line is met2 and every track met3."""
    track_y = {net: snap(CHANNEL_Y + 1.0 * k) for k, net in enumerate(TRACKS)}
    band = 32.0
    top = 14.0
    taps = []

    def tap(net, x, y_from):
        track_riser(cv, track_y[net], TRACK, x, y_from)
        taps.append((net, x))

    # resistors and the capacitor
    array_pins, array_sides, array_box = strip_array(cv, 0.0, band, RES_UNIT_WIDTH, 2.0, ARRAY_COLUMNS,
                                                      ARRAY_CHAINS)
    filter_x = snap(array_box[2] + 0.4)
    filter_pins, filter_sides, filter_box = strip_array(cv, filter_x, band, FILTER_WIDTH, 1.0, FILTER_COLUMNS,
                                                        FILTER_CHAINS)
    cap = place(cv, lambda c: mos_capacitor(c, 0, 0), snap(filter_box[2] + 0.4), band, turns=1)

    # device row
    sources = [array_pins[net][0][0] for net in ("snf", "sna", "snb", "snc")]
    units = nmos_units(cv, sources, 0.0, top)
    pair = beta_pair(cv, 53.0, 0.0, top)
    x_q = 84.5
    pc1, pc1_tap = tapped_row(cv, x_q, 0.0, "pfet_01v8_lvt", 8.0, 1.0, ["vdd", "pcm", "vdd", "pcm"], "pcm", "vdd",
                              reach=1.2)
    pc2 = tapped_row(cv, snap(pc1.diff[2] + WELL_ENCLOSURE + 1.27), 0.0, "pfet_01v8_lvt", 1.0, 2.0,
                     ["pcm", "pcasc"], "pcasc", "pcm")[0]
    pf = tapped_row(cv, snap(pc2.diff[2] + WELL_ENCLOSURE + 1.27), 0.0, "pfet_01v8_lvt", 7.0, 1.0,
                    ["pfr", "pfc", "pfr"], "pfc", "pfr")[0]
    cpg = draw_mim_capacitor(cv, (100.5, 0.0), 20.0, "pg", "vdd", "east")
    cng = draw_mim_capacitor(cv, (snap(cpg.bbox[2] + 1.5), 0.0), 20.0, "ng", "vss", "west")

    # start-up pull-up under the NMOS ring, its st column under the sense drain
    x_st = centre(units.pins["st"][0][1:])[0]
    pull_x = snap(x_st + 0.145 - (2 * 19.5 + 3 * 0.29))
    pull, pull_tap = tapped_row(cv, 1.2, -2.2, "pfet_01v8", 0.42, 19.5, ["vdd", "pu", "st"], "vss", "vdd",
                                reach=snap(pull_x - 1.2 - WELL_ENCLOSURE))
    bar = pull.bars[0][2]
    ring_bottom = units.ring[0]
    cv.box("met1", bar[0], bar[1], bar[2], ring_bottom[1] + 0.1)
    column = pull.columns[2]
    via1(cv, centre(column)[0], centre(column)[1])
    riser(cv, centre(column)[0], centre(column)[1] - 0.16, snap(units.pins["st"][0][4] - 0.2))

    # sources straight down from the array
    for net, x in zip(("snf", "sna", "snb", "snc"), sources):
        column = units.pins[net][0][1:]
        via1(cv, x, snap(column[3] - 0.2))
        riser(cv, x, snap(column[3] - 0.36), band, 0.5)

    # device row up to the tracks
    for net in ("ng", "pg", "pfc", "pcasc", "st"):
        for layer, *rest in units.pins[net]:
            if layer == "met2":
                tap(net, rest[0], top)
    tap("vss", ring_riser(cv, units.ring[1], snap(units.bbox[2] - 6.0), top), top)
    for net in ("pg", "vdd", "sref", "ng"):
        for layer, *rest in pair.pins[net]:
            if layer == "met2":
                tap(net, rest[0], top)
    x = snap(pull_tap[0] + 0.3)
    via_stack(cv, x - 0.3, pull_tap[1] - 0.1, x + 0.3, pull_tap[3] + 0.1, "met1", "met2")
    tap("vdd", x, pull_tap[1])
    x = snap(pc1_tap[0] + 0.3)
    via_stack(cv, x - 0.3, pc1_tap[1] - 0.1, x + 0.3, pc1_tap[3] + 0.1, "met1", "met2")
    tap("vdd", x, pc1_tap[1])

    # pcm between the two stacked diodes, pcasc, pfr and pfc up
    y_pcm = 11.0
    x_a = column_riser(cv, pc1.columns[3], y_pcm + 0.2)
    x_b = column_riser(cv, pc2.columns[0], y_pcm + 0.2)
    cv.box("met2", x_a - STUB / 2, y_pcm - 0.2, x_b + STUB / 2, y_pcm + 0.2)
    tap("pcasc", column_riser(cv, pc2.columns[1], top), top)
    tap("pfr", column_riser(cv, pf.columns[0], top), top)
    tap("pfc", bar_riser(cv, pf.bars[0][2], snap(pf.diff[0] + 0.29 + 0.5), top), top)

    # decouplers' pins up to their tracks
    for block, net in ((cpg, "pg"), (cpg, "vdd"), (cng, "ng"), (cng, "vss")):
        pin = block.pin(net)
        tap(net, centre(pin)[0], pin[3] - 0.3)

    # array and filter down to the tracks; vss from the array's ring
    for net in ("sref", "vdd", "pfr"):
        tap(net, array_pins[net][0][0], band)
    x = snap(array_box[2] - 2.0)
    tap("vss", ring_riser(cv, array_sides[0], x, band - 0.1), band - 0.1)
    tap("ng", filter_pins["ng"][0][0], band)

    # rings of the array, the filter and the capacitor joined in met1
    west_cap = cap.pins["vss"][0][1:]
    for a, b in ((array_sides[3], filter_sides[2]), (filter_sides[3], west_cap)):
        y1 = snap(band + 20.0)
        cv.box("met1", a[0], y1, b[2], y1 + 2.0)

    # nbias from the filter to the capacitor's gate under the band
    x = filter_pins["nbias"][0][0]
    pin = cap.pin("nbias")
    y_jog = snap(band - 1.0)
    riser(cv, x, y_jog, band, 0.35)
    riser(cv, centre(pin)[0], y_jog, pin[3], 0.6)
    jog = cv.box("met2", x - 0.175, y_jog - 0.2, centre(pin)[0] + 0.3, y_jog + 0.2)

    # tracks
    lines = {}
    for net in TRACKS:
        xs = [x for n, x in taps if n == net]
        y = track_y[net]
        lines[net] = cv.box("met3", min(xs) - 0.25, y - TRACK / 2, max(xs) + 0.25, y + TRACK / 2)

    # ports and probed nets
    labels = [
        ("vdd", "met1", pair.pins["vdd"][1][1:]), ("vss", "met1", units.pins["vss"][1][1:]),
        ("nbias", "met2", jog), ("pcasc", "met3", lines["pcasc"]), ("pfc", "met3", lines["pfc"]),
        ("pg", "met3", lines["pg"]), ("sref", "met3", lines["sref"]), ("ng", "met3", lines["ng"]),
        ("st", "met3", lines["st"]), ("sna", "met2", array_pins["sna"][0][1]),
    ]
    for net, layer, box in labels:
        label_on(cv, net, layer, box)


if __name__ == "__main__":
    write_cell("bias", draw_bias)
