import argparse
import math
import sys
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

from sokbern import kit, sizing
from sokbern.cells.th_stage import Device

BITS = (2, 3, 4, 5)
UNIT_FINGER_UM = (0.4, 1.0)
# A memory unit may be narrower than the others, down to the least active that holds one contact.
MEMORY_FINGER_UM = (0.3, 1.0)
UNIT_LENGTH_UM = (0.13, 2.0)
SERIES = (1, 2, 3)
FINGER_MAX_UM = 10.0

# Rough pitches for choosing the grid's width: a column is W plus 0.22 um, a row 2 x 0.34 um plus L plus 0.21 um,
# a tie band 0.51 um, and the side channels and the switches add about 3 and 6 um.
COLUMN_GAP_UM = 0.22
ROW_EXTRA_UM = 0.89
TIE_UM = 0.51
SIDE_UM = 3.0
SWITCHES_UM = 6.0
REACH_RANGE = range(3, 61)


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
    memory: sizing.Size = None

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
    # The memory's units are stage 2's memory transistor, which the sizing gives as N fingers of the unit.
    drawn = second.get("sizes", {}).get("memory", unit)
    memory = checked_size(sizing.Size("memory", "nmos", drawn.finger_um, drawn.length_um, 1), "memory", MEMORY_FINGER_UM)
    if memory.length_um != unit.length_um:
        raise ArrayError(f"the memory's L of {memory.length_um:g} um differs from the unit's {unit.length_um:g} um")
    return Plan(bits, units, fixed, series, unit, switch, pulldown, b, gain, memory)


# FLOORPLAN
@dataclass(frozen=True)
class Slot:
    """One unit device's place: row and column of the whole grid, dummy rows and columns included."""

    row: int
    column: int
    device: ArrayDevice


@dataclass
class Floorplan:
    """The grid of unit slots. Every row is a line of gate poly broken into runs by empty slots, and each run
    has one gate net. The centre column is the spine, where the gate heads of both half rows meet; drains leave
    at the outer ends. ties holds the rows that have a substrate tie band below them."""

    plan: Plan
    rows: int
    columns: int
    slots: dict
    ties: frozenset
    reach: int

    @property
    def spine(self):
        return (self.columns - 1) // 2

    @property
    def core(self):
        """Rows and columns inside the dummy rows and columns."""
        return self.rows - 2, self.columns - 2

    def device(self, row, column):
        slot = self.slots.get((row, column))
        return slot.device if slot else None


