import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import standalone  # noqa: E402

# MIRROR ROW
# The 4/12 um devices are turned a quarter so that L runs up the cell, and stand side by side.
WIDTH, LENGTH = 4.0, 12.0
HEIGHT = LENGTH + 0.68       # active, source strip to drain strip
GAP = 0.6                    # between actives, equal everywhere in the row
EDGE = 0.45                  # cell edge to the first active, room for the dummy's gate contact
ROW_Y = 1.5
SLOTS = ["dummy", "bias_ap", "diode", "bias_buf", "bias_sum", "dummy"]
DRAIN_Y = ROW_Y + 0.15       # Metal1 strip at the bottom of each device
SOURCE_Y = ROW_Y + 12.53     # and at its top
GATE_Y = ROW_Y + HEIGHT / 2
TOP = ROW_Y + HEIGHT

# SUBSTRATE TAP AND VSS BAR
TAP_Y = TOP + 0.6
TAP_LENGTH = 0.6

# SWITCHES
LOGIC_Y = 16.3
SWITCH_X = 11.5              # XMsw, its mirror strip over the diode
PULL_X = 9.6                 # XMoff
GATE_REACH = 0.53            # gate contact beyond the active edge

WIRE = 0.24
PIN_WIRE = 0.3
PAD_WIDTH, PAD_DEPTH = 0.7, 0.8
NORTH = 22.0
ENB_X = 4.75                 # south pad, 1.6 um clear of en and bias_ap


def slot_x(index):
    return EDGE + index * (WIDTH + GAP)


def centre(index):
    return slot_x(index) + WIDTH / 2


