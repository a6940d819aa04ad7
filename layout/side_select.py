import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import standalone  # noqa: E402

# ROUTES
# Two rows of two 100/0.13 um switches, mirrored about the shared gate bars between the rows.
# The top row feeds ap_in and the bottom row buf_in, so the two outputs are mirror images.
# Columns: straight routes (sideb) on the west, cross routes (side) on the east.
FINGERS = 10
FINGER = 10.0
PITCH = 0.51                 # strip to strip of the PCell at l = 0.13 um
DEVICE = 5.4                 # active width
ROW_GAP = 1.06               # two rows that share one gate bar
WEST_X = 3.0
COLUMN_GAP = 2.4
EAST_X = WEST_X + DEVICE + COLUMN_GAP
BOTTOM_Y = 4.1
TOP_Y = BOTTOM_Y + FINGER + ROW_GAP
AXIS = BOTTOM_Y + FINGER + ROW_GAP / 2

# TRACKS
# Metal2 over each row, as distance from the row's edge at the axis: S the outputs, WEST
# the drains of the west device, EAST those of the east device.
TRACKS = [(0.8, "S"), (2.2, "WEST"), (3.6, "EAST"), (5.0, "S"), (6.4, "WEST"), (7.8, "EAST"), (9.2, "S")]
TRACK = 0.6
COLUMN = 0.5                 # Metal3 columns in the west channel
IN_Q_X, IN_I_X = 1.3, 2.1
COMB_X = 17.4                # joins the output tracks of a row
EAST = 18.3
SIDEB_X = WEST_X + DEVICE + 0.8
SIDE_X = SIDEB_X + 0.8
SIDEB_PAD_X = SIDE_X - 2.3   # 1.6 um clear of the side pad
SIDEB_JOG = 1.6

# SUBSTRATE TAPS
TAP_LENGTH = 0.6
TAP_WEST, TAP_EAST = 2.4, 16.9
VSS_X = 16.75                # Metal1 from the bottom tap row to the top one

PIN_WIRE = 0.3
PAD_WIDTH, PAD_DEPTH = 0.7, 0.8
VSS_PAD_X = 4.0


def strip(x, index):
    return x + 0.15 + index * PITCH


def gate(x, index):
    return x + 0.405 + index * PITCH


def track_y(offset, top):
    return TOP_Y + offset if top else BOTTOM_Y + FINGER - offset


