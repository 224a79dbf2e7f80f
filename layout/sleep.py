#!/usr/bin/env python3
"""Drawn sleep cell of one channel in the pair: switches, pull-downs and the bypass hold timer."""
from devices import (TAP_TO_DIFF, TAP_WIDTH, WELL_ENCLOSURE, bar_riser, centre, column_riser,
    draw_mim_capacitor, finger_row, label_on, ring_riser, riser, snap, tap_ring, tap_strip, tapped_row,
    via2, write_cell)

# devices west to east: (name, flavour, w, l, source/drain columns, gate)
NMOS = [
    ("xnbias_off", "nfet_01v8", 0.42, 1.0, ["nbias", "vss"], "sleep"),
    ("xx_off", "nfet_01v8", 0.42, 0.15, ["x", "vss"], "sleep"),
    ("xfollow", "nfet_01v8", 2.0, 0.15, ["xf", "x"], "sleep_n"),
    ("xinvn", "nfet_01v8", 0.42, 0.15, ["sleep_n", "vss"], "sleep"),
    ("xtreset", "nfet_01v8", 0.42, 0.15, ["ramp", "vss"], "sleep"),
    ("xtrip1n", "nfet_01v8", 0.42, 2.0, ["tripped", "vss"], "ramp"),
    ("xtrip2n", "nfet_01v8", 0.42, 0.15, ["hold_n", "vss"], "tripped"),
]
# xgate's 10 um in four fingers keeps the row as low as the rest
PMOS = [
    ("xinvp", "pfet_01v8", 1.0, 0.15, ["sleep_n", "vdd"], "sleep"),
    ("xg1_up", "pfet_01v8", 0.42, 0.15, ["g1", "vdd"], "sleep_n"),
    ("xgate", "pfet_01v8_lvt", 2.5, 0.5, ["pd", "g1", "pd", "g1", "pd"], "sleep"),
    ("xpark", "pfet_01v8_lvt", 1.0, 0.35, ["pd", "park"], "sleep_n"),
    ("xtsource", "pfet_01v8_lvt", 0.42, 8.0, ["ramp", "vdd"], "pg"),
    ("xtrip1p", "pfet_01v8", 0.42, 2.0, ["tripped", "vdd"], "ramp"),
    ("xtrip2p", "pfet_01v8", 1.0, 0.15, ["hold_n", "vdd"], "tripped"),
]
# lvt PMOS in wells of their own, tied to the body
ISLANDS = [
    ("xseries", "pfet_01v8_lvt", 1.0, 0.35, ["nbias", "filt"], "sleep", "filt"),
    ("xbypass", "pfet_01v8_lvt", 1.0, 0.35, ["filt", "ng_copy"], "hold_n", "ng_copy"),
]

# channel tracks over the row, from the bottom
# The switching nets lie under vdd, away from the bias lines that both channels share
# (pg, ng_copy, park) and from the input and follower nodes.
TRACKS = ["sleep", "sleep_n", "tripped", "hold_n", "vdd", "x", "xf", "g1", "pd", "park", "nbias", "filt",
          "ng_copy", "pg", "ramp"]
PORTS = ["vdd", "sleep", "pg", "ng_copy", "filt", "nbias", "pd", "g1", "park", "xf", "x"]
TRACK = 0.5
PITCH = 0.8

GAP = 1.0
GATE_OFFSET = 0.45
WELL_TO_PTAP = 0.6
WELL_SPACE = 1.27
# the capacitor's vss line comes down the west edge, clear of every riser
WEST_CLEAR = 2.2
MIM_SIDE = 50.0
MIM_GAP = 1.6


def gate_riser(cv, row, top):
    """The gate bar carried west of the diffusion in met1, and a met2 riser from there."""
    bar = row.bars[0][2]
    x = snap(row.diff[0] - GATE_OFFSET)
    cv.box("met1", x - 0.2, bar[1], bar[0] + 0.1, bar[3])
    return bar_riser(cv, bar, x, top)


