import math
import re
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

from sokbern import gmid, kit

THERMAL_V = 0.02585


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    a_ua: float = 20.0
    b: float = 1.93
    fclk_mhz: float = 10.0
    settling_pct: float = 0.2
    kit: str = kit.KIT

    @property
    def a(self):
        return self.a_ua * 1e-6

    @property
    def period(self):
        return 1e-6 / self.fclk_mhz


def check(spec):
    """Refuses a specification the loop can't run; returns the warnings for one it can."""
    for name in ("a_ua", "b", "fclk_mhz", "settling_pct"):
        value = getattr(spec, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{name} = {value!r} is not a finite number")
    if spec.a_ua <= 0:
        raise SpecError(f"A = {spec.a_ua:g} uA must be positive")
    if spec.fclk_mhz <= 0:
        raise SpecError(f"fclk = {spec.fclk_mhz:g} MHz must be positive")
    if not 0 < spec.settling_pct < 100:
        raise SpecError(f"settling target {spec.settling_pct:g} % of A must lie between 0 and 100")
    if spec.b > 2:
        raise SpecError(f"B = {spec.b:g} is above 2: the orbit leaves the box and diverges")
    if spec.b <= 1:
        raise SpecError(f"B = {spec.b:g} is at or below 1: the map is not chaotic")
    kit.check_kit(spec.kit)
    if spec.b < math.sqrt(2):
        return [f"B = {spec.b:g} is below sqrt(2) = {math.sqrt(2):.5f}: the map is not ergodic on its box"]
    return []


# CHOICES
# Each value here is a design choice with its reason in doc/sizing.md; every size follows from these and the tables.
MODULATION = 0.625
MARGIN_V = 0.05
SOURCE_GM_ID = 7.0
SOURCE_CASCODE_GM_ID = 11.0
MEMORY_CASCODE_GM_ID = 20.0
AMPLIFIER_SHARE = 1 / 16
LENGTH_UM = {"memory": 0.13, "memory_cascode": 0.25, "amplifier": 0.5, "source": 1.0, "source_cascode": 0.5,
             "switch": 0.35, "output": 0.13, "ptriode": 0.75}
FINGER_MAX_UM = {"memory": 5.0, "memory_cascode": 5.0, "amplifier": 4.0, "amplifier_load": 10.0, "source": 2.0,
                 "source_cascode": 4.0, "switch": 10.0, "dummy": 10.0, "output": 2.0, "output_p": 2.0, "ptriode": 10.0}
GRID_UM = 0.05
CAPACITOR_FINGERS = 4
CAPACITOR_FINGER_UM = 10.0
MG_WIRING_F = 10e-15
CAPACITOR_LEAST_F = 50e-15
# R_on of the memory switch at ss_cold with both ends at the +A node, by the tables. In the stage study a 1 um switch
# (27 kOhm by the tables) left the load unsettled after extraction and a 2 um one injected too much at ff_cold.
SWITCH_R_MAX = 20e3
OUTPUT_DROP_SHARE = 0.1
# Share of the switch's charge that the half-width dummy leaves, from the hold-error study at ss, 27 C and 1.2 V
# (0.28 of 10.2 % of A at the 0 input).
DUMMY_RESIDUAL = 0.03
PHASE_SHARE = {"phase1": 0.45, "phase2a": 0.12, "phase2b": 0.30}
EARLY_S = 1e-9
DECISION_S = 10e-9


# TABLES
@lru_cache(maxsize=None)
def tables(folder=str(gmid.FOLDER)):
    """The gm/ID tables of both devices at every corner of the limits file."""
    found = {}
    for corner in kit.corners():
        found[corner.name] = (corner, {device: gmid.load(device, corner.name, folder) for device in gmid.DEVICES},
                              {device: gmid.load_body(device, corner.name, folder) for device in gmid.DEVICES})
    return found


def snap(value, grid=GRID_UM, up=False):
    steps = value / grid
    steps = math.ceil(steps - 1e-9) if up else round(steps)
    return round(max(steps, 1) * grid, 4)


def split(width_um, finger_max_um, up=False):
    """Fingers of at most finger_max_um, each snapped to the grid."""
    count = max(1, math.ceil(width_um / finger_max_um - 1e-9))
    return snap(width_um / count, up=up), count


@dataclass
class Size:
    name: str
    kind: str
    finger_um: float
    length_um: float
    fingers: int

    @property
    def width_um(self):
        return round(self.finger_um * self.fingers, 4)

    def fields(self):
        return {"finger_um": self.finger_um, "length_um": self.length_um, "fingers": self.fingers}

    def text(self):
        return f"{self.fingers} x {self.finger_um:g}/{self.length_um:g} um"


@dataclass
class Report:
    lines: list = field(default_factory=list)
    warnings: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def section(self, title):
        self.lines += ["", f"# {title}"]

    def add(self, name, equation, result=""):
        self.lines.append(f"{name}: {equation}" + (f" -> {result}" if result else ""))

    def check(self, name, equation, holds):
        self.lines.append(f"{name}: {equation} [{'meets' if holds else 'MISSES'}]")
        if not holds:
            self.misses.append(name)

    def text(self):
        head = ["sokbern size", *[f"warning: {each}" for each in self.warnings]]
        tail = ["", f"misses: {', '.join(self.misses) if self.misses else 'none'}", ""]
        return "\n".join(head + self.lines + tail)


def ua(value):
    return f"{value * 1e6:.4g} uA"


def us(value):
    return f"{value * 1e6:.4g} uS"


def ff(value):
    return f"{value * 1e15:.4g} fF"


def ns(value):
    return f"{value * 1e9:.3g} ns"


def vdsat(point):
    return point.vdsat


def table(corner_name, kind):
    return tables(ACTIVE["folder"])[corner_name][1][kind]


def shift(corner_name, kind, length_um, body):
    return tables(ACTIVE["folder"])[corner_name][2][kind].shift(length_um, body) if body > 0 else 0.0


def corner_of(corner_name):
    return tables(ACTIVE["folder"])[corner_name][0]


def corner_names():
    return list(tables(ACTIVE["folder"]))


def width_for(kind, corner_name, length_um, drain, current, gm_over_id):
    return current / table(corner_name, kind).at_gm_over_id(length_um, drain, gm_over_id).id_per_um


def on_conductance_per_um(kind, corner_name, length_um, vgs, body=0.0):
    """Conductance per um with both ends at one voltage, from the table's sweep at 0.01 V of drain."""
    vgs -= shift(corner_name, kind, length_um, body)
    return table(corner_name, kind).at_gate(length_um, gmid.DRAIN_VOLTS[0], vgs).gds_per_um


def area_capacitance(corner_name, vgs):
    """Gate capacitance per um2 of an NMOS in inversion, from the longest device of the table."""
    nmos = table(corner_name, "nmos")
    length_um = float(nmos.lengths[-1])
    return nmos.at_gate(length_um, 0.1, vgs).cgg_per_um / length_um * 1e12


def overlap_per_um(kind, corner_name, length_um):
    """Overlap capacitance per um of width, both sides, from the table's cgg of the device switched off."""
    return table(corner_name, kind).at_gate(length_um, 0.1, 0.0).cgg_per_um


# STAGE OPERATING POINT
@dataclass
class DevicePoint:
    id: float
    vgs: float
    vds: float
    gm: float
    gds: float
    cgg: float
    vdsat: float
    vth: float


def lookup(kind, corner_name, size, current, vds, body=0.0):
    """The table's point for a device carrying current at vds, scaled to its width, with the threshold's rise for
    a source above the bulk added to VGS."""
    clipped = min(max(vds, gmid.DRAIN_VOLTS[0]), gmid.DRAIN_VOLTS[-1])
    point = table(corner_name, kind).at_current(size.length_um, clipped, current / size.width_um)
    return DevicePoint(current, point.vgs + shift(corner_name, kind, size.length_um, body), vds, point.gm_per_um * size.width_um, point.gds_per_um * size.width_um,
                       point.cgg_per_um * size.width_um, point.vdsat, point.vth)


def at_gate(kind, corner_name, size, vgs, vds, body=0.0):
    clipped = min(max(vds, gmid.DRAIN_VOLTS[0]), gmid.DRAIN_VOLTS[-1])
    point = table(corner_name, kind).at_gate(size.length_um, clipped, vgs - shift(corner_name, kind, size.length_um, body))
    return DevicePoint(point.id_per_um * size.width_um, vgs, vds, point.gm_per_um * size.width_um,
                       point.gds_per_um * size.width_um, point.cgg_per_um * size.width_um, point.vdsat, point.vth)


def bias_point(sizes, corner_name, current):
    """VBP and VBPC of the bench bias: a replica of the source and cascode on an ideal sink of J, and a triode PMOS
    under a diode-connected copy of the cascode on another."""
    vdd = corner_of(corner_name).vdd
    source, cascode, triode = sizes["source"], sizes["source_cascode"], sizes["ptriode"]
    drop = 0.3
    for _ in range(4):
        points = {"pcascode_diode": lookup("pmos", corner_name, cascode, current, 0.5, drop)}
        points["pcascode_diode"] = lookup("pmos", corner_name, cascode, current, points["pcascode_diode"].vgs, drop)
        low, high = gmid.DRAIN_VOLTS[0], vdd - points["pcascode_diode"].vgs
        for _ in range(50):
            drop = (low + high) / 2
            found = at_gate("pmos", corner_name, triode, drop + points["pcascode_diode"].vgs, drop)
            low, high = (drop, high) if found.id < current else (low, drop)
    points["ptriode"] = at_gate("pmos", corner_name, triode, drop + points["pcascode_diode"].vgs, drop)
    vbpc = vdd - points["ptriode"].vgs
    replica_drop = drop
    for _ in range(6):
        points["source_replica"] = lookup("pmos", corner_name, source, current, replica_drop)
        vbp = vdd - points["source_replica"].vgs
        points["cascode_replica"] = lookup("pmos", corner_name, cascode, current, vdd - replica_drop - vbp, replica_drop)
        replica_drop = vdd - (vbpc + points["cascode_replica"].vgs)
    return {"vbp": vbp, "vbpc": vbpc, "pb": vdd - drop, "pr": vdd - replica_drop}, points


def stage_point(sizes, corner_name, current, signal):
    """Node voltages and device points of a stage sampling J + signal with its switch closed."""
    vdd = corner_of(corner_name).vdd
    bias, _ = bias_point(sizes, corner_name, current)
    load_current = current * sizes["amplifier_load"].width_um / sizes["source"].width_um
    md, cg, ps = 0.25, 0.6, vdd - 0.3
    points = {}
    for _ in range(8):
        points["memory"] = lookup("nmos", corner_name, sizes["memory"], current + signal, md)
        node = points["memory"].vgs
        points["amplifier"] = lookup("nmos", corner_name, sizes["amplifier"], load_current, cg)
        md = points["amplifier"].vgs
        points["memory_cascode"] = lookup("nmos", corner_name, sizes["memory_cascode"], current + signal, node - md, md)
        cg = md + points["memory_cascode"].vgs
        points["source"] = lookup("pmos", corner_name, sizes["source"], current, vdd - ps)
        points["source_cascode"] = lookup("pmos", corner_name, sizes["source_cascode"], current, ps - node, vdd - ps)
        ps = bias["vbpc"] + points["source_cascode"].vgs
        points["amplifier_load"] = lookup("pmos", corner_name, sizes["amplifier_load"], load_current, vdd - cg)
    nodes = {"in": node, "mg": node, "md": md, "cg": cg, "ps": ps, **bias}
    return nodes, points


def stage_devices(sizes, corner_name, current, signal):
    """Predicted id, gm, VGS and VDS of every device of th_stage and its bench bias, sampling with the switch closed
    and the output switch open. Switches carry no current; their figure is the on-resistance."""
    vdd = corner_of(corner_name).vdd
    nodes, points = stage_point(sizes, corner_name, current, signal)
    _, bias = bias_point(sizes, corner_name, current)
    node = nodes["in"]
    switch = sizes["switch"]
    conductance = on_conductance_per_um("nmos", corner_name, switch.length_um, vdd - node, node) * switch.width_um
    capacitor = sizes["capacitor"]
    off = dict(id=0.0, gm=0.0)
    predicted = {name: dict(id=point.id, gm=point.gm, vgs=point.vgs, vds=point.vds) for name, point in points.items()}
    predicted["capacitor"] = dict(off, vgs=node, vds=0.0,
                                  cgg=area_capacitance(corner_name, node) * capacitor.width_um * capacitor.length_um * 1e-12)
    predicted["switch"] = dict(off, vgs=vdd - node, vds=0.0, ron=1 / conductance)
    predicted["dummy"] = dict(off, vgs=-node, vds=0.0)
    predicted["output"] = dict(off, vgs=-node)
    predicted["output_p"] = dict(off, vgs=node - vdd)
    for name, point in bias.items():
        predicted["bias." + name] = dict(id=point.id, gm=point.gm, vgs=point.vgs, vds=point.vds)
    return nodes, predicted


# TIMING
def phases(spec):
    return {name: share * spec.period for name, share in PHASE_SHARE.items()}


def settling_taus(spec):
    """Time constants that bring a full-scale step of 2A to the settling target."""
    return math.log(2 / (spec.settling_pct / 100))


# STAGE SIZES
TYPICAL = "tt"


def stage_one(spec, current, report, memory=None, gates_f=0.0, title="th_stage (stage 1)"):
    """Every device of a stage, in the order its equations need them. Stage 2 brings its memory of array units
    and the array's gates on the memory gate."""
    a = spec.a
    sizes = {}
    report.section(f"{title}: sizes")

    def put(name, kind, width_um, length_um, equation, up=False, finger_max=None):
        finger_um, count = split(width_um, finger_max or FINGER_MAX_UM[name], up)
        sizes[name] = Size(name, kind, finger_um, length_um, count)
        report.add(name, equation, f"W = {width_um:.3g} um, drawn {sizes[name].text()}")

    # PMOS source and cascode
    length = LENGTH_UM["source"]
    width = width_for("pmos", TYPICAL, length, 0.3, current, SOURCE_GM_ID)
    put("source", "pmos", width, length,
        f"W = J / id(gm/ID = {SOURCE_GM_ID:g} /V, L = {length:g} um, tt) = {ua(current)} / {current / width:.3g} A/um")
    length = LENGTH_UM["source_cascode"]
    width = width_for("pmos", TYPICAL, length, 0.4, current, SOURCE_CASCODE_GM_ID)
    put("source_cascode", "pmos", width, length,
        f"W = J / id(gm/ID = {SOURCE_CASCODE_GM_ID:g} /V, L = {length:g} um, tt) = {ua(current)} / {current / width:.3g} A/um")

    # Memory from the ceiling of the cell node
    ceilings = {}
    for name in corner_names():
        vdd = corner_of(name).vdd
        source = lookup("pmos", name, sizes["source"], current, 0.3)
        cascode = lookup("pmos", name, sizes["source_cascode"], current, 0.3)
        ceilings[name] = vdd - vdsat(source) - vdsat(cascode) - 2 * MARGIN_V
    length = LENGTH_UM["memory"]
    if memory is None:
        needs = {name: (current + a) / table(name, "nmos").at_gate(length, 0.2, ceilings[name]).id_per_um
                 for name in ceilings}
        worst = max(needs, key=needs.get)
        put("memory", "nmos", needs[worst], length,
            f"W = (J + A) / id(VGS = ceiling, L = {length:g} um) at the corner needing most, {worst}; ceiling = VDD - "
            f"VDSAT(source) - VDSAT(cascode) - 2 x {MARGIN_V * 1000:g} mV = {ceilings[worst]:.3f} V; "
            f"{ua(current + a)} / {(current + a) / needs[worst]:.3g} A/um", up=True)
    else:
        sizes["memory"] = memory
        report.add("memory", "N units of the array's unit", f"drawn {memory.text()}")

    # Regulated cascode
    share_width = sizes["source"].width_um * AMPLIFIER_SHARE
    sizes["amplifier_load"] = Size("amplifier_load", "pmos", snap(share_width), sizes["source"].length_um, 1)
    report.add("amplifier_load", f"a copy of the source at {AMPLIFIER_SHARE:.4g} of its width, "
               f"W = {sizes['source'].width_um:g} um x {AMPLIFIER_SHARE:.4g}", f"drawn {sizes['amplifier_load'].text()}")
    load_current = current * sizes["amplifier_load"].width_um / sizes["source"].width_um
    length = LENGTH_UM["amplifier"]
    targets = {name: vdsat(lookup("nmos", name, sizes["memory"], current + a, 0.25)) + MARGIN_V for name in corner_names()}
    widths = {name: load_current / table(name, "nmos").at_gate(length, 0.6, targets[name]).id_per_um for name in targets}
    worst = min(widths, key=widths.get)
    put("amplifier", "nmos", widths[worst], length,
        f"W = I_amp / id(VGS = md target, L = {length:g} um) at the corner allowing least, {worst}; md target = "
        f"VDSAT(memory at J + A) + {MARGIN_V * 1000:g} mV = {targets[worst]:.3f} V; I_amp = {ua(load_current)}")
    length = LENGTH_UM["memory_cascode"]
    width = width_for("nmos", TYPICAL, length, 0.2, current, MEMORY_CASCODE_GM_ID)
    put("memory_cascode", "nmos", width, length,
        f"W = J / id(gm/ID = {MEMORY_CASCODE_GM_ID:g} /V, L = {length:g} um, tt) = {ua(current)} / {current / width:.3g} A/um")

    # Memory switch, dummy, output switch
    ss_cold = "ss_cold"
    node_high = lookup("nmos", ss_cold, sizes["memory"], current + a, 0.25).vgs
    vdd = corner_of(ss_cold).vdd
    length = LENGTH_UM["switch"]
    per_um = on_conductance_per_um("nmos", ss_cold, length, vdd - node_high, node_high)
    width = 2 * snap(1 / (SWITCH_R_MAX * per_um) / 2, up=True)
    put("switch", "nmos", width, length,
        f"W = 1 / (R_max g_on) at ss_cold with both ends at the +A node {node_high:.3f} V; "
        f"R_max = {SWITCH_R_MAX / 1e3:g} kOhm, g_on = {per_um * 1e6:.4g} uS/um", up=True)
    sizes["dummy"] = Size("dummy", "nmos", round(sizes["switch"].width_um / 2, 4), length, 1)
    report.add("dummy", "half the switch's width at its length", f"drawn {sizes['dummy'].text()}")
    length = LENGTH_UM["output"]
    node_typical = lookup("nmos", TYPICAL, sizes["memory"], current + a, 0.25).vgs
    vdd_typical = corner_of(TYPICAL).vdd
    nmos = on_conductance_per_um("nmos", TYPICAL, length, vdd_typical - node_typical, node_typical)
    pmos = on_conductance_per_um("pmos", TYPICAL, length, node_typical, vdd_typical - node_typical)
    move = node_typical - lookup("nmos", TYPICAL, sizes["memory"], current - a, 0.25).vgs
    drop = OUTPUT_DROP_SHARE * move
    width = spec.a / (drop * (nmos + 2 * pmos))
    put("output", "nmos", width, length,
        f"W_n = A / (dV_max (g_n + 2 g_p)) at tt, the +A node; dV_max = {OUTPUT_DROP_SHARE:g} x the node's move "
        f"over -A to +A = {OUTPUT_DROP_SHARE:g} x {move * 1000:.3g} mV, "
        f"g_n = {nmos * 1e6:.4g} uS/um, g_p = {pmos * 1e6:.4g} uS/um", up=True)
    sizes["output_p"] = Size("output_p", "pmos", sizes["output"].finger_um, length, 2 * sizes["output"].fingers)
    report.add("output_p", "twice the NMOS output switch", f"drawn {sizes['output_p'].text()}")

    # Hold capacitor from the time constant
    tau_target = (phases(spec)["phase2b"] - EARLY_S) / (2 * settling_taus(spec))
    gms = {name: lookup("nmos", name, sizes["memory"], current - a, 0.25) for name in corner_names()}
    slow = min(gms, key=lambda name: gms[name].gm)
    overlap = overlap_per_um("nmos", slow, LENGTH_UM["switch"])
    pair = overlap * (sizes["switch"].width_um + 2 * sizes["dummy"].width_um) / 2
    hold = tau_target * gms[slow].gm - gms[slow].cgg - pair - MG_WIRING_F - gates_f
    node_low = gms[slow].vgs
    per_area = area_capacitance(slow, node_low)
    report.add("tau target", f"(phase 2b - early edge) / (2 ln(2A/eps)) = ({ns(phases(spec)['phase2b'])} - "
               f"{ns(EARLY_S)}) / (2 x {settling_taus(spec):.3g})", ns(tau_target))
    equation = (f"C = tau gm(J - A) - C_memory - C_switch pair - C_wiring{' - C_array' if gates_f else ''} at the corner "
                f"of least gm, {slow}; {ns(tau_target)} x {us(gms[slow].gm)} - {ff(gms[slow].cgg)} - {ff(pair)} - "
                f"{ff(MG_WIRING_F)}{f' - {ff(gates_f)}' if gates_f else ''} = {ff(hold)}")
    if hold >= CAPACITOR_LEAST_F:
        length = snap(hold / (CAPACITOR_FINGERS * CAPACITOR_FINGER_UM * per_area * 1e-12))
        sizes["capacitor"] = Size("capacitor", "nmos", CAPACITOR_FINGER_UM, length, CAPACITOR_FINGERS)
        report.add("capacitor", f"{equation}; L = C / ({CAPACITOR_FINGERS} x {CAPACITOR_FINGER_UM:g} um x "
                   f"{per_area * 1e15:.4g} fF/um2 at VGS = {node_low:.3f} V)", f"drawn {sizes['capacitor'].text()}")
    else:
        report.add("capacitor", equation, f"under {ff(CAPACITOR_LEAST_F)}, so the gates alone hold the node")

    # Bench bias
    length = LENGTH_UM["ptriode"]
    source = lookup("pmos", TYPICAL, sizes["source"], current, 0.3)
    drop = vdsat(source) + MARGIN_V
    cascode = lookup("pmos", TYPICAL, sizes["source_cascode"], current, 0.5, drop)
    cascode = lookup("pmos", TYPICAL, sizes["source_cascode"], current, cascode.vgs, drop)
    point = table(TYPICAL, "pmos").at_gate(length, drop, drop + cascode.vgs)
    put("ptriode", "pmos", current / point.id_per_um, length,
        f"bench bias: W = J / id(VGS = drop + VGS(cascode), VDS = drop, L = {length:g} um, tt); drop = VDSAT(source) + "
        f"{MARGIN_V * 1000:g} mV = {drop:.3f} V")
    return sizes


# STAGE BUDGETS
STACK = ("memory", "memory_cascode", "amplifier", "amplifier_load", "source", "source_cascode")
SIGNALS = (-1.0, 0.0, 1.0)


def output_conductance(points):
    """Regulated NMOS cascode and PMOS cascode, each gds1 gds2 / (gm2 (1 + loop gain))."""
    amplifier = points["amplifier"].gm / (points["amplifier"].gds + points["amplifier_load"].gds)
    nmos = points["memory"].gds * points["memory_cascode"].gds / (points["memory_cascode"].gm * (1 + amplifier))
    pmos = points["source"].gds * points["source_cascode"].gds / points["source_cascode"].gm
    return nmos, pmos


def node_capacitance(sizes, corner_name, point):
    """Memory gate: memory, hold capacitor, switch and dummy overlaps, wiring."""
    hold = sizes.get("capacitor")
    capacitor = area_capacitance(corner_name, point.vgs) * hold.width_um * hold.length_um * 1e-12 if hold else 0.0
    overlap = overlap_per_um("nmos", corner_name, sizes["switch"].length_um)
    pair = overlap * (sizes["switch"].width_um + 2 * sizes["dummy"].width_um) / 2
    return point.cgg + capacitor + pair + MG_WIRING_F + sizes.get("array_gates_f", 0.0)


def injection(sizes, corner_name, current, signal, node, gm, capacitance):
    """Error of the held current without the dummy, in A: half the switch's channel charge and its overlap
    charge toward the gate, over tau."""
    vdd = corner_of(corner_name).vdd
    switch = sizes["switch"]
    nmos = table(corner_name, "nmos")
    rise = shift(corner_name, "nmos", switch.length_um, node)
    on = nmos.at_gate(switch.length_um, gmid.DRAIN_VOLTS[0], vdd - node - rise)
    overlap = overlap_per_um("nmos", corner_name, switch.length_um)
    channel = max(on.cgg_per_um - overlap, 0.0) * switch.width_um * max(vdd - node - on.vth - rise, 0.0)
    charge = channel / 2 + overlap / 2 * switch.width_um * vdd
    return charge, charge * gm / capacitance


def stage_budget(spec, sizes, current, report, title, phase_time):
    """Headroom, settling, transmission, injection and switch lines of one stage at every corner."""
    a = spec.a
    found = {"tau": {}, "injection": {}, "transmission": {}, "margins": {}, "ron": {}}
    report.section(f"{title}: headroom, VDS - VDSAT (mV) at the least of -A and +A")
    for name in corner_names():
        margins = {device: 1.0 for device in STACK}
        for signal in (-1.0, 1.0):
            _, points = stage_point(sizes, name, current, signal * a)
            for device in STACK:
                margins[device] = min(margins[device], points[device].vds - points[device].vdsat)
        found["margins"][name] = margins
        report.check(f"headroom {name}", ", ".join(f"{device} {value * 1000:+.0f}" for device, value in margins.items()),
                     min(margins.values()) >= 0)
    report.section(f"{title}: settling, tau = C_node / gm(J - A)")
    needed = settling_taus(spec)
    for name in corner_names():
        nodes, points = stage_point(sizes, name, current, -a)
        capacitance = node_capacitance(sizes, name, points["memory"])
        tau = capacitance / points["memory"].gm
        found["tau"][name] = tau
        report.check(f"settling {name}", f"tau = {ff(capacitance)} / {us(points['memory'].gm)} = {ns(tau)}; "
                     f"{ns(phase_time)} / tau = {phase_time / tau:.3g} against ln(2A/eps) = {needed:.3g}",
                     phase_time / tau >= needed)
    report.section(f"{title}: transmission, (g_out,n + g_out,p) (V_in(J + x) - V_in(J - x) + x R_out) in % of A")
    for name in corner_names():
        errors = []
        for signal in SIGNALS:
            sampled, points = stage_point(sizes, name, current, signal * a)
            following, _ = stage_point(sizes, name, current, -signal * a)
            nmos, pmos = output_conductance(points)
            move = sampled["in"] - following["in"] + signal * a * output_resistance(sizes, name, following["in"])
            errors.append((nmos + pmos) * move / a * 100)
        found["transmission"][name] = errors
        report.add(f"transmission {name}", f"g_out = {(nmos + pmos) * 1e9:.3g} nS at +A",
                   ", ".join(f"{value:+.3f}" for value in errors) + " % of A at -A, 0, +A")
    report.section(f"{title}: charge injection without the dummy, Q gm / C, and with it (x {DUMMY_RESIDUAL:g})")
    for name in corner_names():
        errors, charges = [], []
        for signal in SIGNALS:
            nodes, points = stage_point(sizes, name, current, signal * a)
            capacitance = node_capacitance(sizes, name, points["memory"])
            charge, error = injection(sizes, name, current, signal * a, nodes["in"], points["memory"].gm, capacitance)
            errors.append(error / a * 100)
            charges.append(charge)
        gain = (errors[2] - errors[0]) / 2
        bow = errors[1] - (errors[0] + errors[2]) / 2
        found["injection"][name] = errors
        report.add(f"injection {name}", f"Q = {', '.join(f'{each * 1e15:.3g}' for each in charges)} fC; without dummy "
                   f"{', '.join(f'{each:+.2f}' for each in errors)} % of A at -A, 0, +A",
                   f"with dummy {errors[1] * DUMMY_RESIDUAL:+.3f} % of A at 0, signal-dependent gain "
                   f"{gain * DUMMY_RESIDUAL:+.3f} %, bow {bow * DUMMY_RESIDUAL:+.4f} % of A")
    report.section(f"{title}: memory switch on-resistance, both ends at the +A node")
    for name in corner_names():
        nodes, _ = stage_point(sizes, name, current, a)
        vdd = corner_of(name).vdd
        switch = sizes["switch"]
        ron = 1 / (on_conductance_per_um("nmos", name, switch.length_um, vdd - nodes["in"], nodes["in"]) * switch.width_um)
        found["ron"][name] = ron
        line = f"R_on = 1 / (W g_on(VGS = {vdd - nodes['in']:.3f} V, VSB = {nodes['in']:.3f} V))"
        if name == "ss_cold":
            report.check(f"switch {name}", f"{line} = {ron / 1e3:.3g} kOhm against {SWITCH_R_MAX / 1e3:g} kOhm",
                         ron <= SWITCH_R_MAX * 1.0001)
        else:
            report.add(f"switch {name}", line, f"{ron / 1e3:.3g} kOhm")
    return found


def output_resistance(sizes, corner_name, node):
    """The output transmission gate with both ends at node."""
    vdd = corner_of(corner_name).vdd
    nmos, pmos = sizes["output"], sizes["output_p"]
    conductance = (on_conductance_per_um("nmos", corner_name, nmos.length_um, vdd - node, node) * nmos.width_um
                   + on_conductance_per_um("pmos", corner_name, pmos.length_um, node, vdd - node) * pmos.width_um)
    return 1 / conductance


# MISMATCH
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"


@lru_cache(maxsize=1)
def mismatch():
    """Pelgrom coefficients of the kit's lv devices: sigma(VT) in V um and sigma(beta)/beta in um."""
    path = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models" / MISMATCH_FILE
    if not path.is_file():
        raise kit.KitError(f"the kit's mismatch parameters are missing: {path}")
    values = dict(re.findall(r"^\.param\s+(\S+)\s*=\s*(\S+)", path.read_text(), re.M))
    found = {}
    for device, model in (("nmos", "sg13g2_lv_nmos"), ("pmos", "sg13g2_lv_pmos")):
        try:
            found[device] = (float(values[f"{model}_delvto_mm"]), float(values[f"{model}_factuo_mm"]))
        except (KeyError, ValueError):
            raise kit.KitError(f"{path} gives no readable {model}_delvto_mm and {model}_factuo_mm") from None
    return found


def current_mismatch(kind, point, size):
    """sigma(dI/I) of one device: gm/ID sigma(VT) and sigma(beta)/beta over sqrt(W L)."""
    threshold, beta = mismatch()[kind]
    area = math.sqrt(size.width_um * size.length_um)
    return math.hypot(point.gm / point.id * threshold / area, beta / area)


# STAGE 2 AND THE B ARRAY
BITS = 5
LSB_MAX = 0.01
TAP_SCALE = 0.25
TAP_G1 = 0.369
TAP_G2 = -0.050
UNIT_LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
UNIT_WIDTHS_UM = tuple(round(0.4 + 0.1 * step, 2) for step in range(37))


def stage_two(spec, first, current, report, gain):
    """Stage 2's memory of N units, the array of K + code units on its gate, and a hold capacitor for what the
    gates leave of the time constant."""
    a = spec.a
    report.section("stage 2 and the B array")
    units = math.ceil(1 / LSB_MAX - 1e-9)
    top = 2 ** BITS - 1
    offset = round(units * spec.b / gain) - 2 ** (BITS - 1)
    report.add("N", f"N = ceil(1 / LSB_max) = ceil(1 / {LSB_MAX:g})", f"{units}, LSB = 1/N = {1 / units:.4g}")
    report.add("K", f"K = round(N B / (g1 g2)) - 2^{BITS - 1} = round({units} x {spec.b:g} / {gain:.4f}) - {2 ** (BITS - 1)}",
               f"{offset}; B from {gain * offset / units:.4f} at code 0 to {gain * (offset + top) / units:.4f} at code {top}")
    report.check("trim range", f"B at codes 0 and {top} brackets {spec.b:g} with 3 LSB to spare",
                 gain * (offset + 3) / units <= spec.b <= gain * (offset + top - 3) / units)
    gate_units = units + offset + top
    tau_target = (phases(spec)["phase2b"] - EARLY_S) / (2 * settling_taus(spec))
    ceilings = {}
    for name in corner_names():
        vdd = corner_of(name).vdd
        source = lookup("pmos", name, first["source"], current, 0.3)
        cascode = lookup("pmos", name, first["source_cascode"], current, 0.3)
        ceilings[name] = vdd - vdsat(source) - vdsat(cascode) - 2 * MARGIN_V
    floors = {}
    for name in corner_names():
        _, points = stage_point(first, name, current, -a)
        floors[name] = vdsat(points["memory_cascode"])
    best = None
    for length in UNIT_LENGTHS_UM:
        for width in UNIT_WIDTHS_UM:
            memory = Size("memory", "nmos", width, length, units)
            try:
                high = {name: lookup("nmos", name, memory, current + a, 0.25) for name in ceilings}
                low = {name: lookup("nmos", name, memory, current - a, 0.25) for name in ceilings}
            except ValueError:
                continue
            # The cascode needs its VDSAT above the regulated drain, which sits MARGIN_V over the memory's VDSAT.
            if any(high[name].vgs > ceilings[name] or low[name].vgs < floors[name] + vdsat(high[name]) + MARGIN_V
                   for name in ceilings):
                continue
            slow = min(low, key=lambda name: low[name].gm)
            gates = low[slow].cgg / units * gate_units
            if gates + MG_WIRING_F > tau_target * low[slow].gm:
                continue
            unit = Size("unit", "nmos", width, length, 1)
            sigma = current_mismatch("nmos", lookup("nmos", TYPICAL, unit, current / units, 0.25), unit)
            if best is None or sigma < best[0]:
                best = (sigma, unit, slow, gates, low[slow])
    if best is None:
        report.check("unit", "no unit of the search keeps the node between its floor and ceiling and tau under "
                     "its target", False)
        return None
    sigma, unit, slow, gates, point = best
    report.add("unit", f"the unit of least sigma(dI/I) at J2/N among W {UNIT_WIDTHS_UM[0]:g} to {UNIT_WIDTHS_UM[-1]:g} um and "
               f"L {UNIT_LENGTHS_UM[0]:g} to {UNIT_LENGTHS_UM[-1]:g} um whose N units keep VGS(J2 + A) under the "
               f"ceiling and VGS(J2 - A) over VDSAT(memory) + {MARGIN_V * 1000:g} mV + VDSAT(cascode) at every corner, "
               f"and whose N + K + {top} gates keep tau under {ns(tau_target)}",
               f"{unit.text()}, sigma(dI/I) = {sigma * 100:.3g} %")
    report.add("carry spread", f"sigma of the code 15 to 16 step = sigma(dI/I) sqrt({top}) in LSB, from the kit's mismatch",
               f"{sigma * math.sqrt(top):.3g} LSB at one sigma")
    array = gates * (offset + top) / gate_units
    second = stage_one(spec, current, report, Size("memory", "nmos", unit.finger_um, unit.length_um, units), array,
                       "stage 2")
    return {"sizes": second, "units": units, "offset": offset, "unit": unit, "sigma": sigma,
            "array_gates_f": array, "tap_units": 0}


# AUTO-ZERO LOOP
AUTOZERO_GM_ID = 8.0
AUTOZERO_LENGTH_UM = 0.5
AUTOZERO_BUDGET = 200e-9
AUTOZERO_START = 8.1e-6
AUTOZERO_END = 20e-9
INVERTER_GM_ID = 15.0
DIODE_GM_ID = 15.0
INVERTER_LENGTH_UM = 0.13
NODE_WIRING_F = 20e-15
PHASE_MARGIN_MIN = 60.0
# Each of the two inverter poles at four times the crossover costs 14 degrees, which leaves 62.
POLE_RATIO = 4.0


def autozero(spec, current, report, array_unit, array_units):
    """PMOS memory of the array's bias and the loop of phase 2a through the two diode-loaded inverters."""
    report.section("auto-zero loop")
    supply = spec.b * current
    length = AUTOZERO_LENGTH_UM
    width = width_for("pmos", TYPICAL, length, 0.4, supply, AUTOZERO_GM_ID)
    finger_um, count = split(width, 4.0)
    memory = Size("autozero_memory", "pmos", finger_um, length, count)
    report.add("autozero_memory", f"W = B J2 / id(gm/ID = {AUTOZERO_GM_ID:g} /V, L = {length:g} um, tt) = {ua(supply)} / "
               f"{supply / width:.3g} A/um", f"W = {width:.3g} um, drawn {memory.text()}")
    switch = Size("autozero_switch", "nmos", 0.8, LENGTH_UM["switch"], 1)
    vdd = corner_of(TYPICAL).vdd
    point = lookup("pmos", TYPICAL, memory, supply, 0.4)
    gate = vdd - point.vgs
    charge, _ = injection({"switch": switch}, TYPICAL, supply, 0.0, gate, 1.0, 1.0)
    residual = charge * DUMMY_RESIDUAL
    needed = point.gm * residual / AUTOZERO_BUDGET
    hold = max(needed - point.cgg, 0.0)
    report.add("autozero hold", f"C >= gm Q_res / {ua(AUTOZERO_BUDGET)}; Q_res = {DUMMY_RESIDUAL:g} x {charge * 1e15:.3g} fC "
               f"of a {switch.text()} switch with its half-width dummy, gm = {us(point.gm)}; less the memory's "
               f"{ff(point.cgg)}", f"added {ff(hold)}")
    capacitance = point.cgg + hold + NODE_WIRING_F
    # Closing the loop: the discriminator input integrates, the two diode-loaded inverters are its only other poles.
    steps = math.log(AUTOZERO_START / AUTOZERO_END)
    time = phases(spec)["phase2a"] - EARLY_S
    crossover = 2 * steps / time
    inverter = Size("inverter", "nmos", 1.0, INVERTER_LENGTH_UM, 1)
    report.add("loop crossover", f"w_u = 2 ln(I_start / I_end) / (phase 2a - early edge) = 2 ln({ua(AUTOZERO_START)} / "
               f"{ua(AUTOZERO_END)}) / {ns(time)}", f"{crossover / 1e9:.3g} Grad/s")
    fastest = max(corner_names(), key=lambda name: lookup("pmos", name, memory, supply, 0.4).gm)
    spread = lookup("pmos", fastest, memory, supply, 0.4).gm / point.gm
    report.add("loop spread", f"gm of the PMOS memory at {fastest} over tt, which w_u follows", f"{spread:.3g}")
    diode_gm = POLE_RATIO * spread * crossover * capacitance
    diode_current = diode_gm / DIODE_GM_ID
    report.add("inverter 2", f"pole gm_d / C_gate >= {POLE_RATIO:g} w_u at {fastest}: gm_d = {POLE_RATIO:g} x {spread:.3g} x "
               f"{crossover / 1e9:.3g} Grad/s x {ff(capacitance)}", f"{us(diode_gm)}, {ua(diode_current)} at gm/ID = {DIODE_GM_ID:g} /V")
    first_node = 10e-15 + NODE_WIRING_F / 2
    first_gm = POLE_RATIO * spread * crossover * first_node
    first_current = first_gm / DIODE_GM_ID
    report.add("inverter 1", f"pole gm_d / C_1 >= {POLE_RATIO:g} w_u at {fastest}: C_1 = {ff(first_node)} of inverter 2's gate and wiring",
               f"{us(first_gm)}, {ua(first_current)} at gm/ID = {DIODE_GM_ID:g} /V")
    drains = overlap_per_um("pmos", TYPICAL, length) * memory.width_um + array_units * array_unit.width_um * \
        overlap_per_um("nmos", TYPICAL, array_unit.length_um) / array_units
    node = drains + NODE_WIRING_F + 10e-15
    gain = crossover * node / point.gm
    report.add("inverter gains", f"A1 A2 = w_u C_x / gm = {crossover / 1e9:.3g} Grad/s x {ff(node)} / {us(point.gm)}",
               f"{gain:.3g}, each inverter {math.sqrt(gain):.3g}")
    margins = {}
    for name in corner_names():
        corner_point = lookup("pmos", name, memory, supply, 0.4)
        scale = corner_point.gm / point.gm
        unity = crossover * scale
        margin = 90 - math.degrees(math.atan(unity / (diode_gm / capacitance)) + math.atan(unity / (first_gm / first_node)))
        margins[name] = margin
        settle = steps / unity
        report.check(f"autozero {name}", f"w_u = {unity / 1e9:.3g} Grad/s (gm {us(corner_point.gm)}), phase margin "
                     f"{margin:.1f} degrees, settles in {ns(settle)} of {ns(time)}",
                     margin >= PHASE_MARGIN_MIN and settle <= time)
    return {"memory": memory, "inverter_current": diode_current + first_current, "hold_f": hold, "margins": margins}


# DISCRIMINATOR SOURCES, TAP AND MON
def discriminator(spec, report):
    report.section("discriminator sources of A")
    found = {}
    for name, kind, length, gm_over_id, drain in (("a_source", "pmos", 1.0, SOURCE_GM_ID, 0.3),
                                                   ("a_source_cascode", "pmos", 0.5, SOURCE_CASCODE_GM_ID, 0.4),
                                                   ("a_sink", "nmos", 1.0, SOURCE_GM_ID, 0.3),
                                                   ("a_sink_cascode", "nmos", 0.25, MEMORY_CASCODE_GM_ID, 0.2)):
        width = width_for(kind, TYPICAL, length, drain, spec.a, gm_over_id)
        finger_um, count = split(width, 2.0 if length >= 1.0 else 4.0)
        found[name] = Size(name, kind, finger_um, length, count)
        report.add(name, f"W = A / id(gm/ID = {gm_over_id:g} /V, L = {length:g} um, tt) = {ua(spec.a)} / "
                   f"{spec.a / width:.3g} A/um", f"W = {width:.3g} um, drawn {found[name].text()}")
    return found


def taps(spec, first, second, current, report):
    report.section("output tap and MON")
    scale = TAP_SCALE
    memory, source = first["memory"], first["source"]
    copy = memory.width_um * scale
    report.add("MON and tap x[n+1]", f"each a copy of stage 1's memory at s = {scale:g} of its width, {memory.width_um:g} um x "
               f"{scale:g}, with a PMOS copy of its source at {source.width_um:g} um x {scale:g}",
               f"{copy:.3g} um at L = {memory.length_um:g} um and {source.width_um * scale:.3g} um at L = {source.length_um:g} um, "
               f"{ua(current * scale)} each")
    coefficient = TAP_G1 + TAP_G2 / spec.b
    units = round(second["units"] * scale * coefficient) if second else 0
    if second:
        second["tap_units"] = units
        drawn = units / (second["units"] * scale)
        report.add("tap x[n] replica", f"units = round(N s (g1 + g2/B)) = round({second['units']} x {scale:g} x "
                   f"({TAP_G1:g} + {TAP_G2:g}/{spec.b:g}))", f"{units} units; g1 + g2/B drawn {drawn:.4f} against "
                   f"{coefficient:.4f} ({(drawn / coefficient - 1) * 100:+.2f} %)")
    steered = scale * abs(TAP_G2) * spec.a / spec.b
    report.add("tap decision source", f"s |g2| A / B = {scale:g} x {abs(TAP_G2):g} x {ua(spec.a)} / {spec.b:g}", ua(steered))
    return {"copy": current * scale, "replica": units * current / second["units"] if second else 0.0,
            "steered": steered}


# SUPPLY
SUPPLY_LIMIT = 250e-6
REFERENCE = 10e-6
BIAS_BRANCHES = 2
BIAS_SHARE = 1 / 8
LOGIC = 5e-6


def supply(spec, current, tap, inverters):
    """Branch currents at the trimmed code, with the startup bench's MON on."""
    return [("stage 1 bias J1 and its amplifier", current * (1 + AMPLIFIER_SHARE)),
            ("stage 2 bias J2 and its amplifier", current * (1 + AMPLIFIER_SHARE)),
            ("output array at the trimmed code, B J2", spec.b * current),
            ("discriminator source A, one branch at a time", spec.a),
            ("discriminator inverters, diode-loaded in phase 2a", inverters),
            ("output tap, s J1 copy, x[n] replica and decision source", tap["copy"] + tap["replica"] + tap["steered"]),
            ("MON, s J1", tap["copy"]),
            (f"reference IREF and {BIAS_BRANCHES} bias branches of J/{round(1 / BIAS_SHARE)}",
             REFERENCE + BIAS_BRANCHES * BIAS_SHARE * current),
            ("clock generator, counter and logic (the plan's bound)", LOGIC)]


# SIZING
MODULATION_RANGE = (0.5, 0.7)
STAGE_ONE = ("memory", "memory_cascode", "amplifier", "amplifier_load", "capacitor", "source", "source_cascode",
             "switch", "dummy", "output", "output_p")


@dataclass
class Sizing:
    spec: Spec
    current: float
    report: Report
    stage: dict
    budget: dict
    second: dict
    autozero: dict
    supply: list


def stage_gain(budget, name=TYPICAL):
    """Held-current gain of one stage from its transmission and injection lines."""
    transmission = budget["transmission"][name]
    injected = budget["injection"][name]
    return 1 + ((transmission[2] - transmission[0]) / 2 + DUMMY_RESIDUAL * (injected[2] - injected[0]) / 2) / 100


def size(spec=None, folder=None):
    """Every size of the loop from the specification, with one report line per choice."""
    spec = spec or Spec()
    report = Report(warnings=check(spec))
    use_tables(folder)
    current = spec.a / MODULATION
    report.section("specification")
    report.add("point", f"A = {spec.a_ua:g} uA, B = {spec.b:g}, fclk = {spec.fclk_mhz:g} MHz, settling to "
               f"{spec.settling_pct:g} % of A, kit {spec.kit}")
    timing = phases(spec)
    report.add("phases", ", ".join(f"{name} = {PHASE_SHARE[name]:g} T = {ns(value)}" for name, value in timing.items()))
    for attempt in range(2):
        stage = stage_one(spec, current, Report())
        inner = Report()
        budget = stage_budget(spec, stage, current, inner, "th_stage", timing["phase1"] - DECISION_S - EARLY_S)
        gain = stage_gain(budget) ** 2
        second = stage_two(spec, stage, current, Report(), gain)
        auto = autozero(spec, current, Report(), second["unit"] if second else stage["memory"],
                        (second["offset"] + 2 ** BITS - 1) if second else 1)
        tap = taps(spec, stage, second, current, Report())
        branches = supply(spec, current, tap, auto["inverter_current"])
        total = sum(value for _, value in branches)
        if total <= SUPPLY_LIMIT or attempt:
            break
        slope = sum(value for _, value in supply(spec, 1.0, {"copy": TAP_SCALE, "replica": 0.0, "steered": 0.0}, 0.0)) \
            - sum(value for _, value in supply(spec, 0.0, {"copy": 0.0, "replica": 0.0, "steered": 0.0}, 0.0))
        current = (SUPPLY_LIMIT - (total - slope * current)) / slope
    modulation = spec.a / current
    report.add("J", f"J1 = J2 = A / m = {ua(spec.a)} / {modulation:.4g}", ua(current))
    report.check("modulation", f"m = A/J = {modulation:.3g} within {MODULATION_RANGE[0]:g} to {MODULATION_RANGE[1]:g}",
                 MODULATION_RANGE[0] - 1e-9 <= modulation <= MODULATION_RANGE[1] + 1e-9)
    stage = stage_one(spec, current, report)
    budget = stage_budget(spec, stage, current, report, "th_stage", timing["phase1"] - DECISION_S - EARLY_S)
    gain = stage_gain(budget) ** 2
    report.add("stage gain", "g = 1 + transmission gain + dummy residual x injection gain at tt, g1 g2 = g^2",
               f"g1 g2 = {gain:.4f}")
    second = stage_two(spec, stage, current, report, gain)
    if second:
        stage_budget(spec, second["sizes"] | {"array_gates_f": second["array_gates_f"]}, current, report,
                     "stage 2", timing["phase2b"] - EARLY_S)
    auto = autozero(spec, current, report, second["unit"] if second else stage["memory"],
                    (second["offset"] + 2 ** BITS - 1) if second else 1)
    discriminator(spec, report)
    tap = taps(spec, stage, second, current, report)
    branches = supply(spec, current, tap, auto["inverter_current"])
    report.section("supply current at the specification point")
    for name, value in branches:
        report.add(name, ua(value))
    total = sum(value for _, value in branches)
    report.check("supply total", f"{ua(total)} against the supply_current row's {ua(SUPPLY_LIMIT)}", total <= SUPPLY_LIMIT)
    return Sizing(spec, current, report, stage, budget, second, auto, branches)


ACTIVE = {"folder": str(gmid.FOLDER)}


def use_tables(folder=None):
    ACTIVE["folder"] = str(folder or gmid.FOLDER)
    tables(ACTIVE["folder"])


# CELLS
@lru_cache(maxsize=1)
def default():
    return size()


def cell_sizes(sizing=None):
    """th_stage's device sizes and the bench bias's triode, as th_stage takes them."""
    sizing = sizing or default()
    return {name: sizing.stage[name].fields() for name in (*STAGE_ONE, "ptriode")}


def write_report(sizing, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizing.report.text())
    return path
