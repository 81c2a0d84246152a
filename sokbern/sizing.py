import math
import re
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from sokbern import array_bench, clocking, gmid, kit, noise_map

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
CASCODE_LENGTHS_UM = (0.25, 0.35, 0.5, 0.75)
LENGTH_UM = {"memory": 0.13, "amplifier": 0.5, "source": 1.0, "source_cascode": 0.5,
             "switch": 0.35, "output": 0.13, "ptriode": 0.75}
FINGER_MAX_UM = {"memory": 5.0, "memory_cascode": 5.0, "amplifier": 4.0, "amplifier_load": 10.0, "source": 2.0,
                 "source_cascode": 4.0, "switch": 10.0, "dummy": 10.0, "output": 2.0, "output_p": 2.0, "ptriode": 10.0}
GRID_UM = 0.05
CAPACITOR_FINGERS = 4
CAPACITOR_FINGER_UM = 10.0
MG_WIRING_F = 10e-15
CAPACITOR_LEAST_F = 50e-15
# R_on of the memory switch at ss_cold with both ends at the +A node, by the tables. In the stage study a 1 um switch
# (27 kOhm by the tables) left the load unsettled after extraction.
SWITCH_R_MAX = 20e3
SWITCH_LEAST_UM = 0.8
# Capacitance on stage 1's IN while it samples: the discriminator's OUT with its closed branch (45 fF) and stage 1's
# own IN with both its switches open (61 fF), from AC runs of the extracted cells at ss_cold.
INPUT_F = 106e-15
# Signal-dependent gain that the dummy's residual share of the switch's charge may leave at any corner.
INJECTION_GAIN_MAX = 0.25
CAPACITOR_LENGTH_MAX_UM = 10.0
OUTPUT_DROP_SHARE = 0.1
# Share of the switch's charge that the half-width dummy leaves, from the hold-error study at ss, 27 C and 1.2 V
# (0.28 of 10.2 % of A at the 0 input).
DUMMY_RESIDUAL = 0.03
# The drawn cells were sized for the first split of the period. The split that the benches run, benches/clock.inc,
# is held against their time constants in the section "clock split"; sizing them for it is still open.
PHASE_SHARE = {"phase1": 0.45, "phase2a": 0.12, "phase2b": 0.30}
RETURN_EPS = 0.0025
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


@dataclass(frozen=True)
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

    title: str = ""

    def section(self, title):
        self.title = title
        self.lines += ["", f"# {title}"]

    def add(self, name, equation, result=""):
        self.lines.append(f"{name}: {equation}" + (f" -> {result}" if result else ""))

    def check(self, name, equation, holds):
        self.lines.append(f"{name}: {equation} [{'meets' if holds else 'MISSES'}]")
        if not holds:
            self.misses.append(f"{self.title.split(':')[0]} {name}")

    def text(self):
        head = ["# generated by: python3 -m sokbern size", *[f"warning: {each}" for each in self.warnings]]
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


AREA_LENGTH_UM = 2.0


def area_capacitance(corner_name, vgs):
    """Gate capacitance per um2 of an NMOS in inversion, from a 2 um device of the table."""
    nmos = table(corner_name, "nmos")
    return nmos.at_gate(AREA_LENGTH_UM, 0.1, vgs).cgg_per_um / AREA_LENGTH_UM * 1e12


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
    return solved_bias(sizes["source"], sizes["source_cascode"], sizes["ptriode"], corner_name, current, ACTIVE["folder"])


@lru_cache(maxsize=256)
def solved_bias(source, cascode, triode, corner_name, current, folder):
    """VBP and VBPC of the bench bias: a replica of the source and cascode on an ideal sink of J, and a triode PMOS
    under a diode-connected copy of the cascode on another."""
    vdd = corner_of(corner_name).vdd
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


def ceilings(sizes, current):
    """Highest cell node that the PMOS source and cascode leave at each corner."""
    found = {}
    for name in corner_names():
        source = lookup("pmos", name, sizes["source"], current, 0.3)
        cascode = lookup("pmos", name, sizes["source_cascode"], current, 0.3)
        found[name] = corner_of(name).vdd - vdsat(source) - vdsat(cascode) - 2 * MARGIN_V
    return found


def tau_target(spec):
    """As long as phase 2b allows, half of it left for the previous stage's output to settle."""
    return (phases(spec)["phase2b"] - EARLY_S) / (2 * settling_taus(spec))


def stage_one(spec, current, report, memory=None, gates_f=0.0, title="th_stage (stage 1)", hold=True):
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
    highest = ceilings(sizes, current)
    length = LENGTH_UM["memory"]
    if memory is None:
        needs = {name: (current + a) / table(name, "nmos").at_gate(length, 0.2, highest[name]).id_per_um
                 for name in highest}
        worst, _ = gmid.greatest(needs)
        put("memory", "nmos", needs[worst], length,
            f"W = (J + A) / id(VGS = ceiling, L = {length:g} um) at the corner needing most, {worst}; ceiling = VDD - "
            f"VDSAT(source) - VDSAT(cascode) - 2 x {MARGIN_V * 1000:g} mV = {highest[worst]:.3f} V; "
            f"{ua(current + a)} / {(current + a) / needs[worst]:.3g} A/um", up=True)
    else:
        sizes["memory"] = memory
        report.add("memory", "N units of the array's unit", f"drawn {memory.text()}")

    # Regulated cascode
    if hold:
        share_width = sizes["source"].width_um * AMPLIFIER_SHARE
        sizes["amplifier_load"] = Size("amplifier_load", "pmos", snap(share_width), sizes["source"].length_um, 1)
        report.add("amplifier_load", f"a copy of the source at {AMPLIFIER_SHARE:.4g} of its width, "
                   f"W = {sizes['source'].width_um:g} um x {AMPLIFIER_SHARE:.4g}", f"drawn {sizes['amplifier_load'].text()}")
        load_current = current * sizes["amplifier_load"].width_um / sizes["source"].width_um
        length = LENGTH_UM["amplifier"]
        targets = {name: vdsat(lookup("nmos", name, sizes["memory"], current + a, 0.25)) + MARGIN_V for name in corner_names()}
        widths = {name: load_current / table(name, "nmos").at_gate(length, 0.6, targets[name]).id_per_um for name in targets}
        worst, _ = gmid.least(widths)
        put("amplifier", "nmos", widths[worst], length,
            f"W = I_amp / id(VGS = md target, L = {length:g} um) at the corner allowing least, {worst}; md target = "
            f"VDSAT(memory at J + A) + {MARGIN_V * 1000:g} mV = {targets[worst]:.3f} V; I_amp = {ua(load_current)}")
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

    # Memory cascode: the shortest L that keeps the stack saturated
    if hold:
        for length in CASCODE_LENGTHS_UM:
            width = width_for("nmos", TYPICAL, length, 0.2, current, MEMORY_CASCODE_GM_ID)
            finger_um, count = split(width, FINGER_MAX_UM["memory_cascode"])
            sizes["memory_cascode"] = Size("memory_cascode", "nmos", finger_um, length, count)
            least = min(points[device].vds - vdsat(points[device]) for name in corner_names() for signal in (-a, a)
                        for points in [stage_point(sizes, name, current, signal)[1]] for device in STACK)
            if least >= 0:
                break
        report.add("memory_cascode", f"W = J / id(gm/ID = {MEMORY_CASCODE_GM_ID:g} /V, L, tt) at the shortest L of "
                   f"{', '.join(f'{each:g}' for each in CASCODE_LENGTHS_UM)} um that keeps every stack device's VDS above its "
                   f"VDSAT at every corner and at -A and +A (least {least * 1000:+.0f} mV); {ua(current)} / "
                   f"{current / width:.3g} A/um", f"W = {width:.3g} um, drawn {sizes['memory_cascode'].text()}")

    # Memory switch, dummy, output switch
    ss_cold = "ss_cold"
    node_high = lookup("nmos", ss_cold, sizes["memory"], current + a, 0.25).vgs
    vdd = corner_of(ss_cold).vdd
    length = LENGTH_UM["switch"]
    per_um = on_conductance_per_um("nmos", ss_cold, length, vdd - node_high, node_high)
    width = max(2 * snap(1 / (SWITCH_R_MAX * per_um) / 2, up=True), SWITCH_LEAST_UM)
    put("switch", "nmos", width, length,
        f"W = 1 / (R_max g_on), at least {SWITCH_LEAST_UM:g} um, at ss_cold with both ends at the +A node {node_high:.3f} V; "
        f"R_max = {SWITCH_R_MAX / 1e3:g} kOhm, g_on = {per_um * 1e6:.4g} uS/um", up=True)
    sizes["dummy"] = Size("dummy", "nmos", round(sizes["switch"].width_um / 2, 4), length, 1)
    report.add("dummy", f"W = W_switch / 2 = {sizes['switch'].width_um:g} um / 2, at the switch's length",
               f"drawn {sizes['dummy'].text()}")
    if hold:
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
        report.add("output_p", f"W_p = 2 W_n = 2 x {sizes['output'].width_um:g} um, the NMOS switch's fingers twice over",
                   f"drawn {sizes['output_p'].text()}")

    if not hold:
        report.add("capacitor", "none: the array's gates hold the node, since unit area buys matching and a "
                   "capacitor buys none")
        return sizes

    hold_capacitor(spec, sizes, current, Report(), gates_f)
    pair_switch(spec, sizes, current, report, gates_f)
    return sizes


def pair_time(resistance, input_f, node_f, gm):
    """Slowest decay of IN and the memory gate while the switch is closed, from the roots of
    s^2 R C_in C_node + s (C_in + C_node) + gm = 0."""
    a = resistance * input_f * node_f
    b = input_f + node_f
    root = b * b - 4 * a * gm
    if root < 0:
        return 2 * a / b
    return (b + math.sqrt(root)) / (2 * gm)


def phase_one_ceiling(spec, path=clocking.CLOCK):
    widths = clocking.split(path)
    return (widths["phase1"] - DECISION_S - widths["early"]) / settling_taus(spec)


def switch_pair(sizes, current, a):
    """Switch resistance, memory node capacitance and gm at ss_cold with both ends of the switch at the +A node."""
    ss_cold = "ss_cold"
    nodes, points = stage_point(sizes, ss_cold, current, a)
    vdd = corner_of(ss_cold).vdd
    switch = sizes["switch"]
    resistance = 1 / (on_conductance_per_um("nmos", ss_cold, switch.length_um, vdd - nodes["in"], nodes["in"])
                      * switch.width_um)
    return resistance, node_capacitance(sizes, ss_cold, points["memory"]), points["memory"].gm


