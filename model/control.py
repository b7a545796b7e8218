import math
from dataclasses import dataclass

import numpy as np

from .loop import LoopError

# lock detector and drift rules of pll_ctrl
WINDOW_CYCLES = 256
LOCK_WINDOWS = 4
RELOCK_WINDOWS = 8
PULSE_LIMIT = 1e-9
HOLD_OFF = 2e-6
CODE_FIRST, CODE_LAST = 0, 15

# every UP and DN pulse also carries the PFD's reset delay, so the lock check adds
# the upper end of its 100 to 200 ps to the phase error
RESET_PULSE = 200e-12

# the bank search takes the code nearest the target at vmid, as the logic's four
# successive-approximation trials and its final pair do, and charges their time
SEARCH_TRIALS = 6
SEARCH_SETTLE = 32
SEARCH_WINDOW = 1024


@dataclass
class Blocks:
    temps: np.ndarray
    vtunes: np.ndarray
    icp: np.ndarray
    r1: np.ndarray
    c1: np.ndarray
    c2: np.ndarray

    def at(self, temp, vtune):
        t = np.clip(temp, self.temps[0], self.temps[-1])
        icp = np.interp(t, self.temps, [np.interp(vtune, self.vtunes, row) for row in self.icp])
        return (icp, np.interp(t, self.temps, self.r1), np.interp(t, self.temps, self.c1),
                np.interp(t, self.temps, self.c2))


@dataclass
class Comparators:
    hi_rise: float
    hi_fall: float
    lo_fall: float
    lo_rise: float

    def __post_init__(self):
        if not (self.lo_rise <= self.lo_fall < self.hi_fall <= self.hi_rise):
            raise LoopError(f"comparator thresholds out of order: {self}")


