import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .layout import ACTIV, GATPOLY, METAL1, PSD, read_cell

RING_LAYERS = {"Activ": ACTIV, "pSD": PSD, "Metal1": METAL1}


class RingError(ValueError):
    pass


@dataclass
class Verdict:
    cell: str
    gates: int = 0
    ring: db.DBox = None
    inner: int = 0
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def lines(self):
        if self.passed:
            within = f", with {self.inner} closed ring{'s' * (self.inner > 1)} inside it" if self.inner else ""
            return [f"{self.cell}: PASS, one closed guard ring of {self.ring.width():g} by {self.ring.height():g} um "
                    f"encloses all {self.gates} gates{within}"]
        return [f"{self.cell}: FAIL, {fault}" for fault in self.faults]


# READING
def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:g}, {box.bottom:g}) to ({box.right:g}, {box.top:g}) um"


# CHECK
def judge(path, name):
    layout, cell = read_cell(path, name, RingError)
    drawn = {}
    for layer_name, layer in RING_LAYERS.items():
        drawn[layer_name] = flat(layout, cell, layer)
        if drawn[layer_name].is_empty():
            raise RingError(f"{name} has no {layer_name} ({layer[0]}/{layer[1]}), so it has no substrate tie to judge")
    poly = flat(layout, cell, GATPOLY)
    gates = (drawn["Activ"] & poly).merged()
    verdict = Verdict(name, gates.count())
    if gates.is_empty():
        verdict.faults.append(f"{name} has no GatPoly over Activ, so there is no device for the ring to enclose")
        return verdict

    # Poly over the tie blocks its implant, and the ring is only as closed as each of its three layers.
    tie = (drawn["Activ"] & drawn["pSD"]) - poly
    ring = (tie & drawn["Metal1"]).merged()
    dbu = layout.dbu
    loops = [polygon for polygon in ring.each() if polygon.holes()]
    if not loops:
        fault = "no piece of the tie (Activ in pSD under Metal1) closes round a hole, so the guard ring is open"
        if not ring.is_empty():
            largest = max(ring.each(), key=lambda polygon: polygon.area())
            fault += f"; its largest piece lies at {place(largest.bbox(), dbu)}"
        verdict.faults.append(fault)
        return verdict
    crossed = next((loop for loop in loops if loop.holes() > 1), None)
    if crossed:
        verdict.faults.append(f"the tie at {place(crossed.bbox(), dbu)} encloses {crossed.holes()} holes, where one ring has one")
        return verdict
    # A sub-cell's own ring inside the cell's ring, as the array's inside th_stage2, is a second ring and no fault.
    holes = [db.Region(db.Polygon(list(loop.each_point_hole(0)))) for loop in loops]
    outermost = [index for index, loop in enumerate(loops)
                 if not any(other != index and db.Region(loop).inside(holes[other]).count() for other in range(len(loops)))]
    if len(outermost) > 1:
        verdict.faults.append(f"{len(outermost)} separate loops of tie, at "
                              f"{'; '.join(place(loops[index].bbox(), dbu) for index in outermost[:4])}, where one guard ring is wanted")
        return verdict
    loop, hole = loops[outermost[0]], holes[outermost[0]]
    verdict.ring = loop.bbox().to_dtype(dbu)
    verdict.inner = len(loops) - 1
    outside = gates - hole
    if not outside.is_empty():
        count = gates.interacting(outside).count()
        verdict.faults.append(f"{count} of {gates.count()} gates lie outside the guard ring, the first at "
                              f"{place(next(outside.each()).bbox(), dbu)}")
    return verdict


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.cells.ring_check",
                                     description="Check that a cell's guard ring is one closed loop around every gate.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        verdict = judge(arguments.gds, arguments.cell)
    except RingError as error:
        print(f"{arguments.cell}: FAIL, {error}")
        return 1
    print("\n".join(verdict.lines()))
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
