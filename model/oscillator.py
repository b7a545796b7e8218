import numpy as np
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator

from .loop import LoopError

GRID_STEP = 0.002


class Surface:
    def __init__(self, temps, codes, vtunes, f_hz, kvco, cvar_f, window):
        self.temps = np.asarray(temps, dtype=float)
        self.codes = [int(code) for code in codes]
        self.vtunes = np.asarray(vtunes, dtype=float)
        f_hz = np.asarray(f_hz, dtype=float)
        kvco = np.asarray(kvco, dtype=float)
        cvar_f = np.asarray(cvar_f, dtype=float)
        shape = (len(self.temps), len(self.codes), len(self.vtunes))
        if f_hz.shape != shape or kvco.shape != shape:
            raise LoopError(f"surface needs f and Kvco of shape {shape}, got {f_hz.shape} and {kvco.shape}")
        if cvar_f.shape != (len(self.temps), len(self.vtunes)):
            raise LoopError(f"vtune capacitance needs shape {shape[::2]}, got {cvar_f.shape}")
        if np.any(np.diff(self.temps) <= 0) or np.any(np.diff(self.vtunes) <= 0):
            raise LoopError("temperatures and vtune points must rise")
        if not (np.all(np.isfinite(f_hz)) and np.all(f_hz > 0) and np.all(np.isfinite(kvco))):
            raise LoopError("surface holds a frequency or gain that is not finite and positive")
        if np.any(kvco <= 0):
            raise LoopError("Kvco must be positive at every point, because frequency rises with vtune")
        self.f_hz, self.kvco, self.cvar_f = f_hz, kvco, cvar_f
        self.window = window

        # hermite through f and Kvco at each point, straight beyond the ends
        self.grid = np.arange(window[0] - 0.25 * (window[1] - window[0]),
                              window[1] + 0.25 * (window[1] - window[0]) + GRID_STEP / 2, GRID_STEP)
        self.f_grid = np.empty((len(self.temps), len(self.codes), len(self.grid)))
        for t in range(len(self.temps)):
            for c in range(len(self.codes)):
                self.f_grid[t, c] = self._hermite(f_hz[t, c], kvco[t, c])
        self.c_grid = np.array([PchipInterpolator(self.vtunes, row, extrapolate=False)(
            np.clip(self.grid, self.vtunes[0], self.vtunes[-1])) for row in cvar_f])

    def _hermite(self, f, slope):
        inside = CubicHermiteSpline(self.vtunes, f, slope)
        v = self.grid
        out = inside(np.clip(v, self.vtunes[0], self.vtunes[-1]))
        low, high = v < self.vtunes[0], v > self.vtunes[-1]
        out[low] = f[0] + slope[0] * (v[low] - self.vtunes[0])
        out[high] = f[-1] + slope[-1] * (v[high] - self.vtunes[-1])
        return out

    def index(self, code):
        if code not in self.codes:
            raise LoopError(f"bank code {code} was not measured (measured {self.codes})")
        return self.codes.index(code)

    def bracket(self, temp):
        if temp < self.temps[0] - 1e-9 or temp > self.temps[-1] + 1e-9:
            raise LoopError(f"temperature {temp} C is outside the measured {self.temps[0]} to {self.temps[-1]} C")
        segment = min(max(np.searchsorted(self.temps, temp) - 1, 0), len(self.temps) - 2)
        weight = (temp - self.temps[segment]) / (self.temps[segment + 1] - self.temps[segment])
        return segment, weight

    def frequency(self, code, vtune, temp):
        segment, weight = self.bracket(temp)
        c = self.index(code)
        row = (1 - weight) * self.f_grid[segment, c] + weight * self.f_grid[segment + 1, c]
        return np.interp(vtune, self.grid, row)

    def capacitance(self, vtune, temp):
        segment, weight = self.bracket(temp)
        row = (1 - weight) * self.c_grid[segment] + weight * self.c_grid[segment + 1]
        return np.interp(vtune, self.grid, row)

    def gain(self, code, vtune, temp, dv=1e-3):
        return (self.frequency(code, vtune + dv, temp) - self.frequency(code, vtune - dv, temp)) / (2 * dv)

    def lock_point(self, code, f_target, temp):
        # None when the code cannot hold the target inside the window
        v = np.linspace(*self.window, 401)
        f = self.frequency(code, v, temp)
        if not f[0] <= f_target <= f[-1]:
            return None
        return float(np.interp(f_target, f, v))

    def holding_codes(self, f_target, temp):
        return [code for code in self.codes if self.lock_point(code, f_target, temp) is not None]
