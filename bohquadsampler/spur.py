import math

import numpy as np


class SpurError(Exception):
    pass


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise SpurError(f"time and signal differ in shape ({t.shape} against {v.shape})")
    if len(t) < 3:
        raise SpurError(f"{len(t)} samples, too few to measure")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpurError("time or signal holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise SpurError("time does not rise monotonically")
    return t, v


def _periods(periods):
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise SpurError(f"period count must be a whole number of at least one, not {periods!r}")
    return int(periods)


def _window(t, v, start, stop):
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise SpurError(f"window {start:.6e} to {stop:.6e} s is not inside the record "
                        f"({t[0]:.6e} to {t[-1]:.6e} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return times, values


def _integral(times, values):
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def phasor(t, v, frequency, periods, stop=None):
    # complex amplitude over whole periods ending at stop, in phase with the window's start; the line from the
    # first to the last value is taken off first, so that a slow drift of the filter does not read as a tone
    t, v = _series(t, v)
    periods = _periods(periods)
    if not frequency > 0:
        raise SpurError(f"frequency must be positive, not {frequency!r}")
    stop = t[-1] if stop is None else stop
    start = stop - periods / frequency
    times, values = _window(t, v, start, stop)

    span = stop - start
    values = values - (values[0] + (values[-1] - values[0]) * (times - start) / span)
    phase = 2 * math.pi * frequency * (times - start)
    # the trapezoid rule on the simulator's own steps, which crowd at the pump's edges
    in_phase = 2 / span * _integral(times, values * np.cos(phase))
    quadrature = 2 / span * _integral(times, values * np.sin(phase))
    return complex(in_phase, quadrature)


def phasor_at(skews, phasors, skew):
    # straight line through the two runs, in the complex plane, since the tone's phase turns with the charge
    skews = np.asarray(skews, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if skews.shape != (2,) or phasors.shape != (2,):
        raise SpurError("the tone between runs needs exactly two runs, each with a skew and a phasor")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(phasors)) and math.isfinite(skew)):
        raise SpurError("a skew or a phasor is not finite")
    if skews[0] == skews[1]:
        raise SpurError(f"two runs at the same skew {skews[0]:.4e} s")
    weight = (skew - skews[0]) / (skews[1] - skews[0])
    return complex(phasors[0] + weight * (phasors[1] - phasors[0]))


def charge_per_cycle(t, current, period, cycles, stop=None):
    t, current = _series(t, current)
    cycles = _periods(cycles)
    if not period > 0:
        raise SpurError(f"period must be positive, not {period!r}")
    stop = t[-1] if stop is None else stop
    times, values = _window(t, current, stop - cycles * period, stop)
    return _integral(times, values) / cycles


def zero_charge_skew(skews, charges):
    # secant through the two runs nearest to zero charge; the charge rises as the reference leads
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or len(skews) < 2:
        raise SpurError("the search needs at least two runs, each with a skew and a charge")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise SpurError("a skew or a charge is not finite")
    nearest = np.argsort(np.abs(charges))[:2]
    (s0, s1), (q0, q1) = skews[nearest], charges[nearest]
    if s0 == s1:
        raise SpurError(f"two runs at the same skew {s0:.4e} s")
    slope = (q1 - q0) / (s1 - s0)
    if not slope > 0:
        raise SpurError(f"charge falls as the reference leads ({slope:.4e} C/s); the pump or the PFD is inverted")
    return s0 - q0 / slope, slope


def charge_at(skews, charges, skew):
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or len(skews) < 2:
        raise SpurError("needs at least two runs, each with a skew and a charge")
    nearest = np.argsort(np.abs(skews - skew))[:2]
    (s0, s1), (q0, q1) = skews[nearest], charges[nearest]
    if s0 == s1:
        raise SpurError(f"two runs at the same skew {s0:.4e} s")
    return q0 + (skew - s0) * (q1 - q0) / (s1 - s0)


def worst_mismatch_pct(vtune, up, down, low, high):
    # signed, the largest magnitude of 200 (up - dn) / (up + dn) over the window
    vtune, up = _series(vtune, up)
    _, down = _series(vtune, down)
    if not low < high:
        raise SpurError(f"window {low} to {high} V is empty")
    if vtune[0] > low or vtune[-1] < high:
        raise SpurError(f"sweep {vtune[0]:.4f} to {vtune[-1]:.4f} V does not cover {low:.4f} to {high:.4f} V")
    if np.any(up <= 0) or np.any(down <= 0):
        raise SpurError("a pump current is not positive")
    inside = (vtune > low) & (vtune < high)
    points = np.concatenate([[low], vtune[inside], [high]])
    mismatch = 200 * (np.interp(points, vtune, up) - np.interp(points, vtune, down)) / (
        np.interp(points, vtune, up) + np.interp(points, vtune, down))
    return float(mismatch[np.argmax(np.abs(mismatch))])


def spur_dbc(ripple_v, kvco_hz_per_v, f_ref):
    # narrow-band FM: each sideband is beta / 2 of the carrier
    if not ripple_v > 0:
        raise SpurError(f"ripple must be positive, not {ripple_v!r}")
    if not kvco_hz_per_v > 0:
        raise SpurError(f"Kvco must be positive, not {kvco_hz_per_v!r}")
    if not f_ref > 0:
        raise SpurError(f"reference frequency must be positive, not {f_ref!r}")
    beta = kvco_hz_per_v * ripple_v / f_ref
    if beta > 0.2:
        raise SpurError(f"modulation index {beta:.3f} is too large for the narrow-band form")
    return 20 * math.log10(beta / 2)
