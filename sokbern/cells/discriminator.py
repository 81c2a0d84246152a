import argparse
import sys
from dataclasses import replace
from functools import lru_cache
from pathlib import Path

from sokbern import sizing
from sokbern.cells.th_stage import Device, SizeError, checked

PORTS = ("IN", "OUT", "PH1", "PH1B", "AZ", "AZB", "DOUT", "DOUTB", "VAP", "VAPC", "VAN", "VANC", "VMC", "VDD", "VSS")
BIAS_PORTS = ("VAP", "VAPC", "VAN", "VANC", "VMC", "VDD", "VSS")

# TOPOLOGY
# Sizes come from the sizing tool's sections "discriminator cell" and "discriminator sources of A".
DEVICES = (
    # memory of B J2, a diode onto the input through a transmission gate in phase 2a
    Device("memory", "pmos", "mc", "pg", "VDD", "VDD"),
    Device("memory_cascode", "pmos", "IN", "VMC", "mc", "VDD"),
    Device("autozero_switch_n", "nmos", "pg", "AZ", "IN", "VSS"),
    Device("autozero_switch_p", "pmos", "pg", "AZB", "IN", "VDD"),
    Device("autozero_dummy_n", "nmos", "pg", "AZB", "pg", "VSS"),
    Device("autozero_dummy_p", "pmos", "pg", "AZ", "pg", "VDD"),
    Device("input_capacitor", "pmos", "VDD", "IN", "VDD", "VDD"),
    # the two inverters of the decision
    Device("inverter1_n", "nmos", "n1", "IN", "VSS", "VSS"),
    Device("inverter1_p", "pmos", "n1", "IN", "VDD", "VDD"),
    Device("inverter2_n", "nmos", "n2", "n1", "VSS", "VSS"),
    Device("inverter2_p", "pmos", "n2", "n1", "VDD", "VDD"),
    # current switch, with the PMOS in a well of its own on IN
    Device("switch_p", "pmos", "bp", "n1", "IN", "IN"),
    Device("switch_n", "nmos", "bn", "n1", "IN", "VSS"),
    # cascoded A sink on the positive branch and A source on the negative one, both off in phase 2a
    Device("a_sink", "nmos", "sk", "VAN", "VSS", "VSS"),
    Device("a_sink_cascode", "nmos", "bp", "skg", "sk", "VSS"),
    Device("sink_gate_pass", "pmos", "skg", "AZ", "VANC", "VDD"),
    Device("sink_gate_off", "nmos", "skg", "AZ", "VSS", "VSS"),
    Device("a_source", "pmos", "sr", "VAP", "VDD", "VDD"),
    Device("a_source_cascode", "pmos", "bn", "srg", "sr", "VDD"),
    Device("source_gate_pass", "nmos", "srg", "AZB", "VAPC", "VSS"),
    Device("source_gate_off", "pmos", "srg", "AZB", "VDD", "VDD"),
    Device("branch_clamp_p", "nmos", "bp", "AZ", "IN", "VSS"),
    Device("branch_clamp_n", "nmos", "bn", "AZ", "IN", "VSS"),
    Device("branch_clamp_n_pmos", "pmos", "bn", "AZB", "IN", "VDD"),
    # branch switches to stage 1, transmission gates on in phase 1 by the decision
    Device("pass_p", "nmos", "bp", "sp", "OUT", "VSS"),
    Device("pass_p_pmos", "pmos", "bp", "spb", "OUT", "VDD"),
    Device("pass_n", "nmos", "bn", "sm", "OUT", "VSS"),
    Device("pass_n_pmos", "pmos", "bn", "smb", "OUT", "VDD"),
    # sp = NOR(n1, PH1B), sm = NOR(n2, PH1B)
    Device("nor_p_pull_up_a", "pmos", "up", "n1", "VDD", "VDD"),
    Device("nor_p_pull_up_b", "pmos", "sp", "PH1B", "up", "VDD"),
    Device("nor_p_pull_down_a", "nmos", "sp", "n1", "VSS", "VSS"),
    Device("nor_p_pull_down_b", "nmos", "sp", "PH1B", "VSS", "VSS"),
    Device("nor_n_pull_up_a", "pmos", "un", "n2", "VDD", "VDD"),
    Device("nor_n_pull_up_b", "pmos", "sm", "PH1B", "un", "VDD"),
    Device("nor_n_pull_down_a", "nmos", "sm", "n2", "VSS", "VSS"),
    Device("nor_n_pull_down_b", "nmos", "sm", "PH1B", "VSS", "VSS"),
    # spb and smb, the complements of sp and sm
    Device("pass_p_drive_p", "pmos", "spb", "sp", "VDD", "VDD"),
    Device("pass_p_drive_n", "nmos", "spb", "sp", "VSS", "VSS"),
    Device("pass_n_drive_p", "pmos", "smb", "sm", "VDD", "VDD"),
    Device("pass_n_drive_n", "nmos", "smb", "sm", "VSS", "VSS"),
    # latch, open in phase 1, holding DOUT from its end
    Device("latch_in_pa", "pmos", "la", "n2", "VDD", "VDD"),
    Device("latch_in_pb", "pmos", "q", "PH1B", "la", "VDD"),
    Device("latch_in_na", "nmos", "q", "PH1", "lb", "VSS"),
    Device("latch_in_nb", "nmos", "lb", "n2", "VSS", "VSS"),
    Device("latch_out_p", "pmos", "DOUT", "q", "VDD", "VDD"),
    Device("latch_out_n", "nmos", "DOUT", "q", "VSS", "VSS"),
    Device("latch_keep_pa", "pmos", "ka", "DOUT", "VDD", "VDD"),
    Device("latch_keep_pb", "pmos", "q", "PH1", "ka", "VDD"),
    Device("latch_keep_na", "nmos", "q", "PH1B", "kb", "VSS"),
    Device("latch_keep_nb", "nmos", "kb", "DOUT", "VSS", "VSS"),
    Device("complement_p", "pmos", "DOUTB", "DOUT", "VDD", "VDD"),
    Device("complement_n", "nmos", "DOUTB", "DOUT", "VSS", "VSS"),
)
SOURCES = ("a_sink", "a_sink_cascode", "a_source", "a_source_cascode")


