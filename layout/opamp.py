import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as common  # noqa: E402

WIRE = 0.24  # Metal2 and Metal3 tracks
BAR = 0.26  # Metal1 over a gate bar
BAR_NEAR, BAR_MID, BAR_FAR = 0.36, 0.53, 0.70  # gate bar from the active edge
ROW_GAP = 2 * BAR_NEAR + (BAR_FAR - BAR_NEAR)  # two rows that share one gate bar


def um(value):
    return f"{round(value, 4):g}u"


class Row:
    """One multi-finger PCell whose strips and gates are wired finger by finger."""

    def __init__(self, drawing, cell, kind, ws, l, ng, x, y):
        self.drawing, self.cell = drawing, cell
        self.ws, self.l, self.ng, self.x, self.y = ws, l, ng, x, y
        self.pitch = l + 0.38  # contact and two gate spacings
        self.top = y + ws
        drawing.place(cell, drawing.device(kind, w=um(ws * ng), l=um(l), ng=ng), x, y)

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        return self.x + 0.34 + index * self.pitch + self.l / 2

    def edge(self, side):
        return self.top if side > 0 else self.y

    def extend(self, index, y):
        """Metal1 of a source or drain strip carried on to y."""
        x = self.strip(index)
        self.drawing.box(self.cell, "Metal1", x - 0.08, self.edge(1 if y > self.top else -1), x + 0.08, y)

    def bar(self, fingers, side, contacts=True):
        """A poly bar beside the row that joins the given gates, with Metal1 over it."""
        edge = self.edge(side)
        near, far, mid = edge + side * BAR_NEAR, edge + side * BAR_FAR, edge + side * BAR_MID
        for finger in fingers:
            left = self.gate(finger) - self.l / 2
            self.drawing.box(self.cell, "GatPoly", left, edge, left + self.l, near)
        first, last = self.gate(min(fingers)), self.gate(max(fingers))
        self.drawing.box(self.cell, "GatPoly", first - self.l / 2, near, last + self.l / 2, far)
        if contacts:
            for finger in fingers:
                self.drawing.via(self.cell, self.gate(finger), mid, "GatPoly", "Metal1")
            self.drawing.segment(self.cell, "Metal1", first, mid, last, mid, BAR)
        return mid

    def tie(self, finger, index, side):
        """A dummy gate tied to the neighbouring strip, so the dummy has one net on every terminal."""
        edge, mid = self.edge(side), self.edge(side) + side * BAR_MID
        left = self.gate(finger) - self.l / 2
        self.drawing.box(self.cell, "GatPoly", left, edge, left + self.l, edge + side * BAR_FAR)
        self.drawing.via(self.cell, self.gate(finger), mid, "GatPoly", "Metal1")
        self.drawing.segment(self.cell, "Metal1", self.strip(index), mid, self.gate(finger), mid, BAR)
        self.extend(index, mid + side * BAR / 2)

    def track(self, offset, strips, reach=()):
        """A Metal2 track across the row at offset above its bottom, with a via on each strip."""
        y = self.y + offset
        places = [self.strip(index) for index in strips]
        for x in places:
            self.drawing.via(self.cell, x, y, "Metal1", "Metal2")
        places += list(reach)
        self.drawing.segment(self.cell, "Metal2", min(places), y, max(places), y, WIRE)
        return y


def fingers(order, name):
    """Fingers of the units named name, in a row of two-finger units behind one dummy."""
    return [finger for unit, part in enumerate(order) if part == name for finger in (2 * unit + 1, 2 * unit + 2)]


def drains(order, name):
    return [2 * unit + 2 for unit, part in enumerate(order) if part == name]


def column(drawing, cell, x, heights):
    drawing.segment(cell, "Metal3", x, min(heights), x, max(heights), WIRE)


