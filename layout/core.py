import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import bank
import opamp
import r1
from draw import Drawing

WIRE = 0.3                  # Metal2 to Metal4 wires between blocks
TRACK = 1.5                 # um between channel tracks
AMP_X = 4.0                 # left edge of the all-pass op-amp
AMP_GAP = 9.0               # channel between the two op-amps
R1_GAP = 6.0                # R1 beside the bank


def centre(pin):
    return pin[1].center()


def moved(pin, dx, dy):
    layer, box = pin
    return layer, box.moved(pya.DVector(dx, dy))


def rotated(pin, cell_box, x, y):
    """A pin of a cell placed with a 180 degree turn whose box then starts at (x, y)."""
    layer, box = pin
    turned = pya.DBox(-box.right, -box.top, -box.left, -box.bottom)
    return layer, turned.moved(pya.DVector(x + cell_box.right, y + cell_box.top))


class Core:
    def __init__(self, drawing):
        self.drawing = drawing
        self.cell = drawing.cell("core")

    def wire(self, layer, x1, y1, x2, y2):
        self.drawing.segment(self.cell, layer, x1, y1, x2, y2, WIRE)

    def via(self, x, y, bottom, top):
        self.drawing.via(self.cell, x, y, bottom, top)

    def label(self, name, layer, x, y):
        self.drawing.label(self.cell, layer, name, x, y)