@lru_cache(maxsize=1)
def sized():
    """The drawn cell's sizes at the default specification and the sizing's J2."""
    default = sizing.default()
    spec = default.spec
    report = sizing.Report()
    cascode = default.second["sizes"].get("output_cascode") if default.second else None
    loop = sizing.discriminator_loop(spec, default.second["current"], report, cascode)
    sources = sizing.discriminator(spec, sizing.Report())
    switches = sizing.branch_switches(spec, default.stage, default.current, sources, sizing.Report())
    return {**loop["sizes"], **sources, **switches}, report


def generated(sizes=None):
    sizes = dict(sizes or {})
    known = {device.name for device in DEVICES}
    unknown = set(sizes) - known
    if unknown:
        raise SizeError(f"no device named {', '.join(sorted(unknown))} in discriminator")
    found = {name: size.fields() for name, size in sized()[0].items()}
    for name, fields in sizes.items():
        if not isinstance(fields, dict):
            raise SizeError(f"{name}: sizes must be given as a mapping of fields, not {fields!r}")
        found[name] = {**found.get(name, {}), **fields}
    return found


def devices(sizes=None):
    found = generated(sizes)
    missing = [device.name for device in DEVICES if device.name not in found]
    if missing:
        raise SizeError(f"the sizing gives no size for {', '.join(missing)}")
    return tuple(checked(replace(device, **found[device.name])) for device in DEVICES)


def netlist(sizes=None, name="discriminator", open_loop=False):
    """The cell; open_loop gives the memory's gate a port of its own, PGM, ahead of the others, for the loop-gain
    run of phase 2a."""
    parts = devices(sizes)
    if open_loop:
        # A copy of the memory with its channel ends on VDD keeps the gate's load on the broken side.
        memory = next(device for device in parts if device.name == "memory")
        parts = tuple(replace(device, gate="PGM") if device.name == "memory" else device for device in parts)
        parts += (replace(memory, name="gate_load", drain="VDD"),)
    lines = [f".subckt {name} {' '.join(('PGM',) * open_loop + PORTS)}"]
    lines += [device.card() for device in parts]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


# BENCH BIAS
def bias_netlist(sizes=None, name="discriminator_bias"):
    """Bias of the benches: replicas of the A source and sink with their cascodes, fed by ideal currents of A, and
    a replica of the memory's cascode gate at a quarter of B J2."""
    parts = {device.name: device for device in devices(sizes)}
    a = sizing.default().spec.a
    amps = f"{a * 1e6:g}u"
    source, pcascode = parts["a_source"], parts["a_source_cascode"]
    sink, ncascode = parts["a_sink"], parts["a_sink_cascode"]
    memory, mcascode = parts["memory"], parts["memory_cascode"]
    quarter = replace(memory, finger_um=sizing.snap(memory.width_um / 4), fingers=1)
    lines = [f".subckt {name} {' '.join(BIAS_PORTS)}",
             replace(source, name="source_replica", drain="pr", gate="VAP").card(),
             replace(pcascode, name="source_cascode_replica", drain="VAP", gate="VAPC", source="pr").card(),
             f"Isource VAP VSS {amps}",
             replace(source, name="source_triode", drain="pb", gate="VAPC", fingers=1).card(),
             replace(pcascode, name="source_cascode_diode", drain="VAPC", gate="VAPC", source="pb").card(),
             f"Isource_cascode VAPC VSS {amps}",
             replace(sink, name="sink_replica", drain="nr", gate="VAN").card(),
             replace(ncascode, name="sink_cascode_replica", drain="VAN", gate="VANC", source="nr").card(),
             f"Isink VDD VAN {amps}",
             replace(sink, name="sink_triode", drain="nb", gate="VANC", finger_um=sizing.snap(sink.finger_um / 4)).card(),
             replace(ncascode, name="sink_cascode_diode", drain="VANC", gate="VANC", source="nb").card(),
             f"Isink_cascode VDD VANC {amps}",
             # A narrow triode device leaves the memory 0.21 to 0.27 V of drain voltage over the corners.
             replace(quarter, name="memory_triode", drain="mb", gate="VMC", finger_um=0.8).card(),
             replace(mcascode, name="memory_cascode_diode", drain="VMC", gate="VMC", source="mb",
                     finger_um=quarter.finger_um, fingers=1).card(),
             f"Imemory_cascode VMC VSS {sizing.default().spec.b * sizing.default().second['current'] / 4 * 1e6:.4g}u",
             f".ends {name}", ""]
    return "\n".join(lines)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.cells.discriminator",
                                     description="Write the discriminator's netlist or its bench bias.")
    parser.add_argument("view", choices=("netlist", "bias", "open"))
    parser.add_argument("path", type=Path)
    arguments = parser.parse_args(argv)
    try:
        views = {"netlist": netlist, "bias": bias_netlist,
                 "open": lambda: netlist(name="discriminator_open", open_loop=True)}
        write(arguments.path, views[arguments.view]())
    except SizeError as error:
        print(f"discriminator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