def draw(drawing, labels=False):
    cell = drawing.cell("opamp")
    pins = {}
    mir_column, tail_column, x_column, vss_column = 8.0, 11.0, 16.0, 22.27

    # NMOS MIRROR, BOTTOM DEVICES
    # Fingers: dummy, mirb mirb, actb actb actb actb, mirb mirb, dummy.
    rail = 0.5
    drawing.place(cell, drawing.device("ptap1", w=um(24.8), l=um(1)), 1.2, rail)
    bottom = Row(drawing, cell, "nmos", 1.25, 2, 10, 1.52, 2.7)
    for index in (0, 1, 3, 5, 7, 9, 10):
        bottom.extend(index, rail + 0.6)
    bottom.tie(0, 0, -1)
    bottom.tie(9, 10, -1)
    mirs_low = bottom.track(0.3, [2, 8])
    xs_low = bottom.track(0.95, [4, 6])
    mir_bar = bottom.bar(range(1, 9), 1)

    # NMOS MIRROR, TOP DEVICES AND OUTPUT STAGE
    # Fingers: dummy mirt mirt | actt actt actt actt | mirt mirt dummy. The islands end on
    # mirt sources, so the dummies are tied to mirs, a low-impedance node, rather than to vss.
    high = bottom.top + ROW_GAP
    left = Row(drawing, cell, "nmos", 5, 1, 3, 5.62, high)
    middle = Row(drawing, cell, "nmos", 5, 1, 4, 10.66, high)
    right = Row(drawing, cell, "nmos", 5, 1, 3, 17.08, high)
    left.bar([1, 2], -1, contacts=False)
    middle.bar(range(4), -1, contacts=False)
    right.bar([0, 1], -1, contacts=False)
    left.tie(0, 0, 1)
    right.tie(2, 3, 1)
    mirs_high = left.track(0.8, [0, 1, 3], reach=[right.strip(3)])
    right.track(0.8, [0, 2, 3])
    xs_high = middle.track(1.9, [0, 2, 4])
    x_high = middle.track(3.0, [1, 3], reach=[x_column])
    mir_high = left.track(4.1, [2], reach=[mir_column, right.strip(1)])
    right.track(4.1, [1])

    output = Row(drawing, cell, "nmos", 6, 1, 2, 22.12, high)
    x_gate = output.bar([0, 1], 1)
    vss_high = output.track(1.0, [0, 2])
    out_low = output.y + 4.0
    drawing.via(cell, output.strip(1), out_low, "Metal1", "Metal3")

    # INPUT PAIR
    # Two rows in the tail well, common centroid in units of two fingers:
    # lower row A B B A A B B A, upper row B A A B B A A B (A is xmin1 on inp).
    # The ntap1 draws nBuLay, which must stay 0.5 um from the pair's drains (NBL.f) and
    # 1 um from NMOS diffusion (NBL.e). Its row sits between the two for that reason.
    drawing.place(cell, drawing.device("ntap1", w=um(25.6), l=um(1)), 0.8, 12.6)
    rows = []
    for order, y, inp_side in (("ABBAABBA", 14.6, 1), ("BAABBAAB", 14.6 + 8 + ROW_GAP, -1)):
        row = Row(drawing, cell, "pmos", 8, 1, 18, 1.0, y)
        row.bar(fingers(order, "A"), inp_side)
        row.bar(fingers(order, "B"), -inp_side)
        row.tie(0, 0, -inp_side)
        row.tie(17, 18, -inp_side)
        row.tail = row.track(1.5, [0] + list(range(1, 18, 2)) + [18])
        row.x_net = row.track(4.0, drains(order, "A"))
        row.mir = row.track(6.5, drains(order, "B"))
        rows.append(row)
    lower, upper = rows
    lower.extend(0, 13.4)
    lower.extend(18, 13.4)
    drawing.box(cell, "NWell", 0.5, 12.36, 26.7, 32.0)  # 1.89 um below the vdd well, NW.b1 asks 1.8

    # BIAS, TAIL AND LOAD
    # Units of two fingers: load x3, tail x2, bias, tail x2, load x4, with a dummy at each end.
    order = "LLLTTBTTLLLL"
    supply = Row(drawing, cell, "pmos", 5, 2, 26, 1.0, 34.2)
    drawing.place(cell, drawing.device("ntap1", w=um(62.6), l=um(1)), 0.8, 40.1)
    for index in [0] + list(range(1, 26, 2)) + [26]:
        supply.extend(index, 40.5)
    supply.tie(0, 0, 1)
    supply.tie(25, 26, 1)
    bias_bar = supply.bar(range(1, 25), -1)
    supply.extend(2 * order.index("B") + 2, bias_bar)
    tail_top = supply.track(1.5, drains(order, "T"), reach=[tail_column])
    out_top = supply.track(3.5, drains(order, "L"))
    drawing.box(cell, "NWell", 0.56, 33.89, 63.64, 41.34)

    # POWER-DOWN SWITCH
    # The diode's gate bar lies between the switch and the supply row, so the source
    # reaches vdd in Metal2 on the bias unit's own source strip.
    bias_source = 2 * order.index("B") + 3
    switch = Row(drawing, cell, "pmos", 1, 0.5, 1, supply.strip(bias_source) - 1.03, 31.9)
    switch.extend(0, bias_bar)
    drawing.box(cell, "NWell", switch.x - 0.31, switch.top, switch.x + 1.49, 33.89)  # joins the supply well
    en_gate = switch.bar([0], -1)
    en_x, en_y = switch.x - 0.46, 32.9
    drawing.segment(cell, "Metal1", en_x, en_gate, switch.gate(0), en_gate, BAR)
    drawing.via(cell, en_x, en_gate, "Metal1", "Metal2")
    drawing.segment(cell, "Metal2", en_x, en_gate, en_x, en_y, WIRE)
    source_low, source_high = switch.y + 0.5, supply.y + 0.5
    for y in (source_low, source_high):
        drawing.via(cell, switch.strip(1), y, "Metal1", "Metal2")
    drawing.segment(cell, "Metal2", switch.strip(1), source_low, switch.strip(1), source_high, WIRE)

    # COMPENSATION
    drawing.place(cell, drawing.device("rppd", w=um(0.5), l=um(9), b=0), 29.0, x_gate + 0.28)
    zc = x_gate + 0.28 + 9.28
    drawing.place(cell, drawing.device("cmim", w=um(27), l=um(27)), 35.4, 1.1)
    drawing.via(cell, 29.25, zc, "Metal1", "TopMetal1")
    drawing.box(cell, "TopMetal1", 28.43, zc - 0.82, 36.2, zc + 0.82)

    # bottom plate, in the Metal5 margin beside the MIM
    drawing.via(cell, 35.1, out_low, "Metal3", "Metal5")

    # INTERNAL NETS
    drawing.via(cell, mir_column, mir_bar, "Metal1", "Metal3")
    for y in (mir_high, lower.mir, upper.mir):
        drawing.via(cell, mir_column, y, "Metal2", "Metal3")
    column(drawing, cell, mir_column, [mir_bar, upper.mir])

    for y in (mirs_low, mirs_high):
        drawing.via(cell, right.strip(1), y, "Metal2", "Metal3")
    column(drawing, cell, right.strip(1), [mirs_low, mirs_high])
    for y in (xs_low, xs_high):
        drawing.via(cell, middle.strip(2), y, "Metal2", "Metal3")
    column(drawing, cell, middle.strip(2), [xs_low, xs_high])

    for y in (x_high, x_gate, lower.x_net, upper.x_net):
        drawing.via(cell, x_column, y, "Metal2", "Metal3")
    column(drawing, cell, x_column, [x_high, upper.x_net])
    drawing.via(cell, output.strip(1), x_gate, "Metal1", "Metal2")
    drawing.via(cell, 29.25, x_gate, "Metal1", "Metal2")
    drawing.segment(cell, "Metal2", x_column, x_gate, 29.25, x_gate, WIRE)

    for y in (lower.tail, upper.tail, tail_top):
        drawing.via(cell, tail_column, y, "Metal2", "Metal3")
    column(drawing, cell, tail_column, [lower.tail, tail_top])

    drawing.via(cell, output.strip(1), out_top, "Metal2", "Metal3")
    column(drawing, cell, output.strip(1), [out_low, out_top])

    drawing.via(cell, vss_column, rail + 0.5, "Metal1", "Metal3")
    drawing.via(cell, vss_column, vss_high, "Metal2", "Metal3")
    column(drawing, cell, vss_column, [rail + 0.5, vss_high])

    # PORTS
    right_edge, top_edge = 63.64, 41.34
    inn_x = lower.strip(4)
    inn_low, inn_high = lower.y - BAR_MID, upper.top + BAR_MID
    drawing.via(cell, inn_x, inn_low, "Metal1", "Metal3")
    drawing.via(cell, inn_x, inn_high, "Metal1", "Metal3")
    column(drawing, cell, inn_x, [inn_low, inn_high])
    drawing.segment(cell, "Metal3", 0.12, inn_low, inn_x, inn_low, WIRE)
    inp_y = lower.top + BAR_MID
    drawing.via(cell, lower.strip(2), inp_y, "Metal1", "Metal3")
    drawing.segment(cell, "Metal3", 0.12, inp_y, lower.strip(2), inp_y, WIRE)
    drawing.via(cell, supply.strip(2), bias_bar, "Metal1", "Metal2")
    drawing.segment(cell, "Metal2", 0.12, bias_bar, supply.strip(2), bias_bar, WIRE)
    drawing.segment(cell, "Metal2", 0.12, en_y, en_x, en_y, WIRE)
    drawing.via(cell, 2.0, 40.6, "Metal1", "Metal3")
    drawing.via(cell, 2.0, rail + 0.5, "Metal1", "Metal3")
    drawing.segment(cell, "Metal3", output.strip(1), out_low, right_edge - 0.12, out_low, WIRE)

    pads = {
        "inp": ("Metal3", pya.DBox(0, inp_y - 0.25, 0.7, inp_y + 0.25)),
        "inn": ("Metal3", pya.DBox(0, inn_low - 0.25, 0.7, inn_low + 0.25)),
        "bias": ("Metal2", pya.DBox(0, bias_bar - 0.25, 0.7, bias_bar + 0.25)),
        "en": ("Metal2", pya.DBox(0, en_y - 0.25, 0.7, en_y + 0.25)),
        "out": ("Metal3", pya.DBox(right_edge - 0.7, out_low - 0.25, right_edge, out_low + 0.25)),
        "vdd": ("Metal3", pya.DBox(1.65, 40.4, 2.35, top_edge)),
        "vss": ("Metal3", pya.DBox(1.65, 0, 2.35, rail + 0.7)),
    }
    drawing.pads(cell, pads, labels)
    pins.update(pads)
    return cell, pins


if __name__ == "__main__":
    common.standalone(draw, "opamp")
