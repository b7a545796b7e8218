import numpy as np

from .loop import Loop, LoopError


class Filter:
    def __init__(self, loop):
        period = 1.0 / loop.f_ref
        c_total = loop.c1 + loop.c2
        tau = loop.r1 * loop.c1 * loop.c2 / c_total
        self.period = period
        self.c2 = loop.c2
        self.c_total = c_total
        self.share = loop.c1 / c_total
        self.decay = np.exp(-period / tau)
        self.mean_decay = tau / period * (1 - self.decay)

    # the pump charge lands on C2 at once, then C1 and C2 share it through R1 for the period
    def advance(self, v1, v2, charge):
        v2 = v2 + charge / self.c2
        mean = (self.c_total - self.c2) / self.c_total * v1 + self.c2 / self.c_total * v2
        difference = v2 - v1
        average = mean + self.share * difference * self.mean_decay
        difference *= self.decay
        v2 = mean + self.share * difference
        v1 = v2 - difference
        return v1, v2, average


def pump_charge(icp, error, period, offset=0.0):
    # a tri-state PFD never holds the pump on for more than one period
    # the pump delivers no net charge where the error equals the loop's static offset
    return icp * max(-period, min(period, error - offset))


def phase_step(loop, step_s, cycles, offset_s=0.0):
    if not isinstance(loop, Loop):
        raise LoopError("phase_step needs a Loop")
    cycles = int(cycles)
    if cycles < 2:
        raise LoopError(f"phase_step needs at least two cycles, got {cycles}")
    if not np.isfinite(step_s) or step_s == 0:
        raise LoopError(f"phase step must be finite and non-zero, got {step_s!r}")
    if not np.isfinite(offset_s):
        raise LoopError(f"static offset must be finite, got {offset_s!r}")

    lpf = Filter(loop)
    period = lpf.period
    gain = loop.kvco * period * period / loop.n

    errors = np.empty(cycles)
    error = float(step_s)
    v1 = v2 = 0.0
    for k in range(cycles):
        errors[k] = error
        v1, v2, average = lpf.advance(v1, v2, pump_charge(loop.icp, error, period, offset_s))
        error -= gain * average
    return np.arange(cycles) * period, errors


def settling_time(times, errors, step_s, fraction=0.1, equilibrium_s=0.0):
    # the band is a fraction of the step from the equilibrium, and centred on it
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) < 2:
        raise LoopError(f"times and errors must be equal 1-D arrays of two or more, got {times.shape} and {errors.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise LoopError("times or errors hold a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise LoopError("times must rise")
    if not np.isfinite(equilibrium_s):
        raise LoopError(f"equilibrium must be finite, got {equilibrium_s!r}")
    if not np.isfinite(step_s) or step_s == equilibrium_s:
        raise LoopError(f"step must be finite and away from the equilibrium, got {step_s!r}")

    band = fraction * abs(step_s - equilibrium_s)
    errors = errors - equilibrium_s
    outside = np.flatnonzero(np.abs(errors) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(errors) - 1:
        raise LoopError(f"error still outside {band:.3g} s of {equilibrium_s:.3g} s at the last sample, "
                        f"{errors[-1] + equilibrium_s:.3g} s")

    # interpolate where |error| enters the band
    e0, e1 = abs(errors[last]), abs(errors[last + 1])
    t0, t1 = times[last], times[last + 1]
    return t0 + (e0 - band) / (e0 - e1) * (t1 - t0) - times[0]
