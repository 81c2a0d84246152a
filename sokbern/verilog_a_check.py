import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sokbern import kit, noise_map, sizing, verilog_a

RUN = kit.ROOT / "build" / "verilog_a"
OSDI = kit.ROOT / "build" / "va" / f"{verilog_a.MODULE}.osdi"
VDD = 1.2
PIN_VOLTAGE = 0.6
IREF = 10e-6
EDGE = 0.5e-9
READ_BEFORE = 2e-9
MAX_STEP = 0.5e-9
CYCLES = 64
PRELOAD_CYCLES = 3
TRIM_STEP_CYCLE = 32
X_LIMIT = 1e-9
# IOUT carries x[n+1] at the tap's weight, 0.206 at B = 1.93, so 1 nA of the loop current is 0.206 nA at the pin.
IOUT_LIMIT = X_LIMIT * noise_map.Tap.from_gains(sizing.TAP_G1, sizing.TAP_G2, sizing.Spec.b, 1.0, sizing.TAP_SCALE).next
COLUMNS = ("time", "mon", "iout", "tout", "dout")


class CheckError(Exception):
    pass


# TWIN
@dataclass(frozen=True)
class Twin:
    gain: float
    array_offset: int
    memory_units: int
    a_pos: float
    a_neg: float
    breakpoint: float
    clip: float
    tap: noise_map.Tap

    def b(self, code):
        return self.gain * (self.array_offset + code) / self.memory_units

    def map(self, code):
        return noise_map.Map(self.b(code), self.a_pos, self.a_neg, self.breakpoint)


def twin(result=None):
    """The Python side, built from the sizing as the model's defaults are."""
    result = result or sizing.default()
    spec = result.spec
    return Twin(result.gain, result.second["offset"], result.second["units"], spec.a,
                spec.a, 0.0, result.current,
                noise_map.Tap.from_gains(sizing.TAP_G1, sizing.TAP_G2, spec.b, spec.a))


def nearest_code(model, target):
    return min(range(2 ** sizing.BITS), key=lambda code: abs(model.b(code) - target))


# CASES
@dataclass(frozen=True)
class Case:
    """Inputs per clock cycle. Every case begins with LOOP = 0, so the run counter starts at 0. MON is the only
    reading of x, so MON_EN may be low on the last cycle alone."""
    name: str
    loop: tuple
    tin: tuple
    code: tuple
    monitor: tuple = None

    def __post_init__(self):
        if self.monitor is None:
            object.__setattr__(self, "monitor", (1,) * len(self.loop))
        if not len(self.loop) == len(self.tin) == len(self.code) == len(self.monitor) >= 2:
            raise CheckError(f"case {self.name}: the inputs need one value per cycle and at least two cycles")
        if self.loop[0]:
            raise CheckError(f"case {self.name}: the first cycle must have LOOP = 0")
        if not all(self.monitor[:-1]):
            raise CheckError(f"case {self.name}: MON_EN may be low on the last cycle only")

    @property
    def cycles(self):
        return len(self.loop)


def preloaded(name, start, codes):
    loop = (0,) * PRELOAD_CYCLES + (1,) * len(codes)
    tin = (start,) * PRELOAD_CYCLES + (0.0,) * len(codes)
    return Case(name, loop, tin, (codes[0],) * PRELOAD_CYCLES + tuple(codes))


def cases(model=None):
    model = model or twin()
    a = (model.a_pos + model.a_neg) / 2
    code = nearest_code(model, sizing.Spec().b)
    steady = (code,) * CYCLES
    stepped = (2 ** sizing.BITS - 1,) * TRIM_STEP_CYCLE + (code,) * (CYCLES - TRIM_STEP_CYCLE)
    levels = (0.01 * a, 0.5 * a, -0.5 * a, 0.95 * a, -0.95 * a, 0.02 * a, -0.02 * a, model.clip, -model.clip, 0.3 * a)
    return (preloaded("map", 0.3 * a, steady),
            preloaded("plus_j", model.clip, steady),
            preloaded("minus_j", -model.clip, steady),
            preloaded("trim_step", 0.3 * a, stepped),
            Case("open_loop", (0,) * (len(levels) + 2), (levels[0], *levels, 0.5 * a), (code,) * (len(levels) + 2),
                 (1,) * (len(levels) + 1) + (0,)))


# DECK
def period():
    return sizing.Spec().period


def first_edge():
    return period() / 2


def read_times(case):
    """Just before each rising edge, and for the hold checks, just before and just after each falling edge."""
    rising = [first_edge() + (n + 1) * period() - READ_BEFORE for n in range(case.cycles)]
    falling = [first_edge() + n * period() + period() / 2 for n in range(case.cycles)]
    return rising, [time - READ_BEFORE for time in falling], [time + EDGE + READ_BEFORE for time in falling]


