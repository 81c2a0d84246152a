import argparse
import sys
from dataclasses import replace
from pathlib import Path

from sokbern import sizing
from sokbern.cells import array
from sokbern.cells.th_stage import Device, SizeError, checked

BITS = 5
ARRAY = array.name(BITS)
TRIMS = tuple(f"TRIM{bit}" for bit in range(BITS)) + tuple(f"TRIMB{bit}" for bit in range(BITS))
PORTS = ("IN", "OUT", "SE", "SEB", "HOLDB", *TRIMS, "VBP", "VBPC", "VDD", "VSS")
BIAS_PORTS = ("VBP", "VBPC", "VDD", "VSS")

# TOPOLOGY
# Sizes come from the sizing tool's stage 2, sokbern/sizing.py. The memory is the array's N units on MD.
DEVICES = (
    Device("source", "pmos", "ps", "VBP", "VDD", "VDD"),
    Device("source_cascode", "pmos", "IN", "pcg", "ps", "VDD"),
    Device("source_pass", "nmos", "pcg", "HOLDB", "VBPC", "VSS"),
    Device("source_off", "pmos", "pcg", "HOLDB", "VDD", "VDD"),
    Device("level_shift", "pmos", "node", "VSS", "IN", "IN"),
    Device("memory_cascode", "nmos", "node", "cg", "MD", "VSS"),
    Device("hold_cascode", "nmos", "hd", "cg", "MD", "VSS"),
    Device("hold_switch", "pmos", "hd", "HOLDB", "VDD", "VDD"),
    Device("amplifier", "nmos", "cg", "MD", "VSS", "VSS"),
    Device("amplifier_load", "pmos", "cg", "VBP", "VDD", "VDD"),
    Device("switch", "nmos", "node", "SE", "MG", "VSS"),
    Device("dummy", "nmos", "MG", "SEB", "MG", "VSS"),
    Device("output_cascode", "nmos", "OUT", "ocg", "OD", "VSS"),
    Device("output_amplifier", "nmos", "ocg", "OD", "VSS", "VSS"),
    Device("output_amplifier_load", "pmos", "ocg", "VBP", "VDD", "VDD"),
)
ARRAY_NETS = ("MG", "MD", "OD", *TRIMS, "VSS")


def generated(sizes=None):
    """Stage 2's sizes from the sizing tool with any given ones laid over them, device by device."""
    sizes = dict(sizes or {})
    unknown = set(sizes) - {device.name for device in DEVICES} - {"ptriode"}
    if unknown:
        raise SizeError(f"no device named {', '.join(sorted(unknown))} in th_stage2")
    found = {name: size.fields() for name, size in sizing.default().second["sizes"].items()
             if isinstance(size, sizing.Size)}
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


def cell_netlist(sizes=None, name="th_stage2"):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [device.card() for device in devices(sizes)]
    lines += [f"Xarray {' '.join(ARRAY_NETS)} {ARRAY}", f".ends {name}", ""]
    return "\n".join(lines)


def netlist(sizes=None):
    """The cell with the array's subcircuit before it, so that the file stands alone."""
    return array.netlist(BITS) + cell_netlist(sizes)


def write(path, sizes=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(sizes))
    return path


# BENCH BIAS
def bias_netlist(sizes=None, name="th_stage2_bias"):
    """Bias of the benches: replicas of stage 2's source and cascode on ideal sinks of J2, as th_stage's bias."""
    parts = {device.name: device for device in devices(sizes)}
    source, pcascode = parts["source"], parts["source_cascode"]
    triode = checked(replace(pcascode, **generated(sizes)["ptriode"]))
    current = round(sizing.default().second["current"] * 1e6, 6)
    lines = [f".subckt {name} {' '.join(BIAS_PORTS)}",
             replace(source, name="source_replica", drain="pr").card(),
             replace(pcascode, name="cascode_replica", drain="VBP", gate="VBPC", source="pr").card(),
             f"Isource VBP VSS {current:g}u",
             replace(triode, name="ptriode", drain="pb", gate="VBPC", source="VDD").card(),
             replace(pcascode, name="pcascode_diode", drain="VBPC", gate="VBPC", source="pb").card(),
             f"Ipcascode VBPC VSS {current:g}u", f".ends {name}", ""]
    return "\n".join(lines)


def write_bias(path, sizes=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bias_netlist(sizes))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.cells.th_stage2",
                                     description="Write stage 2's netlist or its bench bias.")
    parser.add_argument("view", choices=("netlist", "bias"))
    parser.add_argument("path", type=Path)
    arguments = parser.parse_args(argv)
    try:
        (write if arguments.view == "netlist" else write_bias)(arguments.path)
    except (SizeError, array.ArrayError) as error:
        print(f"th_stage2: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
