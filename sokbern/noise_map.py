import math
from dataclasses import dataclass

import numpy as np

# The breakpoint offset d is taken at the discriminator input, where the decision compares B x[n] with d. The
# transfer bench prints it referred to the map input, as map_offset_na, so d = B map_offset. Only in this frame is
# [d - A+, d + A-] the exact box of the map and the confinement margin of the architecture exact.


class MapError(ValueError):
    pass


class Escape(MapError):
    pass


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MapError(f"{name} = {value!r} is not a finite number")
    return float(value)


@dataclass(frozen=True)
class Map:
    b: float
    a_pos: float
    a_neg: float
    offset: float = 0.0

    def __post_init__(self):
        for name in ("b", "a_pos", "a_neg", "offset"):
            finite(name, getattr(self, name))
        if self.b <= 1:
            raise MapError(f"B = {self.b:g} is at or below 1: the map is not chaotic")
        if self.a_pos <= 0 or self.a_neg <= 0:
            raise MapError(f"branch constants A+ = {self.a_pos:g} uA and A- = {self.a_neg:g} uA must be positive")

    @classmethod
    def from_figures(cls, b, a_pos_ua, a_neg_ua, map_offset_na):
        b = finite("b", b)
        return cls(b, finite("a_pos_ua", a_pos_ua), finite("a_neg_ua", a_neg_ua),
                   b * finite("map_offset_na", map_offset_na) * 1e-3)

    @property
    def a(self):
        return (self.a_pos + self.a_neg) / 2

    @property
    def box(self):
        return self.offset - self.a_pos, self.offset + self.a_neg

    def decision(self, x):
        return 1 if self.b * x > self.offset else -1

    def step(self, x):
        return self.b * x - self.a_pos if self.b * x > self.offset else self.b * x + self.a_neg


def margin(chaotic):
    """The confinement margin of the architecture's transfer bench, in uA: the smaller room left at the top and at
    the bottom of the box."""
    b, a_pos, a_neg, d = chaotic.b, chaotic.a_pos, chaotic.a_neg, chaotic.offset
    return min(a_pos - (b - 1) * (d + a_neg), a_neg - (b - 1) * (a_pos - d))


def margin_pct(chaotic):
    return margin(chaotic) / chaotic.a * 100


def orbit(chaotic, start, count):
    """count iterates from start, x[0] = start. An orbit that leaves the box raises Escape; it is never clipped."""
    if count < 1:
        raise MapError(f"an orbit needs at least one iterate, not {count}")
    low, high = chaotic.box
    b, a_pos, a_neg, d = chaotic.b, chaotic.a_pos, chaotic.a_neg, chaotic.offset
    values = [finite("start", start)]
    x = values[0]
    for index in range(count):
        if not low <= x <= high:
            raise Escape(f"iterate {index} = {x:.6g} uA left the box [{low:.6g}, {high:.6g}] uA at B = {b:g}, "
                         f"A+ = {a_pos:g} uA, A- = {a_neg:g} uA, d = {d:g} uA (margin {margin(chaotic):.4g} uA)")
        if index == count - 1:
            break
        x = b * x - a_pos if b * x > d else b * x + a_neg
        values.append(x)
    return np.array(values)


def decisions(chaotic, x):
    return np.where(chaotic.b * np.asarray(x) > chaotic.offset, 1.0, -1.0)


# TAP
@dataclass(frozen=True)
class Tap:
    """o[n] = next x[n+1] + decision_now D[n] + decision_before D[n-1], with D as decisions() gives it, +1 where the
    iterate took the upper branch. These are the three weights that the macro draws: the copy on stage 1's memory
    gate and the sources steered by the decision of this cycle and of the cycle before."""
    next: float
    decision_now: float
    decision_before: float

    def __post_init__(self):
        for name in ("next", "decision_now", "decision_before"):
            finite(f"tap {name}", getattr(self, name))
        if self.next == 0:
            raise MapError("the tap's x[n+1] weight is zero")

    @classmethod
    def from_gains(cls, g1, g2, b, a, scale=0.25):
        for name, value in (("g1", g1), ("g2", g2), ("b", b), ("a", a), ("scale", scale)):
            finite(name, value)
        if b <= 1:
            raise MapError(f"the tap's B = {b:g} is at or below 1: the map is not chaotic")
        # A negative A would swap the sign of D and with it both steered sources.
        if a <= 0:
            raise MapError(f"the tap's A = {a:g} must be positive")
        # s (x[n+1] - g1 x[n] - g2 x[n-1]) with x[n] = (x[n+1] + A D[n]) / B and x[n-1] = (x[n] + A D[n-1]) / B.
        # A carries the unit of the decision weights.
        now = g1 / b + g2 / b ** 2
        return cls(scale * (1 - now), -scale * now * a, -scale * g2 * a / b)

    def gains(self, b, a):
        """g1 and g2 back from the weights; s = next - decision_now / A."""
        scale = self.next - self.decision_now / a
        g2 = -self.decision_before * b / (a * scale)
        return -self.decision_now * b / (a * scale) - g2 / b, g2

    def output(self, sampled, decision, previous):
        return self.next * sampled + self.decision_now * decision + self.decision_before * previous

    def apply(self, chaotic, x):
        """o[n] for n = 1 to len(x) - 2."""
        x = np.asarray(x)
        signs = decisions(chaotic, x[:-1])
        return self.next * x[2:] + self.decision_now * signs[1:] + self.decision_before * signs[:-1]


def fit(x):
    """g1 and g2 of the least-squares second-order predictor of x[n+1] from x[n] and x[n-1] (Yule-Walker)."""
    x = np.asarray(x, dtype=float)
    x = x - x.mean()
    lags = [float(np.dot(x[:len(x) - lag], x[lag:])) / len(x) for lag in range(3)]
    matrix = np.array([[lags[0], lags[1]], [lags[1], lags[0]]])
    g1, g2 = np.linalg.solve(matrix, [lags[1], lags[2]])
    return float(g1), float(g2)


# MACRO
RUN_LIMIT = 12
RESEED_SHARE = 1 / 3


@dataclass(frozen=True)
class Cycle:
    held: float
    decision: int
    sampled: float
    iout: float
    reseed: bool
    run: int


def macro(maps, tap, start, clip, dout=1, limit=RUN_LIMIT, reseed=None, run=0):
    """The closed loop of the macro, one Cycle per map in maps (a map per clock, so a trim step is a change of map).
    Stage 1 gives out no more than its bias, so every sample is clipped to plus and minus clip. The counter on DOUT
    counts equal decisions of the closed loop; once it holds limit, stage 1 samples reseed for one cycle and the
    counter restarts. dout is the decision latched before the first cycle and run the counter's state then; the
    counter is held at zero while the loop is open, so a preloaded loop starts from run = 0."""
    x = finite("start", start)
    clip = finite("clip", clip)
    cycles = []
    for chaotic in maps:
        level = chaotic.a * RESEED_SHARE if reseed is None else reseed
        decision = chaotic.decision(x)
        if run >= limit:
            sampled, run, restarted = level, 0, True
        else:
            sampled = min(max(chaotic.step(x), -clip), clip)
            run, restarted = (run + 1 if decision == dout else 1), False
        cycles.append(Cycle(x, decision, sampled, tap.output(sampled, decision, dout), restarted, run))
        x, dout = sampled, decision
    return cycles


def longest_run(chaotic, x):
    signs = decisions(chaotic, x)
    edges = np.flatnonzero(np.diff(signs) != 0)
    bounds = np.concatenate(([-1], edges, [len(signs) - 1]))
    return int(np.max(np.diff(bounds)))
