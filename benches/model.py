#!/usr/bin/env python3
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohquadsampler import spice, tank
from bohquadsampler.spice import SpiceError
from model import cases, control, parameters
from model.loop import LoopError
from model.oscillator import Surface
from model.parameters import ParameterError

F_TARGET = 5.0e9
N = 32
F_REF = 156.25e6
TEMPS = (-40.0, 27.0, 125.0)
WINDOW = (0.30, 0.70)
POINTS = (0.30, 0.40, 0.50, 0.60, 0.70)
RAMP_SECONDS = 10e-3
DRIFT_RUN = 4e-6
DRIFT_READ = 2e-6
REF_LOST = 20e-6
ACQUIRE_LIMIT = 100e-6
TEMP_STEP = 5.0
# The bank's lumped points and the deciding lock points' Kvco pairs run at 50 steps a cycle. Pairs at 50 read
# Kvco 2 to 7 % off pairs at 100 at the lock points of tt and fast, so the deciding pairs carry that error.
STEPS = 50


class ModelBenchError(Exception):
    pass


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def label(temp):
    return f"{temp:g}".replace("-", "m")


def check_bank(temp, known):
    codes = sorted(known)
    f_hz = [known[code] for code in codes]
    if any(later >= earlier for earlier, later in zip(f_hz, f_hz[1:])):
        listed = ", ".join(f"{code}: {known[code] / 1e9:.4f}" for code in codes)
        raise ModelBenchError(f"bank frequency at vmid does not fall with the code at {temp:g} C ({listed} GHz)")


def bank_at_middle(setting, temp, vmid, known):
    # frequency falls as the code rises
    below, above = -1, 16
    for code, f_hz in known.items():
        if f_hz >= F_TARGET:
            below = max(below, code)
        else:
            above = min(above, code)
    while above - below > 1:
        code = (below + above) // 2
        known[code] = tank.points(setting, [(code, vmid)], temp=temp, loads="lumped", steps_per_cycle=STEPS,
                                  name=f"model_bank_{label(temp)}_{code}")[0].f_hz
        if known[code] >= F_TARGET:
            below = code
        else:
            above = code
    return min(known, key=lambda code: abs(known[code] - F_TARGET))


def add_codes(setting, temp, vmid, known, codes, name):
    missing = sorted(code for code in codes if code not in known and 0 <= code <= 15)
    if missing:
        found = tank.points(setting, [(code, vmid) for code in missing], temp=temp, loads="lumped",
                            steps_per_cycle=STEPS, name=f"{name}_{label(temp)}")
        known.update({point.code: point.f_hz for point in found})


def tuning_curve(vtunes, f_hz):
    # Kvco is the slope of the quartic through the five points. Against pairs 10 mV either side it reads within
    # 1 % inside the window and within 5 % at its ends (model bench, real loads, every corner), and the lock
    # points that set the rows take their own pairs.
    scale = 1.0 / np.ptp(vtunes)
    coefficients = np.polyfit((vtunes - vtunes[0]) * scale, f_hz, len(vtunes) - 1)
    return f_hz, np.polyval(np.polyder(coefficients), (vtunes - vtunes[0]) * scale) * scale