def draw(drawing, labels=False):
    cell = drawing.cell("bias_tree")
    long_device = drawing.device("nmos", w="4u", l="12u", ng=1)
    east = slot_x(len(SLOTS) - 1) + WIDTH + EDGE

    # MIRROR ROW
    for index in range(len(SLOTS)):
        drawing.place(cell, long_device, slot_x(index) + WIDTH, ROW_Y, rotation=90)

    # The four mirror gates are one poly sheet across the gaps between them, contacted in
    # each gap. The dummies keep poly of their own.
    for index in range(1, 4):
        left = slot_x(index) + WIDTH
        drawing.box(cell, "GatPoly", left, ROW_Y + 0.34, left + GAP, ROW_Y + HEIGHT - 0.34)
        drawing.via(cell, left + GAP / 2, GATE_Y, "GatPoly", "Metal1")
        drawing.box(cell, "Metal1", left + 0.17, GATE_Y - 0.25, left + GAP - 0.17, GATE_Y + 0.25)  # M1.d
        drawing.via(cell, left + GAP / 2, GATE_Y, "Metal1", "Metal2")
    drawing.segment(cell, "Metal2", slot_x(2) - GAP / 2, GATE_Y, slot_x(4) - GAP / 2, GATE_Y, WIRE)

    # DUMMIES TO VSS
    # Each dummy's gate is contacted on the outer side and strapped with both of its strips.
    for index, side in ((0, -1), (len(SLOTS) - 1, 1)):
        edge = slot_x(index) if side < 0 else slot_x(index) + WIDTH
        contact = edge + side * 0.22
        drawing.box(cell, "GatPoly", edge, GATE_Y - 0.15, contact + side * 0.15, GATE_Y + 0.15)
        drawing.via(cell, contact, GATE_Y, "GatPoly", "Metal1")
        drawing.box(cell, "Metal1", contact - 0.13, DRAIN_Y - 0.08, contact + 0.13, SOURCE_Y + 0.08)
        inner = slot_x(index) + WIDTH / 2
        drawing.box(cell, "Metal1", contact, DRAIN_Y - 0.08, inner, DRAIN_Y + 0.08)

    # SUBSTRATE TAP AND VSS BAR
    drawing.place(cell, drawing.device("ptap1", w=f"{east - 2 * EDGE:g}u", l=f"{TAP_LENGTH}u"), EDGE, TAP_Y)
    drawing.box(cell, "Metal1", EDGE - 0.35, SOURCE_Y - 0.08, east - EDGE + 0.35, TAP_Y + TAP_LENGTH)

    # DIODE AND OUTPUTS
    diode = centre(SLOTS.index("diode"))
    drawing.via(cell, diode, DRAIN_Y, "Metal1", "Metal2")
    mirror_y = LOGIC_Y + 0.5
    drawing.segment(cell, "Metal2", diode, DRAIN_Y, diode, mirror_y, WIRE)
    pins = {}
    for name in ("bias_ap", "bias_buf", "bias_sum"):
        x = centre(SLOTS.index(name))
        drawing.via(cell, x, DRAIN_Y, "Metal1", "Metal4", columns=2)
        drawing.segment(cell, "Metal4", x, PAD_DEPTH / 2, x, DRAIN_Y, PIN_WIRE)
        pins[name] = ("Metal4", pya.DBox(x - PAD_WIDTH / 2, 0, x + PAD_WIDTH / 2, PAD_DEPTH))

    # INPUT SWITCH
    # Strip 0 is the mirror line and strip 1 ibias; the gate is contacted above the active.
    drawing.place(cell, drawing.device("nmos", w="4u", l="0.13u", ng=1), SWITCH_X, LOGIC_Y)
    switch_mirror, switch_ibias, switch_gate = SWITCH_X + 0.15, SWITCH_X + 0.66, SWITCH_X + 0.405
    switch_top = LOGIC_Y + 4.0
    gate_y = switch_top + GATE_REACH
    drawing.box(cell, "GatPoly", switch_gate - 0.065, switch_top, switch_gate + 0.065, gate_y)
    drawing.via(cell, switch_gate, gate_y, "GatPoly", "Metal1")
    en_x = SWITCH_X - 0.2
    drawing.segment(cell, "Metal1", en_x, gate_y, switch_gate, gate_y, 0.16)
    drawing.via(cell, en_x, gate_y, "Metal1", "Metal4")
    drawing.via(cell, switch_mirror, mirror_y, "Metal1", "Metal2")
    ibias_y = LOGIC_Y + 2.0
    drawing.via(cell, switch_ibias, ibias_y, "Metal1", "Metal3")
    drawing.segment(cell, "Metal3", switch_ibias, ibias_y, switch_ibias, NORTH - PAD_DEPTH / 2, PIN_WIRE)
    pins["ibias"] = ("Metal3", pya.DBox(switch_ibias - PAD_WIDTH / 2, NORTH - PAD_DEPTH,
                                        switch_ibias + PAD_WIDTH / 2, NORTH))

    # MIRROR PULL-DOWN
    # Strip 0 to vss, strip 1 on the mirror line, gate from enb above the active.
    drawing.place(cell, drawing.device("nmos", w="1u", l="0.5u", ng=1), PULL_X, LOGIC_Y)
    pull_source, pull_drain, pull_gate = PULL_X + 0.15, PULL_X + 1.03, PULL_X + 0.59
    drawing.box(cell, "Metal1", pull_source - 0.08, TAP_Y + TAP_LENGTH, pull_source + 0.08, LOGIC_Y)
    drawing.via(cell, pull_drain, mirror_y, "Metal1", "Metal2")
    drawing.segment(cell, "Metal2", pull_drain, mirror_y, diode, mirror_y, WIRE)
    pull_top = LOGIC_Y + 1.0
    enb_y = pull_top + GATE_REACH
    drawing.box(cell, "GatPoly", pull_gate - 0.25, pull_top, pull_gate + 0.25, enb_y)
    drawing.via(cell, pull_gate, enb_y, "GatPoly", "Metal1")
    enb_x = PULL_X + 0.2
    drawing.segment(cell, "Metal1", enb_x, enb_y, pull_gate, enb_y, 0.16)
    drawing.via(cell, enb_x, enb_y, "Metal1", "Metal4")

    # EN
    # One Metal4 run from the south pad over the west dummy, then east to the switch gate.
    en_column = centre(0)
    drawing.segment(cell, "Metal4", en_column, PAD_DEPTH / 2, en_column, gate_y, PIN_WIRE)
    drawing.segment(cell, "Metal4", en_column, gate_y, en_x, gate_y, PIN_WIRE)
    pins["en"] = ("Metal4", pya.DBox(en_column - PAD_WIDTH / 2, 0, en_column + PAD_WIDTH / 2, PAD_DEPTH))

    # ENB
    drawing.segment(cell, "Metal4", ENB_X, PAD_DEPTH / 2, ENB_X, enb_y, PIN_WIRE)
    drawing.segment(cell, "Metal4", ENB_X, enb_y, enb_x, enb_y, PIN_WIRE)
    pins["enb"] = ("Metal4", pya.DBox(ENB_X - PAD_WIDTH / 2, 0, ENB_X + PAD_WIDTH / 2, PAD_DEPTH))

    # VSS
    vss_y = (SOURCE_Y + TAP_Y + TAP_LENGTH) / 2
    drawing.via(cell, PAD_DEPTH / 2 + 0.2, vss_y, "Metal1", "Metal3")
    pins["vss"] = ("Metal3", pya.DBox(0, vss_y - PAD_WIDTH / 2, PAD_DEPTH, vss_y + PAD_WIDTH / 2))

    drawing.pads(cell, pins, labels)
    return cell, pins


if __name__ == "__main__":
    standalone(draw, "bias_tree")