def pair_switch(spec, sizes, current, report, gates_f, steps=40):
    """Widen the switch and its dummy until IN and the memory gate settle within the phase-1 ceiling with the
    source's capacitance on IN, taking the hold capacitor along."""
    ceiling = phase_one_ceiling(spec)
    for _ in range(steps):
        resistance, node, gm = switch_pair(sizes, current, spec.a)
        time = pair_time(resistance, INPUT_F, node, gm)
        if time <= ceiling:
            break
        width = round(sizes["switch"].width_um + 2 * GRID_UM, 4)
        sizes["switch"] = Size("switch", "nmos", width, sizes["switch"].length_um, 1)
        sizes["dummy"] = Size("dummy", "nmos", round(width / 2, 4), sizes["switch"].length_um, 1)
        hold_capacitor(spec, sizes, current, Report(), gates_f)
    else:
        raise SpecError(f"no memory switch up to {sizes['switch'].width_um:g} um settles IN and the memory gate "
                        f"within {ns(ceiling)}")
    hold_capacitor(spec, sizes, current, report, gates_f)
    report.add("switch with the source", f"least W on {2 * GRID_UM:g} um steps with the slowest root of "
               f"s^2 R C_in C_node + s (C_in + C_node) + gm within the phase-1 ceiling of {ns(ceiling)}, at ss_cold "
               f"and the +A node; R = {resistance / 1e3:.3g} kOhm, C_in = {ff(INPUT_F)}, C_node = {ff(node)}, "
               f"gm = {us(gm)}; {ns(time)}", f"drawn {sizes['switch'].text()}, dummy {sizes['dummy'].text()}")


def hold_capacitor(spec, sizes, current, report, gates_f):
    """Hold capacitor from the time constant, or from the injection budget where that asks for more."""
    a = spec.a
    target = tau_target(spec)
    gms = {name: lookup("nmos", name, sizes["memory"], current - a, 0.25) for name in corner_names()}
    slow, _ = gmid.least({name: point.gm for name, point in gms.items()})
    overlap = overlap_per_um("nmos", slow, LENGTH_UM["switch"])
    pair = overlap * (sizes["switch"].width_um + 2 * sizes["dummy"].width_um) / 2
    hold = target * gms[slow].gm - gms[slow].cgg - pair - MG_WIRING_F - gates_f
    node_low = gms[slow].vgs
    per_area = area_capacitance(slow, node_low)
    report.add("tau target", f"(phase 2b - early edge) / (2 ln(2A/eps)) = ({ns(phases(spec)['phase2b'])} - "
               f"{ns(EARLY_S)}) / (2 x {settling_taus(spec):.3g})", ns(target))
    report.add("hold for tau", f"C = tau gm(J - A) - C_memory - C_switch pair - C_wiring{' - C_array' if gates_f else ''} "
               f"at the corner of least gm, {slow}; {ns(target)} x {us(gms[slow].gm)} - {ff(gms[slow].cgg)} - "
               f"{ff(pair)} - {ff(MG_WIRING_F)}{f' - {ff(gates_f)}' if gates_f else ''}", ff(hold))
    if hold < CAPACITOR_LEAST_F:
        report.add("capacitor", f"the hold for tau, {ff(hold)}", f"under {ff(CAPACITOR_LEAST_F)}, so the gates alone "
                   "hold the node")
        return
    least = snap(hold / (CAPACITOR_FINGERS * CAPACITOR_FINGER_UM * per_area * 1e-12))
    report.add("capacitor for tau", f"L = C / ({CAPACITOR_FINGERS} x {CAPACITOR_FINGER_UM:g} um x "
               f"{per_area * 1e15:.4g} fF/um2 at VGS = {node_low:.3f} V)", f"{least:g} um")

    def worst_gain(steps):
        sizes["capacitor"] = Size("capacitor", "nmos", CAPACITOR_FINGER_UM, round(steps * GRID_UM, 4), CAPACITOR_FINGERS)
        gains = {name: injection_gain(sizes, name, current, a) for name in corner_names()}
        worst, _ = gmid.greatest(gains)
        return worst, gains[worst]

    low = round(least / GRID_UM)
    high = round(CAPACITOR_LENGTH_MAX_UM / GRID_UM)
    if worst_gain(high)[1] > INJECTION_GAIN_MAX:
        raise SpecError(f"no hold capacitor up to L = {CAPACITOR_LENGTH_MAX_UM:g} um keeps the injection's gain within "
                        f"{INJECTION_GAIN_MAX:g} %")
    if worst_gain(low)[1] > INJECTION_GAIN_MAX:
        while high - low > 1:
            middle = (low + high) // 2
            if worst_gain(middle)[1] > INJECTION_GAIN_MAX:
                low = middle
            else:
                high = middle
        low = high
    worst, gain = worst_gain(low)
    report.add("capacitor for injection", f"the least L on {GRID_UM:g} um steps whose signal-dependent gain with the dummy, "
               f"{DUMMY_RESIDUAL:g} (Q gm / C at +A - at -A) / 2A, stays within {INJECTION_GAIN_MAX:g} % at every corner; "
               f"{gain:.3f} % at {worst}", f"{sizes['capacitor'].length_um:g} um")
    report.add("capacitor", "L = the longer of the two", f"drawn {sizes['capacitor'].text()}")


def injection_gain(sizes, corner_name, current, a):
    """Signal-dependent gain that the dummy's residual of the switch's charge leaves, in %, as the budget lines give it."""
    errors = []
    for signal in (-a, a):
        nodes, points = stage_point(sizes, corner_name, current, signal)
        capacitance = node_capacitance(sizes, corner_name, points["memory"])
        _, error = injection(sizes, corner_name, nodes["in"], points["memory"].gm, capacitance)
        errors.append(error / a * 100)
    return (errors[1] - errors[0]) / 2 * DUMMY_RESIDUAL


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


def injection(sizes, corner_name, node, gm, capacitance):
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


def stage_budget(spec, sizes, current, report, title, phase_time, ceiling=None):
    """Headroom, settling, transmission, injection and switch lines of one stage at every corner."""
    a = spec.a
    found = {"tau": {}, "injection": {}, "transmission": {}, "dropped": {}, "margins": {}, "ron": {}}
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
        if ceiling:
            report.check(f"settling {name}", f"tau = {ff(capacitance)} / {us(points['memory'].gm)} = {ns(tau)} "
                         f"against the ceiling of {ns(ceiling)}", tau <= ceiling)
            continue
        report.check(f"settling {name}", f"tau = {ff(capacitance)} / {us(points['memory'].gm)} = {ns(tau)}; "
                     f"{ns(phase_time)} / tau = {phase_time / tau:.3g} against ln(2A/eps) = {needed:.3g}",
                     phase_time / tau >= needed)
    report.section(f"{title}: transmission, (g_out,n + g_out,p) (V_in(J + x) - V_in(J - x)), and with the output "
                   f"switch's drop x R_out added to the move, in % of A")
    for name in corner_names():
        errors, dropped = [], []
        for signal in SIGNALS:
            sampled, points = stage_point(sizes, name, current, signal * a)
            following, _ = stage_point(sizes, name, current, -signal * a)
            nmos, pmos = output_conductance(points)
            move = sampled["in"] - following["in"]
            drop = signal * a * output_resistance(sizes, name, following["in"])
            errors.append((nmos + pmos) * move / a * 100)
            dropped.append((nmos + pmos) * (move + drop) / a * 100)
        found["transmission"][name] = errors
        found["dropped"][name] = dropped
        report.add(f"transmission {name}", f"g_out = {nmos * 1e9:.3g} + {pmos * 1e9:.3g} nS at +A; "
                   f"{', '.join(f'{value:+.3f}' for value in errors)} % of A at -A, 0, +A",
                   f"with the drop {', '.join(f'{value:+.3f}' for value in dropped)} % of A")
    report.section(f"{title}: charge injection without the dummy, Q gm / C, and with it (x {DUMMY_RESIDUAL:g})")
    for name in corner_names():
        errors, charges = [], []
        for signal in SIGNALS:
            nodes, points = stage_point(sizes, name, current, signal * a)
            capacitance = node_capacitance(sizes, name, points["memory"])
            charge, error = injection(sizes, name, nodes["in"], points["memory"].gm, capacitance)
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
UNIT_WIDTHS_UM = (0.4, 0.5, 0.6)
UNIT_LENGTHS_UM = (0.5, 0.75, 1.0, 1.5, 2.0)
TRIM_SERIES = (1, 2, 3)
SECOND_CURRENTS_UA = (32, 34, 36, 38, 40)
NONOVERLAP_S = 2e-9
# The largest ratio of simulated to predicted tau that python3 -m sokbern.time_constant shows for th_stage.
TAU_MARGIN = 1.11
# Wiring of MG and the five GB nets per gate device: the extracted b_array_5 gives 144 fF over 557 devices.
ARRAY_WIRING_F = 0.3e-15
GAP_MAX = 0.02
GAP_DRAWS = 300
GAP_SAMPLES = 40
GAP_SHARE = 0.99
# The plan's single-device runs gave 1.15 to 1.19 times the sigma that the kit's coefficients predict.
SIGMA_MARGIN = 1.2
TRIM_SWITCH_RATIO = 10.0


def second_ceiling(spec):
    """Phase 2a returns stage 2 to J2, so phase 2b moves it by at most A: ln(A/eps) time constants after the early
    edge and the non-overlap."""
    return (phases(spec)["phase2b"] - EARLY_S - NONOVERLAP_S) / math.log(100 / spec.settling_pct)


def second_target(spec):
    return second_ceiling(spec) / TAU_MARGIN


def unit_mismatch(point, size):
    """sigma(dI/I) of one unit from the kit's coefficients: threshold, beta, and the absolute width and length
    deltas."""
    threshold, beta = mismatch()[size.kind]
    width_delta, length_delta = mismatch_deltas()[size.kind]
    area = math.sqrt(size.width_um * size.length_um)
    return math.sqrt((point.gm / point.id * threshold / area) ** 2 + (beta / area) ** 2
                     + (width_delta / size.width_um) ** 2 + (length_delta / size.length_um) ** 2)


@lru_cache(maxsize=1)
def mismatch_deltas():
    path = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models" / MISMATCH_FILE
    values = dict(re.findall(r"^\.param\s+(\S+)\s*=\s*(\S+)", path.read_text(), re.M))
    found = {}
    for device, model in (("nmos", "sg13g2_lv_nmos"), ("pmos", "sg13g2_lv_pmos")):
        try:
            found[device] = (float(values[f"{model}_dw_mm"]) * 1e6, float(values[f"{model}_dl_mm"]) * 1e6)
        except (KeyError, ValueError):
            raise kit.KitError(f"{path} gives no readable {model}_dw_mm and {model}_dl_mm") from None
    return found


