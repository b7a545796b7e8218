import numpy as np


class MeasureError(Exception):
    pass


def _window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or signal holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    keep = np.ones(t.shape, dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    return t[keep], v[keep]


def crossings(t, v, level, edge="rise", start=None, stop=None):
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    t, v = _window(t, v, start, stop)
    above = v >= level
    before, after = above[:-1], above[1:]
    if edge == "rise":
        index = np.flatnonzero(~before & after)
    elif edge == "fall":
        index = np.flatnonzero(before & ~after)
    else:
        index = np.flatnonzero(before != after)
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _need(times, count, what):
    if len(times) < count:
        raise MeasureError(f"{what}: found {len(times)} edges, need at least {count}")


def period(t, v, level, edge="rise", start=None, stop=None):
    times = crossings(t, v, level, edge, start, stop)
    _need(times, 2, "period")
    return (times[-1] - times[0]) / (len(times) - 1)


def frequency(t, v, level, edge="rise", start=None, stop=None):
    return 1.0 / period(t, v, level, edge, start, stop)


def differential(positive, negative):
    return np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)


def _nearest(edges, targets):
    return edges[np.abs(edges[None, :] - targets[:, None]).argmin(axis=1)]


def _wrap(delay, cycle):
    return delay - cycle * np.round(delay / cycle)


def iq_phase_deg(t, i, q, level=0.0, start=None, stop=None):
    i_edges = crossings(t, i, level, "rise", start, stop)
    q_edges = crossings(t, q, level, "rise", start, stop)
    _need(i_edges, 3, "I/Q phase, I")
    _need(q_edges, 3, "I/Q phase, Q")
    cycle = (i_edges[-1] - i_edges[0]) / (len(i_edges) - 1)

    # pair each inner I edge with the nearest Q edge, so no pair reaches past the window
    inner = i_edges[1:-1]
    delays = _wrap(_nearest(q_edges, inner) - inner, cycle)
    return float(np.mean(delays) / cycle * 360.0)


def quadrature_error_deg(phase_deg):
    # signed against I leading Q, so the opposite order fails instead of reading as a small error
    if not np.isfinite(phase_deg):
        raise MeasureError(f"I/Q phase is {phase_deg}")
    if not 0.0 < phase_deg < 180.0:
        raise MeasureError(f"Q leads I (I-to-Q phase {phase_deg:+.2f} deg); I must lead Q")
    return float(phase_deg - 90.0)


def _reference_periods(edges):
    # each reference edge owns the time from halfway after the previous edge to halfway before the next
    middle = (edges[1:] + edges[:-1]) / 2
    first = edges[0] - (edges[1] - edges[0]) / 2
    last = edges[-1] + (edges[-1] - edges[-2]) / 2
    return np.concatenate(([first], middle)), np.concatenate((middle, [last]))


def pfd_errors(t, ref, div, level, start=None, stop=None):
    ref_edges = crossings(t, ref, level, "rise", start, stop)
    div_edges = crossings(t, div, level, "rise", start, stop)
    _need(ref_edges, 2, "PFD error, ref_clk")
    _need(div_edges, 1, "PFD error, div_clk")

    # exactly one divider edge in each reference period
    lower, upper = _reference_periods(ref_edges)
    first = np.searchsorted(div_edges, lower, "left")
    counts = np.searchsorted(div_edges, upper, "left") - first
    wrong = np.flatnonzero(counts != 1)
    if len(wrong):
        index = wrong[0]
        found = "no div_clk edge" if counts[index] == 0 else f"{counts[index]} div_clk edges"
        raise MeasureError(f"PFD error: {found} in the reference period at {ref_edges[index]:.4e} s, "
                           "expected exactly one (wrong divide ratio or a missing edge)")
    return ref_edges, div_edges[first] - ref_edges


def oscillator_cycles(t, tank, div, div_level, tank_level=0.0, start=None, stop=None):
    div_edges = crossings(t, div, div_level, "rise", start, stop)
    tank_edges = crossings(t, tank, tank_level, "rise", start, stop)
    _need(div_edges, 2, "oscillator cycles, div_clk")
    _need(tank_edges, 1, "oscillator cycles, tank")
    return div_edges[:-1], np.diff(np.searchsorted(tank_edges, div_edges, "left"))


def worst(values, key=abs, largest=True):
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasureError("worst of nothing")
    for where, value in items:
        if value is None or not np.isfinite(value):
            raise MeasureError(f"value at {where!r} is {value}")
    pick = max if largest else min
    where, value = pick(items, key=lambda item: key(item[1]))
    return value, where
