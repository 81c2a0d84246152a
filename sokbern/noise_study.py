import sys
from pathlib import Path

import numpy as np

from sokbern import kit, psd, sizing
from sokbern.noise_map import Escape, Map, Tap, fit, longest_run, macro, margin_pct, orbit

A_UA = 20.0
B_NOMINAL = 1.93
FIT_ITERATES = 2 ** 20
RUN_ITERATES = 2 ** 21
SWEEP = [round(1.88 + 0.005 * step, 3) for step in range(21)]
TABLE_B = [1.88, 1.89, 1.90, 1.91, 1.92, 1.93, 1.94, 1.95, 1.96, 1.97, 1.98]
MARGIN_B = [1.88, 1.90, 1.92, 1.93, 1.94, 1.96, 1.98]
OFFSETS_UA = [-1.0, -0.5, -0.2, 0.0, 0.2, 0.5, 1.0]
CYCLES = 64
ROWS_FROM = 16
SPREAD_STARTS = 401
TABLES = kit.ROOT / "doc" / "noise_tables.md"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def spec_map(b, offset=0.0):
    return Map(b, A_UA, A_UA, offset)


def trim():
    """B at each code as the sizing draws the array, and J."""
    result = sizing.default()
    return result.b, result.current * 1e6


# ESTIMATOR
SEEDS = 50


