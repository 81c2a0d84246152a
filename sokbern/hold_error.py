import re
import sys
from dataclasses import replace
from pathlib import Path

from sokbern import headroom, kit
from sokbern.cells import th_stage

AMPLITUDE_UA = 20.0
INPUTS = (-1.0, 0.0, 1.0)
RUN = kit.ROOT / "build" / "hold_error"
VARIANTS = ("real", "ideal", "feedthrough", "no_dummy")
TARGETS = ("sample", "next")
SAMPLE_END_NS = 40.0
FORCE_NS = 42.0
READ_NS = (70.0, 78.0)


def points():
    """ss at 27 C and 1.2 V, where a part is trimmed, and the two slow corners."""
    slow = kit.corner("ss_hot")
    return [replace(slow, name="ss_27c_1v2", temp=27.0, vdd=1.2, res="typ", cap="typ"),
            kit.corner("ss_hot"), kit.corner("ss_cold")]


def probe(name, quantity):
    return headroom.probe(th_stage.device(name), quantity).lower()


def gate_capacitors():
    """Devices whose gate is the memory gate, the memory first."""
    return [each.name for each in th_stage.devices() if each.gate == "mg"]


SAMPLED = ["v(in)", "v(xcell.mg)", probe("memory", "gm"), probe("switch", "vth"),
           *(probe(name, part) for name in gate_capacitors() for part in ("cgg", "cgsol", "cgdol"))]
# The output switch is held open in every run.
OPEN = {"IN": "in", "OUT": "out", "SE": "0", "SEB": "0", "SO": "0", "SOB": "vdd", "VDD": "vdd", "VSS": "0"}
OVERLAP = ["@n.xopen.nsg13_lv_nmos[cgsol]", "@n.xopen.nsg13_lv_nmos[cgdol]", "@n.xoxide.nsg13_lv_nmos[cgg]"]


# CELL VARIANTS
def cell(variant, overlaps=None):
    """th_stage as drawn, or with its memory switch made ideal, with or without the switch's overlaps."""
    text = th_stage.netlist(name=f"th_stage_{variant}")
    if variant == "real":
        return text
    lines = text.splitlines()
    if variant == "no_dummy":
        return "\n".join(line for line in lines if not line.startswith("Xdummy")) + "\n"
    kept = [line for line in lines if not line.startswith(("Xswitch", "Xdummy"))]
    added = ["Sideal IN mg SE VSS memory_switch"]
    if variant == "feedthrough":
        added += [f"Cswitch SE mg {overlaps['switch']:.6e}", f"Cdummy SEB mg {overlaps['dummy']:.6e}"]
    return "\n".join(kept[:1] + added + kept[1:]) + "\n"


def head(title, corner):
    return [f"* {title} at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}",
            th_stage.bias_netlist(), f"vsupply vdd 0 {corner.vdd:g}",
            th_stage.instance("xbias", "th_stage_bias", {"VDD": "vdd", "VSS": "0"}, th_stage.BIAS_PORTS)]


# OPERATING POINTS
def sample_deck(corner):
    """One cell sampling each input with its switch closed; then a lone switch held open, for its overlap
    capacitance, and a 10 x 10 um device in inversion, for the oxide capacitance."""
    switch = th_stage.device("switch")
    lines = head("sampling points", corner) + [
        th_stage.netlist(), f"vse se 0 {corner.vdd:g}",
        th_stage.instance("xcell", "th_stage", OPEN | {"SE": "se"}),
        "vout out 0 0.45", "iinput 0 in 0",
        f"xopen node 0 node 0 sg13_lv_nmos w={switch.finger_um:g}u l={switch.length_um:g}u ng=1", "vopen node 0 0.5",
        "xoxide 0 vdd 0 0 sg13_lv_nmos w=10u l=10u ng=1",
        ".control", "set numdgt=8", "option reltol=1e-6 abstol=1e-15"]
    for sign in INPUTS:
        lines += [f"alter iinput dc = {sign * AMPLITUDE_UA * 1e-6:.6e}", "op", f"echo sample {sign:+.0f}",
                  f"print {' '.join(SAMPLED)}"]
    lines += ["op", "echo sample overlap", f"print {' '.join(OVERLAP)}", ".endc", ".end", ""]
    return "\n".join(lines)


