import argparse
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .layout import METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, read_cell

# LAYERS
# The tech LEF's name of each metal, its drawing layer and its text layer, from the kit's sg13g2.map.
METALS = (
    ("Metal1", METAL1, METAL1_TEXT),
    ("Metal2", METAL2, METAL2_TEXT),
    ("Metal3", (30, 0), (30, 25)),
    ("Metal4", (50, 0), (50, 25)),
    ("Metal5", (67, 0), (67, 25)),
    ("TopMetal1", (126, 0), (126, 25)),
    ("TopMetal2", (134, 0), (134, 25)),
)
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


@dataclass
class Abstract:
    name: str
    box: db.Box
    dbu: float
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


# READING
def metal(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, layer):
    """The cell's own texts on a text layer; signoff reads port labels in the top cell only."""
    index = layout.find_layer(*layer)
    return [] if index is None else [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def abstract(path, name, ports):
    layout, cell = read_cell(path, name, LefError)
    if cell.bbox().empty():
        raise LefError(f"{name} in {path} is empty")
    found = Abstract(name, cell.bbox(), layout.dbu)
    pins = {port: {} for port in ports}
    for layer_name, drawing, text_layer in METALS:
        shapes = metal(layout, cell, drawing)
        claimed = {}
        for text in labels(layout, cell, text_layer):
            if text.string not in pins:
                continue
            under = shapes.interacting(db.Texts(text))
            if under.is_empty():
                x, y = text.position().x * layout.dbu, text.position().y * layout.dbu
                raise LefError(f"the label {text.string} at ({x:g}, {y:g}) um has no {layer_name} under it")
            for polygon in under.each():
                owner = claimed.setdefault(polygon, text.string)
                if owner != text.string:
                    box = polygon.bbox().to_dtype(layout.dbu)
                    raise LefError(f"the ports {owner} and {text.string} share one piece of {layer_name} at {box}")
            pins[text.string][layer_name] = pins[text.string].get(layer_name, db.Region()) + under
        taken = sum((layers[layer_name] for layers in pins.values() if layer_name in layers), db.Region())
        if not (rest := shapes - taken).is_empty():
            found.obstructions[layer_name] = rest.merged()
    missing = [port for port, layers in pins.items() if not layers]
    if missing:
        raise LefError(f"no port label on metal for {', '.join(missing)}")
    found.pins = {port: {layer: region.merged() for layer, region in layers.items()} for port, layers in pins.items()}
    return found


# WRITING
def microns(value, dbu):
    return f"{value * dbu + 0.0:.6f}".rstrip("0").rstrip(".")


def geometry(region, dbu, indent):
    """RECT for every box of the region, cut into horizontal slabs; POLYGON for any slab with a slanted side."""
    lines = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                numbers = (box.left, box.bottom, box.right, box.top)
                lines.append(f"{indent}RECT {' '.join(microns(number, dbu) for number in numbers)} ;")
            else:
                points = [coordinate for point in piece.each_point() for coordinate in (point.x, point.y)]
                lines.append(f"{indent}POLYGON {' '.join(microns(number, dbu) for number in points)} ;")
    return lines


def lef_text(found):
    dbu, box = found.dbu, found.box
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {found.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {microns(-box.left, dbu)} {microns(-box.bottom, dbu)} ;",
             f"  FOREIGN {found.name} 0 0 ;",
             f"  SIZE {microns(box.width(), dbu)} BY {microns(box.height(), dbu)} ;"]
    for port, shapes in found.pins.items():
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;", "    PORT"]
        for layer, region in shapes.items():
            lines.append(f"      LAYER {layer} ;")
            lines += geometry(region, dbu, "        ")
        lines += ["    END", f"  END {port}"]
    if found.obstructions:
        lines.append("  OBS")
        for layer, region in found.obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += geometry(region, dbu, "      ")
        lines.append("  END")
    lines += [f"END {found.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds, name, ports, out):
    text = lef_text(abstract(gds, name, ports))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.cells.lef",
                                     description="Write a cell's LEF abstract from its GDS, a PIN for each port and OBS over all other metal.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("ports", nargs="+", help="the cell's ports, each labelled on its metal's text layer")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        write(arguments.gds, arguments.cell, arguments.ports, arguments.out)
    except LefError as error:
        parser.exit(1, f"lef: {arguments.cell}: {error}\n")


if __name__ == "__main__":
    main()