@lru_cache(maxsize=1)
def gap_draws(bits=BITS):
    """Fixed normal draws of every trim unit for the gap model: GAP_DRAWS dies of GAP_SAMPLES samples each, summed
    per bit group, with the code's bits."""
    generator = np.random.default_rng(0)
    draws = generator.standard_normal((GAP_DRAWS, GAP_SAMPLES, 2 ** bits - 1))
    edges = np.cumsum([0] + [2 ** bit for bit in range(bits)])
    groups = np.stack([draws[..., edges[bit]:edges[bit + 1]].sum(-1) for bit in range(bits)], -1)
    codes = np.arange(2 ** bits)
    selected = (codes[:, None] >> np.arange(bits)) & 1
    return groups @ selected.T, codes


def gap_model(sigma, offset, units, gain):
    """Largest gap between neighbouring B values of all codes, sorted, for trim units of mismatch sigma: its median
    over the draws of GAP_SAMPLES samples, and the share of draws whose every sample holds GAP_MAX."""
    spread, codes = gap_draws()
    b = gain * (offset + codes + sigma * spread) / units
    largest = array_bench.largest_gap(b).max(axis=-1)
    return float(np.median(largest)), float(np.mean(largest <= GAP_MAX))


@dataclass
class Candidate:
    unit: Size
    series: int
    current: float
    vgs_low: float
    vgs_high: float
    gm_over_id: float
    sigma: float
    capacitance: float
    tau: float
    slow: str
    fits: bool
    reason: str = ""
    gap: float = float("nan")
    share: float = 0.0
    room: float = 0.0
    room_corner: str = ""

    @property
    def trim_sigma(self):
        return self.sigma / self.series

    @property
    def trim_area_um2(self):
        return self.series ** 2 * self.unit.width_um * self.unit.length_um

    def line(self):
        name = f"{self.unit.finger_um:g}/{self.unit.length_um:g} um, trim {self.series} x {self.series}"
        head = (f"J2 = {ua(self.current)}, area {self.unit.width_um * self.unit.length_um:.3g} um2 (trim "
                f"{self.trim_area_um2:.3g}), VGS {self.vgs_low:.3f} / {self.vgs_high:.3f} V at J2 - A / J2 + A, "
                f"gm/I {self.gm_over_id:.3g} /V, sigma_u {self.sigma * 100:.3g} %, trim {self.trim_sigma * 100:.3g} %, "
                f"carry spread {self.trim_sigma * math.sqrt(2 ** BITS - 1):.3g} LSB, C_node {ff(self.capacitance)}, "
                f"tau {ns(self.tau)} at {self.slow}, cascode room {self.room * 1000:+.0f} mV at {self.room_corner}")
        tail = (f"gap median {self.gap:.4f}, {self.share * 100:.1f} % of draws hold {GAP_MAX:g}" if self.fits
                else self.reason)
        return name, f"{head}; {tail}"


def unit_candidate(spec, first, unit, series, current, units, offset, gain, target):
    a = spec.a
    top = 2 ** BITS - 1
    memory = Size("memory", "nmos", unit.finger_um, unit.length_um, units)
    highest = ceilings(first, spec.a / MODULATION)
    try:
        high = {name: lookup("nmos", name, memory, current + a, 0.25) for name in highest}
        low = {name: lookup("nmos", name, memory, current - a, 0.25) for name in highest}
        point = lookup("nmos", TYPICAL, unit, current / units, 0.25)
    except ValueError as error:
        return Candidate(unit, series, current, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, "", False, f"off the tables: {error}")
    floors = {name: vdsat(stage_point(first, name, spec.a / MODULATION, -a)[1]["memory_cascode"]) for name in highest}
    sigma = unit_mismatch(point, unit)
    slow, _ = gmid.least({name: each.gm for name, each in low.items()})
    devices = units + offset + top * series ** 2
    gates = at_gate("nmos", slow, Size("gates", "nmos", unit.finger_um, unit.length_um, devices), low[slow].vgs, 0.25)
    capacitance = gates.cgg + MG_WIRING_F + devices * ARRAY_WIRING_F
    tau = capacitance / low[slow].gm
    found = Candidate(unit, series, current, low[TYPICAL].vgs, high[TYPICAL].vgs, point.gm / point.id, sigma,
                      capacitance, tau, slow, True)
    over = [name for name in highest if high[name].vgs > highest[name]]
    # The cascode needs its VDSAT above the regulated drain, which sits MARGIN_V over the memory's VDSAT. Every
    # unit of the study misses this, so it is reported as the cascode's room and gates nothing here.
    room = {name: low[name].vgs - floors[name] - vdsat(high[name]) - MARGIN_V for name in highest}
    found.room, found.room_corner = min((value, name) for name, value in room.items())
    if over:
        found.fits = False
        found.reason = f"VGS(J2 + A) over the ceiling at {', '.join(over)}"
    elif tau > target:
        found.fits = False
        found.reason = f"tau over the target of {ns(target)}"
    else:
        found.gap, found.share = gap_model(sigma / series * SIGMA_MARGIN, offset, units, gain)
    return found


def choose(candidates):
    """The candidate of least J2, then fewest trim devices, then least sigma_u and longest unit, of those that hold;
    with none holding, the one whose share of draws is greatest."""
    holding = [each for each in candidates if each.fits and each.share >= GAP_SHARE]
    fitting = [each for each in candidates if each.fits]
    if holding:
        return (min(holding, key=lambda each: (each.current, each.series, each.sigma, -each.unit.length_um)),
                "least J2, then fewest trim devices, then least sigma_u, among those that hold")
    if fitting:
        return max(fitting, key=lambda each: each.share), "none holds, so the greatest share of draws"
    return None, ""


def supply_slope(spec):
    """Supply current per A of J2: the bias, its amplifier and the output array at the trimmed code."""
    return 1 + AMPLIFIER_SHARE + spec.b


def stage_two(spec, first, current, report, gain, spare):
    """Stage 2's memory of N units and the array of K fixed and 2^bits - 1 trim units on its gate. The unit is the
    candidate of least J2, then fewest devices, then least mismatch, whose trim units hold the reachable set with
    tau under its target."""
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
    ceiling = second_ceiling(spec)
    target = second_target(spec)
    report.add("tau ceiling", f"(phase 2b - early edge - non-overlap) / ln(A/eps) = ({ns(phases(spec)['phase2b'])} - "
               f"{ns(EARLY_S)} - {ns(NONOVERLAP_S)}) / {math.log(100 / spec.settling_pct):.3g}", ns(ceiling))
    report.add("tau target", f"ceiling / {TAU_MARGIN:g}, the largest ratio of simulated to predicted tau of th_stage",
               ns(target))
    slope = supply_slope(spec)
    allowed = [current] + [value * 1e-6 for value in SECOND_CURRENTS_UA
                           if value * 1e-6 > current * (1 + 1e-9)
                           and MODULATION_RANGE[0] - 1e-9 <= a / (value * 1e-6) <= MODULATION_RANGE[1] + 1e-9
                           and (value * 1e-6 - current) * slope <= spare + 1e-12]
    report.add("J2 range", f"J2 = J1 or above it from {', '.join(f'{each:g}' for each in SECOND_CURRENTS_UA)} uA with "
               f"m = A/J2 within {MODULATION_RANGE[0]:g} to {MODULATION_RANGE[1]:g} and the supply table's {ua(spare)} "
               f"to spare; each uA of J2 costs {slope:.3g} uA of supply (J2, its amplifier and B J2)",
               ", ".join(ua(each) for each in allowed))
    report.add("gap model", f"largest gap of all {top + 1} codes sorted, {GAP_DRAWS} draws of {GAP_SAMPLES} samples "
               f"(seed 0), trim units at {SIGMA_MARGIN:g} x sigma_u / s, a draw holds when every sample's gap is at "
               f"most {GAP_MAX:g}; a candidate holds at {GAP_SHARE * 100:.0f} % of draws")
    report.section("stage 2: unit candidates, each at the least J2 that fits")
    candidates = []
    for series in TRIM_SERIES:
        for width in UNIT_WIDTHS_UM:
            for length in UNIT_LENGTHS_UM:
                unit = Size("unit", "nmos", width, length, 1)
                tried = None
                for second_current in allowed:
                    tried = unit_candidate(spec, first, unit, series, second_current, units, offset, gain, target)
                    if tried.fits:
                        break
                if tried is None:
                    continue
                candidates.append(tried)
                name, line = tried.line()
                report.add(f"candidate {name}", line)
    report.section("stage 2: the unit")
    best, rule = choose(candidates)
    if best is None:
        report.check("unit", "no candidate keeps the node under its ceiling and tau under its target", False)
        return None
    unit, series, second_current = best.unit, best.series, best.current
    report.check("unit", f"{rule}: sigma_u^2 = (gm/I)^2 A_VT^2 / (W L) + A_beta^2 / (W L) + (dW/W)^2 + (dL/L)^2 = "
                 f"{best.sigma * 100:.3g} %; the trim unit is {series} chains of {series} units in series, sigma_u / {series} = "
                 f"{best.trim_sigma * 100:.3g} %; {best.share * 100:.1f} % of draws hold {GAP_MAX:g}",
                 best.share >= GAP_SHARE)
    report.add("unit drawn", f"{unit.text()}, J2 = {ua(second_current)}, J2/N = {ua(second_current / units)} a unit",
               f"supply {ua((second_current - current) * slope)} over J2 = J1")
    report.add("carry spread", f"sigma of the code 15 to 16 step = trim sigma sqrt({top}) in LSB",
               f"{best.trim_sigma * math.sqrt(top):.3g} LSB at one sigma")
    report.add("node", f"C_node = (N + K + {top} s^2) C_gate + C_wiring = ({units} + {offset} + {top} x {series ** 2}) units "
               f"at {best.slow}", f"{ff(best.capacitance)}, tau {ns(best.tau)} against {ns(target)}")
    report.add("trim form", f"{series} chains of {series} units in series, which carry one unit's current to first order "
               f"at every corner; a single device of {series} W / {series} L at the same W/L does not, since the unit "
               f"works near weak inversion where the threshold's fall with length sets the current (python3 -m "
               f"sokbern.array_unit measures both against the unit at every corner)")
    # Trim switches: each bit's gates follow the memory node through its pass switch during phase 2b.
    ss_cold = "ss_cold"
    memory = Size("memory", "nmos", unit.finger_um, unit.length_um, units)
    node_high = lookup("nmos", ss_cold, memory, second_current + a, 0.25).vgs
    vdd = corner_of(ss_cold).vdd
    group = 2 ** (BITS - 1) * series ** 2
    group_f = at_gate("nmos", ss_cold, Size("group", "nmos", unit.finger_um, unit.length_um, group), node_high, 0.25).cgg
    per_um = on_conductance_per_um("nmos", ss_cold, LENGTH_UM["output"], vdd - node_high, node_high)
    width = snap(TRIM_SWITCH_RATIO * group_f / (best.tau * per_um), up=True)
    finger_um, count = split(max(width, 0.4), 5.0, up=True)
    trim_switch = Size("trim_switch", "nmos", finger_um, LENGTH_UM["output"], count)
    report.add("trim_switch", f"W = {TRIM_SWITCH_RATIO:g} C_group / (tau g_on) at ss_cold, the +A node {node_high:.3f} V; "
               f"C_group = {group} units = {ff(group_f)}, g_on = {per_um * 1e6:.4g} uS/um", f"drawn {trim_switch.text()}")
    trim_pulldown = Size("trim_pulldown", "nmos", 0.4, LENGTH_UM["output"], 1)
    report.add("trim_pulldown", "the least device, it only holds an unselected group's gates at VSS",
               f"drawn {trim_pulldown.text()}")
    array = best.capacitance - MG_WIRING_F - at_gate(
        "nmos", best.slow, memory, lookup("nmos", best.slow, memory, second_current - a, 0.25).vgs, 0.25).cgg
    second = stage_one(spec, second_current, report, memory, array, "stage 2", hold=False)
    second.update(second_cell(spec, second, second_current, report, (offset + top) / units, first, current))
    drain = vdsat(lookup("nmos", TYPICAL, memory, second_current + a, 0.25)) + MARGIN_V
    report.add("array drains", f"the memory drain's target at tt, VDSAT(memory at J2 + A) + {MARGIN_V * 1000:g} mV, where "
               f"the regulated and the common cascode hold the memory and the output drains", f"{drain:.3f} V")
    return {"drain_v": drain, "sizes": second, "units": units, "offset": offset, "unit": unit, "sigma": best.sigma,
            "array_gates_f": array, "trim_series": series, "trim_sigma": best.trim_sigma, "current": second_current,
            "trim_switch": trim_switch, "trim_pulldown": trim_pulldown, "candidates": candidates, "chosen": best}


