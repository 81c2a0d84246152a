import argparse
import math
from collections import defaultdict
from dataclasses import replace
from numbers import Integral, Real
from pathlib import Path

import klayout.db as db

from . import th_stage
from .layout import (COLUMN_INSET, CONTACT, CONTACT_IN_ACTIV, CONTACT_SPACE, DRAIN_STRAP, GATE_ENDCAP, METAL1,
                     METAL1_TEXT, METAL2, METAL2_MIN_AREA, METAL2_WIDTH, METAL_ENDCAP, NWELL, NWELL_OVER_NTAP,
                     NWELL_TO_PTAP, POLY_SPACE, PSD, PSD_OVER_PFET_GATE, PSD_OVER_TIE, PSD_TO_NFET_GATE,
                     RING_CLEARANCE, RISER_PITCH, TIE_WIDTH, VIA1_SIZE, Canvas, LayoutError, Transistor, on_grid,
                     tie_ring, to_nm, up_to_grid)

NAME = "th_stage"
ORDER = ("source", "source_cascode", "output_p", "output", "memory_cascode", "switch", "dummy", "memory")
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
QUIET = {"IN"}
CLOCKS = {"SE", "SEB", "SO", "SOB"}

# LIMITS
# Below 0.4 um a drain column's Metal1 falls under the 0.09 um2 minimum area (M1.d).
FINGER_UM = (0.4, 10.0)
LENGTH_UM = (0.13, 10.0)
FINGERS = (1, 64)

# FLOORPLAN (nm)
DEVICE_GAP = 300
NWELL_TO_NMOS = 400
TRACK = 240
TRACK_PITCH = 420
TRACK_GAP = 300
TRACK_MIN_LENGTH = 600
CLOCK_REACH = 1000
WALL = 200
WALL_GAP = RING_CLEARANCE
# The switch and the dummy stand 0.2 um above the least poly spacing, and their gate straps 0.3 um
# higher than usual, to keep their clocked gate ends and straps away from the memory gate below.
PAIR_RISE = 200
PAIR_GATE_LIFT = 300


# SIZES
def checked_devices(sizes=None):
    """The netlist's devices with sizes applied, refused with a LayoutError where they can't be drawn."""
    try:
        devices = th_stage.devices(sizes)
    except (TypeError, ValueError, AttributeError) as error:
        raise LayoutError(f"sizes refused by th_stage: {error}") from None
    for device in devices:
        for field, (low, high) in (("finger_um", FINGER_UM), ("length_um", LENGTH_UM)):
            value = getattr(device, field)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or not low <= value <= high:
                raise LayoutError(f"{device.name}: {field} = {value!r} is outside {low} to {high} um")
            to_nm(value, f"{device.name}: {field}")
        if isinstance(device.fingers, bool) or not isinstance(device.fingers, Integral) or not FINGERS[0] <= device.fingers <= FINGERS[1]:
            raise LayoutError(f"{device.name}: fingers = {device.fingers!r} must be a whole number from {FINGERS[0]} to {FINGERS[1]}")
        if device.kind not in SUPPLY:
            raise LayoutError(f"{device.name}: kind {device.kind!r} is neither nmos nor pmos")
        if device.bulk != SUPPLY[device.kind]:
            raise LayoutError(f"{device.name}: a {device.kind} body must be on {SUPPLY[device.kind]}, not {device.bulk}")
        other = set(SUPPLY.values()) - {SUPPLY[device.kind]}
        if SUPPLY[device.kind] in (device.drain, device.gate) or other & {device.drain, device.gate, device.source}:
            raise LayoutError(f"{device.name}: only a source may be on a supply, and only on {SUPPLY[device.kind]}")
    return devices


def transistors(devices):
    ranked = sorted(devices, key=lambda device: ORDER.index(device.name) if device.name in ORDER else len(ORDER))
    # A clocked device's drain riser stands a pitch off, so that the input does not run beside the clock up to the channel.
    return [Transistor(device.name, device.kind, device.drain, device.gate, device.source,
                       to_nm(device.finger_um), to_nm(device.length_um), device.fingers,
                       source_riser=device.source != SUPPLY[device.kind],
                       drain_reach=RISER_PITCH if device.gate in CLOCKS else 0) for device in ranked]


