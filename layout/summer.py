import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import opamp
from draw import standalone

WIRE = 0.3
EAST = 66.0
NORTH_PAD = (0.5, 1.0)      # Metal4 pins on the north edge, across and deep
EAST_PAD = (1.0, 0.5)       # Metal3 pins on the east edge, deep and across

# RESISTOR ROW
# Three 10 x 10 kohm chains in one row, ABC CBA repeated, so every chain has the row's
# centroid. Each chain starts and ends on the top side, sum_inn at the west end.
ORDER = "ABCCBA" * 5
PORT = {"A": "buf_out", "B": "ap_out", "C": "out"}
PITCH = 1.84
BODY = 38.65
WIDTH = 1.0
BOTTOM_PAD = (-0.43, -0.13)
TOP_PAD = (BODY + 0.13, BODY + 0.43)
ROW_X, ROW_Y = 1.23, 2.63   # west dummy, so its tie bar and tap start at the outline
TRACKS = {                  # Metal2 straps that jump other units, by side
    "top": {"C": TOP_PAD[1] + 0.57, "B": TOP_PAD[1] + 1.22},
    "bottom": {"A": BOTTOM_PAD[0] - 0.57, "B": BOTTOM_PAD[0] - 1.22},
}

# OP-AMP AND LEAD CAPACITOR
AMP_X, AMP_Y = 2.0, 45.1
CAP_SIDE = 14.0
CAP_X, CAP_Y = 4.2, 0.9     # MIM corner over the op-amp's south-west, clear of its own MIM
VSS_RAIL = AMP_Y - 1.0
VDD_RAIL = AMP_Y + 42.3
OUT_PIN = 8.1               # op-amp y of the out pin, beside the op-amp's out

# WEST TRACKS, from the north pins to the op-amp's west pins
WEST = {"vcm": (0.35, VDD_RAIL + 2.55), "bias_sum": (1.0, VDD_RAIL + 1.75), "en": (1.65, VDD_RAIL + 0.95)}
NORTH = VDD_RAIL + 4.15
NORTH_X = {"vcm": 58.6, "bias_sum": 60.1, "en": 61.6}


def slot_x(slot):
    return ROW_X + PITCH * slot


def centre(slot):
    return slot_x(slot) + WIDTH / 2


def pad_y(side):
    pad = TOP_PAD if side == "top" else BOTTOM_PAD
    return ROW_Y + sum(pad) / 2


