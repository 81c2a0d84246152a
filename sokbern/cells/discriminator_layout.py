import argparse
import math
from dataclasses import dataclass, field, replace
from numbers import Integral, Real
from pathlib import Path

import klayout.db as db

from . import discriminator
from .layout import (COLUMN, COLUMN_INSET, CONTACT, INNER_DIFFUSION, METAL1_MIN_AREA, METAL1_TEXT, METAL2,
                     METAL2_MIN_AREA, METAL2_WIDTH, METAL3, METAL_ENDCAP, NWELL, NWELL_OVER_NTAP, NWELL_TO_PTAP, PSD,
                     PSD_OVER_PFET_GATE, PSD_OVER_TIE, PSD_TO_NFET_GATE, RING_CLEARANCE, RISER_PITCH, TIE_WIDTH,
                     VIA1_SIZE, Canvas, LayoutError, Riser, Transistor, on_grid, tie_ring, to_nm, up_to_grid, via2)
from .th_stage_layout import (DEVICE_GAP, FINGERS, LENGTH_UM, NWELL_TO_NMOS, PAIR_GATE_LIFT, SUPPLY, extent,
                              quiet_band, route, well_frame)

NAME = "discriminator"
CLOCKS = {"AZ", "AZB", "PH1", "PH1B"}
# The logic's nets swing from rail to rail as the clocks do, and so do the gates of the A cascodes.
SWITCHING = CLOCKS | {"n1", "n2", "sp", "sm", "spb", "smb", "up", "un", "q", "la", "lb", "ka", "kb", "DOUT", "DOUTB", "skg",
                      "srg"}
# The held memory gate, the input node and the memory drain, kept two tracks from any switching net near them.
QUIET = {"IN", "pg", "mc"}
# The input moves with the signal while the memory gate holds, so their tracks stand apart as well.
APART = {("pg", "IN")}
# Metal of a quiet net keeps this far from metal of a switching one on the same layer.
QUIET_CLEARANCE = 500

# FLOORPLAN
# Two tiers, each a th_stage-like row of NMOS and wells under a channel of its own. The lower tier holds the
# memory, the auto-zero switch, the decision's first inverter, the current switch, the branch switches' NMOS halves,
# the branch clamps and the sink of A; the upper tier holds the branch switches' PMOS halves, the source of A, the
# negative branch's PMOS clamp, the gate switches of both A cascodes and the logic. The upper tier is
# turned over under the ring's upper side, so that the two channels meet in the middle. A block is an NMOS row or
# a well with the net it sits on.
LOWER = (
    ("nmos", ("pass_p", "a_sink", "a_sink_cascode", "branch_clamp_p", "pass_n", "branch_clamp_n", "switch_n")),
    ("IN", ("switch_p",)),
    ("nmos", ("inverter1_n", "autozero_switch_n", "autozero_dummy_n")),
    ("VDD", ("inverter1_p", "autozero_dummy_p", "autozero_switch_p", "memory", "memory_cascode", "input_capacitor")),
)
UPPER = (
    ("nmos", ("sink_gate_off", "source_gate_pass")),
    ("VDD", ("pass_p_pmos", "pass_n_pmos", "branch_clamp_n_pmos", "sink_gate_pass", "source_gate_off", "a_source_cascode",
             "a_source", "inverter2_p", "nor_p_pull_up_a", "nor_p_pull_up_b", "pass_p_drive_p", "nor_n_pull_up_a",
             "nor_n_pull_up_b", "pass_n_drive_p", "latch_in_pa", "latch_in_pb", "latch_keep_pb", "latch_keep_pa",
             "latch_out_p", "complement_p")),
    ("nmos", ("inverter2_n", "nor_p_pull_down_a", "nor_p_pull_down_b", "pass_p_drive_n", "nor_n_pull_down_a",
              "nor_n_pull_down_b", "pass_n_drive_n", "latch_in_nb", "latch_in_na", "latch_keep_na", "latch_keep_nb",
              "latch_out_n", "complement_n")),
)
TIERS = (LOWER, UPPER)

