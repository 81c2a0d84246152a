import os
import re
import subprocess
import sys
from pathlib import Path

from sokbern import kit

BENCHES = {"settling": "error2_pct", "stage": "gain_drift_pct", "array": "carry_dnl_lsb", "stage2": "b_drift_pct",
           "stage2_carry": "b_step_lsb", "return": "return_error_pct", "autozero": "autozero_residual_na",
           "autozero_ac": "phase_margin_deg", "delivery": "delivery_full_scale_pct"}
EXTRACTED = kit.ROOT / "build" / "extracted" / "th_stage.spice"
BIAS = kit.ROOT / "build" / "spice" / "th_stage_bias.spice"
ARRAY = kit.ROOT / "build" / "extracted" / "b_array_5.spice"
SECOND = kit.ROOT / "build" / "extracted" / "th_stage2.spice"
SECOND_BIAS = kit.ROOT / "build" / "spice" / "th_stage2_bias.spice"
DISCRIMINATOR = kit.ROOT / "build" / "extracted" / "discriminator.spice"
DISCRIMINATOR_BIAS = kit.ROOT / "build" / "spice" / "discriminator_bias.spice"
# The loop-gain deck breaks the loop inside the cell, so it holds the schematic's open-loop copy, as in signoff.
DISCRIMINATOR_OPEN = kit.ROOT / "build" / "spice" / "discriminator_open.spice"
# The extracted stage 2 holds its array, so the array's own netlist is not included beside it.
CELLS = {"settling": (EXTRACTED, BIAS, SECOND, SECOND_BIAS, DISCRIMINATOR, DISCRIMINATOR_BIAS), "stage": (EXTRACTED, BIAS),
         "array": (ARRAY,),
         "stage2": (SECOND, SECOND_BIAS), "stage2_carry": (SECOND, SECOND_BIAS), "return": (SECOND, SECOND_BIAS),
         "autozero": (DISCRIMINATOR, DISCRIMINATOR_BIAS),
         "autozero_ac": (SECOND, SECOND_BIAS, DISCRIMINATOR_OPEN, DISCRIMINATOR_BIAS),
         "delivery": (EXTRACTED, BIAS, DISCRIMINATOR, DISCRIMINATOR_BIAS)}
EXTRACT = ("th_stage", "b_array_5", "th_stage2", "discriminator")
# The array bench also runs 40 mismatch samples at tt, so one sample is timed beside the corners.
SAMPLED = {"array"}
RUN = kit.ROOT / "build" / "benchmark"


class BenchmarkError(kit.KitError):
    pass


def deck_path(bench):
    if bench not in BENCHES:
        raise BenchmarkError(f"no bench named {bench!r}; benchmarked are {', '.join(BENCHES)}")
    return kit.ROOT / "benches" / f"{bench}.sp"


def deck_text(corner, netlists=(EXTRACTED, BIAS), deck=None, mismatch=False):
    """A bench deck at one corner, on the given cell netlists, as signoff assembles it."""
    deck = deck or deck_path("settling")
    for path in (*netlists, deck):
        if not Path(path).is_file():
            raise BenchmarkError(f"{path} is missing; run make and signoff extract first")
    body = [line for line in Path(deck).read_text().replace("$ROOT", str(kit.ROOT)).splitlines()[1:]
            if not (re.match(r"\s*\.include\s", line, re.I) and "/build/" in line) and line.strip().lower() != ".end"]
    seed = [".option seed=1"] if mismatch else []
    lines = [f"* {Path(deck).stem} benchmark at {corner.name}", *kit.model_lines(corner, mismatch=mismatch),
             f".temp {corner.temp:g}", *seed,
             *(f".include {Path(each).resolve()}" for each in netlists),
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


def figure(text, name="error1_pct"):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchmarkError(f"the run printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise BenchmarkError(f"the run printed {name} = {found[0]}, which is no number") from None


def run_deck(folder, name, text):
    """Write a deck into its run folder and run it on one thread; returns (core-seconds, its output)."""
    (Path(folder) / name).write_text(text)
    seconds, output = core_seconds(["ngspice", "-b", name], folder, kit.environment())
    if any(kit.failed(line) for line in output.splitlines()):
        raise BenchmarkError(f"ngspice reported an error in {name}; see {Path(folder) / 'run.log'}")
    return seconds, output


def run_corner(corner, run=RUN, netlist=None, bench="settling", mismatch=False):
    cells = CELLS[bench] if netlist is None else (netlist, *CELLS[bench][1:])
    folder = kit.prepare_run(Path(run) / bench / f"{corner.name}{'_mismatch' if mismatch else ''}")
    seconds, text = run_deck(folder, f"{bench}.sp", deck_text(corner, cells, deck_path(bench), mismatch))
    return seconds, figure(text, BENCHES[bench])


def main(run=RUN):
    # Extract every time, so the benchmark never runs on a netlist left from an older layout.
    subprocess.run(["signoff", "extract", "signoff/sokbern.toml", *EXTRACT], cwd=kit.ROOT, check=True)
    rows = [(bench, corner.name, *run_corner(corner, run, bench=bench)) for bench in BENCHES for corner in kit.corners()]
    rows += [(bench, "tt mismatch", *run_corner(kit.corner("tt"), run, bench=bench, mismatch=True)) for bench in SAMPLED]
    lines = ["bench,corner,core_seconds,figure,value"] + [
        f"{bench},{name},{seconds:.2f},{BENCHES[bench]},{value:.4f}" for bench, name, seconds, value in rows]
    Path(run).mkdir(parents=True, exist_ok=True)
    (Path(run) / "runtime.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
