import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.signal import welch

from sokbern.noise_map import Map, MapError, Tap, orbit

# ESTIMATOR
ITERATES = 2 ** 14 + 2
STARTS = tuple(0.1234 + 0.0517 * k for k in range(8))
SEGMENT = 32
BINS = range(1, 10)
FIGURES = ("b", "a_pos_ua", "a_neg_ua", "map_offset_na", "tap_next", "tap_decision_now_ua", "tap_decision_before_ua")


def span_db(samples):
    """Span in dB of bins 1 to 9 of a 32-point Hann Welch estimate, the record mean removed once and no
    per-segment detrending."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 * SEGMENT or not np.all(np.isfinite(samples)):
        raise MapError(f"a PSD needs a finite record of at least {4 * SEGMENT} samples, not {samples.shape}")
    _, density = welch(samples - samples.mean(), window="hann", nperseg=SEGMENT, noverlap=SEGMENT // 2,
                       detrend=False)
    return band_span(density)


def band_span(density):
    band = density[BINS.start:BINS.stop]
    if np.any(band <= 0):
        raise MapError("a bin of the PSD is zero")
    return float(10 * np.log10(band.max() / band.min()))


def records(chaotic, tap, start_share):
    """The raw iterate x[n+1] and the tap o[n] for n = 1 to 2^14 from one start."""
    x = orbit(chaotic, start_share * chaotic.a, ITERATES)
    return x[2:], tap.apply(chaotic, x)


def flatness(chaotic, tap, starts=STARTS):
    """Worst span over the starts, in A, for the tap and for the raw iterate."""
    tapped, raw = [], []
    for share in starts:
        x, o = records(chaotic, tap, share)
        tapped.append(span_db(o))
        raw.append(span_db(x))
    return max(tapped), max(raw)


# PARAMETERS
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_figures(path):
    """The map's figures from lines 'name = value', as the transfer bench prints them. Every other line of an
    ngspice log is left alone; a line of one of these names that does not hold one number fails."""
    path = Path(path)
    if not path.is_file():
        raise MapError(f"no file of map figures at {path}")
    found = {}
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
        head = text.split("=", 1)[0].strip().lower()
        if head not in FIGURES:
            continue
        match = LINE.match(text)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MapError(f"{path}:{number}: '{text.strip()}' does not give {head} as one finite number")
        if head in found and found[head] != value:
            raise MapError(f"{path}:{number}: {head} is given twice, as {found[head]:g} and {value:g}")
        found[head] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MapError(f"{path} lacks {', '.join(missing)}")
    return found


def from_figures(figures):
    chaotic = Map.from_figures(figures["b"], figures["a_pos_ua"], figures["a_neg_ua"], figures["map_offset_na"])
    return chaotic, Tap(figures["tap_next"], figures["tap_decision_now_ua"], figures["tap_decision_before_ua"])


def figures_from(arguments):
    given = {name: getattr(arguments, name) for name in FIGURES}
    if arguments.figures is not None:
        if any(value is not None for value in given.values()):
            raise MapError("give the map either as a file of figures or as options, not both")
        return read_figures(arguments.figures)
    if all(value is None for value in given.values()):
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MapError("no map given: pass --figures FILE or every option, or run as a post script with "
                           "SIGNOFF_DIR set")
        return read_figures(Path(folder) / "run.log")
    missing = [name for name, value in given.items() if value is None]
    if missing:
        raise MapError(f"missing {', '.join('--' + name.replace('_', '-') for name in missing)}")
    return given


def run(arguments):
    chaotic, tap = from_figures(figures_from(arguments))
    tapped, raw = flatness(chaotic, tap)
    print(f"psd_flatness_db = {tapped:.4f}")
    print(f"psd_raw_flatness_db = {raw:.4f}")
    return 0
