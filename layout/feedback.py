import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

from draw import standalone

# MIM ARRAY
UNIT = 7.07                 # Ca and Cb units
NODE = 5.5                  # the Cn part, centred in its slot
MARGIN = 0.6                # Metal5 of the cmim PCell beyond its MIM
PITCH = 8.51                # 0.24 um between Metal5 plates (M5.e)
CENTRE = UNIT / 2
STRAP = 1.64                # TM1.a
COLUMNS = 7

# One character a slot, south row first: a on the driven input (Ca), b on the output (Cb),
# n the Cn part. The buffer's rows are the all-pass rows mirrored about the middle, so
# each path is a checkerboard about its own centre.
PATH = ("abababa", "babnbab", "abababa")
ROWS = 2 * len(PATH)
LINE = {"a": 1.0, "n": 1.0, "b": 6.0}   # Metal4 line under each row, from the slot origin

# Top plates leave through ring slots that hold no dummy. The south-west corner stays
# empty so that ap_inn drops straight to its pin.
EXITS = {(-1, 0): "ap_inn", (COLUMNS, 0): "ap_inn", (COLUMNS, 3): "buf_inn"}
EMPTY = {(-1, -1)}

# RESISTOR ROW
# A Ra, B Rb, C Rin, D Rf. Every chain enters and leaves on the south contacts, the
# op-amp ends at the west end of the row and the driven ends at the east end.
ORDER = "ABCDDCBA" * 5
ROW_PITCH = 1.84            # for the 0.42 um SalBlock space
BODY = 38.65                # 10 kohm at 1 um width
SHORT = 0.505               # xrix
WIDTH = 1.0
BOTTOM_PAD = (-0.43, -0.13)  # Metal1 contact strips of the PCell, in y
TOP_PAD = (BODY + 0.13, BODY + 0.43)
TRACK = 0.26                # Metal2 tracks
TRACK_PITCH = 0.5
WIRE = 0.3
NORTH_TRACKS = "ABC"        # from the row outwards
SOUTH_TRACKS = "BCD"
DRIVEN = {"A": "in_i", "B": "ap_out", "C": "in_q", "D": "buf_out"}   # the east end of each chain
RETURNS = ["buf_out", "in_q", "ap_out", "in_i"]    # from the row outwards
TRUNKS = ["in_i", "ap_out", "in_q", "buf_out"]     # under the east ring, west to east
PAD_LENGTH, PAD_WIDTH = 0.8, 0.6
RUN_GAP = 2.0               # buf_inn run east of the ring's Metal5


def slot_x(column):
    return MARGIN + (column + 1) * PITCH


def slot_y(row):
    return MARGIN + (row + 1) * PITCH


def kind(column, row):
    if row < len(PATH):
        return PATH[row][column]
    return PATH[ROWS - 1 - row][column]


def path_nets(row):
    return ("in_i", "ap_out") if row < len(PATH) else ("in_q", "buf_out")