def source_deck(corner, samples):
    """The PMOS source's current with IN at the sampling node and at the next stage's node, gate held."""
    ports = (*th_stage.PORTS, "mg")
    lines = head("source current", corner) + [
        th_stage.netlist(name="th_stage_probe", ports=ports),
        th_stage.instance("xcell", "th_stage_probe", OPEN | {"mg": "mg"}, ports),
        "vgate mg 0 0", "vnode in 0 0", ".control", "set numdgt=8", "option reltol=1e-6 abstol=1e-15"]
    for sign in INPUTS:
        for target, node in (("sample", samples[sign]["v(in)"]), ("next", samples[-sign]["v(in)"])):
            lines += [f"alter vgate dc = {samples[sign]['v(xcell.mg)']:.8f}", f"alter vnode dc = {node:.8f}", "op",
                      f"echo source {sign:+.0f} {target}", f"print {probe('source', 'ids')}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# TRANSIENT
def hold_deck(corner, samples, overlaps):
    """Each variant samples each input, opens its switch, and has IN forced to the sampling or the next node."""
    lines = head("hold error", corner) + [cell(variant, overlaps) for variant in VARIANTS]
    lines += [".model memory_switch sw vt={:g} vh=0.05 ron=1k roff=1e16".format(corner.vdd / 2),
              ".model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16",
              f"vse se 0 pulse({corner.vdd:g} 0 {SAMPLE_END_NS:g}n 0.2n 0.2n 1 2)",
              f"vseb seb 0 pulse(0 {corner.vdd:g} {SAMPLE_END_NS:g}n 0.2n 0.2n 1 2)",
              f"vforce force 0 pulse(0 1 {FORCE_NS:g}n 0.2n 0.2n 1 2)",
              "vout out 0 0.45"]
    names = []
    for variant in VARIANTS:
        for index, sign in enumerate(INPUTS):
            for target in TARGETS:
                tag = f"{variant}_{index}_{target}"
                node = samples[sign]["v(in)"] if target == "sample" else samples[-sign]["v(in)"]
                current = sign * AMPLITUDE_UA * 1e-6
                lines += [th_stage.instance(f"x{tag}", f"th_stage_{variant}",
                                   OPEN | {"IN": f"in_{tag}", "SE": "se", "SEB": "seb"}),
                          f"i{tag} 0 in_{tag} pwl(0 {current:.6e} {SAMPLE_END_NS + 1:g}n {current:.6e} "
                          f"{SAMPLE_END_NS + 1.2:g}n 0)",
                          f"s{tag} in_{tag} f_{tag} force 0 force_switch", f"v{tag} f_{tag} 0 {node:.8f}"]
                names.append(tag)
    lines += [".option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear", ".control", "set numdgt=8",
              f"tran 20p {READ_NS[1] + 1:g}n 0 50p"]
    for tag in names:
        lines.append(f"meas tran held_{tag} avg i(v{tag}) from={READ_NS[0]:g}n to={READ_NS[1]:g}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# PARSING
def parse_blocks(text, key):
    found, current = {}, None
    for line in text.splitlines():
        if match := re.match(rf"^{key} (\S+)(?: (\S+))?$", line.strip()):
            current = found.setdefault(tuple(part for part in match.groups() if part), {})
        elif current is not None and (match := re.match(r"^\s*(\S+) = (\S+)$", line)):
            try:
                current[match[1].lower()] = float(match[2])
            except ValueError:
                raise kit.KitError(f"the {key} run printed {match[1]} = {match[2]}, which is no number") from None
    return found


def parse_samples(text):
    blocks = parse_blocks(text, "sample")
    samples = {sign: blocks.get((f"{sign:+.0f}",), {}) for sign in INPUTS}
    overlap = blocks.get(("overlap",), {})
    missing = [f"{name} at {sign:+.0f}" for sign in INPUTS for name in SAMPLED if name not in samples[sign]]
    missing += [name for name in OVERLAP if name not in overlap]
    if missing:
        raise kit.KitError(f"the sampling run did not print {', '.join(missing[:4])}")
    switch, dummy = th_stage.device("switch"), th_stage.device("dummy")
    per_um = (overlap[OVERLAP[0]] + overlap[OVERLAP[1]]) / 2 / switch.finger_um
    return samples, {"switch": per_um * switch.width_um, "dummy": 2 * per_um * dummy.width_um, "per_um": per_um,
                     "oxide": overlap[OVERLAP[2]] / 100e-12}


def parse_sources(text):
    blocks = parse_blocks(text, "source")
    found = {(float(sign), target): next(iter(values.values())) for (sign, target), values in blocks.items() if values}
    if len(found) != len(INPUTS) * len(TARGETS):
        raise kit.KitError(f"the source run printed {len(found)} of {len(INPUTS) * len(TARGETS)} currents")
    return found


def parse_holds(text):
    found = {}
    for match in re.finditer(r"^held_(\w+?)_(\d)_(sample|next)\s*=\s*(\S+)", text, re.M):
        try:
            found[(match[1], INPUTS[int(match[2])], match[3])] = float(match[4])
        except (ValueError, IndexError):
            raise kit.KitError(f"the hold run printed {match[0]!r}, which is not a held current") from None
    expected = len(VARIANTS) * len(INPUTS) * len(TARGETS)
    if len(found) != expected:
        raise kit.KitError(f"the hold run printed {len(found)} of {expected} held currents")
    return found


# SPLIT
def error_pct(held, sign):
    """The cell gives out minus the sampled input, as current leaving IN."""
    return (held * 1e6 + sign * AMPLITUDE_UA) / AMPLITUDE_UA * 100


def split(samples, sources, holds):
    rows = {}
    for sign in INPUTS:
        error = {key[0] + "_" + key[2]: error_pct(value, sign) for key, value in holds.items() if key[1] == sign}
        source = (abs(sources[(sign, "next")]) - abs(sources[(sign, "sample")])) * 1e6 / AMPLITUDE_UA * 100
        injection = error["real_sample"]
        feedthrough = error["feedthrough_sample"]
        drain = error["ideal_next"] - error["ideal_sample"] - source
        rows[sign] = {"total": error["real_next"], "switch_charge": injection - feedthrough,
                      "feedthrough": feedthrough, "source": source, "drain": drain,
                      "sum": injection + source + drain, "no_dummy": error["no_dummy_sample"]}
    return rows


def hand_injection(samples, overlaps, corner, sign=0.0):
    """Injection with no dummy: half the switch's channel charge and its overlap charge, over tau = C/gm."""
    point = samples[sign]
    gm = point[probe("memory", "gm")]
    # PSP's cgg leaves out the overlaps, which are most of a 0.13 um gate.
    capacitance = (sum(point[probe(name, part)] for name in gate_capacitors()
                       for part in ("cgg", "cgsol", "cgdol")) + overlaps["switch"] + overlaps["dummy"])
    threshold = point[probe("switch", "vth")]
    switch = th_stage.device("switch")
    oxide = overlaps["oxide"]
    channel = switch.width_um * switch.length_um * 1e-12 * oxide * max(corner.vdd - point["v(xcell.mg)"] - threshold, 0.0)
    charge = channel / 2 + overlaps["switch"] * corner.vdd
    tau = capacitance / gm
    # Charge leaves mg, so the held gate falls and the cell gives out more current than it sampled.
    return {"charge_fc": charge * 1e15, "tau_ns": tau * 1e9, "error_pct": charge / tau * 1e6 / AMPLITUDE_UA * 100,
            "capacitance_ff": capacitance * 1e15, "oxide_ff_per_um2": oxide * 1e3}


# RUNS
def point_report(corner, run=RUN):
    folder = kit.prepare_run(Path(run) / corner.name)
    (folder / "sample.sp").write_text(sample_deck(corner))
    samples, overlaps = parse_samples(kit.ngspice(folder / "sample.sp", folder))
    (folder / "source.sp").write_text(source_deck(corner, samples))
    sources = parse_sources(kit.ngspice(folder / "source.sp", folder))
    (folder / "hold.sp").write_text(hold_deck(corner, samples, overlaps))
    holds = parse_holds(kit.ngspice(folder / "hold.sp", folder))
    return {"rows": split(samples, sources, holds), "hand": hand_injection(samples, overlaps, corner),
            "overlaps": overlaps}


def main(names=None):
    lines = ["| point | input | total | switch charge | clock feedthrough | PMOS source | memory drain | sum of parts | no dummy |",
             "|---|---|---|---|---|---|---|---|---|"]
    hands = []
    for corner in points():
        if names and corner.name not in names:
            continue
        report = point_report(corner)
        for sign, row in report["rows"].items():
            lines.append(f"| {corner.name} | {sign:+.0f} A | " + " | ".join(
                f"{row[key]:+.3f}" for key in ("total", "switch_charge", "feedthrough", "source", "drain", "sum", "no_dummy"))
                + " |")
        hand = report["hand"]
        hands.append(f"{corner.name}: no dummy at 0, simulated {report['rows'][0.0]['no_dummy']:+.3f} % of A, "
                     f"hand {hand['error_pct']:+.3f} % of A (Q = {hand['charge_fc']:.3f} fC, "
                     f"C = {hand['capacitance_ff']:.0f} fF, tau = {hand['tau_ns']:.2f} ns)")
    print("\n".join(lines + [""] + hands))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
