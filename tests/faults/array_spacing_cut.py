# Deliberate test bug: moves one unit of the built b_array_5 into its neighbour's spacing, for signoff's drc to catch.
import sys
from pathlib import Path

import klayout.db as db

GDS = Path("build/gds/b_array_5.gds")
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
# The moved unit's Activ ends 0.1 um from its neighbour's, under the 0.21 um of Act.b.
LEFT_SPACE = 100


def main():
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    gates = db.Region(top.shapes(layout.layer(*GATPOLY)))
    units = [box for box in (shape.box for shape in top.shapes(layout.layer(*ACTIV)).each() if shape.is_box())
             if not db.Region(box).interacting(gates).is_empty()]
    centre = top.bbox().center()
    unit = min(units, key=lambda box: (box.center() - centre).length())
    row = [box for box in units if box.bottom == unit.bottom and box.top == unit.top and box.right <= unit.left]
    if not row:
        sys.exit("array_spacing_cut: the centre unit has no neighbour on its left")
    neighbour = max(row, key=lambda box: box.right)
    shift = db.Vector(neighbour.right + LEFT_SPACE - unit.left, 0)
    # The unit is its Activ island and the contacts on it; the gate line it shares with its run stays.
    for layer in (ACTIV, CONT):
        shapes = top.shapes(layout.layer(*layer))
        for shape in list(shapes.each()):
            if unit.contains(shape.bbox().p1) and unit.contains(shape.bbox().p2):
                shape.transform(db.Trans(shift))
    layout.write(str(GDS))
    print(f"array_spacing_cut: moved the unit at {unit.to_dtype(layout.dbu)} by {shift.x * layout.dbu:g} um")


if __name__ == "__main__":
    main()
