import re
import sys
from pathlib import Path

from sokbern import kit, operating_point, sizing
from sokbern.cells import th_stage, th_stage2

RUN = kit.ROOT / "build" / "time_constant"
STEP_UA = 0.5
STEP_NS = 5.0
STOP_NS = 40.0
# The sizing's stage-2 node holds every trim unit, so the transient sets every trim bit.
SECOND_CODE = 2 ** th_stage2.BITS - 1


def deck(corner, signal_ua):
    """A small step of input current on top of the signal; the memory gate settles with the cell's time constant."""
    ports = (*th_stage.PORTS, "mg")
    return "\n".join([
        f"* sampling time constant of th_stage at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}",
        th_stage.netlist(name="th_stage_probe", ports=ports), th_stage.bias_netlist(),
        f"vsupply vdd 0 {corner.vdd:g}",
        th_stage.instance("xbias", "th_stage_bias", {"VDD": "vdd", "VSS": "0"}, th_stage.BIAS_PORTS),
        th_stage.instance("xcell", "th_stage_probe", operating_point.NETS | {"mg": "mg"}, ports),
        *step_lines(signal_ua, "v(mg)")])


def step_lines(signal_ua, gate):
    """The input step, the transient and the 63 % point of the gate's move."""
    start = signal_ua * 1e-6
    end = (signal_ua + STEP_UA) * 1e-6
    return [f"iinput 0 in pwl(0 {start:.6e} {STEP_NS:g}n {start:.6e} {STEP_NS + 0.01:g}n {end:.6e})",
            ".option reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear",
            ".control", "set numdgt=8", f"tran 10p {STOP_NS:g}n 0 20p",
            f"meas tran before find {gate} at={STEP_NS - 0.5:g}n",
            f"meas tran after find {gate} at={STOP_NS:g}n",
            "let target = before + 0.6321206 * (after - before)",
            f"meas tran crossing when {gate}=$&target cross=1 from={STEP_NS:g}n",
            f"let tau = crossing - {STEP_NS + 0.005:g}e-9",
            "print tau before after", ".endc", ".end", ""]


def second_deck(corner, signal_ua, code=SECOND_CODE):
    """Stage 2 sampling with the switch closed and the hold switch open, OUT at VDD/2; the array's gate MG is probed
    inside the cell."""
    return "\n".join([
        f"* sampling time constant of th_stage2 at {corner.name}, code {code}", *kit.model_lines(corner),
        f".temp {corner.temp:g}",
        th_stage2.netlist(), th_stage2.bias_netlist(),
        f"vsupply vdd 0 {corner.vdd:g}", f"vout out 0 {corner.vdd / 2:g}",
        th_stage.instance("xbias", "th_stage2_bias", {"VDD": "vdd", "VSS": "0"}, th_stage2.BIAS_PORTS),
        th_stage.instance("xcell", "th_stage2", operating_point.second_nets(code), th_stage2.PORTS),
        *step_lines(signal_ua, "v(xcell.mg)")])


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


def second_simulated(corner, signal_ua, run=RUN, code=SECOND_CODE):
    folder = kit.prepare_run(Path(run) / f"th_stage2_{corner.name}_{signal_ua:+g}_{code}")
    (folder / "tau.sp").write_text(second_deck(corner, signal_ua, code))
    return parse(kit.ngspice(folder / "tau.sp", folder))["tau"]


def second_predicted(corner_name):
    """The sizing's tau of stage 2 at J2 - A."""
    return sizing.default().second["budget"]["tau"][corner_name]


def main(names=None):
    names = list(names or [])
    second = "--second" in names
    names = [each for each in names if each != "--second"]
    run, expect = (second_simulated, second_predicted) if second else (simulated, predicted)
    amplitude = sizing.default().spec.a_ua
    lines = ["| corner | predicted tau (ns) | simulated tau at -A (ns) | ratio |", "|---|---|---|---|"]
    for corner in kit.corners():
        if names and corner.name not in names:
            continue
        simulated_tau = run(corner, -amplitude)
        expected = expect(corner.name)
        lines.append(f"| {corner.name} | {expected * 1e9:.3f} | {simulated_tau * 1e9:.3f} | {simulated_tau / expected:.3f} |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
