import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

CODES = 32
LINE = re.compile(r"^b_code_(\S*) = (.*)$", re.M)


class BenchError(ValueError):
    pass


def largest_gap(values, axis=-1):
    """The largest gap between neighbouring values once sorted, along axis."""
    values = np.asarray(values, dtype=float)
    if values.shape[axis] < 2:
        raise BenchError("a gap needs at least two values")
    return np.diff(np.sort(values, axis=axis), axis=axis).max(axis=axis)


def carry_dnl(values):
    """(B(16) - B(15))/LSB - 1 with LSB = (B(31) - B(0))/31, the locked trim_carry row's formula."""
    lsb = (values[31] - values[0]) / 31
    if lsb == 0:
        raise BenchError("B(31) equals B(0), so the array has no LSB")
    return (values[16] - values[15]) / lsb - 1


def read(text, codes=CODES):
    """B of every code from the bench's b_code_N lines; a code missing, repeated or unreadable fails."""
    found = {}
    for code, value in LINE.findall(text):
        if not code.isdigit() or int(code) >= codes:
            raise BenchError(f"b_code_{code} is no code of 0 to {codes - 1}")
        if int(code) in found:
            raise BenchError(f"b_code_{code} is printed twice")
        try:
            found[int(code)] = float(value)
        except ValueError:
            raise BenchError(f"b_code_{code} = {value} is no number") from None
        if not np.isfinite(found[int(code)]):
            raise BenchError(f"b_code_{code} = {value} is not finite")
    missing = [code for code in range(codes) if code not in found]
    if missing:
        raise BenchError(f"the bench printed no B for code {', '.join(map(str, missing))}")
    return [found[code] for code in range(codes)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokbern.array_bench",
                                     description="gap_max, the largest gap between neighbouring B values of all codes "
                                                 "sorted, from the array bench's log.")
    parser.add_argument("log", nargs="?", type=Path, help="the bench's output (default: $SIGNOFF_DIR/run.log)")
    arguments = parser.parse_args(argv)
    path = arguments.log
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.exit(1, "array bench: no log given and SIGNOFF_DIR is not set\n")
        path = Path(folder) / "run.log"
    try:
        values = read(path.read_text())
    except OSError as error:
        parser.exit(1, f"array bench: {error}\n")
    except BenchError as error:
        parser.exit(1, f"array bench: {path}: {error}\n")
    print(f"gap_max = {float(largest_gap(values)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
