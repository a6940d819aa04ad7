import os

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# GDS layer and datatype of the drawn layers and their labels
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS = {
    "Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
    "Metal5": (67, 25), "TopMetal1": (126, 25),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
OUTPUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "layout")


class Drawing:
    """One layout with a cache of kit devices, so equal devices share one PCell variant."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = TECHNOLOGY
        self.devices = {}
        self.blocks = {}

    def cell(self, name):
        return self.layout.create_cell(name)

    def device(self, kind, **params):
        """A kit PCell, created once for each set of parameters (sizes as strings, '0.6u')."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.devices:
            cell = self.layout.create_cell(kind, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {kind} in {LIBRARY}")
            self.devices[key] = cell
        return self.devices[key]

    def block(self, name, draw):
        """A block drawn once in this layout, as (cell, pins), however many cells place it."""
        if name not in self.blocks:
            self.blocks[name] = draw(self)
        return self.blocks[name]

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        """Instance of child with its origin at (x, y) um, rotated by a multiple of 90 degrees."""
        trans = pya.DTrans(rotation // 90, mirror, x, y)
        return parent.insert(pya.DCellInstArray(child.cell_index(), trans))

    def box(self, parent, layer, x1, y1, x2, y2):
        parent.shapes(self.layer(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def segment(self, parent, layer, x1, y1, x2, y2, width):
        """A straight wire from (x1, y1) to (x2, y2), either level or upright, ends extended by half its width."""
        if x1 != x2 and y1 != y2:
            raise ValueError(f"segment ({x1}, {y1}) to ({x2}, {y2}) is neither level nor upright")
        half = width / 2
        self.box(parent, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, parent, x, y, bottom, top, columns=1, rows=1):
        """The kit's via stack from bottom to top metal, centred at (x, y)."""
        stack = self.device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        box = stack.dbbox()
        instance = self.place(parent, stack, x - box.center().x, y - box.center().y)

        # The stack leaves 0.29 x 0.2 um pads on the metals between its ends, below the
        # 0.144 um2 of M2.d to M4.d, so those pads are grown to 0.4 um squares.
        for metal in STACK[STACK.index(bottom) + 1:STACK.index(top)] if bottom in STACK else []:
            if metal in ("Metal2", "Metal3", "Metal4"):
                self.box(parent, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        return instance

    def label(self, parent, layer, name, x, y):
        """A port label on a metal's text layer, which LVS reads as the net's name."""
        parent.shapes(self.layout.layer(*LABELS[layer])).insert(pya.DText(name, pya.DTrans(x, y)))

    def pads(self, parent, pins, labels):
        """Each pin's pad, and its port label when the cell stands alone."""
        for name, (layer, box) in pins.items():
            self.box(parent, layer, box.left, box.bottom, box.right, box.top)
            if labels:
                self.label(parent, layer, name, box.center().x, box.center().y)

    def write(self, top, path):
        self.layout.write(path)


def standalone(draw, name):
    """Draws one block as its own top cell, with port labels, into build/layout/NAME.gds."""
    drawing = Drawing()
    cell, _ = draw(drawing, labels=True)
    os.makedirs(OUTPUT, exist_ok=True)
    path = os.path.join(OUTPUT, f"{name}.gds")
    drawing.write(cell, path)
    box = cell.dbbox()
    print(f"{name} {box.width():.2f} x {box.height():.2f} um written to {path}")
