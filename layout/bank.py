import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import standalone

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "design", "cap_bank.sp")


def parameter(name):
    """A size in um from the schematic's .param lines, so the odd unit follows its retuning."""
    with open(SCHEMATIC) as deck:
        found = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)u", deck.read(), re.M)
    if found is None:
        raise RuntimeError(f"{SCHEMATIC} has no .param {name}")
    return float(found.group(1))


# ARRAY
UNIT = parameter("unit_side")
ODD = parameter("odd_length")
MARGIN = 0.6    # Metal5 of the cmim PCell beyond its MIM
CENTRE = UNIT / 2
PITCH_X = 7.0   # 1.28 um between Metal5 plates
PITCH_Y = 9.7   # room for the wiring channel under each row
STRAP = 1.64    # TM1.a
SIDE = 9

# One character a slot, north row first: a bit, F fixed, O odd, D dummy,
# T where the top plates go down to Metal3
ARRAY = (
    "OFFF4FFFT",
    "DFFF4FFFF",
    "FF43434FF",
    "FF42324FF",
    "F4310134F",
    "FF42324FF",
    "FF43434FF",
    "DFFF4FFFF",
    "DFFF4FFFF",
)

# CHANNEL
# Each row is fed from the channel below it (y from the row's unit origin).
VDD_Y = -1.1
LINE_PITCH = 0.6
VSS_Y = VDD_Y - 5 * LINE_PITCH
WIRE = 0.3

# SWITCH
# Each switch sits under the lower left of its own plate, so its bottom node is the plate
# and one via stack. Sizes are in x from the switch origin and in y from the unit origin.
SWITCH_X = 1.3
PULLUP_Y = 0.0
PAIR_Y = 0.95
GROUND_X = 1.1
LEFT, RIGHT = 0.15, 0.66     # contact columns of a device
GATE = 0.405
BAR = (0.64, 0.85)
CONTACT = (2.2, 0.70)
GROUND_STUB = GROUND_X + RIGHT
WELL_TAP_LENGTH = 1.0
WELL_TAP = (-0.2, -0.8 - WELL_TAP_LENGTH)   # 0.56 um from its nBuLay to the PMOS (NBL.f)
TIE_Y = UNIT + MARGIN / 2   # fixed plates drop to the vss line above their row

# EDGES AND PADS
WEST = -PITCH_X - MARGIN
SOUTH = -PITCH_Y - MARGIN
NORTH = SIDE * PITCH_Y + UNIT + MARGIN
TRUNKS = ["trim0", "trim1", "trim2", "trim3", "trim4", "vdd", "vss"]
TRUNK_PITCH = 0.8
PAD_LENGTH, PAD_WIDTH = 1.0, 0.5


def trunk_x(name):
    return -PITCH_X + CENTRE + TRUNK_PITCH * (TRUNKS.index(name) - 3)


def frame(drawing, cell, layer, outer, inner):
    (left, bottom, right, top), (inner_left, inner_bottom, inner_right, inner_top) = outer, inner
    drawing.box(cell, layer, left, bottom, right, inner_bottom)
    drawing.box(cell, layer, left, inner_top, right, top)
    drawing.box(cell, layer, left, inner_bottom, inner_left, inner_top)
    drawing.box(cell, layer, inner_right, inner_bottom, right, inner_top)


