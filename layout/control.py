import os
import sys
from collections import namedtuple

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import standalone  # noqa: E402

# SOUTH PADS
SOUTH = ["en", "side", "trim0", "trim1", "trim2", "trim3", "trim4", "bit4", "bit3", "bit2", "bit1", "bit0"]
PAD_X0 = 1.2
PAD_PITCH = 1.05
PAD_WIDTH, PAD_DEPTH = 0.7, 0.8
PIN_WIRE = 0.3

# GATE SLICES
# A pin gate is three NMOS and three PMOS of 0.3/0.5 um that share their diffusion, in the
# order inverter, enable, pin. Strips and gates are measured from the slice's west edge.
STEP = 0.88                  # device to device, so neighbours share one strip
STRIPS = [0.15, 1.03, 1.91, 2.79]
GATES = [0.59, 1.47, 2.35]
SLICE = 2.94
POLY = 0.5

# Row A holds four pin gates with the NMOS to the south. Row B is turned over, with its PMOS
# to the south, so both rows share the well and the contact levels between them.
Row = namedtuple("Row", "nmos pmos channel tap rail")
ROW_A = Row(nmos=2.1, pmos=3.45, channel=2.7, tap=1.4, rail=4.1)
ROW_B = Row(nmos=8.2, pmos=7.25, channel=7.85, tap=9.5, rail=6.9)
ROW_A_GATES = [("trim0", 0.5, False), ("trim2", 3.8, True), ("trim3", 7.1, True), ("trim1", 10.4, False)]
ROW_B_GATES = [("trim4", 6.0, True), ("side", 9.65, True)]
BUFFER_X = 0.61              # its en gate straight over the en pad

# Output tracks on Metal2 over row A and row B, one y for each bit.
OUTPUT_Y = {"bit0": 2.25, "bit2": 3.09, "bit3": 3.6, "bit1": 3.6, "bit4": 8.35}

# CONTACT LEVELS
# Gate contacts between the rows, each with its Metal2 track to its pad column.
INPUT_Y = {"trim0": 4.6, "trim2": 4.6, "trim3": 4.6, "trim1": 5.05, "side": 5.5, "trim4": 5.95}
ENABLE_Y = 6.4
EN_Y = 8.8                   # en gate contact north of the buffer's NMOS
TRACK = 0.24
CONTACT_PAD = (0.3, 0.32)    # Metal1 round a gate contact, for M1.d
RAIL = 0.3
RAIL_EAST = {"A": 13.35, "B": 11.7}  # past the last vdd strip of each row

# SUBSTRATE TAPS AND WELL
TAP_WEST = 0.05
TAP_LENGTH = 0.6
VSS_LINK = (0.05, 0.25)      # Metal1 from the south tap row to the north one
VDD_LINK = (0.55, 1.45)      # Metal1 from rail A to rail B through the well tap
WELL_TAP = (0.5, 5.0)        # nBuLay 0.5 um from both PMOS rows (NBL.f)
WELL_WEST, WELL_SOUTH, WELL_NORTH = 0.19, 3.14, 7.86
VSS_VIA_X, VDD_VIA_X = 0.3, 0.65

# EN PULL-DOWN
# Eight rhigh units in a serpentine over the logic. Unit 1 takes en at its south end,
# straight over the en column, and unit 8 ends on the north tap row.
UNITS = 8
UNIT_WIDTH, UNIT_LENGTH = 0.5, 42.0
UNIT_PITCH = 1.32            # 0.42 um between SalBlock bodies (Sal.b)
RESISTOR_X = PAD_X0 - UNIT_WIDTH / 2
RESISTOR_Y = 10.9
SOUTH_CONTACT = (-0.41, -0.15)  # Metal1 of the PCell's contacts, from its body's ends
NORTH_CONTACT = (UNIT_LENGTH + 0.15, UNIT_LENGTH + 0.41)

