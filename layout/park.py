#!/usr/bin/env python3
"""Drawn park node of hoop-photoamp: a diode-connected M1 replica over two nbias units."""
from devices import (PassiveFrame, RES_TAP_GAP, RES_TAP_WIDTH, RES_UNIT_WIDTH, WELL_ENCLOSURE,
    centre, column_via, draw_res_high_po, label_on, resistor_tap_ring, riser, snap, strap_columns,
    tapped_row, via1, write_cell)

RS_LENGTH = 346.2
WELL_TO_PTAP = 0.6
ROW_GAP = 1.0


def sink_resistor(cv, x, y):
    """xrs: one strip along the cell in its p-tap ring, nsp at the west head and the east head
    on the ring. (x, y) is the lower-left corner of the ring's implant.

    Returns the west head's met1 and the ring's north side."""
    margin = RES_TAP_GAP + RES_TAP_WIDTH
    across = snap(RES_UNIT_WIDTH + 2 * margin)
    along = snap(RS_LENGTH + 2 * 2.08 + 2 * margin)
    # drawn upright in the frame, which turns it so that its bottom head lies west
    pen = PassiveFrame(cv, (x, y), (across + 0.26, along + 0.26), turn=3, start=(-0.13, -0.13))
    west, east = draw_res_high_po(pen, margin, margin, RES_UNIT_WIDTH, RS_LENGTH)
    resistor_tap_ring(pen, 0.0, 0.0, across, along)
    pen.box("met1", east[0], east[1], east[2], along - RES_TAP_WIDTH + 0.2)
    ring = pen.rect(0.0, 0.0, across, along)
    return pen.rect(*west), (ring[0], ring[3] - RES_TAP_WIDTH, ring[2], ring[3])


def draw_park(cv):
    """Floorplan and wiring of park.

    xrs runs the length of the cell at the bottom. Above its west head sit xmn's two 8/8
    fingers over their p-tap, with xmp's four 8/2 fingers in their own well beside them.
    nsp rises on met2 from the head onto xmn's sources, and park joins xmn's drain to xmp's
    diode on one met2 strap."""
    head, ring_top = sink_resistor(cv, 0.0, 0.0)

    # sink: its first source column straight over the west head
    y_row = snap(ring_top[3] + WELL_TO_PTAP)
    x_nsp = centre(head)[0]
    sink, sink_tap = tapped_row(cv, snap(x_nsp - 0.145), snap(y_row + WELL_ENCLOSURE), "nfet_01v8", 8.0, 8.0,
                                ["nsp", "park", "nsp"], "nbias", "vss")

    # diode-connected PMOS in its well at vdd
    diode, diode_tap = tapped_row(cv, snap(sink.diff[2] + ROW_GAP), y_row, "pfet_01v8_lvt", 8.0, 2.0,
                                  ["vdd", "park", "vdd", "park", "vdd"], "park", "vdd")

    # vss: the sink's tap down to the ring
    x = snap(sink_tap[2] - 1.0)
    cv.box("met1", x, ring_top[1] + 0.03, x + 0.5, sink_tap[3])

    # nsp: both sources on a low strap, the head up to it
    y0 = sink.diff[1]
    strap = strap_columns(cv, sink, "nsp", y0 + 0.3, y0 + 1.3)
    via1(cv, x_nsp, centre(head)[1])
    nsp = riser(cv, x_nsp, snap(centre(head)[1] - 0.25), strap[3], 0.5)

    # park: the sink's drain and the diode's drains on a high strap
    track = (snap(y0 + 5.5), snap(y0 + 6.5))
    columns = [(sink, 1), (diode, 1), (diode, 3)]
    for row, index in columns:
        column_via(cv, row, index, track[0] + 0.085, track[1] - 0.085)
    park = cv.box("met2", sink.columns[1][0], track[0], diode.columns[3][2], track[1])

    # ports and probed nets
    labels = [
        ("vdd", "met1", diode_tap), ("vss", "met1", ring_top), ("park", "met2", park),
        ("nbias", "met1", sink.bars[0][2]), ("nsp", "met2", nsp),
    ]
    for net, layer, box in labels:
        label_on(cv, net, layer, box)


if __name__ == "__main__":
    write_cell("park", draw_park)
