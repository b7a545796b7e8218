#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohquadsampler import lockrun, measure, spice
from model import parameters


def main(argv=None):
    command = lockrun.parser("ten reference cycles on transistors, started in lock with a phase error")
    command.set_defaults(cycles=10, correct_preset=True, tstep=3e-12, trtol=14, hold=60e-9)
    command.add_argument("--no-correct-preset", dest="correct_preset", action="store_false",
                         help="keep the preset found at the corner")
    args = lockrun.check(command, command.parse_args(argv))
    setting = spice.setting_from_environment("loop/cycles", corner=args.corner, workdir=args.workdir)
    top = lockrun.ROOT / args.top

    code, vtune, kvco, source = lockrun.held_kvco(args, setting)
    fix = None
    if args.correct_preset:
        loop = parameters.measure(setting, code, vtune, kvco=kvco)
        fix = lockrun.Correction(kvco, loop.c1, loop.c2)
    print(f"hold point ({source}): code {code}, Vtune {vtune:.4f} V"
          + (f", Kvco {fix.kvco / 1e6:.1f} MHz/V" if fix else ""))

    plan = {"top": top, "code": code, "vtune": vtune, "osdi": lockrun.verilog_a(setting, top)}
    plan, start, _ = lockrun.settled_start(args, setting, plan, fix)
    tank_nodes = ("xpll.tank_ip", "xpll.tank_in")
    result = lockrun.closed_run(args, setting, plan, "cycles", start, extra=tank_nodes)
    print(lockrun.start_line(result))

    # oscillator cycles between consecutive divider edges, from the first edge after the release
    time, waves = result.time, result.waves
    tank_wave = waves["xpll.tank_ip"] - waves["xpll.tank_in"]
    edges, counts = measure.oscillator_cycles(time, tank_wave, waves["div_clk"], setting.vdd / 2, 0.0,
                                              start=result.times[0] - lockrun.REF_PERIOD / 2,
                                              stop=result.times[-1] + lockrun.REF_PERIOD / 2)
    if len(counts) < args.cycles:
        raise lockrun.LockBenchError(f"{len(counts)} divider periods counted, need {args.cycles}")
    count_error = lockrun.count_error(counts)
    print(f"cycles run: {len(result.errors)} comparisons, errors "
          + " ".join(f"{value * 1e12:.1f}" for value in result.errors) + " ps")
    print(f"counts between divider edges: {' '.join(str(int(value)) for value in counts)}")
    print(f"Vtune {result.vtune_close:.4f} V at the first comparison and {result.vtune_final:.4f} V at the last, "
          f"{result.seconds:.1f} CPU seconds")

    print(f"freq_error_start_ppm = {lockrun.ppm(result.frequency, args.f_target):.1f}")
    print(f"start_error_ps = {result.start_error_ps:.2f}")
    print(f"count_error = {count_error}")
    print(f"power_mw = {result.power_mw:.2f}")
    print(f"cpu_s = {lockrun.cpu_seconds():.0f}")

    # a miscount moves div_clk by whole oscillator cycles, so the share corrected would not be the loop's
    if count_error:
        print("no correction_pct: the dividers miscounted, so the share corrected would not be the loop's")
        return 0
    print(f"correction_pct = {lockrun.correction_pct(result.errors, args.cycles):.1f}")
    return 0


if __name__ == "__main__":
    lockrun.run_bench(main, "cycles")