# NORTH PINS
ENABLE_B_X = 1.85
ENABLE_X = 3.6
NORTH = RESISTOR_Y + UNIT_LENGTH + 0.7
EAST = 13.65
WEST_PAD = 0.8


def pad_x(name):
    return PAD_X0 + SOUTH.index(name) * PAD_PITCH


def place(u, relative, span, mirrored):
    return u + (span - relative if mirrored else relative)


def strip(drawing, cell, x, y1, y2, width=0.16):
    drawing.box(cell, "Metal1", x - width / 2, y1, x + width / 2, y2)


def track(drawing, cell, x1, x2, y, length=0.6):
    """Metal2 from x1 to x2, grown about its middle where it would fall under M2.d."""
    low, high = min(x1, x2), max(x1, x2)
    if high - low + TRACK < length:
        middle = (low + high) / 2
        low, high = middle - (length - TRACK) / 2, middle + (length - TRACK) / 2
    drawing.segment(cell, "Metal2", low, y, high, y, TRACK)


def edges(row):
    """The channel side and the outer side of each device row, in y."""
    south = row.nmos < row.pmos
    n_in, n_out = (row.nmos + 0.3, row.nmos) if south else (row.nmos, row.nmos + 0.3)
    p_in, p_out = (row.pmos, row.pmos + 0.3) if south else (row.pmos + 0.3, row.pmos)
    return n_in, n_out, p_in, p_out


