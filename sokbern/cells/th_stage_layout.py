import argparse
import math
from collections import defaultdict
from dataclasses import replace
from numbers import Integral, Real
from pathlib import Path

import klayout.db as db

from . import th_stage
from .layout import (CONTACT, CONTACT_IN_ACTIV, CONTACT_SPACE, COLUMN_INSET, DRAIN_STRAP, GATE_BAR, GATE_ENDCAP,
                     GATE_STRAP, GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_MIN_AREA, METAL2_SPACE, METAL2_WIDTH,
                     METAL_ENDCAP, NWELL, NWELL_OVER_NTAP, NWELL_TO_PTAP, POLY_SPACE, PSD, PSD_OVER_PFET_GATE,
                     PSD_OVER_TIE, PSD_TO_NFET_GATE, RING_CLEARANCE, RISER_PITCH, TIE_WIDTH, VIA1_SIZE, Canvas,
                     LayoutError, Transistor, Turned, on_grid, pack_tracks, tie_ring, to_nm, up_to_grid)

NAME = "th_stage"
ORDER = ("capacitor", "memory", "switch", "dummy", "memory_cascode", "amplifier",
         "amplifier_load", "source", "source_cascode", "output_p", "output")
CAPACITOR = "capacitor"
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
QUIET = {"IN"}
CLOCKS = {"SE", "SEB", "SO", "SOB"}
# The memory gate, the memory drain and the cascode gate are wired where their devices stand and never enter the channel.
LOCAL = {"mg", "md", "cg"}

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
# The switch and the dummy stand 0.6 um above the least poly spacing, and their gate straps 0.5 um
# higher than usual, to keep their clocked gate ends and straps away from the memory gate below.
# At L = 0.35 um their gates couple more than at 0.13 um; 0.2 and 0.3 um left 0.054 fF from SEB to mg.
PAIR_RISE = 600
PAIR_GATE_LIFT = 500
# The capacitor's gate strap runs the height of the capacitor beside the switch and the dummy,
# so it stands 0.6 um off them, clear of their clocked straps at any height.
CAPACITOR_GAP = 600
FOOT = 240
LINK_SPACE = 300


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
        own = SUPPLY[device.kind]
        if device.bulk != own:
            raise LayoutError(f"{device.name}: a {device.kind} body must be on {own}, not {device.bulk}")
        other = set(SUPPLY.values()) - {own}
        if device.name == CAPACITOR:
            if not device.drain == device.source == own or device.gate in SUPPLY.values():
                raise LayoutError(f"{device.name}: the hold capacitor needs drain and source on {own} and its gate off the supplies")
        elif own in (device.drain, device.gate) or other & {device.drain, device.gate, device.source}:
            raise LayoutError(f"{device.name}: only a source may be on a supply, and only on {own}")
    return devices


def transistors(devices):
    ranked = sorted(devices, key=lambda device: ORDER.index(device.name) if device.name in ORDER else len(ORDER))
    # A clocked device's drain riser stands a pitch off, so that the input does not run beside the clock up to the channel.
    return [Transistor(device.name, device.kind, device.drain, device.gate, device.source,
                       to_nm(device.finger_um), to_nm(device.length_um), device.fingers,
                       source_riser=device.source != SUPPLY[device.kind],
                       drain_reach=RISER_PITCH if device.gate in CLOCKS else 0) for device in ranked]


# PLACEMENT
def place_row(row, start, base):
    """Place the transistors left to right from start, with their Activ at height base."""
    left = start
    for each in row:
        each.place(left, base)
        left = each.box().right + DEVICE_GAP


def extent(boxes):
    return sum(boxes, db.Box())