def balanced(count, most):
    """Lengths of the fewest runs of at most `most` that hold count, as even as they can be."""
    if count <= 0:
        return []
    runs = -(-count // most)
    return [count // runs + (index < count % runs) for index in range(runs)]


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


def half_row(reach, content):
    """Columns from the outer edge to the spine of one half row: the edge dummy, empty slots, then the run."""
    if content is None:
        return ["dummy"] + [None] * (reach + 1)
    group, length = content
    return ["dummy"] + [None] * (reach + 1 - length) + [group] * length


def arrangement(plan, reach):
    """The rows of the core, bottom up, as lists of column contents, and the index of the first row of each layer.
    Layers below the centre hold a band of trim chains or s half rows of memory or fixed units on each side; the
    layers above are their images under a half turn, so that every group's centroid is the grid's centre."""
    s, m = plan.series, reach + 2
    width = 2 * m + 1
    counts = {"memory": plan.units, "fixed": plan.fixed}
    chains = {bit: plan.chains(bit) for bit in range(plan.bits)}
    centre = []
    # CENTRE
    if s % 2:
        first = m - (s - 1) // 2
        if first < 2:
            return None
        row = ["dummy"] + [None] * (first - 1) + [("trim", 0)] * s + [None] * (width - first - s - 1) + ["dummy"]
        centre = [list(row) for _ in range(s)]
        chains[0] = 0
    elif odd := [group for group, count in counts.items() if count % 2]:
        group = odd[0]
        length = min(width - 4, counts[group] - (counts[group] + 1) % 2)
        if length < 1:
            return None
        pad = (width - length - 2) // 2
        centre = [["dummy"] + [None] * pad + [group] * length + [None] * pad + ["dummy"]]
        counts[group] -= length
    extra = [group for group, count in counts.items() if count % 2]

    # LOWER HALF
    bands = [("band", bit, count) for bit in sorted(chains) for count in balanced(chains[bit] // 2, reach)]
    halves = {group: balanced(count // 2, reach) for group, count in counts.items()}
    order = spread_evenly({group: len(lengths) for group, lengths in halves.items() if lengths})
    taken = dict.fromkeys(halves, 0)
    rows = []
    for group in order:
        rows.append((group, halves[group][taken[group]]))
        taken[group] += 1
    blocks = [("mg", rows[index:index + s] + [None] * (s - len(rows[index:index + s]))) for index in range(0, len(rows), s)]
    sides = []
    for kind in spread_evenly({"band": len(bands), "mg": len(blocks)}):
        sides.append(bands.pop(0) if kind == "band" else blocks.pop(0))
    if len(sides) % 2:
        sides.append(("mg", [None] * s))
    layers = [(sides[index], sides[index + 1]) for index in range(0, len(sides), 2)]

    def side_rows(side):
        if side[0] == "band":
            _, bit, count = side
            return [half_row(reach, (("trim", bit), count)) for _ in range(s)]
        return [half_row(reach, content) for content in side[1]]

    def join(left, right):
        return [list(a) + [None] + list(reversed(b)) for a, b in zip(left, right)]

    # The lower layers run from the centre outward; an image keeps a band's element order but turns the rows of
    # memory and fixed units upside down with the rest.
    lower, upper = [], []
    for left, right in layers:
        lower.insert(0, join(side_rows(left), side_rows(right)))
        turned_left = side_rows(right) if right[0] == "band" else list(reversed(side_rows(right)))
        turned_right = side_rows(left) if left[0] == "band" else list(reversed(side_rows(left)))
        upper.append(join(turned_left, turned_right))
    # A group of odd count that found no centre takes one more unit beside the spine in the layer nearest it.
    for group in extra:
        for layer in reversed(lower):
            row = next((row for row in layer if row[m - 1] == group and row[:m].count(group) < reach), None)
            if row:
                row[m - row[:m].count(group) - 1] = group
                break
        else:
            return None
    stack = lower + ([centre] if centre else []) + upper
    core, starts = [], []
    for layer in stack:
        starts.append(len(core))
        core.extend(layer)
    return core, starts


def estimate(plan, reach, arranged):
    core, starts = arranged
    width = (2 * reach + 5) * (plan.unit.finger_um + COLUMN_GAP_UM) + 2 * SIDE_UM
    height = (len(core) + 2) * (plan.unit.length_um + ROW_EXTRA_UM) + (len(starts) + 1) * TIE_UM + SWITCHES_UM
    return width * height * max(1.0, width / height / 1.5, height / width / 1.5)


def floorplan(plan, reach=None):
    """Every unit of the array in common centroid: the reach (units in a half row) that gives the least area."""
    tried = [(reach, arrangement(plan, reach))] if reach else [(each, arrangement(plan, each)) for each in REACH_RANGE]
    tried = [(each, found) for each, found in tried if found]
    if not tried:
        raise ArrayError("no grid holds the array")
    reach, (core, starts) = min(tried, key=lambda pair: estimate(plan, *pair))
    width = 2 * reach + 5
    grid = [["dummy"] * width] + core + [["dummy"] * width]
    ties = frozenset([start + 1 for start in starts] + [len(grid) - 1])

    # DEVICES
    s = plan.series
    slots, numbers = {}, {"memory": 0, "fixed": 0, "dummy": 0}
    chain = {bit: 0 for bit in range(plan.bits)}
    for column in range(width):
        row = 0
        while row < len(grid):
            content = grid[row][column]
            if isinstance(content, tuple):
                bit = content[1]
                unit, branch = divmod(chain[bit], s)
                chain[bit] += 1
                tag = f"{bit}_{unit}_{branch}"
                for element in range(s):
                    source = "VSS" if element == 0 else f"t{tag}_{element - 1}"
                    drain = "OD" if element == s - 1 else f"t{tag}_{element}"
                    device = unit_device(plan, f"trim{tag}_{element}", drain, f"GB{bit}", source, "trim", bit)
                    slots[row + element, column] = Slot(row + element, column, device)
                row += s
                continue
            if content is not None:
                net = {"memory": ("MD", "MG", "VSS"), "fixed": ("OD", "MG", "VSS"), "dummy": ("VSS", "VSS", "VSS")}[content]
                device = unit_device(plan, f"{content}{numbers[content]}", *net, content)
                numbers[content] += 1
                slots[row, column] = Slot(row, column, device)
            row += 1
    if numbers["memory"] != plan.units or numbers["fixed"] != plan.fixed or any(
            chain[bit] != plan.chains(bit) for bit in chain):
        raise ArrayError("the grid does not hold every unit")
    return Floorplan(plan, len(grid), width, slots, ties, reach)


def unit_device(plan, label, drain, gate, source, group, bit=None):
    size = plan.memory if group == "memory" and plan.memory else plan.unit
    return ArrayDevice(label, "nmos", drain, gate, source, "VSS", size.finger_um, size.length_um, 1, group, bit)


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


# EXTRACTED WIRING
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    """A SPICE value such as 2.27e-13 or 0.23f, in farads."""
    number = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    scale = 1.0
    if number and number[-1] in SCALES:
        number, scale = number[:-1], SCALES[number[-1]]
    value = float(number) * scale
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


def wiring(bits, folder=kit.ROOT / "build" / "extracted"):
    """The extracted wiring of each net of b_array_BITS in farads: every C card that touches the net, coupling to
    other nets included. Net names are upper case, so that Magic's gb4 and the port GB4 are one."""
    bits = whole(bits, "bits", BITS[0], BITS[-1])
    return extracted_wiring(name(bits), folder)


def extracted_wiring(cell, folder=kit.ROOT / "build" / "extracted", error=ArrayError):
    """The same for any cell that signoff has extracted, refused with the given error."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise error(f"there is no extracted netlist {path}; run signoff extract signoff/sokbern.toml {cell}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith(f"* {cell}, extracted by"):
        raise error(f"{path} is not signoff's extraction of {cell}")
    if not any(line.split()[:2] == [".subckt", cell] for line in lines if line.strip()) or \
            not any(line.split()[:2] == [".ends", cell] for line in lines if line.strip()):
        raise error(f"{path} holds no whole subcircuit {cell}")
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        try:
            if len(words) != 4:
                raise ValueError(line)
            value = farads(words[3])
        except ValueError:
            raise error(f"{path}, line {number}: {line.strip()!r} is no capacitor card") from None
        for net in {words[1].upper(), words[2].upper()}:
            found[net] = found.get(net, 0.0) + value
    if not found:
        raise error(f"{path} holds no capacitor card")
    return found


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
