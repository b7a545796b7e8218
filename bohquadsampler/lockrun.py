import argparse
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, spice
from .rawfile import RawFileError, read, vector
from .spice import SpiceError

ROOT = spice.ROOT
REF_PERIOD = 6.4e-9
REF_EDGE = 100e-12
RATIO = 32
MIN_HOLD = 60e-9
PORTS = ("vdd vss ref_in ref_en i_p i_n q_p q_n vtune ref_clk div_clk comp_hi comp_lo "
         "bank0 bank1 bank2 bank3 trim0 trim1 bias_en vco_en cp_en preset").split()
VERILOG_A_MODELS = ("qvco_behav", "div_behav")
FIT_STEP = 2e-12
DIVIDE_BY_2 = ("xpll.d2_ip", "xpll.d2_in")
DIVIDE_BY_16 = tuple(f"xpll.xdiv16.q{index}" for index in range(4, 0, -1))
ALIGN_PERIODS = 25
ALIGN_WINDOW = 11.5e-9
ALIGN_NEAR = 0.45e-9
FREE_REF = 0.75
STOP_TAIL = 0.5e-9
MAX_TRANSISTOR_STEP = 4e-12
TIMING_HOLD = 20e-9
CORRECT_LEAD = 16e-9
CORRECT_WINDOW = 12e-9
CORRECT_CYCLES = 50
INJECT_RAMP = 0.1e-9
INJECT_FLAT = 0.8e-9


class LockBenchError(Exception):
    pass


@dataclass
class Result:
    close: float
    times: np.ndarray
    errors: np.ndarray
    vtune_close: float
    vtune_final: float
    power_mw: float
    seconds: float
    time: np.ndarray = field(repr=False)
    waves: dict = field(repr=False)
    frequency: float = 0.0
    vtune_release: float = 0.0
    placement_ps: float = 0.0
    hold_frequency: float = 0.0
    preset_step: float = 0.0

    @property
    def start_error_ps(self):
        return abs(self.errors[0]) * 1e12

    @property
    def lock_error_ps(self):
        return float(np.max(np.abs(self.errors[-10:]))) * 1e12


def parser(description="closed-loop run in ngspice from a settled oscillator"):
    parser = argparse.ArgumentParser(description=description, fromfile_prefix_chars="@")
    parser.add_argument("--top", default="spice/pll_analog.spice")
    parser.add_argument("--code", type=int, help="bank code, 0 to 15 (default: the code that holds --f-target)")
    parser.add_argument("--vtune", type=float, help="preset Vtune in volts (default: found with --code)")
    parser.add_argument("--trim", type=int, default=2, help="pump trim code, 0 to 3")
    parser.add_argument("--f-target", type=float, default=5e9)
    parser.add_argument("--ic", default="", help="more initial conditions, node=value,...")
    parser.add_argument("--error-ps", type=float, default=150.0)
    parser.add_argument("--cycles", type=int, default=62)
    parser.add_argument("--tstep", type=float, default=2e-12)
    parser.add_argument("--trtol", type=float,
                        help="ngspice truncation error factor (default: ngspice's own, 7)")
    parser.add_argument("--hold", type=float, default=62e-9,
                        help="time from the oscillator's start to the divider's release, at least 60 ns")
    parser.add_argument("--correct-preset", action="store_true",
                        help="move the preset Vtune to the target frequency before the release, inside the closed "
                             "run on the analog top and from a free run at the same step on other tops")
    parser.add_argument("--corner", default="tt", help="corner of a run by hand")
    parser.add_argument("--workdir", help="run folder (default build/runs/loop/BENCH, or $SIGNOFF_DIR)")
    parser.add_argument("--plot", help="PNG of Vtune and the PFD error")
    return parser


def check(parser, args):
    if args.code is not None and not 0 <= args.code <= 15:
        parser.error("--code must be 0 to 15")
    if args.vtune is not None and args.code is None:
        parser.error("--vtune needs --code")
    if not 0 <= args.trim <= 3:
        parser.error("--trim must be 0 to 3")
    if not 10 <= args.cycles <= 125:
        parser.error("--cycles must be 10 to 125")
    if args.error_ps <= 0 or args.error_ps >= 0.4 * REF_PERIOD * 1e12:
        parser.error("--error-ps must be positive and well inside a reference period")
    if args.hold < MIN_HOLD:
        parser.error("--hold must be at least 60 ns, so that the oscillator has settled")
    if not 0 < args.tstep <= 20e-12:
        parser.error("--tstep must be positive and at most 20 ps")
    if args.trtol is not None and not 1 <= args.trtol <= 50:
        parser.error("--trtol must be 1 to 50")
    top = ROOT / args.top
    if not top.is_file():
        parser.error(f"--top {args.top} does not exist")
    if args.tstep > MAX_TRANSISTOR_STEP and not re.search(r"\bqvco_behav\b", top.read_text()):
        parser.error("--tstep above 4 ps leaves fewer than 50 steps in a cycle of the transistor oscillator")
    return args


def options(argv=None):
    command = parser()
    return check(command, command.parse_args(argv))


def parameter_text(parameters):
    return " ".join(f"{name}={value:.9g}" for name, value in parameters.items())


