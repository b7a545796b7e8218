#!/usr/bin/env python3
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohquadsampler import measure, spice, tank
from bohquadsampler.measure import MeasureError
from bohquadsampler.spice import SpiceError
from model import isf, noise, parameters
from model.isf import IsfError
from model.loop import LoopError, bandwidth_hz
from model.noise import NoiseError
from model.parameters import ParameterError

ROOT = Path(__file__).resolve().parents[1]
F_TARGET = 5.0e9
F_REF = 156.25e6
F_LOW, F_HIGH = 10e3, 40e6
F_REPORT = 1e6
K_IQ = 0.01
TANKS = 4

# kicks
STEPS_PER_CYCLE = 200
KICKS = 20
KICK_CHARGE = 15e-15
KICK_WIDTH = 6e-12
KICK_SPACING_CYCLES = 8.35
SETTLE_BEFORE_KICKS = 6e-9
SETTLE_AFTER_KICK = 1.2e-9
SETTLED_WINDOW = 0.45e-9
DRIFT_START = 4e-9
DRIFT_DEGREE = 8
DRIFT_RESIDUAL = 0.03
BIAS_POINTS = 8

# reference path
REF_EDGE = 100e-12
REF_CYCLES = 2
REF_TAIL = 1.5e-9
EDGE_STEP = 2e-12

SPECTRUM = "phase_noise.txt"
SOURCES = ("vco", "refbuf", "pfd_pump", "dividers", "r1")


# .noise needs an input source with an AC value; this one drives nothing, so no output depends on it
NOISE_INPUT = ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]


class NoiseBenchError(Exception):
    pass


def say(name, value, digits=4):
    if not np.isfinite(value):
        raise NoiseBenchError(f"{name} is {value}")
    print(f"{name} = {value:.{digits}g}")


class Clock:
    def __init__(self):
        self.start = self._now()
        self.last = self.start

    @staticmethod
    def _now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def seconds(self):
        return self._now() - self.start

    def stage(self, name):
        now = self._now()
        print(f"cpu_{name}_s = {now - self.last:.1f}", flush=True)
        self.last = now


def coil_inductance():
    # the differential inductance is a default of the coil subcircuit, which the header includes
    text = (ROOT / "spice/coil_pair.spice").read_text()
    found = re.search(r"^\.subckt\s+coil_pair\b.*\bl_diff=([0-9.eE+-]+)([a-zA-Z]*)", text, re.M)
    if not found:
        raise NoiseBenchError("coil_pair carries no l_diff default")
    scale = {"": 1, "n": 1e-9, "p": 1e-12, "u": 1e-6}
    suffix = found.group(2).lower()
    if suffix not in scale:
        raise NoiseBenchError(f"coil_pair's l_diff has an unknown suffix {suffix!r}")
    return float(found.group(1)) * scale[suffix]


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def oscillator_lines(setting):
    # the oscillator with its real loads, as the tank benches build it
    return tank._circuit(setting, K_IQ, "real")


def hold_lines(code, vtune):
    return [*(f"alterparam bit{bit} = {value}" for bit, value in enumerate(bits(code))),
            f"alterparam vtune_v = {vtune:.6g}"]


