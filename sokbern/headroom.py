import re
import sys
from pathlib import Path

from sokbern import kit, sizing
from sokbern.cells import th_stage

AMPLITUDE_UA = 20.0
INPUTS = (-1.0, 0.0, 1.0)
RUN = kit.ROOT / "build" / "headroom"
STACK = sizing.STACK
PROBE_PORTS = (*th_stage.PORTS, "mg", "md", "ps")
# The output switch is held open in every operating point.
OPEN = {"IN": "in", "OUT": "out", "SE": "0", "SEB": "0", "SO": "0", "SOB": "vdd", "VDD": "vdd", "VSS": "0",
        "mg": "mg", "md": "md", "ps": "ps"}


def probe(device, quantity, instance="xcell."):
    return f"@n.{instance}x{device.name}.n{th_stage.MODELS[device.kind]}[{quantity}]"


def stack(sizes=None):
    return [device for device in th_stage.devices(sizes) if device.name in STACK]


def cell_deck(title, corner, cell, sources, sizes, current_ua):
    """Models, the cell with its inner nodes as ports, the bench bias and the supply."""
    return [f"* {title} of th_stage at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}",
            th_stage.netlist(sizes, "th_stage_probe", PROBE_PORTS), th_stage.bias_netlist(sizes, current_ua),
            f"vsupply vdd 0 {corner.vdd:g}", th_stage.instance("xbias", "th_stage_bias", {"VDD": "vdd", "VSS": "0"}, th_stage.BIAS_PORTS),
            cell, *sources,
            ".control", "set numdgt=8", "option reltol=1e-6 abstol=1e-15"]


def deck(corner, sizes=None, current_ua=None):
    """Sampling at -A, 0 and +A with the memory switch on."""
    quantities = [probe(device, name) for device in stack(sizes) for name in ("vds", "vdss")]
    lines = cell_deck("headroom", corner, th_stage.instance("xcell", "th_stage_probe", OPEN | {"SE": "se"}, PROBE_PORTS),
                      [f"vse se 0 {corner.vdd:g}", "iinput 0 in 0"], sizes, current_ua)
    for sign in INPUTS:
        lines += [f"alter iinput dc = {sign * AMPLITUDE_UA * 1e-6:.6e}", "op",
                  f"echo sample {sign:+.0f}", f"print v(in) v(mg) v(md) v(ps) {' '.join(quantities)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def hold_deck(corner, samples, sizes=None, current_ua=None):
    """The cell holds the gate voltage of each sample while IN is forced to the gate voltage of the negated sample."""
    lines = cell_deck("hold", corner, th_stage.instance("xcell", "th_stage_probe", OPEN, PROBE_PORTS),
                      ["vgate mg 0 0", "vnode in 0 0"], sizes, current_ua)
    for sign in INPUTS:
        lines += [f"alter vgate dc = {samples[sign]['v(mg)']:.8f}", f"alter vnode dc = {samples[-sign]['v(in)']:.8f}", "op",
                  f"echo hold {sign:+.0f}", "print i(vnode) v(md)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def switch_deck(corner, node, sizes=None):
    """The memory switch on, with both ends at the memory node voltage."""
    switch = th_stage.device("switch", sizes)
    return "\n".join([f"* memory switch at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}",
                      f"vgate gate 0 {corner.vdd:g}", f"vnode node 0 {node:.6f}",
                      switch.card().replace(f" {switch.drain} {switch.gate} {switch.source} {switch.bulk} ", " node gate node 0 "),
                      ".control", "set numdgt=8", "op", "echo switch +1",
                      f"print 1/{probe(switch, 'gds', '')} {probe(switch, 'vth', '')}",
                      ".endc", ".end", ""])


def parse(text, key):
    found, current = {}, None
    for line in text.splitlines():
        if match := re.match(rf"^{key} ([-+]\d)$", line.strip()):
            current = found.setdefault(float(match[1]), {})
        elif current is not None and (match := re.match(r"^\s*(\S+) = (\S+)$", line)):
            try:
                current[match[1]] = float(match[2])
            except ValueError:
                raise kit.KitError(f"the {key} run printed {match[1]} = {match[2]}, which is no number") from None
    expected = [1.0] if key == "switch" else INPUTS
    if sorted(found) != sorted(expected) or any(not values for values in found.values()):
        raise kit.KitError(f"the {key} run printed {len(found)} of {len(expected)} operating points")
    return found


def margins(samples, sizes=None):
    """Smallest VDS - VDSAT of each device over the input range, in volts."""
    return {device.name: min(point[probe(device, "vds").lower()] - point[probe(device, "vdss").lower()] for point in samples.values())
            for device in stack(sizes)}


def corner_report(corner, run=RUN, sizes=None):
    folder = kit.prepare_run(Path(run) / corner.name)
    (folder / "sample.sp").write_text(deck(corner, sizes))
    samples = parse(kit.ngspice(folder / "sample.sp", folder), "sample")
    (folder / "hold.sp").write_text(hold_deck(corner, samples, sizes))
    holds = parse(kit.ngspice(folder / "hold.sp", folder), "hold")
    # The cell sinks J + x in sampling, so in hold it gives out -x as current leaving IN, which is i(vnode).
    errors = {sign: (holds[sign]["i(vnode)"] * 1e6 + sign * AMPLITUDE_UA) / AMPLITUDE_UA * 100 for sign in INPUTS}
    (folder / "switch.sp").write_text(switch_deck(corner, samples[1.0]["v(in)"], sizes))
    switch = parse(kit.ngspice(folder / "switch.sp", folder), "switch")[1.0]
    return {"node": (samples[-1.0]["v(in)"], samples[1.0]["v(in)"]), "margins": margins(samples, sizes),
            "transmission_pct": errors, "switch_ohm": next(value for name, value in switch.items() if name.startswith("1/"))}


def main(names=None):
    rows = ["| corner | IN at -A, +A (V) | memory (mV) | memory cascode (mV) | amplifier (mV) | amplifier load (mV) | source (mV) | source cascode (mV) | transmission at -A, 0, +A (% of A) | switch at +A (kOhm) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in kit.corners():
        if names and corner.name not in names:
            continue
        report = corner_report(corner)
        margin = report["margins"]
        errors = report["transmission_pct"]
        rows.append(f"| {corner.name} | {report['node'][0]:.3f}, {report['node'][1]:.3f} | "
                    + " | ".join(f"{margin[name] * 1000:+.0f}" for name in STACK)
                    + f" | {errors[-1.0]:+.2f}, {errors[0.0]:+.2f}, {errors[1.0]:+.2f} | {report['switch_ohm'] / 1000:.1f} |")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
