import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bohquadsampler import measure, spice, tank  # noqa: E402
from bohquadsampler.measure import MeasureError  # noqa: E402
from bohquadsampler.spice import SpiceError  # noqa: E402
from bohquadsampler.spur import (  # noqa: E402
    SpurError, charge_at, charge_per_cycle, component, spur_dbc, worst_mismatch_pct, zero_charge_skew,
)
from bohquadsampler.tank import TankError  # noqa: E402

F_REF = 156.25e6
F_TARGET = 5.0e9
PERIOD = 1 / F_REF
EDGE = 100e-12
FIRST_EDGE = 2e-9
SETTLE_CYCLES = 3
MEASURED_CYCLES = 4
MAX_STEP = 5e-12
TRIM_CODE = 2
WINDOW = (0.30, 0.70)
# the currents are smooth over the window, so 61 points a sweep read the mismatch and Icp as 121 did
SWEEP_STEP = 0.01
LEAST_STEP = 5e-12
# ref_clk leaves the reference buffer about 160 ps later than div_clk leaves its kit buffer at tt
INITIAL_SKEW = 160e-12
FILTER_NODE = "zero"


class PumpError(Exception):
    pass


def _levels(setting, code):
    levels = {f"bank{bit}": (code >> bit) & 1 for bit in range(4)}
    levels |= {"trim0": TRIM_CODE & 1, "trim1": TRIM_CODE >> 1, "bias_en": 1, "cp_en": 1, "preset": 0,
               "ref_en": 1}
    return [f"v{pin} {pin} 0 {level * setting.vdd:.6g}" for pin, level in levels.items()]


def _circuit(setting, code, pump_inputs):
    # Every deck of a run holds the same kit devices in the same order, so that a mismatch sample draws the
    # same values in each ngspice process. Only node names and plain sources differ between decks.
    up, up_b, dn, dn_b = pump_inputs
    return [
        *spice.includes(setting),
        "",
        "vsupply vdd 0 {vdd}",
        *_levels(setting, code),
        "",
        "* logic drivers, as in the analog top",
        "xdrv_b0 b0 bank0 vdd 0 sg13g2_buf_1",
        "xdrv_b1 b1 bank1 vdd 0 sg13g2_buf_1",
        "xdrv_b2 b2 bank2 vdd 0 sg13g2_buf_1",
        "xdrv_b3 b3 bank3 vdd 0 sg13g2_buf_1",
        "xdrv_t0 t0 trim0 vdd 0 sg13g2_buf_1",
        "xdrv_t1 t1 trim1 vdd 0 sg13g2_buf_1",
        "xdrv_bias en_bias bias_en vdd 0 sg13g2_buf_1",
        "xdrv_cp en_cp cp_en vdd 0 sg13g2_buf_1",
        "xdrv_pre pre preset vdd 0 sg13g2_buf_1",
        "",
        "xbias vdd 0 en_bias nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias",
        "xref vdd 0 ref_in ref_clk ref_en refbuf",
        "* the divided clock leaves a kit buffer, as it leaves the divider's output inverter",
        "xdrv_div div_clk div_drive vdd 0 sg13g2_buf_2",
        "xpfd vdd 0 ref_clk div_clk up up_b dn dn_b pfd",
        f"xcp vdd 0 {up} {up_b} {dn} {dn_b} cp_out iref_cp t0 t1 en_cp cp",
        "vmeter cp_out vtune 0",
        "xlpf 0 vtune pre vmid lpf",
        "xcomp vdd 0 vtune nbias_comp comp_hi comp_lo vtcomp",
        "",
        "* the core's varactors load vtune; its tail is off, so the tank does not oscillate",
        "xcore vdd 0 tank_ip tank_in tank_qp tank_qn vdd vtune b0 b1 b2 b3 0 vvar qvco_core",
        "xcoils tank_ip tank_in tank_qp tank_qn vdd coil_pair",
        "",
        "xw_qvco 0 tank_ip tank_in tank_qp tank_qn vtune wires_qvco_core",
        "xw_div16 0 div_clk wires_div16_tspc",
        "xw_ref 0 ref_in ref_clk wires_refbuf",
        "xw_pfd 0 up up_b dn dn_b wires_pfd",
        "xw_cp 0 iref_cp wires_cp",
        "xw_lpf 0 vtune vmid wires_lpf",
        "xw_bias 0 nbias_vco nbias_cml nbias_comp vvar wires_bias",
        "xw_comp 0 comp_hi comp_lo wires_vtcomp",
        "",
    ]