# LIMITS
# A finger of 0.3 um holds one contact row; below 0.4 um its drain column is widened to keep the 0.09 um2 of M1.d.
FINGER_UM = (0.3, 10.0)

# SPACING (nm)
METAL1_SPACE = 180
# NW.b1: n wells on different nets stand 1.8 um apart.
WELL_SPACE = 1800
VIA_CAP = VIA1_SIZE // 2 + METAL_ENDCAP


# SIZES
def checked_devices(sizes=None):
    """The netlist's devices with sizes applied, refused with a LayoutError where they can't be drawn."""
    try:
        devices = discriminator.devices(sizes)
    except (TypeError, ValueError, AttributeError) as error:
        raise LayoutError(f"sizes refused by discriminator: {error}") from None
    blocks = {name: net for tier in TIERS for net, names in tier for name in names}
    for device in devices:
        if device.name not in blocks:
            raise LayoutError(f"{device.name}: the floorplan has no place for it")
        kind = "nmos" if blocks[device.name] == "nmos" else "pmos"
        if device.kind != kind:
            raise LayoutError(f"{device.name}: the floorplan holds a {kind} here, not {device.kind!r}")
        for name, (low, high) in (("finger_um", FINGER_UM), ("length_um", LENGTH_UM)):
            value = getattr(device, name)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or not low <= value <= high:
                raise LayoutError(f"{device.name}: {name} = {value!r} is outside {low} to {high} um")
            to_nm(value, f"{device.name}: {name}")
        if isinstance(device.fingers, bool) or not isinstance(device.fingers, Integral) or not FINGERS[0] <= device.fingers <= FINGERS[1]:
            raise LayoutError(f"{device.name}: fingers = {device.fingers!r} must be a whole number from {FINGERS[0]} to {FINGERS[1]}")
        well = blocks[device.name]
        if well not in ("nmos", SUPPLY["pmos"]):
            if device.bulk != well or device.source != well:
                raise LayoutError(f"{device.name}: its well must be on its own source, {well}")
            if {device.drain, device.gate} & set(SUPPLY.values()):
                raise LayoutError(f"{device.name}: in a well of its own, neither its drain nor its gate may be on a supply")
            continue
        own = SUPPLY[device.kind]
        if device.bulk != own:
            raise LayoutError(f"{device.name}: a {device.kind} body must be on {own}, not {device.bulk}")
        other = set(SUPPLY.values()) - {own}
        supplies = {device.drain, device.gate, device.source} & set(SUPPLY.values())
        capacitor = device.drain == device.source == own
        if other & supplies or device.gate in SUPPLY.values() or (device.drain == own and not capacitor):
            raise LayoutError(f"{device.name}: only a source, or a capacitor's drain and source, may be on a supply, "
                              f"and only on {own}")
    missing = set(blocks) - {device.name for device in devices}
    if missing:
        raise LayoutError(f"the netlist has no {', '.join(sorted(missing))}")
    return devices