# STAGE 2 CELL
# In sampling the memory cascode of the long unit works in triode: the input node sits at the memory's VGS, which
# near weak inversion leaves too little above the memory drain for a saturated cascode. Its regulation still holds
# the memory drain, and the pull-up saturates it in phase 1, where the drain must stay where it sampled.
SECOND_AMPLIFIER_DENSITY = 0.5
SECOND_AMPLIFIER_SHARE = 1 / 32
SECOND_CASCODE_LENGTH_UM = 0.13
SECOND_DROP_LEAST_V = 0.03
GATE_SWITCH_UM = 0.4
CLAMP_UM = 1.0
HOLD_DROP_V = 0.2
LEVEL_SHIFT_LENGTH_UM = 0.35
LEVEL_SHIFT_DROP_V = 0.2
OUTPUT_CASCODE_LENGTH_UM = 0.13
SECOND_DEVICES = ("source", "source_cascode", "level_shift", "memory_cascode", "hold_cascode", "amplifier",
                  "amplifier_load", "hold_switch", "source_pass", "source_off", "switch", "dummy", "output_cascode", "output_amplifier",
                  "output_amplifier_load")


def second_cell(spec, sizes, current, report, top_ratio, first, first_current):
    """The devices of stage 2 around its array: the input's level shift, the regulated memory cascode, the phase-1
    pull-up of the input and the common cascode of the output array, regulated by a copy of the memory's
    amplifier."""
    a = spec.a
    report.section("stage 2 cell: sizes")
    found = {}

    def put(name, kind, width_um, length_um, equation, finger_max=5.0, up=False):
        finger_um, count = split(width_um, finger_max, up)
        found[name] = Size(name, kind, finger_um, length_um, count)
        report.add(name, equation, f"W = {width_um:.3g} um, drawn {found[name].text()}")

    memory, source = sizes["memory"], sizes["source"]
    found["amplifier_load"] = Size("amplifier_load", "pmos", snap(source.width_um * SECOND_AMPLIFIER_SHARE),
                                   source.length_um, 1)
    report.add("amplifier_load", f"a copy of the source at {SECOND_AMPLIFIER_SHARE:.4g} of its width, W = "
               f"{source.width_um:g} um x {SECOND_AMPLIFIER_SHARE:.4g}", f"drawn {found['amplifier_load'].text()}")
    load_current = current * found["amplifier_load"].width_um / source.width_um
    # The amplifier is a long device like the unit, at a fixed share of the memory's current density at J2 - A.
    # Its VGS then falls below the memory's by n kT/q ln(1/share), a drop that grows with temperature as the
    # memory's saturation voltage does, where a fixed drop would starve the memory when hot.
    length = memory.length_um
    density = SECOND_AMPLIFIER_DENSITY * (current - a) / memory.width_um
    put("amplifier", "nmos", load_current / density, length,
        f"W = I_amp / ({SECOND_AMPLIFIER_DENSITY:g} (J2 - A) / W_memory) at the memory's L = {length:g} um; "
        f"I_amp = {ua(load_current)}, (J2 - A) / W_memory = {ua(current - a)} / {memory.width_um:g} um", finger_max=10.0)
    staged = {**sizes, **found}

    # Common cascode of the output array
    length = OUTPUT_CASCODE_LENGTH_UM
    flowing = top_ratio * (current + a)
    width = width_for("nmos", TYPICAL, length, 0.3, flowing, MEMORY_CASCODE_GM_ID)
    put("output_cascode", "nmos", width, length,
        f"W = (K + {2 ** BITS - 1}) / N (J2 + A) / id(gm/ID = {MEMORY_CASCODE_GM_ID:g} /V, L = {length:g} um, tt) = "
        f"{ua(flowing)} / {flowing / width:.3g} A/um")
    found["output_amplifier"] = replace(found["amplifier"], name="output_amplifier")
    found["output_amplifier_load"] = replace(found["amplifier_load"], name="output_amplifier_load")
    report.add("output_amplifier", "a copy of the memory's amplifier and its load, so that the output drain sits where "
               "the memory drain sampled", f"drawn {found['output_amplifier'].text()} and "
               f"{found['output_amplifier_load'].text()}")
    # Level shift of the input
    # The memory's node sits at the long unit's VGS, near 0.25 V, where stage 1's output would leave its own
    # cascode in triode. A PMOS in common gate on VSS carries J2 + x from the input to the node and holds the
    # input where stage 1 sampled, at one VSG above VSS. It passes its source current to its drain whether or not
    # it is saturated, so its headroom line asks only that the input stay above the node.
    length = LEVEL_SHIFT_LENGTH_UM
    target = lookup("nmos", TYPICAL, first["memory"], first_current, 0.25).vgs
    vdd = corner_of(TYPICAL).vdd
    per_um = at_gate("pmos", TYPICAL, Size("probe", "pmos", 1.0, length, 1), target, LEVEL_SHIFT_DROP_V).id
    put("level_shift", "pmos", current / per_um, length,
        f"W = J2 / id(VSG = stage 1's node at J1 = {target:.3f} V, VSD = {LEVEL_SHIFT_DROP_V * 1000:g} mV, "
        f"L = {length:g} um, tt), in a well of its own on its source, so that no body effect raises its VSG", up=True)

    # Memory cascode in triode while sampling
    # Its gate in sampling is set equal to the output cascode's in phase 1 at J2 and tt. The two amplifiers then
    # sit at one output voltage and their drains at one input voltage, so the memory drain where it sampled and
    # the output drain where the array copies it differ only by the amplifiers' mismatch. A narrower cascode needs
    # more gate in sampling, and near the memory's knee when hot each mV between the drains moves B.
    length = SECOND_CASCODE_LENGTH_UM
    nodes, _ = second_point({**staged, **found}, TYPICAL, current, 0.0, top_ratio)
    drive = nodes["ocg"] - nodes["md"]
    drop = nodes["node"] - nodes["md"]
    per_um = at_gate("nmos", TYPICAL, Size("probe", "nmos", 1.0, length, 1), drive, drop, nodes["md"]).id
    put("memory_cascode", "nmos", current / per_um, length,
        f"W = J2 / id(VGS = ocg - md = {drive:.3f} V, VDS = node - md = {drop * 1000:.0f} mV, L = {length:g} um, tt), "
        f"the output cascode's gate at J2", up=True)

    # Hold cascode
    # In phase 1 the memory draws its held current from VDD through a cascode of its own on the same gate, switched
    # in at its drain, so no gate of the regulation is switched and its output does not have to slew back. The
    # hold cascode is the output cascode scaled to J2, so all three cascodes ask the amplifiers for one gate
    # voltage at J2.
    output = found["output_cascode"]
    fingers = max(1, round(output.fingers / top_ratio))
    found["hold_cascode"] = Size("hold_cascode", "nmos", output.finger_um, output.length_um, fingers)
    report.add("hold_cascode", f"the output cascode's finger at 1 / ((K + {2 ** BITS - 1}) / N) of its fingers, "
               f"{output.fingers} / {top_ratio:.3g}", f"drawn {found['hold_cascode'].text()}")
    ss_cold = "ss_cold"
    vdd = corner_of(ss_cold).vdd
    per_um = on_conductance_per_um("pmos", ss_cold, LENGTH_UM["output"], vdd)
    put("hold_switch", "pmos", max((current + a) / (HOLD_DROP_V * per_um), SWITCH_LEAST_UM), LENGTH_UM["output"],
        f"W = (J2 + A) / (dV g_on) at ss_cold with VSG = VDD; dV = {HOLD_DROP_V * 1000:g} mV, g_on = "
        f"{per_um * 1e6:.4g} uS/um, at least {SWITCH_LEAST_UM:g} um", up=True)

    # J2 off in phase 1
    # In phase 1 the source's cascode gate goes to VDD, so J2 stops and the input and the node float at their
    # sampled voltages instead of running to a rail; phase 2a then starts without a charge to share with the gate.
    # VBPC sits near 0.4 V, where a PMOS pass with its gate at VSS would barely conduct, so an NMOS passes it.
    found["source_pass"] = Size("source_pass", "nmos", GATE_SWITCH_UM, LENGTH_UM["output"], 1)
    found["source_off"] = Size("source_off", "pmos", GATE_SWITCH_UM, LENGTH_UM["output"], 1)
    report.add("source gate switches", "an NMOS from VBPC and a PMOS from VDD to the source cascode's gate; they carry "
               "no current, so each is the least device", f"drawn 1 x {GATE_SWITCH_UM:g}/{LENGTH_UM['output']:g} um each")
    return found