def _check_filter(setting):
    text = setting.netlist.read_text().lower()
    start = text.find(".subckt lpf ")
    if start < 0:
        raise PumpError(f"{setting.netlist} holds no subcircuit lpf")
    if f" {FILTER_NODE} " not in text[start:text.find(".ends", start)]:
        raise PumpError(f"lpf has no node {FILTER_NODE!r} between R1 and C1 to start at the lock voltage")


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


def currents(setting, code, vtune):
    vdd = setting.vdd
    low, high = 0.2 * vdd, 0.8 * vdd
    lines = [f"* pump currents against vtune, {setting.corner}",
             *_circuit(setting, code, ("sw_up", "sw_up_b", "sw_dn", "sw_dn_b")),
             "* the pfd's own outputs are left on their wire loads",
             "vsw_up sw_up 0 0", f"vsw_up_b sw_up_b 0 {vdd:.6g}",
             "vsw_dn sw_dn 0 0", f"vsw_dn_b sw_dn_b 0 {vdd:.6g}",
             "vref_in ref_in 0 0", "vdiv_drive div_drive 0 0",
             f"vforce vtune 0 {vtune:.6g}",
             ".control", "set num_threads=1",
             "op",
             "let bias_check = v(xcp.nbias)",
             "echo \"bias_check = $&bias_check\"",
             "let trip = v(xref.in)",
             "echo \"refbuf_trip = $&trip\"",
             f"alter vsw_up dc={vdd:.6g}", "alter vsw_up_b dc=0",
             f"dc vforce {low:.6g} {high:.6g} {SWEEP_STEP * vdd:.6g}",
             "wrdata pump_up.txt i(vforce)",
             "alter vsw_up dc=0", f"alter vsw_up_b dc={vdd:.6g}",
             f"alter vsw_dn dc={vdd:.6g}", "alter vsw_dn_b dc=0",
             f"dc vforce {low:.6g} {high:.6g} {SWEEP_STEP * vdd:.6g}",
             "wrdata pump_dn.txt i(vforce)",
             ".endc", ".end"]
    seconds = spice.run(setting, "\n".join(lines) + "\n", "pump_currents")
    sweeps = []
    for name in ("pump_up.txt", "pump_dn.txt"):
        path = setting.workdir / name
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise PumpError(f"{path}: {error}") from None
        if data.shape[1] < 2 or len(data) < 10:
            raise PumpError(f"{path} holds {data.shape} values, not a sweep")
        sweeps.append(data)
    volts = sweeps[0][:, 0]
    if not np.allclose(volts, sweeps[1][:, 0]):
        raise PumpError("the UP and DN sweeps differ in their Vtune points")
    up, down = sweeps[0][:, 1], -sweeps[1][:, 1]
    values = spice.figures(spice.log_text(setting, "pump_currents"))
    bias = spice.figure(values, "bias_check", "pump_currents.log")
    trip = spice.figure(values, "refbuf_trip", "pump_currents.log")
    return volts, up, down, bias, trip, seconds


def transient(setting, code, vtune, trip, skew, name):
    vdd = setting.vdd
    stop = FIRST_EDGE + (SETTLE_CYCLES + MEASURED_CYCLES + 0.5) * PERIOD
    high = PERIOD / 2 - EDGE
    lines = [f"* pfd, pump and filter at the lock voltage, {setting.corner}",
             *_circuit(setting, code, ("up", "up_b", "dn", "dn_b")),
             "* reference pad and divided clock, both from 50 ohm with real edges",
             f"vref ref_source 0 pulse(0 {vdd:.6g} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
             "rref ref_source ref_in 50",
             "cref ref_in 0 0.3p",
             f"vdiv div_source 0 pulse(0 {vdd:.6g} {FIRST_EDGE + skew:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} "
             f"{PERIOD:.6e})",
             "rdiv div_source div_drive 50",
             "",
             f".ic v(vtune)={vtune:.6g} v(xlpf.{FILTER_NODE})={vtune:.6g} v(xcp.dummy)={vtune:.6g}",
             f".ic v(xpfd.yu)={vdd:.6g} v(xpfd.yd)={vdd:.6g}",
             "* the input coupling capacitor starts charged as in steady state, half a swing below the trip point,",
             "* because its own time constant is about ten reference periods",
             f".ic v(xref.in)={trip - vdd / 2:.6g}",
             ".options method=trap",
             f".tran 2p {stop:.6e} 0 {MAX_STEP:.3e}",
             ".control", "set num_threads=1",
             "run",
             "let bias_check = v(xcp.nbias)[0]",
             "echo \"bias_check = $&bias_check\"",
             f"write {name}.raw v(vtune) i(vmeter) v(ref_clk) v(div_clk)",
             ".endc", ".end"]
    seconds = spice.run(setting, "\n".join(lines) + "\n", name)
    bias = spice.figure(spice.figures(spice.log_text(setting, name)), "bias_check", f"{name}.log")
    data = spice.vectors(setting, name)
    t = _vector(data, "time", name)
    if t[-1] < 0.999 * stop:
        raise PumpError(f"{name} ends at {t[-1]:.4e} s, before {stop:.4e} s")
    return {"time": t, "vtune": _vector(data, "v(vtune)", name), "current": _vector(data, "i(vmeter)", name),
            "ref": _vector(data, "v(ref_clk)", name), "div": _vector(data, "v(div_clk)", name),
            "bias": bias, "seconds": seconds, "stop": stop}