def absolute(transistor, box):
    return db.Box(*box).moved(transistor.x, transistor.y)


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
    gate is a short bus of poly and Metal1 that no other net crosses, walled in by VSS towards the cascode.
    The hold capacitor lies turned on its side to the left, its gate bar facing the memory, and joins the
    memory's fingers through a poly foot under the memory's source strap, far from the clocked pair.
    The memory drain is contacted only in the middle of its fingers, and the switch and the dummy touch
    the held gate only in the lower third of theirs, to keep Metal1 of other nets off the held gate's sides."""

    def __init__(self, memory, switch, dummy, capacitor):
        if not memory.gate == switch.source == dummy.source == dummy.drain == capacitor.gate:
            raise LayoutError("the switch, the dummy and the capacitor must all end on the memory gate")
        self.net = memory.gate
        self.memory = replace(memory, gate_riser=False, drain_riser=False, drain_band=middle_band(memory.finger))
        pair = dict(source_strap=False, source_riser=False, gate_lift=PAIR_GATE_LIFT, gate_reach=RISER_PITCH)
        self.switch = replace(switch, **pair, source_band=quiet_band(switch.finger), drain_band=busy_band(switch.finger))
        self.dummy = replace(dummy, **pair, source_band=quiet_band(dummy.finger))
        self.pair = [self.dummy, self.switch]
        self.capacitor = Turned(capacitor)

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
        floor = memory.box().bottom - RING_CLEARANCE
        lowest = max(RING_CLEARANCE, PSD_TO_NFET_GATE + PSD_OVER_TIE)
        self.capacitor.place(extent(each.box() for each in self.parts).left - CAPACITOR_GAP, floor + lowest)
        shift = left - self.box().left
        for each in self.parts + [self.capacitor]:
            each.x += shift

    def bus(self):
        """The memory gate strap, stretched under every column of the pair on the held gate."""
        strap = absolute(self.memory, self.memory.gate_strap())
        xs = [each.x + each.column(k) for each in self.pair for k in each.sources]
        return db.Box(min(strap.left, min(xs) - CONTACT // 2), strap.bottom, max(strap.right, max(xs) + CONTACT // 2), strap.top)

    def foot(self):
        """The poly joining the ends of the memory's fingers below its Activ, and its rise into the capacitor's gate bar."""
        memory = self.memory
        top = memory.y - GATE_ENDCAP
        bar = self.capacitor.turned(self.capacitor.transistor.gate_bar())
        right = memory.x + memory.finger_left(memory.fingers - 1) + memory.length
        return [db.Box(bar.left, top - FOOT, right, top),
                db.Box(bar.left, top - FOOT, bar.right, max(top, bar.bottom + GATE_BAR))]

    def core(self):
        return extent([each.box() for each in self.parts] + [self.bus(), self.capacitor.box()] + self.foot())

    def box(self):
        core = self.core()
        return db.Box(core.left, core.bottom, core.right + WALL_GAP + WALL, core.top)

    def draw(self, canvas):
        for each in self.parts + [self.capacitor]:
            each.draw(canvas)
        bus = self.bus()
        canvas.box(METAL1, bus.left, bus.bottom, bus.right, bus.top)
        for each in self.pair:
            for k in each.sources:
                x = each.x + each.column(k)
                canvas.box(METAL1, x - CONTACT // 2, bus.bottom, x + CONTACT // 2, each.y + each.column_span(k)[1])
        for box in self.foot():
            canvas.box(GATPOLY, box.left, box.bottom, box.right, box.top)
        return self

    def build_walls(self, canvas, rail_top, rail_x):
        """A wall of VSS in Metal1 from the ring up between the held gate and the cascode,
        and the capacitor's source strap joined to the ring on the left."""
        core = self.core()
        canvas.box(METAL1, core.right + WALL_GAP, rail_top, core.right + WALL_GAP + WALL, core.top)
        self.capacitor.tie_left(canvas, rail_x)

    def probes(self):
        memory, bus = self.memory, self.bus()
        return {self.net: (on_grid(bus.center().x), on_grid(bus.center().y)),
                memory.drain: (memory.x + memory.column(memory.drains[0]), memory.y + memory.middle)}


# LOCAL WIRING
def join_drain(canvas, memory, cascode):
    """Join the memory drain across the wall to the cascode's source strap, in Metal2 below the pair."""
    strap = absolute(cascode, cascode.source_strap_box())
    x, low = cascode.x + cascode.riser_x, strap.center().y
    y = memory.y + memory.middle
    half = DRAIN_STRAP // 2
    canvas.box(METAL2, x - METAL2_WIDTH // 2, low - VIA1_SIZE // 2 - METAL_ENDCAP, x + METAL2_WIDTH // 2, y + half)
    canvas.box(METAL2, memory.x + memory.column(memory.drains[-1]), y - half, x + METAL2_WIDTH // 2, y + half)


def join_amplifier_gate(canvas, cascode, amplifier):
    """Carry the memory drain from the cascode's source riser along its source strap and up to the amplifier's gate."""
    strap = absolute(cascode, cascode.source_strap_box())
    start, low = cascode.x + cascode.riser_x, strap.center().y
    gate = absolute(amplifier, amplifier.gate_strap())
    x = amplifier.x + amplifier.gate_x
    half = METAL2_WIDTH // 2
    canvas.box(METAL2, start - half, low - half, x + half, low + half)
    canvas.box(METAL2, x - half, low - half, x + half, gate.center().y + VIA1_SIZE // 2 + METAL_ENDCAP)


def join_cascode_gate(canvas, cascode, amplifier):
    """Join the cascode's gate strap in Metal1, above the amplifier's gate, to the amplifier's first drain; returns the link."""
    strap = absolute(cascode, cascode.gate_strap())
    below = absolute(amplifier, amplifier.gate_strap())
    bottom = max(strap.bottom, below.top + LINK_SPACE)
    x = amplifier.x + amplifier.column(amplifier.drains[0])
    reach = VIA1_SIZE // 2 + METAL_ENDCAP
    link = canvas.box(METAL1, strap.right - GATE_STRAP, bottom, x + reach, bottom + GATE_STRAP)
    if bottom > strap.bottom:
        link += canvas.box(METAL1, strap.right - GATE_STRAP, strap.bottom, strap.right, bottom)
    y = bottom + GATE_STRAP // 2
    canvas.via1(x, y)
    canvas.box(METAL2, x - METAL2_WIDTH // 2, amplifier.y + amplifier.middle, x + METAL2_WIDTH // 2, y + reach)
    return link


def join_load(canvas, amplifier, load):
    """Join the amplifier's drain strap to the load's in Metal2, passing under the load's gate riser."""
    x, end = amplifier.x + amplifier.column(amplifier.drains[-1]), load.x + load.column(load.drains[0])
    middle = load.y + load.middle
    riser = absolute(load, load.gate_strap()).center().y - VIA1_SIZE // 2 - METAL_ENDCAP
    half, width = DRAIN_STRAP // 2, METAL2_WIDTH // 2
    level = min(middle, riser - METAL2_SPACE - half)
    low, high = sorted((amplifier.y + amplifier.middle, level))
    canvas.box(METAL2, x - width, low, x + width, high)
    canvas.box(METAL2, x - width, level - half, end + width, level + half)
    if level < middle:
        canvas.box(METAL2, end - width, level, end + width, middle)


# WELL
def well_frame(pmos, ntap_inner_bottom):
    """The p+ implant, the inner edge of the n+ ring and the n well around the placed PMOS row."""
    activ = extent(each.activ() for each in pmos)
    implant = activ.enlarged(PSD_OVER_PFET_GATE, PSD_OVER_PFET_GATE)
    inner = extent([extent(each.box() for each in pmos).enlarged(RING_CLEARANCE, RING_CLEARANCE),
                    implant.enlarged(PSD_OVER_TIE, PSD_OVER_TIE)])
    inner.bottom = ntap_inner_bottom
    nwell = inner.enlarged(TIE_WIDTH + NWELL_OVER_NTAP, TIE_WIDTH + NWELL_OVER_NTAP)
    return implant, inner, nwell


# CHANNEL
def assign_tracks(spans, clocks=CLOCKS, quiet=QUIET, apart=()):
    """Left-edge track assignment, clocks first and lowest so that their risers stay short,
    and the quiet nets kept two tracks above any clock near them; each pair of nets in apart is kept
    two tracks apart where they run near each other."""
    ranked = sorted(spans, key=lambda net: (net not in clocks, net in quiet, spans[net][0], net))
    shunned = defaultdict(set)
    for one, other in apart:
        shunned[one].add(other)
        shunned[other].add(one)

    def near_clock(net, index, chosen):
        left, right = spans[net]
        others = (set(clocks) if net in quiet else set()) | shunned[net]
        return any(abs(index - chosen[other]) < 2 and left < spans[other][1] + CLOCK_REACH
                   and spans[other][0] < right + CLOCK_REACH for other in sorted(others) if other in chosen)

    return pack_tracks(spans, ranked, TRACK_GAP, near_clock)


def route(canvas, risers, floor, clocks=CLOCKS, quiet=QUIET, apart=()):
    """Join each net's risers with one Metal1 track; returns {net: (track centre x, y)} and the channel's extent.
    A stub {net: (left, right)} is a track that no riser reaches, for a port that no device uses."""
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
    chosen = assign_tracks(spans, clocks, quiet, apart)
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
    parts = {each.name: each for each in transistors(devices)}
    group = MemoryGroup(parts["memory"], parts["switch"], parts["dummy"], parts[CAPACITOR])
    cascode = replace(parts["memory_cascode"], gate_riser=False)
    amplifier = replace(parts["amplifier"], gate_reach=RISER_PITCH, drain_riser=False)
    load = replace(parts["amplifier_load"], drain_riser=False)
    if not group.memory.drain == cascode.source == amplifier.gate:
        raise LayoutError("the memory cascode must stand on the memory drain, and the amplifier's gate sense it")
    if not cascode.gate == amplifier.drain == load.drain:
        raise LayoutError("the amplifier and its load must drive the memory cascode's gate")
    if load.kind != "pmos" or load.source != SUPPLY["pmos"]:
        raise LayoutError("the amplifier's load must be a PMOS on VDD")
    taken = {each.name for each in (*group.parts, cascode, amplifier, load)} | {CAPACITOR}
    pmos = [load] + [each for each in parts.values() if each.kind == "pmos" and each.name not in taken]
    left = [group, cascode, amplifier]
    right = [each for each in parts.values() if each.kind == "nmos" and each.name not in taken]
    nmos = group.parts + [cascode, amplifier] + right

    # The substrate ring's inner edge is y = 0; the n well and its ring sit on it.
    nwell_bottom = NWELL_TO_PTAP
    ntap_inner_bottom = nwell_bottom + NWELL_OVER_NTAP + TIE_WIDTH
    pmos_base = ntap_inner_bottom + max(RING_CLEARANCE - min(each.local_box().bottom for each in pmos),
                                        PSD_OVER_PFET_GATE + PSD_OVER_TIE)
    nmos_base = RING_CLEARANCE - min(each.local_box().bottom for each in nmos)

    # MEMORY, CASCODE AND AMPLIFIER
    place_row(left, 0, nmos_base)
    for each in left:
        each.draw(canvas)
    join_drain(canvas, group.memory, cascode)
    join_amplifier_gate(canvas, cascode, amplifier)
    link = join_cascode_gate(canvas, cascode, amplifier)

    # WELL
    place_row(pmos, 0, pmos_base)
    shift = max(each.box().right for each in left) + NWELL_TO_NMOS - well_frame(pmos, ntap_inner_bottom)[2].left
    for each in pmos:
        each.x += shift
        each.draw(canvas)
    implant, inner, nwell = well_frame(pmos, ntap_inner_bottom)
    canvas.box(PSD, implant.left, implant.bottom, implant.right, implant.top)
    ntap = tie_ring(canvas, inner)
    canvas.box(NWELL, nwell.left, nwell.bottom, nwell.right, nwell.top)
    for each in pmos:
        if not each.source_riser:
            each.tie_down(canvas, inner.bottom - TIE_WIDTH // 2)
    join_load(canvas, amplifier, load)

    # OUTPUT SWITCH
    place_row(right, nwell.right + NWELL_TO_NMOS, nmos_base)
    for each in right:
        each.draw(canvas)

    # CHANNEL AND RING
    guard = PSD_TO_NFET_GATE + PSD_OVER_TIE
    blocks = [nwell.enlarged(NWELL_TO_PTAP, NWELL_TO_PTAP), link.enlarged(RING_CLEARANCE, RING_CLEARANCE)]
    blocks += [each.box().enlarged(RING_CLEARANCE, RING_CLEARANCE) for each in left + right]
    blocks += [each.activ().enlarged(guard, guard) for each in nmos + [group.capacitor]]
    floor = max([ntap.top, link.top] + [each.box().top for each in left + right]) + RING_CLEARANCE
    risers = [riser for each in pmos + nmos for riser in each.risers if riser.net not in LOCAL]
    centres, channel = route(canvas, risers, floor)
    blocks.append(channel.enlarged(RING_CLEARANCE, RING_CLEARANCE))
    inner = extent(blocks)
    inner.bottom = 0
    ptap = tie_ring(canvas, inner, PSD)
    for each in nmos:
        if each.source_strap and not each.source_riser:
            each.tie_down(canvas, inner.bottom - TIE_WIDTH // 2)
    group.build_walls(canvas, inner.bottom - TIE_WIDTH // 2, inner.left - TIE_WIDTH // 2)

    # LABELS
    strap = absolute(cascode, cascode.gate_strap())
    canvas.nets = dict(centres) | group.probes() | {cascode.gate: (on_grid(strap.center().x), on_grid(strap.center().y))}
    rail = TIE_WIDTH // 2
    canvas.nets["VSS"] = on_grid((ptap.left + ptap.right) // 2), ptap.bottom + rail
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
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.cells.th_stage_layout", description="Write the GDS of th_stage.")
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args(argv)
    try:
        build(arguments.gds)
    except LayoutError as error:
        parser.exit(1, f"th_stage layout: {error}\n")


if __name__ == "__main__":
    main()
