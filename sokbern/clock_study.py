import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sokbern import autozero_study, benchmark, clocking, kit

RUN = kit.ROOT / "build" / "clock_study"
CLOCK_INCLUDE = ".include $ROOT/benches/clock.inc\n"
# Phase 1 and phase 2a share CLK high, so each pair keeps their sum.
SPLITS_NS = ((22, 23), (23, 22), (24, 21), (24.5, 20.5), (25, 20), (26, 19), (27, 18))
PHASE1_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LEADS_NS = (0, 1, 2, 2.5, 3, 3.5)
LEAD_CORNERS = ("tt", "ss_hot")
# The copy taken after the first split's phase 2a and after the chosen one.
LEAD_READINGS_NS = (12, None)
# Input currents of the delivery run, each as a fraction of A, and the band that the delivered current must stay in.
LEVELS = (0.5, -0.5, 0.1, -0.1, 0.95)
BAND = 0.002
AMPLITUDE = 20e-6
TABLES = kit.ROOT / "doc" / "clocking_tables.md"
NETLISTS = {"settling": benchmark.CELLS["settling"], "return": benchmark.CELLS["return"],
            "branches": (benchmark.DISCRIMINATOR, benchmark.DISCRIMINATOR_BIAS)}


class StudyError(kit.KitError):
    pass


def replaced(text, old, new):
    """One exact replacement in a bench's text; a bench that no longer holds the line fails the study."""
    if text.count(old) != 1:
        raise StudyError(f"the bench does not hold {old!r} exactly once")
    return text.replace(old, new)


def with_split(text, phase1_ns, phase2a_ns):
    """A bench with the clock file written into it and phase 1 and phase 2a set to other widths."""
    clock = replaced(clocking.CLOCK.read_text(), f".param phase1={clocking.split()['phase1'] * 1e9:g}n\n",
                     f".param phase1={phase1_ns:g}n\n")
    clock = replaced(clock, f".param phase2a={clocking.split()['phase2a'] * 1e9:g}n\n",
                     f".param phase2a={phase2a_ns:g}n\n")
    clocking.checked(clocking.parse(clock))
    return replaced(text, CLOCK_INCLUDE, clock)


def run(corner, bench, text, folder):
    """One run on the extracted cells with the bench biases beside them, as signoff and the benchmark assemble it."""
    folder = kit.prepare_run(folder)
    (folder / "study.sp").write_text(text)
    (folder / "deck.sp").write_text(benchmark.deck_text(corner, NETLISTS[bench], folder / "study.sp"))
    return kit.ngspice(folder / "deck.sp", folder), folder


# PHASE 1
def phase1_error(corner, phase1_ns, phase2a_ns, run_folder=RUN):
    text = with_split((kit.ROOT / "benches" / "settling.sp").read_text(), phase1_ns, phase2a_ns)
    output, _ = run(corner, "settling", text, Path(run_folder) / f"phase1_{corner.name}_{phase1_ns:g}")
    return autozero_study.read(output, ("error1_pct", "error2_pct"), "settling")


# RETURN
def return_deck(phase1_ns, phase2a_ns, lead_ns=None, reading_ns=None):
    """The return bench at a split, with J2 turned on lead_ns before the switch closes and the copy taken reading_ns
    after it where these are given."""
    text = with_split((kit.ROOT / "benches" / "return.sp").read_text(), phase1_ns, phase2a_ns)
    if lead_ns is not None:
        text = replaced(text, "+ {closing - gap - early} 0 {closing - gap - early + edge} {vdd})",
                        f"+ {{closing - {lead_ns:g}n}} 0 {{closing - {lead_ns:g}n + edge}} {{vdd}})")
    if reading_ns is not None:
        text = replaced(text, "let opening = closing + clock_phase2a\n",
                        f"let opening = closing + {reading_ns * 1e-9:.6e}\n")
    return text


def return_error(corner, phase1_ns, phase2a_ns, lead_ns=None, reading_ns=None, run_folder=RUN):
    folder = Path(run_folder) / f"return_{corner.name}_{phase1_ns:g}_{lead_ns}_{reading_ns}"
    output, _ = run(corner, "return", return_deck(phase1_ns, phase2a_ns, lead_ns, reading_ns), folder)
    return autozero_study.read(output, ("return_error_pct",), "return")["return_error_pct"]


# DELIVERY IN PHASE 1
def delivery_deck():
    """The branches bench with a whole phase 2b before phase 1, the current into stage 1 written out for each level."""
    text = replaced((kit.ROOT / "benches" / "branches.sp").read_text(), ".param deciding={phase2a + gap + 1n}",
                    ".param deciding={phase2a + 2*gap + phase2b}")
    text = replaced(text, ".csparam phase_end={phase2a + gap + 1n + phase1}",
                    ".csparam phase_end={phase2a + 2*gap + phase2b + phase1}")
    head = text[:text.index(".control")]
    runs = [f"alter vlevel dc = {level * AMPLITUDE:.6e}\ntran 0.02n $&phase_end 0 0.1n\nwrdata level{index}.txt i(vout)"
            for index, level in enumerate(LEVELS)]
    return head + ".control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n"


