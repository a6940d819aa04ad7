import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import bias_tree
import control
import core
import feedback
import lef
import side_select
import summer
from draw import OUTPUT, Drawing

# The top cell is drawn in the core's own coordinates, so the core sits at the origin.
WIRE = 0.3
PAD = (0.5, 1.0)            # pin pads on the outline, across and deep

# PLACES
SUMMER_X = 104.0            # west edge, clear of R1 and the core's in_i wire above
CORE_BOTTOM = -4.15
CHANNEL = 158.2             # lowest track of the channel above the core
TRACK = 1.2
FEEDBACK_Y = 171.0
COLUMN_EAST = -7.3          # east edge of the side select and the bias tree
SIDE_Y = 173.0
BIAS_Y = 202.5
CONTROL_EAST = -9.5         # the control leaf, west of the core above the south pins
CONTROL_Y = -3.5

# Tracks of the channel, bottom first (Metal3, each at its own height)
TRACKS = ["bias_ap", "enable", "bias_buf", "bias_sum", "ap_in", "ap_out", "vcm", "buf_out"]

# Risers (Metal4) that are not at a leaf's pin
AP_IN_WEST = -5.0           # between the side select and the feedback networks
BUF_IN_WEST = -6.4
AP_IN_EAST = 146.5          # down the east side of the core to its in_i port
BIAS_BUF_WEST = -29.5
BIAS_SUM_WEST = -31.0
BIAS_JOGS = {"bias_buf": 201.3, "bias_sum": 200.3}
VCM_NORTH = 168.0
BUF_INN_JOG = 170.2
FEEDBACK_VSS = 170.4        # Metal2 from the networks' substrate ties to the ring

# Control lines: Metal3 jogs above the control leaf to their Metal4 risers, and the trim
# bits' Metal4 runs below the core to its trim ports
CONTROL_JOGS = {"enable_b": 1.5, "enable": 2.5, "side_hi": 3.5, "side_lo": 4.5}
BIT_RUNS = [-4.9, -5.7, -6.5, -7.3, -8.1]

# RING
# vss outside, vdd inside, on TopMetal1 with a pin on every side. Signals leave
# under it on Metal3 and Metal4.
RING_WIDTH = 2.0
RING_GAP = 1.7
OUTLINE = pya.DBox(-42.3, -11.35, 177.2, 246.5)


def track(name):
    return CHANNEL + TRACK * TRACKS.index(name)


def centre(pin):
    return pin[1].center()


class Top:
    def __init__(self, drawing):
        self.drawing = drawing
        self.cell = drawing.cell("rakwa")
        self.pins = []

    def place(self, name, draw, x, y):
        """A leaf with its bounding box's lower left at (x, y); returns its pins in top coordinates."""
        cell, pins = self.drawing.block(name, draw)
        box = cell.dbbox()
        dx, dy = x - box.left, y - box.bottom
        self.drawing.place(self.cell, cell, dx, dy)
        return {net: (layer, shape.moved(pya.DVector(dx, dy))) for net, (layer, shape) in pins.items()}

    def wire(self, layer, x1, y1, x2, y2):
        self.drawing.segment(self.cell, layer, x1, y1, x2, y2, WIRE)

    def via(self, x, y, bottom, top):
        self.drawing.via(self.cell, x, y, bottom, top)

    def riser(self, x, y1, y2, top_via=True, bottom_via=True):
        """Metal4 from y1 to y2 with a via to Metal3 at the ends asked for."""
        self.wire("Metal4", x, y1, x, y2)
        for y, wanted in ((y1, bottom_via), (y2, top_via)):
            if wanted:
                self.via(x, y, "Metal3", "Metal4")

    def pin(self, name, layer, x, y, side):
        """A pad on the outline at x or y, with the wire that reaches it from (x, y)."""
        across, deep = PAD
        if side in ("west", "east"):
            edge = OUTLINE.left if side == "west" else OUTLINE.right
            inner = edge + deep if side == "west" else edge - deep
            self.drawing.box(self.cell, layer, edge, y - across / 2, inner, y + across / 2)
            self.wire(layer, x, y, inner, y)
            label = ((edge + inner) / 2, y)
        else:
            edge = OUTLINE.bottom if side == "south" else OUTLINE.top
            inner = edge + deep if side == "south" else edge - deep
            self.drawing.box(self.cell, layer, x - across / 2, edge, x + across / 2, inner)
            self.wire(layer, x, y, x, inner)
            label = (x, (edge + inner) / 2)
        self.drawing.label(self.cell, layer, name, *label)