def draw(drawing, labels=False):
    """Returns (cell, pins); pins maps each port name to (layer_name, pya.DBox) in the cell's coordinates."""
    cell = drawing.cell("cap_bank")
    unit = drawing.device("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    odd = drawing.device("cmim", w=f"{UNIT}u", l=f"{ODD}u")
    nmos = drawing.device("nmos", w="0.6u", l="0.13u", ng=1)
    pmos = drawing.device("pmos", w="0.3u", l="0.13u", ng=1)
    substrate_tap = drawing.device("ptap1", w="0.8u", l="0.3u")
    well_tap = drawing.device("ntap1", w="1u", l=f"{WELL_TAP_LENGTH}u")
    slots = {(column, row): kind
             for row, line in enumerate(reversed(ARRAY)) for column, kind in enumerate(line)}
    bits = {row: sorted({int(kind) for (_, slot_row), kind in slots.items() if slot_row == row and kind.isdigit()})
            for row in range(SIDE)}

    def line_y(row, net):
        base = row * PITCH_Y
        if net == "vdd":
            return base + VDD_Y
        if net == "vss":
            return base + VSS_Y
        return base + VDD_Y - LINE_PITCH * (1 + bits[row].index(net))

    reach = {}

    def extend(row, net, x):
        low, high = reach.get((row, net), (x, x))
        reach[row, net] = (min(low, x), max(high, x))

    # MIM ARRAY
    for (column, row), kind in slots.items():
        x, y = column * PITCH_X, row * PITCH_Y
        if kind == "O":
            drawing.place(cell, odd, x, y + (UNIT - ODD) / 2)
        elif kind == "T":
            drawing.via(cell, x + CENTRE, y + CENTRE, "Metal3", "TopMetal1")
        else:
            drawing.place(cell, unit, x, y)

    # DUMMY RING
    for column in range(-1, SIDE + 1):
        for row in range(-1, SIDE + 1):
            if column in (-1, SIDE) or row in (-1, SIDE):
                drawing.place(cell, unit, column * PITCH_X, row * PITCH_Y)
    frame(drawing, cell, "Metal5", (WEST, SOUTH, SIDE * PITCH_X + UNIT + MARGIN, NORTH),
          (-PITCH_X + UNIT + MARGIN, -PITCH_Y + UNIT + MARGIN, SIDE * PITCH_X - MARGIN, SIDE * PITCH_Y - MARGIN))
    frame(drawing, cell, "TopMetal1",
          (-PITCH_X - 0.1, -PITCH_Y - 0.1, SIDE * PITCH_X + UNIT + 0.1, SIDE * PITCH_Y + UNIT + 0.1),
          (-PITCH_X + UNIT + 0.1, -PITCH_Y + UNIT + 0.1, SIDE * PITCH_X - 0.1, SIDE * PITCH_Y - 0.1))
    for step in range(-1, SIDE):
        across = step * PITCH_X + (UNIT + PITCH_X) / 2
        up = step * PITCH_Y + (UNIT + PITCH_Y) / 2
        for x, y in ((across, -PITCH_Y + CENTRE), (across, SIDE * PITCH_Y + CENTRE),
                     (-PITCH_X + CENTRE, up), (SIDE * PITCH_X + CENTRE, up)):
            drawing.via(cell, x, y, "Metal5", "TopMetal1")

    # TOP PLATES
    # The rows are strapped along their length and meet only on column 8, where no trim
    # or vdd line reaches, to keep the top net short and off the channels.
    top = {slot for slot, kind in slots.items() if kind != "D"}
    for column, row in top:
        x, y = column * PITCH_X + CENTRE, row * PITCH_Y + CENTRE
        if (column + 1, row) in top:
            drawing.segment(cell, "TopMetal1", x, y, x + PITCH_X, y, STRAP)
        if column == SIDE - 1 and (column, row + 1) in top:
            drawing.segment(cell, "TopMetal1", x, y, x, y + PITCH_Y, STRAP)
    # Spare slots sit at the west end of their rows and tie to the ring beside them.
    for (column, row), kind in slots.items():
        if kind == "D":
            if column != 0:
                raise ValueError(f"spare slot at column {column}, row {row} is not at a row's west end")
            drawing.segment(cell, "TopMetal1", CENTRE, row * PITCH_Y + CENTRE,
                            CENTRE - PITCH_X, row * PITCH_Y + CENTRE, STRAP)

    # TOP EXIT
    column, row = next(slot for slot, kind in slots.items() if kind == "T")
    x = column * PITCH_X + CENTRE
    drawing.segment(cell, "Metal3", x, row * PITCH_Y + CENTRE, x, NORTH - PAD_LENGTH / 2, WIRE)
    top_pad = pya.DBox(x - PAD_LENGTH / 2, NORTH - PAD_LENGTH, x + PAD_LENGTH / 2, NORTH)

    # FIXED PLATES TO VSS
    for (column, row), kind in slots.items():
        if kind in "FOD":
            x = column * PITCH_X + CENTRE
            y = row * PITCH_Y + (TIE_Y if kind != "O" else (UNIT + ODD) / 2 + MARGIN / 2)
            drawing.via(cell, x, y, "Metal2", "Metal5")
            drawing.segment(cell, "Metal2", x, y, x, line_y(row + 1, "vss"), WIRE)
            extend(row + 1, "vss", x)

    # SWITCHES
    for (column, row), kind in slots.items():
        if not kind.isdigit():
            continue
        bit = int(kind)
        x = column * PITCH_X + SWITCH_X
        y = row * PITCH_Y
        drawing.place(cell, pmos, x, y + PULLUP_Y)
        drawing.place(cell, nmos, x, y + PAIR_Y)
        drawing.place(cell, nmos, x + GROUND_X, y + PAIR_Y)

        # gates
        drawing.segment(cell, "GatPoly", x + GATE, y + PULLUP_Y + 0.4, x + GATE, y + PAIR_Y - 0.15, 0.13)
        drawing.box(cell, "GatPoly", x + GATE - 0.065, y + BAR[0], x + CONTACT[0] + 0.15, y + BAR[1])
        drawing.via(cell, x + CONTACT[0], y + CONTACT[1], "GatPoly", "Metal1")
        drawing.box(cell, "Metal1", x + CONTACT[0] - 0.16, y + CONTACT[1] - 0.16,
                    x + CONTACT[0] + 0.16, y + CONTACT[1] + 0.16)
        trim = line_y(row, bit)
        drawing.segment(cell, "Metal1", x + CONTACT[0], y + CONTACT[1], x + CONTACT[0], trim, 0.16)
        drawing.via(cell, x + CONTACT[0], trim, "Metal1", "Metal2")
        extend(row, bit, x + CONTACT[0])

        # bottom plate
        drawing.via(cell, x + LEFT, y + PAIR_Y + 0.3, "Metal1", "Metal5")

        # middle
        drawing.segment(cell, "Metal1", x + RIGHT, y + PULLUP_Y + 0.08, x + RIGHT, y + PAIR_Y + 0.52, 0.16)
        drawing.box(cell, "Metal1", x + RIGHT - 0.08, y + PAIR_Y + 0.2, x + GROUND_X + LEFT + 0.08, y + PAIR_Y + 0.4)

        # ground side and substrate tap
        ground = line_y(row, "vss")
        drawing.segment(cell, "Metal1", x + GROUND_STUB, y + PAIR_Y + 0.3, x + GROUND_STUB, ground, 0.16)
        drawing.place(cell, substrate_tap, x + GROUND_STUB - 0.4, ground - 0.15)
        drawing.via(cell, x + GROUND_STUB, ground, "Metal1", "Metal2")
        extend(row, "vss", x + GROUND_STUB)

        # pull-up and well
        supply = line_y(row, "vdd")
        tap_x, tap_y = x + WELL_TAP[0], y + WELL_TAP[1]
        drawing.place(cell, well_tap, tap_x, tap_y)
        drawing.box(cell, "NWell", tap_x - 0.24, tap_y - 0.24, x + 1.12, y + PULLUP_Y + 0.61)
        drawing.segment(cell, "Metal1", x + LEFT, y + PULLUP_Y + 0.15, x + LEFT, supply, 0.16)
        drawing.via(cell, tap_x + 0.5, supply, "Metal1", "Metal2")
        extend(row, "vdd", tap_x + 0.5)

    # CHANNEL LINES
    east = SIDE * PITCH_X + CENTRE
    for (row, net), (low, high) in reach.items():
        y = line_y(row, net)
        if net == "vss":
            drawing.segment(cell, "Metal2", low, y, east, y, WIRE)
            drawing.via(cell, east, y, "Metal2", "Metal5")
            continue
        name = net if net == "vdd" else f"trim{net}"
        drawing.segment(cell, "Metal2", trunk_x(name), y, high, y, WIRE)
        drawing.via(cell, trunk_x(name), y, "Metal2", "Metal3")

    # TRUNKS
    # The trim and vdd trunks run under the west dummies, whose plates are on vss.
    pins = {"top": ("Metal3", top_pad)}
    for name in TRUNKS[:-1]:
        net = "vdd" if name == "vdd" else int(name[-1])
        highest = max(line_y(row, net) for (row, line_net) in reach if line_net == net)
        x = trunk_x(name)
        drawing.segment(cell, "Metal3", x, SOUTH + WIRE / 2, x, highest, WIRE)
        pins[name] = ("Metal3", pya.DBox(x - PAD_WIDTH / 2, SOUTH, x + PAD_WIDTH / 2, SOUTH + PAD_LENGTH))
    x = trunk_x("vss")
    drawing.via(cell, x, SOUTH + PAD_LENGTH / 2, "Metal3", "Metal5")
    pins["vss"] = ("Metal3", pya.DBox(x - PAD_WIDTH / 2, SOUTH, x + PAD_WIDTH / 2, SOUTH + PAD_LENGTH))

    # PADS
    drawing.pads(cell, pins, labels)
    return cell, pins


if __name__ == "__main__":
    standalone(draw, "cap_bank")
