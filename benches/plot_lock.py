#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bohquadsampler import lockrun


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/plots/lock.png from the lock.raw of a lock bench run")
    parser.add_argument("folder", help="run folder that holds lock.raw")
    parser.add_argument("--bench-args", default=str(ROOT / "benches/lock_tt.args"),
                        help="the lock bench's arguments, for its cycles and start error")
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--error-ps", type=float)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="pll_analog.spice, tt, extracted layout")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/lock.png"))
    args = parser.parse_args(argv)

    # the comparisons are counted as the bench counted them, from its own arguments file
    bench = lockrun.parser().parse_args([f"@{args.bench_args}"])
    args.cycles = bench.cycles if args.cycles is None else args.cycles
    args.error_ps = bench.error_ps if args.error_ps is None else args.error_ps

    setting = SimpleNamespace(workdir=Path(args.folder), vdd=args.vdd)
    time, waves = lockrun._load(setting, "lock", 0.0)
    times, errors = lockrun.comparisons(args, time, waves, args.vdd / 2)
    result = SimpleNamespace(time=time, waves=waves, close=times[0], times=times, errors=errors)
    lockrun.plot(args.out, args.title, result)
    print(f"wrote {args.out}: {len(errors)} comparisons, start {errors[0] * 1e12:.2f} ps, "
          f"largest of the last ten {max(abs(errors[-10:])) * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lockrun.LockBenchError, OSError, ValueError) as error:
        print(f"lock plot failed: {error}", file=sys.stderr)
        sys.exit(1)