def delivered_within(time, current, start, band=BAND * AMPLITUDE):
    """Time after start from which the current stays within the band of its value at the end of the run."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or not np.all(np.isfinite(current)) or time[-1] <= start:
        raise StudyError("the delivery run wrote no usable waveform")
    outside = np.nonzero((np.abs(current - current[-1]) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    return time[outside[-1] + 1] - start


def delivery(corner, run_folder=RUN):
    _, folder = run(corner, "branches", delivery_deck(), Path(run_folder) / f"delivery_{corner.name}")
    widths = clocking.split()
    start = widths["phase2a"] + 2 * widths["gap"] + widths["phase2b"]
    found = {}
    for index, level in enumerate(LEVELS):
        data = np.loadtxt(folder / f"level{index}.txt", ndmin=2)
        if data.shape[1] < 2:
            raise StudyError(f"level{index}.txt holds no waveform")
        found[level] = (data[-1, 1], delivered_within(data[:, 0], data[:, 1], start))
    return found


# TABLES
def ns(value):
    return f"{value * 1e9:.1f}"


def tables(jobs=6, run_folder=RUN):
    corners = {corner.name: corner for corner in kit.corners()}
    chosen = clocking.split()
    chosen_ns = (round(chosen["phase1"] * 1e9, 3), round(chosen["phase2a"] * 1e9, 3))
    readings = tuple(chosen_ns[1] if each is None else each for each in LEAD_READINGS_NS)
    with ThreadPoolExecutor(jobs) as pool:
        first = {(name, split): pool.submit(phase1_error, corners[name], *split, run_folder=run_folder)
                 for name in PHASE1_CORNERS for split in SPLITS_NS}
        returns = {(name, split): pool.submit(return_error, corners[name], *split, run_folder=run_folder)
                   for name in corners for split in SPLITS_NS}
        leads = {(name, lead, reading): pool.submit(return_error, corners[name], *chosen_ns, lead, reading, run_folder)
                 for name in LEAD_CORNERS for lead in LEADS_NS for reading in readings}
        delivered = {name: pool.submit(delivery, corners[name], run_folder) for name in corners}
    header = " | ".join(f"{phase1:g} / {phase2a:g}" for phase1, phase2a in SPLITS_NS)
    lines = ["Generated by `python3 -m sokbern.clock_study` on the extracted th_stage, th_stage2 and discriminator with "
             "the bench biases; doc/clocking.md explains each table.", "",
             "## Stage 1 in phase 1", "",
             "error1_pct of the settling bench (% of A) with phase 1 and phase 2a set to the widths in the heading (ns), "
             "against phase 1 ten widths long.", "",
             f"| corner | {header} |", "|---|" + "---|" * len(SPLITS_NS)]
    for name in PHASE1_CORNERS:
        cells = [first[name, split].result()["error1_pct"] for split in SPLITS_NS]
        lines.append(f"| {name} | " + " | ".join(f"{each:.3f}" for each in cells) + " |")
    lines += ["", "## Stage 2's return in phase 2a", "",
              "return_error_pct of the return bench (% of B A, the worse sign) at the same widths.", "",
              f"| corner | {header} |", "|---|" + "---|" * len(SPLITS_NS)]
    for name in corners:
        lines.append(f"| {name} | " + " | ".join(f"{returns[name, split].result():.3f}" for split in SPLITS_NS) + " |")
    lines += ["", "## J2's lead on stage 2's switch", "",
              f"return_error_pct at the split of benches/clock.inc with J2 turned on the lead before the switch closes "
              f"and the copy taken {' or '.join(f'{each:g}' for each in readings)} ns after it.", "",
              "| corner | lead (ns) | " + " | ".join(f"{each:g} ns" for each in readings) + " |",
              "|---|---|" + "---|" * len(readings)]
    for name in LEAD_CORNERS:
        for lead in LEADS_NS:
            lines.append(f"| {name} | {lead:g} | " + " | ".join(f"{leads[name, lead, reading].result():.3f}"
                                                               for reading in readings) + " |")
    lines += ["", "## The discriminator's delivery in phase 1", "",
              f"Time after phase 1 starts from which the current into stage 1's input stays within {BAND * 100:g} % "
              "of A of its value at the end of phase 1 (ns), after a whole phase 2b with the input level on, with "
              "stage 1's input held at 0.45 V.", "",
              "| corner | " + " | ".join(f"{level:+g} A" for level in LEVELS) + " |", "|---|" + "---|" * len(LEVELS)]
    for name in corners:
        found = delivered[name].result()
        lines.append(f"| {name} | " + " | ".join(ns(found[level][1]) for level in LEVELS) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.clock_study",
                                     description="The runs behind the clock split, written as doc/clocking_tables.md.")
    parser.add_argument("path", type=Path, nargs="?", default=TABLES)
    parser.add_argument("--jobs", type=int, default=6)
    arguments = parser.parse_args(argv)
    try:
        text = tables(arguments.jobs)
    except (kit.KitError, clocking.ClockError) as error:
        print(f"clock_study: {error}", file=sys.stderr)
        return 1
    arguments.path.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