def draw_sleep(cv):
    """Floorplan and wiring of the sleep cell.

    One row in a p-tap ring: the NMOS over the ring's bottom side, the PMOS whose body is
    vdd in one well over its n-tap, and the series switch and the bypass each in a well of
    its own. Every source and drain that is not a body, and every gate, rises on met2 to its
    net's met3 track in the channel above the ring. The timer's 50 x 50 um MIM sits over the
    channel, its vss plate down to the ring at the west edge and its ramp plate down to the
    top track at the east edge."""
    risers = []

    # NMOS over the ring's bottom side
    y_n = snap(TAP_WIDTH + TAP_TO_DIFF)
    cursor = WEST_CLEAR
    nmos = []
    for name, flavour, w, l, nets, gate in NMOS:
        row = finger_row(cv, cursor, y_n, flavour, w, l, nets, [(gate, "top")] * (len(nets) - 1))
        nmos.append(row)
        cursor = snap(row.diff[2] + GAP)

    # PMOS at vdd in one well over its n-tap
    well_x = cursor
    y_well = snap(TAP_WIDTH + WELL_TO_PTAP)
    y_tap = snap(y_well + WELL_ENCLOSURE)
    y_p = snap(y_tap + TAP_WIDTH + TAP_TO_DIFF)
    cursor = snap(well_x + 0.9)
    pmos = []
    for name, flavour, w, l, nets, gate in PMOS:
        row = finger_row(cv, cursor, y_p, flavour, w, l, nets, [(gate, "top")] * (len(nets) - 1))
        pmos.append(row)
        cursor = snap(row.diff[2] + GAP)
    well_x2 = snap(pmos[-1].diff[2] + WELL_ENCLOSURE)
    n_tap = tap_strip(cv, well_x + WELL_ENCLOSURE, y_tap, well_x2 - WELL_ENCLOSURE, y_tap + TAP_WIDTH, "n")
    height = max(row.diff[3] for row in pmos)
    cv.box("nwell", well_x, y_well, well_x2, height + WELL_ENCLOSURE)

    # the two islands
    cursor = snap(well_x2 + WELL_SPACE)
    islands = []
    for name, flavour, w, l, nets, gate, body in ISLANDS:
        row = tapped_row(cv, cursor, y_well, flavour, w, l, nets, gate, body, reach=0.8)[0]
        islands.append(row)
        cursor = snap(row.diff[2] + WELL_ENCLOSURE + WELL_SPACE)

    # p-tap ring around the row
    right = snap(cursor - WELL_SPACE + WELL_TO_PTAP + TAP_WIDTH)
    top = max(max(centre(row.bars[0][2])[1] for row in nmos + pmos) + 0.6, height + WELL_ENCLOSURE + WELL_TO_PTAP)
    ring = (0.0, 0.0, right, snap(top + TAP_WIDTH))
    sides = tap_ring(cv, *ring, "p")

    # bodies: NMOS sources down to the ring, PMOS sources down to the n-tap
    for rows, body, tap in ((nmos, "vss", sides[0]), (pmos, "vdd", n_tap)):
        for row in rows:
            for column, net in zip(row.columns, row.nets):
                if net == body:
                    cv.box("met1", column[0], tap[1], column[2], column[3])

    # channel
    track_y = {net: snap(ring[3] + 1.0 + PITCH * k) for k, net in enumerate(TRACKS)}

    def land(net, x):
        via2(cv, x, track_y[net])
        risers.append((net, x))

    def rise(row, index):
        net = row.nets[index]
        land(net, column_riser(cv, row.columns[index], track_y[net] + TRACK / 2))

    # the islands' body columns rise as well, since filt and ng_copy are signals
    for row in nmos + pmos + islands:
        for index, net in enumerate(row.nets):
            if net not in ("vss", "vdd"):
                rise(row, index)
        gate = row.bars[0][0]
        land(gate, gate_riser(cv, row, track_y[gate] + TRACK / 2))

    # vdd up from xinvp's source
    rise(pmos[0], 1)

    # timer capacitor over the channel
    y_mim = snap(track_y[TRACKS[-1]] + TRACK / 2 + MIM_GAP)
    mim = draw_mim_capacitor(cv, (0.0, y_mim), MIM_SIDE, "ramp", "vss", bottom_side="west")
    pin = mim.pin("vss")
    ring_riser(cv, sides[1], snap(centre(pin)[0] + 0.2), pin[1] + 1.0)
    pin = mim.pin("ramp")
    x_ramp = centre(pin)[0]
    riser(cv, x_ramp, track_y["ramp"] - TRACK / 2, pin[1] + 1.0, 0.6)
    land("ramp", x_ramp)

    # tracks: the ports across the whole row, inner nets between their risers
    lines = {}
    for net in TRACKS:
        xs = [x for n, x in risers if n == net]
        x1, x2 = min(xs) - 0.25, max(xs) + 0.25
        if net in PORTS:
            x1, x2 = min(x1, ring[0]), max(x2, ring[2])
        lines[net] = cv.box("met3", x1, track_y[net] - TRACK / 2, x2, track_y[net] + TRACK / 2)

    # ports in order, then the probed inner nets
    label_on(cv, "vdd", "met3", lines["vdd"])
    label_on(cv, "vss", "met1", sides[0])
    for net in PORTS[1:] + ["hold_n", "ramp", "tripped", "sleep_n"]:
        label_on(cv, net, "met3", lines[net])


if __name__ == "__main__":
    write_cell("sleep", draw_sleep)