def second_point(sizes, corner_name, current, signal, ratio):
    """Node voltages and device points of stage 2 sampling J2 + signal, its output array at ratio of the memory's
    current into the discriminator input at VDD/2."""
    vdd = corner_of(corner_name).vdd
    bias, _ = bias_point(sizes, corner_name, current)
    load_current = current * sizes["amplifier_load"].width_um / sizes["source"].width_um
    flowing = current + signal
    points = {"amplifier": lookup("nmos", corner_name, sizes["amplifier"], load_current, 0.6)}
    md = points["amplifier"].vgs
    points["memory"] = lookup("nmos", corner_name, sizes["memory"], flowing, md)
    node = points["memory"].vgs
    entry = node + 0.2
    if "level_shift" in sizes:
        for _ in range(6):
            points["level_shift"] = lookup("pmos", corner_name, sizes["level_shift"], flowing, entry - node)
            entry = points["level_shift"].vgs
    cg = None
    if "memory_cascode" in sizes:
        points["memory_cascode"] = lookup("nmos", corner_name, sizes["memory_cascode"], flowing, max(node - md, 0.0), md)
        cg = md + points["memory_cascode"].vgs
        points["amplifier"] = lookup("nmos", corner_name, sizes["amplifier"], load_current, cg)
        points["amplifier_load"] = lookup("pmos", corner_name, sizes["amplifier_load"], load_current, vdd - cg)
    ps = vdd - 0.3
    for _ in range(6):
        points["source"] = lookup("pmos", corner_name, sizes["source"], current, vdd - ps)
        points["source_cascode"] = lookup("pmos", corner_name, sizes["source_cascode"], current, ps - entry, vdd - ps)
        ps = bias["vbpc"] + points["source_cascode"].vgs
    out = vdd / 2
    points["output_amplifier"] = lookup("nmos", corner_name, sizes["output_amplifier"], load_current, 0.6)
    od = points["output_amplifier"].vgs
    points["output_cascode"] = lookup("nmos", corner_name, sizes["output_cascode"], ratio * flowing, out - od, od)
    ocg = od + points["output_cascode"].vgs
    points["output_amplifier"] = lookup("nmos", corner_name, sizes["output_amplifier"], load_current, ocg)
    points["output_amplifier_load"] = lookup("pmos", corner_name, sizes["output_amplifier_load"], load_current, vdd - ocg)
    nodes = {"in": entry, "node": node, "mg": node, "md": md, "cg": cg, "ps": ps, "od": od, "ocg": ocg, "out": out,
             **bias}
    return nodes, points


def second_node_capacitance(sizes, corner_name, point):
    """The memory gate with the array's gates, and the node that the closed switch ties to it."""
    drains = sum(overlap_per_um(kind, corner_name, sizes[name].length_um) / 2 * sizes[name].width_um
                 for name, kind in (("memory_cascode", "nmos"), ("level_shift", "pmos")))
    return node_capacitance(sizes, corner_name, point) + drains


def second_budget(spec, sizes, current, report, ratio, ceiling):
    """Headroom in sampling and hold, settling, injection and the switch of stage 2 at every corner."""
    a = spec.a
    found = {"tau": {}, "injection": {}, "margins": {}, "nodes": {}}
    report.section("stage 2 cell: headroom (mV) at the least of -A and +A, sampling and in phase 1")
    for name in corner_names():
        vdd = corner_of(name).vdd
        margins = {}
        for signal in (-1.0, 1.0):
            nodes, points = second_point(sizes, name, current, signal * a, ratio)
            found["nodes"][name, signal] = nodes
            hold = lookup("nmos", name, sizes["hold_cascode"], current + signal * a, vdd - HOLD_DROP_V - nodes["md"],
                          nodes["md"])
            ceiling_cg = vdd - vdsat(points["amplifier_load"]) - MARGIN_V
            values = {"memory": nodes["md"] - vdsat(points["memory"]),
                      "cascode drop": nodes["node"] - nodes["md"] - SECOND_DROP_LEAST_V,
                      "level shift": nodes["in"] - nodes["node"] - SECOND_DROP_LEAST_V,
                      "cascode gate": ceiling_cg - nodes["cg"],
                      "hold cascode": vdd - HOLD_DROP_V - nodes["md"] - vdsat(hold),
                      "source": vdd - nodes["in"] - vdsat(points["source"]) - vdsat(points["source_cascode"]),
                      "output cascode": nodes["out"] - nodes["od"] - vdsat(points["output_cascode"]),
                      "output array": nodes["od"] - vdsat(lookup("nmos", name, sizes["memory"], current + signal * a,
                                                                  nodes["od"]))}
            for key, value in values.items():
                margins[key] = min(margins.get(key, 1.0), value)
        found["margins"][name] = margins
        report.check(f"headroom {name}", ", ".join(f"{key} {value * 1000:+.0f}" for key, value in margins.items()),
                     min(margins.values()) >= 0)
    report.section("stage 2 cell: settling, tau = (C_gates + C_input) / gm(J2 - A)")
    for name in corner_names():
        nodes, points = second_point(sizes, name, current, -a, ratio)
        capacitance = second_node_capacitance(sizes, name, points["memory"])
        tau = capacitance / points["memory"].gm
        found["tau"][name] = tau
        report.check(f"settling {name}", f"tau = {ff(capacitance)} / {us(points['memory'].gm)} = {ns(tau)} against the "
                     f"ceiling of {ns(ceiling)}", tau <= ceiling)
    report.section(f"stage 2 cell: charge injection without the dummy, Q gm / C, and with it (x {DUMMY_RESIDUAL:g}), "
                   f"referred to the memory's current")
    for name in corner_names():
        errors = []
        for signal in SIGNALS:
            nodes, points = second_point(sizes, name, current, signal * a, ratio)
            capacitance = second_node_capacitance(sizes, name, points["memory"])
            _, error = injection(sizes, name, nodes["node"], points["memory"].gm, capacitance)
            errors.append(error / a * 100)
        found["injection"][name] = errors
        report.add(f"injection {name}", f"without dummy {', '.join(f'{each:+.2f}' for each in errors)} % of A at -A, 0, +A",
                   f"with dummy {errors[1] * DUMMY_RESIDUAL:+.3f} % of A at 0, signal-dependent gain "
                   f"{(errors[2] - errors[0]) / 2 * DUMMY_RESIDUAL:+.3f} %")
    return found


def second_devices(sizes, corner_name, current, signal, ratio):
    """Predicted id, gm, VGS and VDS of every device of th_stage2 and its bench bias, sampling J2 + signal with the
    switch closed and HOLD low. The array is two entries, its memory on MD and its output at ratio of the memory's
    current on OD, each with the gates' capacitance. Switches carry no current; their figure is the on-resistance.
    The hold cascode carries nothing while its switch is open."""
    vdd = corner_of(corner_name).vdd
    nodes, points = second_point(sizes, corner_name, current, signal, ratio)
    _, bias = bias_point(sizes, corner_name, current)
    node, vbpc = nodes["node"], nodes["vbpc"]
    memory = points.pop("memory")
    output_units = replace(sizes["memory"], name="output", fingers=round(ratio * sizes["memory"].fingers))
    output = lookup("nmos", corner_name, output_units, ratio * (current + signal), nodes["od"])
    predicted = {name: dict(id=point.id, gm=point.gm, vgs=point.vgs, vds=point.vds) for name, point in points.items()}
    for name, point in (("array.memory", memory), ("array.output", output)):
        predicted[name] = dict(id=point.id, gm=point.gm, vgs=point.vgs, vds=point.vds, cgg=point.cgg)
    off = dict(id=0.0, gm=0.0)
    switch, gate = sizes["switch"], sizes["source_pass"]
    switch_on = on_conductance_per_um("nmos", corner_name, switch.length_um, vdd - node, node) * switch.width_um
    gate_on = on_conductance_per_um("nmos", corner_name, gate.length_um, vdd - vbpc, vbpc) * gate.width_um
    predicted["switch"] = dict(off, vgs=vdd - node, vds=0.0, ron=1 / switch_on)
    predicted["dummy"] = dict(off, vgs=-node, vds=0.0)
    predicted["source_pass"] = dict(off, vgs=vdd - vbpc, vds=0.0, ron=1 / gate_on)
    predicted["source_off"] = dict(off, vgs=0.0, vds=vdd - vbpc)
    predicted["hold_cascode"] = dict(off, vgs=nodes["cg"] - nodes["md"], vds=0.0)
    predicted["hold_switch"] = dict(off, vgs=0.0, vds=vdd - nodes["md"])
    for name, point in bias.items():
        predicted["bias." + name] = dict(id=point.id, gm=point.gm, vgs=point.vgs, vds=point.vds)
    return nodes, predicted


# AUTO-ZERO LOOP
AUTOZERO_GM_ID = 8.0
AUTOZERO_LENGTH_UM = 0.5
AUTOZERO_BUDGET = 200e-9
AUTOZERO_START = 8.1e-6
AUTOZERO_END = 20e-9
INVERTER_GM_ID = 15.0
DIODE_GM_ID = 15.0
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
    charge, _ = injection({"switch": switch}, TYPICAL, gate, 1.0, 1.0)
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
    report.add("loop crossover", f"w_u = 2 ln(I_start / I_end) / (phase 2a - early edge) = 2 ln({ua(AUTOZERO_START)} / "
               f"{ua(AUTOZERO_END)}) / {ns(time)}", f"{crossover / 1e9:.3g} Grad/s")
    fastest, _ = gmid.greatest({name: lookup("pmos", name, memory, supply, 0.4).gm for name in corner_names()})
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


# The NMOS half of a branch switch is nearly off at ss_cold, where stage 1's input sits at 0.57 V for +A, so a PMOS
# half carries the current there. The branch node may rise above stage 1's input only as far as the A source's two
# VDSAT and MARGIN_V allow.
PASS_FINGER_UM = 3.0
PASS_WIDTH_MAX_UM = 30.0
PASS_STEP_UM = 0.5


def pass_drop(corner_name, node, nmos, pmos, current):
    """The drop from branch node to stage 1's input at which the two halves of a branch switch, gates at the rails
    and the lower end at node, carry current between them; by bisection, and None if 0.5 V does not carry it."""
    vdd = corner_of(corner_name).vdd

    def carried(drop):
        return (at_gate("nmos", corner_name, nmos, vdd - node, drop, node).id
                + at_gate("pmos", corner_name, pmos, node + drop, drop, vdd - node - drop).id)

    low, high = 0.0, 0.5
    if carried(high) < current:
        return None
    for _ in range(30):
        middle = (low + high) / 2
        low, high = (middle, high) if carried(middle) < current else (low, middle)
    return high