def ring(top):
    """The supply rings, each with a pin label on every side; returns the centre line of each ring's sides."""
    lines = {}
    for net, offset in (("vss", 0.0), ("vdd", RING_WIDTH + RING_GAP)):
        outer = OUTLINE.enlarged(-offset, -offset)
        inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
        sides = {
            "west": pya.DBox(outer.left, outer.bottom, inner.left, outer.top),
            "east": pya.DBox(inner.right, outer.bottom, outer.right, outer.top),
            "south": pya.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
            "north": pya.DBox(outer.left, inner.top, outer.right, outer.top),
        }
        for side, box in sides.items():
            top.drawing.box(top.cell, "TopMetal1", box.left, box.bottom, box.right, box.top)
        middle = {side: box.center() for side, box in sides.items()}
        top.drawing.label(top.cell, "TopMetal1", net, middle["west"].x, 0.5 * (outer.bottom + outer.top) + 20)
        top.drawing.label(top.cell, "TopMetal1", net, middle["east"].x, 0.5 * (outer.bottom + outer.top) + 20)
        top.drawing.label(top.cell, "TopMetal1", net, 0.5 * (outer.left + outer.right) + 20 * (1 if net == "vss" else -1),
                          middle["south"].y)
        top.drawing.label(top.cell, "TopMetal1", net, 0.5 * (outer.left + outer.right) + 20 * (1 if net == "vss" else -1),
                          middle["north"].y)
        lines[net] = {"west": middle["west"].x, "east": middle["east"].x,
                      "south": middle["south"].y, "north": middle["north"].y}
    return lines