def estimator_section():
    from scipy.signal import lfilter, welch

    def detrended(samples):
        _, density = welch(samples - samples.mean(), window="hann", nperseg=psd.SEGMENT, noverlap=psd.SEGMENT // 2)
        return psd.band_span(density)

    bins = 2 * np.pi * np.arange(psd.BINS.start, psd.BINS.stop) / psd.SEGMENT
    closed = float(10 * np.log10((1.25 - np.cos(bins)).max() / (1.25 - np.cos(bins)).min()))
    white, patched, first = [], [], []
    for seed in range(SEEDS):
        rng = np.random.default_rng(seed)
        samples = rng.uniform(-1, 1, 2 ** 14)
        white.append(psd.span_db(samples))
        patched.append(detrended(samples))
        sequence = lfilter([1.0], [1.0, -0.5], rng.uniform(-1, 1, 2 ** 14 + 64))[64:]
        first.append(psd.span_db(sequence) - closed)
    rows = [(name, f"{min(values):+.2f}", f"{float(np.median(values)):+.2f}", f"{max(values):+.2f}")
            for name, values in (("white, span", white), ("white with per-segment detrending, span", patched),
                                 (f"first-order 0.5, span less the closed form {closed:.3f} dB", first))]
    return "\n\n".join([
        "## Estimator",
        f"Uniform sequences of 2^14 samples, seeds 0 to {SEEDS - 1}, in dB:",
        table(["sequence", "least", "median", "greatest"], rows)])


# FIT
def fitted():
    g1, g2 = fit(orbit(spec_map(B_NOMINAL), psd.STARTS[0] * A_UA, FIT_ITERATES))
    return g1, g2


def lag_one(b):
    x = orbit(spec_map(b), psd.STARTS[0] * A_UA, FIT_ITERATES)
    x = x - x.mean()
    return float(np.dot(x[:-1], x[1:]) / np.dot(x, x))


def fit_section(g1, g2, tap):
    rows = [("g1", f"{g1:.4f}", f"{sizing.TAP_G1:.3f}"), ("g2", f"{g2:.4f}", f"{sizing.TAP_G2:.3f}")]
    weights = [("x[n+1], the copy on stage 1's memory gate", f"{tap.next:.5f}"),
               ("D[n], the source steered by this cycle's decision (uA)", f"{tap.decision_now:+.5f}"),
               ("D[n-1], the source steered by the decision before (uA)", f"{tap.decision_before:+.5f}")]
    correlation = [(f"{b:.2f}", f"{lag_one(b):.3f}") for b in (1.88, 1.90, 1.93, 1.96, 1.98)]
    return "\n\n".join([
        "## Tap fitted at B = 1.93",
        f"Least-squares second-order predictor (Yule-Walker) of {FIT_ITERATES} iterates from x[0] = "
        f"{psd.STARTS[0]:g} A.",
        table(["gain", "fitted", "sizing"], rows),
        "The macro's three weights, with s = 1/4 and the sizing's g1 and g2:",
        table(["term", "weight"], weights),
        "Lag-1 correlation of the raw iterate:",
        table(["B", "rho(1)"], correlation)])


# FIGURE OVER B
def sweep_section(tap, drawn, copy):
    rows, figures = [], {}
    for b in SWEEP:
        chaotic = spec_map(b)
        tapped, raw = psd.flatness(chaotic, tap)
        as_drawn, _ = psd.flatness(chaotic, drawn)
        figures[b] = tapped
        rows.append((f"{b:.3f}", f"{raw:.2f}", f"{tapped:.2f}", f"{as_drawn:.2f}"))
    return figures, "\n\n".join([
        "## PSD figure over B",
        "Worst of the eight starts in dB. The tap keeps the sizing's weights for B = 1.93 at every B, as the macro "
        f"does when the trim moves B. The last column uses the copy as drawn, {copy}.",
        table(["B", "raw iterate", "tap", "tap as drawn"], rows)])


def window(figures, limit):
    """The widest run of B on the sweep grid around 1.93 whose figure holds limit."""
    grid = sorted(figures)
    centre = grid.index(B_NOMINAL)
    if figures[B_NOMINAL] > limit:
        return None
    low = high = centre
    while low > 0 and figures[grid[low - 1]] <= limit:
        low -= 1
    while high < len(grid) - 1 and figures[grid[high + 1]] <= limit:
        high += 1
    return grid[low], grid[high]


def window_section(figures):
    rows = []
    for name, limit in (("psd_flatness", 1.5), ("psd_flatness_stretch", 1.0)):
        found = window(figures, limit)
        meeting = ", ".join(f"{b:.3f}" for b in sorted(figures) if figures[b] <= limit)
        rows.append((name, f"{limit:g} dB", f"{found[0]:.3f} to {found[1]:.3f}" if found else "none, 1.93 misses",
                     meeting or "none"))
    return "\n\n".join(["## B window",
                        "Widest run of the 0.005 grid around B = 1.93 whose figure holds the row, and every B of the "
                        "grid that holds it.",
                        table(["row", "limit", "B window", "B that hold it"], rows)])


# SENSITIVITY
GAINS_ONE = [0.349, 0.359, 0.369, 0.379, 0.389]
GAINS_TWO = [-0.07, -0.05, -0.03]
START_SETS = 16
START_SHIFT = 0.003


def sensitivity_section(fitted_gains):
    grid = []
    for g2 in GAINS_TWO:
        cells = [f"{psd.flatness(spec_map(B_NOMINAL), Tap.from_gains(g1, g2, B_NOMINAL, A_UA))[0]:.2f}"
                 for g1 in GAINS_ONE]
        grid.append([f"{g2:+.2f}", *cells])
    fitted_tap = Tap.from_gains(*fitted_gains, B_NOMINAL, A_UA)
    tap = Tap.from_gains(sizing.TAP_G1, sizing.TAP_G2, B_NOMINAL, A_UA)
    maps = [("the specification point", spec_map(B_NOMINAL))]
    maps += [(f"d = {offset:+g} uA", spec_map(B_NOMINAL, offset)) for offset in (-1.0, -0.5, 0.5, 1.0)]
    maps += [("A+ = 1.01 A-", Map(B_NOMINAL, A_UA * 1.005, A_UA * 0.995)),
             ("A- = 1.01 A+", Map(B_NOMINAL, A_UA * 0.995, A_UA * 1.005))]
    rows = [(name, f"{psd.flatness(chaotic, tap)[0]:.2f}", f"{psd.flatness(chaotic, fitted_tap)[0]:.2f}")
            for name, chaotic in maps]
    sets = [psd.flatness(spec_map(B_NOMINAL), tap, [share + START_SHIFT * shift for share in psd.STARTS])[0]
            for shift in range(START_SETS)]
    scatter = [(START_SETS, f"{min(sets):.2f}", f"{float(np.median(sets)):.2f}", f"{max(sets):.2f}")]
    return "\n\n".join([
        "## Sensitivity at B = 1.93",
        f"Figure in dB for {START_SETS} sets of eight starts, each set the fixed starts moved by a multiple of "
        f"{START_SHIFT:g} A, with the sizing's gains:",
        table(["sets", "least", "median", "greatest"], scatter),
        "Figure in dB against the tap's gains, g1 across and g2 down:",
        table(["g2 / g1", *[f"{g1:.3f}" for g1 in GAINS_ONE]], grid),
        "Figure in dB with an offset at the discriminator input or unequal branch constants, for the sizing's gains "
        "and for the fitted ones:",
        table(["map", "sizing's gains", "fitted gains"], rows)])


# CONFINEMENT MARGIN
def escapes(chaotic):
    try:
        for share in psd.STARTS:
            orbit(chaotic, share * chaotic.a, psd.ITERATES)
    except Escape:
        return True
    return False


def margin_section():
    header = ["B"] + [f"d = {offset:+g} uA" for offset in OFFSETS_UA] + ["largest |d| for 1 %"]
    rows = []
    for b in MARGIN_B:
        cells = []
        for offset in OFFSETS_UA:
            chaotic = spec_map(b, offset)
            mark = " (escapes)" if escapes(chaotic) else ""
            cells.append(f"{margin_pct(chaotic):.2f}{mark}")
        largest = (A_UA * (2 - b) - 0.01 * A_UA) / (b - 1)
        rows.append([f"{b:.2f}", *cells, f"{largest:.3f} uA" if largest > 0 else "none"])
    return "\n\n".join([
        "## Confinement margin",
        "Margin in % of A with A+ = A- = 20 uA and d at the discriminator input. 'escapes' marks a map whose orbit "
        "left the box from one of the eight starts within 2^14 + 2 iterates.",
        table(header, rows)])


def run_section():
    rows = []
    for b in MARGIN_B:
        chaotic = spec_map(b)
        rows.append((f"{b:.2f}", longest_run(chaotic, orbit(chaotic, psd.STARTS[0] * A_UA, RUN_ITERATES))))
    return "\n\n".join([
        "## Longest run of equal decisions",
        f"Over {RUN_ITERATES} iterates from x[0] = {psd.STARTS[0]:g} A. The counter acts at "
        f"{12} equal decisions.",
        table(["B", "longest run"], rows)])


# START-UP AND RECOVERY
def rows_figures(cycles):
    """The startup rows' figures over cycles 17 to 64: peak |x| in % of A and sign changes."""
    values = [cycle.sampled for cycle in cycles[ROWS_FROM:]]
    peak = max(abs(value) for value in values) / A_UA * 100
    changes = sum(1 for first, second in zip(values, values[1:]) if np.sign(first) != np.sign(second))
    return peak, changes


def recovery_case(name, maps, start, clip, tap, limit=12):
    cycles = macro(maps, tap, start, clip, dout=1 if start >= 0 else -1, limit=limit)
    left = next((index + 1 for index, cycle in enumerate(cycles) if abs(cycle.sampled) > A_UA), None)
    reseeds = [index + 1 for index, cycle in enumerate(cycles) if cycle.reseed]
    inside = next((index + 1 for index, cycle in enumerate(cycles)
                   if all(abs(later.sampled) <= A_UA for later in cycles[index:])), None)
    peak, changes = rows_figures(cycles)
    return (name, left or "never", ", ".join(str(cycle) for cycle in reseeds) or "none", inside or "never",
            f"{peak:.1f}", changes)


def recovery_section(tap):
    at_code, clip = trim()
    trimmed = min(range(32), key=lambda code: abs(at_code(code) - B_NOMINAL))
    nominal, top = spec_map(at_code(trimmed)), spec_map(at_code(31))
    start = 0.3 * A_UA
    cases = [
        recovery_case("power-up at +J, counter off", [nominal] * CYCLES, clip, clip, tap, limit=10 ** 6),
        recovery_case("power-up at -J, counter off", [nominal] * CYCLES, -clip, clip, tap, limit=10 ** 6),
        recovery_case("power-up at +J", [nominal] * CYCLES, clip, clip, tap),
        recovery_case("power-up at -J", [nominal] * CYCLES, -clip, clip, tap),
        recovery_case("code 31 throughout", [top] * CYCLES, start, clip, tap),
    ]
    for last in (2, 4, 8, 12, 16, 24):
        cases.append(recovery_case(f"code 31 to cycle {last}, then code {trimmed}",
                                   [top] * last + [nominal] * (CYCLES - last), start, clip, tap))
    steps = []
    for last in range(1, 11):
        worst = max(rows_figures(macro([top] * last + [nominal] * (CYCLES - last), tap, start_ua, clip,
                                       dout=1 if start_ua >= 0 else -1))[0]
                    for start_ua in np.linspace(-A_UA, A_UA, SPREAD_STARTS))
        steps.append((last, f"{worst:.1f}"))
    reseed = []
    for b in TABLE_B:
        chaotic = spec_map(b)
        x, distances = A_UA / 3, []
        for _ in range(4):
            x = chaotic.step(x)
            distances.append(abs(x) / A_UA)
        quarter = chaotic.step(chaotic.step(A_UA / 4))
        reseed.append((f"{b:.2f}", f"{min(distances):.3f}", f"{abs(quarter) * 1000:.1f}"))
    return "\n\n".join([
        "## Start-up and recovery",
        f"The macro's loop with stage 1 clipped at J = {clip:g} uA, the trimmed code {trimmed} (B = "
        f"{at_code(trimmed):.4f}) and code 31 (B = {at_code(31):.4f}). The trim cases start at 0.3 A. Cycles count "
        "from 1. 'left' is the first sample beyond plus or minus A, and 'back' the first cycle after which every "
        "sample stays within plus and minus A. Peak and sign changes are taken over cycles 17 to 64, as the startup "
        "bench takes them.",
        table(["case", "left", "reseed at", "back", "peak (% of A)", "sign changes"], cases),
        f"The greatest peak over cycles 17 to 64 for {SPREAD_STARTS} starts spread evenly over the box, against "
        "the last cycle at code 31:",
        table(["last cycle at code 31", "peak (% of A)"], steps),
        "The reseed level. The nearest that the next four iterates from A/3 come to the breakpoint, in A, and the "
        "second iterate from A/4:",
        table(["B", "A/3: least |x| / A", "A/4: |x[2]| (nA)"], reseed)])


# REPORT
def study():
    g1, g2 = fitted()
    tap = Tap.from_gains(sizing.TAP_G1, sizing.TAP_G2, B_NOMINAL, A_UA)
    memory = sizing.default().stage["memory"]
    copy = sizing.tap_copy(memory, tap)
    drawn = Tap(copy.width_um / memory.width_um, tap.decision_now, tap.decision_before)
    figures, sweep = sweep_section(tap, drawn, f"{copy.text()} against the memory's {memory.text()}, a weight of "
                                   f"{drawn.next:.5f} for {tap.next:.5f}")
    return "\n\n".join([
        "Generated by `python3 -m sokbern.noise_study`; do not edit.", estimator_section(),
        fit_section(g1, g2, tap), sweep, window_section(figures), sensitivity_section((g1, g2)), margin_section(), run_section(),
        recovery_section(tap)]) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else None
    text = study()
    if path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
