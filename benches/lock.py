#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohquadsampler import lockrun, spice
from model import agreement, parameters


def main(argv=None):
    command = lockrun.parser("phase step on the whole loop on transistors, from a settled oscillator")
    command.add_argument("--no-model", dest="model", action="store_false", help="print no agreement with the model")
    args = lockrun.check(command, command.parse_args(argv))
    setting = spice.setting_from_environment("loop/lock", corner=args.corner, workdir=args.workdir)
    top = lockrun.ROOT / args.top

    # the model's loop at the hold point serves the preset's correction and the agreement, and the pump's gain and
    # the loop's equilibrium come from the pump bench at the corner, so nothing is taken from the closed run
    code, vtune, kvco, source = lockrun.held_kvco(args, setting)
    print(f"hold point ({source}): code {code}, Vtune {vtune:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V")
    loop = balance = None
    if args.correct_preset or args.model:
        balance = parameters.balance(setting)
        loop = parameters.measure(setting, code, vtune, kvco=kvco, pump_gain=balance.gain)

    plan = {"top": top, "code": code, "vtune": vtune, "osdi": lockrun.verilog_a(setting, top)}
    behavioural = "qvco_behav" in top.read_text()
    if behavioural:
        # the behavioural top's oscillator model is centred on the target at its own v0
        plan["theta_f0"] = args.f_target
    fix = lockrun.Correction(loop.kvco, loop.c1, loop.c2) if loop else None
    plan, start, _ = lockrun.settled_start(args, setting, plan, fix)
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
    if args.model:
        agreement.run(loop, balance.offset, result.times, result.errors, code, vtune)
    print(f"cpu_s = {lockrun.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    lockrun.run_bench(main, "lock")
