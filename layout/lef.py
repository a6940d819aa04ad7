import pya

from draw import LABELS, LAYERS, STACK

# Pins that carry supply, and the direction of the others
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}
OUTPUTS = {"out"}
OBSTRUCTION_GROW = 0.5      # um, merges neighbouring wires into few rectangles


def rectangles(region):
    """Manhattan region as rectangles in um."""
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ValueError(f"obstruction piece {polygon} is not a rectangle")
        boxes.append(box)
    return boxes


def pin_shapes(layout, cell):
    """Each labelled pin's metal in the top cell, as {name: [(layer, box)]}."""
    pins = {}
    for metal, (layer, datatype) in LABELS.items():
        metal_index = layout.layer(*LAYERS[metal])
        texts = cell.shapes(layout.layer(layer, datatype))
        for text in texts.each():
            if not text.is_text():
                continue
            point = pya.Point(text.text.x, text.text.y)
            touching = [shape.bbox() for shape in cell.shapes(metal_index).each_touching(pya.Box(point, point))]
            if not touching:
                raise ValueError(f"pin {text.text.string} has no {metal} shape under its label")
            pins.setdefault(text.text.string, []).append((metal, touching[0]))
    return pins


def write(layout, cell, path):
    """LEF abstract of a block: its size, every labelled pin and obstructions over the rest of its metal."""
    dbu = layout.dbu
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{cell.name} must have its lower left at the origin, not at {box.p1}")
    pins = pin_shapes(layout, cell)

    def rect(item):
        return f"RECT {item.left * dbu:.3f} {item.bottom * dbu:.3f} {item.right * dbu:.3f} {item.top * dbu:.3f} ;"

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;", "  SYMMETRY X Y ;"]

    # PINS
    for name in sorted(pins):
        use = SUPPLIES.get(name, "SIGNAL")
        direction = "OUTPUT" if name in OUTPUTS else "INOUT" if name in SUPPLIES else "INPUT"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        lines.append("    PORT")
        for metal, shape in pins[name]:
            lines += [f"      LAYER {metal} ;", f"        {rect(shape)}"]
        lines += ["    END", f"  END {name}"]

    # OBSTRUCTIONS
    # Every metal of the block, grown so that its wires merge, less the pins themselves.
    lines.append("  OBS")
    for metal in STACK:
        index = layout.layer(*LAYERS[metal])
        region = pya.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        region = region.sized(int(round(OBSTRUCTION_GROW / dbu))).merged() & pya.Region(box)
        for name, shapes in pins.items():
            for pin_metal, shape in shapes:
                if pin_metal == metal:
                    region -= pya.Region(shape)
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(piece)}" for piece in rectangles(region.merged())]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
