import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

from draw import standalone

UNITS = 8
PITCH = 1.84                # um between unit origins, for the 0.42 um SalBlock space
BODY = 38.65                # um, 10 kohm at 1 um width
WIDTH = 1.0
BOTTOM_PAD = (-0.43, -0.13)  # Metal1 contact strips of the PCell, in y
TOP_PAD = (BODY + 0.13, BODY + 0.43)


def strap(drawing, cell, left, right, pad):
    """Metal1 from the contact of one unit to that of the next."""
    drawing.box(cell, "Metal1", left + 0.02, pad[0], right + WIDTH - 0.02, pad[1])


def draw(drawing, labels=False):
    cell = drawing.cell("r1")
    unit = drawing.device("rppd", w=f"{WIDTH}u", l=f"{BODY}u", b=0)

    # UNITS AND END DUMMIES
    xs = [PITCH * index for index in range(UNITS + 2)]
    for x in xs:
        drawing.place(cell, unit, x, 0)

    # SERPENTINE
    # Unit 1 enters at the bottom, so the odd units meet their right neighbour at the top.
    active = xs[1:-1]
    for index in range(UNITS - 1):
        pad = TOP_PAD if index % 2 == 0 else BOTTOM_PAD
        strap(drawing, cell, active[index], active[index + 1], pad)

    # DUMMIES TO VSS
    # Each dummy has both ends on one bar, so LVS drops it as shorted.
    tap = drawing.device("ptap1", w="1u", l="1u")
    for x, outside in ((xs[0], -1.2), (xs[-1], WIDTH + 0.2)):
        drawing.box(cell, "Metal1", x + 0.02, BOTTOM_PAD[0], x + WIDTH - 0.02, BOTTOM_PAD[1])
        drawing.box(cell, "Metal1", x + 0.02, TOP_PAD[0], x + WIDTH - 0.02, TOP_PAD[1])
        bar = x + outside
        drawing.box(cell, "Metal1", min(bar, x + 0.02), BOTTOM_PAD[0], max(bar + 1.0, x + WIDTH - 0.02),
                    BOTTOM_PAD[1])
        drawing.box(cell, "Metal1", min(bar, x + 0.02), TOP_PAD[0], max(bar + 1.0, x + WIDTH - 0.02), TOP_PAD[1])
        drawing.box(cell, "Metal1", bar, BOTTOM_PAD[0], bar + 1.0, TOP_PAD[1])
        drawing.place(cell, tap, bar, -2.6)
        drawing.box(cell, "Metal1", bar, -2.6, bar + 1.0, BOTTOM_PAD[1])

    # PORTS ON METAL2
    pins = {}
    ends = {"in_i": active[0], "ap_inp": active[-1]}
    for name, x in ends.items():
        centre = x + WIDTH / 2
        drawing.via(cell, centre, sum(BOTTOM_PAD) / 2, "Metal1", "Metal2")
        pins[name] = ("Metal2", pya.DBox(centre - 0.3, -1.6, centre + 0.3, sum(BOTTOM_PAD) / 2 + 0.1))
    left_bar = xs[0] - 1.2
    pins["vss"] = ("Metal1", pya.DBox(left_bar, -2.6, left_bar + 1.0, -1.6))
    drawing.pads(cell, pins, labels)
    return cell, pins


if __name__ == "__main__":
    standalone(draw, "r1")
