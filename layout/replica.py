#!/usr/bin/env python3
"""Drawn replica of hoop-photoamp: a copy of the reference's K branch, which sets ng_copy."""
from devices import (RES_UNIT_WIDTH, TAP_TO_DIFF, TAP_WIDTH, WELL_ENCLOSURE, bar_riser, centre,
    finger_row, label_on, ring_riser, riser, snap, strip_array, tap_ring, tap_strip, track_riser,
    tie_columns, via1, via_stack, write_cell)

TRACK = 0.5
WELL_TO_PTAP = 0.6

# strips west to east, as in the reference's array: (role, body length)
UNIT = 137.74
ARRAY_COLUMNS = [("dummy", UNIT)] + [("rn", UNIT)] * 5 + [("rref", 72.61)] * 2 + [("dummy", UNIT)]
ARRAY_CHAINS = [
    (range(1, 6), ["sn", "rn1", "rn2", "rn3", "rn4", "vss"]),
    (range(6, 8), ["sk", "rref1", "vdd"]),
]

# channel tracks between the device row and the array, from the bottom
CHANNEL_Y = 12.5
TRACKS = ["vss", "vdd", "pg", "ng"]


def k_device(cv, x, y0, top):
    """xmpk: six 8/2 fingers in an n-well island at sk, an n-tap on each side, as the reference's.

    x is the island's west edge and y0 the bottom of the diffusion. The gate bar sits below
    the row and leaves west on met1. Returns the island, the risers' x by net and the sk strap."""
    w, l, sd = 8.0, 2.0, 0.29
    tap_left = snap(x + WELL_ENCLOSURE)
    k_x = snap(tap_left + TAP_WIDTH + TAP_TO_DIFF)
    row = finger_row(cv, k_x, y0, "pfet_01v8_lvt", w, l, ["sk", "ng"] * 3 + ["sk"], [("pg", "bottom")] * 6, sd)
    tap_right = snap(row.diff[2] + TAP_TO_DIFF)
    taps = [tap_strip(cv, tx, y0, tx + TAP_WIDTH, y0 + w, "n") for tx in (tap_left, tap_right)]
    island = cv.box("nwell", x, y0 - WELL_ENCLOSURE, tap_right + TAP_WIDTH + WELL_ENCLOSURE, y0 + w + WELL_ENCLOSURE)
    risers = {}

    # sk: sources and both taps on one strap
    track = (y0 + 2.6, y0 + 3.4)
    for column, net in zip(row.columns, row.nets):
        if net == "sk":
            via1(cv, centre(column)[0], snap((track[0] + track[1]) / 2))
    for tap in taps:
        via_stack(cv, tap[0] - 0.05, track[0], tap[2] + 0.05, track[1], "met1", "met2")
    strap = cv.box("met2", taps[0][0] - 0.05, track[0], taps[1][2] + 0.05, track[1])

    # ng: drains on a strap, up in the middle
    track = (y0 + 4.6, y0 + 5.4)
    columns = [column for column, net in zip(row.columns, row.nets) if net == "ng"]
    for column in columns:
        via1(cv, centre(column)[0], snap((track[0] + track[1]) / 2))
    cv.box("met2", columns[0][0], track[0], columns[-1][2], track[1])
    risers["ng"] = centre(row.diff)[0]
    riser(cv, risers["ng"], track[0], top)

    # pg: the bar west past the island, then up
    bar = row.bars[0][2]
    x_pg = snap(x - 0.8)
    out = cv.box("met1", x_pg - 0.2, bar[1], bar[2], bar[3])
    risers["pg"] = bar_riser(cv, out, x_pg, top)
    return island, risers, strap


def draw_replica(cv):
    """Floorplan and wiring of the replica.

    The device row sits at the bottom in one p-tap ring: the NMOS diode with its source
    straight below its first strip, then the K device's island with its west tap straight
    below Rref's sk end. Above it a channel of met3 tracks, one per port, each across the
    whole cell, and the 1.41 um array with the diode's five strips, Rref's two and a dummy at
    each end. Every vertical line is met2 and every track met3."""
    track_y = {net: snap(CHANNEL_Y + 1.0 * k) for k, net in enumerate(TRACKS)}
    band = snap(track_y[TRACKS[-1]] + 2.0)
    top = snap(CHANNEL_Y - 1.5)
    taps = []

    def tap(net, x, y_from):
        track_riser(cv, track_y[net], TRACK, x, y_from)
        taps.append((net, x))

    # resistors
    pins, sides, array_box = strip_array(cv, 0.0, band, RES_UNIT_WIDTH, 2.0, ARRAY_COLUMNS, ARRAY_CHAINS)

    # NMOS diode under its strips
    x_sn = pins["sn"][0][0]
    y_top = snap(TAP_WIDTH + TAP_TO_DIFF + 8.0)
    diode = finger_row(cv, snap(x_sn - 0.145), snap(y_top - 8.0), "nfet_01v8", 8.0, 8.0, ["sn", "ng"], [("ng", "top")])

    # K device east of it, its west tap under Rref's sk end, and the ring round both
    x_sk = pins["sk"][0][0]
    island, k_risers, strap = k_device(cv, snap(x_sk - WELL_ENCLOSURE - TAP_WIDTH / 2), 1.1, top)
    ring = (snap(diode.diff[0] - TAP_TO_DIFF - TAP_WIDTH), 0.0, snap(island[2] + WELL_TO_PTAP + TAP_WIDTH),
            snap(max(y_top + 1.29, island[3] + WELL_TO_PTAP + TAP_WIDTH)))
    ring_metal = tap_ring(cv, *ring, "p")
    tie_columns(cv, diode, "ng", "vss", ring_metal[0])

    # sn straight down from the array
    column = diode.columns[0]
    via1(cv, x_sn, snap(column[3] - 0.2))
    sn = riser(cv, x_sn, snap(column[3] - 0.36), band, 0.5)

    # sk straight down from Rref onto the K device's strap
    sk = riser(cv, x_sk, strap[1], band)

    # device row up to the tracks
    tap("ng", bar_riser(cv, diode.bars[0][2], centre(diode.diff)[0], top), top)
    for net, x in k_risers.items():
        tap(net, x, top)
    tap("vss", ring_riser(cv, ring_metal[1], snap(ring[2] - 2.0), top), top)

    # array down to the tracks
    tap("vdd", pins["vdd"][0][0], band)
    tap("vss", ring_riser(cv, sides[0], snap(array_box[2] - 2.0), band - 0.1), band - 0.1)

    # tracks, so that every port reaches both sides
    west, east = min(array_box[0], ring[0]), max(array_box[2], ring[2])
    lines = {}
    for net in TRACKS:
        y = track_y[net]
        lines[net] = cv.box("met3", west, y - TRACK / 2, east, y + TRACK / 2)

    # ports and probed nets
    labels = [
        ("vdd", "met3", lines["vdd"]), ("vss", "met1", ring_metal[1]), ("pg", "met3", lines["pg"]),
        ("ng", "met3", lines["ng"]), ("sk", "met2", sk), ("sn", "met2", sn),
    ]
    for net, layer, box in labels:
        label_on(cv, net, layer, box)


if __name__ == "__main__":
    write_cell("replica", draw_replica)