def draw(drawing, labels=False):
    cell = drawing.cell("summer")
    unit = drawing.device("rppd", w=f"{WIDTH}u", l=f"{BODY}u", b=0)

    def wire(layer, x1, y1, x2, y2, width=WIRE):
        drawing.segment(cell, layer, x1, y1, x2, y2, width)

    def pad_strap(left, right, side):
        pad = TOP_PAD if side == "top" else BOTTOM_PAD
        drawing.box(cell, "Metal1", slot_x(left) + 0.02, ROW_Y + pad[0], slot_x(right) + WIDTH - 0.02, ROW_Y + pad[1])

    # UNITS AND END DUMMIES
    slots = len(ORDER) + 2
    for slot in range(slots):
        drawing.place(cell, unit, slot_x(slot), ROW_Y)

    # CHAINS
    # Straps alternate bottom and top from the west end, so both ends of a chain are on top.
    # Neighbouring units take a Metal1 strap, the others a Metal1 stub to their Metal2 track.
    ends = {}
    for letter in "ABC":
        chain = [position + 1 for position, name in enumerate(ORDER) if name == letter]
        ends[letter] = chain[0], chain[-1]
        for index, (left, right) in enumerate(zip(chain, chain[1:])):
            side = "bottom" if index % 2 == 0 else "top"
            if right == left + 1:
                pad_strap(left, right, side)
                continue
            y = ROW_Y + TRACKS[side][letter]
            for slot in (left, right):
                wire("Metal1", centre(slot), pad_y(side), centre(slot), y)
                drawing.via(cell, centre(slot), y, "Metal1", "Metal2")
            wire("Metal2", centre(left), y, centre(right), y)

    # DUMMIES TO VSS
    # Tied as in R1, and joined to the vss rail as well, so they need no substrate path.
    tap = drawing.device("ptap1", w="1u", l="1u")
    bars = []
    for slot, outside in ((0, -1.2), (slots - 1, WIDTH + 0.2)):
        x = slot_x(slot)
        bar = x + outside
        for side in ("bottom", "top"):
            pad = TOP_PAD if side == "top" else BOTTOM_PAD
            drawing.box(cell, "Metal1", min(bar, x + 0.02), ROW_Y + pad[0], max(bar + 1.0, x + WIDTH - 0.02),
                        ROW_Y + pad[1])
        drawing.box(cell, "Metal1", bar, ROW_Y - 2.6, bar + 1.0, ROW_Y + TOP_PAD[1])
        drawing.place(cell, tap, bar, ROW_Y - 2.6)
        bars.append(bar + 0.5)
    for x in bars:
        drawing.via(cell, x, pad_y("top"), "Metal1", "Metal3")
        wire("Metal3", x, pad_y("top"), x, VSS_RAIL)

    # OP-AMP
    amp_cell, amp_pins = drawing.block("opamp", opamp.draw)
    drawing.place(cell, amp_cell, AMP_X, AMP_Y)

    def amp_pin(name):
        layer, box = amp_pins[name]
        return layer, box.center().x + AMP_X, box.center().y + AMP_Y

    # LEAD CAPACITOR
    cap_x, cap_y = AMP_X + CAP_X, AMP_Y + CAP_Y
    drawing.place(cell, drawing.device("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u"), cap_x, cap_y)

    # SUM_INN
    # One Metal4 run from the op-amp's inn pin down to the three chain ends, which share
    # a Metal1 strap. The top plate joins it beside the MIM.
    west_ends = sorted(first for first, _ in ends.values())
    pad_strap(west_ends[0], west_ends[-1], "top")
    sum_x = (slot_x(west_ends[0]) + WIDTH + slot_x(west_ends[1])) / 2
    _, inn_x, inn_y = amp_pin("inn")
    drawing.via(cell, inn_x, inn_y, "Metal3", "Metal4")
    wire("Metal4", inn_x, inn_y, sum_x, inn_y)
    wire("Metal4", sum_x, inn_y, sum_x, pad_y("top"))
    drawing.via(cell, sum_x, pad_y("top"), "Metal1", "Metal4")
    plate_y = cap_y + CAP_SIDE / 2
    drawing.via(cell, sum_x, plate_y, "Metal4", "TopMetal1")
    drawing.box(cell, "TopMetal1", sum_x, plate_y - 0.82, cap_x + 1.0, plate_y + 0.82)

    # OUT
    # The bottom plate drops in its south margin to a Metal4 run over the vss rail, which
    # meets the feedback chain's end and climbs to the out pin beside amp.
    out_slot = ends["C"][1]
    out_x = centre(out_slot)
    out_y = AMP_Y + OUT_PIN
    plate_x = cap_x + CAP_SIDE / 2
    drawing.via(cell, plate_x, cap_y - 0.3, "Metal4", "Metal5")
    wire("Metal4", plate_x, cap_y - 0.3, plate_x, VSS_RAIL)
    wire("Metal4", plate_x, VSS_RAIL, out_x, VSS_RAIL)
    wire("Metal4", out_x, pad_y("top"), out_x, out_y)
    drawing.via(cell, out_x, pad_y("top"), "Metal1", "Metal4")
    drawing.via(cell, out_x, out_y, "Metal3", "Metal4")
    wire("Metal3", out_x, out_y, EAST - EAST_PAD[0] / 2, out_y)

    # INPUTS FROM THE NORTH
    pins = {}
    for letter in "AB":
        x = centre(ends[letter][1])
        wire("Metal4", x, pad_y("top"), x, NORTH - NORTH_PAD[1] / 2)
        drawing.via(cell, x, pad_y("top"), "Metal1", "Metal4")
        pins[PORT[letter]] = x

    # OP-AMP CONTROLS
    # North pin, Metal3 track west over the vdd rail, then a Metal4 track down the west
    # margin to the op-amp's pin.
    names = {"vcm": "inp", "bias_sum": "bias", "en": "en"}
    for net, (x, y) in WEST.items():
        layer, pin_x, pin_y = amp_pin(names[net])
        north_x = NORTH_X[net]
        wire("Metal4", north_x, y, north_x, NORTH - NORTH_PAD[1] / 2)
        drawing.via(cell, north_x, y, "Metal3", "Metal4")
        wire("Metal3", x, y, north_x, y)
        drawing.via(cell, x, y, "Metal3", "Metal4")
        wire("Metal4", x, y, x, pin_y)
        drawing.via(cell, x, pin_y, layer, "Metal4")
        wire(layer, x, pin_y, pin_x, pin_y)
        pins[net] = north_x

    # SUPPLY RAILS
    _, vss_x, vss_y = amp_pin("vss")
    _, vdd_x, vdd_y = amp_pin("vdd")
    wire("Metal3", vss_x, vss_y, vss_x, VSS_RAIL)
    wire("Metal3", vdd_x, vdd_y, vdd_x, VDD_RAIL)
    wire("Metal3", bars[0], VSS_RAIL, EAST - EAST_PAD[0] / 2, VSS_RAIL, 0.5)
    wire("Metal3", vdd_x, VDD_RAIL, EAST - EAST_PAD[0] / 2, VDD_RAIL, 0.5)

    # AMP
    _, amp_x, amp_y = amp_pin("out")
    wire("Metal3", amp_x, amp_y, EAST - EAST_PAD[0] / 2, amp_y)

    # PADS
    pads = {}
    across, deep = NORTH_PAD
    for name, x in pins.items():
        pads[name] = ("Metal4", pya.DBox(x - across / 2, NORTH - deep, x + across / 2, NORTH))
    deep, across = EAST_PAD
    for name, y in (("vdd", VDD_RAIL), ("amp", amp_y), ("out", out_y), ("vss", VSS_RAIL)):
        pads[name] = ("Metal3", pya.DBox(EAST - deep, y - across / 2, EAST, y + across / 2))
    drawing.pads(cell, pads, labels)
    return cell, pads


if __name__ == "__main__":
    standalone(draw, "summer")