def branch_switches(spec, stage, current, sources, report):
    """Each branch switch is an NMOS and a PMOS half. The PMOS half is the least on PASS_STEP_UM that lets A pass
    from the negative branch into stage 1's input at +A within the A source's room at every corner."""
    report.section("discriminator branch switches")
    nmos = Size("pass", "nmos", PASS_SWITCH_UM, 0.13, 1)
    rooms = {}
    for name in corner_names():
        vdd = corner_of(name).vdd
        node = stage_point(stage, name, current, spec.a)[0]["in"]
        source = vdsat(lookup("pmos", name, sources["a_source"], spec.a, 0.3))
        cascode = vdsat(lookup("pmos", name, sources["a_source_cascode"], spec.a, 0.3))
        rooms[name] = node, vdd - source - cascode - MARGIN_V - node

    def fits(width):
        finger_um, count = split(width, PASS_FINGER_UM)
        pmos = Size("pass_pmos", "pmos", finger_um, 0.13, count)
        drops = {name: pass_drop(name, node, nmos, pmos, spec.a) for name, (node, _) in rooms.items()}
        return pmos, drops, all(drop is not None and drop <= rooms[name][1] for name, drop in drops.items())

    width = PASS_STEP_UM
    pmos, drops, ok = fits(width)
    while not ok and width < PASS_WIDTH_MAX_UM:
        width = round(width + PASS_STEP_UM, 4)
        pmos, drops, ok = fits(width)
    found = {}
    for side in ("p", "n"):
        found[f"pass_{side}"] = replace(nmos, name=f"pass_{side}")
        found[f"pass_{side}_pmos"] = replace(pmos, name=f"pass_{side}_pmos")
    report.add("pass_p, pass_n", "NMOS halves, gates on the NOR outputs", f"drawn {nmos.text()}")
    report.add("pass_p_pmos, pass_n_pmos", f"PMOS halves, gates on the NOR outputs' complements: the least width on "
               f"{PASS_STEP_UM:g} um steps that passes A within the room at every corner", f"drawn {pmos.text()}")
    for name, (node, room) in rooms.items():
        drop = drops[name]
        shown = "no drop up to 0.5 V" if drop is None else f"{drop * 1000:.0f} mV"
        report.check(f"branch switch {name}", f"A from the branch node into stage 1's input at +A ({node:.3f} V): "
                     f"{shown} against the room VDD - VDSAT(a_source) - VDSAT(a_source_cascode) - "
                     f"{MARGIN_V * 1000:g} mV - the input = {room * 1000:.0f} mV",
                     drop is not None and drop <= room)
    return found


def tap_copy(memory, tap):
    """The tap's copy of stage 1's memory at the tap's weight of x[n+1], in fingers of the memory's own limit."""
    finger_um, fingers = split(memory.width_um * tap.next, FINGER_MAX_UM["memory"])
    return Size("tap_copy", "nmos", finger_um, memory.length_um, fingers)


def taps(spec, first, second, current, report):
    report.section("output tap and MON")
    scale = TAP_SCALE
    memory = first["memory"]
    report.add("MON", f"a copy of stage 1's memory at s = {scale:g} of its width, {memory.width_um:g} um x {scale:g}, "
               f"against a PMOS source of s J (its size under 'other stacks')",
               f"{memory.width_um * scale:.3g} um at L = {memory.length_um:g} um, {ua(current * scale)}")
    tap = noise_map.Tap.from_gains(TAP_G1, TAP_G2, spec.b, spec.a, scale)
    share = tap.next / scale
    copy = tap_copy(memory, tap)
    drawn = copy.width_um / memory.width_um
    report.add("tap x[n+1] copy", f"a copy of stage 1's memory at s (1 - g1/B - g2/B^2) = {scale:g} x (1 - {TAP_G1:g}/"
               f"{spec.b:g} - ({TAP_G2:g})/{spec.b:g}^2) = {tap.next:.4f} of its width, {memory.width_um:g} um x "
               f"{tap.next:.4f}, against a PMOS source of the same share of J (MON's at {share:.4f} of its width)",
               f"drawn {copy.text()}, {drawn:.4f} of the memory ({(drawn / tap.next - 1) * 100:+.2f} %), "
               f"{ua(current * tap.next)}")
    now, before = abs(tap.decision_now), abs(tap.decision_before)
    report.add("tap D[n] source", f"s (g1/B + g2/B^2) A = {scale:g} x ({TAP_G1:g}/{spec.b:g} + ({TAP_G2:g})/"
               f"{spec.b:g}^2) x {ua(spec.a)}, steered by the decision latched at the end of phase 1", ua(now))
    report.add("tap D[n-1] source", f"s |g2/B| A = {scale:g} x {abs(TAP_G2):g}/{spec.b:g} x {ua(spec.a)}, steered by "
               f"the decision before it", ua(before))
    return {"monitor": current * scale, "copy": current * tap.next, "steered": now + before}


# DISCRIMINATOR CELL
# In phase 2a the memory is a diode onto the discriminator input through a transmission gate, so it copies the
# array's current at the input node itself (design review, finding 37). Its gm/ID sets its VSG and so where the
# input sits in phase 2a, near the inverters' trip point.
CELL_MEMORY_GM_ID = 8.0
CELL_MEMORY_LENGTH_UM = 0.35
CELL_CASCODE_LENGTH_UM = 0.35
CELL_FINGER_UM = 2.0
INJECTION_BUDGET = 50e-9
RESIDUAL_TARGET = 20e-9
CELL_MARGIN_MIN = 60.0
CELL_SWITCH_UM = 2.0
# A PMOS capacitor to VDD on the input, in inversion over the input's range, slows the copy loop against the
# transmission gate's pole.
INPUT_CAPACITOR = Size("input_capacitor", "pmos", 3.0, 2.0, 3)
CURRENT_SWITCH_UM = 2.0
PASS_SWITCH_UM = 4.0
GATE_SWITCH_UM = 0.4
CLAMP_UM = 1.0
INVERTER_N = Size("inverter_n", "nmos", 0.3, 0.13, 1)
INVERTER_P = Size("inverter_p", "pmos", 0.6, 0.13, 1)
LOGIC_DEVICES = tuple((f"{gate}_{part}", kind, width) for gate in ("nor_p", "nor_n")
                      for part, kind, width in (("pull_up_a", "pmos", 1.0), ("pull_up_b", "pmos", 1.0),
                                                ("pull_down_a", "nmos", 0.5), ("pull_down_b", "nmos", 0.5))) + (
    ("latch_in_pa", "pmos", 0.6), ("latch_in_pb", "pmos", 0.6), ("latch_in_na", "nmos", 0.3),
    ("latch_in_nb", "nmos", 0.3), ("latch_out_p", "pmos", 0.6), ("latch_out_n", "nmos", 0.3),
    ("latch_keep_pa", "pmos", 0.3), ("latch_keep_pb", "pmos", 0.3), ("latch_keep_na", "nmos", 0.3),
    ("latch_keep_nb", "nmos", 0.3), ("complement_p", "pmos", 0.6), ("complement_n", "nmos", 0.3),
    ("pass_p_drive_p", "pmos", 0.6), ("pass_p_drive_n", "nmos", 0.3), ("pass_n_drive_p", "pmos", 0.6),
    ("pass_n_drive_n", "nmos", 0.3))
# The input can be this far from where it sat in phase 2a when the gate closes, after phase 1 tied it to a branch.
INPUT_SWING = 0.3
INPUT_WIRING_F = 20e-15
GATE_WIRING_F = 10e-15
# Drain capacitance per um of width in saturation, junction and overlap, from single-device AC runs at tt with the
# drain at 0.6 V (sokbern.autozero_study.drain_capacitance).
DRAIN_F_PER_UM = {"nmos": 0.61e-15, "pmos": 0.68e-15}


def trip(corner_name, inverter_n, inverter_p):
    """VIN where the inverter's NMOS and PMOS carry one current with the output at VDD/2, by bisection."""
    vdd = corner_of(corner_name).vdd
    low, high = 0.0, vdd
    for _ in range(40):
        middle = (low + high) / 2
        n = at_gate("nmos", corner_name, inverter_n, middle, vdd / 2).id
        p = at_gate("pmos", corner_name, inverter_p, vdd - middle, vdd / 2).id
        low, high = (middle, high) if n < p else (low, middle)
    return (low + high) / 2


def discriminator_sizes(spec, current, report):
    """The discriminator's devices, from the array's bias B J2 and the sources of A."""
    report.section("discriminator cell: sizes")
    supply = spec.b * current
    found = {}

    def put(size, equation):
        found[size.name] = size
        report.add(size.name, equation, f"drawn {size.text()}")

    width = width_for("pmos", TYPICAL, CELL_MEMORY_LENGTH_UM, 0.4, supply, CELL_MEMORY_GM_ID)
    finger_um, count = split(width, CELL_FINGER_UM)
    put(Size("memory", "pmos", finger_um, CELL_MEMORY_LENGTH_UM, count),
        f"W = B J2 / id(gm/ID = {CELL_MEMORY_GM_ID:g} /V, L = {CELL_MEMORY_LENGTH_UM:g} um, tt) = {ua(supply)} / "
        f"{supply / width:.3g} A/um = {width:.3g} um")
    put(Size("memory_cascode", "pmos", finger_um, CELL_CASCODE_LENGTH_UM, count),
        f"the memory's fingers at L = {CELL_CASCODE_LENGTH_UM:g} um, on VMC")
    put(Size("autozero_switch_n", "nmos", CELL_SWITCH_UM, 0.13, 1), "transmission gate from the input to the memory "
        "gate, NMOS half")
    put(Size("autozero_switch_p", "pmos", CELL_SWITCH_UM, 0.13, 1), "transmission gate, PMOS half")
    put(Size("autozero_dummy_n", "nmos", snap(CELL_SWITCH_UM / 2), 0.13, 1), "half-width dummy of the NMOS half")
    put(Size("autozero_dummy_p", "pmos", snap(CELL_SWITCH_UM / 2), 0.13, 1), "half-width dummy of the PMOS half")
    node = corner_of(TYPICAL).vdd - lookup("pmos", TYPICAL, found["memory"], supply, 0.25).vgs
    widths = [round(INVERTER_N.width_um + GRID_UM * step, 4) for step in range(round(1.2 / GRID_UM))]
    best = min(widths, key=lambda each: abs(trip(TYPICAL, INVERTER_N, replace(INVERTER_P, finger_um=each)) - node))
    put(replace(INVERTER_N, name="inverter1_n"), "a small NMOS, so that the inverter's gate adds little to the input")
    put(replace(INVERTER_P, name="inverter1_p", finger_um=best),
        f"the PMOS whose trip point lies nearest the input's voltage in phase 2a at tt, VDD - VSG(memory at B J2) = "
        f"{node:.3f} V, on the {GRID_UM:g} um grid: {trip(TYPICAL, INVERTER_N, replace(INVERTER_P, finger_um=best)):.3f} V")
    put(replace(INVERTER_N, name="inverter2_n"), "a small NMOS")
    put(replace(INVERTER_P, name="inverter2_p"), f"{INVERTER_P.width_um / INVERTER_N.width_um:g} times the NMOS")
    for side in ("p", "n"):
        put(Size(f"switch_{side}", "pmos" if side == "p" else "nmos", CURRENT_SWITCH_UM, 0.13, 1),
            f"current switch, {'PMOS to the positive' if side == 'p' else 'NMOS from the negative'} branch, gate on "
            "inverter 1's output; wide enough to pass B A in triode")
    for name, kind in (("source_gate_pass", "nmos"), ("source_gate_off", "pmos"), ("sink_gate_pass", "pmos"),
                       ("sink_gate_off", "nmos")):
        put(Size(name, kind, GATE_SWITCH_UM, 0.13, 1), "switch of a branch source's cascode gate, which turns the "
            "source off in phase 2a; it carries no current")
    for name, kind in (("branch_clamp_p", "nmos"), ("branch_clamp_n", "nmos"), ("branch_clamp_n_pmos", "pmos")):
        put(Size(name, kind, CLAMP_UM, 0.13, 1), "ties a branch to the input in phase 2a, so that the current switch "
            "passes no charge from it while the memory copies; the negative branch, which the source leaves near VDD, "
            "gets a PMOS half")
    for name, kind, width in LOGIC_DEVICES:
        put(Size(name, kind, width, 0.13, 1), "decision logic at a small size")
    put(INPUT_CAPACITOR, "PMOS capacitor on the input, so that the transmission gate's pole lies past the copy loop's "
        "crossover")
    return found


