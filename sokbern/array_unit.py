import argparse
import re
import statistics
import sys
from pathlib import Path

from sokbern import kit, sizing

RUN = kit.ROOT / "build" / "array_unit"
SAMPLES = 40
SEED = 1
DRAIN_V = 0.2
MODEL = "sg13_lv_nmos"


class StudyError(kit.KitError):
    pass


def forms(sizing_result=None):
    """The unit, the trim unit as drawn (s chains of s units in series) and the rejected single device of s W / s L."""
    result = sizing_result or sizing.default()
    unit = result.second["unit"]
    series = result.second["trim_series"]
    return {"unit": (unit.finger_um, unit.length_um, 1, 1),
            "trim": (unit.finger_um, unit.length_um, series, series),
            "same_ratio": (unit.finger_um * series, unit.length_um * series, 1, 1)}


def composite(tag, drain, gate, form):
    width, length, series, parallel = form
    lines = []
    for chain in range(parallel):
        top = drain
        for step in range(series):
            bottom = "0" if step == series - 1 else f"n{tag}_{chain}_{step}"
            lines.append(f"x{tag}_{chain}_{step} {top} {gate} {bottom} 0 {MODEL} w={width:g}u l={length:g}u ng=1")
            top = bottom
    return lines


def deck(corner, shapes, current, copies, mismatch):
    """A unit without mismatch, diode-connected at J2/N, sets the gate; each form's copies sit on that gate with
    their drains held at DRAIN_V."""
    lines = [f"* array unit study at {corner.name}", *kit.model_lines(corner, mismatch=mismatch),
             f".temp {corner.temp:g}", f".option seed={SEED}"]
    width, length, _, _ = shapes["unit"]
    lines += [f"ireference 0 gate {current:.6e}",
              f"xreference gate gate 0 0 {MODEL} w={width:g}u l={length:g}u ng=1 mm_ok=0",
              f"vdrain drain 0 {DRAIN_V:g}"]
    names = list(shapes)
    for index, name in enumerate(names):
        for copy in range(copies):
            tag = f"{index}_{copy}"
            lines.append(f"vsense{tag} drain d{tag} 0")
            lines += composite(tag, f"d{tag}", "gate", shapes[name])
    lines += [".control", "op"]
    for index in range(len(names)):
        for copy in range(copies):
            lines.append(f"echo current {index} {copy} $&i(vsense{index}_{copy})")
    lines += ["echo gate $&v(gate)", ".endc", ".end", ""]
    return "\n".join(lines), names


def parse(text, names, copies):
    found = {name: [None] * copies for name in names}
    for index, copy, value in re.findall(r"^current (\d+) (\d+) (\S+)$", text, re.M):
        try:
            found[names[int(index)]][int(copy)] = float(value)
        except (ValueError, IndexError):
            raise StudyError(f"unreadable current line: {index} {copy} {value}") from None
    missing = [name for name, values in found.items() if any(each is None for each in values)]
    if missing:
        raise StudyError(f"the study printed no current for {', '.join(missing)}")
    return found


def simulate(corner, shapes, current, copies, mismatch, run=RUN):
    folder = kit.prepare_run(Path(run) / f"{corner.name}{'_mismatch' if mismatch else ''}")
    text, names = deck(corner, shapes, current, copies, mismatch)
    (folder / "unit.sp").write_text(text)
    return parse(kit.ngspice(folder / "unit.sp", folder), names, copies)


def ratios(shapes, current, run=RUN):
    """Each form's current over the unit's at every corner, without mismatch."""
    found = {}
    for corner in kit.corners():
        currents = simulate(corner, shapes, current, 1, False, run)
        found[corner.name] = {name: currents[name][0] / currents["unit"][0] for name in shapes}
    return found


def spread(values):
    mean = statistics.fmean(values)
    return statistics.stdev(values) / abs(mean)


def mismatch(shapes, current, copies=SAMPLES, run=RUN):
    """sigma(dI/I) of each form over its copies at tt: every instance draws its own mismatch."""
    currents = simulate(kit.corner("tt"), shapes, current, copies, True, run)
    return {name: spread(values) for name, values in currents.items()}


def study(run=RUN):
    result = sizing.default()
    shapes = forms(result)
    current = result.second["current"] / result.second["units"]
    return {"shapes": shapes, "current": current, "ratios": ratios(shapes, current, run),
            "sigma": mismatch(shapes, current, SAMPLES, run),
            "predicted": {"unit": result.second["sigma"], "trim": result.second["trim_sigma"]}}


def table(found):
    shapes = found["shapes"]
    lines = ["| form | drawn | " + " | ".join(found["ratios"]) + " | sigma(dI/I) at tt | predicted |",
             "|---|---|" + "---|" * len(found["ratios"]) + "---|---|"]
    for name, (width, length, series, parallel) in shapes.items():
        drawn = f"{width:g}/{length:g} um" + (f", {parallel} chains of {series}" if series > 1 else "")
        cells = " | ".join(f"{found['ratios'][corner][name]:.3f}" for corner in found["ratios"])
        predicted = found["predicted"].get(name)
        lines.append(f"| {name} | {drawn} | {cells} | {found['sigma'][name] * 100:.1f} % | "
                     f"{f'{predicted * 100:.1f} %' if predicted else ''} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.array_unit",
                                     description="Current ratio of the trim forms to the unit at every corner, and "
                                                 f"their mismatch over {SAMPLES} copies at tt.")
    parser.add_argument("--run", type=Path, default=RUN)
    arguments = parser.parse_args(argv)
    try:
        found = study(arguments.run)
    except kit.KitError as error:
        parser.exit(1, f"array unit study: {error}\n")
    print(f"J2/N = {found['current'] * 1e6:.3f} uA a unit, drains at {DRAIN_V:g} V; ratio = current over the unit's")
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
