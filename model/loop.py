from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    kvco: float
    icp: float
    r1: float
    c1: float
    c2: float
    n: int = 32
    f_ref: float = 156.25e6

    def __post_init__(self):
        for name in ("kvco", "icp", "r1", "c1", "c2", "n", "f_ref"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise LoopError(f"{name} must be positive and finite, got {value!r}")

    @property
    def zero_hz(self):
        return 1.0 / (2 * np.pi * self.r1 * self.c1)

    @property
    def pole_hz(self):
        return (self.c1 + self.c2) / (2 * np.pi * self.r1 * self.c1 * self.c2)


def impedance(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c_total = loop.c1 + loop.c2
    series = loop.r1 * loop.c1 * loop.c2 / c_total
    return (1 + s * loop.r1 * loop.c1) / (s * c_total * (1 + s * series))


# G(s) = Icp/(2 pi) . Z(s) . 2 pi Kvco/s . 1/N
def open_loop(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop.icp / (2 * np.pi) * impedance(loop, f) * 2 * np.pi * loop.kvco / (s * loop.n)


def closed_loop(loop, f):
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def _last_crossing(function, level, f_low=1e3, f_high=None, points=2000):
    f = np.logspace(np.log10(f_low), np.log10(f_high), points)
    above = np.abs(function(f)) >= level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    if len(index) == 0:
        raise LoopError(f"no crossing of {level:g} between {f_low:g} and {f_high:g} Hz")
    i = index[-1]
    return brentq(lambda x: abs(function(x)) - level, f[i], f[i + 1], xtol=1e-3, rtol=1e-12)


def bandwidth_hz(loop):
    return _last_crossing(lambda f: closed_loop(loop, f), 1 / np.sqrt(2), f_high=loop.f_ref)


def crossover_hz(loop):
    return _last_crossing(lambda f: open_loop(loop, f), 1.0, f_high=loop.f_ref)


def phase_margin_deg(loop):
    return 180.0 + np.degrees(np.angle(open_loop(loop, crossover_hz(loop))))