def pwl(values, high=1.0, lead=None):
    """A source that takes each cycle's value in the middle of the phase 2 before that cycle, or lead before the
    cycle's rising edge."""
    lead = period() / 4 if lead is None else lead
    points = [(0.0, values[0] * high)]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            change = first_edge() + n * period() - lead
            points += [(change, values[n - 1] * high), (change + EDGE, values[n] * high)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.15e}" for time, value in points) + ")"


def deck(case, osdi, output):
    """MON_EN gates MON at once, so it changes just after the rising edge, where the cycle before has been read."""
    stop = first_edge() + case.cycles * period()
    width = period() / 2 - EDGE
    bits = {f"trim{bit}": tuple((code >> bit) & 1 for code in case.code) for bit in range(sizing.BITS)}
    nets = {port: port.lower() for port in verilog_a.PORTS} | {"VSS": "0"}
    return "\n".join([
        f"* {verilog_a.MODULE} behavioural model, case {case.name}",
        ".control", f"pre_osdi {Path(osdi).resolve()}", ".endc",
        f"vsupply vdd 0 {VDD:g}",
        f"vclk clk 0 pulse(0 {VDD:g} {first_edge():.6e} {EDGE:.6e} {EDGE:.6e} {width:.6e} {period():.6e})",
        *[f"v{name} {name} 0 {pwl(values, VDD)}" for name, values in bits.items()],
        f"vloop loop 0 {pwl(case.loop, VDD)}",
        f"vmon_en mon_en 0 {pwl(case.monitor, VDD, -EDGE)}",
        f"itin 0 tin {pwl(case.tin)}",
        f"iiref vdd iref {IREF:g}",
        *[f"v{pin} {pin} 0 {PIN_VOLTAGE:g}" for pin in ("mon", "iout", "tout")],
        f"nmacro {' '.join(nets[port] for port in verilog_a.PORTS)} {verilog_a.MODULE}_model",
        f".model {verilog_a.MODULE}_model {verilog_a.MODULE}",
        ".option method=gear",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"tran {MAX_STEP / 5:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
        "let mon = -i(vmon)", "let iout = -i(viout)", "let tout = -i(vtout)", "let dout = v(dout)",
        f"wrdata {output} mon iout tout dout",
        ".endc", ".end", ""])


# READING
@dataclass(frozen=True)
class Reading:
    x: np.ndarray
    iout: np.ndarray
    tout: np.ndarray
    dout: np.ndarray
    dout_phase1: np.ndarray
    iout_phase2: np.ndarray


