import re
import sys
from pathlib import Path

from sokbern import headroom, kit, sizing
from sokbern.cells import th_stage

RUN = kit.ROOT / "build" / "operating_point"
FACTOR = 1.3
OFF_CURRENT = 1e-9
# Sampling at the 0 input with the memory switch on; the output switch is off with OUT on IN.
NETS = {"IN": "in", "OUT": "in", "SE": "vdd", "SEB": "0", "SO": "0", "SOB": "vdd", "VDD": "vdd", "VSS": "0"}
QUANTITIES = ("ids", "gm", "vgs", "vds", "gds", "cgg", "cgsol", "cgdol")


def probes():
    """(figure key, device, instance path) of every device of th_stage and of its bench bias."""
    found = [(device.name, device, "xcell.") for device in th_stage.devices()]
    found += [("bias." + device.name, device, "xbias.") for device in th_stage.bias_devices()]
    return found


def deck(corner):
    lines = [f"* operating point of th_stage at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}",
             th_stage.netlist(), th_stage.bias_netlist(),
             f"vsupply vdd 0 {corner.vdd:g}",
             th_stage.instance("xbias", "th_stage_bias", {"VDD": "vdd", "VSS": "0"}, th_stage.BIAS_PORTS),
             th_stage.instance("xcell", "th_stage", NETS),
             ".control", "set numdgt=8", "option reltol=1e-6 abstol=1e-15", "op"]
    for name, device, path in probes():
        lines += [f"echo device {name}", f"print {' '.join(headroom.probe(device, each, path) for each in QUANTITIES)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text):
    found, current = {}, None
    for line in text.splitlines():
        if match := re.match(r"^device (\S+)$", line.strip()):
            current = found.setdefault(match[1], {})
        elif current is not None and (match := re.match(r"^\s*@n\.\S+\[(\w+)\] = (\S+)$", line)):
            try:
                current[match[1]] = float(match[2])
            except ValueError:
                raise kit.KitError(f"the operating point printed {match[1]} = {match[2]}, which is no number") from None
    expected = [name for name, _, _ in probes()]
    missing = [name for name in expected if set(found.get(name, {})) != set(QUANTITIES)]
    if missing:
        raise kit.KitError(f"the operating point printed no full set of figures for {', '.join(missing)}")
    return found


def simulated(corner, run=RUN):
    folder = kit.prepare_run(Path(run) / corner.name)
    (folder / "op.sp").write_text(deck(corner))
    return parse(kit.ngspice(folder / "op.sp", folder))


def measured(figures):
    """The figures that the sizing predicts, from PSP's outputs: on-resistance from gds, gate capacitance with overlaps."""
    return {"id": abs(figures["ids"]), "gm": abs(figures["gm"]), "vgs": figures["vgs"], "vds": figures["vds"],
            "ron": 1 / figures["gds"] if figures["gds"] > 0 else float("inf"),
            "cgg": figures["cgg"] + figures["cgsol"] + figures["cgdol"]}


def compared(predicted, simulated_figures):
    """(device, figure, predicted, simulated, ratio, within) for every figure that the sizing predicts."""
    rows = []
    for name, figures in predicted.items():
        if name not in simulated_figures:
            raise kit.KitError(f"no simulated figures for {name}")
        found = measured(simulated_figures[name])
        for figure, value in figures.items():
            if figure == "vds":
                continue
            actual = found[figure]
            if figure in ("id", "gm") and value == 0.0:
                rows.append((name, figure, value, actual, None, abs(actual) < OFF_CURRENT if figure == "id" else True))
                continue
            ratio = actual / value if value else float("inf")
            rows.append((name, figure, value, actual, ratio, 1 / FACTOR <= ratio <= FACTOR))
    return rows


def corner_rows(corner, run=RUN):
    sizes = sizing.default()
    _, predicted = sizing.stage_devices(sizes.stage, corner.name, sizes.current, 0.0)
    return compared(predicted, simulated(corner, run))


UNITS = {"id": (1e6, "uA"), "gm": (1e6, "uS"), "vgs": (1, "V"), "ron": (1e-3, "kOhm"), "cgg": (1e15, "fF")}


def main(names=None):
    lines = ["| corner | device | figure | predicted | ngspice | ratio |", "|---|---|---|---|---|---|"]
    outside = 0
    for corner in kit.corners():
        if names and corner.name not in names:
            continue
        for name, figure, value, actual, ratio, within in corner_rows(corner):
            scale, unit = UNITS[figure]
            shown = "off" if ratio is None else f"{ratio:.3f}"
            mark = "" if within else " outside"
            outside += not within
            lines.append(f"| {corner.name} | {name} | {figure} ({unit}) | {value * scale:.4g} | {actual * scale:.4g} | {shown}{mark} |")
    lines.append(f"\n{outside} figures outside a factor of {FACTOR:g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