def draw(drawing, labels=False):
    cell = drawing.cell("side_select")
    switch = drawing.device("nmos", w=f"{FINGERS * FINGER:g}u", l="0.13u", ng=FINGERS)
    sources, drains = range(0, FINGERS + 1, 2), range(1, FINGERS, 2)  # drains inner, towards the west pins

    # ROUTES
    for x in (WEST_X, EAST_X):
        for y in (BOTTOM_Y, TOP_Y):
            drawing.place(cell, switch, x, y)

    # GATE BARS
    # One poly bar a column between the rows, contacted on every finger.
    for x, join in ((WEST_X, SIDEB_X), (EAST_X, SIDE_X)):
        for finger in range(FINGERS):
            left = gate(x, finger) - 0.065
            drawing.box(cell, "GatPoly", left, BOTTOM_Y + FINGER, left + 0.13, TOP_Y)
            drawing.via(cell, gate(x, finger), AXIS, "GatPoly", "Metal1")
        drawing.box(cell, "GatPoly", gate(x, 0) - 0.065, AXIS - 0.17, gate(x, FINGERS - 1) + 0.065, AXIS + 0.17)
        drawing.segment(cell, "Metal1", min(gate(x, 0), join), AXIS, max(gate(x, FINGERS - 1), join), AXIS, 0.26)
        drawing.via(cell, join, AXIS, "Metal1", "Metal4")

    # TRACKS
    for top in (True, False):
        for offset, role in TRACKS:
            y = track_y(offset, top)
            if role == "S":
                for x in (WEST_X, EAST_X):
                    for index in sources:
                        drawing.via(cell, strip(x, index), y, "Metal1", "Metal2")
                drawing.segment(cell, "Metal2", strip(WEST_X, 0), y, COMB_X, y, TRACK)
                continue
            x = WEST_X if role == "WEST" else EAST_X
            for index in drains:
                drawing.via(cell, strip(x, index), y, "Metal1", "Metal2")
            # The top row's west device and the bottom row's east device are the in_i routes.
            column = IN_I_X if (role == "WEST") == top else IN_Q_X
            drawing.segment(cell, "Metal2", column, y, strip(x, drains[-1]), y, TRACK)
            drawing.via(cell, column, y, "Metal2", "Metal3")

    # INPUT COLUMNS
    # in_i reaches its pad on Metal2 under the in_q column.
    pins = {}
    for column, near, far in ((IN_I_X, (6.4, True), (7.8, False)), (IN_Q_X, (6.4, False), (7.8, True))):
        drawing.segment(cell, "Metal3", column, track_y(*near), column, track_y(*far), COLUMN)
    in_i_y, in_q_y = AXIS + 0.9, AXIS - 0.9
    drawing.segment(cell, "Metal2", PAD_DEPTH / 2, in_i_y, IN_I_X, in_i_y, TRACK)
    drawing.via(cell, PAD_DEPTH / 2, in_i_y, "Metal2", "Metal3")
    drawing.via(cell, IN_I_X, in_i_y, "Metal2", "Metal3")
    drawing.segment(cell, "Metal3", PAD_DEPTH / 2, in_q_y, IN_Q_X, in_q_y, COLUMN)
    pins["in_i"] = ("Metal3", pya.DBox(0, in_i_y - PAD_WIDTH / 2, PAD_DEPTH, in_i_y + PAD_WIDTH / 2))
    pins["in_q"] = ("Metal3", pya.DBox(0, in_q_y - PAD_WIDTH / 2, PAD_DEPTH, in_q_y + PAD_WIDTH / 2))

    # OUTPUT COMBS
    for name, top in (("ap_in", True), ("buf_in", False)):
        low, high = sorted((track_y(TRACKS[0][0], top), track_y(TRACKS[-1][0], top)))
        drawing.segment(cell, "Metal2", COMB_X, low, COMB_X, high, TRACK)
        y = track_y(5.0, top)
        drawing.segment(cell, "Metal2", COMB_X, y, EAST - PAD_DEPTH / 2, y, TRACK)
        drawing.via(cell, EAST - PAD_DEPTH / 2, y, "Metal2", "Metal3")
        pins[name] = ("Metal3", pya.DBox(EAST - PAD_DEPTH, y - PAD_WIDTH / 2, EAST, y + PAD_WIDTH / 2))

    # SUBSTRATE TAPS
    tap = drawing.device("ptap1", w=f"{TAP_EAST - TAP_WEST:g}u", l=f"{TAP_LENGTH}u")
    low_tap = BOTTOM_Y - 0.6 - TAP_LENGTH
    high_tap = TOP_Y + FINGER + 0.6
    for y in (low_tap, high_tap):
        drawing.place(cell, tap, TAP_WEST, y)
    drawing.box(cell, "Metal1", VSS_X - 0.15, low_tap + 0.1, VSS_X + 0.15, high_tap + TAP_LENGTH - 0.1)

    # SIDE AND SIDEB COLUMNS
    # Both run on past the top row, so each row's tracks cross the same Metal4. sideb jogs
    # west below the bottom tap row to its own pad.
    stub = TOP_Y + FINGER + 0.4
    drawing.segment(cell, "Metal4", SIDE_X, PAD_DEPTH / 2, SIDE_X, stub, PIN_WIRE)
    drawing.segment(cell, "Metal4", SIDEB_X, SIDEB_JOG, SIDEB_X, stub, PIN_WIRE)
    drawing.segment(cell, "Metal4", SIDEB_PAD_X, SIDEB_JOG, SIDEB_X, SIDEB_JOG, PIN_WIRE)
    drawing.segment(cell, "Metal4", SIDEB_PAD_X, PAD_DEPTH / 2, SIDEB_PAD_X, SIDEB_JOG, PIN_WIRE)
    pins["side"] = ("Metal4", pya.DBox(SIDE_X - PAD_WIDTH / 2, 0, SIDE_X + PAD_WIDTH / 2, PAD_DEPTH))
    pins["sideb"] = ("Metal4", pya.DBox(SIDEB_PAD_X - PAD_WIDTH / 2, 0, SIDEB_PAD_X + PAD_WIDTH / 2, PAD_DEPTH))

    # VSS
    drawing.via(cell, VSS_PAD_X, low_tap + TAP_LENGTH / 2, "Metal1", "Metal3")
    drawing.segment(cell, "Metal3", VSS_PAD_X, PAD_DEPTH / 2, VSS_PAD_X, low_tap + TAP_LENGTH / 2, PIN_WIRE)
    pins["vss"] = ("Metal3", pya.DBox(VSS_PAD_X - PAD_WIDTH / 2, 0, VSS_PAD_X + PAD_WIDTH / 2, PAD_DEPTH))

    drawing.pads(cell, pins, labels)
    return cell, pins


if __name__ == "__main__":
    standalone(draw, "side_select")
