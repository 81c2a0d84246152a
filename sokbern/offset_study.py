import argparse
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sokbern import autozero_study, kit

RUN = kit.ROOT / "build" / "offset_study"
DECK = kit.ROOT / "benches" / "offset.sp"
FIGURES = ("bisection_na", "offset_na", "hysteresis_na")


def deck(corner, seed, text=None):
    """The offset deck at one corner; a seed draws one mismatch sample, None runs without mismatch."""
    text = DECK.read_text() if text is None else text
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(kit.ROOT)).replace(".param vdd=1.2", f".param vdd={corner.vdd:g}")
    seed_lines = [] if seed is None else [f".option seed={seed}"]
    return "\n".join([title, *kit.model_lines(corner, mismatch=seed is not None), f".temp {corner.temp:g}",
                      *seed_lines, body])


def parse(text):
    return autozero_study.read(text, FIGURES, "offset")


def simulated(corner, seed, run=RUN):
    folder = kit.prepare_run(Path(run) / f"{corner.name}_{'nominal' if seed is None else seed}")
    (folder / "offset.sp").write_text(deck(corner, seed))
    return parse(kit.ngspice(folder / "offset.sp", folder))


def attempted(corner, seed, run=RUN):
    """One sample, with a failed run kept as its error rather than ending the study."""
    try:
        return simulated(corner, seed, run)
    except kit.KitError as error:
        return {"error": str(error)}


def spread(values):
    """Mean, sigma and 3 sigma about the mean of a sample's figures."""
    if len(values) < 2:
        raise kit.KitError(f"a spread needs two samples or more, not {len(values)}")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "three_sigma": 3 * sigma, "least": min(values), "greatest": max(values)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.offset_study",
                                     description="The discriminator's offset bench over mismatch samples.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    corner = kit.corner(arguments.corner)
    seeds = list(range(1, arguments.samples + 1))
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(attempted, [corner] * len(seeds), seeds))
    lines = ["| seed | bisection (nA) | offset_na | hysteresis_na |", "|---|---|---|---|"]
    for seed, each in zip(seeds, results):
        if "error" in each:
            lines.append(f"| {seed} | failed: {each['error']} | | |")
        else:
            lines.append(f"| {seed} | {each['bisection_na']:.1f} | {each['offset_na']:.1f} | {each['hysteresis_na']:.1f} |")
    done = [each for each in results if "error" not in each]
    for name in ("offset_na", "hysteresis_na"):
        found = spread([each[name] for each in done])
        lines.append(f"\n{name}: mean {found['mean']:.1f}, sigma {found['sigma']:.1f}, 3 sigma {found['three_sigma']:.1f}, "
                     f"from {found['least']:.1f} to {found['greatest']:.1f} over {len(done)} samples at {corner.name}")
    failed = len(results) - len(done)
    lines.append(f"\n{failed} of {len(results)} samples failed")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
