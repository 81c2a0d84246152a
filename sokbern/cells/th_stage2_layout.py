import argparse
import math
from dataclasses import dataclass, replace
from numbers import Integral, Real
from pathlib import Path

import klayout.db as db

from sokbern import kit

from . import array, array_layout, th_stage2
from .layout import (METAL1, METAL1_TEXT, METAL2, METAL2_SPACE, METAL2_WIDTH, METAL3, METAL_ENDCAP, NWELL,
                     NWELL_OVER_NTAP, NWELL_TO_PTAP, PSD, PSD_OVER_PFET_GATE, PSD_OVER_TIE, PSD_TO_NFET_GATE,
                     RING_CLEARANCE, RISER_PITCH, TIE_WIDTH, VIA1, VIA1_SIZE, VIA2, VIA2_SIZE, Canvas, LayoutError,
                     Transistor, on_grid, tie_ring, to_nm, via2)
from .th_stage_layout import (FINGER_UM, FINGERS, LENGTH_UM, NWELL_TO_NMOS, PAIR_GATE_LIFT, SUPPLY,
                              absolute, busy_band, extent, join_amplifier_gate, join_cascode_gate, join_load, place_row,
                              quiet_band, route, well_frame)

NAME = "th_stage2"
METAL3_TEXT = (30, 25)
# The row runs up the array's left side from its memory gate pin; the VDD well and the level shift's well close it.
# The dummy stands first, so that the switch's drain riser on the quiet node has no clock riser beside it.
ROW = ("dummy", "switch", "memory_cascode", "hold_cascode", "amplifier", "source_pass", "output_cascode",
       "output_amplifier")
# The source stands between the amplifier's load and the clocked pair, keeping cg's riser off HOLDB's.
WELL = ("output_amplifier_load", "amplifier_load", "source", "hold_switch", "source_off", "source_cascode")
SHIFT = "level_shift"
CLOCKS = {"SE", "SEB", "HOLDB"}
QUIET = {"IN", "node", "cg"}
# The memory gate, the two array drains and the output cascode's gate are wired where their devices stand.
LOCAL = {"MG", "MD", "OD", "ocg"}

# FLOORPLAN (nm)
VIA_CAP = VIA1_SIZE // 2 + METAL_ENDCAP
METAL3_SPACE = 210
VIA2_SPACE = 220
ARRAY_GAP = array_layout.RING_GAP
BRIDGE = 1000
# NW.b1: n wells on different nets stand 1.8 um apart.
WELL_SPACE = 1800
# The links to the cascode gates are the row's highest Metal1 under the channel, whose lowest tracks carry the
# clocks, so the channel stands 0.5 um above them.
LINK_TO_CHANNEL = 500


# SIZES
def checked_devices(sizes=None):
    """The netlist's devices with sizes applied, refused with a LayoutError where they can't be drawn."""
    try:
        devices = th_stage2.devices(sizes)
    except (TypeError, ValueError, AttributeError) as error:
        raise LayoutError(f"sizes refused by th_stage2: {error}") from None
    kinds = {name: "nmos" for name in ROW} | {name: "pmos" for name in (*WELL, SHIFT)}
    for device in devices:
        if device.name not in kinds:
            raise LayoutError(f"{device.name}: the floorplan has no place for it")
        if device.kind != kinds[device.name]:
            raise LayoutError(f"{device.name}: the floorplan holds a {kinds[device.name]} here, not {device.kind!r}")
        for field, (low, high) in (("finger_um", FINGER_UM), ("length_um", LENGTH_UM)):
            value = getattr(device, field)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or not low <= value <= high:
                raise LayoutError(f"{device.name}: {field} = {value!r} is outside {low} to {high} um")
            to_nm(value, f"{device.name}: {field}")
        if isinstance(device.fingers, bool) or not isinstance(device.fingers, Integral) or not FINGERS[0] <= device.fingers <= FINGERS[1]:
            raise LayoutError(f"{device.name}: fingers = {device.fingers!r} must be a whole number from {FINGERS[0]} to {FINGERS[1]}")
        if device.name == SHIFT:
            if device.bulk != device.source or device.source in SUPPLY.values():
                raise LayoutError(f"{device.name}: its well must be on its own source, off the supplies")
            if device.drain in SUPPLY.values() or device.gate == SUPPLY["pmos"]:
                raise LayoutError(f"{device.name}: only its gate may be on a supply, and only on {SUPPLY['nmos']}")
            continue
        own = SUPPLY[device.kind]
        if device.bulk != own:
            raise LayoutError(f"{device.name}: a {device.kind} body must be on {own}, not {device.bulk}")
        other = set(SUPPLY.values()) - {own}
        if own in (device.drain, device.gate) or other & {device.drain, device.gate, device.source}:
            raise LayoutError(f"{device.name}: only a source may be on a supply, and only on {own}")
    missing = set(kinds) - {device.name for device in devices}
    if missing:
        raise LayoutError(f"the netlist has no {', '.join(sorted(missing))}")
    return devices


