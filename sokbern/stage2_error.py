import re
import sys
from dataclasses import replace
from pathlib import Path

from sokbern import clocking, kit, sizing
from sokbern.cells import th_stage2

INPUTS = (-1.0, 0.0, 1.0)
RUN = kit.ROOT / "build" / "stage2_error"
VARIANTS = ("real", "no_dummy")
CODE = 16
OPEN_NS = 1.0
# The held current is read as phase 1 ends, and once more a phase 1 later for the droop.
READ_NS = round(OPEN_NS + 1e9 * sum(clocking.split()[name] for name in ("early", "gap", "phase1")), 6)
PARTS = ("copy", "injection", "droop", "dummy")


def points():
    """ss at 27 C and 1.2 V, where a part is trimmed, and the two slow corners."""
    slow = kit.corner("ss_hot")
    return [replace(slow, name="ss_27c_1v2", temp=27.0, vdd=1.2, res="typ", cap="typ"),
            kit.corner("ss_hot"), kit.corner("ss_cold")]


def cell(variant):
    text = th_stage2.netlist()
    if variant == "no_dummy":
        return "\n".join(line for line in text.splitlines() if not line.startswith("Xdummy")) + "\n"
    return text


def trims(code, vdd):
    lines = []
    for bit in range(th_stage2.BITS):
        on = (code >> bit) & 1
        lines += [f"vtrim{bit} trim{bit} 0 {vdd * on:g}", f"vtrimb{bit} trimb{bit} 0 {vdd * (1 - on):g}"]
    return lines


def deck(corner, variant, signal_ua):
    """Stage 2 sampling J2 + signal at the operating point, then holding through phase 1 of benches/clock.inc."""
    vdd = corner.vdd
    units = sizing.default().second["units"]
    memory = " + ".join(f"@n.xstage.xarray.xmemory{index}.nsg13_lv_nmos[ids]" for index in range(units))
    ports = " ".join(["in", "out", "se", "seb", "holdb", *(f"trim{bit}" for bit in range(th_stage2.BITS)),
                      *(f"trimb{bit}" for bit in range(th_stage2.BITS)), "vbp", "vbpc", "vdd", "0"])
    return "\n".join([
        f"* stage 2's held current at {corner.name}, {variant}", *kit.model_lines(corner), f".temp {corner.temp:g}",
        cell(variant), th_stage2.bias_netlist(), f"vsupply vdd 0 {vdd:g}", "xbias vbp vbpc vdd 0 th_stage2_bias",
        f"vout out 0 {vdd / 2:g}", *trims(CODE, vdd),
        f"vse se 0 pwl(0 {vdd:g} {OPEN_NS:g}n {vdd:g} {OPEN_NS + 0.2:g}n 0)",
        f"vseb seb 0 pwl(0 0 {OPEN_NS:g}n 0 {OPEN_NS + 0.2:g}n {vdd:g})",
        f"vholdb holdb 0 pwl(0 {vdd:g} {OPEN_NS + 1.5:g}n {vdd:g} {OPEN_NS + 1.7:g}n 0)",
        f"iinput 0 in pwl(0 {signal_ua:g}u {OPEN_NS + 1:g}n {signal_ua:g}u {OPEN_NS + 1.2:g}n 0)",
        f"xstage {ports} th_stage2",
        ".option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear rshunt=1e11 noopiter",
        ".control", "set numdgt=9", "op", f"let memory = {memory}", "let sampled = -i(vout)",
        "print memory sampled",
        f"tran 0.05n {2 * READ_NS:g}n 0 0.5n",
        f"meas tran held find i(vout) at={READ_NS:g}n",
        f"meas tran later find i(vout) at={2 * READ_NS:g}n",
        ".endc", ".end", ""])


def parse(text):
    found = {}
    for name in ("memory", "sampled", "held", "later"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise kit.KitError(f"the stage-2 error run printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise kit.KitError(f"the stage-2 error run printed {name} = {match[1]}, which is no number") from None
    found["held"], found["later"] = -found["held"], -found["later"]
    if not found["memory"] > 0:
        raise kit.KitError(f"the stage-2 error run gave no memory current: {found}")
    return found


def simulated(corner, variant, signal_ua, run=RUN):
    folder = kit.prepare_run(Path(run) / f"{corner.name}_{variant}_{signal_ua:+g}")
    (folder / "hold.sp").write_text(deck(corner, variant, signal_ua))
    return parse(kit.ngspice(folder / "hold.sp", folder))


def split(real, bare, ratio, amplitude):
    """Errors of the output read at the end of phase 1, in % of A and referred to the memory through the nominal
    ratio (K + code) / N: the copy of the memory's current in sampling, the step that opening the switch and handing
    the memory to the hold cascode leave, the droop over phase 1 (taken from the next phase-1 width, where the output only
    droops), and what the dummy takes off the step."""
    scale = 100 / (ratio * amplitude)
    droop = real["later"] - real["held"]
    step = real["held"] - real["sampled"] - droop
    bare_step = bare["held"] - bare["sampled"] - (bare["later"] - bare["held"])
    return {"copy": (real["sampled"] - ratio * real["memory"]) * scale, "injection": step * scale,
            "droop": droop * scale, "dummy": (step - bare_step) * scale}


def table(run=RUN):
    second = sizing.default().second
    ratio = (second["offset"] + CODE) / second["units"]
    amplitude = sizing.default().spec.a_ua * 1e-6
    rows = []
    for corner in points():
        for signal in INPUTS:
            runs = {variant: simulated(corner, variant, signal * amplitude * 1e6, run) for variant in VARIANTS}
            rows.append((corner.name, signal, split(runs["real"], runs["no_dummy"], ratio, amplitude)))
    return rows


def main(argv=None):
    lines = ["| point | input | copy | hold step | droop over phase 1 | dummy's share of the step |",
             "|---|---|---|---|---|---|"]
    for name, signal, parts in table():
        lines.append(f"| {name} | {signal:+g} A | " + " | ".join(f"{parts[part]:+.4f}" for part in PARTS) + " |")
    lines.append("\nIn % of A, referred to the memory's current through (K + 16) / N.")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
