import os
import re
import subprocess
import sys
from pathlib import Path

from sokbern import kit

DECK = kit.ROOT / "benches" / "settling.sp"
EXTRACTED = kit.ROOT / "build" / "extracted" / "th_stage.spice"
BIAS = kit.ROOT / "build" / "spice" / "th_stage_bias.spice"
RUN = kit.ROOT / "build" / "benchmark"
FIGURE = re.compile(r"^error1_pct\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class BenchmarkError(kit.KitError):
    pass


def deck_text(corner, netlist=EXTRACTED, bias=BIAS, deck=DECK):
    """The settling deck at one corner, on the given cell netlist, as signoff assembles it."""
    for path in (netlist, bias, deck):
        if not Path(path).is_file():
            raise BenchmarkError(f"{path} is missing; run make and signoff extract first")
    body = [line for line in Path(deck).read_text().splitlines()[1:]
            if not re.match(r"\s*\.include\s", line, re.I) and line.strip().lower() != ".end"]
    lines = [f"* settling benchmark at {corner.name}", *kit.model_lines(corner),
             f".temp {corner.temp:g}", f".include {Path(netlist).resolve()}", f".include {Path(bias).resolve()}",
             *body, f".param vdd={corner.vdd:g}", ".end", ""]
    return "\n".join(lines)


def core_seconds(command, folder, env=None):
    """Run a command and return (user plus system seconds of its process tree, its output)."""
    with open(Path(folder) / "run.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (Path(folder) / "run.log").read_text()
    if process.returncode != 0:
        raise BenchmarkError(f"{command[0]} exited with {process.returncode}; see {Path(folder) / 'run.log'}")
    return usage.ru_utime + usage.ru_stime, text


def figure(text):
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise BenchmarkError(f"the run printed error1_pct {len(found)} times, not once")
    return float(found[0])


def run_corner(corner, run=RUN, netlist=EXTRACTED):
    folder = kit.prepare_run(Path(run) / corner.name)
    (folder / "settling.sp").write_text(deck_text(corner, netlist))
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT, OMP_NUM_THREADS="1")
    seconds, text = core_seconds(["ngspice", "-b", "settling.sp"], folder, env)
    if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", text, re.I | re.M):
        raise BenchmarkError(f"ngspice reported an error at {corner.name}; see {folder / 'run.log'}")
    return seconds, figure(text)


def main(run=RUN):
    if not EXTRACTED.is_file():
        subprocess.run(["signoff", "extract", "signoff/sokbern.toml", "th_stage"], cwd=kit.ROOT, check=True)
    rows = [(corner.name, *run_corner(corner, run)) for corner in kit.corners()]
    lines = ["corner,core_seconds,error1_pct"] + [f"{name},{seconds:.2f},{error:.4f}" for name, seconds, error in rows]
    Path(run).mkdir(parents=True, exist_ok=True)
    (Path(run) / "runtime.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
