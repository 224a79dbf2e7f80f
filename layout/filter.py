#!/usr/bin/env python3
"""Drawn nbias filter of one channel in the pair: 4 MOhm in thirty 0.35 um strips into 59 pF."""
from devices import label_on, mos_capacitor, place, riser, snap, strip_array, write_cell

# thirty strips between two dummies, as the reference draws its own filter
LENGTH = 132.4
WIDTH = 0.35
COLUMNS = [("dummy", LENGTH)] + [("rf", LENGTH)] * 30 + [("dummy", LENGTH)]
CHAINS = [(range(1, 31), ["ng"] + ["rf%d" % k for k in range(1, 30)] + ["nbias"])]

# room under the array and the capacitor for the nbias jog
BAND = 2.0


def draw_filter(cv):
    """Floorplan and wiring of the filter.

    The strip array sits on the west and the MOS capacitor, turned so that its gate pin
    faces south, on the east, both on one baseline. ng leaves the array at the bottom on
    met2, and nbias runs from the array's last strip to the capacitor's gate along the
    bottom edge."""
    pins, sides, box = strip_array(cv, 0.0, BAND, WIDTH, 1.0, COLUMNS, CHAINS)
    cap = place(cv, lambda c: mos_capacitor(c, 0, 0), snap(box[2] + 0.4), BAND, turns=1)

    # rings joined in met1
    west_cap = cap.pins["vss"][0][1:]
    y = snap(BAND + 20.0)
    cv.box("met1", sides[3][0], y, west_cap[2], y + 2.0)

    # ng down to the bottom edge
    x = pins["ng"][0][0]
    ng = riser(cv, x, 0.0, BAND, 0.35)

    # nbias under the band to the capacitor's gate
    x = pins["nbias"][0][0]
    pin = cap.pin("nbias")
    y_jog = snap(BAND - 1.0)
    riser(cv, x, y_jog, BAND, 0.35)
    riser(cv, (pin[0] + pin[2]) / 2, y_jog, pin[3], 0.6)
    jog = cv.box("met2", x - 0.175, y_jog - 0.2, (pin[0] + pin[2]) / 2 + 0.3, y_jog + 0.2)

    # ports
    for net, layer, box in (("vss", "met1", sides[0]), ("ng", "met2", ng), ("nbias", "met2", jog)):
        label_on(cv, net, layer, box)


if __name__ == "__main__":
    write_cell("filter", draw_filter)
