import argparse
import math
import sys
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

from sokbern import sizing
from sokbern.cells.th_stage import Device

BITS = (2, 3, 4, 5)
UNIT_FINGER_UM = (0.4, 1.0)
UNIT_LENGTH_UM = (0.13, 2.0)
SERIES = (1, 2, 3)
FINGER_MAX_UM = 10.0

# Rough slot pitches for choosing the grid's shape: a slot is 0.92 um plus L wide, and a row is W plus
# 2.1 um high plus a routing track of 0.42 um for each net that it carries.
SLOT_WIDTH_UM = 0.92
ROW_HEIGHT_UM = 2.1
TRACK_UM = 0.42


class ArrayError(ValueError):
    pass


def name(bits):
    return f"b_array_{bits}"


def ports(bits):
    return ("MG", "MD", "OD", *(f"TRIM{i}" for i in range(bits)), *(f"TRIMB{i}" for i in range(bits)), "VSS")


@dataclass(frozen=True)
class ArrayDevice(Device):
    group: str = ""
    bit: int = None

    @property
    def label(self):
        return self.group if self.bit is None else f"{self.group} {self.bit}"


# INPUTS
@dataclass(frozen=True)
class Plan:
    """What the array is built from: the sizing's stage-2 array and the bit count."""

    bits: int
    units: int
    fixed: int
    series: int
    unit: sizing.Size
    switch: sizing.Size
    pulldown: sizing.Size
    b: float
    gain: float

    @property
    def middle(self):
        return 2 ** (self.bits - 1)

    def b_at(self, code):
        return self.gain * (self.fixed + code) / self.units

    def chains(self, bit):
        return 2 ** bit * self.series


def whole(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, Integral) or not low <= value <= high:
        raise ArrayError(f"{what} = {value!r} must be a whole number from {low} to {high}")
    return int(value)


