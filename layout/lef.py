# SPDX-License-Identifier: Apache-2.0
"""LEF abstract of a drawn block, written from its cell by layout/cco.py."""

import klayout.db as db

# sky130 metals: LEF name, drawing layer, label layer
METALS = [
    ("li1", (67, 20), (67, 5)),
    ("met1", (68, 20), (68, 5)),
    ("met2", (69, 20), (69, 5)),
    ("met3", (70, 20), (70, 5)),
    ("met4", (71, 20), (71, 5)),
    ("met5", (72, 20), (72, 5)),
]


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each(db.Shapes.STexts)]


def rectangles(found):
    """A Manhattan region as boxes, for RECT lines."""
    boxes = []
    for polygon in found.each_merged():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise ValueError(f"metal at {part.bbox()} is not Manhattan")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def write(cell, pins, path):
    """pins: {name: (DIRECTION, USE)}; every pin needs a label on metal, and every label a pin."""
    dbu = cell.layout().dbu

    def um(value):
        return f"{value * dbu:.3f}"

    def rect(box):
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

    # the labelled piece of metal of each pin
    metal = {name: region(cell, drawing) for name, drawing, _ in METALS}
    shapes = {name: {} for name in pins}
    for layer_name, _, text_layer in METALS:
        for text, point in labels(cell, text_layer):
            if text not in pins:
                raise ValueError(f"label {text} on {layer_name} is no pin of {cell.name}")
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            piece = metal[layer_name].interacting(probe)
            if piece.is_empty():
                raise ValueError(f"label {text} on {layer_name} lies on no metal")
            shapes[text][layer_name] = shapes[text].get(layer_name, db.Region()) + piece
    if missing := [name for name in pins if not shapes[name]]:
        raise ValueError(f"no labelled metal for {', '.join(missing)}")

    box = cell.bbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;"]
    for name, (direction, use) in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer_name, piece in shapes[name].items():
            lines.append(f"      LAYER {layer_name} ;")
            lines += [f"        {rect(part)}" for part in rectangles(piece)]
        lines += ["    END", f"  END {name}"]

    # every other piece of metal is an obstruction
    lines.append("  OBS")
    for layer_name, _, _ in METALS:
        other = metal[layer_name] - sum((shapes[name].get(layer_name, db.Region()) for name in pins), db.Region())
        if other.is_empty():
            continue
        lines.append(f"    LAYER {layer_name} ;")
        lines += [f"      {rect(part)}" for part in rectangles(other)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