def measure_tank(setting, vtunes, vmid):
    # In lock Kvco follows vtune and not the code, so only the code nearest the target at vmid is run at five
    # points, with real loads, and the other codes take its curve scaled by their ratio at vmid. The bank's
    # ratios and the code search take lumped loads, whose offset from the real ones cancels in a ratio.
    reference, bank, curves, cvar = {}, {}, {}, {}

    # Each lumped-load point takes its load from the amplitude of the point run before it at the same
    # temperature, so the order of the runs below is kept.
    for temp in TEMPS:
        bank[temp] = {}
        reference[temp] = bank_at_middle(setting, temp, vmid, bank[temp])
        add_codes(setting, temp, vmid, bank[temp], range(reference[temp] - 2, reference[temp] + 3), "model_bank_near")
        found = tank.points(setting, [(reference[temp], v) for v in vtunes], temp=temp, loads="real",
                            name=f"model_kvco_{label(temp)}")
        curves[temp] = tuning_curve(vtunes, np.array([point.f_hz for point in found]))
        if np.any(curves[temp][1] <= 0):
            raise ModelBenchError(f"Kvco not positive at {temp} C: {curves[temp][1]}")
        cvar[temp] = np.asarray(tank.vtune_capacitance(setting, reference[temp], vtunes, temp=temp,
                                                       name=f"model_cvtune_{label(temp)}"), dtype=float)

    codes = sorted(set.union(*(set(bank[temp]) for temp in TEMPS)) &
                   set(range(min(reference.values()) - 2, max(reference.values()) + 3)))
    for temp in TEMPS:
        add_codes(setting, temp, vmid, bank[temp], codes, "model_bank_all")
        check_bank(temp, bank[temp])

    f, kvco = {}, {}
    for temp in TEMPS:
        for code in codes:
            ratio = bank[temp][code] / bank[temp][reference[temp]]
            f[temp, code] = ratio * curves[temp][0]
            kvco[temp, code] = ratio * curves[temp][1]
    return codes, reference, f, kvco, cvar


@dataclass
class Measured:
    vtunes: np.ndarray
    pumps: dict
    filters: dict
    thresholds: parameters.Thresholds
    codes: list
    reference: dict
    f: dict
    kvco: dict
    cvar: dict
    pump_gain: float


def measure_all(setting):
    vdd = setting.vdd
    vtunes = np.array(POINTS) * vdd

    # pump, filter and comparators
    pumps, filters = {}, {}
    for temp in TEMPS:
        pumps[temp], filters[temp], _ = parameters.pump_and_filter(setting, vtunes, temp)
    thresholds, _ = parameters.comparators(setting)

    # oscillator
    codes, reference, f, kvco, cvar = measure_tank(setting, vtunes, 0.5 * vdd)
    return Measured(vtunes, pumps, filters, thresholds, codes, reference, f, kvco, cvar,
                    parameters.balance(setting).gain)


def reread(setting, found):
    # The surface scales one code's curve by the bank ratio, so the lock points that set the least and greatest
    # bandwidth and the least margin take Kvco from real-load points of their own code, vtune and temperature.
    deciding = {min(range(len(found)), key=lambda index: found[index].bandwidth_hz),
                max(range(len(found)), key=lambda index: found[index].bandwidth_hz),
                min(range(len(found)), key=lambda index: found[index].margin_deg)}
    print("deciding lock points, Kvco from the surface and from real loads at the point")
    print("temp_c  code  vtune_vdd  kvco_surface  kvco_point  bw_surface  bw_point  pm_surface  pm_point")
    found = list(found)
    for index in sorted(deciding):
        item = found[index]
        gain = tank.kvco(setting, item.code, [item.vtune], temp=item.temp, steps_per_cycle=STEPS,
                         name=f"model_point_{label(item.temp)}_{item.code}")[0]
        again = cases.case(item.temp, item.code, item.vtune, replace(item.loop, kvco=gain))
        print(f"{item.temp:6.0f}  {item.code:4d}  {item.vtune / setting.vdd:9.3f}  {item.loop.kvco / 1e6:12.1f}  "
              f"{gain / 1e6:10.1f}  {item.bandwidth_hz / 1e6:10.3f}  {again.bandwidth_hz / 1e6:8.3f}  "
              f"{item.margin_deg:10.1f}  {again.margin_deg:8.1f}")
        found[index] = again
    return found