def transistors(devices):
    return {device.name: Transistor(device.name, device.kind, device.drain, device.gate, device.source,
                                    to_nm(device.finger_um), to_nm(device.length_um), device.fingers,
                                    source_riser=device.source != SUPPLY[device.kind],
                                    drain_reach=RISER_PITCH if device.gate in CLOCKS else 0) for device in devices}


# ARRAY PINS
CONDUCTORS = (METAL1, VIA1, METAL2, VIA2, METAL3)


def conductors(cell):
    layout = cell.layout()
    found = {}
    for layer in CONDUCTORS:
        index = layout.find_layer(*layer)
        found[layer] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        if layer in (METAL1, METAL2, METAL3):
            found[layer].merge()
    return found


def trace(cell, drawn, label):
    """The metal and vias of the net that carries a Metal1 label of the cell, followed through the vias."""
    layout = cell.layout()
    index = layout.find_layer(*METAL1_TEXT)
    texts = [] if index is None else [text for text in db.Texts(cell.shapes(index)).each() if text.string == label]
    if not texts:
        raise LayoutError(f"{cell.name} has no port label {label}")
    found = {layer: db.Region() for layer in CONDUCTORS}
    found[METAL1] = drawn[METAL1].interacting(db.Texts(texts[0]))
    if found[METAL1].is_empty():
        raise LayoutError(f"the label {label} of {cell.name} lies on no Metal1")
    count = -1
    while count != sum(region.count() for region in found.values()):
        count = sum(region.count() for region in found.values())
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            found[upper] |= drawn[upper].overlapping(found[lower])
            found[lower] |= drawn[lower].overlapping(found[upper])
    return found


@dataclass
class ArrayPins:
    """Where the periphery meets the array: the memory gate's leftmost Metal2 riser, the left Metal3 side track of
    each drain, the lowest via of each trim gate's riser, and the array's Metal2 and Metal3 of every other net."""

    gate: db.Box
    drains: dict
    trims: dict
    others: dict
    metal3: db.Region
    via2: db.Region


def array_pins(cell, nets):
    drawn = conductors(cell)
    traced = {port: trace(cell, drawn, port) for port in nets}
    gate = traced["MG"]
    risers = [polygon.bbox() for polygon in gate[METAL2].each() if polygon.is_box()]
    if not risers:
        raise LayoutError(f"the memory gate of {cell.name} has no straight piece of Metal2")
    drains = {}
    for port in ("MD", "OD"):
        tracks = [polygon.bbox() for polygon in traced[port][METAL3].each() if polygon.is_box()]
        if not tracks:
            raise LayoutError(f"{port} of {cell.name} has no Metal3 side track")
        drains[port] = min(tracks, key=lambda box: box.left)
    trims = {}
    for port in nets:
        if not port.startswith("TRIM"):
            continue
        vias = [polygon.bbox().center() for polygon in traced[port][VIA1].each()]
        if traced[port][METAL2].count() != 1 or not vias:
            raise LayoutError(f"{port} of {cell.name} does not rise on one piece of Metal2")
        trims[port] = min(vias, key=lambda point: (point.y, point.x))
    others = {port: drawn[METAL2] - found[METAL2] for port, found in traced.items()}
    return ArrayPins(min(risers, key=lambda box: box.left), drains, trims, others, drawn[METAL3], drawn[VIA2])


def clear(box, region, space):
    return (region & db.Region(box.enlarged(space - 1, space - 1))).is_empty()