def switch_conductance(corner_name, sizes, node):
    vdd = corner_of(corner_name).vdd
    return (on_conductance_per_um("nmos", corner_name, 0.13, min(vdd - node, 1.25)) * sizes["autozero_switch_n"].width_um
            + on_conductance_per_um("pmos", corner_name, 0.13, min(node, 1.25)) * sizes["autozero_switch_p"].width_um)


def discriminator_loop(spec, current, report, output_cascode=None):
    """The loop of phase 2a: the memory, a diode through its cascode and the transmission gate, copies the array's
    current at the input. Crossover, the gate's pole, margin and settling from the tables at each corner."""
    sizes = discriminator_sizes(spec, current, report)
    report.section("discriminator cell: loop of phase 2a")
    supply = spec.b * current
    memory = sizes["memory"]
    time = phases(spec)["phase2a"] - EARLY_S
    results = {}
    for name in corner_names():
        vdd = corner_of(name).vdd
        point = lookup("pmos", name, memory, supply, 0.25)
        node = vdd - point.vgs
        middle = trip(name, sizes["inverter1_n"], sizes["inverter1_p"])
        first_n = at_gate("nmos", name, sizes["inverter1_n"], node, vdd / 2)
        first_p = at_gate("pmos", name, sizes["inverter1_p"], vdd - node, vdd / 2)
        pmos_drains = sizes["memory_cascode"].width_um + CURRENT_SWITCH_UM + CELL_SWITCH_UM
        nmos_drains = CURRENT_SWITCH_UM + CELL_SWITCH_UM + (output_cascode.width_um if output_cascode else 0.0)
        # Stage 2's output cascode is regulated, so its gate moves against OUT and its overlap counts twice.
        regulated = overlap_per_um("nmos", name, 0.13) / 2 * output_cascode.width_um if output_cascode else 0.0
        # Inverter 1 is unloaded in phase 2a, so the current switch's gates and its own drain swing against the input
        # with its gain: half of each switch's gate capacitance and the inverter's overlap count that many times over.
        gain = (first_n.gm + first_p.gm) / (first_n.gds + first_p.gds)
        switches = (at_gate("pmos", name, sizes["switch_p"], 0.0, 0.01).cgg + at_gate("nmos", name, sizes["switch_n"], 0.0,
                                                                                         0.01).cgg) / 2
        overlap = (overlap_per_um("nmos", name, 0.13) * sizes["inverter1_n"].width_um
                   + overlap_per_um("pmos", name, 0.13) * sizes["inverter1_p"].width_um) / 2
        capacitor = at_gate("pmos", name, sizes["input_capacitor"], vdd - node, 0.01).cgg
        input_f = (pmos_drains * DRAIN_F_PER_UM["pmos"] + nmos_drains * DRAIN_F_PER_UM["nmos"] + first_n.cgg + first_p.cgg
                   + (1 + gain) * (switches + overlap) + regulated + capacitor + INPUT_WIRING_F)
        gate_f = point.cgg + GATE_WIRING_F + DRAIN_F_PER_UM["pmos"] * 1.5 * CELL_SWITCH_UM + DRAIN_F_PER_UM["nmos"] * 1.5 * CELL_SWITCH_UM
        unity = point.gm / input_f
        pole = switch_conductance(name, sizes, node) / gate_f
        margin = 90 - math.degrees(math.atan(unity / pole))
        tau = (input_f + gate_f) / point.gm
        start = point.gm * INPUT_SWING * input_f / (input_f + gate_f)
        settle = tau * math.log(start / RESIDUAL_TARGET)
        results[name] = {"unity": unity, "margin": margin, "tau": tau, "node": node, "trip": middle,
                         "input_f": input_f, "gate_f": gate_f, "gm": point.gm, "crowbar": first_n.id}
        report.check(f"autozero {name}", f"gm {us(point.gm)}, input at {node:.3f} V against a trip point of "
                     f"{middle:.3f} V, inverter 1's gain {gain:.3g}, C_x {ff(input_f)}, C_gate {ff(gate_f)}: loop broken at the gate w_u = gm / C_x "
                     f"= {unity / 1e9:.3g} Grad/s, the gate's pole {pole / 1e9:.3g} Grad/s, phase margin "
                     f"{margin:.1f} degrees; closed, tau = (C_x + C_gate) / gm = {ns(tau)}, from {ua(start)} to "
                     f"{ua(RESIDUAL_TARGET)} in {ns(settle)} of {ns(time)}",
                     margin >= CELL_MARGIN_MIN and settle <= time)
    # Injection of the transmission gate: each half's residual after its dummy, on the memory gate.
    vdd = corner_of(TYPICAL).vdd
    point = lookup("pmos", TYPICAL, memory, supply, 0.25)
    gate = vdd - point.vgs
    charge_n, _ = injection({"switch": sizes["autozero_switch_n"]}, TYPICAL, gate, 1.0, 1.0)
    overlap_p = overlap_per_um("pmos", TYPICAL, 0.13) * sizes["autozero_switch_p"].width_um
    charge_p = overlap_p / 2 * vdd + max(at_gate("pmos", TYPICAL, sizes["autozero_switch_p"], gate, 0.01).cgg - overlap_p,
                                         0.0) * max(gate - abs(point.vth), 0.0) / 2
    residual = DUMMY_RESIDUAL * abs(charge_n - charge_p)
    shift_current = point.gm * residual / results[TYPICAL]["gate_f"]
    report.check("autozero injection", f"gm Q_res / C_gate = {us(point.gm)} x {DUMMY_RESIDUAL:g} x |{charge_n * 1e15:.3g} - "
                 f"{charge_p * 1e15:.3g}| fC / {ff(results[TYPICAL]['gate_f'])}, the halves' charges of opposite sign, "
                 f"at most the budget of {ua(INJECTION_BUDGET)} (design review, finding 27)",
                 shift_current <= INJECTION_BUDGET)
    return {"memory": memory, "sizes": sizes, "injection": shift_current, "loop": results}


# OTHER STACKS
# The output pins hold their current from PIN_ROOM above VSS to PIN_ROOM below VDD (architecture, "Ports").
PIN_ROOM = 0.4
OUTPUT_PMOS_GM_IDS = (7.0, 9.0, 11.0, 13.0, 15.0, 18.0)


def stacks(spec, current, first, second, sources, autozero_memory, report):
    """Headroom of the stacks outside the stages: room left over the sum of the devices' VDSAT. The discriminator
    input sits at its trip point, taken as VDD/2, and an output pin anywhere from 0.4 V to VDD - 0.4 V."""
    a = spec.a
    report.section("other stacks: headroom, room left over the devices' VDSAT (mV)")
    scale = TAP_SCALE
    memory, source = first["memory"], first["source"]
    built = {}

    def build(name, kind, length, gm_over_id, flowing):
        width = width_for(kind, TYPICAL, length, 0.3, flowing, gm_over_id)
        finger_um, count = split(width, 4.0)
        built[name] = Size(name, kind, finger_um, length, count)
        return width

    for name, kind, length, gm_over_id, flowing in (
            ("array_cascode", "nmos", 0.35, MEMORY_CASCODE_GM_ID, spec.b * (second["current"] if second else current)),
            ("copy_cascode", "nmos", 0.35, MEMORY_CASCODE_GM_ID, scale * current)):
        width = build(name, kind, length, gm_over_id, flowing)
        report.add(name, f"W = {ua(flowing)} / id(gm/ID = {gm_over_id:g} /V, L = {length:g} um, tt)",
                   f"W = {width:.3g} um, drawn {built[name].text()}")
    copy = Size("copy", "nmos", memory.width_um * scale, memory.length_um, 1)
    # A copy of the stage's strong-inversion source leaves no room for a pin at 0.8 V at 1.08 V, so the
    # output's PMOS pair gets the least gm/ID that fits.
    flowing = scale * current
    for gm_over_id in OUTPUT_PMOS_GM_IDS:
        source_width = build("pcopy", "pmos", source.length_um, gm_over_id, flowing)
        cascode_width = build("pcopy_cascode", "pmos", 0.5, gm_over_id, flowing)
        least = min(PIN_ROOM - sum(vdsat(lookup("pmos", name, built[each], flowing, 0.3))
                                                        for each in ("pcopy", "pcopy_cascode"))
                    for name in corner_names())
        if least >= MARGIN_V:
            break
    chosen = "the first that fits" if least >= MARGIN_V else "none fits, so the last"
    report.add("output PMOS copy", f"W = s J / id(gm/ID, L = {source.length_um:g} um, tt) and its cascode at L = 0.5 um, at "
               f"the least gm/ID of {', '.join(f'{each:g}' for each in OUTPUT_PMOS_GM_IDS)} /V that leaves "
               f"{MARGIN_V * 1000:g} mV over both VDSAT with the pin at VDD - {PIN_ROOM:g} V at every corner; {chosen}, "
               f"{gm_over_id:g} /V, with {least * 1000:+.0f} mV at the worst corner",
               f"W = {source_width:.3g} and {cascode_width:.3g} um, drawn {built['pcopy'].text()} and "
               f"{built['pcopy_cascode'].text()}")
    pcopy = built["pcopy"]
    unit = second["unit"] if second else memory
    units = second["units"] if second else 1
    second_current = second["current"] if second else current
    found = {}
    for name in corner_names():
        vdd = corner_of(name).vdd
        trip = vdd / 2

        def sat(kind, size, flowing):
            return vdsat(lookup(kind, name, size, flowing, 0.3))

        margins = {
            "A source": vdd - trip - sat("pmos", sources["a_source"], a) - sat("pmos", sources["a_source_cascode"], a),
            "A sink": trip - sat("nmos", sources["a_sink"], a) - sat("nmos", sources["a_sink_cascode"], a),
            "auto-zero memory": vdd - trip - sat("pmos", autozero_memory, spec.b * current),
            "array": trip - sat("nmos", unit, (second_current + a) / units)
            - sat("nmos", built["array_cascode"], spec.b * (second_current + a)),
            f"NMOS copy to {PIN_ROOM:g} V": PIN_ROOM - sat("nmos", copy, scale * (current + a)) - sat("nmos", built["copy_cascode"], scale * (current + a)),
            f"PMOS copy to VDD - {PIN_ROOM:g} V": PIN_ROOM - sat("pmos", pcopy, scale * current) - sat("pmos", built["pcopy_cascode"], scale * current)}
        found[name] = margins
        report.check(f"headroom {name}", ", ".join(f"{key} {value * 1000:+.0f}" for key, value in margins.items()),
                     min(margins.values()) >= 0)
    return found