def draw(drawing, labels=True):
    core = Core(drawing)
    cell = core.cell

    # BLOCKS
    bank_cell, bank_pins = drawing.block("cap_bank", bank.draw)
    amp_cell, amp_pins = drawing.block("opamp", opamp.draw)
    r1_cell, r1_pins = drawing.block("r1", r1.draw)

    bank_box = bank_cell.dbbox()
    drawing.place(cell, bank_cell, -bank_box.left, -bank_box.bottom)
    bank_pins = {name: moved(pin, -bank_box.left, -bank_box.bottom) for name, pin in bank_pins.items()}
    bank_top = bank_box.height()
    bank_right = bank_box.width()

    # R1 is turned round so that both of its ends face the ap_inp wire above it.
    r1_box = r1_cell.dbbox()
    r1_x = bank_right + R1_GAP
    r1_y = bank_top - 2.0 - r1_box.height()
    drawing.place(cell, r1_cell, r1_x + r1_box.right, r1_y + r1_box.top, rotation=180)
    r1_pins = {name: rotated(pin, r1_box, r1_x, r1_y) for name, pin in r1_pins.items()}

    amp_box = amp_cell.dbbox()
    amp_y = bank_top + 8.0 - amp_box.bottom
    amp_width = amp_box.width()
    buf_x = AMP_X + amp_width + AMP_GAP
    for x in (AMP_X, buf_x):
        drawing.place(cell, amp_cell, x - amp_box.left, amp_y)
    ap_pins = {name: moved(pin, AMP_X - amp_box.left, amp_y) for name, pin in amp_pins.items()}
    buf_pins = {name: moved(pin, buf_x - amp_box.left, amp_y) for name, pin in amp_pins.items()}

    amp_bottom = amp_y + amp_box.bottom
    amp_top = amp_y + amp_box.top
    right = buf_x + amp_width + 3.0
    left = -7.0
    vss_y = amp_bottom - 1.5
    vdd_y = amp_top + 1.5
    port_y = vdd_y + 3.0
    jog_y = bank_top + 2.0

    # SUPPLY RAILS
    core.wire("Metal3", left, vss_y, right, vss_y)
    core.wire("Metal3", left, vdd_y, right, vdd_y)
    for pins in (ap_pins, buf_pins):
        x = centre(pins["vss"]).x
        core.wire("Metal3", x, vss_y, x, pins["vss"][1].top)
        x = centre(pins["vdd"]).x
        core.wire("Metal3", x, pins["vdd"][1].bottom, x, vdd_y)

    # BANK SUPPLIES
    # The bank's pads sit in one row, so each supply drops below the row before it turns west.
    for name, x, drop, rail in (("vss", -4.0, -2.0, vss_y), ("vdd", -6.0, -4.0, vdd_y)):
        layer, box = bank_pins[name]
        pad = box.center()
        core.wire(layer, pad.x, box.bottom, pad.x, drop)
        core.via(pad.x, drop, layer, "Metal4")
        core.wire("Metal4", pad.x, drop, x, drop)
        core.wire("Metal4", x, drop, x, rail)
        core.via(x, rail, "Metal3", "Metal4")

    # R1 DUMMIES TO VSS
    pad = centre(r1_pins["vss"])
    core.via(pad.x, pad.y, "Metal1", "Metal4")
    core.wire("Metal4", pad.x, pad.y, pad.x, vss_y)
    core.via(pad.x, vss_y, "Metal3", "Metal4")

    # AP_INP: R1, THE BANK TOP AND THE ALL-PASS INPUT
    inp_x = AMP_X - TRACK
    top_pad = centre(bank_pins["top"])
    core.wire("Metal3", top_pad.x, bank_pins["top"][1].top, top_pad.x, jog_y)
    end = centre(r1_pins["ap_inp"])
    core.via(end.x, end.y, "Metal2", "Metal3")
    core.wire("Metal3", end.x, end.y, end.x, jog_y)
    core.wire("Metal3", inp_x, jog_y, max(end.x, top_pad.x), jog_y)
    core.via(inp_x, jog_y, "Metal3", "Metal4")
    pin = centre(ap_pins["inp"])
    core.wire("Metal4", inp_x, jog_y, inp_x, pin.y)
    core.via(inp_x, pin.y, "Metal3", "Metal4")
    core.wire("Metal3", inp_x, pin.y, ap_pins["inp"][1].left, pin.y)

    # IN_I, east under the op-amps
    start = centre(r1_pins["in_i"])
    core.via(start.x, start.y, "Metal2", "Metal3")
    core.wire("Metal3", start.x, start.y, right, start.y)
    ports = {"in_i": ("Metal3", right - 0.5, start.y)}

    # OP-AMP PINS UP THE CHANNELS
    def channel(pins, pin_name, x, net, end=port_y):
        layer, box = pins[pin_name]
        pin = box.center()
        edge = box.left if x < box.left else box.right
        core.wire(layer, x, pin.y, edge, pin.y)
        core.via(x, pin.y, layer, "Metal4")
        core.wire("Metal4", x, pin.y, x, end)
        if net:
            ports[net] = ("Metal4", x, end - 0.5)

    channel(ap_pins, "inn", AMP_X - 2 * TRACK, "ap_inn")
    channel(ap_pins, "bias", AMP_X - 3 * TRACK, "bias_ap")
    channel(ap_pins, "out", AMP_X + amp_width + TRACK, "ap_out")
    channel(buf_pins, "inp", buf_x - TRACK, "vcm")
    channel(buf_pins, "inn", buf_x - 2 * TRACK, "buf_inn")
    channel(buf_pins, "bias", buf_x - 3 * TRACK, "bias_buf")
    channel(buf_pins, "out", buf_x + amp_width + TRACK, "buf_out")

    # EN, BOTH OP-AMPS TO ONE PORT
    en_y = vdd_y + TRACK
    en_tracks = AMP_X - 4 * TRACK, buf_x - 4 * TRACK
    channel(ap_pins, "en", en_tracks[0], "en")
    channel(buf_pins, "en", en_tracks[1], None, end=en_y)
    for x in en_tracks:
        core.via(x, en_y, "Metal3", "Metal4")
    core.wire("Metal3", en_tracks[0], en_y, en_tracks[1], en_y)

    # PORTS
    for name in ("trim0", "trim1", "trim2", "trim3", "trim4"):
        layer, box = bank_pins[name]
        ports[name] = (layer, box.center().x, box.center().y)
    ports["vdd"] = ("Metal3", right - 0.5, vdd_y)
    ports["vss"] = ("Metal3", right - 0.5, vss_y)
    if labels:
        for name, (layer, x, y) in ports.items():
            core.label(name, layer, x, y)
    return cell, ports


if __name__ == "__main__":
    drawing = Drawing()
    cell, _ = draw(drawing)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "layout"), exist_ok=True)
    drawing.write(cell, os.path.join(root, "build", "layout", "core.gds"))