def free_height(low, high, target, blocked, half):
    """The height nearest target between low and high for a wire of half width whose spacing keeps it off
    every blocked interval; None where there is none."""
    candidates = [target] + [edge for bottom, top in blocked for edge in (bottom - half, top + half)]
    fits = [on_grid(min(max(each, low), high)) for each in candidates]
    fits = [each for each in fits if low <= each <= high and not any(bottom - half < each < top + half for bottom, top in blocked)]
    return min(fits, key=lambda each: (abs(each - target), each)) if fits else None


# PERIPHERY
@dataclass
class Periphery:
    """The row and the wells drawn on their own, with the array's left ring as the foot of the row at y = 0 and
    the channel above. Everything is in the row's frame, which the cell turns a quarter anticlockwise.
    grounds holds the risers of gates on VSS, which the cell carries on to its ring."""

    canvas: Canvas
    blocks: list
    centres: dict
    vdd: tuple
    bus: db.Box
    lines: dict
    ties: list
    grounds: list


def cascode_line(cascode, amplifier):
    """The Metal2 that join_amplifier_gate lays along the cascode's source strap, with an end cap past the first via."""
    strap = absolute(cascode, cascode.source_strap_box())
    low, half = strap.center().y, METAL2_WIDTH // 2
    return db.Box(cascode.x + cascode.riser_x - VIA_CAP, low - half, amplifier.x + amplifier.gate_x + half, low + half)