def _vector(data, key, name):
    if key not in data:
        raise PumpError(f"{name}.raw has no vector {key} (found {', '.join(sorted(data))})")
    return np.asarray(data[key].real, dtype=float)


def steady(run, vdd):
    # windows end half a period after the last reference edge, where the pump is idle
    stop = run["stop"]
    start = stop - MEASURED_CYCLES * PERIOD
    ref = measure.crossings(run["time"], run["ref"], vdd / 2, "rise", start=start, stop=stop)
    div = measure.crossings(run["time"], run["div"], vdd / 2, "rise", start=start, stop=stop)
    if len(ref) != MEASURED_CYCLES or len(div) != MEASURED_CYCLES:
        raise PumpError(f"{len(ref)} reference and {len(div)} divided edges in the last {MEASURED_CYCLES} periods")
    skew = float(np.mean(div - ref))
    if abs(skew) > PERIOD / 4:
        raise PumpError(f"divided edges sit {skew * 1e12:.1f} ps from the reference edges")
    charge = charge_per_cycle(run["time"], run["current"], PERIOD, MEASURED_CYCLES, stop)
    return skew, charge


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
    _check_filter(setting)
    vdd = setting.vdd
    seconds = 0.0

    # lock point and oscillator gain at this corner
    tank_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    if args.code is None:
        sampled = "_mismatch" in setting.header.read_text()
        start = aimed_start(setting) if sampled else tank.start_point(setting, "real")
        code, vtune = tank.hold(setting, F_TARGET, start=start)
    else:
        code, vtune = args.code, args.vtune
        print(f"pump bench: lock point given by hand, code {code} at {vtune:.4f} V", file=sys.stderr)
    kvco = tank.kvco(setting, code, [vtune])[0]
    tank_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds += (tank_end.ru_utime - tank_start.ru_utime) + (tank_end.ru_stime - tank_start.ru_stime)

    # dc currents over the window
    volts, up, down, bias_dc, trip, used = currents(setting, code, vtune)
    seconds += used
    mismatch = worst_mismatch_pct(volts, up, down, WINDOW[0] * vdd, WINDOW[1] * vdd)
    icp = 0.5 * (np.interp(vtune, volts, up) + np.interp(vtune, volts, down))

    # zero net charge: one run, a step by the measured current, then a secant
    skews, charges, runs = [], [], []
    source_skew = INITIAL_SKEW
    for index in range(3):
        run = transient(setting, code, vtune, trip, source_skew, f"pump_{index}")
        seconds += run["seconds"]
        if abs(run["bias"] - bias_dc) > 1e-4:
            raise PumpError(f"pump bias differs between decks ({run['bias']:.6f} and {bias_dc:.6f} V), "
                            "so the decks drew different mismatch")
        skew, charge = steady(run, vdd)
        skews.append(skew)
        charges.append(charge)
        runs.append(run)
        if index == 0:
            step = -charge / icp
            if abs(step) < LEAST_STEP:
                step = LEAST_STEP if step >= 0 else -LEAST_STEP
            source_skew += step
        elif index == 1:
            target, _ = zero_charge_skew(skews, charges)
            source_skew += target - skew

    static_offset, slope = zero_charge_skew(skews, charges)
    at_equal_edges = charge_at(skews, charges, 0.0)
    final = runs[-1]
    ripple = component(final["time"], final["vtune"], F_REF, MEASURED_CYCLES, final["stop"])
    spur = spur_dbc(ripple, kvco, F_REF)

    print(f"bank_code = {code}")
    print(f"vtune_v = {vtune:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"mismatch_pct = {mismatch:.3f}")
    print(f"charge_per_cycle_fc = {at_equal_edges * 1e15:.4f}")
    print(f"charge_slope_ua = {slope * 1e6:.2f}")
    print(f"static_offset_ps = {static_offset * 1e12:.3f}")
    print(f"residual_charge_fc = {charges[-1] * 1e15:.4f}")
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"cpu_s = {seconds + time.process_time() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, TankError, SpurError, MeasureError, PumpError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
