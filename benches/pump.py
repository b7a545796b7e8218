import argparse
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bohquadsampler import pump, spice, tank  # noqa: E402
from bohquadsampler.measure import MeasureError  # noqa: E402
from bohquadsampler.spice import SpiceError  # noqa: E402
from bohquadsampler.spur import SpurError, phasor, phasor_at, spur_dbc, worst_mismatch_pct  # noqa: E402
from bohquadsampler.tank import TankError  # noqa: E402
from model import parameters  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

F_REF = pump.F_REF
F_TARGET = 5.0e9
# the table is printed to these digits from a run of the same netlists, which ngspice repeats exactly
TABLE_OFFSET = 0.01
TABLE_SLOPE = 0.05


def aimed_start(setting):
    # Mismatch moves the oscillator by some MHz, so the table's start misses and costs the hold a run with real
    # loads. The lumped loads draw the same core mismatch as the real ones, so one lumped point at the table's
    # lumped start gives the shift, and the real start is moved by it.
    start = tank.start_point(setting, "real")
    lumped = tank.start_point(setting, "lumped")
    if start is None or lumped is None or lumped[0] != start[0]:
        return start
    code, vtune, volts_per_hz = start

    # tank.kvco's figure depends on the swing that the last lumped run left, so this run leaves none
    point = tank.points(setting, [lumped[:2]], loads="lumped", name="tank_aim", remember=False)[0]

    vtune -= (point.f_hz - F_TARGET) * volts_per_hz
    vtune = min(max(vtune, tank.WINDOW_LOW * setting.vdd), tank.WINDOW_HIGH * setting.vdd)
    return code, vtune, volts_per_hz


def held_start(setting, start):
    # The Kvco pair straddles the start, and its mean frequency stands in for the hold's own run there. The
    # mean read 0.46 kHz from that run at tt (development run, extracted core), against the hold's 2 MHz.
    # A start that misses goes to the full hold.
    try:
        found = tank.start_pair(setting, start, F_TARGET)
    except TankError as error:
        print(f"pump bench: start at code {start[0]}, {start[1]:.4f} V: {error}", file=sys.stderr, flush=True)
    else:
        if found is not None:
            code, vtune, kvco, error = found
            if abs(error) <= tank.HOLD_TOLERANCE:
                return code, vtune, kvco
            print(f"pump bench: start at code {code}, {vtune:.4f} V is {error / 1e6:+.2f} MHz off",
                  file=sys.stderr, flush=True)

    code, vtune = tank.hold(setting, F_TARGET, start=start)
    return code, vtune, tank.kvco(setting, code, [vtune])[0]


def options(argv=None):
    parser = argparse.ArgumentParser(description="pfd, pump and filter in lock, with the reference spur")
    parser.add_argument("--corner", default="tt", help="corner of a run by hand; signoff sets its own")
    parser.add_argument("--seed", type=int, help="mismatch sample of a run by hand")
    parser.add_argument("--code", type=int, help="bank code, for a run by hand at a given lock point")
    parser.add_argument("--vtune", type=float, help="lock voltage in volts, with --code")
    args = parser.parse_args(argv)
    if (args.code is None) != (args.vtune is None):
        parser.error("--code and --vtune go together")
    return args


def main(argv=None):
    began = time.process_time()
    args = options(argv)
    label = args.corner if args.seed is None else f"{args.corner}_sample_{args.seed}"
    setting = spice.setting_from_environment("pump", corner=args.corner, seed=args.seed,
                                             workdir=spice.ROOT / "build/runs/pump" / label)
    pump.check_filter(setting)
    vdd = setting.vdd
    seconds = 0.0

    # lock point and oscillator gain at this corner
    tank_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    sampled = "_mismatch" in setting.header.read_text()
    if args.code is None:
        start = aimed_start(setting) if sampled else tank.start_point(setting, "real")
        code, vtune, kvco = held_start(setting, start)
    else:
        code, vtune = args.code, args.vtune
        print(f"pump bench: lock point given by hand, code {code} at {vtune:.4f} V", file=sys.stderr)
        kvco = tank.kvco(setting, code, [vtune])[0]
    tank_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds += (tank_end.ru_utime - tank_start.ru_utime) + (tank_end.ru_stime - tank_start.ru_stime)

    # dc currents over the window
    currents = pump.currents(setting, code, vtune)
    seconds += currents.seconds
    mismatch = worst_mismatch_pct(currents.volts, currents.up, currents.down, pump.WINDOW[0] * vdd,
                                  pump.WINDOW[1] * vdd)
    icp = currents.icp(vtune)

    # zero net charge, with div_clk from the dividers
    found = pump.balance(setting, code, vtune, currents, widest=None if sampled else pump.SECANT_WIDTH)
    seconds += found.seconds
    tones = [phasor(run["time"], run["vtune"], F_REF, pump.MEASURED_CYCLES, run["stop"]) for run in found.runs]

    # A third run stands at the secant's zero and gives the spur itself. A mismatch sample reads its second run,
    # within about a seventh of the first run's charge of the balance, as its rows were signed off. Otherwise
    # the tones of the two runs are carried to the balance.
    if sampled or len(found.runs) == 3:
        ripple = abs(tones[-1])
    else:
        ripple = abs(phasor_at(found.skews, tones, found.static_offset))
    spur = spur_dbc(ripple, kvco, F_REF)

    print(f"bank_code = {code}")
    print(f"vtune_v = {vtune:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"mismatch_pct = {mismatch:.3f}")
    print(f"charge_per_cycle_fc = {found.at_equal_edges * 1e15:.4f}")
    print(f"charge_slope_ua = {found.slope * 1e6:.2f}")
    print(f"static_offset_ps = {found.static_offset * 1e12:.3f}")
    print(f"residual_charge_fc = {found.charges[-1] * 1e15:.4f}")
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"cpu_s = {seconds + time.process_time() - began:.1f}")

    # the loop benches and the model take the balance from the table, which must be this run's own
    if args.code is None and not sampled:
        row = parameters.balance(setting)
        offset_gap = (found.static_offset - row.offset) * 1e12
        slope_gap = (found.slope / row.slope - 1) * 100
        print(f"table_offset_gap_ps = {offset_gap:.4f}")
        print(f"table_slope_gap_pct = {slope_gap:.4f}")
        if row.code != code or abs(offset_gap) > TABLE_OFFSET or abs(slope_gap) > TABLE_SLOPE:
            raise pump.PumpError(f"{parameters.BALANCE_TABLE.name} holds code {row.code}, "
                                 f"{row.offset * 1e12:.3f} ps and {row.slope * 1e6:.2f} uA for {setting.corner}, "
                                 "so it is not this design's; regenerate it with benches/pump_balance.py")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, TankError, SpurError, MeasureError, ParameterError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
