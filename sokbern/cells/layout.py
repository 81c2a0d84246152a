from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)

# RULES (nm)
GRID = 5
GATE_ENDCAP = 180
POLY_SPACE = 180
CONTACT = 160
CONTACT_SPACE = 180
CONTACT_IN_ACTIV = 70
CONTACT_IN_POLY = 70
ACTIV_CONTACT_TO_POLY = 110
METAL1_WIDE_SPACE = 220
METAL1_MIN_AREA = 90_000
METAL_ENDCAP = 50
VIA1_SIZE = 190
VIA1_IN_METAL2 = 5
METAL2_WIDTH = 200
METAL2_SPACE = 210
METAL2_MIN_AREA = 144_000
PSD_OVER_PFET_GATE = 300
PSD_TO_NFET_GATE = 300
PSD_OVER_TIE = 30
NWELL_OVER_NTAP = 240
NWELL_TO_PTAP = 240

# DEVICE GEOMETRY (nm)
END_DIFFUSION = CONTACT_IN_ACTIV + CONTACT + ACTIV_CONTACT_TO_POLY
INNER_DIFFUSION = 2 * ACTIV_CONTACT_TO_POLY + CONTACT
COLUMN = 290
COLUMN_INSET = 20
STRAP = 280
STRAP_GAP = 200
GATE_STRAP_GAP = 180
GATE_STRAP = 240
GATE_BAR_BOTTOM = GATE_STRAP_GAP - COLUMN_INSET + (GATE_STRAP - CONTACT) // 2 - CONTACT_IN_POLY
GATE_BAR = CONTACT + 2 * CONTACT_IN_POLY
RISER_PITCH = 420
DRAIN_STRAP = 300
TIE_WIDTH = 300
TIE_METAL_INSET = 5
RING_CLEARANCE = METAL1_WIDE_SPACE


class LayoutError(ValueError):
    pass


def on_grid(value):
    return value // GRID * GRID


