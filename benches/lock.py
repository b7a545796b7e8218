#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohquadsampler import lockrun, spice


def main(argv=None):
    command = lockrun.parser("phase step on the whole loop on transistors, from a settled oscillator")
    command.add_argument("--no-model", dest="model", action="store_false", help="print no agreement with the model")
    args = lockrun.check(command, command.parse_args(argv))
    setting = spice.setting_from_environment("loop/lock", corner=args.corner, workdir=args.workdir)
    top = lockrun.ROOT / args.top

    code, vtune, source = lockrun.hold_point(args, setting)
    kvco = None
    if args.free_run:
        from bohquadsampler import tank
        kvco = tank.kvco(setting, code, [vtune])[0]
    print(f"hold point ({source}): code {code}, Vtune {vtune:.4f} V")

    plan = {"top": top, "code": code, "vtune": vtune, "osdi": lockrun.verilog_a(setting, top)}
    behavioural = "qvco_behav" in top.read_text()
    if behavioural:
        # the behavioural top's oscillator model is centred on the target at its own v0
        plan["theta_f0"] = args.f_target
    plan, start, pre_seconds = lockrun.settled_start(args, setting, plan, kvco)
    result = lockrun.closed_run(args, setting, plan, "lock", start)
    print(lockrun.start_line(result))
    print(f"lock run: {len(result.errors)} comparisons, Vtune {result.vtune_close:.4f} V at the first and "
          f"{result.vtune_final:.4f} V at the last, final error {result.errors[-1] * 1e12:+.2f} ps, "
          f"{result.seconds:.1f} CPU seconds")

    print(f"freq_error_start_ppm = {lockrun.ppm(result.frequency, args.f_target):.1f}")
    print(f"start_error_ps = {result.start_error_ps:.2f}")
    print(f"lock_error_ps = {result.lock_error_ps:.2f}")
    sys.stdout.flush()

    # the plot is drawn ahead of the model, so that it exists even where no settling time can be read
    kind = f"Verilog-A oscillator and divider, {setting.kind} elsewhere" if behavioural else setting.kind
    if args.plot:
        lockrun.plot(lockrun.ROOT / args.plot, f"{top.name}, {setting.corner}, {kind}", result)
    if not args.model:
        print(f"cpu_s = {pre_seconds + result.seconds:.0f}")
        return 0

    # the model is taken where the loop runs, after the free run moved the preset
    # a run whose error has not settled into the band by its end still gives its other figures
    try:
        # The tank deck's two lumped-load points read Kvco 3 to 12 % below the whole top at tt, depending on the
        # swing guessed for the first point. Its real loads agree with the whole top within 1 %.
        loop, model, model_settling, run_settling, agreement = lockrun.agreement(setting, code, result.vtune_close,
                                                                                 result, loads="real")
    except lockrun.NoAgreement as error:
        print(f"no agreement_pct: {error}")
        print(f"cpu_s = {pre_seconds + result.seconds:.0f}")
        return 0
    print(f"model at code {code}, {result.vtune_close:.4f} V: Kvco {loop.kvco / 1e6:.1f} MHz/V, Icp {loop.icp * 1e6:.1f} uA, "
          f"R1 {loop.r1 / 1e3:.2f} kohm, C1 {loop.c1 * 1e12:.2f} pF, C2 {loop.c2 * 1e12:.3f} pF")
    print(f"settling_model_ns = {model_settling * 1e9:.2f}")
    print(f"settling_run_ns = {run_settling * 1e9:.2f}")
    print(f"agreement_pct = {agreement:.1f}")
    print(f"cpu_s = {pre_seconds + result.seconds:.0f}")
    return 0


if __name__ == "__main__":
    lockrun.run_bench(main, "lock")