def judge(setting, measured):
    vdd = setting.vdd
    vtunes = measured.vtunes
    window = (WINDOW[0] * vdd, WINDOW[1] * vdd)
    pumps, filters, thresholds = measured.pumps, measured.filters, measured.thresholds
    codes, reference, f, kvco, cvar = measured.codes, measured.reference, measured.f, measured.kvco, measured.cvar

    # printed parameters
    print("temp_c  code  " + "  ".join(f"f_ghz@{p:.2f}" for p in POINTS) + "  " +
          "  ".join(f"kvco@{p:.2f}" for p in POINTS))
    for temp in TEMPS:
        for code in codes:
            print(f"{temp:6.0f}  {code:4d}  " + "  ".join(f"{x / 1e9:9.4f}" for x in f[temp, code]) + "  " +
                  "  ".join(f"{x / 1e6:9.1f}" for x in kvco[temp, code]))
    for temp in TEMPS:
        pump, lpf = pumps[temp], filters[temp]
        say(f"icp_ua_{label(temp)}c", 1e6 * np.interp(0.5 * vdd, pump.vtune, pump.icp))
        say(f"icp_mismatch_max_pct_{label(temp)}c", np.max(np.abs(pump.mismatch_pct)), 3)
        say(f"r1_kohm_{label(temp)}c", lpf.r1 / 1e3)
        say(f"c1_pf_{label(temp)}c", lpf.c1 * 1e12)
        say(f"c2_pf_{label(temp)}c", lpf.c2 * 1e12)
        gains = kvco[temp, reference[temp]]
        say(f"kvco_mean_mhz_v_{label(temp)}c", gains.mean() / 1e6)
        say(f"kvco_ratio_{label(temp)}c", gains.max() / gains.min())
        say(f"cvtune_min_pf_{label(temp)}c", cvar[temp].min() * 1e12)
        say(f"cvtune_max_pf_{label(temp)}c", cvar[temp].max() * 1e12)
    say("comp_hi_rise_vdd", thresholds.hi_rise / vdd)
    say("comp_hi_fall_vdd", thresholds.hi_fall / vdd)
    say("comp_lo_fall_vdd", thresholds.lo_fall / vdd)
    say("comp_lo_rise_vdd", thresholds.lo_rise / vdd)

    surface = Surface(TEMPS, codes, vtunes, np.array([[f[t, c] for c in codes] for t in TEMPS]),
                      np.array([[kvco[t, c] for c in codes] for t in TEMPS]),
                      np.array([cvar[t] for t in TEMPS]), window)
    # the pump's charge in its short pulses follows its charge slope, which the pump bench reads at the corner's
    # lock point, and not its dc current; that one ratio is taken at every temperature and vtune
    say("pump_gain", measured.pump_gain)
    blocks = control.Blocks(np.array(TEMPS), vtunes, measured.pump_gain * np.array([pumps[t].icp for t in TEMPS]),
                            np.array([filters[t].r1 for t in TEMPS]), np.array([filters[t].c1 for t in TEMPS]),
                            np.array([filters[t].c2 for t in TEMPS]))
    comparators = control.Comparators(thresholds.hi_rise, thresholds.hi_fall, thresholds.lo_fall, thresholds.lo_rise)

    # loop gain at every lock point
    found = cases.lock_cases(surface, blocks, np.arange(TEMPS[0], TEMPS[-1] + TEMP_STEP / 2, TEMP_STEP),
                             F_TARGET, N, F_REF)
    print("temp_c  code  vtune_vdd  kvco_mhz_v  c2_pf  crossover_mhz  bw_mhz  pm_deg")
    for item in found:
        print(f"{item.temp:6.0f}  {item.code:4d}  {item.vtune / vdd:9.3f}  {item.loop.kvco / 1e6:10.1f}  "
              f"{item.loop.c2 * 1e12:5.3f}  {item.crossover_hz / 1e6:13.3f}  {item.bandwidth_hz / 1e6:6.3f}  "
              f"{item.margin_deg:6.1f}")
    say("lock_cases", len(found))
    found = reread(setting, found)
    gains = [item.loop.kvco for item in found]
    say("kvco_lock_min_mhz_v", min(gains) / 1e6)
    say("kvco_lock_max_mhz_v", max(gains) / 1e6)
    for name, value in cases.summary(found).items():
        say(name, value)

    cycles_per_second = F_REF
    pll_args = (surface, blocks, comparators, 0.5 * vdd, N, F_REF)

    # forced drift steps at the corner temperature
    settle = []
    peaks = []
    for code in surface.holding_codes(F_TARGET, setting.temp):
        for direction, vtune in ((-1, comparators.hi_rise), (1, comparators.lo_rise)):
            if code + direction not in codes:
                continue
            pll = control.Pll(*pll_args)
            pll.settle_at(code, vtune, setting.temp)
            pll.step(direction)
            errors, _ = pll.run(np.full(int(DRIFT_RUN * cycles_per_second), setting.temp), record=True)
            times = np.arange(len(errors)) / cycles_per_second
            peaks.append(np.abs(errors).max())
            settle.append(np.abs(errors[times >= DRIFT_READ]).max())
            if pll.drops:
                raise ModelBenchError(f"lock dropped on a drift step from code {code}")
    if not settle:
        raise ModelBenchError("no code at the corner temperature has a measured neighbour for a drift step")

    # temperature ramp
    ramp_cycles = int(round(RAMP_SECONDS * cycles_per_second))
    profile = np.concatenate([np.linspace(TEMPS[0], TEMPS[-1], ramp_cycles),
                              np.linspace(TEMPS[-1], TEMPS[0], ramp_cycles)])
    start = surface.holding_codes(F_TARGET, TEMPS[0])
    if not start:
        raise ModelBenchError(f"no measured code holds the target at {TEMPS[0]} C")
    pll = control.Pll(*pll_args)
    code = min(start, key=lambda c: abs(surface.lock_point(c, F_TARGET, TEMPS[0]) - 0.5 * vdd))
    pll.settle_in_lock(code, TEMPS[0])
    errors, ramp_vtune = pll.run(profile, record=True)
    for cycle in pll.step_cycles:
        after = errors[cycle + int(DRIFT_READ * cycles_per_second):cycle + int(DRIFT_RUN * cycles_per_second)]
        if len(after):
            settle.append(np.abs(after).max())
    say("ramp_lock_drops", pll.drops)
    say("ramp_drift_steps", pll.steps)
    say("ramp_error_max_ps", 1e12 * np.abs(errors).max())
    say("ramp_vtune_min_vdd", ramp_vtune.min() / vdd)
    say("ramp_vtune_max_vdd", ramp_vtune.max() / vdd)
    say("drift_peak_ps", 1e12 * max(peaks))
    say("drift_settle_ps", 1e12 * max(settle))

    # cold start and reference lost at the corner temperature
    limit = int(ACQUIRE_LIMIT * cycles_per_second)
    pll = control.Pll(*pll_args)
    pll.search(setting.temp)
    pll.close(0.5 / F_REF)
    pll.run(np.full(limit, setting.temp))
    say("cold_start_locked", int(pll.lock_cycle is not None))
    if pll.lock_cycle is not None:
        say("cold_start_code", pll.code)
        say("cold_start_lock_us", 1e6 * pll.lock_cycle / cycles_per_second)

    pll = control.Pll(*pll_args)
    pll.settle_in_lock(surface.holding_codes(F_TARGET, setting.temp)[0], setting.temp)
    pll.run(np.full(int(10e-6 * cycles_per_second), setting.temp))
    lost_at = pll.cycle
    pll.lose_reference(int(REF_LOST * cycles_per_second))
    restored_at = pll.cycle
    pll.search(setting.temp)
    pll.close(0.5 / F_REF)
    pll.lock_cycle = None
    pll.run(np.full(limit, setting.temp))
    say("ref_lost_us", 1e6 * (restored_at - lost_at) / cycles_per_second)
    say("ref_restore_locked", int(pll.lock_cycle is not None))
    if pll.lock_cycle is not None:
        say("ref_restore_code", pll.code)
        say("ref_restore_lock_us", 1e6 * (pll.lock_cycle - restored_at) / cycles_per_second)


def main():
    setting = spice.setting_from_environment("model")
    print(f"model bench at {setting.corner}, {setting.kind}, vdd {setting.vdd:g} V, "
          f"corner temperature {setting.temp:g} C")
    judge(setting, measure_all(setting))

    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    say("cpu_s", sum(u.ru_utime + u.ru_stime for u in usage), 5)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, LoopError, ParameterError, ModelBenchError, tank.TankError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
