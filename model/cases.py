from dataclasses import dataclass

import numpy as np

from .loop import Loop, LoopError, bandwidth_hz, crossover_hz, phase_margin_deg


@dataclass(frozen=True)
class Case:
    temp: float
    code: int
    vtune: float
    loop: Loop
    crossover_hz: float
    bandwidth_hz: float
    margin_deg: float


def case(temp, code, vtune, loop):
    return Case(temp, code, vtune, loop, crossover_hz(loop), bandwidth_hz(loop), phase_margin_deg(loop))


def lock_cases(surface, blocks, temps, f_target, n=32, f_ref=156.25e6):
    found = []
    for temp in temps:
        for code in surface.codes:
            vtune = surface.lock_point(code, f_target, temp)
            if vtune is None:
                continue
            icp, r1, c1, c2 = blocks.at(temp, vtune)
            loop = Loop(surface.gain(code, vtune, temp), icp, r1, c1,
                        c2 + surface.capacitance(vtune, temp), n, f_ref)
            found.append(case(temp, code, vtune, loop))
    return found


def summary(cases):
    cases = list(cases)
    if not cases:
        raise LoopError("no lock case to judge")
    bandwidth = np.array([item.bandwidth_hz for item in cases])
    crossover = np.array([item.crossover_hz for item in cases])
    margin = np.array([item.margin_deg for item in cases])
    if not (np.all(np.isfinite(bandwidth)) and np.all(np.isfinite(margin))):
        raise LoopError("a lock case has a bandwidth or margin that is not finite")
    return {
        "bw_min_mhz": bandwidth.min() / 1e6,
        "bw_max_mhz": bandwidth.max() / 1e6,
        "pm_min_deg": margin.min(),
        "crossover_min_mhz": crossover.min() / 1e6,
        "crossover_max_mhz": crossover.max() / 1e6,
    }
