# Deliberate test bug: takes the right side of the guard ring out of the built b_array_5, for the ring check to catch.
from pathlib import Path

import klayout.db as db

GDS = Path("build/gds/b_array_5.gds")
ACTIV, PSD, METAL1, CONT = (1, 0), (14, 0), (8, 0), (6, 0)


def main():
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    activ = top.shapes(layout.layer(*ACTIV))
    edge = max(shape.box.right for shape in activ.each() if shape.is_box())
    # The ring's right side is the tall Activ box at the cell's right edge; its implant, its Metal1 and its
    # contacts lie on the same band.
    side = next(shape.box for shape in activ.each()
                if shape.is_box() and shape.box.right == edge and shape.box.height() > shape.box.width())
    band = side.enlarged(100, 10)
    removed = 0
    for layer in (ACTIV, PSD, METAL1, CONT):
        shapes = top.shapes(layout.layer(*layer))
        for shape in list(shapes.each()):
            box = shape.bbox()
            if band.contains(box.p1) and band.contains(box.p2):
                shapes.erase(shape)
                removed += 1
    layout.write(str(GDS))
    print(f"guard_ring_gap: took {removed} shapes of the ring's right side {side.to_dtype(layout.dbu)} away")


if __name__ == "__main__":
    main()