def draw(drawing, labels=False):
    cell = drawing.cell("feedback")
    unit = drawing.device("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    node = drawing.device("cmim", w=f"{NODE}u", l=f"{NODE}u")
    resistor = drawing.device("rppd", w=f"{WIDTH}u", l=f"{BODY}u", b=0)
    short = drawing.device("rppd", w=f"{WIDTH}u", l=f"{SHORT}u", b=0)
    tap = drawing.device("ptap1", w="1u", l="1u")
    pins = {}

    def centre(column, row):
        return slot_x(column) + CENTRE, slot_y(row) + CENTRE

    east_edge = slot_x(COLUMNS) + UNIT + MARGIN
    trunk_x = {net: slot_x(COLUMNS) + 0.3 + 0.8 * index for index, net in enumerate(TRUNKS)}

    # ACTIVE UNITS
    lines = {}
    for row in range(ROWS):
        drive, output = path_nets(row)
        for column in range(COLUMNS):
            x, y = slot_x(column), slot_y(row)
            part = kind(column, row)
            if part == "n":
                offset = (UNIT - NODE) / 2
                drawing.place(cell, node, x + offset, y + offset)
                via_x = x + offset - MARGIN / 2
            else:
                drawing.place(cell, unit, x, y)
                via_x = x - MARGIN / 2
            net = output if part == "b" else drive
            line_y = y + LINE[part]
            drawing.via(cell, via_x, line_y, "Metal4", "Metal5")
            low, _ = lines.get((row, net), (via_x, line_y))
            lines[row, net] = (min(low, via_x), line_y)

    # TOP PLATES
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = centre(column, row)
            if column + 1 < COLUMNS:
                drawing.segment(cell, "TopMetal1", x, y, x + PITCH, y, STRAP)
            if row + 1 < ROWS and row + 1 != len(PATH):
                drawing.segment(cell, "TopMetal1", x, y, x, y + PITCH, STRAP)
    for column, row in EXITS:
        x, y = centre(column, row)
        inner = column + (1 if column < 0 else -1)
        drawing.segment(cell, "TopMetal1", x, y, *centre(inner, row), STRAP)

    # DUMMY RING
    ring = [(column, row) for column in range(-1, COLUMNS + 1) for row in range(-1, ROWS + 1)
            if column in (-1, COLUMNS) or row in (-1, ROWS)]
    dummies = {slot for slot in ring if slot not in EXITS and slot not in EMPTY}
    for column, row in dummies:
        drawing.place(cell, unit, slot_x(column), slot_y(row))
    for column, row in dummies:
        for step_x, step_y in ((1, 0), (0, 1)):
            if (column + step_x, row + step_y) not in dummies:
                continue
            x, y = slot_x(column), slot_y(row)
            if step_x:
                drawing.box(cell, "Metal5", x + UNIT, y - MARGIN, x + PITCH, y + UNIT + MARGIN)
                drawing.box(cell, "TopMetal1", x + 6.685, y + 0.385, x + PITCH + 0.385, y + 6.685)
                drawing.via(cell, x + (UNIT + PITCH) / 2, y + CENTRE, "Metal5", "TopMetal1")
            else:
                drawing.box(cell, "Metal5", x - MARGIN, y + UNIT, x + UNIT + MARGIN, y + PITCH)
                drawing.box(cell, "TopMetal1", x + 0.385, y + 6.685, x + 6.685, y + PITCH + 0.385)
                drawing.via(cell, x + CENTRE, y + (UNIT + PITCH) / 2, "Metal5", "TopMetal1")

    # The east exits cut the ring, so a TopMetal1 strip on their outer edge joins it again.
    for column, row in EXITS:
        if column == COLUMNS:
            x = slot_x(column)
            drawing.box(cell, "TopMetal1", x + 6.0, slot_y(row - 1) + 3.0, x + 7.64, slot_y(row + 1) + 4.0)

    # TOP PLATE EXITS
    ap_west = centre(-1, 0)
    drawing.via(cell, *ap_west, "Metal4", "TopMetal1")
    drawing.segment(cell, "Metal4", ap_west[0], ap_west[1], ap_west[0], PAD_LENGTH / 2, WIRE)
    pins["ap_inn"] = ("Metal4", pya.DBox(ap_west[0] - PAD_WIDTH / 2, 0, ap_west[0] + PAD_WIDTH / 2, PAD_LENGTH))

    ap_east = centre(COLUMNS, 0)
    drawing.via(cell, *ap_east, "Metal2", "TopMetal1")

    # buf_inn runs down the gap between the array and the row to its pin.
    run_x = east_edge + RUN_GAP
    buf_east = centre(COLUMNS, 3)
    drawing.via(cell, *buf_east, "Metal4", "TopMetal1")
    drawing.segment(cell, "Metal4", buf_east[0], buf_east[1], run_x, buf_east[1], WIRE)
    drawing.segment(cell, "Metal4", run_x, buf_east[1], run_x, PAD_LENGTH / 2, WIRE)
    pins["buf_inn"] = ("Metal4", pya.DBox(run_x - PAD_WIDTH / 2, 0, run_x + PAD_WIDTH / 2, PAD_LENGTH))

    # BOTTOM PLATE LINES AND TRUNKS
    reach = {net: [] for net in TRUNKS}
    for (row, net), (low, y) in lines.items():
        drawing.segment(cell, "Metal4", low, y, trunk_x[net], y, WIRE)
        drawing.via(cell, trunk_x[net], y, "Metal3", "Metal4")
        reach[net].append(y)

    for net, row in (("in_i", 2), ("in_q", 3)):
        low, y = lines[row, net]
        drawing.segment(cell, "Metal4", WIRE / 2, y, low, y, WIRE)
        drawing.via(cell, 0.4, y, "Metal3", "Metal4")
        pins[net] = ("Metal3", pya.DBox(0, y - 0.35, PAD_LENGTH, y + 0.35))

    # RESISTOR ROW
    row_x = run_x + 2.05                     # west dummy, its tie bar 0.85 um east of the run
    row_y = round(ap_east[1] - sum(BOTTOM_PAD) / 2, 3)
    xs = [row_x + ROW_PITCH * (index + 1) for index in range(len(ORDER))]
    dummies_x = (row_x, row_x + ROW_PITCH * (len(ORDER) + 1))
    for x in xs + list(dummies_x):
        drawing.place(cell, resistor, x, row_y)

    bottom_y = round(row_y + sum(BOTTOM_PAD) / 2, 3)
    top_y = round(row_y + sum(TOP_PAD) / 2, 3)
    north = {name: top_y + 0.75 + TRACK_PITCH * index for index, name in enumerate(NORTH_TRACKS)}
    south = {name: bottom_y - 0.75 - TRACK_PITCH * index for index, name in enumerate(SOUTH_TRACKS)}
    returns = {net: south[SOUTH_TRACKS[-1]] - 1.0 - TRACK_PITCH * index for index, net in enumerate(RETURNS)}

    def pad(top):
        return (row_y + TOP_PAD[0], row_y + TOP_PAD[1]) if top else (row_y + BOTTOM_PAD[0], row_y + BOTTOM_PAD[1])

    def drop(x, top, y):
        """Metal1 from a unit's contact to a track at y, with a via onto it."""
        low, high = pad(top)
        drawing.box(cell, "Metal1", x + 0.35, min(y, low), x + 0.65, max(y, high))
        drawing.via(cell, x + 0.5, y, "Metal1", "Metal2")

    # SERPENTINES
    # Units of one resistor that stand side by side meet in Metal1, the others through a track.
    ends = {}
    for name in "ABCD":
        units = [xs[index] for index, part in enumerate(ORDER) if part == name]
        ends[name] = (units[0], units[-1])
        for index in range(len(units) - 1):
            left, right = units[index], units[index + 1]
            top = index % 2 == 0
            if abs(right - left - ROW_PITCH) < 0.01:
                low, high = pad(top)
                drawing.box(cell, "Metal1", left + 0.02, low, right + WIDTH - 0.02, high)
                continue
            y = north[name] if top else south[name]
            drop(left, top, y)
            drop(right, top, y)
            drawing.segment(cell, "Metal2", left + 0.5, y, right + 0.5, y, TRACK)

    # DUMMIES TO VSS
    # Each dummy has both ends on one bar, so LVS drops it as shorted.
    for x, outside in ((dummies_x[0], -1.2), (dummies_x[1], WIDTH + 0.2)):
        bar = x + outside
        for low, high in (pad(False), pad(True)):
            drawing.box(cell, "Metal1", min(bar, x + 0.02), low, max(bar + 1.0, x + WIDTH - 0.02), high)
        drawing.box(cell, "Metal1", bar, row_y - 2.6, bar + 1.0, row_y + TOP_PAD[1])
        drawing.place(cell, tap, bar, row_y - 2.6)
    west_bar = dummies_x[0] - 0.7
    link_y = slot_y(1) + CENTRE
    drawing.via(cell, west_bar, link_y, "Metal1", "Metal3")
    drawing.via(cell, east_edge - 0.4, link_y, "Metal3", "Metal5")
    drawing.segment(cell, "Metal3", east_edge - 0.4, link_y, west_bar, link_y, WIRE)

    # AP_INN, RA AND RB TO THE EAST EXIT
    ra_west, rb_west = ends["A"][0], ends["B"][0]
    low, high = pad(False)
    drawing.box(cell, "Metal1", ra_west + 0.02, low, rb_west + WIDTH - 0.02, high)
    drawing.via(cell, ra_west + 0.5, bottom_y, "Metal1", "Metal2")
    drawing.segment(cell, "Metal2", ap_east[0], bottom_y, ra_west + 0.5, bottom_y, TRACK)

    # XRIX AND BUF_INN
    # The short unit hangs below Rin's west end, 0.31 um of pSD clear of it (pSD.b).
    rin_west, rf_west = ends["C"][0], ends["D"][0]
    short_y = row_y - 2.05
    drawing.place(cell, short, rin_west, short_y)
    drawing.box(cell, "Metal1", rin_west + 0.02, short_y + 0.635, rin_west + WIDTH - 0.02, row_y + BOTTOM_PAD[1])
    short_bottom = short_y + sum(BOTTOM_PAD) / 2
    drawing.box(cell, "Metal1", rin_west + 0.02, short_y + BOTTOM_PAD[0], rf_west + WIDTH - 0.02,
                short_y + BOTTOM_PAD[1])
    drawing.box(cell, "Metal1", rf_west + 0.35, short_y + BOTTOM_PAD[0], rf_west + 0.65, row_y + BOTTOM_PAD[1])
    drawing.via(cell, rf_west + 0.5, short_bottom, "Metal1", "Metal3")
    drawing.segment(cell, "Metal3", run_x, short_bottom, rf_west + 0.5, short_bottom, WIRE)
    drawing.via(cell, run_x, short_bottom, "Metal3", "Metal4")

    # DRIVEN ENDS BACK TO THE TRUNKS
    for name, (_, east) in ends.items():
        net = DRIVEN[name]
        y = returns[net]
        drop(east, False, y)
        drawing.segment(cell, "Metal2", trunk_x[net], y, east + 0.5, y, TRACK)
        drawing.via(cell, trunk_x[net], y, "Metal2", "Metal3")
        reach[net].append(y)

    out_x = ends["D"][1] + 0.5
    drawing.via(cell, out_x, returns["buf_out"], "Metal2", "Metal4")
    drawing.segment(cell, "Metal4", out_x, returns["buf_out"], out_x, PAD_LENGTH / 2, WIRE)
    pins["buf_out"] = ("Metal4", pya.DBox(out_x - PAD_WIDTH / 2, 0, out_x + PAD_WIDTH / 2, PAD_LENGTH))

    x = trunk_x["ap_out"]
    drawing.via(cell, x, PAD_LENGTH / 2, "Metal3", "Metal4")
    reach["ap_out"].append(PAD_LENGTH / 2)
    pins["ap_out"] = ("Metal4", pya.DBox(x - PAD_WIDTH / 2, 0, x + PAD_WIDTH / 2, PAD_LENGTH))

    for net, heights in reach.items():
        drawing.segment(cell, "Metal3", trunk_x[net], min(heights), trunk_x[net], max(heights), WIRE)

    # VSS PIN
    x = centre(1, -1)[0]
    drawing.via(cell, x, PAD_LENGTH / 2, "Metal3", "Metal5")
    pins["vss"] = ("Metal3", pya.DBox(x - PAD_WIDTH / 2, 0, x + PAD_WIDTH / 2, PAD_LENGTH))

    drawing.pads(cell, pins, labels)
    return cell, pins


if __name__ == "__main__":
    standalone(draw, "feedback")