def draw(drawing):
    top = Top(drawing)

    # LEAVES
    core_cell, core_pins = drawing.block("core", lambda d: core.draw(d, labels=False))
    drawing.place(top.cell, core_cell, 0, 0)
    sum_pins = top.place("summer", summer.draw, SUMMER_X, CORE_BOTTOM)
    fb_cell, fb_raw = drawing.block("feedback", feedback.draw)
    fb_x = core_pins["ap_inn"][1] - (fb_raw["ap_inn"][1].center().x - fb_cell.dbbox().left)
    fb_pins = top.place("feedback", feedback.draw, fb_x, FEEDBACK_Y)
    side_cell, _ = drawing.block("side_select", side_select.draw)
    side_pins = top.place("side_select", side_select.draw, COLUMN_EAST - side_cell.dbbox().width(), SIDE_Y)
    bias_cell, _ = drawing.block("bias_tree", bias_tree.draw)
    bias_pins = top.place("bias_tree", bias_tree.draw, COLUMN_EAST - bias_cell.dbbox().width(), BIAS_Y)
    control_cell, _ = drawing.block("control", control.draw)
    control_pins = top.place("control", control.draw, CONTROL_EAST - control_cell.dbbox().width(), CONTROL_Y)

    def core_port(name):
        _, x, y = core_pins[name]
        return x, y + 0.5       # the core's Metal4 ports end 0.5 um above their labels

    lines = ring(top)

    # AP_INN, straight up into the networks
    x, y = core_port("ap_inn")
    top.wire("Metal4", x, y, x, fb_pins["ap_inn"][1].bottom + 0.4)

    # BUF_INN, with one jog below the networks
    x, y = core_port("buf_inn")
    target = centre(fb_pins["buf_inn"]).x
    top.wire("Metal4", x, y, x, BUF_INN_JOG)
    top.wire("Metal4", x, BUF_INN_JOG, target, BUF_INN_JOG)
    top.wire("Metal4", target, BUF_INN_JOG, target, fb_pins["buf_inn"][1].bottom + 0.4)

    # CORE PORTS UP TO THEIR TRACKS
    for name, net in (("ap_out", "ap_out"), ("buf_out", "buf_out"), ("vcm", "vcm"), ("bias_ap", "bias_ap"),
                      ("bias_buf", "bias_buf"), ("en", "enable")):
        x, y = core_port(name)
        top.riser(x, y, track(net), bottom_via=False)

    # NETWORK OUTPUTS DOWN TO THEIR TRACKS
    for net in ("ap_out", "buf_out"):
        pin = centre(fb_pins[net])
        top.riser(pin.x, track(net), fb_pins[net][1].bottom + 0.4, top_via=False)

    # SUMMER INPUTS DOWN THE EAST SIDE
    for port, net in (("ap_out", "ap_out"), ("buf_out", "buf_out"), ("vcm", "vcm"), ("bias_sum", "bias_sum"),
                      ("en", "enable")):
        pin = centre(sum_pins[port])
        top.riser(pin.x, sum_pins[port][1].top - 0.4, track(net), bottom_via=False)

    # BIAS TREE OUTPUTS DOWN THE WEST SIDE
    # bias_ap drops straight past the side select; bias_buf and bias_sum first jog west.
    x = centre(bias_pins["bias_ap"]).x
    top.riser(x, track("bias_ap"), bias_pins["bias_ap"][1].top - 0.4, top_via=False)
    for net, west in (("bias_buf", BIAS_BUF_WEST), ("bias_sum", BIAS_SUM_WEST)):
        pin = centre(bias_pins[net])
        jog = BIAS_JOGS[net]
        top.riser(pin.x, jog, bias_pins[net][1].top - 0.4, top_via=False)
        top.wire("Metal3", west, jog, pin.x, jog)
        top.riser(west, track(net), jog)

    # CONTROL LINES UP THE WEST SIDE
    # enable and enable_b rise west of the side select to the bias tree, enable with a via
    # to its channel track; side_hi and side_lo rise to the side select's gate pads.
    control_top = control_pins["enable"][1].top - 0.4
    targets = {"enable": bias_pins["en"], "enable_b": bias_pins["enb"],
               "side_hi": side_pins["side"], "side_lo": side_pins["sideb"]}
    for net, (_, box) in targets.items():
        start = centre(control_pins[net])
        jog = control_top + CONTROL_JOGS[net]
        top.riser(start.x, control_top, jog, bottom_via=False)
        top.wire("Metal3", start.x, jog, box.center().x, jog)
        top.riser(box.center().x, jog, box.top - 0.4, top_via=False)
    enable_x = bias_pins["en"][1].center().x
    top.via(enable_x, track("enable"), "Metal3", "Metal4")

    # CHANNEL TRACKS
    spans = {
        "bias_ap": (centre(bias_pins["bias_ap"]).x, core_port("bias_ap")[0]),
        "enable": (enable_x, centre(sum_pins["en"]).x),
        "bias_buf": (BIAS_BUF_WEST, core_port("bias_buf")[0]),
        "bias_sum": (BIAS_SUM_WEST, centre(sum_pins["bias_sum"]).x),
        "ap_in": (AP_IN_WEST, AP_IN_EAST),
        "ap_out": (centre(fb_pins["ap_out"]).x, centre(sum_pins["ap_out"]).x),
        "vcm": (core_port("vcm")[0], VCM_NORTH),
        "buf_out": (core_port("buf_out")[0], centre(sum_pins["buf_out"]).x),
    }
    for net, (west, east) in spans.items():
        top.wire("Metal3", min(west, east), track(net), max(west, east), track(net))

    # AP_IN: SIDE SELECT TO THE NETWORKS AND TO THE CORE'S EAST PORT
    start = centre(side_pins["ap_in"])
    network = centre(fb_pins["in_i"])
    top.wire("Metal3", side_pins["ap_in"][1].right - 0.4, start.y, AP_IN_WEST, start.y)
    top.riser(AP_IN_WEST, track("ap_in"), network.y)
    top.wire("Metal3", AP_IN_WEST, network.y, fb_pins["in_i"][1].left + 0.4, network.y)
    top.via(AP_IN_WEST, start.y, "Metal3", "Metal4")
    _, port_x, port_y = core_pins["in_i"]
    top.riser(AP_IN_EAST, port_y, track("ap_in"))
    top.wire("Metal3", port_x, port_y, AP_IN_EAST, port_y)

    # BUF_IN
    start = centre(side_pins["buf_in"])
    network = centre(fb_pins["in_q"])
    top.wire("Metal3", side_pins["buf_in"][1].right - 0.4, start.y, BUF_IN_WEST, start.y)
    top.riser(BUF_IN_WEST, start.y, network.y)
    top.wire("Metal3", BUF_IN_WEST, network.y, fb_pins["in_q"][1].left + 0.4, network.y)

    # VCM, UP THE EAST SIDE OF THE NETWORKS TO THE NORTH EDGE
    top.riser(VCM_NORTH, track("vcm"), OUTLINE.top - PAD[1], top_via=False)
    top.pin("vcm", "Metal4", VCM_NORTH, OUTLINE.top - PAD[1], "north")

    # SIGNAL PINS
    for name in ("in_i", "in_q"):
        pin = centre(side_pins[name])
        top.pin(name, "Metal3", side_pins[name][1].left + 0.4, pin.y, "west")
    pin = centre(bias_pins["ibias"])
    top.pin("ibias", "Metal3", pin.x, bias_pins["ibias"][1].bottom + 0.4, "north")
    for name in ("en", "side", "trim0", "trim1", "trim2", "trim3", "trim4"):
        pin = centre(control_pins[name])
        top.pin(name, "Metal3", pin.x, control_pins[name][1].bottom + 0.4, "south")

    # TRIM BITS, FROM THE CONTROL LEAF UNDER THE CORE TO ITS TRIM PORTS
    for bit, run in enumerate(BIT_RUNS):
        start = centre(control_pins[f"bit{bit}"])
        _, x, y = core_pins[f"trim{bit}"]
        top.wire("Metal3", start.x, control_pins[f"bit{bit}"][1].bottom + 0.4, start.x, run)
        top.wire("Metal4", start.x, run, x, run)
        top.wire("Metal3", x, run, x, y)
        for end in (start.x, x):
            top.via(end, run, "Metal3", "Metal4")

    # SUMMER OUTPUT: amp joins out by one wire, and out leaves on the east edge
    amp, out = sum_pins["amp"][1], sum_pins["out"][1]
    join_x = out.right - 0.25
    top.wire("Metal3", join_x, out.center().y, join_x, amp.center().y)
    top.pin("out", "Metal3", out.right - 0.4, out.center().y, "east")

    # SUPPLIES
    def to_ring(net, layer, x, y, side):
        end = lines[net][side]
        top.wire(layer, x, y, end, y) if side in ("west", "east") else top.wire(layer, x, y, x, end)
        top.via(end, y, layer, "TopMetal1") if side in ("west", "east") else top.via(x, end, layer, "TopMetal1")

    # the core's rails run out to both sides
    for net in ("vdd", "vss"):
        _, x, y = core_pins[net]
        to_ring(net, "Metal3", x, y, "east")
        to_ring(net, "Metal3", -7.0, y, "west")
    for net in ("vdd", "vss"):
        pin = centre(sum_pins[net])
        to_ring(net, "Metal3", sum_pins[net][1].right - 0.4, pin.y, "east")
    pin = centre(bias_pins["vss"])
    to_ring("vss", "Metal3", bias_pins["vss"][1].left + 0.4, pin.y, "west")
    for net in ("vdd", "vss"):
        pin = centre(control_pins[net])
        to_ring(net, "Metal3", control_pins[net][1].left + 0.4, pin.y, "west")

    # side select and networks: vss on Metal2 below them
    for pins in (side_pins, fb_pins):
        pin = centre(pins["vss"])
        y = pins["vss"][1].bottom + 0.4
        top.via(pin.x, y, "Metal2", "Metal3")
        top.wire("Metal2", pin.x, y, pin.x, FEEDBACK_VSS)
    west = centre(side_pins["vss"]).x
    east = centre(fb_pins["vss"]).x
    top.wire("Metal2", west, FEEDBACK_VSS, east, FEEDBACK_VSS)
    to_ring("vss", "Metal2", west, FEEDBACK_VSS, "west")

    # The block's lower left goes to the origin, where the LEF abstract puts it.
    top.cell.transform(pya.DTrans(-OUTLINE.left, -OUTLINE.bottom))
    return top.cell


if __name__ == "__main__":
    drawing = Drawing()
    cell = draw(drawing)
    os.makedirs(OUTPUT, exist_ok=True)
    drawing.write(cell, os.path.join(OUTPUT, "rakwa.gds"))
    lef.write(drawing.layout, cell, os.path.join(OUTPUT, "rakwa.lef"))
    box = cell.dbbox()
    print(f"rakwa {box.width():.2f} x {box.height():.2f} um ({box.area():,.0f} um2) written to {OUTPUT}")
