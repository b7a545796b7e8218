import resource
import sys
from dataclasses import dataclass

import numpy as np

from . import measure, spice
from .spice import SpiceError
from .spur import charge_at, charge_per_cycle, zero_charge_skew

F_REF = 156.25e6
F_OSC = 5.0e9
PERIOD = 1 / F_REF
EDGE = 100e-12
SETTLE_CYCLES = 3
MEASURED_CYCLES = 4
MAX_STEP = 5e-12
TRIM_CODE = 2
LEAST_STEP = 5e-12
# The charge bends over wide skews: two runs 5.3 ps apart read the charge slope 0.055 % below two runs 0.6 ps
# apart at tt (development run of the pump bench, extracted core), and the error grows as the square of the width.
SECANT_WIDTH = 10e-12
SWEEP_STEP = 0.01
WINDOW = (0.30, 0.70)
FILTER_NODE = "zero"
# single-ended peak of the tank in lock; tank points with real loads read 0.553 V at tt
DRIVE_PEAK = 0.55
RELEASE = 0.3e-9
# ref_in to ref_clk, as the lock bench's free run reads it at tt
REFBUF_DELAY = 260e-12


class PumpError(SpiceError):
    pass


def _levels(setting, code):
    levels = {f"bank{bit}": (code >> bit) & 1 for bit in range(4)}
    levels |= {"trim0": TRIM_CODE & 1, "trim1": TRIM_CODE >> 1, "bias_en": 1, "cp_en": 1, "preset": 0,
               "ref_en": 1}
    return [f"v{pin} {pin} 0 {level * setting.vdd:.6g}" for pin, level in levels.items()]


def circuit(setting, code, pump_inputs):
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
        "xdrv_vco div_rst_b release vdd 0 sg13g2_buf_1",
        "xdrv_cp en_cp cp_en vdd 0 sg13g2_buf_1",
        "xdrv_pre pre preset vdd 0 sg13g2_buf_1",
        "",
        "xbias vdd 0 en_bias nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias",
        "xref vdd 0 ref_in ref_clk ref_en refbuf",
        "",
        "* div_clk from the dividers, driven by the tank's swing at the lock frequency",
        "xdiv2 vdd 0 osc_p osc_n d2_ip d2_in nbias_cml div2_cml",
        "xdiv16 vdd 0 d2_ip div_rst_b div_clk div16_tspc",
        "",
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
        "xw_div2 0 d2_ip d2_in 0 0 wires_div2_cml",
        "xw_div16 0 div_clk wires_div16_tspc",
        "xw_ref 0 ref_in ref_clk wires_refbuf",
        "xw_pfd 0 up up_b dn dn_b wires_pfd",
        "xw_cp 0 iref_cp wires_cp",
        "xw_lpf 0 vtune vmid wires_lpf",
        "xw_bias 0 nbias_vco nbias_cml nbias_comp vvar wires_bias",
        "xw_comp 0 comp_hi comp_lo wires_vtcomp",
        "",
    ]


def check_filter(setting):
    text = setting.netlist.read_text().lower()
    start = text.find(".subckt lpf ")
    if start < 0:
        raise PumpError(f"{setting.netlist} holds no subcircuit lpf")
    if f" {FILTER_NODE} " not in text[start:text.find(".ends", start)]:
        raise PumpError(f"lpf has no node {FILTER_NODE!r} between R1 and C1 to start at the lock voltage")


@dataclass
class Currents:
    volts: np.ndarray
    up: np.ndarray
    down: np.ndarray
    bias: float
    trip: float
    seconds: float

    def icp(self, vtune):
        return 0.5 * (np.interp(vtune, self.volts, self.up) + np.interp(vtune, self.volts, self.down))


