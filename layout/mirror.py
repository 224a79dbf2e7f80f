#!/usr/bin/env python3
"""Drawn mirror of hoop-photoamp: PMOS diode and 1:6 output, each with its cascode."""
from devices import (BAR_GAP, BAR_HEIGHT, IMPLANT_ENCLOSURE, LVT_ENCLOSURE, TAP_TO_DIFF, TAP_WIDTH,
    WELL_ENCLOSURE, centre, finger_row, grow, label_on, snap, strap_columns, tap_ring, union,
    write_cell)

W = 8.0
L_MIRROR = 8.0
L_CASCODE = 1.0
SD = 0.29
WELL_TO_PTAP = 0.6
SEGMENT_GAP = 0.6
ROW_GAP = 0.6
FLAVOUR = "pfet_01v8_lvt"


def tie_dummy(cv, row, side):
    """The end dummy's top gate bar to the outer column, so gate, source and drain share one net."""
    if side == "left":
        bar, column = row.bars[0][2], row.columns[0]
        cv.box("met1", column[0], column[3] - 0.3, bar[0] + 0.3, bar[3])
    else:
        bar, column = row.bars[-1][2], row.columns[-1]
        cv.box("met1", bar[2] - 0.3, column[3] - 0.3, column[2], bar[3])


def draw_mirror(cv):
    """Floorplan and wiring of the mirror.

    The mirror row (xmpd's two fingers in the middle, xmpo's twelve around them, a dummy at
    each end) sits at the bottom of one n-well, and the cascode row above it has xmpdc in the
    middle and xmpoc split to either side. An n-tap guard ring at vdd closes the well, and a
    p-tap ring at vss closes the cell."""
    # rings and rows
    n_ring_x = snap(TAP_WIDTH + WELL_TO_PTAP + WELL_ENCLOSURE)
    x0 = y0 = snap(n_ring_x + TAP_WIDTH + TAP_TO_DIFF)

    # mirror row: 16 fingers of 8/8, xmpd's drain column in the middle
    drains = ["poc"] * 3 + ["pdc"] + ["poc"] * 3
    nets = ["vdd", "vdd"]
    for drain in drains:
        nets += [drain, "vdd"]
    nets += ["vdd"]
    gates = [("vdd", "top")] + [("pgm", "top")] * 14 + [("vdd", "top")]
    mirror = finger_row(cv, x0, y0, FLAVOUR, W, L_MIRROR, nets, gates, SD)
    middle = centre(mirror.columns[8])[0]

    # cascode row: xmpoc's halves either side of xmpdc, a dummy at each outer end
    y1 = snap(y0 + W + BAR_GAP + BAR_HEIGHT + ROW_GAP)
    width_dc = 2 * L_CASCODE + 3 * SD
    width_oc = 7 * L_CASCODE + 8 * SD
    x_dc = snap(middle - width_dc / 2)
    x_left = snap(x_dc - SEGMENT_GAP - width_oc)
    x_right = snap(x_dc + width_dc + SEGMENT_GAP)
    left_nets = ["poc", "poc"] + ["iout", "poc"] * 3
    left_gates = [("poc", "top")] + [("pcasc", "top")] * 6
    left = finger_row(cv, x_left, y1, FLAVOUR, W, L_CASCODE, left_nets, left_gates, SD)
    diode = finger_row(cv, x_dc, y1, FLAVOUR, W, L_CASCODE, ["pdc", "pgm", "pdc"], [("pcasc", "top")] * 2, SD)
    right = finger_row(cv, x_right, y1, FLAVOUR, W, L_CASCODE, left_nets[::-1], left_gates[::-1], SD)
    cascode = union(left.diff, right.diff)
    cv.box("psdm", *grow(cascode, IMPLANT_ENCLOSURE))
    cv.box("lvtn", *grow(cascode, LVT_ENCLOSURE))

    # wells and rings
    top = snap(y1 + W + BAR_GAP + BAR_HEIGHT + TAP_TO_DIFF)
    n_ring = (n_ring_x, n_ring_x, snap(mirror.diff[2] + TAP_TO_DIFF + TAP_WIDTH), snap(top + TAP_WIDTH))
    n_sides = tap_ring(cv, *n_ring, "n")
    well = cv.box("nwell", *grow(n_ring, WELL_ENCLOSURE))
    p_ring = (0.0, 0.0, snap(well[2] + WELL_TO_PTAP + TAP_WIDTH), snap(well[3] + WELL_TO_PTAP + TAP_WIDTH))
    p_sides = tap_ring(cv, *p_ring, "p")

    # dummies: gate, source and drain on one net
    tie_dummy(cv, mirror, "left")
    tie_dummy(cv, mirror, "right")
    tie_dummy(cv, left, "left")
    tie_dummy(cv, right, "right")

    # vdd: the mirror row's sources straight down to the ring
    for index, net in enumerate(mirror.nets):
        if net == "vdd":
            column = mirror.columns[index]
            cv.box("met1", column[0], n_sides[0][1], column[2], column[3])

    # poc: the mirror drains on one strap, up at each half of the output cascode
    poc = strap_columns(cv, mirror, "poc", y0 + 2.6, y0 + 3.6)
    low_track = (y1 + 0.3, y1 + 2.8)
    for row in (left, right):
        strap = strap_columns(cv, row, "poc", *low_track)
        x = centre(strap)[0]
        cv.box("met2", x - 0.6, poc[1], x + 0.6, strap[3])

    # pdc: the diode's drain up the middle to the diode cascode's sources
    strap_columns(cv, mirror, "pdc", y0 + 5.6, y0 + 7.6)
    pdc = strap_columns(cv, diode, "pdc", *low_track)
    pdc_rise = cv.box("met2", middle - 0.5, y0 + 5.6, middle + 0.5, pdc[3])

    # pgm: the diode cascode's drain down onto the mirror's gate line
    gate_line = [b[2] for b in mirror.bars if b[0] == "pgm"][0]
    column = diode.columns[1]
    cv.box("met1", column[0], gate_line[1], column[2], column[3])

    # pcasc: the three cascode gate bars on one met1 line
    bars = [b[2] for row in (left, diode, right) for b in row.bars if b[0] == "pcasc"]
    pcasc = cv.box("met1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])

    # iout: both output halves on one wide strap, out through the top edge
    high_track = (y1 + 3.5, y1 + 7.6)
    strap_columns(cv, left, "iout", *high_track)
    strap_columns(cv, right, "iout", *high_track)
    cv.box("met2", left.columns[2][0], high_track[0], right.columns[5][2], high_track[1])
    exit_x = (snap(middle - 3.0), snap(middle + 3.0))
    cv.box("met2", exit_x[0], high_track[0], exit_x[1], p_ring[3])

    # ports and probed nets
    labels = [
        ("vdd", "met1", n_sides[0]), ("vss", "met1", p_sides[0]), ("pgm", "met1", gate_line),
        ("pcasc", "met1", pcasc), ("iout", "met2", (exit_x[0], p_ring[3] - 1.0, exit_x[1], p_ring[3])),
        ("pdc", "met2", pdc_rise), ("poc", "met2", poc),
    ]
    for net, layer, box in labels:
        label_on(cv, net, layer, box)


if __name__ == "__main__":
    write_cell("mirror", draw_mirror)