# SUPPLY
SUPPLY_LIMIT = 250e-6
SPARE_TRIES = 4
REFERENCE = 10e-6
BIAS_BRANCHES = 2
BIAS_SHARE = 1 / 8
LOGIC = 5e-6


def supply(spec, current, tap, inverters, second_current=None):
    """Branch currents at the trimmed code, with the startup bench's MON on."""
    second_current = current if second_current is None else second_current
    return [("stage 1 bias J1 and its amplifier", current * (1 + AMPLIFIER_SHARE)),
            ("stage 2 bias J2 and its amplifier", second_current * (1 + AMPLIFIER_SHARE)),
            ("output array at the trimmed code, B J2", spec.b * second_current),
            ("discriminator source A, one branch at a time", spec.a),
            ("discriminator inverters, diode-loaded in phase 2a", inverters),
            ("output tap, x[n+1] copy with its source and two steered sources", tap["copy"] + tap["steered"]),
            ("MON, s J1", tap["monitor"]),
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

    @property
    def gain(self):
        """g1 g2, the held-current gain of the two stages at tt."""
        return stage_gain(self.budget) ** 2

    def b(self, code):
        """B at a trim code, g1 g2 (K + code) / N."""
        return self.gain * (self.second["offset"] + code) / self.second["units"]


def stage_gain(budget, name=TYPICAL):
    """Held-current gain of one stage: an error that rises with the signal makes the held current smaller."""
    transmission = budget["dropped"][name]
    injected = budget["injection"][name]
    return 1 - ((transmission[2] - transmission[0]) / 2 + DUMMY_RESIDUAL * (injected[2] - injected[0]) / 2) / 100


def size(spec=None, folder=None):
    """Every size of the loop from the specification, with one report line per choice."""
    spec = spec or Spec()
    report = Report(warnings=check(spec))
    before = ACTIVE["folder"]
    try:
        use_tables(folder)
        return sized(spec, report)
    finally:
        ACTIVE["folder"] = before


def sized(spec, report):
    report.section("specification")
    report.add("point", f"A = {spec.a_ua:g} uA, B = {spec.b:g}, fclk = {spec.fclk_mhz:g} MHz, settling to "
               f"{spec.settling_pct:g} % of A, kit {spec.kit}")
    report.add("phases", "the first split, which the cells are sized for: " +
               ", ".join(f"{name} = {PHASE_SHARE[name]:g} T = {ns(value)}" for name, value in phases(spec).items()))
    nominal = spec.a / MODULATION
    result = blocks(spec, nominal)
    total = sum(value for _, value in result.supply)
    chosen = result.second["chosen"] if result.second else None
    if chosen and chosen.share < GAP_SHARE and total < SUPPLY_LIMIT:
        # Only a higher J2 is left: size again with the supply table's room offered to it. The inverters and the
        # tap follow J2 too, beyond the slope that the J2 range uses, so the room shrinks by any overshoot.
        spare = SUPPLY_LIMIT - total
        for _ in range(SPARE_TRIES):
            trial = blocks(spec, nominal, spare)
            trial_total = sum(value for _, value in trial.supply)
            if trial_total <= SUPPLY_LIMIT:
                result, total = trial, trial_total
                break
            spare -= trial_total - SUPPLY_LIMIT
    if total > SUPPLY_LIMIT:
        share = noise_map.Tap.from_gains(TAP_G1, TAP_G2, spec.b, spec.a, TAP_SCALE).next
        per_ampere = {"monitor": TAP_SCALE, "copy": share, "steered": 0.0}
        slope = sum(value for _, value in supply(spec, 1.0, per_ampere, 0.0)) \
            - sum(value for _, value in supply(spec, 0.0, {"monitor": 0.0, "copy": 0.0, "steered": 0.0}, 0.0))
        fixed = total - slope * nominal
        result = blocks(spec, (SUPPLY_LIMIT - fixed) / slope)
        report.add("J", f"capped: J = (limit - fixed) / slope = ({ua(SUPPLY_LIMIT)} - {ua(fixed)}) / {slope:.4g}, "
                   f"since A / {MODULATION:g} gave {ua(total)} in the supply table", ua(result.current))
    else:
        report.add("J", f"J1 = J2 = A / m = {ua(spec.a)} / {MODULATION:.4g}", ua(nominal))
    modulation = spec.a / result.current
    report.check("modulation", f"m = A/J = {modulation:.3g} within {MODULATION_RANGE[0]:g} to {MODULATION_RANGE[1]:g}",
                 MODULATION_RANGE[0] - 1e-9 <= modulation <= MODULATION_RANGE[1] + 1e-9)
    report.lines += result.report.lines
    report.misses += result.report.misses
    result.report = report
    return result


def blocks(spec, current, spare=0.0):
    """Every block at one bias J1, with its own report; J2 may rise above J1 by what spare allows."""
    report = Report()
    timing = phases(spec)
    stage = stage_one(spec, current, report)
    budget = stage_budget(spec, stage, current, report, "th_stage", timing["phase1"] - DECISION_S - EARLY_S)
    gain = stage_gain(budget) ** 2
    report.add("stage gain", "g = 1 - transmission slope with the drop - dummy residual x injection slope, at tt; "
               "g1 g2 = g^2", f"g1 g2 = {gain:.4f}")
    second = stage_two(spec, stage, current, report, gain, spare)
    second_current = second["current"] if second else current
    if second:
        second["budget"] = second_budget(spec, second["sizes"] | {"array_gates_f": second["array_gates_f"]},
                                         second_current, report, (second["offset"] + 2 ** (BITS - 1)) / second["units"],
                                         second_ceiling(spec))
    clock_split(spec, budget, second, report)
    auto = autozero(spec, second_current, report, second["unit"] if second else stage["memory"],
                    (second["offset"] + 2 ** BITS - 1) if second else 1)
    sources = discriminator(spec, report)
    branch_switches(spec, stage, current, sources, report)
    tap = taps(spec, stage, second, current, report)
    stacks(spec, current, stage, second, sources, auto["memory"], report)
    branches = supply(spec, current, tap, auto["inverter_current"], second_current)
    report.section("supply current at the specification point")
    for name, value in branches:
        report.add(name, ua(value))
    total = sum(value for _, value in branches)
    report.check("supply total", f"{ua(total)} against the supply_current row's {ua(SUPPLY_LIMIT)}", total <= SUPPLY_LIMIT)
    return Sizing(spec, current, report, stage, budget, second, auto, branches)


def clock_split(spec, budget, second, report, path=clocking.CLOCK):
    """Each stage's time constant at every corner against the ceiling that the split's narrowest width gives."""
    report.section("clock split: tau ceilings from the narrowest widths of benches/clock.inc")
    widths = clocking.split(path)
    report.check("period", f"the clock file's period {ns(widths['period'])} against 1 / fclk = {ns(spec.period)}",
                 abs(widths["period"] - spec.period) <= 1e-12)
    report.add("widths", f"phase 1 {ns(widths['phase1'])}, phase 2a {ns(widths['phase2a'])}, phase 2b "
               f"{ns(widths['phase2b'])}, non-overlap {ns(widths['gap'])}, early edge {ns(widths['early'])}")
    first = phase_one_ceiling(spec, path)
    report.add("phase 1 ceiling", f"(phase 1 - decision - early edge) / ln(2A/eps) = ({ns(widths['phase1'])} - "
               f"{ns(DECISION_S)} - {ns(widths['early'])}) / {settling_taus(spec):.3g}", ns(first))
    for name, tau in budget["tau"].items():
        report.check(f"phase 1 {name}", f"stage 1 tau {ns(tau)} against {ns(first)}", tau <= first)
    if not second:
        return
    steps = math.log(100 / spec.settling_pct)
    sampling = (widths["phase2b"] - widths["early"] - widths["gap"]) / steps
    report.add("phase 2b ceiling", f"(phase 2b - early edge - non-overlap) / ln(A/eps) = ({ns(widths['phase2b'])} - "
               f"{ns(widths['early'])} - {ns(widths['gap'])}) / {steps:.3g}", ns(sampling))
    for name, tau in second["budget"]["tau"].items():
        report.check(f"phase 2b {name}", f"stage 2 tau {ns(tau)} against {ns(sampling)}", tau <= sampling)
    # The return is no single pole: it overshoots once and then settles faster than one, so the return bench
    # measures it and this line only says what a single pole would need.
    needed = math.log(1 / RETURN_EPS)
    worst = max(second["budget"]["tau"].items(), key=lambda item: item[1])
    report.add("phase 2a, return", f"a single pole needs ln(1/{RETURN_EPS:g}) tau = {needed:.3g} x {ns(worst[1])} at "
               f"{worst[0]} = {ns(needed * worst[1])} against phase 2a of {ns(widths['phase2a'])}; measured by "
               f"benches/return.sp (return_2a)")


ACTIVE = {"folder": str(gmid.FOLDER)}
REPORT = kit.ROOT / "build" / "sizing" / "report.txt"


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