def facing(cascode, net):
    """The cascode turned so that its terminal on net is the Metal2 drain strap, with no riser."""
    if net == cascode.source:
        cascode = replace(cascode, drain=cascode.source, source=cascode.drain,
                          source_riser=cascode.drain != SUPPLY[cascode.kind])
    elif net != cascode.drain:
        raise LayoutError(f"{cascode.name} does not stand on {net}")
    return replace(cascode, drain_riser=False)


# PLACEMENT
def place_row(row, start, base):
    """Place the transistors left to right from start, with their Activ at height base."""
    left = start
    for each in row:
        each.place(left, base)
        left = each.box().right + DEVICE_GAP


def extent(boxes):
    return sum(boxes, db.Box())


# MEMORY GROUP
def quiet_band(finger):
    """The contacts in the lower third of a finger, and at least one."""
    count = max(1, (finger // 3 - CONTACT_IN_ACTIV + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))
    return CONTACT_IN_ACTIV, CONTACT_IN_ACTIV + count * CONTACT + (count - 1) * CONTACT_SPACE


def busy_band(finger):
    """The contacts in the upper third of a finger, mirroring the quiet band; None where the two would meet."""
    low, high = quiet_band(finger)
    band = finger - high, finger - low
    return band if band[0] - high >= 2 * METAL_ENDCAP + COLUMN_INSET else None


def middle_band(finger):
    """The contacts in the middle eighth of a finger, and at least one."""
    middle = on_grid(finger // 2)
    half = max(CONTACT // 2 + CONTACT_IN_ACTIV, on_grid(finger // 16))
    return max(CONTACT_IN_ACTIV, middle - half), min(finger - CONTACT_IN_ACTIV, middle + half)


class MemoryGroup:
    """The memory transistor with the switch and the dummy standing on its gate strap, so that the held
    gate is a short bus of poly and Metal1 that no other net crosses, walled in by VSS where it has neighbours.
    The memory drain is contacted only in the middle of its fingers, and the switch and the dummy touch
    the held gate only in the lower third of theirs, to keep Metal1 of other nets off the held gate's sides."""

    def __init__(self, memory, switch, dummy):
        if not memory.gate == switch.source == dummy.source == dummy.drain:
            raise LayoutError("the switch and the dummy must both end on the memory gate")
        self.net = memory.gate
        self.memory = replace(memory, gate_riser=False, drain_riser=False, drain_band=middle_band(memory.finger))
        pair = dict(source_strap=False, source_riser=False, gate_lift=PAIR_GATE_LIFT, gate_reach=RISER_PITCH)
        self.switch = replace(switch, **pair, source_band=quiet_band(switch.finger), drain_band=busy_band(switch.finger))
        self.dummy = replace(dummy, **pair, source_band=quiet_band(dummy.finger))
        self.pair = [self.dummy, self.switch]
        self.walled = (True, True)

    @property
    def parts(self):
        return [self.memory, *self.pair]

    @property
    def risers(self):
        return [riser for each in self.parts for riser in each.risers]

    def place(self, left, base):
        memory = self.memory
        memory.place(0, base)
        width = sum(each.local_box().width() for each in self.pair) + DEVICE_GAP * (len(self.pair) - 1)
        start = memory.x + on_grid((memory.finger_centre(0) + memory.finger_centre(memory.fingers - 1) - width) // 2)
        pair_base = memory.y + memory.gate_bar()[3] + POLY_SPACE + GATE_ENDCAP + PAIR_RISE
        for each in self.pair:
            each.place(start, pair_base)
            start = each.box().right + DEVICE_GAP
        shift = left - self.box().left
        for each in self.parts:
            each.x += shift

    def bus(self):
        """The memory gate strap, stretched under every column of the pair on the held gate."""
        strap = self.memory.gate_strap()
        xs = [each.x + each.column(k) for each in self.pair for k in each.sources]
        return db.Box(min(self.memory.x + strap[0], min(xs) - CONTACT // 2), self.memory.y + strap[1],
                      max(self.memory.x + strap[2], max(xs) + CONTACT // 2), self.memory.y + strap[3])

    def core(self):
        return extent([each.box() for each in self.parts] + [self.bus()])

    def box(self):
        core, (left, right) = self.core(), self.walled
        return db.Box(core.left - (WALL_GAP + WALL) * left, core.bottom, core.right + (WALL_GAP + WALL) * right, core.top)

    def draw(self, canvas):
        for each in self.parts:
            each.draw(canvas)
        bus = self.bus()
        canvas.box(METAL1, bus.left, bus.bottom, bus.right, bus.top)
        for each in self.pair:
            for k in each.sources:
                x = each.x + each.column(k)
                canvas.box(METAL1, x - CONTACT // 2, bus.bottom, x + CONTACT // 2, each.y + each.column_span(k)[1])
        return self

    def build_walls(self, canvas, rail_top):
        """Walls of VSS in Metal1 from the ring up beside the group, between the held gate and its neighbours."""
        core, (left, right) = self.core(), self.walled
        if left:
            canvas.box(METAL1, core.left - WALL_GAP - WALL, rail_top, core.left - WALL_GAP, core.top)
        if right:
            canvas.box(METAL1, core.right + WALL_GAP, rail_top, core.right + WALL_GAP + WALL, core.top)

    def probes(self):
        memory, bus = self.memory, self.bus()
        return {self.net: (on_grid(bus.center().x), on_grid(bus.center().y)),
                memory.drain: (memory.x + memory.column(memory.drains[0]), memory.y + memory.middle)}


def join_drain(canvas, memory, cascode):
    """Join the memory drain to the cascode's drain strap in Metal2 across the wall, off the routing channel."""
    half = DRAIN_STRAP // 2
    x = cascode.x + cascode.column(cascode.drains[-1])
    y = memory.y + memory.middle
    low, high = sorted((y, cascode.y + cascode.middle))
    canvas.box(METAL2, x - METAL2_WIDTH // 2, low - half, x + METAL2_WIDTH // 2, high + half)
    canvas.box(METAL2, x, y - half, memory.x + memory.column(memory.drains[0]), y + half)


# CHANNEL
def assign_tracks(spans):
    """Left-edge track assignment, clocks first and lowest so that their risers stay short,
    and the quiet net kept two tracks above any clock near it."""
    ranked = sorted(spans, key=lambda net: (net not in CLOCKS, net in QUIET, spans[net][0], net))
    tracks, chosen = [], {}
    for net in ranked:
        left, right = spans[net]
        for index in range(len(tracks) + 1):
            if index == len(tracks):
                tracks.append([])
            if any(left < other_right + TRACK_GAP and other_left < right + TRACK_GAP for other_left, other_right in tracks[index]):
                continue
            if net in QUIET and any(abs(index - chosen[clock]) < 2 and left < spans[clock][1] + CLOCK_REACH
                                    and spans[clock][0] < right + CLOCK_REACH for clock in CLOCKS if clock in chosen):
                continue
            tracks[index].append((left, right))
            chosen[net] = index
            break
    return chosen


def route(canvas, risers, floor):
    """Join each net's risers with one Metal1 track; returns {net: (track centre x, y)} and the channel's extent."""
    pins = defaultdict(list)
    for riser in risers:
        pins[riser.net].append(riser)
    reach = VIA1_SIZE // 2 + METAL_ENDCAP
    spans = {}
    for net, found in pins.items():
        left, right = min(pin.x for pin in found) - reach, max(pin.x for pin in found) + reach
        if right - left < TRACK_MIN_LENGTH:
            grow = up_to_grid(-(-(TRACK_MIN_LENGTH - (right - left)) // 2))
            left, right = left - grow, right + grow
        spans[net] = left, right
    chosen = assign_tracks(spans)
    centres, channel = {}, db.Box()
    shortest = up_to_grid(-(-METAL2_MIN_AREA // METAL2_WIDTH))
    for net, index in chosen.items():
        y = floor + TRACK // 2 + index * TRACK_PITCH
        left, right = spans[net]
        canvas.box(METAL1, left, y - TRACK // 2, right, y + TRACK // 2)
        centres[net] = (on_grid((left + right) // 2), y)
        for pin in pins[net]:
            canvas.via1(pin.x, y)
            high = max(y + reach, pin.bottom + shortest)
            channel += canvas.box(METAL2, pin.x - METAL2_WIDTH // 2, pin.bottom, pin.x + METAL2_WIDTH // 2, high)
        channel += db.Box(left, y - TRACK // 2, right, y + TRACK // 2)
    return centres, channel


# CELL
def draw(sizes=None):
    devices = checked_devices(sizes)
    canvas = Canvas(NAME)
    row = transistors(devices)
    pmos = [each for each in row if each.kind == "pmos"]
    nmos = [each for each in row if each.kind == "nmos"]
    bottom = row[0].local_box().bottom

    # The substrate ring's inner edge is y = 0; the n well and its ring sit on it.
    nwell_bottom = NWELL_TO_PTAP
    ntap_inner_bottom = nwell_bottom + NWELL_OVER_NTAP + TIE_WIDTH
    pmos_base = ntap_inner_bottom + max(RING_CLEARANCE - bottom, PSD_OVER_PFET_GATE + PSD_OVER_TIE)
    nmos_base = RING_CLEARANCE - bottom

    blocks, nwell, ntap = [], None, None
    if pmos:
        place_row(pmos, 0, pmos_base)
        for each in pmos:
            each.draw(canvas)
        activ = extent(each.activ() for each in pmos)
        implant = activ.enlarged(PSD_OVER_PFET_GATE, PSD_OVER_PFET_GATE)
        canvas.box(PSD, implant.left, implant.bottom, implant.right, implant.top)
        inner = extent([extent(each.box() for each in pmos).enlarged(RING_CLEARANCE, RING_CLEARANCE),
                        implant.enlarged(PSD_OVER_TIE, PSD_OVER_TIE)])
        inner.bottom = ntap_inner_bottom
        ntap = tie_ring(canvas, inner)
        nwell = ntap.enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP)
        canvas.box(NWELL, nwell.left, nwell.bottom, nwell.right, nwell.top)
        for each in pmos:
            if not each.source_riser:
                each.tie_down(canvas, inner.bottom - TIE_WIDTH // 2)
        blocks.append(nwell.enlarged(NWELL_TO_PTAP, NWELL_TO_PTAP))

    parts = {each.name: each for each in nmos}
    group = MemoryGroup(parts["memory"], parts["switch"], parts["dummy"])
    cascode = facing(parts["memory_cascode"], group.memory.drain)
    places = [group if each.name == "memory" else cascode if each is parts["memory_cascode"] else each
              for each in nmos if each.name not in ("switch", "dummy")]
    group.walled = (places[0] is not group, places[-1] is not group)
    nmos = [each for each in places if each is not group] + group.parts
    start = nwell.right + NWELL_TO_NMOS if nwell else 0
    place_row(places, start, nmos_base)
    for each in places:
        each.draw(canvas)
    join_drain(canvas, group.memory, cascode)
    guard = PSD_TO_NFET_GATE + PSD_OVER_TIE
    blocks += [each.box().enlarged(RING_CLEARANCE, RING_CLEARANCE) for each in places]
    blocks += [each.activ().enlarged(guard, guard) for each in nmos]
    row = pmos + places

    floor = max([ntap.top if ntap else 0] + [each.box().top for each in nmos]) + RING_CLEARANCE
    centres, channel = route(canvas, [riser for each in row for riser in each.risers], floor)
    blocks.append(channel.enlarged(RING_CLEARANCE, RING_CLEARANCE))
    inner = extent(blocks)
    inner.bottom = 0
    ptap = tie_ring(canvas, inner, PSD)
    for each in nmos:
        if each.source_strap and not each.source_riser:
            each.tie_down(canvas, inner.bottom - TIE_WIDTH // 2)
    group.build_walls(canvas, inner.bottom - TIE_WIDTH // 2)

    # LABELS
    canvas.nets = dict(centres) | group.probes()
    rail = TIE_WIDTH // 2
    canvas.nets["VSS"] = on_grid((ptap.left + ptap.right) // 2), ptap.bottom + rail
    if ntap:
        canvas.nets["VDD"] = on_grid((ntap.left + ntap.right) // 2), ntap.bottom + rail
    for port in th_stage.PORTS:
        if port not in canvas.nets:
            raise LayoutError(f"the port {port} reaches no device")
        canvas.text(METAL1_TEXT, port, *canvas.nets[port])
    canvas.move_to_origin()
    return canvas


def build(path, sizes=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw(sizes).write(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.th_stage_layout", description="Write the GDS of th_stage.")
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args(argv)
    try:
        build(arguments.gds)
    except LayoutError as error:
        parser.exit(1, f"th_stage layout: {error}\n")


if __name__ == "__main__":
    main()
