import argparse
import ast
import operator
import re
import sys
from pathlib import Path

CLOCK = Path(__file__).resolve().parent.parent / "benches" / "clock.inc"
NAMES = ("period", "edge", "gap", "early", "release", "phase1", "phase2a", "phase2b")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
TOLERANCE_S = 1e-15


class ClockError(Exception):
    pass


# PARSING
def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnumk]?)", text.strip().lower())
    if not found:
        raise ClockError(f"not a number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def evaluate(text, known):
    """A value in braces may use the widths above it with + - * / and numbers; nothing else is read."""
    source = re.sub(r"(\d(?:\.\d*)?)([fpnumk])\b", lambda m: f"({m.group(1)}*{SUFFIXES[m.group(2)]!r})", text)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError as error:
        raise ClockError(f"cannot read {{{text}}}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise ClockError(f"{{{text}}} uses {node.id}, which is not defined above it")
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise ClockError(f"cannot read {{{text}}}")

    return walk(tree)


def parse(text):
    """The .param lines of the clock file as seconds; comments and .csparam lines are skipped, any other line fails."""
    known = {}
    for number_of_line, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.lower().startswith(".csparam"):
            continue
        found = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\{[^{}]*\}|\S+)", stripped, re.IGNORECASE)
        if not found:
            raise ClockError(f"line {number_of_line}: cannot read {stripped!r}")
        name, value = found.group(1).lower(), found.group(2)
        if name in known:
            raise ClockError(f"line {number_of_line}: {name} is defined twice")
        known[name] = evaluate(value[1:-1], known) if value.startswith("{") else number(value)
    missing = [name for name in NAMES if name not in known]
    if missing:
        raise ClockError(f"the clock file does not define {', '.join(missing)}")
    return {name: known[name] for name in NAMES}


# CHECKS
def checked(widths):
    """Phase 2a ends on CLK's falling edge and phase 2b fills CLK low up to the early edge after the rising one."""
    for name in NAMES:
        if widths[name] <= 0:
            raise ClockError(f"{name} = {widths[name]:g} s must be positive")
    if widths["early"] >= widths["gap"]:
        raise ClockError("the early edge must come within the non-overlap")
    high = widths["early"] + 2 * widths["gap"] + widths["phase1"] + widths["phase2a"]
    if abs(high - widths["period"] / 2) > TOLERANCE_S:
        raise ClockError(f"phase 1 and phase 2a with their edges take {high * 1e9:g} ns, not half of the "
                         f"{widths['period'] * 1e9:g} ns period")
    total = widths["phase1"] + widths["phase2a"] + widths["phase2b"] + 3 * widths["gap"]
    if abs(total - widths["period"]) > TOLERANCE_S:
        raise ClockError(f"the phases and their non-overlaps take {total * 1e9:g} ns, not the period")
    return widths


def split(path=CLOCK):
    path = Path(path)
    if not path.is_file():
        raise ClockError(f"no clock file at {path}")
    return checked(parse(path.read_text()))


# EDGES
def edges(widths):
    """Each edge of the cycle with the CLK edge it hangs on and its delay after that edge, in seconds."""
    rise_to_phase1 = widths["early"] + widths["gap"]
    phase1_end = rise_to_phase1 + widths["phase1"]
    return [
        ("stage 2's switch opens (early edge of phase 2b)", "CLK rise", 0.0),
        ("phase 2b ends, stage 1's output switch opens", "CLK rise", widths["early"]),
        ("HOLDB falls, J2 off and stage 2 holds", "CLK rise", widths["early"] + widths["release"]),
        ("phase 1 starts", "CLK rise", rise_to_phase1),
        ("stage 1's switch opens (early edge of phase 1), HOLDB rises and J2 turns on", "CLK rise",
         phase1_end - widths["early"]),
        ("phase 1 ends, DOUT latched", "CLK rise", phase1_end),
        ("phase 2a starts, stage 2's switch and the copy switch close", "CLK rise", phase1_end + widths["gap"]),
        ("phase 2a ends, the copy switch opens", "CLK fall", 0.0),
        ("phase 2b starts, stage 1's output switch closes", "CLK fall", widths["gap"]),
    ]


def table(widths):
    lines = ["| edge | hangs on | delay (ns) |", "|---|---|---|"]
    lines += [f"| {name} | {clock} | {delay * 1e9:g} |" for name, clock, delay in edges(widths)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.clocking",
                                     description="Read the clock split and print its widths and edges.")
    parser.add_argument("path", type=Path, nargs="?", default=CLOCK)
    arguments = parser.parse_args(argv)
    try:
        widths = split(arguments.path)
    except ClockError as error:
        print(f"clocking: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{name} = {widths[name] * 1e9:g} ns" for name in NAMES))
    print(table(widths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