def _initial_conditions(args, vtune):
    # With the reference parked at its mean level the reference buffer's input sits inside its Schmitt trigger's
    # hysteresis, and the operating point leaves the trigger between its states. It resolved high in one run of
    # two and pumped Vtune to the rail through the hold, so the trigger starts in the state that the
    # reference's fall ahead of its first edge leaves it in.
    pairs = [("vtune", vtune), ("xpll.xlpf.zero", vtune), ("xpll.xref.x2", 0.0)]
    for item in filter(None, (part.strip() for part in args.ic.split(","))):
        node, equals, value = item.partition("=")
        if not equals:
            raise LockBenchError(f"initial condition {item!r} is not node=value")
        pairs.append((node.strip().lower(), float(value)))
    conditions = {}
    for node, value in pairs:
        # a port of the top is the outer net of the same name
        words = node.split(".")
        if len(words) == 2 and words[0] == "xpll" and words[1] in PORTS:
            node = words[1]
        conditions[node] = value
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in conditions.items())


def _truncation(args):
    return f" trtol={args.trtol:g}" if args.trtol else ""


def deck(args, setting, plan, name, ref_first, stop, run=("run",)):
    top = plan["top"]
    levels = {f"bank{bit}": (plan["code"] >> bit) & 1 for bit in range(4)}
    levels |= {f"trim{bit}": (args.trim >> bit) & 1 for bit in range(2)}
    levels |= {"bias_en": 1, "cp_en": 1, "preset": 0, "ref_en": 1}
    instance = "xpll " + " ".join(PORTS) + " pll_analog"
    if plan.get("parameters"):
        instance += " " + parameter_text(plan["parameters"])
    delay = ref_first - REF_EDGE / 2
    high = REF_PERIOD / 2 - REF_EDGE
    saves = ["v(ref_clk)", "v(div_clk)", "v(vtune)", "i(vsupply)", *plan.get("saves", [])]

    lines = [f"* closed-loop run {name}, {top.name} at {setting.corner}", *spice.includes(setting, top), "",
             instance, "",
             "vsupply vdd 0 {vdd}", "vground vss 0 0", "vload_supply vdd_load 0 {vdd}", "",
             "* The reference rests at its mean level and falls to 0 V half a period before its first rising",
             "* edge. The buffer's input capacitor then starts at its settled charge, where a start from 0 V",
             "* would drift the buffer's delay by over 20 ps through the first 30 cycles.",
             f"vref_mean ref_base 0 pwl(0 {{vdd/2}} {delay - REF_PERIOD / 2:.6e} {{vdd/2}} "
             f"{delay - REF_PERIOD / 2 + REF_EDGE:.6e} 0)",
             f"vref ref_source ref_base pulse(0 {{vdd}} {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} "
             f"{REF_PERIOD:.6e})",
             "rref ref_source ref_in 50",
             "cref ref_in vss 0.3p", ""]
    lines += [f"v{pin} {pin} 0 {{{level}*vdd}}" for pin, level in levels.items()]
    if plan.get("correct"):
        idle = "pwl(0 0 1e-12 0 2e-12 0 3e-12 0 4e-12 0)"
        lines += ["", "* charge steps on the filter's two nodes, set inside the run to correct the preset",
                  f"iinj_zero 0 xpll.xlpf.zero {idle}", f"iinj_vtune 0 vtune {idle}"]

    # The pump is enabled from the start, because its bias takes over 25 ns to settle after cp_en. It delivers
    # no charge while the divider is held in reset and the reference rests, since the pfd is then idle.
    lines += [f"vvco_en vco_en 0 pwl(0 0 {args.hold:.6e} 0 {args.hold + REF_EDGE:.6e} {{vdd}})", "",
              "xload_i vdd_load vss i_p i_n serin_load", "xload_q vdd_load vss q_p q_n serin_load", "",
              # klu moved the free run's first div_clk edge at tt by 0.01 ps and took 9 % less CPU time
              _initial_conditions(args, plan["vtune"]), ".options method=trap klu" + _truncation(args),
              f".tran {args.tstep:.4e} {stop:.6e} 0 {args.tstep:.4e}", "",
              ".control", *(f"pre_osdi {path}" for path in plan.get("osdi", [])),
              "set num_threads=1", "save " + " ".join(saves), *run,
              f"write {name}.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def verilog_a(setting, top):
    text = top.read_text()
    paths = []
    for model in VERILOG_A_MODELS:
        if re.search(rf"\b{model}\b", text) and not spice._loaded_elsewhere(setting, model):
            osdi = ROOT / "build/va" / f"{model}.osdi"
            if not osdi.is_file():
                raise LockBenchError(f"{osdi} does not exist; run make va first")
            paths.append(osdi)
    return paths


def _load(setting, name, stop, extra=()):
    path = setting.workdir / f"{name}.raw"
    data = read(path)
    time = vector(data, "time", path).real
    if time[-1] < 0.999 * stop:
        raise LockBenchError(f"{path} ends at {time[-1]:.4e} s, before {stop:.4e} s")
    waves = {node: vector(data, node, path).real for node in ("ref_clk", "div_clk", "vtune", *extra)}
    waves["supply"] = vector(data, "i(vsupply)", path).real
    return time, waves


def ppm(frequency, f_target):
    return (frequency / f_target - 1) * 1e6


def oscillator_frequency(plan, time, waves, start, stop):
    keep = (time >= start) & (time <= stop)
    if plan.get("theta_f0"):
        # the Verilog-A oscillator's excess phase, f = f0 + (d theta/dt) / 2 pi
        theta = waves["xpll.theta"]
        excess = (np.interp(stop, time, theta) - np.interp(start, time, theta)) / (2 * np.pi * (stop - start))
        return plan["theta_f0"] + excess
    tank = waves["xpll.tank_ip"][keep] - waves["xpll.tank_in"][keep]
    edges = measure.crossings(time[keep], tank, 0.0, "rise")
    if len(edges) < 20:
        raise LockBenchError(f"{len(edges)} tank cycles from {start:.3e} to {stop:.3e} s; the oscillator has not started")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def frequency_nodes(plan):
    return ("xpll.theta",) if plan.get("theta_f0") else ("xpll.tank_ip", "xpll.tank_in")


@dataclass
class Start:
    first_div: float
    ref_delay: float
    frequency: float
    vtune: float
    seconds: float
    release: float = 0.0
    d2_near: float = 0.0
    d2_period: float = 0.0
    d2_trigger: float = 0.0
    stop: float = 0.0


def aligned(top):
    return bool(re.search(r"\bdiv2_cml\b", Path(top).read_text()))


def divide_by_2_edges(time, waves, stop):
    d2 = waves[DIVIDE_BY_2[0]] - waves[DIVIDE_BY_2[1]]
    near = measure.crossings(time, d2, 0.0, "rise", start=stop - ALIGN_NEAR, stop=stop)
    span = measure.crossings(time, d2, 0.0, "rise", start=stop - ALIGN_WINDOW, stop=stop)
    if len(near) == 0 or len(span) < ALIGN_PERIODS + 1:
        raise LockBenchError(f"the divide-by-2 output gave {len(span)} rising edges in the "
                             f"{ALIGN_WINDOW * 1e9:.1f} ns before {stop:.4e} s, need {ALIGN_PERIODS + 1}")
    return float(near[0]), float((span[ALIGN_PERIODS] - span[0]) / ALIGN_PERIODS)


def prerun(args, setting, plan, name="prerun", timing=True, align_run=False):
    # The reference starts after the first divider edge here, so the idle pfd leaves the divider alike in both
    # runs until then. The aligned start needs the edge soon after the release, and so takes 0.75 periods.
    ref_first = args.hold + (FREE_REF if align_run else 1.2) * REF_PERIOD
    stop = ref_first + (0.8e-9 if align_run else 1.5e-9) if timing else args.hold
    nodes = frequency_nodes(plan) + (DIVIDE_BY_2 + DIVIDE_BY_16 if align_run else ())
    plan = dict(plan, saves=[f"v({node})" for node in nodes])
    seconds = spice.run(setting, deck(args, setting, plan, name, ref_first, stop), name)
    time, waves = _load(setting, name, stop, nodes)
    level = setting.vdd / 2

    frequency = oscillator_frequency(plan, time, waves, args.hold - 12e-9, args.hold)
    vtune = float(np.interp(args.hold, time, waves["vtune"]))
    if not timing:
        return Start(0.0, 0.0, frequency, vtune, seconds)
    early = measure.crossings(time, waves["div_clk"], level, "rise", stop=args.hold)
    if len(early):
        raise LockBenchError(f"div_clk rose at {early[0]:.4e} s, before the release of reset")
    div_edges = measure.crossings(time, waves["div_clk"], level, "rise", start=args.hold)
    if len(div_edges) == 0 or div_edges[0] >= ref_first - 0.2e-9:
        raise LockBenchError(f"div_clk gave no rising edge within {ref_first - args.hold - 0.2e-9:.3e} s "
                             "of the release")
    ref_edges = measure.crossings(time, waves["ref_clk"], level, "rise", start=args.hold)
    if len(ref_edges) != 1:
        raise LockBenchError(f"ref_clk rose {len(ref_edges)} times in the {name} run, expected once")
    start = Start(float(div_edges[0]), float(ref_edges[0] - ref_first), frequency, vtune, seconds)
    return align(args, start, time, waves, level) if align_run else start


def align(args, start, time, waves, level):
    # The closed run stops ahead of its own release and of the reference's fall to 0 V, so both can still be
    # moved. With the release shifted by up to one divide-by-2 period, the fall comes no earlier than this.
    fall = start.first_div - args.error_ps * 1e-12 - start.ref_delay - REF_PERIOD / 2 - REF_EDGE / 2
    start.stop = min(args.hold - 0.5e-9, fall - ALIGN_NEAR - 0.1e-9)
    if start.stop < args.hold - 2.5e-9:
        raise LockBenchError(f"the first div_clk edge came {(start.first_div - args.hold) * 1e9:.2f} ns after the "
                             "release, too soon to place the reference after the stop")
    start.release = args.hold
    start.d2_near, start.d2_period = divide_by_2_edges(time, waves, start.stop)
    start.d2_trigger = trigger(time, waves, start.first_div, level)
    return start


def trigger(time, waves, first_div, level):
    # Each divide-by-16 stage switches within half its clock period, so the edge that set the first div_clk edge
    # is found by stepping back one stage at a time to the last edge of its clock.
    edge = first_div
    for node in DIVIDE_BY_16:
        before = measure.crossings(time, waves[node], level, "both", stop=edge)
        if len(before) == 0:
            raise LockBenchError(f"{node} has no edge before {edge:.4e} s")
        edge = before[-1]
    d2 = waves[DIVIDE_BY_2[0]] - waves[DIVIDE_BY_2[1]]
    before = measure.crossings(time, d2, 0.0, "both", stop=edge)
    if len(before) == 0:
        raise LockBenchError(f"the divide-by-2 output has no edge before {edge:.4e} s")
    return float(before[-1])


def comparisons(args, time, waves, level):
    ref_edges = measure.crossings(time, waves["ref_clk"], level, "rise")
    if len(ref_edges) < args.cycles + 1:
        raise LockBenchError(f"{len(ref_edges)} ref_clk edges in the run, need {args.cycles + 1}")
    close = ref_edges[0] - REF_PERIOD / 2
    early = measure.crossings(time, waves["div_clk"], level, "rise", stop=close)
    if len(early):
        raise LockBenchError(f"div_clk rose at {early[0]:.4e} s, before the first reference edge")
    window = ref_edges[args.cycles] + REF_PERIOD / 2
    times, errors = measure.pfd_errors(time, waves["ref_clk"], waves["div_clk"], level, start=close, stop=window)
    if len(times) != args.cycles + 1:
        raise LockBenchError(f"{len(times)} comparisons, expected {args.cycles + 1}")

    # a placement that missed by far is a fault of the bench, not a figure of the loop
    if abs(errors[0] * 1e12 - args.error_ps) > 0.3 * args.error_ps:
        raise LockBenchError(f"first comparison {errors[0] * 1e12:.1f} ps, placed for {args.error_ps:.1f} ps")
    return times, errors


def correction_pct(errors, cycles):
    # signed, so that a correction of the wrong sign reads negative
    if len(errors) <= cycles or errors[0] == 0:
        raise LockBenchError(f"{len(errors)} comparisons cannot show a correction over {cycles} cycles")
    return float((errors[0] - errors[cycles]) / errors[0] * 100)


def count_error(counts):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise LockBenchError("no divider periods were counted")
    return int(np.max(np.abs(counts - RATIO)))


def correction(args, plan):
    # The frequency late in the hold gives the Vtune that holds the target, and a charge step on each filter
    # node takes both nodes to it at once. Vtune is still relaxing through R1 from the varactors' charge at
    # the start, so the two nodes are set equal and nothing flows through R1 afterwards. The window and the
    # step end ahead of the divide-by-2 edges that the placement reads.
    fix = plan["correct"]
    at = args.hold - CORRECT_LEAD
    begin = at - CORRECT_WINDOW
    # the run stops at the first time point past its stop, so the voltages are read just before it
    read = at - 20e-12
    tank = "v(xpll.tank_ip)=v(xpll.tank_in)"
    rise, flat = at + INJECT_RAMP, at + INJECT_RAMP + INJECT_FLAT
    span = INJECT_RAMP + INJECT_FLAT
    lines = [f"stop when time = {at:.9e}", "run",
             "let hold_first = -1", "let hold_last = -1",
             f"meas tran hold_first when {tank} rise=1 from={begin:.9e}",
             f"meas tran hold_last when {tank} rise={CORRECT_CYCLES + 1} from={begin:.9e}",
             f"if hold_first < 0 | hold_last < 0 | hold_last > {read:.9e}",
             "echo \"error: the tank did not give its cycles before the preset correction\"", "quit 1", "end",
             f"meas tran hold_vtune avg v(vtune) from={begin:.9e} to={read:.9e}",
             f"meas tran vtune_now avg v(vtune) from={read - 1e-9:.9e} to={read:.9e}",
             f"meas tran zero_now find v(xpll.xlpf.zero) at={read:.9e}",
             f"let hold_f = {CORRECT_CYCLES} / (hold_last - hold_first)",
             f"let hold_target = hold_vtune + ({args.f_target:.9e} - hold_f) / {fix.kvco:.9e}",
             f"let zero_current = (hold_target - zero_now) * {fix.c1:.6e} / {span:.4e}",
             f"let vtune_current = (hold_target - vtune_now) * {fix.c2:.6e} / {span:.4e}",
             *_vector("zero_wave", [0, 0, f"{at:.9e}", 0, f"{rise:.9e}", "zero_current", f"{flat:.9e}",
                                    "zero_current", f"{flat + INJECT_RAMP:.9e}", 0]),
             *_vector("vtune_wave", [0, 0, f"{at:.9e}", 0, f"{rise:.9e}", "vtune_current", f"{flat:.9e}",
                                     "vtune_current", f"{flat + INJECT_RAMP:.9e}", 0]),
             "alter @iinj_zero[pwl] = zero_wave", "alter @iinj_vtune[pwl] = vtune_wave",
             "let preset_step = hold_target - hold_vtune",
             "echo \"hold_frequency_hz = $&hold_f\"", "echo \"preset_step_v = $&preset_step\"",
             "echo \"hold_vtune_v = $&hold_vtune\"", "echo \"preset_v = $&hold_target\""]
    return lines


def placement(args, setting, start, go="run"):
    # The release is moved to the free run's phase against the divide-by-2 output, so the divider counts alike.
    # Its first edge then follows the same divide-by-2 edge, whose distance scales with the oscillator period,
    # and the delay of the divide-by-16 stages, which does not.
    # ngspice prints a value to six digits only, so the new times reach alter as vectors.
    vdd = setting.vdd
    begin = start.stop - ALIGN_WINDOW
    edge = f"v({DIVIDE_BY_2[0]})=v({DIVIDE_BY_2[1]})"
    lead = args.error_ps * 1e-12 + start.ref_delay + REF_EDGE / 2
    lines = [f"stop when time = {start.stop:.9e}", go,
             "let near_edge = -1", "let first_edge = -1", "let last_edge = -1",
             f"meas tran near_edge when {edge} rise=1 from={start.stop - ALIGN_NEAR:.9e}",
             f"meas tran first_edge when {edge} rise=1 from={begin:.9e}",
             f"meas tran last_edge when {edge} rise={ALIGN_PERIODS + 1} from={begin:.9e}",
             f"let scale = (last_edge - first_edge) / {ALIGN_PERIODS * start.d2_period:.12e}",
             f"let release_at = near_edge + {start.release - start.d2_near:.12e} * scale",
             f"let div_at = near_edge + {start.d2_trigger - start.d2_near:.12e} * scale + "
             f"{start.first_div - start.d2_trigger:.12e}",
             f"let delay_at = div_at - {lead:.12e}",
             f"if near_edge < 0 | first_edge < 0 | last_edge < 0 | release_at < {start.stop:.9e}",
             "echo \"error: the divide-by-2 output was not found before the stop\"", "quit 1", "end",
             f"if delay_at - {REF_PERIOD / 2:.6e} < {start.stop:.9e}",
             "echo \"error: the reference would fall before the stop\"", "quit 1", "end",
             *_vector("enable_wave", [0, 0, "release_at", 0, f"release_at + {REF_EDGE:.6e}", f"{vdd:g}"]),
             *_vector("mean_wave", [0, f"{vdd / 2:g}", f"delay_at - {REF_PERIOD / 2:.6e}", f"{vdd / 2:g}",
                                    f"delay_at - {REF_PERIOD / 2 - REF_EDGE:.6e}", 0]),
             *_vector("pulse_wave", [0, f"{vdd:g}", "delay_at", f"{REF_EDGE:.6e}", f"{REF_EDGE:.6e}",
                                     f"{REF_PERIOD / 2 - REF_EDGE:.6e}", f"{REF_PERIOD:.6e}"]),
             "alter @vvco_en[pwl] = enable_wave", "alter @vref_mean[pwl] = mean_wave",
             "alter @vref[pulse] = pulse_wave",
             "resume"]
    return lines


def _vector(name, values):
    return [f"let {name} = vector({len(values)})",
            *(f"let {name}[{index}] = {value}" for index, value in enumerate(values))]


def predicted_first_div(start, time, waves):
    near, period = divide_by_2_edges(time, waves, start.stop)
    return near + (start.d2_trigger - start.d2_near) * period / start.d2_period + start.first_div - start.d2_trigger


def closed_run(args, setting, plan, name, start, extra=()):
    ref_first = start.first_div - args.error_ps * 1e-12 - start.ref_delay
    nodes = tuple(extra)
    run = ("run",)
    if start.stop:
        nodes = tuple(dict.fromkeys(nodes + frequency_nodes(plan) + DIVIDE_BY_2))
        if plan.get("correct"):
            nodes += ("xpll.xlpf.zero",)
            run = correction(args, plan) + placement(args, setting, start, go="resume")
        else:
            run = placement(args, setting, start)
    stop = start.first_div + ALIGN_NEAR + args.cycles * REF_PERIOD + STOP_TAIL
    plan = dict(plan, saves=[*plan.get("saves", []), *(f"v({node})" for node in nodes)])
    seconds = spice.run(setting, deck(args, setting, plan, name, ref_first, stop, run), name)
    time, waves = _load(setting, name, stop, nodes)
    level = setting.vdd / 2

    times, errors = comparisons(args, time, waves, level)
    frequency, vtune, missed = start.frequency, start.vtune, 0.0
    if start.stop:
        frequency = oscillator_frequency(plan, time, waves, args.hold - 12e-9, args.hold)
        vtune = float(np.interp(args.hold, time, waves["vtune"]))
        first = measure.crossings(time, waves["div_clk"], level, "rise", start=start.stop)[0]
        missed = first - predicted_first_div(start, time, waves)
        # the placement from the free run must hold to a fraction of a picosecond, or the free run's edge was
        # not the one that this run gives
        if abs(errors[0] * 1e12 - args.error_ps) > 1.0:
            raise LockBenchError(f"first comparison {errors[0] * 1e12:.2f} ps, placed for {args.error_ps:.2f} ps "
                                 f"(first div_clk edge {missed * 1e12:+.2f} ps from its prediction)")
    locked = (time >= times[0]) & (time <= times[-1])
    span = time[locked][-1] - time[locked][0]
    power = -np.trapezoid(waves["supply"][locked], time[locked]) / span * setting.vdd
    result = Result(times[0], times, errors, mean_vtune(time, waves["vtune"], times[0]),
                    float(np.interp(times[-1], time, waves["vtune"])), power * 1e3, seconds, time, waves,
                    frequency, vtune, missed * 1e12)
    if plan.get("correct"):
        values = spice.figures(spice.log_text(setting, name))
        result.hold_frequency = spice.figure(values, "hold_frequency_hz", f"{name}.log")
        result.preset_step = spice.figure(values, "preset_step_v", f"{name}.log")
    return result


def mean_vtune(time, vtune, close):
    # The varactors put a ripple of about 30 mV peak to peak at four times the oscillator frequency on Vtune,
    # so a single sample misses the operating point by up to 15 mV. The mean is taken over the half period
    # ahead of the first pump pulse, which steps Vtune by tens of mV.
    keep = (time >= close - REF_PERIOD / 2) & (time <= close - 0.1e-9)
    if np.count_nonzero(keep) < 100:
        raise LockBenchError(f"{np.count_nonzero(keep)} Vtune samples ahead of the first comparison, need 100")
    return float(np.trapezoid(vtune[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def start_line(result):
    line = (f"closed run: {result.frequency / 1e9:.6f} GHz and Vtune {result.vtune_release:.4f} V at the release, "
            f"{result.seconds:.1f} CPU seconds")
    if result.placement_ps:
        line += f", first div_clk edge {result.placement_ps:+.3f} ps from its placement"
    if result.hold_frequency:
        line += (f", preset moved by {result.preset_step * 1e3:+.2f} mV from {result.hold_frequency / 1e9:.6f} GHz "
                 "late in the hold")
    return line


def plot(path, title, result, model=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, waves = result.time, result.waves
    keep = time >= result.close - 20e-9
    step = max(1, int(np.count_nonzero(keep)) // 3000)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=72)
    upper.plot(time[keep][::step] * 1e9, waves["vtune"][keep][::step], lw=0.8)
    upper.axvline(result.close * 1e9, color="gray", lw=0.5, ls=":")
    upper.set_ylabel("Vtune (V)")
    lower.plot(result.times * 1e9, result.errors * 1e12, "o-", ms=2.5, lw=0.8, label="ngspice")
    if model is not None:
        lower.plot(result.times[0] * 1e9 + model[0] * 1e9, model[1] * 1e12, lw=0.8, label="model")
        lower.legend(fontsize=8)
    lower.axhline(0, color="gray", lw=0.5)
    lower.set_ylabel("PFD error (ps)")
    lower.set_xlabel("time (ns)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def hold_point(args, setting):
    if args.code is not None and args.vtune is not None:
        return args.code, args.vtune, "given"
    from . import tank
    if args.code is not None:
        raise LockBenchError("--code without --vtune is not supported; give both or neither")
    code, vtune = tank.hold(setting, f_target=args.f_target, start=tank.start_point(setting, "real"))
    return int(code), float(vtune), "tank.hold"


def held_kvco(args, setting):
    # The Kvco pair straddles the start point, so the mean of its two frequencies stands in for the hold's own
    # run there, to the same tolerance. Only a start that misses pays for the hold search and a second pair.
    from . import tank
    start = tank.start_point(setting, "real") if args.code is None else None
    found = tank.start_pair(setting, start, args.f_target)
    if found is not None:
        code, vtune, kvco, error = found
        if kvco <= 0:
            raise LockBenchError(f"code {code}: Kvco at {vtune:.4f} V is {kvco / 1e6:.1f} MHz/V, not positive")
        if abs(error) <= tank.HOLD_TOLERANCE:
            return code, vtune, kvco, "start point"
        print(f"start point at code {code}, {vtune:.4f} V is {error / 1e6:+.2f} MHz off; searching",
              file=sys.stderr, flush=True)
    code, vtune, source = hold_point(args, setting)
    return code, vtune, tank.kvco(setting, code, [vtune])[0], source


@dataclass
class Correction:
    kvco: float
    c1: float
    c2: float


def shifted(start, delta):
    for name in ("first_div", "release", "d2_near", "d2_trigger", "stop"):
        setattr(start, name, getattr(start, name) + delta)
    return start


def settled_start(args, setting, plan, fix=None):
    # Trap integration reads the tank slow by a step-dependent amount, so a preset is corrected from a run at the
    # run's own step and not from a deck at another step.
    if args.correct_preset and (fix is None or fix.kvco <= 0):
        raise LockBenchError("a preset correction needs the oscillator gain at the preset")
    if aligned(plan["top"]):
        if args.correct_preset:
            # The divider's timing after its release and the reference buffer's delay do not depend on the hold,
            # so a short run gives them, and the closed run corrects its own preset late in its hold.
            timing = argparse.Namespace(**{**vars(args), "hold": TIMING_HOLD})
            start = shifted(prerun(timing, setting, plan, "timing", align_run=True), args.hold - TIMING_HOLD)
            print(f"timing run: {TIMING_HOLD * 1e9:.0f} ns hold, first div_clk edge "
                  f"{(start.first_div - args.hold) * 1e9:.4f} ns after the release, ref_in to ref_clk delay "
                  f"{start.ref_delay * 1e12:.1f} ps, {start.seconds:.1f} CPU seconds")
            return dict(plan, correct=fix), start, start.seconds
        start = prerun(args, setting, plan, "prerun", align_run=True)
        print(f"pre-run: {start.frequency / 1e9:.6f} GHz and Vtune {start.vtune:.4f} V at the release with the "
              f"preset at {plan['vtune']:.4f} V, first div_clk edge at {start.first_div * 1e9:.4f} ns, ref_in to "
              f"ref_clk delay {start.ref_delay * 1e12:.1f} ps, {start.seconds:.1f} CPU seconds")
        return plan, start, start.seconds

    seconds = 0.0
    if args.correct_preset:
        free = prerun(args, setting, plan, "free", timing=False)
        seconds = free.seconds
        shifted_vtune = plan["vtune"] + (args.f_target - free.frequency) / fix.kvco
        print(f"free run: {free.frequency / 1e9:.6f} GHz with the preset at {plan['vtune']:.4f} V (Vtune "
              f"{free.vtune:.4f} V at the release), preset moved to {shifted_vtune:.4f} V, {seconds:.1f} CPU seconds")
        plan = dict(plan, vtune=shifted_vtune)
    start = prerun(args, setting, plan)
    print(f"pre-run: {start.frequency / 1e9:.6f} GHz and Vtune {start.vtune:.4f} V at the release, first div_clk "
          f"edge at {start.first_div * 1e9:.4f} ns, ref_in to ref_clk delay {start.ref_delay * 1e12:.1f} ps, "
          f"{start.seconds:.1f} CPU seconds")
    return plan, start, seconds + start.seconds


def cpu_seconds():
    # the whole bench: this process and every ngspice run it started
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(item.ru_utime + item.ru_stime for item in usage)


def run_bench(main, name):
    try:
        sys.exit(main())
    except Exception as error:
        if not failed(error):
            raise
        print(f"{name} bench failed: {error}")
        sys.exit(1)


def failed(error):
    return isinstance(error, (LockBenchError, SpiceError, RawFileError, measure.MeasureError, ImportError,
                              ValueError, OSError))


FIT_STEPS = 100
FIT_REACH = 0.005
DIVIDER_COUNTS = (16, 8, 4, 2, 1, 1)


@dataclass
class OscillatorFit:
    f_center: float
    kvco: float
    c_vtune: float
    amplitude: float


def fit_steps(f_target):
    # tank.points counts its steps in a cycle at 5.5 GHz, so the count is scaled to give 100 steps a cycle up to
    # 0.5 % above the target, which every hold point lies well within
    from . import tank
    return int(np.ceil(FIT_STEPS * f_target * (1 + FIT_REACH) / tank.F_HIGHEST))


def oscillator_fit(setting, code, vtune, step=0.02, f_target=5e9):
    from . import tank
    steps = fit_steps(f_target)
    points = tank.points(setting, [(code, vtune - step), (code, vtune + step)], steps_per_cycle=steps)
    f = np.array([point.f_hz for point in points])
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LockBenchError(f"tank points at code {code} hold a frequency that is not positive: {f}")
    if np.any(f * FIT_STEPS > tank.F_HIGHEST * steps):
        raise LockBenchError(f"tank points at code {code} run at {f / 1e9} GHz, fewer than {FIT_STEPS} steps a cycle")
    kvco = (f[1] - f[0]) / (2 * step)
    if kvco <= 0:
        raise LockBenchError(f"frequency falls with Vtune at code {code} ({kvco / 1e6:.1f} MHz/V)")
    c_vtune = float(np.atleast_1d(tank.vtune_capacitance(setting, code, [vtune]))[0])

    # The center is the mean of the two points and not a run of its own. The curve's bend moved it by 7.5 kHz
    # at tt (development run of signoff sim, extracted layout of the core), and the preset follows the center.
    # tank.points gives the swing of one node, the model takes the differential peak.
    amplitude = float(np.mean([point.amplitude_v for point in points]))
    return OscillatorFit(float(np.mean(f)), float(kvco), c_vtune, 2 * amplitude)


def hold_fit(args, setting, step=0.02):
    # The hold search would first run the start point alone. The fit around the start point already gives its
    # frequency, so only a start that misses the target goes through the whole search.
    from . import tank
    start = tank.start_point(setting, "real") if args.code is None else None
    if start is not None:
        code, vtune = int(start[0]), float(start[1])
        if code in tank.CODES and tank.WINDOW_LOW * setting.vdd <= vtune <= tank.WINDOW_HIGH * setting.vdd:
            fit = oscillator_fit(setting, code, vtune, step, args.f_target)
            if abs(fit.f_center - args.f_target) <= tank.HOLD_TOLERANCE:
                return code, vtune, "start point", fit
            print(f"start point at code {code}, {vtune:.4f} V holds {fit.f_center / 1e9:.6f} GHz; searching",
                  file=sys.stderr, flush=True)
    code, vtune, source = hold_point(args, setting)
    return code, vtune, source, oscillator_fit(setting, code, vtune, step, args.f_target)


def divider_deck(args, setting, fit, name, stop):
    vdd = setting.vdd
    stages = [("v(i_p)", "v(i_n)"), ("v(d2_ip)",), *[(f"v(xdiv16.q{index})",) for index in range(1, 5)],
              ("v(div_clk)",)]
    saves = " ".join(node for stage in stages for node in stage)
    lines = [f"* divider fit {name} at {setting.corner}", *spice.includes(setting), "",
             "vsupply vdd 0 {vdd}", "vground vss 0 0", "",
             "* tank from the oscillator model at the corner's frequency and swing, center tap on vdd",
             "vfix fix 0 0",
             "nqvco fix i_p i_n q_p q_n theta qvco_fit",
             f".model qvco_fit qvco_behav f0={fit.f_center:.9g} kvco=0 v0=0 amplitude={fit.amplitude:.6g} "
             f"vcm={vdd:.6g}", "",
             "xbias vdd vss vdd nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias",
             "xpump_diode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1",
             "xw_bias vss nbias_vco nbias_cml nbias_comp vvar wires_bias", "",
             "* dividers with the loads of the analog top, the pfd's div input included",
             "xdiv2_i vdd vss i_p i_n d2_ip d2_in nbias_cml div2_cml",
             "xdiv16 vdd vss d2_ip rst_b div_clk div16_tspc",
             "c_d2_ip d2_ip vss 5f", "c_d2_in d2_in vss 5f",
             "xw_div16 vss div_clk wires_div16_tspc",
             "xpfd vdd vss vss div_clk up up_b dn dn_b pfd",
             "vrelease release 0 pwl(0 0 2n 0 2.1n {vdd})",
             "xdrv_rst rst_b release vdd vss sg13g2_buf_1", "",
             ".ic v(xdiv2_i.qm_p)={vdd} v(xdiv2_i.qm_n)={vdd-0.4}",
             ".options method=trap klu",
             f".tran {FIT_STEP:.4e} {stop:.6e} 0 {FIT_STEP:.4e}",
             ".control"]
    if not spice._loaded_elsewhere(setting, "qvco_behav"):
        lines.append(f"pre_osdi {ROOT / 'build/va/qvco_behav.osdi'}")
    lines += ["set num_threads=1", f"save {saves}", "run", f"write {name}.raw {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n", stages


def _preceding(edges, targets, what):
    index = np.searchsorted(edges, targets, "left") - 1
    if np.any(index < 0):
        raise LockBenchError(f"{what}: an output edge has no clock edge before it")
    return targets - edges[index]


def divider_fit(args, setting, fit, name="divider_fit"):
    # Two divided periods after the release are skipped and the third is read. At slow the second div_clk edge
    # still rose in 136.2 against 133.7 ps, and the third and fourth periods gave the same delay and edge time to
    # 0.01 ps at tt and slow (development runs of signoff sim, extracted layout of the core).
    start = 2e-9 + 2 * REF_PERIOD
    end = start + REF_PERIOD
    stop = end + 0.2e-9
    text, stages = divider_deck(args, setting, fit, name, stop)
    seconds = spice.run(setting, text, name)
    path = setting.workdir / f"{name}.raw"
    data = read(path)
    time = vector(data, "time", path).real
    if time[-1] < 0.999 * stop:
        raise LockBenchError(f"{path} ends at {time[-1]:.4e} s, before {stop:.4e} s")
    half = setting.vdd / 2

    # every stage delay is far below half its clock period, so it is read to the clock edge just before
    tank = vector(data, "i_p", path).real - vector(data, "i_n", path).real
    clock = measure.crossings(time, tank, 0.0, "both")
    nodes = ["d2_ip", "xdiv16.q1", "xdiv16.q2", "xdiv16.q3", "xdiv16.q4", "div_clk"]
    edges = ["rise", "rise", "rise", "rise", "fall", "rise"]
    delay = 0.0
    for node, edge, count in zip(nodes, edges, DIVIDER_COUNTS):
        wave = vector(data, node, path).real
        out = measure.crossings(time, wave, half, edge, start=start, stop=end)
        if len(out) != count:
            raise LockBenchError(f"{node} gave {len(out)} {edge} edges in the divided period from {start:.3e} s, "
                                 f"expected {count}")
        delay += float(np.mean(_preceding(clock, out, node)))
        clock = measure.crossings(time, wave, half, "both")

    wave = vector(data, "div_clk", path).real
    low = measure.crossings(time, wave, 0.1 * setting.vdd, "rise", start=start, stop=end)
    high = measure.crossings(time, wave, 0.9 * setting.vdd, "rise", start=start, stop=stop)
    if len(low) != 1 or len(high) != 1:
        raise LockBenchError(f"div_clk gave {len(low)} and {len(high)} rising crossings of 10 and 90 % in the "
                             "divided period of the divider fit, expected one each")
    edge_time = float(high[0] - low[0])
    if edge_time <= 0:
        raise LockBenchError(f"div_clk edge time {edge_time:.3e} s is not positive")
    return delay, edge_time, seconds


def sharpness(edge_time, f_center):
    # 10 to 90% of 0.5 (1 + tanh(s sin x)) spans 2 atanh(0.8) / s in x, and x runs at 2 pi f / 32
    return 2 * np.arctanh(0.8) * RATIO / (2 * np.pi * f_center * edge_time)


def placed_timing(time, waves, level, hold, ref_first, first_div):
    div_edges = measure.crossings(time, waves["div_clk"], level, "rise", start=hold)
    ref_edges = measure.crossings(time, waves["ref_clk"], level, "rise", start=hold)
    if len(div_edges) != 1 or len(ref_edges) != 1:
        raise LockBenchError(f"the placed timing run gave {len(div_edges)} div_clk and {len(ref_edges)} ref_clk "
                             "rising edges after the release, expected one each")
    if abs(div_edges[0] - first_div) > 1e-12:
        raise LockBenchError(f"the first div_clk edge moved by {(div_edges[0] - first_div) * 1e12:+.3f} ps with the "
                             "reference placed, more than 1 ps")
    return float(div_edges[0]), float(ref_edges[0] - ref_first)


def placed_start(args, setting, plan, start, name="placed"):
    # The reference's edges are breakpoints that set the time steps across the first div_clk edge, which a timing
    # run with the reference after that edge does not share. This run puts the reference where the closed run
    # will, so the closed run's first comparison lands on the same steps.
    ref_first = start.first_div - args.error_ps * 1e-12 - start.ref_delay
    stop = start.first_div + ALIGN_NEAR
    seconds = spice.run(setting, deck(args, setting, plan, name, ref_first, stop), name)
    time, waves = _load(setting, name, stop)
    first_div, ref_delay = placed_timing(time, waves, setting.vdd / 2, args.hold, ref_first, start.first_div)
    return Start(first_div, ref_delay, start.frequency, start.vtune, start.seconds + seconds)