def parse(text, case):
    """Pin values just before each rising CLK edge from wrdata's table. A short, garbled or unnamed table fails."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise CheckError(f"case {case.name}: ngspice wrote no table")
    names = [name.lower() for name in lines[0]]
    expected = list(COLUMNS)
    if names != expected:
        raise CheckError(f"case {case.name}: the table's columns are {lines[0]}, not {expected}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(expected) or not all(math.isfinite(value) for value in row):
            raise CheckError(f"case {case.name}: line {number} of the table is garbled: {' '.join(words)!r}")
        rows.append(row)
    table = np.array(rows)
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise CheckError(f"case {case.name}: the table's times do not rise")
    rising, before_fall, after_fall = read_times(case)
    stop = first_edge() + case.cycles * period()
    if table[0, 0] > 0 or table[-1, 0] < stop * (1 - 1e-9):
        raise CheckError(f"case {case.name}: the table ends at {table[-1, 0]:.6g} s, short of {stop:.6g} s")
    mon, iout, tout, level = (np.interp(rising, table[:, 0], table[:, column]) for column in range(1, 5))
    early = np.interp(before_fall, table[:, 0], table[:, 4])
    for values in (level, early):
        if np.any(np.minimum(np.abs(values), np.abs(values - VDD)) > 0.01 * VDD):
            raise CheckError(f"case {case.name}: DOUT sits at neither rail where it is read")
    return Reading(mon / verilog_a.MONITOR_SHARE, iout, tout, np.where(level > VDD / 2, 1, -1),
                   np.where(early > VDD / 2, 1, -1), np.interp(after_fall, table[:, 0], table[:, 2]))


def simulate(case, osdi=None, run=None):
    osdi = Path(osdi or OSDI)
    if not osdi.is_file() or osdi.stat().st_size == 0:
        raise CheckError(f"no compiled model at {osdi}: run make build/va/{verilog_a.MODULE}.osdi")
    folder = Path(run or RUN) / case.name
    if folder.exists():
        shutil.rmtree(folder)
    folder = kit.prepare_run(folder)
    output = folder / "pins.txt"
    (folder / "model.sp").write_text(deck(case, osdi, output.name))
    try:
        kit.ngspice(folder / "model.sp", folder)
    except kit.KitError as error:
        raise CheckError(f"case {case.name}: {error}") from None
    if not output.is_file():
        raise CheckError(f"case {case.name}: ngspice wrote no {output.name}")
    return parse(output.read_text(), case)


# COMPARISON
@dataclass(frozen=True)
class Result:
    case: str
    x: float
    iout: float
    tout: float
    decisions_missed: int
    iout_hold: float
    dout_early: int
    reseeds: int
    followed: int
    closed: int

    @property
    def holds(self):
        return (self.x <= X_LIMIT and self.iout <= IOUT_LIMIT and self.tout <= X_LIMIT and self.iout_hold <= IOUT_LIMIT
                and not self.decisions_missed and not self.dout_early)


def expected(case, reading, model):
    """The twin one cycle at a time from the model's own state at the end of the cycle before, with the run count
    carried from cycle to cycle as the twin counts it."""
    run = 0
    rows = []
    for n in range(1, case.cycles):
        x, dout, chaotic = reading.x[n - 1], int(reading.dout[n - 1]), model.map(case.code[n])
        if case.loop[n]:
            cycle = noise_map.macro([chaotic], model.tap, x, model.clip, dout=dout, run=run)[0]
            rows.append((cycle.sampled, cycle.iout, 0.0, cycle.decision, cycle.reseed))
            run = cycle.run
        else:
            cycle = noise_map.macro([chaotic], model.tap, x, model.clip, dout=dout)[0]
            sampled = case.tin[n]
            iout = model.tap.output(sampled, cycle.decision, dout)
            rows.append((sampled, iout, cycle.sampled, cycle.decision, False))
            run = 0
    return rows


def followed(case, reading, model):
    """Cycles of the closed loop for which the free-running twin, started from the preload, stays within X_LIMIT
    of the model. Chaos doubles a difference about every cycle, so this ends long before 64 cycles."""
    start = case.loop.index(1) if 1 in case.loop else case.cycles
    if start == case.cycles:
        return 0
    preload = case.tin[start - 1]
    maps = [model.map(code) for code in case.code[start:]]
    cycles = noise_map.macro(maps, model.tap, preload, model.clip, dout=maps[0].decision(preload))
    count = 0
    for cycle, x in zip(cycles, reading.x[start:]):
        if abs(cycle.sampled - x) > X_LIMIT:
            break
        count += 1
    return count


def compare(case, reading, model=None):
    model = model or twin()
    rows = expected(case, reading, model)
    sampled, iout, tout, decision, reseed = (np.array(column) for column in zip(*rows))
    sampled = np.where(np.array(case.monitor[1:]) > 0, sampled, 0.0)
    return Result(case.name,
                  float(np.max(np.abs(reading.x[1:] - sampled))),
                  float(np.max(np.abs(reading.iout[1:] - iout))),
                  float(np.max(np.abs(reading.tout[1:] - tout))),
                  int(np.sum(reading.dout[1:] != decision)),
                  float(np.max(np.abs(reading.iout_phase2 - reading.iout))),
                  int(np.sum(reading.dout_phase1[1:] != reading.dout[:-1])), int(np.sum(reseed)),
                  followed(case, reading, model), int(sum(case.loop)))


def check(names=None, osdi=None, run=None):
    model = twin()
    found = []
    for case in cases(model):
        if names and case.name not in names:
            continue
        found.append(compare(case, simulate(case, osdi, run), model))
    if names and len(found) != len(set(names)):
        raise CheckError(f"no case named {', '.join(sorted(set(names) - {each.case for each in found}))}")
    return found


def table(results):
    lines = ["| case | closed-loop cycles | worst x (nA) | worst IOUT (nA) | worst TOUT (nA) | IOUT phase 2 drift (nA) "
             "| DOUT misses | DOUT moves in phase 1 | reseeds | free-running twin within 1 nA (cycles) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for each in results:
        lines.append(f"| {each.case} | {each.closed} | {each.x * 1e9:.1e} | {each.iout * 1e9:.1e} | "
                     f"{each.tout * 1e9:.1e} | {each.iout_hold * 1e9:.1e} | {each.decisions_missed} | "
                     f"{each.dout_early} | {each.reseeds} | {each.followed} |")
    return "\n".join(lines)


def main(argv=None):
    names = sys.argv[1:] if argv is None else argv
    try:
        results = check(names)
    except (CheckError, kit.KitError, noise_map.MapError) as error:
        print(f"verilog_a_check: {error}", file=sys.stderr)
        return 1
    print(table(results))
    missed = [each.case for each in results if not each.holds]
    if missed:
        print(f"verilog_a_check: {', '.join(missed)} exceed {X_LIMIT * 1e9:g} nA on x or TOUT, "
              f"{IOUT_LIMIT * 1e9:g} nA on IOUT, or miss a decision", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
