import re
import sys
from pathlib import Path

from sokbern import kit
from sokbern.cells import discriminator

RUN = kit.ROOT / "build" / "autozero_study"
DECK = kit.ROOT / "benches" / "autozero_ac.sp"
FIGURES = ("input_v", "first_v", "gate_v", "gain_low")
# Where the loop finds no operating point near the trip point its gain stays below one and these are not printed.
CROSSING = ("unity_hz", "phase_margin_deg")


def deck(corner, text=None, sink=None):
    """The loop-gain deck at one corner, with the kit's models and the corner's supply and temperature. A sink current
    in place of stage 2 leaves the cell alone on the input."""
    text = DECK.read_text() if text is None else text
    if sink is not None:
        text = re.sub(r"^xstage2 .*$", f"isink x 0 {sink:.6e}", text, count=1, flags=re.M)
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(kit.ROOT)).replace(".param vdd=1.2", f".param vdd={corner.vdd:g}")
    return "\n".join([title, *kit.model_lines(corner), f".temp {corner.temp:g}", body])


def read(text, names, what, optional=()):
    """The figures a run printed as "name = number"; a missing or garbled one fails unless it is optional."""
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s+=\s+(\S+)\s*$", text, re.M)
        if not match:
            if name in optional:
                continue
            raise kit.KitError(f"the {what} run printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise kit.KitError(f"the {what} run printed {name} = {match[1]}, which is no number") from None
    return found


def parse(text):
    found = read(text, FIGURES + CROSSING, "loop-gain", optional=CROSSING)
    if found["gain_low"] > 1 and not all(name in found for name in CROSSING):
        raise kit.KitError("the loop-gain run has gain above one but printed no crossing")
    return found


def predicted_loop(line):
    """Crossover and margin from one of the sizing's "autozero CORNER" lines."""
    return re.search(r"w_u = gm / C_x = (\S+) Grad/s.*phase margin (\S+) degrees", line)


DRAIN_DECK = """* drain capacitance per um of width in saturation
{models}
vdrain drain 0 dc 0.6 ac 1
vgate gate 0 {gate:g}
xdevice drain gate source {bulk} {model} w={width:g}u l={length:g}u ng={fingers}
vsource source 0 {source:g}
vbulk vdd 0 1.2
.control
set num_threads=1
ac lin 1 1e6 1e6
let drain_f_per_um = -imag(i(vdrain))/(2*pi*1e6)/{width:g}
print drain_f_per_um
.endc
.end
"""


def drain_capacitance(kind, run=RUN):
    """Drain capacitance per um of stage 2's output cascode (NMOS) or the memory cascode (PMOS), at tt."""
    corner = kit.corner("tt")
    if kind == "nmos":
        fields = dict(model="sg13_lv_nmos", width=64.35, length=0.13, fingers=13, gate=0.5, source=0.05, bulk="0")
    else:
        fields = dict(model="sg13_lv_pmos", width=12.25, length=0.35, fingers=7, gate=0.3, source=1.2, bulk="vdd")
    folder = kit.prepare_run(Path(run) / f"drain_{kind}")
    (folder / "drain.sp").write_text(DRAIN_DECK.format(models="\n".join(kit.model_lines(corner)), **fields))
    match = re.search(r"^drain_f_per_um\s+=\s+(\S+)", kit.ngspice(folder / "drain.sp", folder), re.M)
    if not match:
        raise kit.KitError("the drain-capacitance run printed no figure")
    return float(match[1])


SETTLING = kit.ROOT / "benches" / "autozero.sp"
SETTLING_FIGURES = ("autozero_residual_na", "autozero_gm_us", "injection_na")


def settled(corner, run=RUN):
    """The residual deck at one corner: the copy's residual, its gm and the switch's shift of the memory current."""
    folder = kit.prepare_run(Path(run) / f"settling_{corner.name}")
    (folder / "settling.sp").write_text(deck(corner, SETTLING.read_text()))
    return read(kit.ngspice(folder / "settling.sp", folder), SETTLING_FIGURES, "settling")


BRANCHES = kit.ROOT / "benches" / "branches.sp"
BRANCH_FIGURES = ("a_pos_ua", "a_neg_ua", "slope_positive", "slope_negative", "threshold_na", "pin_change_pct")


def branches(corner, run=RUN):
    """The branch constants, their slopes, the cell's own threshold and the A sources' change over the pin range."""
    folder = kit.prepare_run(Path(run) / f"branches_{corner.name}")
    (folder / "branches.sp").write_text(deck(corner, BRANCHES.read_text()))
    return read(kit.ngspice(folder / "branches.sp", folder), BRANCH_FIGURES, "branch")


def simulated(corner, run=RUN, sink=None):
    folder = kit.prepare_run(Path(run) / (corner.name + ("_sink" if sink is not None else "")))
    (folder / "loop.sp").write_text(deck(corner, sink=sink))
    return parse(kit.ngspice(folder / "loop.sp", folder))


def branch_table(names):
    lines = ["| corner | A+ (uA) | A- (uA) | slope, positive | slope, negative | threshold (nA) | A over the pin's 0.2 V (% of A) |",
             "|---|---|---|---|---|---|---|"]
    for corner in kit.corners():
        if names and corner.name not in names:
            continue
        found = branches(corner)
        lines.append(f"| {corner.name} | {found['a_pos_ua']:.2f} | {found['a_neg_ua']:.2f} | {found['slope_positive']:.4f} | "
                     f"{found['slope_negative']:.4f} | {found['threshold_na']:.0f} | {found['pin_change_pct']:.2f} |")
    print("\n".join(lines))
    return 0


def main(names=None):
    names = list(names or [])
    if "--branches" in names:
        return branch_table([each for each in names if each != "--branches"])
    loop = discriminator.sized()[1]
    predicted = {line.split()[1].rstrip(":"): line for line in loop.text().splitlines() if line.startswith("autozero ")}
    lines = ["| corner | input (V) | inverter 1 (V) | memory gate (V) | gain at 100 kHz | crossover (Grad/s) | "
             "margin (degrees) | sizing |", "|---|---|---|---|---|---|---|---|"]
    for corner in kit.corners():
        if names and corner.name not in names:
            continue
        found = simulated(corner)
        crossover = f"{found['unity_hz'] * 2 * 3.14159265 / 1e9:.3g}" if "unity_hz" in found else "none"
        margin = f"{found['phase_margin_deg']:.1f}" if "phase_margin_deg" in found else "none"
        sizing_line = predicted_loop(predicted.get(corner.name, ""))
        expected = f"{sizing_line[1]} Grad/s, {sizing_line[2]} degrees" if sizing_line else "none"
        lines.append(f"| {corner.name} | {found['input_v']:.3f} | {found['first_v']:.3f} | {found['gate_v']:.3f} | "
                     f"{found['gain_low']:.3g} | {crossover} | {margin} | {expected} |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