# NARROW FINGERS
@dataclass
class Narrow(Transistor):
    """A transistor whose drain columns may be wider than the source columns, for fingers too short to give a
    column of the usual width its least Metal1 area, and whose source riser may stand further off than a pitch."""

    drain_column: int = COLUMN
    source_reach: int = RISER_PITCH

    @property
    def riser_x(self):
        return self.column(0) - self.source_reach

    def column_width(self, k):
        return self.drain_column if k in self.drains else super().column_width(k)

    def column_span(self, k):
        if k not in self.drains or not self.banded(k):
            return super().column_span(k)
        # A banded drain column grows to its least area at its own width, which fits in any finger it was made for.
        rows = self.rows(k)
        low, high = rows[0] - METAL_ENDCAP, rows[-1] + CONTACT + METAL_ENDCAP
        tall = up_to_grid(-(-METAL1_MIN_AREA // self.drain_column))
        if high - low < tall:
            low = max(COLUMN_INSET, min(on_grid((low + high - tall) // 2), self.finger - COLUMN_INSET - tall))
            high = low + tall
        return low, high

    def local_box(self):
        box = super().local_box()
        if self.drains:
            box.right = max(box.right, self.column(self.drains[-1]) + self.drain_column // 2)
        return box


def drain_column(finger, length):
    """The width of a drain column that holds the least Metal1 area on a finger, on a 10 nm step."""
    height = finger - 2 * COLUMN_INSET
    width = max(COLUMN, -(-METAL1_MIN_AREA // height // 10) * 10)
    pitch = length + INNER_DIFFUSION
    if pitch - width // 2 - COLUMN // 2 < METAL1_SPACE:
        raise LayoutError(f"a drain column of {width} nm on a {finger} nm finger comes too near its sources at L = {length} nm")
    return width


def clash(one, other):
    """Whether two sets of nets hold a quiet net and a switching one, or the two nets of a pair in APART."""
    pairs = [(quiet, switching) for quiet in QUIET for switching in SWITCHING] + sorted(APART)
    return any((a in one and b in other) or (b in one and a in other) for a, b in pairs)


def mixed(one, other):
    return clash({one}, {other})


def transistors(devices):
    parts = {}
    for device in devices:
        finger, length = to_nm(device.finger_um), to_nm(device.length_um)
        try:
            width = drain_column(finger, length)
        except LayoutError as error:
            raise LayoutError(f"{device.name}: {error}") from None
        part = Narrow(device.name, device.kind, device.drain, device.gate, device.source, finger, length,
                      device.fingers, source_riser=device.source != SUPPLY[device.kind],
                      drain_reach=RISER_PITCH if device.gate in CLOCKS else 0, drain_column=width)
        # As th_stage's hold pair, a device whose gate and channel end are one quiet and one switching lifts its
        # gate strap, keeps that end's contacts in the lower third of its fingers, and stands that end's riser
        # off the gate riser.
        if mixed(device.gate, device.source) or mixed(device.gate, device.drain):
            part = replace(part, gate_lift=PAIR_GATE_LIFT)
            if mixed(device.gate, device.source):
                part = replace(part, source_band=quiet_band(finger), source_reach=2 * RISER_PITCH)
            if mixed(device.gate, device.drain) and not part.shorted:
                part = replace(part, drain_band=quiet_band(finger), drain_reach=RISER_PITCH)
        parts[device.name] = part
    return parts


# PLACEMENT
def nets(transistor):
    return {transistor.drain, transistor.gate, transistor.source} - set(SUPPLY.values())


def place_row(row, start, base):
    """Place the transistors left to right from start, with their Activ at height base; neighbours whose nets
    clash stand the quiet clearance apart."""
    left = start
    for each, following in zip(row, row[1:] + [None]):
        each.place(left, base)
        gap = QUIET_CLEARANCE if following and clash(nets(each), nets(following)) else DEVICE_GAP
        left = each.box().right + gap


def frame(row, ntap_inner_bottom, net):
    """th_stage's well frame, whose ring stands the quiet clearance off the devices where the well is on a quiet
    net and a device in it has a switching gate."""
    implant, inner, nwell = well_frame(row, ntap_inner_bottom)
    if clash({net}, set().union(*(nets(each) for each in row))):
        grow = QUIET_CLEARANCE - RING_CLEARANCE
        inner = db.Box(inner.left - grow, inner.bottom, inner.right + grow, inner.top + grow)
        nwell = inner.enlarged(TIE_WIDTH + NWELL_OVER_NTAP, TIE_WIDTH + NWELL_OVER_NTAP)
    return implant, inner, nwell


# TIERS
@dataclass
class Tier:
    """One tier drawn on its own, its foot on the cell ring's side at y = 0 and its channel above.
    The risers of every net are gathered before the channel is routed. vdd is the VDD well's ring, and corner
    the via stack on it that joins it to the other tier's."""

    canvas: Canvas
    risers: list = field(default_factory=list)
    blocks: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    vdd: db.Box = None
    corner: tuple = None
    floor: int = 0
    centres: dict = field(default_factory=dict)
    channel: db.Box = None

    @property
    def nets(self):
        return {riser.net for riser in self.risers}


def tier(parts, plan, name):
    canvas = Canvas(name)
    rows = [[parts[each] for each in names] for _, names in plan]
    nmos = [each for (net, _), row in zip(plan, rows) if net == "nmos" for each in row]
    pmos = [each for (net, _), row in zip(plan, rows) if net != "nmos" for each in row]
    found = Tier(canvas)

    # Seen from the tier, the cell's ring spans y = -TIE_WIDTH to 0; the n wells and their rings sit on it.
    nwell_bottom = NWELL_TO_PTAP
    ntap_inner_bottom = nwell_bottom + NWELL_OVER_NTAP + TIE_WIDTH
    pmos_base = ntap_inner_bottom + max([PSD_OVER_PFET_GATE + PSD_OVER_TIE]
                                        + [RING_CLEARANCE - each.local_box().bottom for each in pmos])
    nmos_base = RING_CLEARANCE - min([0] + [each.local_box().bottom for each in nmos])

    # BLOCKS
    start, previous, last_well = 0, None, None
    for (net, _), row in zip(plan, rows):
        if net == "nmos":
            place_row(row, start + (NWELL_TO_NMOS if previous else 0), nmos_base)
            for each in row:
                each.draw(canvas)
                if not each.source_riser:
                    each.tie_down(canvas, -TIE_WIDTH // 2)
            start = max(each.box().right for each in row)
            guard = PSD_TO_NFET_GATE + PSD_OVER_TIE
            found.blocks += [each.box().enlarged(RING_CLEARANCE, RING_CLEARANCE) for each in row]
            found.blocks += [each.activ().enlarged(guard, guard) for each in row]
        else:
            left = start + {None: 0, "nmos": NWELL_TO_NMOS}.get(previous, WELL_SPACE)
            if last_well is not None:
                left = max(left, last_well + WELL_SPACE)
            place_row(row, 0, pmos_base)
            offset = left - frame(row, ntap_inner_bottom, net)[2].left
            for each in row:
                each.x += offset
                each.draw(canvas)
            implant, inner, nwell = frame(row, ntap_inner_bottom, net)
            canvas.box(PSD, implant.left, implant.bottom, implant.right, implant.top)
            ntap = tie_ring(canvas, inner)
            canvas.box(NWELL, nwell.left, nwell.bottom, nwell.right, nwell.top)
            # A device in a well of its own has its source on the well, so it is tied to the ring as well as rising.
            for each in row:
                if not each.source_riser or net != SUPPLY["pmos"]:
                    each.tie_down(canvas, inner.bottom - TIE_WIDTH // 2)
            if net == SUPPLY["pmos"]:
                if found.vdd:
                    raise LayoutError(f"{name} has more than one well on {net}")
                found.vdd, found.corner = ntap, well_stack(canvas, ntap)
            found.rings.append((net, ntap))
            found.blocks.append(nwell.enlarged(NWELL_TO_PTAP, NWELL_TO_PTAP))
            start = last_well = nwell.right
        previous = net

    if not found.vdd:
        raise LayoutError(f"{name} has no well on {SUPPLY['pmos']}")
    found.risers += [riser for each in nmos + pmos for riser in each.risers]
    # The channel's lowest tracks carry switching nets, so it stands the quiet clearance above quiet metal.
    tops = [(ntap.top, {net}) for net, ntap in found.rings] + [(each.box().top, nets(each)) for each in nmos + pmos]
    found.floor = max(top + (QUIET_CLEARANCE if held & QUIET else RING_CLEARANCE) for top, held in tops)
    return found


# WELL JOIN
def well_stack(canvas, ntap):
    """A Via1 and a Via2 on the ring's upper left corner, with a Metal2 pad down its left side, clear of the
    devices' risers; returns the stack's centre."""
    x, y = ntap.left + TIE_WIDTH // 2, ntap.top - TIE_WIDTH // 2
    half, tall = METAL2_WIDTH // 2, up_to_grid(-(-METAL2_MIN_AREA // METAL2_WIDTH))
    canvas.via1(x, y)
    canvas.box(METAL2, x - half, y + VIA_CAP - tall, x + half, y + VIA_CAP)
    via2(canvas, x, y)
    return x, y


def join_wells(canvas, corners, middle):
    """Metal3 from each well's stack to the height middle and along it, which no other Metal3 crosses."""
    half = METAL2_WIDTH // 2
    for x, y in corners:
        low, high = sorted((y, middle))
        canvas.box(METAL3, x - half, low - (VIA_CAP if y < middle else half), x + half,
                   high + (VIA_CAP if y > middle else half))
    xs = [x for x, _ in corners]
    canvas.box(METAL3, min(xs) - half, middle - half, max(xs) + half, middle + half)


# SPINE
def spine(tiers):
    """The nets that rise in both tiers, each given a Metal2 column left of the devices, and a riser onto the
    channel of each tier at that column."""
    shared = sorted(tiers[0].nets & tiers[1].nets)
    last = -QUIET_CLEARANCE - METAL2_WIDTH
    columns = {net: last - RISER_PITCH * (len(shared) - 1 - index) for index, net in enumerate(shared)}
    for each in tiers:
        each.risers += [Riser(net, x, each.floor - VIA_CAP) for net, x in columns.items()]
    return columns


# CELL
def draw(sizes=None):
    devices = checked_devices(sizes)
    parts = transistors(devices)
    tiers = [tier(parts, plan, f"tier{index}") for index, plan in enumerate(TIERS)]
    columns = spine(tiers)
    for each in tiers:
        each.centres, each.channel = route(each.canvas, each.risers, each.floor, SWITCHING, QUIET, APART)
        each.blocks.append(each.channel.enlarged(RING_CLEARANCE, RING_CLEARANCE))

    # The upper tier turns over about its foot, so its channel faces the lower one's across a gap wide enough for
    # a quiet track on one side and a switching one on the other.
    lower, upper = tiers
    height = lower.channel.top + QUIET_CLEARANCE + upper.channel.top
    turns = [db.Trans(), db.Trans(db.Trans.M0, db.Vector(0, height))]
    canvas = Canvas(NAME)
    for each, turn in zip(tiers, turns):
        canvas.stamp(each.canvas, turn)

    # SPINE AND WELLS
    half = METAL2_WIDTH // 2
    for net, x in columns.items():
        canvas.box(METAL2, x - half, lower.floor - VIA_CAP, x + half, height - upper.floor + VIA_CAP)
    corners = [turn * db.Point(*each.corner) for each, turn in zip(tiers, turns)]
    join_wells(canvas, [(point.x, point.y) for point in corners], lower.channel.top + QUIET_CLEARANCE // 2)

    # RING
    inner = extent(block.transformed(turn) for each, turn in zip(tiers, turns) for block in each.blocks)
    inner.bottom, inner.top = 0, height
    ring = tie_ring(canvas, inner, PSD)

    # LABELS
    for each, turn in reversed(list(zip(tiers, turns))):
        for net, place in each.centres.items():
            point = turn * db.Point(*place)
            canvas.nets[net] = point.x, point.y
    ntap = lower.vdd
    canvas.nets["VDD"] = on_grid((ntap.left + ntap.right) // 2), ntap.bottom + TIE_WIDTH // 2
    canvas.nets["VSS"] = on_grid((ring.left + ring.right) // 2), ring.bottom + TIE_WIDTH // 2
    for port in discriminator.PORTS:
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
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.cells.discriminator_layout",
                                     description="Write the GDS of the discriminator.")
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args(argv)
    try:
        build(arguments.gds)
    except LayoutError as error:
        parser.exit(1, f"discriminator layout: {error}\n")


if __name__ == "__main__":
    main()
