import re
import sys
from pathlib import Path

from sokbern import headroom, kit, sizing
from sokbern.cells import array, th_stage, th_stage2

RUN = kit.ROOT / "build" / "operating_point"
FACTOR = 1.3
OFF_CURRENT = 1e-9
OFF_VOLTAGE = 1e-3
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


def parse(text, expected=None):
    found, current = {}, None
    for line in text.splitlines():
        if match := re.match(r"^device (\S+)$", line.strip()):
            current = found.setdefault(match[1], {})
        elif current is not None and (match := re.match(r"^\s*@n\.\S+\[(\w+)\] = (\S+)$", line)):
            try:
                current[match[1]] = float(match[2])
            except ValueError:
                raise kit.KitError(f"the operating point printed {match[1]} = {match[2]}, which is no number") from None
    expected = expected or [name for name, _, _ in probes()]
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
            if figure == "vgs" and value == 0.0:
                rows.append((name, figure, value, actual, None, abs(actual) < OFF_VOLTAGE))
                continue
            ratio = actual / value if value else float("inf")
            rows.append((name, figure, value, actual, ratio, 1 / FACTOR <= ratio <= FACTOR))
    return rows


def corner_rows(corner, run=RUN):
    sizes = sizing.default()
    _, predicted = sizing.stage_devices(sizes.stage, corner.name, sizes.current, 0.0)
    return compared(predicted, simulated(corner, run))


# STAGE 2
# Sampling J2 at the 0 input with the memory switch closed and the hold switch open, the trims at code 16 and the
# discriminator input at VDD/2.
SECOND_CODE = 16


def second_nets(code=SECOND_CODE):
    trims = {}
    for bit in range(th_stage2.BITS):
        on = code >> bit & 1
        trims |= {f"TRIM{bit}": "vdd" if on else "0", f"TRIMB{bit}": "0" if on else "vdd"}
    return {"IN": "in", "OUT": "out", "SE": "vdd", "SEB": "0", "HOLDB": "vdd", "VDD": "vdd", "VSS": "0",
            **trims}


# The array's memory is the sum of its N units. Its output at the code is K + code units, of which we probe the K
# fixed units and scale them; the output cascode's current carries the trim chains as well.
ARRAY_GROUPS = {"memory": "array.memory", "fixed": "array.output"}
EXTENSIVE = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")


def second_ratio(result=None):
    second = (result or sizing.default()).second
    return (second["offset"] + SECOND_CODE) / second["units"]


def card_models(text):
    """(name, model) of every device card of a netlist."""
    return re.findall(r"^X(\S+) (?:\S+ ){4}(sg13_lv_\w+) ", text, re.M)


def second_probes():
    """(figure key, probe prefix) of every device of th_stage2, its bench bias and the array's memory and fixed
    units; an array unit's key is its entry and its name."""
    found = [(device.name, f"@n.xcell.x{device.name}.n{th_stage.MODELS[device.kind]}") for device in th_stage2.devices()]
    found += [("bias." + name, f"@n.xbias.x{name}.n{model}") for name, model in card_models(th_stage2.bias_netlist())]
    found += [(f"{ARRAY_GROUPS[device.group]}/{device.name}", f"@n.xcell.xarray.x{device.name}.n{th_stage.MODELS[device.kind]}")
              for device in array.devices(th_stage2.BITS) if device.group in ARRAY_GROUPS]
    return found


def second_deck(corner):
    lines = [f"* operating point of th_stage2 at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}",
             th_stage2.netlist(), th_stage2.bias_netlist(),
             f"vsupply vdd 0 {corner.vdd:g}", f"vout out 0 {corner.vdd / 2:g}",
             th_stage.instance("xbias", "th_stage2_bias", {"VDD": "vdd", "VSS": "0"}, th_stage2.BIAS_PORTS),
             th_stage.instance("xcell", "th_stage2", second_nets(), th_stage2.PORTS),
             ".control", "set numdgt=8", "option reltol=1e-6 abstol=1e-15", "op"]
    for name, prefix in second_probes():
        lines += [f"echo device {name}", f"print {' '.join(f'{prefix}[{each}]' for each in QUANTITIES)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def grouped(found, scales):
    """Every array unit's figures folded into its entry: currents, conductances and capacitances summed and times
    the entry's scale, voltages averaged."""
    entries, units = {}, {}
    for key, figures in found.items():
        entry, _, unit = key.partition("/")
        if not unit:
            entries[key] = figures
            continue
        units.setdefault(entry, []).append(figures)
    for entry, members in units.items():
        scale = scales.get(entry, 1.0)
        entries[entry] = {quantity: sum(each[quantity] for each in members) * scale if quantity in EXTENSIVE
                          else sum(each[quantity] for each in members) / len(members) for quantity in QUANTITIES}
    return entries


def second_scales(result=None):
    """The output entry is K + code units, from the fixed units that the netlist holds."""
    second = (result or sizing.default()).second
    fixed = sum(device.group == "fixed" for device in array.devices(th_stage2.BITS))
    return {"array.output": (second["offset"] + SECOND_CODE) / fixed}


def second_simulated(corner, run=RUN):
    folder = kit.prepare_run(Path(run) / f"th_stage2_{corner.name}")
    (folder / "op.sp").write_text(second_deck(corner))
    found = parse(kit.ngspice(folder / "op.sp", folder), [name for name, _ in second_probes()])
    return grouped(found, second_scales())


def second_rows(corner, run=RUN):
    result = sizing.default()
    second = result.second
    _, predicted = sizing.second_devices(second["sizes"] | {"array_gates_f": second["array_gates_f"]}, corner.name,
                                         second["current"], 0.0, second_ratio(result))
    return compared(predicted, second_simulated(corner, run))


UNITS = {"id": (1e6, "uA"), "gm": (1e6, "uS"), "vgs": (1, "V"), "ron": (1e-3, "kOhm"), "cgg": (1e15, "fF")}


def main(names=None):
    names = list(names or [])
    rows = second_rows if "--second" in names else corner_rows
    names = [each for each in names if each != "--second"]
    lines = ["| corner | device | figure | predicted | ngspice | ratio |", "|---|---|---|---|---|---|"]
    outside = 0
    for corner in kit.corners():
        if names and corner.name not in names:
            continue
        for name, figure, value, actual, ratio, within in rows(corner):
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