def contact(drawing, cell, x, y, top="Metal2"):
    drawing.via(cell, x, y, "GatPoly", "Metal1")
    width, height = CONTACT_PAD
    drawing.box(cell, "Metal1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    drawing.via(cell, x, y, "Metal1", top)


def devices(drawing, cell, row, u, count):
    nmos = drawing.device("nmos", w="0.3u", l="0.5u", ng=1)
    pmos = drawing.device("pmos", w="0.3u", l="0.5u", ng=1)
    for index in range(count):
        drawing.place(cell, nmos, u + index * STEP, row.nmos)
        drawing.place(cell, pmos, u + index * STEP, row.pmos)


def gate_slice(drawing, cell, row, u, mirrored):
    """NAND with enable and its inverter: {role: x} of the strips and gates that leave the slice."""
    strips = [place(u, x, SLICE, mirrored) for x in STRIPS]
    gates = [place(u, x, SLICE, mirrored) for x in GATES]
    n_in, n_out, p_in, p_out = edges(row)
    devices(drawing, cell, row, u, 3)

    for x in gates:
        drawing.box(cell, "GatPoly", x - POLY / 2, n_in, x + POLY / 2, p_in)

    # NAND output and inverter input
    drawing.via(cell, gates[0], row.channel, "GatPoly", "Metal1")
    drawing.segment(cell, "Metal1", gates[0], row.channel, strips[3], row.channel, 0.2)
    strip(drawing, cell, strips[3], n_in, row.channel)
    strip(drawing, cell, strips[2], p_in, row.channel)

    # inverter output
    strip(drawing, cell, strips[0], n_in, p_in)

    # rails
    strip(drawing, cell, strips[1], n_out, row.tap)
    strip(drawing, cell, strips[1], p_out, row.rail)
    strip(drawing, cell, strips[3], p_out, row.rail)

    # The stack node has no wire, so its strip is grown to the Metal1 area (M1.d).
    outer = n_out - 0.04 if n_out < n_in else n_out + 0.04
    drawing.box(cell, "Metal1", strips[2] - 0.15, outer, strips[2] + 0.15, n_in)
    return {"bit": strips[0], "bit_b": strips[2], "enable": gates[1], "pin": gates[2]}


def gate_contact(drawing, cell, row, x, y):
    """A slice's gate carried out of its PMOS towards the other row, contacted at y."""
    _, _, _, p_out = edges(row)
    drawing.box(cell, "GatPoly", x - POLY / 2, min(p_out, y - 0.15), x + POLY / 2, max(p_out, y + 0.15))
    contact(drawing, cell, x, y)


def column(drawing, cell, x, y):
    """A pad column on Metal3 from the south edge to a Metal2 track at y."""
    drawing.via(cell, x, y, "Metal2", "Metal3")
    drawing.segment(cell, "Metal3", x, PAD_DEPTH / 2, x, y, PIN_WIRE)


def riser(drawing, cell, x, y, bottom):
    drawing.via(cell, x, y, bottom, "Metal4")
    drawing.segment(cell, "Metal4", x, y, x, NORTH - PAD_DEPTH / 2, PIN_WIRE)
    return ("Metal4", pya.DBox(x - PAD_WIDTH / 2, NORTH - PAD_DEPTH, x + PAD_WIDTH / 2, NORTH))


def draw(drawing, labels=False):
    cell = drawing.cell("control")
    pins = {}

    # PIN GATES
    enables = []
    for rows, row in ((ROW_A_GATES, ROW_A), (ROW_B_GATES, ROW_B)):
        for name, u, mirrored in rows:
            ports = gate_slice(drawing, cell, row, u, mirrored)
            gate_contact(drawing, cell, row, ports["enable"], ENABLE_Y)
            enables.append(ports["enable"])
            gate_contact(drawing, cell, row, ports["pin"], INPUT_Y[name])
            track(drawing, cell, ports["pin"], pad_x(name), INPUT_Y[name])
            column(drawing, cell, pad_x(name), INPUT_Y[name])
            if name == "side":
                pins["side_lo"] = riser(drawing, cell, ports["bit_b"], row.channel, "Metal1")
                pins["side_hi"] = riser(drawing, cell, ports["bit"], row.nmos + 0.15, "Metal1")
                continue
            bit = "bit" + name[-1]
            drawing.via(cell, ports["bit"], OUTPUT_Y[bit], "Metal1", "Metal2")
            track(drawing, cell, ports["bit"], pad_x(bit), OUTPUT_Y[bit])
            column(drawing, cell, pad_x(bit), OUTPUT_Y[bit])

    # EN BUFFER
    # Strip 0 is enable_b, strip 1 the rails, strip 2 enable; gate 0 takes en, gate 1 enable_b.
    row = ROW_B
    n_in, n_out, p_in, p_out = edges(row)
    devices(drawing, cell, row, BUFFER_X, 2)
    strips = [BUFFER_X + x for x in STRIPS[:3]]
    gates = [BUFFER_X + x for x in GATES[:2]]
    for x in gates:
        drawing.box(cell, "GatPoly", x - POLY / 2, n_in, x + POLY / 2, p_in)
    drawing.box(cell, "GatPoly", gates[0] - POLY / 2, n_out, gates[0] + POLY / 2, EN_Y + 0.15)
    contact(drawing, cell, gates[0], EN_Y, top="Metal3")
    drawing.via(cell, gates[1], row.channel, "GatPoly", "Metal1")
    drawing.segment(cell, "Metal1", strips[0], row.channel, gates[1], row.channel, 0.2)
    strip(drawing, cell, strips[0], n_in, p_in)
    strip(drawing, cell, strips[2], n_in, p_in)
    strip(drawing, cell, strips[1], n_out, row.tap)
    strip(drawing, cell, strips[1], p_out, row.rail)

    # enable reaches the gates' contact level on Metal2, under rail B.
    enable_y = row.pmos + 0.15
    drawing.via(cell, strips[2], enable_y, "Metal1", "Metal2")
    drawing.segment(cell, "Metal2", strips[2], enable_y, strips[2], ENABLE_Y, TRACK)
    drawing.segment(cell, "Metal2", min(enables), ENABLE_Y, max(enables), ENABLE_Y, TRACK)
    pins["enable_b"] = riser(drawing, cell, ENABLE_B_X, row.channel, "Metal1")
    pins["enable"] = riser(drawing, cell, ENABLE_X, ENABLE_Y, "Metal2")

    # RAILS AND TAPS
    tap = drawing.device("ptap1", w=f"{EAST - 2 * TAP_WEST:g}u", l=f"{TAP_LENGTH}u")
    for y in (ROW_A.tap, ROW_B.tap):
        drawing.place(cell, tap, TAP_WEST, y - TAP_LENGTH / 2)
    drawing.box(cell, "Metal1", VSS_LINK[0], ROW_A.tap - 0.13, VSS_LINK[1], ROW_B.tap + 0.13)

    # A long ptap1 starts its Metal1 0.235 um in from its end, so a stub reaches the link.
    for y in (ROW_A.tap, ROW_B.tap):
        drawing.box(cell, "Metal1", VSS_LINK[0], y - 0.13, TAP_WEST + 0.5, y + 0.13)
    for row, east in ((ROW_A, RAIL_EAST["A"]), (ROW_B, RAIL_EAST["B"])):
        drawing.box(cell, "Metal1", VDD_LINK[0], row.rail - RAIL / 2, east, row.rail + RAIL / 2)
    drawing.box(cell, "Metal1", VDD_LINK[0], ROW_A.rail - RAIL / 2, VDD_LINK[1], ROW_B.rail + RAIL / 2)
    drawing.place(cell, drawing.device("ntap1", w="1u", l="1u"), *WELL_TAP)
    drawing.box(cell, "NWell", WELL_WEST, WELL_SOUTH, EAST, WELL_NORTH)

    # EN PULL-DOWN
    unit = drawing.device("rhigh", w=f"{UNIT_WIDTH:g}u", l=f"{UNIT_LENGTH:g}u", b=0)
    xs = [RESISTOR_X + index * UNIT_PITCH for index in range(UNITS)]
    for x in xs:
        drawing.place(cell, unit, x, RESISTOR_Y)
    for index in range(UNITS - 1):
        low, high = NORTH_CONTACT if index % 2 == 0 else SOUTH_CONTACT
        drawing.box(cell, "Metal1", xs[index] + 0.02, RESISTOR_Y + low, xs[index + 1] + UNIT_WIDTH - 0.02,
                    RESISTOR_Y + high)
    en_y = RESISTOR_Y + sum(SOUTH_CONTACT) / 2
    drawing.via(cell, pad_x("en"), en_y, "Metal1", "Metal3")
    drawing.segment(cell, "Metal3", pad_x("en"), PAD_DEPTH / 2, pad_x("en"), en_y, PIN_WIRE)
    vss_x = xs[-1] + UNIT_WIDTH / 2
    drawing.box(cell, "Metal1", vss_x - 0.15, ROW_B.tap, vss_x + 0.15, RESISTOR_Y + SOUTH_CONTACT[1])

    # SOUTH PADS
    for name in SOUTH:
        x = pad_x(name)
        pins[name] = ("Metal3", pya.DBox(x - PAD_WIDTH / 2, 0, x + PAD_WIDTH / 2, PAD_DEPTH))

    # SUPPLY PINS
    drawing.via(cell, VSS_VIA_X, ROW_A.tap, "Metal1", "Metal3")
    pins["vss"] = ("Metal3", pya.DBox(0, ROW_A.tap - PAD_WIDTH / 2, WEST_PAD, ROW_A.tap + PAD_WIDTH / 2))
    vdd_y = WELL_TAP[1] + 0.5
    drawing.via(cell, VDD_VIA_X, vdd_y, "Metal1", "Metal3")
    pins["vdd"] = ("Metal3", pya.DBox(0, vdd_y - PAD_WIDTH / 2, WEST_PAD, vdd_y + PAD_WIDTH / 2))

    drawing.pads(cell, pins, labels)
    return cell, pins


if __name__ == "__main__":
    standalone(draw, "control")
