from dataclasses import dataclass, replace
from pathlib import Path

from sokbern import sizing

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PORTS = ("IN", "OUT", "SE", "SEB", "SO", "SOB", "VBP", "VBPC", "VDD", "VSS")
BIAS_PORTS = ("VBP", "VBPC", "VDD", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    finger_um: float = None
    length_um: float = None
    fingers: int = None

    @property
    def width_um(self):
        return round(self.finger_um * self.fingers, 4)

    def card(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {MODELS[self.kind]} "
                f"w={self.width_um:g}u l={self.length_um:g}u ng={self.fingers}")


# TOPOLOGY
# Sizes come from the sizing tool, sokbern/sizing.py.
DEVICES = (
    Device("memory", "nmos", "md", "mg", "VSS", "VSS"),
    Device("memory_cascode", "nmos", "IN", "cg", "md", "VSS"),
    Device("amplifier", "nmos", "cg", "md", "VSS", "VSS"),
    Device("amplifier_load", "pmos", "cg", "VBP", "VDD", "VDD"),
    Device("capacitor", "nmos", "VSS", "mg", "VSS", "VSS"),
    Device("source", "pmos", "ps", "VBP", "VDD", "VDD"),
    Device("source_cascode", "pmos", "IN", "VBPC", "ps", "VDD"),
    Device("switch", "nmos", "IN", "SE", "mg", "VSS"),
    Device("dummy", "nmos", "mg", "SEB", "mg", "VSS"),
    Device("output", "nmos", "IN", "SO", "OUT", "VSS"),
    Device("output_p", "pmos", "IN", "SOB", "OUT", "VDD"),
)


class SizeError(ValueError):
    pass


def checked(device):
    """Fingers of at most 10 um, because the kit's PSP model gives wrong currents for wider ones."""
    if device.kind not in MODELS:
        raise SizeError(f"{device.name}: unknown device kind {device.kind!r}")
    if not 0.15 <= device.finger_um <= 10.0:
        raise SizeError(f"{device.name}: finger of {device.finger_um} um lies outside 0.15 to 10 um")
    if not 0.13 <= device.length_um <= 10.0:
        raise SizeError(f"{device.name}: L of {device.length_um} um lies outside 0.13 to 10 um")
    if not isinstance(device.fingers, int) or device.fingers < 1:
        raise SizeError(f"{device.name}: finger count {device.fingers!r} is not a positive whole number")
    return device


def generated(sizes=None):
    """The sizing tool's sizes with any given ones laid over them, device by device."""
    sizes = dict(sizes or {})
    unknown = set(sizes) - {device.name for device in DEVICES} - {"ptriode"}
    if unknown:
        raise SizeError(f"no device named {', '.join(sorted(unknown))} in th_stage")
    found = sizing.cell_sizes()
    for name, fields in sizes.items():
        if not isinstance(fields, dict):
            raise SizeError(f"{name}: sizes must be given as a mapping of fields, not {fields!r}")
        found[name] = {**found.get(name, {}), **fields}
    return found


def devices(sizes=None):
    found = generated(sizes)
    return tuple(checked(replace(device, **found.get(device.name, {}))) for device in DEVICES)


def device(name, sizes=None):
    found = {each.name: each for each in devices(sizes)}
    if name not in found:
        raise SizeError(f"no device named {name} in th_stage")
    return found[name]


def instance(name, cell, nets, ports=PORTS):
    """An instance line with the bias ports on their own nets in lower case and every other port on a given net."""
    missing = [port for port in ports if port not in nets and not port.startswith("VB")]
    if missing:
        raise SizeError(f"{name}: no net given for {', '.join(missing)}")
    return " ".join([name, *(nets.get(port, port.lower()) for port in ports), cell])


def netlist(sizes=None, name="th_stage", ports=PORTS):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device.card() for device in devices(sizes)]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def write(path, sizes=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(sizes))
    return path


# BENCH BIAS
def bias_devices(sizes=None):
    """The bench bias's devices: replicas of the source and its cascode, and the triode under a cascode diode."""
    parts = {device.name: device for device in devices(sizes)}
    source, pcas = parts["source"], parts["source_cascode"]
    ptriode = checked(replace(pcas, **generated(sizes)["ptriode"]))
    return (replace(source, name="source_replica", drain="pr", gate="VBP"),
            replace(pcas, name="cascode_replica", drain="VBP", gate="VBPC", source="pr"),
            replace(ptriode, name="ptriode", drain="pb", gate="VBPC", source="VDD", bulk="VDD"),
            replace(pcas, name="pcascode_diode", drain="VBPC", gate="VBPC", source="pb"))


def bias_netlist(sizes=None, current_ua=None, name="th_stage_bias"):
    """Bias of the bench: replicas of the cell's own devices fed by ideal sinks of the sizing's bias current."""
    current_ua = current_ua or round(sizing.default().current * 1e6, 6)
    replica, cascode, triode, diode = (device.card() for device in bias_devices(sizes))
    lines = [f".subckt {name} {' '.join(BIAS_PORTS)}", replica, cascode, f"Isource VBP VSS {current_ua:g}u",
             triode, diode, f"Ipcascode VBPC VSS {current_ua:g}u", f".ends {name}", ""]
    return "\n".join(lines)


def write_bias(path, sizes=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bias_netlist(sizes))
    return path