def up_to_grid(value):
    return -(-value // GRID) * GRID


def to_nm(microns, what="value"):
    value = round(microns * 1000)
    if abs(value - microns * 1000) > 1e-6 or value % GRID:
        raise LayoutError(f"{what} {microns} um is off the {GRID} nm grid")
    return value


def spread(start, stop, size=CONTACT, space=CONTACT_SPACE):
    """Lower edges of as many cuts of size as fit between start and stop, centred, on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + on_grid((stop - start - span) // 2)
    return [first + n * (size + space) for n in range(count)]


class Canvas:
    """One flat cell, drawn in nanometres."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.nets = {}

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise LayoutError(f"empty box on {layer}: {left} {bottom} {right} {top}")
        self.shapes(layer).insert(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def frame(self, layer, outer, inner):
        self.shapes(layer).insert(db.Region(outer) - db.Region(inner))

    def contact(self, left, bottom):
        self.box(CONT, left, bottom, left + CONTACT, bottom + CONTACT)

    def via1(self, x, y):
        half = VIA1_SIZE // 2
        self.box(VIA1, x - half, y - half, x - half + VIA1_SIZE, y - half + VIA1_SIZE)

    def text(self, layer, string, x, y):
        self.shapes(layer).insert(db.Text(string, db.Trans(db.Point(x, y))))

    def region(self, layer):
        return db.Region(self.shapes(layer))

    def stamp(self, other, trans):
        """Copy every shape of another canvas into this one, moved by trans."""
        for index in other.layout.layer_indexes():
            layer = self.layout.layer(other.layout.get_info(index))
            self.cell.shapes(layer).insert(other.cell.shapes(index), trans)

    def move_to_origin(self):
        box = self.cell.bbox()
        self.cell.transform(db.Trans(-box.left, -box.bottom))
        self.nets = {net: (x - box.left, y - box.bottom) for net, (x, y) in self.nets.items()}

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(str(path), options)


@dataclass(frozen=True)
class Riser:
    """A terminal brought up on Metal2 at x, from bottom to the routing channel."""

    net: str
    x: int
    bottom: int


@dataclass
class Transistor:
    """A row of gate fingers on one Activ strip: gates joined by a poly bar and a Metal1 strap above,
    sources strapped in Metal1 below, drains strapped in Metal2 across their contacts.
    Column 0 is always a source; with drain and source on one net every column is a source.
    A band (low, high) above the Activ's lower edge limits a terminal's contacts and Metal1 to it,
    and a banded source column is only a contact wide.
    Without a source strap the source columns end at their band, for the caller to join.
    The gate riser stands gate_reach left of column 0, the drain riser drain_reach right of the last drain.
    x and y place the Activ's lower left corner."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    finger: int
    length: int
    fingers: int
    source_riser: bool = True
    source_strap: bool = True
    gate_riser: bool = True
    drain_riser: bool = True
    source_band: tuple = None
    drain_band: tuple = None
    gate_lift: int = 0
    gate_reach: int = 0
    drain_reach: int = 0
    x: int = 0
    y: int = 0
    risers: list = field(default_factory=list)

    @property
    def pitch(self):
        return self.length + INNER_DIFFUSION

    @property
    def activ_length(self):
        return 2 * END_DIFFUSION + self.fingers * self.length + (self.fingers - 1) * INNER_DIFFUSION

    def column(self, k):
        return CONTACT_IN_ACTIV + CONTACT // 2 + k * self.pitch

    def finger_left(self, n):
        return END_DIFFUSION + n * self.pitch

    def finger_centre(self, n):
        return self.finger_left(n) + on_grid(self.length // 2)

    @property
    def shorted(self):
        return self.drain == self.source

    @property
    def sources(self):
        return range(0, self.fingers + 1, 1 if self.shorted else 2)

    @property
    def drains(self):
        return range(0) if self.shorted else range(1, self.fingers + 1, 2)

    @property
    def gate_x(self):
        return self.column(0) - self.gate_reach

    @property
    def drain_x(self):
        return self.column(self.drains[-1]) + self.drain_reach if self.drain_reach else self.column(self.drains[0])

    @property
    def riser_x(self):
        return self.column(0) - RISER_PITCH

    def band(self, k):
        band = self.source_band if k in self.sources else self.drain_band
        return band or (CONTACT_IN_ACTIV, self.finger - CONTACT_IN_ACTIV)

    def rows(self, k):
        rows = spread(*self.band(k))
        if not rows:
            raise LayoutError(f"{self.name}: no contact fits in {self.band(k)} of a {self.finger} nm finger")
        return rows

    def banded(self, k):
        return (self.source_band if k in self.sources else self.drain_band) is not None

    def column_width(self, k):
        return CONTACT if self.banded(k) and k in self.sources else COLUMN

    def column_span(self, k):
        """The column's Metal1 from bottom to top, relative to the Activ's corner."""
        if not self.banded(k):
            low, high = COLUMN_INSET, self.finger - COLUMN_INSET
        else:
            rows = self.rows(k)
            low, high = rows[0] - METAL_ENDCAP, rows[-1] + CONTACT + METAL_ENDCAP
            tall = up_to_grid(-(-METAL1_MIN_AREA // COLUMN))
            if k in self.drains and high - low < tall:
                low = max(COLUMN_INSET, min(on_grid((low + high - tall) // 2), self.finger - COLUMN_INSET - tall))
                high = low + tall
        if k in self.sources and self.source_strap:
            low = self.source_strap_box()[1]
        return low, high

    @property
    def middle(self):
        """Height of the drain strap."""
        if not self.drains:
            return on_grid(self.finger // 2)
        rows = self.rows(self.drains[0])
        return on_grid((rows[0] + rows[-1] + CONTACT) // 2)

    def local_box(self):
        """The extent of everything but the risers, relative to the Activ's corner."""
        left = min(0, self.gate_strap()[0], self.source_strap_box()[0] if self.source_strap else 0)
        right = max(self.activ_length, self.gate_bar()[2], self.gate_strap()[2])
        if self.drains:
            right = max(right, max(self.column(self.drains[-1]), self.drain_x) + VIA1_SIZE // 2 + VIA1_IN_METAL2)
        bottom = self.source_strap_box()[1] if self.source_strap else -GATE_ENDCAP
        return db.Box(left, bottom, right, self.gate_bar()[3])

    def box(self):
        return self.local_box().moved(self.x, self.y)

    def place(self, left, base):
        self.x = left - self.local_box().left
        self.y = base

    def activ(self):
        return db.Box(0, 0, self.activ_length, self.finger).moved(self.x, self.y)

    def gate_bar(self):
        left = min(self.finger_centre(0) - CONTACT // 2 - CONTACT_IN_POLY, self.finger_left(0))
        right = max(self.finger_centre(self.fingers - 1) + CONTACT // 2 + CONTACT_IN_POLY,
                    self.finger_left(self.fingers - 1) + self.length)
        bottom = self.finger + GATE_BAR_BOTTOM + self.gate_lift
        return left, bottom, right, bottom + GATE_BAR

    def gate_strap(self):
        bottom = self.finger - COLUMN_INSET + GATE_STRAP_GAP + self.gate_lift
        left = self.finger_centre(0) - CONTACT // 2 - METAL_ENDCAP
        if self.gate_riser:
            left = min(left, self.gate_x - VIA1_SIZE // 2 - METAL_ENDCAP)
        right = self.finger_centre(self.fingers - 1) + CONTACT // 2 + METAL_ENDCAP
        short = up_to_grid(-(-METAL1_MIN_AREA // GATE_STRAP)) - (right - left)
        if short > 0:
            left, right = left - on_grid(short // 2), right + short - on_grid(short // 2)
        return left, bottom, right, bottom + GATE_STRAP

    def source_strap_box(self):
        top = -STRAP_GAP + COLUMN_INSET
        left = self.riser_x - VIA1_SIZE // 2 - METAL_ENDCAP if self.source_riser else self.column(0) - COLUMN // 2
        return left, top - STRAP, self.column(self.sources[-1]) + COLUMN // 2, top

    def draw(self, canvas):
        def put(layer, left, bottom, right, top):
            return canvas.box(layer, self.x + left, self.y + bottom, self.x + right, self.y + top)

        put(ACTIV, 0, 0, self.activ_length, self.finger)
        bar = self.gate_bar()
        put(GATPOLY, *bar)
        for n in range(self.fingers):
            put(GATPOLY, self.finger_left(n), -GATE_ENDCAP, self.finger_left(n) + self.length, bar[3])
            canvas.contact(self.x + self.finger_centre(n) - CONTACT // 2, self.y + bar[1] + CONTACT_IN_POLY)
        strap = self.gate_strap()
        put(METAL1, *strap)
        gate_y = (strap[1] + strap[3]) // 2

        for k in range(self.fingers + 1):
            centre, half = self.column(k), self.column_width(k) // 2
            for bottom in self.rows(k):
                canvas.contact(self.x + centre - CONTACT // 2, self.y + bottom)
            low, high = self.column_span(k)
            put(METAL1, centre - half, low, centre + half, high)
        if self.source_strap:
            put(METAL1, *self.source_strap_box())

        self.risers = []
        if self.gate_riser:
            canvas.via1(self.x + self.gate_x, self.y + gate_y)
            self.risers.append(Riser(self.gate, self.x + self.gate_x, self.y + gate_y - VIA1_SIZE // 2 - METAL_ENDCAP))
        drains = [self.column(k) for k in self.drains]
        if drains:
            half = DRAIN_STRAP // 2
            put(METAL2, drains[0] - VIA1_SIZE // 2 - VIA1_IN_METAL2, self.middle - half,
                max(drains[-1], self.drain_x) + VIA1_SIZE // 2 + VIA1_IN_METAL2, self.middle + half)
            for x in drains:
                canvas.via1(self.x + x, self.y + self.middle)
            if self.drain_riser:
                self.risers.append(Riser(self.drain, self.x + self.drain_x, self.y + self.middle))
        if self.source_strap and self.source_riser:
            source = self.source_strap_box()
            source_y = (source[1] + source[3]) // 2
            canvas.via1(self.x + self.riser_x, self.y + source_y)
            self.risers.insert(0, Riser(self.source, self.x + self.riser_x, self.y + source_y - VIA1_SIZE // 2 - METAL_ENDCAP))
        return self

    def tie_down(self, canvas, rail_top):
        """Join the source strap to a ring whose Metal1 ends at rail_top below it."""
        left, _, right, top = self.source_strap_box()
        canvas.box(METAL1, self.x + left, rail_top, self.x + right, self.y + top)


def sides(outer, inner):
    """A frame as four boxes: bottom and top the whole width, left and right between them."""
    return {"bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}


def tie_ring(canvas, inner, implant=None, segmented=False):
    """A closed Activ ring outside inner, contacted all round to a Metal1 ring; returns its outer box.
    A segmented ring is drawn as four boxes a layer, so that one side can be named and taken away."""
    outer = inner.enlarged(TIE_WIDTH, TIE_WIDTH)
    frames = [(ACTIV, outer, inner),
              (METAL1, outer.enlarged(-TIE_METAL_INSET, -TIE_METAL_INSET), inner.enlarged(TIE_METAL_INSET, TIE_METAL_INSET))]
    if implant:
        frames.append((implant, outer.enlarged(PSD_OVER_TIE, PSD_OVER_TIE), inner.enlarged(-PSD_OVER_TIE, -PSD_OVER_TIE)))
    for layer, frame_outer, frame_inner in frames:
        if segmented:
            for box in sides(frame_outer, frame_inner).values():
                canvas.box(layer, box.left, box.bottom, box.right, box.top)
        else:
            canvas.frame(layer, frame_outer, frame_inner)
    across = spread(outer.left + CONTACT_IN_ACTIV, outer.right - CONTACT_IN_ACTIV)
    for y in (outer.bottom + CONTACT_IN_ACTIV, inner.top + CONTACT_IN_ACTIV):
        for x in across:
            canvas.contact(x, y)
    upright = spread(inner.bottom + CONTACT_SPACE - CONTACT_IN_ACTIV, inner.top - CONTACT_SPACE + CONTACT_IN_ACTIV)
    for x in (outer.left + CONTACT_IN_ACTIV, inner.right + CONTACT_IN_ACTIV):
        for y in upright:
            canvas.contact(x, y)
    return outer


class Turned:
    """A transistor drawn a quarter turn clockwise, its fingers lying across: the gate strap stands
    on the right and the source strap on the left. It has no risers."""

    def __init__(self, transistor):
        self.transistor = replace(transistor, source_riser=False, gate_riser=False, drain_riser=False, x=0, y=0)
        self.name, self.kind = transistor.name, transistor.kind
        self.x = self.y = 0
        self.risers = []

    @property
    def turn(self):
        return db.Trans(db.Trans.R270, self.x, self.y)

    def turned(self, box):
        return db.Box(*box).transformed(self.turn)

    def box(self):
        return self.transistor.local_box().transformed(self.turn)

    def activ(self):
        return self.transistor.activ().transformed(self.turn)

    def gate_strap(self):
        return self.turned(self.transistor.gate_strap())

    def source_strap(self):
        return self.turned(self.transistor.source_strap_box())

    def place(self, right, bottom):
        """Place with the box's right edge at right and its lower edge at bottom."""
        box = self.transistor.local_box().transformed(db.Trans.R270)
        self.x, self.y = right - box.right, bottom - box.bottom

    def draw(self, canvas):
        alone = Canvas(self.name)
        self.transistor.draw(alone)
        canvas.stamp(alone, self.turn)
        return self

    def tie_left(self, canvas, rail_x):
        """Join the source strap to a ring whose Metal1 reaches rail_x on its left."""
        strap = self.source_strap()
        canvas.box(METAL1, rail_x, strap.bottom, strap.right, strap.top)


# UPPER METALS
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA2_SIZE = 190


def via2(canvas, x, y):
    half = VIA2_SIZE // 2
    canvas.box(VIA2, x - half, y - half, x - half + VIA2_SIZE, y - half + VIA2_SIZE)


# READING
def read_cell(path, name, error=LayoutError):
    """A layout file's cell, or the given error for a missing or unreadable file or a missing cell."""
    path = Path(path)
    if not path.is_file():
        raise error(f"there is no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path} can't be read: {failure}") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path} holds no cell {name}")
    return layout, cell


# TRACKS
def pack_tracks(spans, order, gap, refuse=None):
    """Left-edge assignment of the spans {net: (left, right)} to tracks in the given net order, each span at least
    gap from the others on its track; refuse(net, index, chosen) may turn a free track down."""
    tracks, chosen = [], {}
    for net in order:
        left, right = spans[net]
        # A refusal may turn down a new track too, so the search goes on past the tracks there are, up to two fresh
        # tracks a net, which any rule that keeps nets a track or two apart accepts.
        limit = len(tracks) + 2 * len(order) + 1
        for index in range(limit):
            if index == len(tracks):
                tracks.append([])
            if any(left < other_right + gap and other_left < right + gap for other_left, other_right in tracks[index]):
                continue
            if refuse and refuse(net, index, chosen):
                continue
            tracks[index].append((left, right))
            chosen[net] = index
            break
        else:
            raise LayoutError(f"{net}: no track of {limit} takes it")
    return chosen