def microns(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or not low <= value <= high:
        raise ArrayError(f"{what} = {value!r} is outside {low:g} to {high:g} um")
    if abs(round(value * 200) - value * 200) > 1e-6:
        raise ArrayError(f"{what} = {value!r} um is off the 5 nm grid")
    return value


def checked_size(size, what, finger=UNIT_FINGER_UM, length=UNIT_LENGTH_UM):
    if size.kind != "nmos":
        raise ArrayError(f"{what} must be an nmos, not {size.kind!r}")
    microns(size.finger_um, f"{what} finger", *finger)
    microns(size.length_um, f"{what} length", *length)
    if size.fingers != 1 and what == "unit":
        raise ArrayError(f"the unit is one finger, not {size.fingers!r}")
    whole(size.fingers, f"{what} fingers", 1, 16)
    return size


def plan(bits, second=None, b=None, gain=None):
    """The array of a bit count from the sizing's stage 2, checked against what the tiler can draw."""
    bits = whole(bits, "bits", BITS[0], BITS[-1])
    if second is None or b is None or gain is None:
        found = sizing.default()
        second = found.second if second is None else second
        b = found.spec.b if b is None else b
        gain = found.gain if gain is None else gain
    units = whole(second["units"], "units", 1, 1000)
    series = whole(second["trim_series"], "trim_series", SERIES[0], SERIES[-1])
    unit = checked_size(second["unit"], "unit")
    switch = checked_size(second["trim_switch"], "trim_switch", (0.4, FINGER_MAX_UM), (0.13, 2.0))
    pulldown = checked_size(second["trim_pulldown"], "trim_pulldown", (0.4, FINGER_MAX_UM), (0.13, 2.0))
    fixed = round(units * b / gain) - 2 ** (bits - 1)
    if fixed < 1:
        raise ArrayError(f"{bits} bits leave {fixed} fixed units for B = {b:g} at a gain of {gain:.4f}")
    return Plan(bits, units, fixed, series, unit, switch, pulldown, b, gain)


# FLOORPLAN
@dataclass(frozen=True)
class Slot:
    """One unit device's place: row and column of the whole grid, dummy ring included."""

    row: int
    column: int
    device: ArrayDevice


@dataclass
class Floorplan:
    plan: Plan
    rows: int
    columns: int
    slots: dict

    @property
    def core(self):
        """Rows and tile columns inside the dummy ring."""
        return self.rows - 2, (self.columns - 2) // self.plan.series

    def row_nets(self, row):
        nets = []
        for column in range(self.columns):
            device = self.slots[row, column].device
            nets += [net for net in (device.gate, device.drain) if net in routed(self.plan.bits)]
        return [net for net in routed(self.plan.bits) if net in nets]


def routed(bits):
    """The nets that run in the row channels, in track order from the bottom."""
    return ("MG", "MD", "OD", *(f"GB{i}" for i in range(bits)))


def spread_evenly(demands):
    """Group labels in an order that keeps each group's share even along the sequence."""
    total = sum(demands.values())
    taken = dict.fromkeys(demands, 0)
    order = []
    for step in range(total):
        group = max(demands, key=lambda each: (demands[each] * (step + 1) / total - taken[each], demands[each]))
        taken[group] += 1
        order.append(group)
    return order


def grid_shape(plan, tiles):
    """Odd counts of rows and tile columns holding the tiles, for the squarest cell."""
    width = plan.series * (SLOT_WIDTH_UM + plan.unit.length_um)
    height = ROW_HEIGHT_UM + plan.unit.finger_um + TRACK_UM * len(routed(plan.bits))
    best = None
    for columns in range(1, tiles + 2, 2):
        rows = math.ceil(tiles / columns)
        rows += 1 - rows % 2
        side = max((columns + 2 / plan.series) * width, (rows + 2) * height)
        if best is None or (side, rows * columns) < best[0]:
            best = (side, rows * columns), rows, columns
    return best[1], best[2]


def orbits(rows, columns, width, height):
    """Pairs of places that a half turn about the centre exchanges, nearest the centre first; the centre stands alone."""
    found = set()
    for row in range(rows):
        for column in range(columns):
            found.add(tuple(sorted({(row, column), (rows - 1 - row, columns - 1 - column)})))

    def distance(orbit):
        row, column = orbit[0]
        dx, dy = (column - (columns - 1) / 2) * width, (row - (rows - 1) / 2) * height
        return math.hypot(dx, dy), math.atan2(dy, dx) % math.pi, orbit

    return sorted(found, key=distance)


def floorplan(plan):
    """Every unit of the array in common centroid. A trim chain fills one tile of s slots in a row, and a tile
    that holds no chain holds s single units. The tiles are paired by a half turn about the centre and handed
    out nearest first in even shares, so that each group's places reach from the centre to the edge alike."""
    s = plan.series
    chains = {bit: plan.chains(bit) for bit in range(plan.bits)}
    singles = plan.units + plan.fixed
    single_tiles = math.ceil((singles + 2) / s)
    rows, columns = grid_shape(plan, sum(chains.values()) + single_tiles)
    width = s * (SLOT_WIDTH_UM + plan.unit.length_um)
    height = ROW_HEIGHT_UM + plan.unit.finger_um + TRACK_UM * len(routed(plan.bits))
    pairs = orbits(rows, columns, width, height)

    # TILES
    tiles = {}
    if pairs[0][0] == pairs[0][-1] and len(pairs[0]) == 1:
        centre = pairs.pop(0)[0]
        odd = [bit for bit, count in chains.items() if count % 2]
        tiles[centre] = odd[0] if odd else "single"
        if odd:
            chains[odd[0]] -= 1
    demands = {bit: count // 2 for bit, count in chains.items()}
    taken_single = sum(value == "single" for value in tiles.values())
    demands["single"] = max(0, math.ceil((single_tiles - taken_single) / 2))
    spare = len(pairs) - sum(demands.values())
    if spare < 0:
        raise ArrayError("the grid is too small for the array")
    for orbit, group in zip(pairs, spread_evenly(demands) + ["single"] * spare):
        for place in orbit:
            tiles[place] = group

    # SLOTS
    def slot_of(tile, index):
        return tile[0] + 1, 1 + tile[1] * s + index

    single_pairs = []
    for orbit in [tuple(sorted(places)) for places in orbits(rows, columns, width, height)]:
        if tiles[orbit[0]] != "single":
            continue
        a, b = orbit[0], orbit[-1]
        for index in range(s):
            pair = tuple(sorted({slot_of(a, index), slot_of(b, s - 1 - index)}))
            if pair not in single_pairs:
                single_pairs.append(pair)
    single_pairs.sort(key=lambda pair: (pair[0] != pair[-1], math.hypot((pair[0][1] - (columns * s + 1) / 2) * width / s,
                                                                      (pair[0][0] - (rows + 1) / 2) * height), pair))
    counts = {"memory": plan.units, "fixed": plan.fixed}
    places = {"memory": [], "fixed": []}
    # A lone centre slot goes to a group of odd count; every other group fills whole pairs, nearest first.
    if single_pairs and len(single_pairs[0]) == 1:
        lone = single_pairs.pop(0)[0]
        odd = [group for group, count in counts.items() if count % 2]
        if odd:
            places[odd[0]].append(lone)
    need = {group: (count - len(places[group])) // 2 for group, count in counts.items()}
    left_over = [group for group in counts if (counts[group] - len(places[group])) % 2]
    order = spread_evenly(need)
    if len(order) > len(single_pairs):
        raise ArrayError("the grid is too small for the array")
    for pair, group in zip(single_pairs, order):
        places[group] += list(pair)
    free = single_pairs[len(order):]
    # A group of odd count that found no centre takes one place of the nearest free pair.
    for group in left_over:
        if not free:
            raise ArrayError("the grid is too small for the array")
        places[group].append(free.pop(0)[0])

    slots = {}
    for group in ("memory", "fixed"):
        drain = "MD" if group == "memory" else "OD"
        for index, (row, column) in enumerate(sorted(places[group])):
            device = unit_device(plan, f"{group}{index}", drain, "MG", "VSS", group)
            slots[row, column] = Slot(row, column, device)
    count = {bit: 0 for bit in range(plan.bits)}
    for tile in sorted(tiles):
        bit = tiles[tile]
        if bit == "single":
            continue
        chain = count[bit]
        count[bit] += 1
        unit, branch = divmod(chain, s)
        for element in range(s):
            tag = f"{bit}_{unit}_{branch}"
            source = "VSS" if element == 0 else f"t{tag}_{element - 1}"
            drain = "OD" if element == s - 1 else f"t{tag}_{element}"
            device = unit_device(plan, f"trim{tag}_{element}", drain, f"GB{bit}", source, "trim", bit)
            row, column = slot_of(tile, element)
            slots[row, column] = Slot(row, column, device)
    dummies = 0
    for row in range(rows + 2):
        for column in range(columns * s + 2):
            if (row, column) not in slots:
                device = unit_device(plan, f"dummy{dummies}", "VSS", "VSS", "VSS", "dummy")
                slots[row, column] = Slot(row, column, device)
                dummies += 1
    return Floorplan(plan, rows + 2, columns * s + 2, slots)


def unit_device(plan, label, drain, gate, source, group, bit=None):
    return ArrayDevice(label, "nmos", drain, gate, source, "VSS", plan.unit.finger_um, plan.unit.length_um, 1, group, bit)


def switches(plan):
    """Per bit, the pass switch from MG to GB<i> and the pull-down from GB<i> to VSS, a device per finger."""
    found = []
    for bit in range(plan.bits):
        for group, size, gate, source in (("switch", plan.switch, f"TRIM{bit}", "MG"),
                                          ("pulldown", plan.pulldown, f"TRIMB{bit}", "VSS")):
            for finger in range(size.fingers):
                found.append(ArrayDevice(f"{group}{bit}_{finger}", "nmos", f"GB{bit}", gate, source, "VSS",
                                         size.finger_um, size.length_um, 1, group, bit))
    return found


def devices(bits, second=None, b=None, gain=None):
    """Every device of the cell with its group, the units in grid order, then the switches."""
    found = floorplan(plan(bits, second, b, gain))
    return [found.slots[place].device for place in sorted(found.slots)] + switches(found.plan)


def centroids(found):
    """Each group's centroid offset from the grid's centre, in slots and rows."""
    sums = {}
    for (row, column), slot in found.slots.items():
        label = slot.device.label
        if slot.device.group == "dummy":
            continue
        x, y, n = sums.get(label, (0.0, 0.0, 0))
        sums[label] = x + column, y + row, n + 1
    middle = ((found.columns - 1) / 2, (found.rows - 1) / 2)
    return {label: (x / n - middle[0], y / n - middle[1]) for label, (x, y, n) in sums.items()}


# NETLIST
def netlist(bits, second=None, b=None, gain=None):
    bits = plan(bits, second, b, gain).bits
    cell = name(bits)
    lines = [f".subckt {cell} {' '.join(ports(bits))}"]
    lines += [f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} sg13_lv_nmos "
              f"w={device.finger_um:g}u l={device.length_um:g}u ng=1" for device in devices(bits, second, b, gain)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def write(bits, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(bits))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.cells.array",
                                     description="Write the B array's netlist or layout for a bit count.")
    parser.add_argument("view", choices=("netlist", "layout"))
    parser.add_argument("bits", type=int)
    parser.add_argument("path", type=Path)
    parser.add_argument("--report", type=Path, help="compile report of the layout (default build/array/b_array_N.txt)")
    arguments = parser.parse_args(argv)
    from sokbern.cells import array_layout
    try:
        if arguments.view == "netlist":
            write(arguments.bits, arguments.path)
        else:
            report = arguments.report or Path("build/array") / f"{name(arguments.bits)}.txt"
            print(array_layout.build(arguments.bits, arguments.path, report), end="")
    except (ArrayError, array_layout.LayoutError) as error:
        print(f"b array: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # Run the imported module's main, whose ArrayError is the one that the tiler raises; this copy's is another class.
    from sokbern.cells import array

    sys.exit(array.main())