class Pll:
    def __init__(self, surface, blocks, comparators, vmid, n=32, f_ref=156.25e6):
        self.surface = surface
        self.blocks = blocks
        self.comparators = comparators
        self.vmid = vmid
        self.n = n
        self.period = 1.0 / f_ref
        self.f_target = n * f_ref

        self.cycle = 0
        self.code = None
        self.v1 = self.v2 = vmid
        self.error = 0.0
        self.closed = False
        self.locked = False
        self.good_windows = 0
        self.windows_open = 0
        self.hold_until = 0.0
        self.comp_hi = self.comp_lo = False
        self.drops = 0
        self.steps = 0
        self.searches = 0
        self.lock_cycle = None
        self.offset = 0.0
        self.step_cycles = []

    def search(self, temp):
        self.closed = False
        self.locked = False
        self.v1 = self.v2 = self.vmid
        f = [self.surface.frequency(code, self.vmid, temp) for code in self.surface.codes]
        self.code = self.surface.codes[int(np.argmin(np.abs(np.array(f) - self.f_target)))]
        self.cycle += SEARCH_TRIALS * (SEARCH_WINDOW + SEARCH_SETTLE)
        self.searches += 1

    # ref_lost clears lock, opens the loop and parks vtune at vmid until the reference returns
    def lose_reference(self, cycles):
        self.closed = self.locked = False
        self.v1 = self.v2 = self.vmid
        self.good_windows = 0
        self.cycle += int(cycles)

    def close(self, error):
        self.closed = True
        self.locked = False
        self.error = error
        self.good_windows = 0
        self.windows_open = 0

    def settle_in_lock(self, code, temp):
        vtune = self.surface.lock_point(code, self.f_target, temp)
        if vtune is None:
            raise LoopError(f"code {code} cannot hold {self.f_target:g} Hz at {temp} C")
        self.code = code
        self.v1 = self.v2 = vtune
        self.error = 0.0
        self.closed = self.locked = True
        self.comp_hi = self.comp_lo = False

    # lock at any vtune by moving the target, so that a drift step can start at a comparator threshold
    def settle_at(self, code, vtune, temp):
        self.code = code
        self.offset = self.surface.frequency(code, vtune, temp) - self.f_target
        self.v1 = self.v2 = vtune
        self.error = 0.0
        self.closed = self.locked = True

    def step(self, direction):
        code = self.code + direction
        if not CODE_FIRST <= code <= CODE_LAST:
            raise LoopError(f"no bank code {code}")
        self.surface.index(code)
        self.code = code
        self.steps += 1
        self.hold_until = self.cycle * self.period + HOLD_OFF

    def run(self, temps, record=False):
        temps = np.asarray(temps, dtype=float)
        if temps.ndim != 1 or len(temps) == 0:
            raise LoopError("run needs one temperature a reference cycle")
        if not np.all(np.isfinite(temps)):
            raise LoopError("temperature profile holds a value that is not finite")

        period, n = self.period, self.n
        surface, comparators = self.surface, self.comparators
        grid0 = surface.grid[0]
        inverse_step = 1.0 / (surface.grid[1] - surface.grid[0])
        last = len(surface.grid) - 2
        v1, v2, error, code = self.v1, self.v2, self.error, self.code
        errors = np.empty(len(temps)) if record else None
        vtunes = np.empty(len(temps)) if record else None
        window_start = error
        window_pulse = 0.0
        refresh = True

        for k in range(len(temps)):
            position = self.cycle % WINDOW_CYCLES
            if refresh or position == 0:
                temp = temps[k]
                segment, weight = surface.bracket(temp)
                c = surface.index(code)
                f_row = ((1 - weight) * surface.f_grid[segment, c] + weight * surface.f_grid[segment + 1, c]
                         - self.offset).tolist()
                c_row = ((1 - weight) * surface.c_grid[segment] + weight * surface.c_grid[segment + 1]).tolist()
                icp, r1, c1, c2_fixed = self.blocks.at(temp, v2)
                refresh = False

            # pump charge onto C2, then C1 and C2 share it through R1
            x = (v2 - grid0) * inverse_step
            i = min(max(int(x), 0), last)
            c2 = c2_fixed + c_row[i] + (x - i) * (c_row[i + 1] - c_row[i])
            if self.closed:
                v2 += icp * max(-period, min(period, error)) / c2
            c_total = c1 + c2
            tau = r1 * c1 * c2 / c_total
            decay = math.exp(-period / tau)
            share = c1 / c_total
            mean = share * v1 + (1 - share) * v2
            difference = v2 - v1
            average = mean + share * difference * tau / period * (1 - decay)
            difference *= decay
            v2 = mean + share * difference
            v1 = v2 - difference

            x = (average - grid0) * inverse_step
            i = min(max(int(x), 0), last)
            f = f_row[i] + (x - i) * (f_row[i + 1] - f_row[i])
            if record:
                errors[k] = error
                vtunes[k] = v2
            error += n / f - period
            self.cycle += 1

            # lock detector
            pulse = abs(error) + RESET_PULSE
            if pulse > window_pulse:
                window_pulse = pulse
            if self.locked and pulse > PULSE_LIMIT:
                self.locked = False
                self.drops += 1
                self.good_windows = 0
            if position == WINDOW_CYCLES - 1:
                difference_count = math.floor(-error / period) - math.floor(-window_start / period)
                good = abs(difference_count) <= 1 and window_pulse <= PULSE_LIMIT
                if self.locked and abs(difference_count) >= 2:
                    self.locked = False
                    self.drops += 1
                    self.good_windows = 0
                elif self.closed and not self.locked:
                    self.good_windows = self.good_windows + 1 if good else 0
                    self.windows_open += 1
                    if self.good_windows >= LOCK_WINDOWS:
                        self.locked = True
                        if self.lock_cycle is None:
                            self.lock_cycle = self.cycle
                    elif self.windows_open >= RELOCK_WINDOWS and self.good_windows == 0:
                        self.v1, self.v2, self.error = v1, v2, error
                        self.search(temp)
                        self.close(0.5 * period)
                        v1, v2, error, code = self.v1, self.v2, self.error, self.code
                        refresh = True
                window_start = error
                window_pulse = 0.0

            # comparators with hysteresis, drift steps only in lock
            if v2 > comparators.hi_rise:
                self.comp_hi = True
            elif v2 < comparators.hi_fall:
                self.comp_hi = False
            if v2 < comparators.lo_rise:
                self.comp_lo = True
            elif v2 > comparators.lo_fall:
                self.comp_lo = False
            now = self.cycle * period
            if self.locked and now >= self.hold_until:
                if self.comp_hi and code > CODE_FIRST:
                    code -= 1
                elif self.comp_lo and code < CODE_LAST:
                    code += 1
                else:
                    continue
                self.code = code
                self.steps += 1
                self.step_cycles.append(k)
                self.hold_until = now + HOLD_OFF
                refresh = True

        self.v1, self.v2, self.error, self.code = v1, v2, error, code
        if record:
            return errors, vtunes
        return None
