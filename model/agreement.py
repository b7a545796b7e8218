from dataclasses import dataclass

import numpy as np

from . import timedomain
from .loop import Loop, LoopError

TAIL = 5


class NoAgreement(LoopError):
    def __init__(self, message, found=None):
        super().__init__(message)
        self.found = found


@dataclass
class Agreement:
    loop: Loop
    offset: float
    tail_mean: float
    band: float
    model_times: np.ndarray
    model_errors: np.ndarray
    model_settling: float
    run_settling: float

    @property
    def pct(self):
        return abs(self.model_settling - self.run_settling) / self.run_settling * 100

    @property
    def tail_missed(self):
        return abs(self.tail_mean - self.offset) > self.band


def compare(loop, offset, times, errors):
    """Model and run settling times after the run's own step, both read against the same equilibrium."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(errors) < TAIL + 2:
        raise NoAgreement(f"{len(errors)} comparisons are too few to compare")
    step = float(errors[0])
    model_times, model_errors = timedomain.phase_step(loop, step, len(errors), offset)
    tail_mean = float(np.mean(errors[-TAIL:]))
    band = 0.1 * abs(step - offset)
    result = Agreement(loop, offset, tail_mean, band, model_times, model_errors, 0.0, 0.0)
    try:
        result.model_settling = timedomain.settling_time(model_times, model_errors, step, equilibrium_s=offset)
        result.run_settling = timedomain.settling_time(times - times[0], errors, step, equilibrium_s=offset)
    except LoopError as error:
        raise NoAgreement(f"no settling time: {error}", result) from None
    if result.run_settling <= 0:
        raise NoAgreement("the run never left the settling band", result)
    return result


def tail_line(offset, tail_mean, band):
    line = (f"equilibrium: pump bench static offset {offset * 1e12:+.2f} ps, run's last {TAIL} comparisons "
            f"{tail_mean * 1e12:+.2f} ps")
    if abs(tail_mean - offset) > band:
        line += f", {abs(tail_mean - offset) * 1e12:.2f} ps apart, outside the {band * 1e12:.2f} ps band: a miss of the model"
    return line


def report(found, code, vtune):
    loop = found.loop
    print(f"model at code {code}, {vtune:.4f} V: Kvco {loop.kvco / 1e6:.1f} MHz/V, Icp {loop.icp * 1e6:.1f} uA, "
          f"R1 {loop.r1 / 1e3:.2f} kohm, C1 {loop.c1 * 1e12:.2f} pF, C2 {loop.c2 * 1e12:.3f} pF, "
          f"static offset {found.offset * 1e12:+.2f} ps")
    print(tail_line(found.offset, found.tail_mean, found.band))
    print(f"static_offset_ps = {found.offset * 1e12:.3f}")
    print(f"tail_error_ps = {found.tail_mean * 1e12:.3f}")
    print(f"settling_model_ns = {found.model_settling * 1e9:.2f}")
    print(f"settling_run_ns = {found.run_settling * 1e9:.2f}")
    print(f"agreement_pct = {found.pct:.1f}")


def run(loop, offset, times, errors, code, vtune):
    """Print the agreement of the model with a run, or why there is none; a run short of the band still gives
    its other figures, so no agreement is not an error here."""
    try:
        found = compare(loop, offset, times, errors)
    except NoAgreement as error:
        if error.found is not None:
            print(tail_line(offset, error.found.tail_mean, error.found.band))
            print(f"tail_error_ps = {error.found.tail_mean * 1e12:.3f}")
        print(f"static_offset_ps = {offset * 1e12:.3f}")
        print(f"no agreement_pct: {error}")
        return None
    report(found, code, vtune)
    return found
