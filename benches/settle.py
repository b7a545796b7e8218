#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohquadsampler import lockrun, spice
from model import agreement, parameters

# the timing run reads the frequency over the last 12 ns of its hold
TIMING_HOLD = 14e-9


def main(argv=None):
    command = lockrun.parser("phase step on the settling top, Verilog-A oscillator and divide-by-32 fitted at the corner")
    # At 12.5 ps every figure stays within its accuracy of the 10 ps run at tt and slow, because the placed timing
    # run takes the first comparison's own time steps (development runs of signoff sim, extracted layout of the core)
    command.set_defaults(top="spice/pll_settle.spice", cycles=80, tstep=12.5e-12)
    args = lockrun.check(command, command.parse_args(argv))
    setting = spice.setting_from_environment("loop/settle", corner=args.corner, workdir=args.workdir)
    top = lockrun.ROOT / args.top

    code, vtune, source, fit = lockrun.hold_fit(args, setting)
    delay, edge_time, divider_seconds = lockrun.divider_fit(args, setting, fit)
    print(f"hold point ({source}): code {code}, Vtune {vtune:.4f} V, {fit.f_center / 1e9:.6f} GHz, "
          f"Kvco {fit.kvco / 1e6:.1f} MHz/V, C(Vtune) {fit.c_vtune * 1e12:.3f} pF, amplitude {fit.amplitude:.3f} V")
    print(f"divider fit: delay {delay * 1e12:.1f} ps, div_clk edge {edge_time * 1e12:.1f} ps (10 to 90%), "
          f"{divider_seconds:.1f} CPU seconds")

    # the outputs take no part in the loop, so their swing is off and the step follows the loop's edges
    behaviour = {"f_vco": fit.f_center, "kvco": fit.kvco, "v_center": vtune, "c_vtune": fit.c_vtune,
                 "div_delay": delay, "div_sharpness": lockrun.sharpness(edge_time, fit.f_center), "out_swing": 0}

    # the model is linear in Vtune, so this preset holds the target exactly
    preset = vtune + (args.f_target - fit.f_center) / fit.kvco
    plan = {"top": top, "code": code, "vtune": preset, "parameters": behaviour, "theta_f0": fit.f_center,
            "osdi": lockrun.verilog_a(setting, top)}

    # Every node of this top starts from its operating point, so the divider's first edge after the release and
    # the reference buffer's delay come out of a short hold the same as out of the full one, to 0.001 ps at tt and
    # slow (development runs of signoff sim, extracted layout of the core). The frequency at the start is read
    # in the closed run's own hold.
    timing = argparse.Namespace(**{**vars(args), "hold": TIMING_HOLD})
    start = lockrun.placed_start(timing, setting, plan, lockrun.prerun(timing, setting, plan, "timing"))
    start.first_div += args.hold - TIMING_HOLD
    print(f"timing runs: {TIMING_HOLD * 1e9:.0f} ns hold, first div_clk edge "
          f"{(start.first_div - args.hold) * 1e9:.4f} ns after the release, ref_in to ref_clk delay "
          f"{start.ref_delay * 1e12:.1f} ps, {start.seconds:.1f} CPU seconds")
    result = lockrun.closed_run(args, setting, plan, "settle", start, extra=lockrun.frequency_nodes(plan))
    frequency = lockrun.oscillator_frequency(plan, result.time, result.waves, args.hold - 12e-9, args.hold)
    print(f"settling run: {len(result.errors)} comparisons, Vtune {result.vtune_close:.4f} V at the first and "
          f"{result.vtune_final:.4f} V at the last, {result.seconds:.1f} CPU seconds")

    print(f"freq_error_start_ppm = {lockrun.ppm(frequency, args.f_target):.1f}")
    print(f"start_error_ps = {result.start_error_ps:.2f}")
    print(f"lock_error_ps = {result.lock_error_ps:.2f}")
    sys.stdout.flush()

    # the model is taken at the hold point with the fitted oscillator's gain, and the pump's gain and the loop's
    # equilibrium come from the pump bench at the corner, so nothing is taken from this run
    balance = parameters.balance(setting)
    loop = parameters.measure(setting, code, vtune, kvco=fit.kvco, pump_gain=balance.gain)
    found = agreement.run(loop, balance.offset, result.times, result.errors, code, vtune)
    if args.plot and found is not None:
        lockrun.plot(lockrun.ROOT / args.plot, f"{top.name}, {setting.corner}, Verilog-A oscillator and dividers, "
                     f"{setting.kind} elsewhere", result, (found.model_times, found.model_errors))
    print(f"cpu_s = {lockrun.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    lockrun.run_bench(main, "settle")
