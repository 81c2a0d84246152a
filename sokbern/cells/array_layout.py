from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import array
from .layout import (ACTIV, CONTACT, CONTACT_IN_ACTIV, CONTACT_IN_POLY, END_DIFFUSION, GATE_ENDCAP, GATPOLY, METAL1,
                     METAL1_TEXT, METAL2, METAL2_MIN_AREA, METAL2_WIDTH, METAL3, METAL_ENDCAP, POLY_SPACE, PSD,
                     PSD_OVER_TIE, RING_CLEARANCE, TIE_METAL_INSET, TIE_WIDTH, VIA1_SIZE, Canvas, LayoutError,
                     Transistor, on_grid, pack_tracks, sides, spread, tie_ring, to_nm, up_to_grid, via2)

# UNIT GEOMETRY (nm)
ISLAND_GAP = 210
# A gate head's contact stands this far from its island, so that the Metal1 bar around it clears the island's
# strips corner to corner.
HEAD_OFFSET = 200
HEAD_REACH = HEAD_OFFSET + CONTACT + CONTACT_IN_POLY
# An empty slot holds the heads of the runs on both its sides.
SLOT_CLEAR = 2 * HEAD_REACH + POLY_SPACE
POLY_PAD = CONTACT + 2 * CONTACT_IN_POLY
CONTACT_ROW = CONTACT_IN_ACTIV + CONTACT // 2
# The head stubs run 0.21 um above and below the gate line, one level for each side of the spine.
LEVEL = 210
BAR = VIA1_SIZE + 20
VIA_CAP = VIA1_SIZE // 2 + METAL_ENDCAP
# The diffusion of a short unit is lengthened so that its drain's Metal2 clears the gate's head and its rows
# leave room for two head levels.
DRAIN_CLEAR = 540
ROW_LEAST = 1050
TIE_GAP = 2 * ISLAND_GAP + TIE_WIDTH
SHORTEST_M2 = up_to_grid(-(-METAL2_MIN_AREA // METAL2_WIDTH))

# CHANNELS (nm)
# Gate tracks stand 0.64 um apart, and away from the drains' tracks at the sides, to keep their coupling low.
SPINE_PITCH = 840
SIDE_GAP = 640
SIDE_PITCH = 840
TRACK = 240
CHANNEL_PITCH = 840
CHANNEL_GAP = 600
TRACK_GAP = 300
TRACK_MIN_LENGTH = 600
SWITCH_GAP = 300
SPINE_CLEAR = 600
RING_GAP = 400


# UNIT
@dataclass(frozen=True)
class Unit:
    """One unit turned a quarter: W across, the gate line along the row, source contacts below and drain above."""

    finger: int
    length: int

    @property
    def end(self):
        return max(END_DIFFUSION, up_to_grid(DRAIN_CLEAR - self.length // 2), up_to_grid(-(-(ROW_LEAST - self.length) // 2)))

    @property
    def height(self):
        return 2 * self.end + self.length

    @property
    def gap(self):
        return max(ISLAND_GAP, up_to_grid(-(-(SLOT_CLEAR - self.finger) // 2)))

    @property
    def pitch(self):
        return self.finger + self.gap

    @property
    def gate_y(self):
        return self.end + on_grid(self.length // 2)

    @property
    def levels(self):
        return {"source": CONTACT_ROW, "drain": self.height - CONTACT_ROW}

    @property
    def contacts(self):
        return spread(CONTACT_IN_ACTIV, self.finger - CONTACT_IN_ACTIV)


# ROWS
def runs(found, row):
    """Maximal runs of devices in a row between empty slots, as (first, last) columns."""
    found_runs, start = [], None
    for column in range(found.columns + 1):
        here = column < found.columns and (row, column) in found.slots
        if here and start is None:
            start = column
        if not here and start is not None:
            found_runs.append((start, column - 1))
            start = None
    return found_runs


@dataclass
class Head:
    net: str
    column: int
    side: str
    x: int = 0
    y: int = 0


@dataclass
class Row:
    index: int
    y: int
    heads: list = field(default_factory=list)
    exits: list = field(default_factory=list)


def plan_heads(found, row):
    """Each run's gate head: a dummy run's at its outer ends, any other run's in the empty slot on its spine side.
    A run's drain leaves through its other slot."""
    heads, exits, last_column = [], {}, found.columns - 1
    for first, last in runs(found, row.index):
        gates = {found.device(row.index, column).gate for column in range(first, last + 1)}
        if len(gates) != 1:
            raise LayoutError(f"row {row.index}, columns {first} to {last}: one gate line carries {sorted(gates)}")
        gate = gates.pop()
        if gate == "VSS":
            if first == 0:
                heads.append(Head(gate, first, "outer left"))
            if last == last_column:
                heads.append(Head(gate, last, "outer right"))
            if first != 0 and last != last_column:
                raise LayoutError(f"row {row.index}: the dummy run at columns {first} to {last} reaches no edge")
            continue
        if first < 2 or last > last_column - 2:
            raise LayoutError(f"row {row.index}: the run at columns {first} to {last} has no slot for its head")
        left = abs(first - 1 - found.spine) <= abs(last + 1 - found.spine)
        heads.append(Head(gate, first, "left") if left else Head(gate, last, "right"))
        exits[first, last] = "right" if left else "left"
    return heads, exits


# DRAWING
class Tiler:
    def __init__(self, found, unit, canvas, base):
        self.found, self.unit, self.canvas = found, unit, canvas
        self.xs = [column * unit.pitch for column in range(found.columns)]
        ys = [base]
        for index in range(1, found.rows):
            ys.append(ys[-1] + unit.height + (TIE_GAP if index in found.ties else ISLAND_GAP))
        self.rows = [Row(index, y) for index, y in enumerate(ys)]
        self.stubs, self.hops, self.labels = [], {}, {}

    @property
    def left_edge(self):
        return self.xs[0]

    @property
    def right_edge(self):
        return self.xs[-1] + self.unit.finger

    def head_x(self, column, side):
        """Centre of the head's contact beside the island at column, on the given side of it."""
        offset = HEAD_OFFSET + CONTACT // 2
        return self.xs[column] - offset if "left" in side else self.xs[column] + self.unit.finger + offset

    def draw_row(self, row):
        found, unit, canvas = self.found, self.unit, self.canvas
        y0, w = row.y, unit.finger
        for (index, column), slot in found.slots.items():
            if index != row.index:
                continue
            x = self.xs[column]
            finger = to_nm(slot.device.finger_um)
            canvas.box(ACTIV, x, y0, x + finger, y0 + unit.height)
            for level in unit.levels.values():
                for left in (unit.contacts if finger == w else spread(CONTACT_IN_ACTIV, finger - CONTACT_IN_ACTIV)):
                    canvas.contact(x + left, y0 + level - CONTACT // 2)
        heads, exits = plan_heads(found, row)
        row.heads = heads

        # GATE LINES
        poly_low, poly_high = y0 + unit.end, y0 + unit.end + unit.length
        for first, last in runs(found, row.index):
            left = self.xs[first] - GATE_ENDCAP
            right = self.xs[last] + w + GATE_ENDCAP
            for head in heads:
                if head.column == first and "left" in head.side:
                    left = self.xs[first] - HEAD_REACH
                if head.column == last and "right" in head.side:
                    right = self.xs[last] + w + HEAD_REACH
            canvas.box(GATPOLY, left, poly_low, right, poly_high)
        gate = y0 + unit.gate_y
        for head in heads:
            head.x = self.head_x(head.column, head.side)
            canvas.contact(head.x - CONTACT // 2, gate - CONTACT // 2)
            if unit.length < POLY_PAD:
                canvas.box(GATPOLY, head.x - POLY_PAD // 2, gate - POLY_PAD // 2, head.x + POLY_PAD // 2, gate + POLY_PAD // 2)
            if head.side.startswith("outer"):
                levels = unit.levels
                canvas.box(METAL1, head.x - BAR // 2, y0 + levels["source"] - CONTACT // 2,
                           head.x + BAR // 2, y0 + levels["drain"] + CONTACT // 2)
                continue
            # A run right of its slot takes the lower level, one left of it the upper.
            head.y = gate - LEVEL if head.side == "left" else gate + LEVEL
            low, high = sorted((gate, head.y))
            canvas.box(METAL1, head.x - BAR // 2, low - CONTACT // 2 - METAL_ENDCAP if low == gate else low - VIA_CAP,
                       head.x + BAR // 2, high + CONTACT // 2 + METAL_ENDCAP if high == gate else high + VIA_CAP)
            canvas.via1(head.x, head.y)
            self.stubs.append(head)
        crowded = {head.column - 1 if head.side == "left" else head.column + 1 for head in heads if not head.side.startswith("outer")}

        # STRIPS
        for level_name, level in unit.levels.items():
            segments = []
            for column in range(found.columns):
                device = found.device(row.index, column)
                if device is None:
                    continue
                net = device.source if level_name == "source" else device.drain
                if net.startswith("t"):
                    continue
                gap = range(segments[-1][2] + 1, column) if segments else ()
                if segments and segments[-1][0] == net and not crowded.intersection(gap) and all(
                        found.device(row.index, each) is None for each in gap):
                    segments[-1][2] = column
                else:
                    segments.append([net, column, column])
            for net, first, last in segments:
                left = self.xs[first] + unit.contacts[0] - METAL_ENDCAP
                right = self.xs[last] + unit.contacts[-1] + CONTACT + METAL_ENDCAP
                y = y0 + level
                if net == "VSS":
                    if first != 0 and last != found.columns - 1:
                        raise LayoutError(f"row {row.index}: the VSS strip at columns {first} to {last} reaches no edge")
                    if first == 0:
                        left = self.head_x(0, "outer left") - BAR // 2
                    if last == found.columns - 1:
                        right = self.head_x(last, "outer right") + BAR // 2
                else:
                    side = next((exits[key] for key in exits if key[0] <= first <= key[1] or key[0] <= last <= key[1]), None)
                    if side is None:
                        raise LayoutError(f"row {row.index}: the {net} strip at columns {first} to {last} has no way out")
                    column = first if side == "left" else last
                    if (column - 1 if side == "left" else column + 1) in crowded:
                        raise LayoutError(f"row {row.index}: the {net} strip leaves through a slot that holds a head")
                    x = self.head_x(column, side)
                    canvas.box(METAL1, x - VIA_CAP, y - BAR // 2, x + VIA_CAP, y + BAR // 2)
                    canvas.via1(x, y)
                    left, right = min(left, x), max(right, x)
                    self.hops.setdefault((side, net), []).append((x, y))
                    self.labels.setdefault(net, (on_grid((left + right) // 2), y))
                canvas.box(METAL1, left, y - CONTACT // 2, right, y + CONTACT // 2)

        # CHAIN NODES
        upper = row.index + 1
        if upper < found.rows:
            for column in range(found.columns):
                below, above = found.device(row.index, column), found.device(upper, column)
                if below and above and below.drain == above.source and below.drain.startswith("t"):
                    x = self.xs[column]
                    top = self.rows[upper].y + unit.levels["source"] + CONTACT // 2 + METAL_ENDCAP
                    canvas.box(METAL1, x + unit.contacts[0] - METAL_ENDCAP, y0 + unit.levels["drain"] - CONTACT // 2 - METAL_ENDCAP,
                               x + unit.contacts[-1] + CONTACT + METAL_ENDCAP, top)


def metal2(canvas, x1, x2, y):
    """A horizontal Metal2 line between two via centres, at least its least area long."""
    left, right = min(x1, x2) - VIA_CAP, max(x1, x2) + VIA_CAP
    if right - left < SHORTEST_M2:
        grow = up_to_grid(-(-(SHORTEST_M2 - (right - left)) // 2))
        left, right = left - grow, right + grow
    canvas.box(METAL2, left, y - METAL2_WIDTH // 2, right, y + METAL2_WIDTH // 2)


def metal3(canvas, x, low, high):
    canvas.box(METAL3, x - METAL2_WIDTH // 2, low - VIA_CAP, x + METAL2_WIDTH // 2, high + VIA_CAP)


# SWITCH CHANNEL
def pack(spans):
    """Left-edge track assignment of the spans {net: (left, right)}."""
    return pack_tracks(spans, sorted(spans, key=lambda net: (spans[net][0], net)), TRACK_GAP)


def span(xs):
    left, right = min(xs) - VIA_CAP, max(xs) + VIA_CAP
    if right - left < TRACK_MIN_LENGTH:
        grow = up_to_grid(-(-(TRACK_MIN_LENGTH - (right - left)) // 2))
        left, right = left - grow, right + grow
    return left, right


def switch_transistors(plan):
    parts = []
    for bit in range(plan.bits):
        for group, size, gate, source in (("switch", plan.switch, f"TRIM{bit}", "MG"),
                                          ("pulldown", plan.pulldown, f"TRIMB{bit}", "VSS")):
            parts.append(Transistor(f"{group}{bit}", "nmos", f"GB{bit}", gate, source, to_nm(size.finger_um),
                                    to_nm(size.length_um), size.fingers, source_riser=source != "VSS"))
    return parts


def gate_tracks(found, unit):
    """The x of each gate net's track beside the spine. A head's stub must end clear of the drain via at the
    other end of its run, so the nets with the shortest runs take the places nearest the spine."""
    xs = [column * unit.pitch for column in range(found.columns)]
    offset = HEAD_OFFSET + CONTACT // 2

    def head_x(column, side):
        return xs[column] - offset if "left" in side else xs[column] + unit.finger + offset

    # A short stub is lengthened at both ends to Metal2's least area, which the clearance allows for.
    clear = 2 * VIA_CAP + ISLAND_GAP + (SHORTEST_M2 - 2 * VIA_CAP) // 2
    bounds = {}
    for row in range(found.rows):
        heads, exits = plan_heads(found, Row(row, 0))
        vias = [head_x(first, "left") if side == "left" else head_x(last, "right") for (first, last), side in exits.items()]
        # Only the head of a run left of its slot has its stub on the upper level, near the drains' Metal2.
        for head in heads:
            if head.side != "right":
                continue
            bound = bounds.setdefault(head.net, [-10 ** 9, 10 ** 9])
            x = head_x(head.column, head.side)
            for via in vias:
                if via < x:
                    bound[0] = max(bound[0], via + clear)
                else:
                    bound[1] = min(bound[1], via - clear)
    nets = ["MG", *(f"GB{bit}" for bit in range(found.plan.bits))]
    for net in nets:
        bounds.setdefault(net, [-10 ** 9, 10 ** 9])
    spine = xs[found.spine] + unit.finger // 2
    places = sorted((spine + (2 * index - (len(nets) - 1)) * SPINE_PITCH // 2 for index in range(len(nets))),
                    key=lambda x: (abs(x - spine), x))
    chosen = {}
    for net in sorted(nets, key=lambda net: (bounds[net][1] - bounds[net][0], net)):
        low, high = bounds[net]
        place = next((x for x in places if low <= x <= high), None)
        if place is None:
            raise LayoutError(f"no track beside the spine lets every head of {net} reach it clear of its drain vias")
        places.remove(place)
        chosen[net] = place
    return chosen


# CELL
@dataclass
class Drawn:
    canvas: Canvas
    floorplan: array.Floorplan
    unit: Unit
    height: int
    places: dict
    centre: tuple
    size: tuple
    ring: dict


def draw(bits, second=None, b=None, gain=None):
    found = array.floorplan(array.plan(bits, second, b, gain))
    plan = found.plan
    unit = Unit(to_nm(plan.unit.finger_um), to_nm(plan.unit.length_um))
    canvas = Canvas(array.name(bits))
    xs = [column * unit.pitch for column in range(found.columns)]
    track_x = gate_tracks(found, unit)
    nets = sorted(track_x, key=track_x.get)
    band = (min(track_x.values()) - SPINE_CLEAR, max(track_x.values()) + SPINE_CLEAR)

    # SWITCHES
    switches = switch_transistors(plan)
    left = xs[0]
    for each in switches:
        width = each.local_box().width()
        if left < band[1] and left + width > band[0]:
            left = band[1]
        each.place(left, 0)
        left = each.box().right + SWITCH_GAP
        each.draw(canvas)
    switch_top = max(each.box().top for each in switches)
    risers = [riser for each in switches for riser in each.risers]
    spans = {}
    for riser in risers:
        spans.setdefault(riser.net, []).append(riser.x)
    for net in nets:
        spans.setdefault(net, []).append(track_x[net])
    chosen = pack({net: span(places) for net, places in spans.items()})
    channel = switch_top + RING_CLEARANCE + TRACK // 2
    track_y = {net: channel + index * CHANNEL_PITCH for net, index in chosen.items()}
    centres = {}
    for net, places in spans.items():
        y = track_y[net]
        low, high = span(places)
        canvas.box(METAL1, low, y - TRACK // 2, high, y + TRACK // 2)
        centres[net] = on_grid((low + high) // 2), y
    for riser in risers:
        y = track_y[riser.net]
        canvas.via1(riser.x, y)
        canvas.box(METAL2, riser.x - METAL2_WIDTH // 2, riser.bottom, riser.x + METAL2_WIDTH // 2,
                   max(y + VIA_CAP, riser.bottom + SHORTEST_M2))
    for net in nets:
        x, y = track_x[net], track_y[net]
        canvas.via1(x, y)
        canvas.box(METAL2, x - METAL2_WIDTH // 2, y - VIA_CAP, x + METAL2_WIDTH // 2, y - VIA_CAP + SHORTEST_M2)
        via2(canvas, x, y)

    # ROWS
    base = max(track_y.values()) + TRACK // 2 + CHANNEL_GAP
    tiler = Tiler(found, unit, canvas, base)
    for row in tiler.rows:
        tiler.draw_row(row)
    places = {}
    for (index, column), slot in found.slots.items():
        y = tiler.rows[index].y
        centre = db.Box(xs[column], y + unit.end, xs[column] + unit.finger, y + unit.end + unit.length).center()
        places[slot.device.name] = (centre.x, centre.y)

    # GATE TRACKS
    reached = {net: [track_y[net]] for net in nets}
    for head in tiler.stubs:
        if head.net not in track_x:
            raise LayoutError(f"the gate net {head.net} has no track")
        metal2(canvas, head.x, track_x[head.net], head.y)
        via2(canvas, track_x[head.net], head.y)
        reached[head.net].append(head.y)
    for net, heights in reached.items():
        metal3(canvas, track_x[net], min(heights), max(heights))

    # DRAIN TRACKS
    inner_left, inner_right = tiler.left_edge - HEAD_REACH - SIDE_GAP, tiler.right_edge + HEAD_REACH + SIDE_GAP
    side_x = {}
    for index, net in enumerate(("OD", "MD")):
        side_x["left", net] = inner_left - METAL2_WIDTH // 2 - index * SIDE_PITCH
        side_x["right", net] = inner_right + METAL2_WIDTH // 2 + index * SIDE_PITCH
    top = tiler.rows[-1].y + unit.height + CHANNEL_GAP
    for index, net in enumerate(("MD", "OD")):
        join = top + METAL2_WIDTH // 2 + index * SIDE_PITCH
        for side in ("left", "right"):
            x = side_x[side, net]
            heights = [join]
            for hop_x, y in tiler.hops.get((side, net), []):
                metal2(canvas, hop_x, x, y)
                via2(canvas, x, y)
                heights.append(y)
            metal3(canvas, x, min(heights), max(heights))
            via2(canvas, x, join)
        metal2(canvas, side_x["left", net], side_x["right", net], join)

    # TIES
    tie_left, tie_right = tiler.left_edge - HEAD_REACH, tiler.right_edge + HEAD_REACH
    tie_rows = []
    for index in sorted(found.ties):
        bottom = tiler.rows[index].y - ISLAND_GAP - TIE_WIDTH
        canvas.box(ACTIV, tie_left, bottom, tie_right, bottom + TIE_WIDTH)
        canvas.box(PSD, tie_left - PSD_OVER_TIE, bottom - PSD_OVER_TIE, tie_right + PSD_OVER_TIE, bottom + TIE_WIDTH + PSD_OVER_TIE)
        for x in spread(tie_left + CONTACT_IN_ACTIV, tie_right - CONTACT_IN_ACTIV):
            canvas.contact(x, bottom + CONTACT_IN_ACTIV)
        tie_rows.append(bottom + CONTACT_IN_ACTIV)

    # RING
    content = canvas.cell.bbox()
    inner = content.enlarged(RING_GAP, RING_GAP)
    outer = tie_ring(canvas, inner, PSD, segmented=True)
    rail_left, rail_right = inner.left - TIE_WIDTH // 2, inner.right + TIE_WIDTH // 2
    for bottom in tie_rows:
        canvas.box(METAL1, rail_left, bottom, rail_right, bottom + CONTACT)
    source = unit.levels["source"]
    for row in tiler.rows:
        y = row.y + source
        canvas.box(METAL1, rail_left, y - CONTACT // 2, tiler.head_x(0, "outer left"), y + CONTACT // 2)
        canvas.box(METAL1, tiler.head_x(found.columns - 1, "outer right"), y - CONTACT // 2, rail_right, y + CONTACT // 2)
    for each in switches:
        if not each.source_riser:
            each.tie_down(canvas, inner.bottom - TIE_WIDTH // 2)

    # LABELS
    centres.update(tiler.labels)
    centres["VSS"] = on_grid((outer.left + outer.right) // 2), outer.bottom + TIE_WIDTH // 2
    for port in array.ports(bits):
        if port not in centres:
            raise LayoutError(f"the port {port} reaches no device")
        canvas.text(METAL1_TEXT, port, *centres[port])

    first_row, last_row = tiler.rows[0].y, tiler.rows[-1].y
    middle = ((xs[0] + xs[-1] + unit.finger) / 2, (first_row + last_row) / 2 + unit.end + unit.length / 2)
    box = canvas.cell.bbox()
    shift = db.Vector(-box.left, -box.bottom)
    canvas.move_to_origin()
    places = {name: (x + shift.x, y + shift.y) for name, (x, y) in places.items()}
    middle = (middle[0] + shift.x, middle[1] + shift.y)
    ring = {side: each.moved(shift) for side, each in sides(outer, inner).items()}
    return Drawn(canvas, found, unit, unit.height + ISLAND_GAP, places, middle, (box.width(), box.height()), ring)


# COMPILE REPORT
def centroids(drawn):
    """Each group's centroid offset from the array's centre in um, x and y, from the drawn gate centres."""
    sums = {}
    for (row, column), slot in drawn.floorplan.slots.items():
        if slot.device.group == "dummy":
            continue
        x, y = drawn.places[slot.device.name]
        sx, sy, n = sums.get(slot.device.label, (0, 0, 0))
        sums[slot.device.label] = sx + x, sy + y, n + 1
    return {label: ((sx / n - drawn.centre[0]) / 1000, (sy / n - drawn.centre[1]) / 1000, n)
            for label, (sx, sy, n) in sums.items()}


def report(drawn):
    found, plan = drawn.floorplan, drawn.floorplan.plan
    rows, columns = found.core
    empty = found.rows * found.columns - len(found.slots)
    lines = [f"{array.name(plan.bits)}: {plan.units} memory units, {plan.fixed} fixed units, "
             f"{2 ** plan.bits - 1} trim units of {plan.series} x {plan.series} devices, unit {plan.unit.finger_um:g}/"
             f"{plan.unit.length_um:g} um",
             f"grid {found.rows} rows x {found.columns} columns with the dummy rows and columns, core {rows} x {columns}, "
             f"{found.reach} units a half row, {empty} empty slots, pitch {drawn.unit.pitch / 1000:g} um x "
             f"{drawn.height / 1000:g} um, {len(found.ties)} tie bands",
             f"cell {drawn.size[0] / 1000:g} um x {drawn.size[1] / 1000:g} um = {drawn.size[0] * drawn.size[1] / 1e6:.0f} um2",
             f"dummies {sum(slot.device.group == 'dummy' for slot in found.slots.values())}",
             "", "| group | devices | centroid x (um) | centroid y (um) |", "|---|---|---|---|"]
    order = ["memory", "fixed"] + [f"trim {bit}" for bit in range(plan.bits)]
    values = centroids(drawn)
    for label in order:
        x, y, n = values[label]
        lines.append(f"| {label} | {n} | {x:+.4f} | {y:+.4f} |")
    return "\n".join(lines) + "\n"


def build(bits, path, report_path=None):
    drawn = draw(bits)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawn.canvas.write(path)
    text = report(drawn)
    if report_path:
        report_path = Path(report_path)
        report_path.parent.mkdir(parents=True, exist_ok=True)
        report_path.write_text(text)
    return text