def periphery(devices, nets):
    canvas = Canvas("periphery")
    parts = transistors(devices)
    # As in th_stage, the pair touches the held gate only in the lower third of its fingers and lifts its clocked
    # gate straps, so that no clock Metal1 comes within 0.5 um of the memory gate.
    pair = dict(source_riser=False, gate_lift=PAIR_GATE_LIFT)
    switch = replace(parts["switch"], **pair, source_band=quiet_band(parts["switch"].finger),
                     drain_band=busy_band(parts["switch"].finger))
    dummy = replace(parts["dummy"], **pair, source_band=quiet_band(parts["dummy"].finger))
    memory_cascode, hold_cascode = parts["memory_cascode"], parts["hold_cascode"]
    amplifier = replace(parts["amplifier"], gate_reach=RISER_PITCH, drain_riser=False)
    output_cascode = replace(parts["output_cascode"], gate_riser=False)
    output_amplifier = replace(parts["output_amplifier"], gate_reach=RISER_PITCH, drain_riser=False)
    output_load = replace(parts["output_amplifier_load"], drain_riser=False)
    if not nets["MG"] == switch.source == dummy.source == dummy.drain:
        raise LayoutError("the switch and its dummy must both end on the array's memory gate")
    for cascode, regulator, load, port in ((memory_cascode, amplifier, parts["amplifier_load"], "MD"),
                                           (output_cascode, output_amplifier, output_load, "OD")):
        if not nets[port] == cascode.source == regulator.gate:
            raise LayoutError(f"{cascode.name} must stand on the array's {port}, and {regulator.name}'s gate sense it")
        if not cascode.gate == regulator.drain == load.drain:
            raise LayoutError(f"{regulator.name} and {load.name} must drive {cascode.name}'s gate")
        if regulator.source != SUPPLY["nmos"]:
            raise LayoutError(f"{regulator.name} must have its source on {SUPPLY['nmos']}")
    # The hold cascode's source riser lands on the Metal2 that carries MD past it to the amplifier.
    if not (hold_cascode.source, hold_cascode.gate) == (memory_cascode.source, memory_cascode.gate):
        raise LayoutError("hold_cascode must share the memory cascode's source and gate")
    shift = parts[SHIFT]
    if shift.drain != switch.drain:
        raise LayoutError(f"{SHIFT} must feed the node that the switch samples onto the memory gate")
    prepared = dict(switch=switch, dummy=dummy, amplifier=amplifier, output_cascode=output_cascode,
                    output_amplifier=output_amplifier)
    row = [prepared.get(name, parts[name]) for name in ROW]
    well = [output_load] + [parts[name] for name in WELL[1:]]

    # The array's ring, seen from the row, spans y = -TIE_WIDTH to 0; the n well and its ring sit on it.
    nwell_bottom = NWELL_TO_PTAP
    ntap_inner_bottom = nwell_bottom + NWELL_OVER_NTAP + TIE_WIDTH
    pmos_base = ntap_inner_bottom + max(RING_CLEARANCE - min(each.local_box().bottom for each in well),
                                        PSD_OVER_PFET_GATE + PSD_OVER_TIE)
    nmos_base = RING_CLEARANCE - min(each.local_box().bottom for each in row)

    # ROW
    place_row(row, 0, nmos_base)
    for each in row:
        each.draw(canvas)
    straps = extent(absolute(each, each.source_strap_box()) for each in (switch, dummy))
    bus = canvas.box(METAL1, straps.left, straps.bottom, straps.right, straps.top)
    links = []
    for cascode, regulator in ((memory_cascode, amplifier), (output_cascode, output_amplifier)):
        join_amplifier_gate(canvas, cascode, regulator)
        line = cascode_line(cascode, regulator)
        canvas.box(METAL2, line.left, line.bottom, line.left + VIA_CAP, line.top)
        links.append(join_cascode_gate(canvas, cascode, regulator))
    ties = []
    for each in row:
        if each.source == SUPPLY["nmos"]:
            each.tie_down(canvas, -TIE_WIDTH // 2)
            ties.append(absolute(each, each.source_strap_box()))

    # WELLS
    # The level shift's body is its source, so it stands in a well of its own beyond the VDD well.
    wells = []
    start = max(each.box().right for each in row) + NWELL_TO_NMOS
    for group in (well, [shift]):
        place_row(group, 0, pmos_base)
        offset = start - well_frame(group, ntap_inner_bottom)[2].left
        for each in group:
            each.x += offset
            each.draw(canvas)
        implant, inner, nwell = well_frame(group, ntap_inner_bottom)
        canvas.box(PSD, implant.left, implant.bottom, implant.right, implant.top)
        ntap = tie_ring(canvas, inner)
        canvas.box(NWELL, nwell.left, nwell.bottom, nwell.right, nwell.top)
        # The level shift's source is its well, so it is tied to its own ring as well as rising to the channel.
        for each in group:
            if not each.source_riser or each is shift:
                each.tie_down(canvas, inner.bottom - TIE_WIDTH // 2)
        wells.append((ntap, nwell))
        start = nwell.right + WELL_SPACE
    join_load(canvas, output_amplifier, output_load)

    # CHANNEL
    guard = PSD_TO_NFET_GATE + PSD_OVER_TIE
    floor = max([ntap.top + RING_CLEARANCE for ntap, _ in wells] + [link.top + LINK_TO_CHANNEL for link in links]
                + [each.box().top + RING_CLEARANCE for each in row])
    risers = [riser for each in well + [shift] + row for riser in each.risers if riser.net not in LOCAL]
    # A gate on VSS rises straight through the channel to the cell's ring beyond it.
    grounds = [riser for riser in risers if riser.net == SUPPLY["nmos"]]
    risers = [riser for riser in risers if riser not in grounds]
    centres, channel = route(canvas, risers, floor, CLOCKS, QUIET)
    blocks = [nwell.enlarged(NWELL_TO_PTAP, NWELL_TO_PTAP) for _, nwell in wells]
    blocks.append(channel.enlarged(RING_CLEARANCE, RING_CLEARANCE))
    blocks += [link.enlarged(RING_CLEARANCE, RING_CLEARANCE) for link in links]
    blocks += [each.box().enlarged(RING_CLEARANCE, RING_CLEARANCE) for each in row]
    blocks += [each.activ().enlarged(guard, guard) for each in row]
    ntap = wells[0][0]
    vdd = on_grid((ntap.left + ntap.right) // 2), ntap.bottom + TIE_WIDTH // 2
    lines = {"MD": cascode_line(memory_cascode, amplifier), "OD": cascode_line(output_cascode, output_amplifier)}
    probes = {switch.source: bus.center(), output_cascode.gate: absolute(output_cascode, output_cascode.gate_strap()).center()}
    probes |= {each.source: absolute(each, each.source_strap_box()).center() for each in (memory_cascode, output_cascode)}
    centres |= {net: (on_grid(point.x), on_grid(point.y)) for net, point in probes.items()}
    return Periphery(canvas, blocks, centres, vdd, bus, lines, ties, grounds)


# CELL
def placement(drawn):
    """The quarter turn that stands the row up along the array's left ring, its foot on the ring."""
    return db.Trans(db.Vector(drawn.ring["left"].left, 0)) * db.Trans.R90


def turned(place, turn):
    point = turn * db.Point(*place)
    return point.x, point.y


def gate_tap(canvas, pins, bus, turn):
    """A straight Metal2 from the hold pair's Metal1 bus to the array's memory gate riser."""
    strap = bus.transformed(turn)
    riser, half = pins.gate, METAL2_WIDTH // 2
    low, high = max(strap.bottom + VIA_CAP, riser.bottom + half), min(strap.top - VIA_CAP, riser.top - half)
    if low > high:
        raise LayoutError("the hold pair's bus and the array's memory gate riser share no height")
    y = on_grid(min(max(strap.center().y, low), high))
    x = strap.center().x
    wire = db.Box(x - VIA_CAP, y - half, riser.right, y + half)
    if not clear(wire, pins.others["MG"], METAL2_SPACE):
        raise LayoutError("the memory gate's wire into the array runs too near the array's other Metal2")
    canvas.via1(x, y)
    canvas.box(METAL2, wire.left, wire.bottom, wire.right, wire.top)
    return wire


def drain_tap(canvas, pins, port, line, turn):
    """A Metal2 from the cascode's source strap line into the array and a Via2 onto the port's side track."""
    line, track, half = line.transformed(turn), pins.drains[port], METAL2_WIDTH // 2
    x = track.center().x
    left, right = line.left, x + VIA_CAP
    corridor = db.Box(left, line.bottom, right, line.top).enlarged(METAL2_SPACE, METAL2_SPACE + half)
    blocked = [(box.bottom - METAL2_SPACE, box.top + METAL2_SPACE)
               for box in (polygon.bbox() for polygon in (pins.others[port] & db.Region(corridor)).each())]
    # The track's own Via2 are the port's too, but a new one must not touch them.
    apart = VIA2_SPACE + VIA2_SIZE // 2 - half
    vias = (polygon.bbox() for polygon in pins.via2.interacting(db.Region(track)).each())
    blocked += [(box.bottom - apart, box.top + apart) for box in vias]
    target = min(max(line.center().y, track.bottom + VIA_CAP), track.top - VIA_CAP)
    y = free_height(line.bottom + half, line.top - half, target, blocked, half)
    if y is None:
        raise LayoutError(f"no height along {port}'s cascode reaches the array's {port} track clear of its other Metal2")
    wire = db.Box(left, y - half, right, y + half)
    canvas.box(METAL2, wire.left, wire.bottom, wire.right, wire.top)
    via2(canvas, x, y)
    # A short cascode that ends below or above the track gets the track carried on to it in Metal3.
    reach = db.Box(track.left, min(y - VIA_CAP, track.bottom), track.right, max(y + VIA_CAP, track.top))
    if reach != track:
        if not clear(reach, pins.metal3 - db.Region(track), METAL3_SPACE):
            raise LayoutError(f"the array's {port} track can't be carried on to its cascode clear of other Metal3")
        canvas.box(METAL3, reach.left, reach.bottom, reach.right, reach.top)
    return wire


def trim_drops(canvas, pins, bottom):
    """Each trim gate carried down in Metal3 from a Via2 on its riser's lowest Via1 to the cell's lower edge."""
    half, drops = METAL2_WIDTH // 2, {}
    for port, via in sorted(pins.trims.items()):
        drop = db.Box(via.x - half, bottom, via.x + half, via.y + VIA_CAP)
        others = pins.metal3 + db.Region(list(drops.values()))
        if not clear(drop, others, METAL3_SPACE):
            raise LayoutError(f"{port}'s Metal3 to the lower edge runs too near other Metal3")
        via2(canvas, via.x, via.y)
        canvas.box(METAL3, drop.left, drop.bottom, drop.right, drop.top)
        drops[port] = drop
    return drops


def ground_gates(canvas, grounds, outer, turn):
    """Each gate riser on VSS carried in Metal2 across the channel to a Via1 on the cell ring's left side."""
    half, x = METAL2_WIDTH // 2, on_grid(outer.left + TIE_WIDTH // 2)
    wires = []
    for riser in grounds:
        start = turn * db.Point(riser.x, riser.bottom)
        wire = db.Box(x - VIA_CAP, start.y - half, start.x, start.y + half)
        if not clear(wire, canvas.region(METAL2), METAL2_SPACE):
            raise LayoutError("the Metal2 of a gate on VSS runs too near other Metal2 on its way to the ring")
        canvas.via1(x, start.y)
        wires.append(canvas.box(METAL2, wire.left, wire.bottom, wire.right, wire.top))
    return wires


def bridges(canvas, ring, inner):
    """Metal1 across the gap from the array's ring to the cell's ring, below, right and above the array."""
    rail = TIE_WIDTH // 2
    middle_x = on_grid((ring["bottom"].left + ring["bottom"].right) // 2)
    middle_y = on_grid((ring["right"].bottom + ring["right"].top) // 2)
    half = BRIDGE // 2
    canvas.box(METAL1, middle_x - half, inner.bottom - rail, middle_x + half, ring["bottom"].center().y)
    canvas.box(METAL1, middle_x - half, ring["top"].center().y, middle_x + half, inner.top + rail)
    canvas.box(METAL1, ring["right"].center().x, middle_y - half, inner.right + rail, middle_y + half)


def draw(sizes=None):
    devices = checked_devices(sizes)
    nets = dict(zip(array.ports(th_stage2.BITS), th_stage2.ARRAY_NETS))
    drawn = array_layout.draw(th_stage2.BITS)
    canvas = Canvas(NAME)
    child = canvas.layout.create_cell(drawn.canvas.cell.name)
    child.copy_tree(drawn.canvas.cell)
    canvas.cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    pins = array_pins(drawn.canvas.cell, nets)

    # PERIPHERY
    part = periphery(devices, nets)
    turn = placement(drawn)
    canvas.stamp(part.canvas, turn)
    ring = drawn.ring
    for tie in part.ties:
        box = tie.transformed(turn)
        if box.bottom < ring["left"].bottom or box.top > ring["left"].top:
            raise LayoutError("a source on VSS lies beyond the array's left ring, which it is tied to")
    gate_tap(canvas, pins, part.bus, turn)
    for port, line in part.lines.items():
        drain_tap(canvas, pins, port, line, turn)

    # RING
    blocks = [block.transformed(turn) for block in part.blocks]
    blocks.append(db.Box(0, 0, *drawn.size).enlarged(ARRAY_GAP, ARRAY_GAP))
    inner = extent(blocks)
    outer = tie_ring(canvas, inner, PSD, segmented=True)
    bridges(canvas, ring, inner)
    ground_gates(canvas, part.grounds, outer, turn)
    drops = trim_drops(canvas, pins, outer.bottom)

    # LABELS
    canvas.nets = {net: turned(place, turn) for net, place in part.centres.items()}
    canvas.nets["VDD"] = turned(part.vdd, turn)
    canvas.nets["VSS"] = on_grid((outer.left + outer.right) // 2), outer.bottom + TIE_WIDTH // 2
    texts = {}
    for port, drop in drops.items():
        canvas.nets[port] = drop.center().x, on_grid((drop.bottom + ring["bottom"].bottom) // 2)
        texts[port] = METAL3_TEXT
    for port in th_stage2.PORTS:
        if port not in canvas.nets:
            raise LayoutError(f"the port {port} reaches no device")
        canvas.text(texts.get(port, METAL1_TEXT), port, *canvas.nets[port])
    canvas.move_to_origin()
    return canvas


# EXTRACTED WIRING
def wiring(folder=kit.ROOT / "build" / "extracted"):
    """The extracted wiring of each net of th_stage2 in farads, every C card that touches the net, read as the
    array's; the array's own wiring is included."""
    return array.extracted_wiring(NAME, folder, LayoutError)


def build(path, sizes=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw(sizes).write(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.cells.th_stage2_layout", description="Write the GDS of th_stage2.")
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args(argv)
    try:
        build(arguments.gds)
    except (LayoutError, array.ArrayError) as error:
        parser.exit(1, f"th_stage2 layout: {error}\n")


if __name__ == "__main__":
    main()
