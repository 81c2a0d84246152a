from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import array
from .layout import (ACTIV, CONTACT, CONTACT_IN_ACTIV, CONTACT_IN_POLY, COLUMN, COLUMN_INSET, END_DIFFUSION,
                     GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_MIN_AREA, METAL2_WIDTH, METAL_ENDCAP, PSD,
                     PSD_OVER_TIE, PSD_TO_NFET_GATE, RING_CLEARANCE, TIE_METAL_INSET, TIE_WIDTH, VIA1_SIZE, Canvas,
                     LayoutError, Riser, Transistor, on_grid, sides, spread, tie_ring, to_nm, up_to_grid)

# FLOORPLAN (nm)
UNIT_GAP = 240
# The gate's poly head stands over the source column, where no Metal1 of the column reaches, so that the
# gate and drain risers of a slot lie half a slot apart in Metal2.
HEAD_POLY_BOTTOM = 140
HEAD_CONTACT = 210
PAD_TOP = 610
TRACK = 240
TRACK_PITCH = 420
TRACK_FLOOR = PAD_TOP + 200
TRACK_GAP = 300
TRACK_MIN_LENGTH = 600
CHANNEL_CLEARANCE = 220
# Each row has its substrate tie under its VSS rail, since the kit's LU.b wants a tie within 20 um of every NMOS.
TIE_TOP = -(PSD_TO_NFET_GATE + PSD_OVER_TIE)
TIE_BOTTOM = TIE_TOP - TIE_WIDTH
RAIL_BOTTOM = TIE_BOTTOM + TIE_METAL_INSET
# A tie's implant stays more than the 0.31 um pSD space (pSD.b) from the ring's, so that the two are never merged.
TIE_TO_RING = 400
SPINE_GAP = 600
SPINE_PITCH = METAL2_WIDTH + 210
SWITCH_GAP = 300
REACH = VIA1_SIZE // 2 + METAL_ENDCAP
SHORTEST_M2 = up_to_grid(-(-METAL2_MIN_AREA // METAL2_WIDTH))


# UNIT GEOMETRY
@dataclass(frozen=True)
class Unit:
    """One unit slot, relative to its Activ's lower left corner: source column left, drain column right."""

    finger: int
    length: int

    @property
    def activ_length(self):
        return 2 * END_DIFFUSION + self.length

    @property
    def pitch(self):
        return self.activ_length + UNIT_GAP

    @property
    def source_x(self):
        return CONTACT_IN_ACTIV + CONTACT // 2

    @property
    def drain_x(self):
        return self.activ_length - self.source_x

    @property
    def gate_centre(self):
        return END_DIFFUSION + self.length // 2, self.finger // 2

    @property
    def middle(self):
        return on_grid(self.finger // 2)

    @property
    def head_via(self):
        return self.source_x, self.finger + HEAD_CONTACT + CONTACT + VIA1_SIZE // 2

    def row_height(self, tracks):
        top = self.finger + TRACK_FLOOR + max(tracks, 1) * TRACK_PITCH - (TRACK_PITCH - TRACK)
        return top + CHANNEL_CLEARANCE - RAIL_BOTTOM

    def track_y(self, index):
        return self.finger + TRACK_FLOOR + TRACK // 2 + index * TRACK_PITCH

    def draw(self, canvas, x, y, device):
        """The device, its columns joined to the rail where they are on VSS; returns its risers."""
        w, length, a = self.finger, self.length, self.activ_length
        canvas.box(ACTIV, x, y, x + a, y + w)
        head_bottom = y + w + HEAD_POLY_BOTTOM
        head_top = y + w + HEAD_CONTACT + CONTACT + CONTACT_IN_POLY
        canvas.box(GATPOLY, x + END_DIFFUSION, y - 180, x + END_DIFFUSION + length, head_top)
        canvas.box(GATPOLY, x, head_bottom, x + END_DIFFUSION + length, head_top)
        canvas.contact(x + self.source_x - CONTACT // 2, y + w + HEAD_CONTACT)
        pad = canvas.box(METAL1, x + self.source_x - CONTACT // 2 - METAL_ENDCAP, y + w + HEAD_CONTACT - METAL_ENDCAP,
                         x + self.source_x + CONTACT // 2 + METAL_ENDCAP, y + w + PAD_TOP)
        half = COLUMN // 2
        for centre, net in ((self.source_x, device.source), (self.drain_x, device.drain)):
            for bottom in spread(CONTACT_IN_ACTIV, w - CONTACT_IN_ACTIV):
                canvas.contact(x + centre - CONTACT // 2, y + bottom)
            low = RAIL_BOTTOM if net == "VSS" else COLUMN_INSET
            canvas.box(METAL1, x + centre - half, y + low, x + centre + half, y + w - COLUMN_INSET)
        risers = []
        if device.gate == "VSS":
            canvas.box(METAL1, pad.left, y + w - COLUMN_INSET, pad.right, pad.bottom)
        else:
            vx, vy = self.head_via
            canvas.via1(x + vx, y + vy)
            risers.append(Riser(device.gate, x + vx, y + vy - REACH))
        if device.drain in ("MD", "OD"):
            canvas.via1(x + self.drain_x, y + self.middle)
            risers.append(Riser(device.drain, x + self.drain_x, y + self.middle - REACH))
        return risers

    def bridge(self, canvas, x, y):
        """Join this slot's drain column to the next slot's source column: a chain's inner node."""
        half = CONTACT // 2
        canvas.box(METAL1, x + self.drain_x, y + self.middle - half, x + self.pitch + self.source_x, y + self.middle + half)


# CHANNELS
def pack(spans):
    """Left-edge track assignment of the spans {net: (left, right)}."""
    tracks, chosen = [], {}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        left, right = spans[net]
        for index in range(len(tracks) + 1):
            if index == len(tracks):
                tracks.append([])
            if any(left < other_right + TRACK_GAP and other_left < right + TRACK_GAP for other_left, other_right in tracks[index]):
                continue
            tracks[index].append((left, right))
            chosen[net] = index
            break
    return chosen


def span(xs):
    left, right = min(xs) - REACH, max(xs) + REACH
    if right - left < TRACK_MIN_LENGTH:
        grow = up_to_grid(-(-(TRACK_MIN_LENGTH - (right - left)) // 2))
        left, right = left - grow, right + grow
    return left, right


def draw_tracks(canvas, risers, tracks, level, spines):
    """One Metal1 track a net at the given heights, the risers brought up to it in Metal2 and, for a net with
    a spine, the track run out to the spine; returns {net: track centre}."""
    pins = {}
    for riser in risers:
        pins.setdefault(riser.net, []).append(riser)
    centres = {}
    for net, found in pins.items():
        y = level(tracks[net])
        xs = [pin.x for pin in found] + ([spines[net]] if net in spines else [])
        left, right = span(xs)
        canvas.box(METAL1, left, y - TRACK // 2, right, y + TRACK // 2)
        centres[net] = on_grid((left + right) // 2), y
        for pin in found:
            canvas.via1(pin.x, y)
            canvas.box(METAL2, pin.x - METAL2_WIDTH // 2, pin.bottom, pin.x + METAL2_WIDTH // 2,
                       max(y + REACH, pin.bottom + SHORTEST_M2))
        if net in spines:
            canvas.via1(spines[net], y)
    return centres


# CELL
def switch_transistors(plan):
    parts = []
    for bit in range(plan.bits):
        for group, size, gate, source in (("switch", plan.switch, f"TRIM{bit}", "MG"),
                                          ("pulldown", plan.pulldown, f"TRIMB{bit}", "VSS")):
            parts.append(Transistor(f"{group}{bit}", "nmos", f"GB{bit}", gate, source, to_nm(size.finger_um),
                                    to_nm(size.length_um), size.fingers, source_riser=source != "VSS"))
    return parts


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
    nets = array.routed(bits)
    spines = {net: -SPINE_GAP - index * SPINE_PITCH for index, net in enumerate(nets)}

    # SWITCHES
    switches = switch_transistors(plan)
    base = max(RING_CLEARANCE - min(each.local_box().bottom for each in switches), PSD_TO_NFET_GATE + PSD_OVER_TIE)
    left = unit.pitch
    for each in switches:
        each.place(left, base)
        left = each.box().right + SWITCH_GAP
        each.draw(canvas)
    switch_top = max(each.box().top for each in switches)
    switch_risers = [riser for each in switches for riser in each.risers]
    spans = {}
    for riser in switch_risers:
        spans.setdefault(riser.net, []).append(riser.x)
    switch_tracks = pack({net: span(xs + ([spines[net]] if net in spines else [])) for net, xs in spans.items()})

    # ROWS
    tracks = max(len(nets), max(switch_tracks.values()) + 1)
    height = unit.row_height(tracks)
    first = switch_top + RING_CLEARANCE - RAIL_BOTTOM
    lowest_track = unit.track_y(0) + first
    if lowest_track - TRACK // 2 < switch_top + RING_CLEARANCE:
        raise LayoutError("the switch channel overlaps the switches")
    places, risers = {}, {}
    for (row, column), slot in found.slots.items():
        x, y = column * unit.pitch, first + row * height
        places[slot.device.name] = (x + unit.gate_centre[0], y + unit.gate_centre[1])
        risers.setdefault(row, []).extend(unit.draw(canvas, x, y, slot.device))
        nxt = found.slots.get((row, column + 1))
        if nxt and slot.device.drain == nxt.device.source and slot.device.drain.startswith("t"):
            unit.bridge(canvas, x, y)
    array_right = (found.columns - 1) * unit.pitch + unit.activ_length
    for row in range(found.rows):
        y = first + row * height
        canvas.box(ACTIV, 0, y + TIE_BOTTOM, array_right, y + TIE_TOP)
        canvas.box(PSD, -PSD_OVER_TIE, y + TIE_BOTTOM - PSD_OVER_TIE, array_right + PSD_OVER_TIE, y + TIE_TOP + PSD_OVER_TIE)
        for x in spread(CONTACT_IN_ACTIV, array_right - CONTACT_IN_ACTIV):
            canvas.contact(x, y + TIE_BOTTOM + CONTACT_IN_ACTIV)

    # CHANNELS
    centres = {}
    landings = {net: [] for net in nets}
    bottom_row = first
    channel = draw_tracks(canvas, switch_risers, switch_tracks, lambda index: unit.track_y(index) + bottom_row, spines)
    centres.update(channel)
    for net in channel:
        if net in spines:
            landings[net].append(channel[net][1])
    for row, found_risers in sorted(risers.items()):
        y = first + row * height
        order = {net: index for index, net in enumerate(nets)}
        channel = draw_tracks(canvas, found_risers, order, lambda index: unit.track_y(index) + y, spines)
        for net, place in channel.items():
            centres.setdefault(net, place)
            landings[net].append(place[1])
    for net, heights in landings.items():
        if heights:
            x = spines[net]
            canvas.box(METAL2, x - METAL2_WIDTH // 2, min(heights) - REACH, x + METAL2_WIDTH // 2,
                       max(max(heights) + REACH, min(heights) - REACH + SHORTEST_M2))

    # RING
    top_row = first + (found.rows - 1) * height
    content = canvas.cell.bbox()
    guard = PSD_TO_NFET_GATE + PSD_OVER_TIE
    inner = db.Box(min(content.left - RING_CLEARANCE, -TIE_TO_RING), 0,
                   max(content.right + RING_CLEARANCE, array_right + TIE_TO_RING),
                   max(content.top + RING_CLEARANCE, top_row + unit.finger + guard))
    outer = tie_ring(canvas, inner, PSD, segmented=True)
    rail_left, rail_right = inner.left - TIE_WIDTH // 2, inner.right + TIE_WIDTH // 2
    for row in range(found.rows):
        y = first + row * height
        canvas.box(METAL1, rail_left, y + RAIL_BOTTOM, rail_right, y + TIE_TOP - TIE_METAL_INSET)
    for each in switches:
        if not each.source_riser:
            each.tie_down(canvas, inner.bottom - TIE_WIDTH // 2)

    # LABELS
    centres["VSS"] = on_grid((outer.left + outer.right) // 2), outer.bottom + TIE_WIDTH // 2
    for port in array.ports(bits):
        if port not in centres:
            raise LayoutError(f"the port {port} reaches no device")
        canvas.text(METAL1_TEXT, port, *centres[port])

    middle = ((found.columns - 1) * unit.pitch / 2 + unit.gate_centre[0],
              first + (found.rows - 1) * height / 2 + unit.gate_centre[1])
    box = canvas.cell.bbox()
    shift = db.Vector(-box.left, -box.bottom)
    canvas.move_to_origin()
    places = {name: (x + shift.x, y + shift.y) for name, (x, y) in places.items()}
    middle = (middle[0] + shift.x, middle[1] + shift.y)
    ring = {side: each.moved(shift) for side, each in sides(outer, inner).items()}
    return Drawn(canvas, found, unit, height, places, middle, (box.width(), box.height()), ring)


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
    rows, tiles = found.core
    lines = [f"{array.name(plan.bits)}: {plan.units} memory units, {plan.fixed} fixed units, "
             f"{2 ** plan.bits - 1} trim units of {plan.series} x {plan.series} devices, unit {plan.unit.finger_um:g}/"
             f"{plan.unit.length_um:g} um",
             f"grid {found.rows} rows x {found.columns} columns with the dummy ring, core {rows} rows x {tiles} tiles "
             f"of {plan.series} slots, pitch {drawn.unit.pitch / 1000:g} um x "
             f"{drawn.height / 1000:g} um",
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
