#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bohquadsampler import measure, spice, tank
from bohquadsampler.spice import SpiceError

F_TARGET = 5.0e9
COUPLINGS = {"kzero": 0.0, "kplus": 0.01, "kminus": -0.01}
ROW_COUPLINGS = ("kplus", "kminus")
STEPS_PER_CYCLE = 200
DRIFT_LIMIT_DEG = 0.1

# divider and buffer inputs of one tank node (48.40 fF on the I and Q sides alike), from tank.load_capacitance on
# the schematic of every block at tt, at the 0.563 V amplitude of code 9 and 0.6785 V with the real loads
LOAD_CAPACITANCE = 48.4e-15

# the bias block (operating point of its schematic, the nbias_vco line loaded only by gates) runs these currents
# in its 8u/0.5u nbias_vco diode at each corner, and holds vvar at 0.899 VDD under the core's ladder at tt
STANDIN = {
    "tt": tank.Standin(nbias_a=234.5e-6, vvar_fraction=0.899),
    "slow": tank.Standin(nbias_a=282.8e-6, vvar_fraction=0.899),
    "fast": tank.Standin(nbias_a=214.1e-6, vvar_fraction=0.899),
}


class CoreBenchError(Exception):
    pass


def drift_deg(data, start, stop):
    missing = [key for key in ("time", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)") if key not in data]
    if missing:
        raise CoreBenchError(f"no vector {', '.join(missing)} in the run")
    time = data["time"].real
    i = measure.differential(data["v(i_p)"].real, data["v(i_n)"].real)
    q = measure.differential(data["v(q_p)"].real, data["v(q_n)"].real)
    middle = (start + stop) / 2
    early = measure.iq_phase_deg(time, i, q, start=start, stop=middle)
    late = measure.iq_phase_deg(time, i, q, start=middle, stop=stop)
    return late - early


def figures(points, drifts):
    if sorted(points) != sorted(COUPLINGS) or sorted(drifts) != sorted(COUPLINGS):
        raise CoreBenchError(f"runs {sorted(points)} and drifts {sorted(drifts)}, expected {sorted(COUPLINGS)}")
    errors = {name: measure.quadrature_error_deg(point.iq_deg) for name, point in points.items()}
    worst, _ = measure.worst({name: errors[name] for name in ROW_COUPLINGS})
    # the response to the coil coupling: how far either sign of k moves the error from its k = 0 reading
    response, _ = measure.worst({name: errors[name] - errors["kzero"] for name in ROW_COUPLINGS})
    drift, where = measure.worst(drifts)
    if abs(drift) > DRIFT_LIMIT_DEG:
        raise CoreBenchError(f"the I/Q phase of the {where} run moves {drift:+.3f} deg across the window, "
                             f"more than {DRIFT_LIMIT_DEG} deg, so it has not settled")
    nominal = points["kplus"]
    return {
        "code": nominal.code,
        "vtune_v": round(nominal.vtune, 4),
        "f_ghz": round(nominal.f_hz / 1e9, 5),
        "amplitude_v": round(nominal.amplitude_v, 4),
        "iq_kzero_deg": round(errors["kzero"], 4),
        "iq_kplus_deg": round(errors["kplus"], 4),
        "iq_kminus_deg": round(errors["kminus"], 4),
        "k_response_deg": round(abs(response), 4),
        "iq_drift_deg": round(abs(drift), 4),
        "phase_error_deg": round(abs(worst), 4),
    }


def standin(setting):
    if setting.corner not in STANDIN:
        raise CoreBenchError(f"no bias stand-in for corner {setting.corner!r}")
    return STANDIN[setting.corner]


def quadrature(setting, code, vtune):
    names = list(COUPLINGS)
    points = tank.points(setting, [(code, vtune)] * len(names), loads="fixed", capacitance=LOAD_CAPACITANCE,
                         standin=standin(setting), couplings=[COUPLINGS[name] for name in names],
                         steps_per_cycle=STEPS_PER_CYCLE, name="core_iq")
    plots = spice.all_vectors(setting, "core_iq")
    stop = tank.SETTLE_TIME + tank.WINDOW_TIME
    drifts = {name: drift_deg(data, tank.SETTLE_TIME, stop) for name, data in zip(names, plots)}
    return dict(zip(names, points)), drifts


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="I/Q phase at the tank nodes of the core alone, k = 0, +0.01 and -0.01")
    parser.add_argument("--corner", default="tt", help="corner by hand (signoff sets its own)")
    parser.add_argument("--code", type=int, help="bank code, skipping the search")
    parser.add_argument("--vtune", type=float, help="Vtune in volts, skipping the search")
    parser.add_argument("--workdir", help="run folder by hand (default build/runs/core_iq)")
    args = parser.parse_args(argv)
    setting = spice.setting_from_environment("core_iq", args.corner, workdir=args.workdir)

    if args.code is not None and args.vtune is not None:
        code, vtune = args.code, args.vtune
    else:
        code, vtune = tank.hold(setting, F_TARGET, loads="fixed", capacitance=LOAD_CAPACITANCE,
                                standin=standin(setting), name="core_hold")

    points, drifts = quadrature(setting, code, vtune)
    for name, value in figures(points, drifts).items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, measure.MeasureError, tank.TankError, CoreBenchError) as error:
        print(f"core_iq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