def _currents_deck(setting, code, vtune, start):
    vdd = setting.vdd
    low, high = 0.2 * vdd, 0.8 * vdd
    lines = [f"* pump currents against vtune, {setting.corner}",
             *circuit(setting, code, ("sw_up", "sw_up_b", "sw_dn", "sw_dn_b")),
             "* the pfd's own outputs are left on their wire loads, the dividers held in reset",
             "vsw_up sw_up 0 0", f"vsw_up_b sw_up_b 0 {vdd:.6g}",
             "vsw_dn sw_dn 0 0", f"vsw_dn_b sw_dn_b 0 {vdd:.6g}",
             "vref_in ref_in 0 0", "vrelease release 0 0",
             f"vosc_p osc_p 0 {vdd + DRIVE_PEAK:.6g}", f"vosc_n osc_n 0 {vdd - DRIVE_PEAK:.6g}",
             f"vforce vtune 0 {vtune:.6g}",
             *start,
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
    return "\n".join(lines) + "\n"


def currents(setting, code, vtune):
    # Both gmin stepping methods fail on every analysis of this deck before source stepping converges, so the
    # deck skips them: 8 against 29 CPU seconds at tt and 44 at mismatch sample 4 (hand runs of the bench's
    # decks, extracted core). A deck that still fails runs again with ngspice's full start.
    quick = ["* gmin stepping skipped, Newton then source stepping", ".options gminsteps=0"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        spice.run(setting, _currents_deck(setting, code, vtune, quick), "pump_currents")
    except SpiceError as error:
        print(f"pump_currents: {error}; run again with gmin stepping", file=sys.stderr, flush=True)
        spice.run(setting, _currents_deck(setting, code, vtune, []), "pump_currents")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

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
    values = spice.figures(spice.log_text(setting, "pump_currents"))
    bias = spice.figure(values, "bias_check", "pump_currents.log")
    trip = spice.figure(values, "refbuf_trip", "pump_currents.log")
    return Currents(volts, sweeps[0][:, 1], -sweeps[1][:, 1], bias, trip, seconds)


def _transient_deck(setting, code, vtune, trip, ref_first, stop, saves, name, until=None):
    vdd = setting.vdd
    high = PERIOD / 2 - EDGE
    return "\n".join([
        f"* pfd, pump and filter at the lock voltage, {setting.corner}",
        *circuit(setting, code, ("up", "up_b", "dn", "dn_b")),
        "* tank swing, divider release and the reference pad from 50 ohm",
        f"vosc_p osc_p 0 sin({vdd:.6g} {DRIVE_PEAK:.6g} {F_OSC:.9g})",
        f"vosc_n osc_n 0 sin({vdd:.6g} {-DRIVE_PEAK:.6g} {F_OSC:.9g})",
        f"vrelease release 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd:.6g})",
        f"vref ref_source 0 pulse(0 {vdd:.6g} {ref_first:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "rref ref_source ref_in 50",
        "cref ref_in 0 0.3p",
        "",
        f".ic v(vtune)={vtune:.6g} v(xlpf.{FILTER_NODE})={vtune:.6g} v(xcp.dummy)={vtune:.6g}",
        f".ic v(xpfd.yu)={vdd:.6g} v(xpfd.yd)={vdd:.6g}",
        f".ic v(xdiv2.qm_p)={vdd:.6g} v(xdiv2.qm_n)={vdd - 0.4:.6g}",
        "* the input coupling capacitor starts charged as in steady state, half a swing below the trip point,",
        "* because its own time constant is about ten reference periods",
        f".ic v(xref.in)={trip - vdd / 2:.6g}",
        ".options method=trap klu",
        f".tran 2p {stop:.6e} 0 {MAX_STEP:.3e}",
        ".control", "set num_threads=1",
        f"save {saves} v(xcp.nbias)",
        *([f"stop when {until}"] if until else []),
        "run",
        "let bias_check = v(xcp.nbias)[0]",
        "echo \"bias_check = $&bias_check\"",
        f"write {name}.raw {saves}",
        ".endc", ".end"]) + "\n"


def _vector(data, key, name):
    if key not in data:
        raise PumpError(f"{name}.raw has no vector {key} (found {', '.join(sorted(data))})")
    return np.asarray(data[key].real, dtype=float)


def first_divided_edge(setting, code, vtune, trip):
    # The reference rests until after the stop, so the pfd stays idle and the run shows the dividers alone.
    # The run ends at the first accepted step above the threshold, which leaves the crossing inside the record.
    name = "pump_divider"
    stop = RELEASE + 1.5 * PERIOD
    until = f"v(div_clk) > {setting.vdd / 2:.6g}"
    seconds = spice.run(setting, _transient_deck(setting, code, vtune, trip, 2 * stop, stop, "v(div_clk)", name,
                                                 until), name)
    data = spice.vectors(setting, name)
    time = _vector(data, "time", name)
    edges = measure.crossings(time, _vector(data, "v(div_clk)", name), setting.vdd / 2, "rise", start=RELEASE)
    if len(edges) == 0:
        raise PumpError(f"div_clk gave no rising edge within {stop * 1e9:.2f} ns of the start")
    return float(edges[0]), seconds


def transient(setting, code, vtune, trip, ref_first, name):
    # the deck prints the stop to seven digits, and the windows must end inside its record
    stop = float(f"{ref_first + (SETTLE_CYCLES + MEASURED_CYCLES + 0.5) * PERIOD:.6e}")
    saves = "v(vtune) i(vmeter) v(ref_clk) v(div_clk)"
    seconds = spice.run(setting, _transient_deck(setting, code, vtune, trip, ref_first, stop, saves, name), name)
    bias = spice.figure(spice.figures(spice.log_text(setting, name)), "bias_check", f"{name}.log")
    data = spice.vectors(setting, name)
    t = _vector(data, "time", name)
    if t[-1] < 0.999 * stop:
        raise PumpError(f"{name} ends at {t[-1]:.4e} s, before {stop:.4e} s")
    return {"time": t, "vtune": _vector(data, "v(vtune)", name), "current": _vector(data, "i(vmeter)", name),
            "ref": _vector(data, "v(ref_clk)", name), "div": _vector(data, "v(div_clk)", name),
            "bias": bias, "seconds": seconds, "stop": stop}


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


@dataclass
class Balance:
    static_offset: float
    slope: float
    at_equal_edges: float
    skews: list
    charges: list
    runs: list
    seconds: float


def balance(setting, code, vtune, pump, widest=SECANT_WIDTH):
    # zero net charge: one run, a step by the measured current, then the secant, with a third run at the
    # secant's zero where the first two lie more than widest apart (None keeps to two runs)
    icp = pump.icp(vtune)
    divided, seconds = first_divided_edge(setting, code, vtune, pump.trip)
    ref_first = divided - REFBUF_DELAY - EDGE / 2
    skews, charges, runs = [], [], []
    for index in range(3):
        if index == 2 and (widest is None or abs(skews[1] - skews[0]) <= widest):
            break
        run = transient(setting, code, vtune, pump.trip, ref_first, f"pump_{index}")
        seconds += run["seconds"]
        if abs(run["bias"] - pump.bias) > 1e-4:
            raise PumpError(f"pump bias differs between decks ({run['bias']:.6f} and {pump.bias:.6f} V), "
                            "so the decks drew different mismatch")
        skew, charge = steady(run, setting.vdd)
        skews.append(skew)
        charges.append(charge)
        runs.append(run)

        # the reference moves, so an earlier reference is a larger skew
        if index == 0:
            step = -charge / icp
            if abs(step) < LEAST_STEP:
                step = LEAST_STEP if step >= 0 else -LEAST_STEP
            ref_first -= step
        elif index == 1:
            target, _ = zero_charge_skew(skews, charges)
            ref_first -= target - skew

    static_offset, slope = zero_charge_skew(skews, charges)
    return Balance(static_offset, slope, charge_at(skews, charges, 0.0), skews, charges, runs, seconds)