def kick_signs(count):
    # Each node takes both signs in turn, so a mean of the ISF makes no ramp that the drift fit could take up.
    # With kicks 8.35 cycles apart each node's kicks fall on ten evenly spaced phases, and every phase is
    # kicked once with each sign (once on i_p, once on q_p), so the kick's second-order part cancels.
    return np.where(np.arange(count) // 2 % 2 == 0, 1.0, -1.0)


def kick_times(period):
    spacing = KICK_SPACING_CYCLES * period
    if spacing < SETTLE_AFTER_KICK + SETTLED_WINDOW:
        raise NoiseBenchError(f"kicks {spacing * 1e9:.2f} ns apart leave less than "
                              f"{SETTLED_WINDOW * 1e9:.1f} ns of settled cycles after each")
    return SETTLE_BEFORE_KICKS + spacing * np.arange(KICKS)


def kick_deck(setting, code, vtune, period, step):
    times = kick_times(period)
    stop = times[-1] + KICK_SPACING_CYCLES * period + SETTLED_WINDOW
    pulses = {"i_p": ["0 0"], "q_p": ["0 0"]}
    for index, (start, sign) in enumerate(zip(times, kick_signs(len(times)))):
        node = "i_p" if index % 2 == 0 else "q_p"
        peak = sign * 2 * KICK_CHARGE / KICK_WIDTH
        pulses[node] += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    saved = "v(i_p) v(i_n) v(q_p) v(q_n) v(d2_ip) v(div_clk)"
    lines = [f"* charge kicks on the tank nodes, {setting.corner} at {setting.temp:g} C",
             *oscillator_lines(setting),
             "",
             "* kicks alternate between i_p and q_p, and change sign every second kick",
             f"ikick_i 0 i_p pwl({' '.join(pulses['i_p'])})",
             f"ikick_q 0 q_p pwl({' '.join(pulses['q_p'])})",
             "",
             f".ic v(i_p)={{vdd+{tank.AMPLITUDE_GUESS}/coil_q}} v(i_n)={{vdd-{tank.AMPLITUDE_GUESS}/coil_q}}",
             ".ic v(xdiv2_i.qm_p)={vdd} v(xdiv2_i.qm_n)={vdd-0.4}",
             ".ic v(xdiv2_q.qm_p)={vdd} v(xdiv2_q.qm_n)={vdd-0.4}",
             ".options method=trap klu",
             "",
             ".control",
             "set num_threads=1",
             *hold_lines(code, vtune),
             "reset",
             f"save {saved}",
             f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
             f"write kicks.raw {saved}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", times


def trace(data, node, where):
    for key in (f"v({node})", node):
        if key in data:
            return np.real(data[key])
    raise NoiseBenchError(f"{where} has no {node}")


def waves(setting, name):
    data = spice.vectors(setting, name)
    result = {"time": np.real(data["time"])}
    for node in ("i_p", "i_n", "q_p", "q_n", "d2_ip", "div_clk"):
        result[node] = trace(data, node, f"{name}.raw")
    return result


def slew(t, v, level, edge):
    times = measure.crossings(t, v, level, edge)
    if len(times) < 2:
        raise NoiseBenchError(f"fewer than two {edge} edges through {level:.3f} V")
    slopes = np.abs(np.interp(times, t, np.gradient(v, t)))
    return float(np.median(slopes))


def extract_isf(run, times, period):
    t = run["time"]
    i_diff = run["i_p"] - run["i_n"]
    q_diff = run["q_p"] - run["q_n"]

    # The excess phase is common to I and Q once a kick has settled, so one fit takes both. The start-up
    # drift of the run is fitted with the steps, which takes the place of a second run without kicks.
    centres = times + KICK_WIDTH / 2
    steps, residual = isf.phase_steps(t, [i_diff, q_diff], centres, period, SETTLE_AFTER_KICK, DRIFT_START,
                                      DRIFT_DEGREE, guard=KICK_WIDTH)
    if residual > DRIFT_RESIDUAL * np.sqrt(np.mean(steps ** 2)) / (2 * np.pi) * period:
        raise NoiseBenchError(f"the drift and steps leave {residual * 1e15:.2f} fs rms of the crossings unfitted, "
                              f"over {100 * DRIFT_RESIDUAL:g} % of the rms step")
    phases = isf.kick_phases(t, i_diff, centres)
    iq_deg = measure.iq_phase_deg(t, i_diff, q_diff, start=SETTLE_BEFORE_KICKS - 20 * period,
                                  stop=SETTLE_BEFORE_KICKS)
    if not 45 < iq_deg < 135:
        raise NoiseBenchError(f"I leads Q by {iq_deg:.2f} degrees, so the tanks do not run in quadrature")

    # a kick on q_p samples the I tank's ISF a quarter cycle earlier
    offsets = np.where(np.arange(len(times)) % 2 == 0, 0.0, np.radians(iq_deg))
    return phases - offsets, steps, iq_deg, residual


def bias_points(run, period):
    # the last cycle before the first kick
    t = run["time"]
    i_diff = run["i_p"] - run["i_n"]
    rising = measure.crossings(t, i_diff, 0.0, "rise", stop=SETTLE_BEFORE_KICKS - period)
    if len(rising) < 2:
        raise NoiseBenchError("no settled cycle before the first kick")
    start = rising[-1]
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = start + phases / (2 * np.pi) * period
    voltages = {node: np.interp(instants, t, run[node]) for node in ("i_p", "i_n", "q_p", "q_n")}
    return phases, voltages


def weights(coefficients, phase, iq_rad, q_max):
    shifts = {"i_p": 0.0, "i_n": np.pi, "q_p": iq_rad, "q_n": iq_rad + np.pi}
    return {node: float(isf.evaluate(coefficients, np.array([phase - shift]))[0]) / q_max
            for node, shift in shifts.items()}


def tank_noise_deck(setting, code, vtune, phases, voltages, coefficients, iq_rad, q_max, f0):
    nodes = ("i_p", "i_n", "q_p", "q_n")
    flicker = isf.mean(coefficients) / q_max
    lines = [f"* tank noise at bias points around the cycle, {setting.corner} at {setting.temp:g} C",
             *oscillator_lines(setting),
             ".param " + " ".join(f"h_{node}=1.2 w_{node}=0" for node in nodes),
             "",
             "* tank nodes held at one instant of the cycle",
             *(f"vhold_{node} {node} 0 dc {{h_{node}}}" for node in nodes),
             "",
             "* ISF-weighted sums of the tank currents, and one node alone",
             "bwhite white 0 v = " + " + ".join(f"{{w_{node}}}*i(vhold_{node})" for node in nodes),
             "bflicker flicker 0 v = " + " + ".join(f"{flicker:.6e}*i(vhold_{node})" for node in nodes),
             "hsingle single 0 vhold_i_p 1",
             *NOISE_INPUT,
             "",
             ".control",
             "set num_threads=1",
             "set appendwrite",
             *hold_lines(code, vtune)]
    for index, phase in enumerate(phases):
        weight = weights(coefficients, phase, iq_rad, q_max)
        lines += [f"* point {index}"]
        lines += [f"alterparam h_{node} = {voltages[node][index]:.6g}" for node in nodes]
        lines += [f"alterparam w_{node} = {weight[node]:.6e}" for node in nodes]
        lines += ["reset",
                  f"noise v(white) vnoise_in lin 1 {f0:.6e} {f0:.6e}", "write tank_white.raw onoise_spectrum",
                  "destroy all",
                  f"noise v(single) vnoise_in lin 1 {f0:.6e} {f0:.6e}", "write tank_single.raw onoise_spectrum",
                  "destroy all",
                  "noise v(flicker) vnoise_in dec 10 1e3 1e8", "setplot previous", "write tank_flicker.raw onoise_spectrum",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spectra(setting, name, count):
    plots = spice.all_vectors(setting, name)
    if len(plots) != count:
        raise NoiseBenchError(f"{name}.raw holds {len(plots)} noise runs, expected {count}")
    f = np.real(plots[0]["frequency"])
    rows = []
    for data in plots:
        if "onoise_spectrum" not in data:
            raise NoiseBenchError(f"{name}.raw lacks onoise_spectrum")
        density = np.real(data["onoise_spectrum"]) ** 2
        if density.shape != f.shape or not np.all(np.isfinite(density)):
            raise NoiseBenchError(f"{name}.raw holds a spectrum that is cut short or not finite")
        rows.append(density)
    return f, np.array(rows)


def divider_lines():
    return [
        "* dividers from a quiet tank",
        "vtank_p tank_p 0 {vdd}",
        "vtank_n tank_n 0 {vdd}",
        "xdiv2 vdd 0 tank_p tank_n d2_p d2_n nbias_cml div2_cml",
        "* the divide-by-16 is held in reset, as its operating point has no solution at fast otherwise",
        "vrst rst_b 0 0",
        "xdiv16 vdd 0 d2_p rst_b div_clk div16_tspc",
        "xw_div2 0 d2_p d2_n 0 0 wires_div2_cml",
        "xw_div16 0 div_clk wires_div16_tspc",
        "",
    ]


def reference_lines(setting, vtune, dividers=True):
    vdd = setting.vdd
    level = {0: "0", 1: "{vdd}"}
    trim = parameters.TRIM
    return [
        *spice.includes(setting),
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 vdd nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias",
        "xw_bias 0 nbias_vco nbias_cml nbias_comp vvar wires_bias",
        "",
        "* reference through its source impedance",
        "rref ref_src ref_in 50",
        "cref ref_in 0 0.3p",
        "xref vdd 0 ref_in ref_clk vdd refbuf",
        "xw_ref 0 ref_in ref_clk wires_refbuf",
        "",
        *(divider_lines() if dividers else []),
        "* pfd, pump and filter",
        "xpfd vdd 0 ref_clk pfd_div up up_b dn dn_b pfd",
        "xw_pfd 0 up up_b dn dn_b wires_pfd",
        f"vtrim0 t0 0 {level[trim[0]]}",
        f"vtrim1 t1 0 {level[trim[1]]}",
        "xcp vdd 0 up up_b dn dn_b vtune iref_cp t0 t1 vdd cp",
        "xw_cp 0 iref_cp wires_cp",
        "xlpf 0 vtune 0 vmid lpf",
        "xw_lpf 0 vtune vmid wires_lpf",
        f"vtune_hold vtune 0 dc {vtune:.6g}",
        *NOISE_INPUT,
    ]


def edge_deck(setting, vtune):
    # Both PFD inputs take ref_clk, so UP and DN each last one reset pulse. The run ends just after the third
    # reference edge, which gives the two pulses after the first period that are read. The dividers drive
    # nothing here and their edges come from the kick run, so they are left out.
    lines = [f"* edges of the reference path, {setting.corner} at {setting.temp:g} C",
             *reference_lines(setting, vtune, dividers=False),
             "rdiv pfd_div ref_clk 1",
             f"vref ref_src 0 pulse(0 {{vdd}} 1n {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{1 / (2 * F_REF) - REF_EDGE:.6e} {1 / F_REF:.6e})",
             ".options method=trap",
             ".control",
             "set num_threads=1",
             "save v(xref.x1) v(ref_clk) v(up_b) v(dn_b) v(up) v(dn)",
             f"tran {EDGE_STEP:.3e} {1e-9 + REF_CYCLES / F_REF + REF_TAIL:.6e} 0 {EDGE_STEP:.3e}",
             "write edges.raw v(xref.x1) v(ref_clk) v(up_b) v(dn_b) v(up) v(dn)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# each edge is held at the input of its last stage, at that stage's switching threshold
STAGES = {
    "ref_clk": ("xref.x3", "ref_clk"),
    "up_b": ("xpfd.ku", "up_b"),
    "dn_b": ("xpfd.kd", "dn_b"),
    "d2_p": ("xdiv2.swing", "d2_p"),
    "div_clk": ("xdiv16.q4", "div_clk"),
}


def stage_deck(setting, vtune):
    vdd = setting.vdd
    lines = [f"* last-stage noise of each edge at its threshold, {setting.corner} at {setting.temp:g} C",
             *reference_lines(setting, vtune),
             "vref ref_src 0 dc 0",
             "vdiv_in pfd_div 0 dc 0",
             *(f"vhold_{name} {node} 0 dc {{vdd/2}}" for name, (node, _) in STAGES.items()),
             ".control",
             "set num_threads=1",
             "set appendwrite"]
    # the self-biased first stage of the reference buffer sits at its threshold with no help
    lines += ["noise v(xref.x1) vnoise_in dec 10 1e3 1e11", "setplot previous", "write stage_x1.raw onoise_spectrum", "destroy all"]
    for name, (node, out) in STAGES.items():
        lines += [f"dc vhold_{name} {0.25 * vdd:g} {0.75 * vdd:g} 0.002",
                  f"let difference = v({out}) - v({node})",
                  f"let trip_{name} = -1",
                  f"meas dc trip_{name} find v({node}) when difference=0",
                  f"echo trip_{name} = $&trip_{name}",
                  f"alter vhold_{name} dc = $&trip_{name}",
                  "destroy all"]
    for name, (node, out) in STAGES.items():
        lines += [f"noise v({out}) vnoise_in dec 10 1e3 1e11", "setplot previous", f"write stage_{name}.raw onoise_spectrum",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def current_deck(setting, vtune):
    # UP and DN both on, as during the reset overlap; vtune held, its current read as a voltage
    lines = [f"* pump and filter noise currents into vtune, {setting.corner} at {setting.temp:g} C",
             *reference_lines(setting, vtune),
             "vref ref_src 0 dc 0",
             "vdiv_in pfd_div 0 dc 0",
             "vhold_up xpfd.tu 0 dc 0",
             "vhold_upb xpfd.ku 0 dc {vdd}",
             "vhold_dn xpfd.td 0 dc 0",
             "vhold_dnb xpfd.kd 0 dc {vdd}",
             "hsense sense 0 vtune_hold 1",
             ".control",
             "set num_threads=1",
             "noise v(sense) vnoise_in dec 10 1e3 5e10",
             "setplot previous",
             "write current_both.raw onoise_spectrum",
             "destroy all",
             # the filter alone, with the pump's output switches off
             f"alter vhold_up dc = {setting.vdd:g}",
             "alter vhold_upb dc = 0",
             f"alter vhold_dn dc = {setting.vdd:g}",
             "alter vhold_dnb dc = 0",
             "noise v(sense) vnoise_in dec 10 1e3 5e10",
             "setplot previous",
             "write current_off.raw onoise_spectrum",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def integrated(setting, name):
    f, rows = spectra(setting, name, 1)
    return float(np.sqrt(trapezoid(rows[0], f)))


def write_spectrum(setting, f, ssb, free_running, total_ps):
    # benches/plot_noise.py draws the datasheet's plot from this file of a sign-off run
    columns = ["offset_hz", *SOURCES, "open_loop", "total"]
    table = np.column_stack([f, *(ssb[source] for source in SOURCES), free_running, sum(ssb.values())])
    header = (f"phase noise by source, single sideband in 1/Hz, {setting.corner}, {setting.kind}, "
              f"jitter {total_ps:.4f} ps\n" + " ".join(columns))
    np.savetxt(setting.workdir / SPECTRUM, table, fmt="%.6e", header=header)


def clear_raw(setting):
    # several decks append to their raw files, so none may survive from an earlier run
    for stale in setting.workdir.glob("*.raw"):
        stale.unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(description="integrated jitter estimated from the ISF and .noise")
    parser.parse_args(argv)

    clock = Clock()
    setting = spice.setting_from_environment("noise")
    clear_raw(setting)
    vdd = setting.vdd
    print(f"noise bench at {setting.corner}, {setting.kind}, vdd {vdd:g} V, {setting.temp:g} C")
    print("every figure below is an estimate: ngspice devices are silent in transient, so the oscillator's noise "
          "is its simulated ISF applied to .noise sources at bias points, and the other blocks' noise is .noise "
          "taken through the loop's transfer functions")

    # bank code and vtune that hold the output: the start point, where the Kvco pair that the other loop benches
    # take there holds the target within the hold's tolerance, and otherwise the hold search
    start = tank.start_point(setting, "real")
    found = tank.start_pair(setting, start, F_TARGET)
    if found is not None and found[2] > 0 and abs(found[3]) <= tank.HOLD_TOLERANCE:
        code, vtune, kvco = found[:3]
    else:
        code, vtune = tank.hold(setting, F_TARGET, start=start)
        kvco = None
    clock.stage("hold")
    say("code", code)
    say("vtune_v", vtune)

    # ISF from charge kicks
    period = 1 / F_TARGET
    step = period / STEPS_PER_CYCLE
    deck, times = kick_deck(setting, code, vtune, period, step)
    spice.run(setting, deck, "kicks")
    clock.stage("kicks")
    run = waves(setting, "kicks")
    f0 = measure.frequency(run["time"], run["i_p"] - run["i_n"], 0.0, "rise", start=SETTLE_BEFORE_KICKS / 2,
                           stop=SETTLE_BEFORE_KICKS)
    if abs(f0 - F_TARGET) > 0.01 * F_TARGET:
        raise NoiseBenchError(f"the kick run oscillates at {f0 / 1e9:.4f} GHz, not at the held frequency")
    if 1 / (f0 * step) < STEPS_PER_CYCLE * 0.99:
        raise NoiseBenchError(f"{1 / (f0 * step):.0f} steps a cycle, fewer than {STEPS_PER_CYCLE}")
    period = 1 / f0
    window = (run["time"] > SETTLE_BEFORE_KICKS / 2) & (run["time"] < SETTLE_BEFORE_KICKS)
    amplitude = np.mean([np.ptp(run[node][window]) / 2 for node in ("i_p", "i_n", "q_p", "q_n")])
    capacitance = 2 / ((2 * np.pi * f0) ** 2 * coil_inductance())
    q_max = capacitance * amplitude

    phases, steps, iq_deg, drift_residual = extract_isf(run, times, period)
    gamma = steps * q_max / (KICK_CHARGE * kick_signs(len(times)))
    coefficients = isf.fit(phases, gamma)
    residual = np.sqrt(np.mean((isf.evaluate(coefficients, phases) - gamma) ** 2))
    gamma_rms = isf.rms(coefficients)
    say("f_osc_ghz", f0 / 1e9, 6)
    say("amplitude_v", amplitude)
    say("c_tank_pf", capacitance * 1e12)
    say("q_max_pc", q_max * 1e12)
    say("kick_charge_pct", 100 * KICK_CHARGE / q_max, 3)
    say("kicks", len(times))
    say("iq_phase_deg", iq_deg)
    say("gamma_rms", gamma_rms)
    say("gamma_rms_ideal", np.sqrt(1 / (2 * TANKS ** 2)))
    say("gamma_rms_squared", gamma_rms ** 2)
    say("gamma_rms_squared_ideal", 1 / (2 * TANKS ** 2))
    say("gamma_mean", isf.mean(coefficients), 3)
    say("isf_fit_residual", residual, 3)
    say("isf_drift_residual_fs", drift_residual * 1e15, 3)
    print("kick  node  sign  phase_deg  gamma")
    for index, (phase, sign, value) in enumerate(zip(phases, kick_signs(len(times)), gamma)):
        print(f"{index:4d}  {'i_p' if index % 2 == 0 else 'q_p'}  {'+' if sign > 0 else '-':>4}  "
              f"{np.degrees(phase) % 360:9.1f}  {value:+.4f}")

    # device noise at bias points around the cycle
    points, voltages = bias_points(run, period)
    spice.run(setting, tank_noise_deck(setting, code, vtune, points, voltages, coefficients,
                                       np.radians(iq_deg), q_max, f0), "tank_noise")
    clock.stage("tank_noise")
    _, white = spectra(setting, "tank_white", BIAS_POINTS)
    _, single = spectra(setting, "tank_single", BIAS_POINTS)
    f_flicker, flicker = spectra(setting, "tank_flicker", BIAS_POINTS)
    white_rate = float(np.mean(white))
    f = np.logspace(np.log10(F_LOW), np.log10(F_HIGH), 241)
    rate = white_rate + noise.log_interpolate(f_flicker, np.mean(flicker, axis=0), f)
    vco_ssb = noise.ssb_from_rate(rate, f)
    weighted_density = white_rate * q_max ** 2 / gamma_rms ** 2
    print("point  phase_deg  i_p_v  i_n_v  tank_noise_pa_rthz  weighted_rate_rad2_s")
    for index, phase in enumerate(points):
        print(f"{index:5d}  {np.degrees(phase):9.1f}  {voltages['i_p'][index]:5.3f}  {voltages['i_n'][index]:5.3f}  "
              f"{1e12 * np.sqrt(single[index][0]):18.2f}  {white[index][0]:.4e}")
    at_report = np.interp(np.log(F_REPORT), np.log(f), np.log(rate))
    say("tank_noise_pa_rthz", 1e12 * np.sqrt(np.mean(single)))
    say("tank_noise_weighted_pa_rthz", 1e12 * np.sqrt(weighted_density))
    say("vco_pn_1mhz_dbc", noise.dbc(noise.ssb_from_rate(np.exp(at_report), F_REPORT)))
    say("vco_pn_1mhz_spec_form_dbc", noise.dbc(noise.ssb_from_rate(np.exp(at_report), F_REPORT, 4)))
    say("vco_pn_1mhz_white_eq6_dbc", noise.phase_noise_dbc(gamma_rms, weighted_density, q_max, F_REPORT))

    # reference path, dividers, pump and filter
    spice.run(setting, edge_deck(setting, vtune), "edges")
    clock.stage("edges")
    edges = spice.vectors(setting, "edges")
    t_edges = np.real(edges["time"])
    node = {name: trace(edges, name, "edges.raw") for name in ("xref.x1", "ref_clk", "up_b", "dn_b", "up", "dn")}
    x1_level = 0.5 * (node["xref.x1"].max() + node["xref.x1"].min())
    overlap = ((node["up"] > vdd / 2) & (node["dn"] > vdd / 2)).astype(float)
    rises = measure.crossings(t_edges, overlap, 0.5, "rise", start=1e-9 + 1 / F_REF)
    falls = measure.crossings(t_edges, overlap, 0.5, "fall", start=1e-9 + 1 / F_REF)
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(widths) < 2:
        raise NoiseBenchError("fewer than two reset pulses with both UP and DN high")
    t_on = float(np.median(widths))
    slews = {"x1": slew(t_edges, node["xref.x1"], x1_level, "fall"),
             "ref_clk": slew(t_edges, node["ref_clk"], vdd / 2, "rise"),
             "up_b": slew(t_edges, node["up_b"], vdd / 2, "fall"),
             "dn_b": slew(t_edges, node["dn_b"], vdd / 2, "fall"),
             "d2_p": slew(run["time"], run["d2_ip"], vdd / 2, "rise"),
             "div_clk": slew(run["time"], run["div_clk"], vdd / 2, "rise")}

    spice.run(setting, stage_deck(setting, vtune), "stages")
    clock.stage("stages")
    trips = spice.figures(spice.log_text(setting, "stages"))
    for name in STAGES:
        trip = spice.figure(trips, f"trip_{name}", "stages.log")
        if not 0 < trip < vdd:
            raise NoiseBenchError(f"no switching threshold found for {name}")
    sigma_v = {"x1": integrated(setting, "stage_x1")}
    sigma_v |= {name: integrated(setting, f"stage_{name}") for name in STAGES}
    sigma_t = {name: sigma_v[name] / slews[name] for name in sigma_v}
    timing = {"refbuf": np.hypot(sigma_t["x1"], sigma_t["ref_clk"]),
              "pfd_pump": np.hypot(sigma_t["up_b"], sigma_t["dn_b"]),
              "dividers": np.hypot(sigma_t["d2_p"], sigma_t["div_clk"])}

    spice.run(setting, current_deck(setting, vtune), "currents")
    clock.stage("currents")
    f_current, both = spectra(setting, "current_both", 1)
    _, off = spectra(setting, "current_off", 1)
    pump_density = noise.gated_density(f_current, np.maximum(both[0] - off[0], 1e-300), t_on * F_REF, F_REF, f)
    filter_density = noise.log_interpolate(f_current, off[0], f)

    loop = parameters.measure(setting, code, vtune, kvco=kvco, pump_gain=parameters.balance(setting).gain)
    clock.stage("loop")
    say("kvco_mhz_v", loop.kvco / 1e6)
    say("icp_ua", loop.icp * 1e6)
    say("bw_mhz", bandwidth_hz(loop) / 1e6)
    say("reset_pulse_ps", t_on * 1e12)
    for name, value in sigma_t.items():
        say(f"edge_{name}_fs", value * 1e15)

    # through the loop
    ssb = {"vco": vco_ssb * np.abs(noise.vco_transfer(loop, f)) ** 2}
    for source in ("refbuf", "pfd_pump", "dividers"):
        timing_phase = (2 * np.pi * F_REF) ** 2 * noise.timing_density(timing[source], F_REF)
        ssb[source] = 0.5 * timing_phase * np.abs(noise.reference_transfer(loop, f)) ** 2
    current_gain = np.abs(noise.current_transfer(loop, f)) ** 2
    pump_ssb = 0.5 * pump_density * current_gain
    say("jitter_pfd_edges_ps", noise.jitter_s(f, ssb["pfd_pump"], F_TARGET, F_LOW, F_HIGH) * 1e12)
    say("jitter_pump_current_ps", noise.jitter_s(f, pump_ssb, F_TARGET, F_LOW, F_HIGH) * 1e12)
    ssb["pfd_pump"] = ssb["pfd_pump"] + pump_ssb
    ssb["r1"] = 0.5 * filter_density * current_gain

    jitter = {source: noise.jitter_s(f, ssb[source], F_TARGET, F_LOW, F_HIGH) for source in SOURCES}
    total = np.sqrt(sum(value ** 2 for value in jitter.values()))
    for source in SOURCES:
        say(f"jitter_{source}_ps", jitter[source] * 1e12)
        say(f"share_{source}_pct", 100 * jitter[source] ** 2 / total ** 2, 3)
    say("pn_1mhz_dbc", noise.dbc(np.interp(np.log(F_REPORT), np.log(f), sum(ssb.values()))))
    say("cpu_s", clock.seconds(), 4)
    say("jitter_ps", total * 1e12)

    write_spectrum(setting, f, ssb, vco_ssb, total * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, tank.TankError, IsfError, NoiseError, LoopError, ParameterError, MeasureError,
            NoiseBenchError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
