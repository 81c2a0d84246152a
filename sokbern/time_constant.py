import re
import sys
from pathlib import Path

from sokbern import kit, operating_point, sizing
from sokbern.cells import th_stage

RUN = kit.ROOT / "build" / "time_constant"
STEP_UA = 0.5
STEP_NS = 5.0
STOP_NS = 40.0


def deck(corner, signal_ua):
    """A small step of input current on top of the signal; the memory gate settles with the cell's time constant."""
    start = signal_ua * 1e-6
    end = (signal_ua + STEP_UA) * 1e-6
    ports = (*th_stage.PORTS, "mg")
    return "\n".join([
        f"* sampling time constant of th_stage at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}",
        th_stage.netlist(name="th_stage_probe", ports=ports), th_stage.bias_netlist(),
        f"vsupply vdd 0 {corner.vdd:g}",
        th_stage.instance("xbias", "th_stage_bias", {"VDD": "vdd", "VSS": "0"}, th_stage.BIAS_PORTS),
        th_stage.instance("xcell", "th_stage_probe", operating_point.NETS | {"mg": "mg"}, ports),
        f"iinput 0 in pwl(0 {start:.6e} {STEP_NS:g}n {start:.6e} {STEP_NS + 0.01:g}n {end:.6e})",
        ".option reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear",
        ".control", "set numdgt=8", f"tran 10p {STOP_NS:g}n 0 20p",
        f"meas tran before find v(mg) at={STEP_NS - 0.5:g}n",
        f"meas tran after find v(mg) at={STOP_NS:g}n",
        "let target = before + 0.6321206 * (after - before)",
        f"meas tran crossing when v(mg)=$&target cross=1 from={STEP_NS:g}n",
        f"let tau = crossing - {STEP_NS + 0.005:g}e-9",
        "print tau before after", ".endc", ".end", ""])


def parse(text):
    found = {}
    for name in ("tau", "before", "after"):
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            raise kit.KitError(f"the time-constant run printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise kit.KitError(f"the time-constant run printed {name} = {match[1]}, which is no number") from None
    if not found["tau"] > 0 or found["after"] == found["before"]:
        raise kit.KitError(f"the time-constant run gave no rising step: {found}")
    return found


def simulated(corner, signal_ua, run=RUN):
    folder = kit.prepare_run(Path(run) / f"{corner.name}_{signal_ua:+g}")
    (folder / "tau.sp").write_text(deck(corner, signal_ua))
    return parse(kit.ngspice(folder / "tau.sp", folder))["tau"]


def predicted(corner_name):
    """The sizing's tau at J - A, where the cell is slowest."""
    return sizing.default().budget["tau"][corner_name]


def main(names=None):
    amplitude = sizing.default().spec.a_ua
    lines = ["| corner | predicted tau (ns) | simulated tau at -A (ns) | ratio |", "|---|---|---|---|"]
    for corner in kit.corners():
        if names and corner.name not in names:
            continue
        simulated_tau = simulated(corner, -amplitude)
        expected = predicted(corner.name)
        lines.append(f"| {corner.name} | {expected * 1e9:.3f} | {simulated_tau * 1e9:.3f} | {simulated_tau / expected:.3f} |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
