import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice
from .spice import SpiceError

CODES = range(16)
WINDOW_LOW = 0.30
WINDOW_HIGH = 0.70
F_HIGHEST = 5.5e9
SETTLE_TIME = 7e-9
WINDOW_TIME = 3e-9
AMPLITUDE_GUESS = 0.55
AMPLITUDE_LEAST = 0.1
FIT_AMPLITUDES = (0.35, 0.55, 0.75)
CAPACITANCE_TOLERANCE = 1e-15
DRIFT_LIMIT = 4e-4
PROBE_CODES = (4, 11)
CODE_LIMIT = 3
REFINE_RUNS = 3
LUMPED_OFFSET = 1e6
SPREAD_MARGIN = 5
CURVE_REACH = 2e-3
HOLD_TOLERANCE = 2e6
KVCO_STEP = 0.01
STEPS_LEAST = 50
AC_FREQUENCY = 1e6
NODES = ("i_p", "i_n", "q_p", "q_n")
START_TABLE = Path(__file__).resolve().parents[1] / "benches/hold_start.csv"


class TankError(SpiceError):
    pass


@dataclass
class Standin:
    nbias_a: float
    vvar_fraction: float
    diode_w: str = "8u"
    diode_l: str = "0.5u"
    diode_fingers: int = 4


@dataclass
class Point:
    code: int
    vtune: float
    f_hz: float
    amplitude_v: float
    iq_deg: float


def _bits(code):
    if code not in CODES:
        raise TankError(f"bank code {code} is not 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def stages():
    return [
        "* dividers, the q side loaded as the i side",
        "xdiv2_i vdd 0 i_p i_n d2_ip d2_in nbias_cml div2_cml",
        "xdiv2_q vdd 0 q_p q_n d2_qp d2_qn nbias_cml div2_cml",
        "xdiv16 vdd 0 d2_ip rst_b div_clk div16_tspc",
        "xdiv16_load vdd 0 d2_qp div16_input_load",
        "",
        "* buffers into the serializer inputs",
        "xbuf_i vdd 0 i_p i_n out_ip out_in nbias_cml iqbuf",
        "xbuf_q vdd 0 q_p q_n out_qp out_qn nbias_cml iqbuf",
        "xserin_i vdd 0 out_ip out_in serin_load",
        "xserin_q vdd 0 out_qp out_qn serin_load",
        "",
        "* wire loads",
        "xw_div2 0 d2_ip d2_in d2_qp d2_qn wires_div2_cml",
        "xw_div16 0 div_clk wires_div16_tspc",
        "xw_buf 0 out_ip out_in out_qp out_qn wires_iqbuf",
    ]


def _real_loads():
    return [*stages(), "",
            "* the divide-by-16 is held in reset through the operating point, which has no solution at fast otherwise",
            "vrst rst_b 0 pwl(0 0 50p 0 100p {vdd})"]


def _lumped_loads():
    return ["* input capacitance of the divider and buffer stages, averaged over the tank swing",
            "c_load_ip i_p 0 {c_load_i}", "c_load_in i_n 0 {c_load_i}",
            "c_load_qp q_p 0 {c_load_q}", "c_load_qn q_n 0 {c_load_q}"]


def bias():
    return [
        "* supply and bias; a diode stands for the pump's input on iref_cp",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 vdd nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias",
        "xpump_diode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xw_bias 0 nbias_vco nbias_cml nbias_comp vvar wires_bias",
    ]


def standin_bias(standin):
    return [
        "* supply and bias stand-in, a diode sized as the bias block's nbias_vco diode and a source for vvar",
        "vsupply vdd 0 {vdd}",
        f"inbias vdd nbias_vco {standin.nbias_a:.6g}",
        f"xnbias_diode nbias_vco nbias_vco 0 0 sg13_lv_nmos w={standin.diode_w} l={standin.diode_l} ng={standin.diode_fingers} m=1",
        f"vvar_source vvar 0 {{{standin.vvar_fraction:.6g}*vdd}}",
    ]


def _fixed_loads(capacitance):
    if not 0 < capacitance < 1e-12:
        raise TankError(f"fixed load capacitance {capacitance!r} F is not plausible")
    return ["* divider and buffer inputs as fixed capacitors",
            *(f"c_load_{node.replace('_', '')} {node} 0 {capacitance:.6e}" for node in NODES)]


def _circuit(setting, k_iq, loads, vtune_source="vtune vtune 0 {vtune_v}", capacitance=None, standin=None):
    if loads == "fixed" and capacitance is None:
        raise TankError("fixed loads need a capacitance")
    lines = [
        *spice.includes(setting),
        ".param bit0=0 bit1=0 bit2=0 bit3=0 vtune_v={0.5*vdd} c_load_i=0 c_load_q=0",
        "",
        *(bias() if standin is None else standin_bias(standin)),
        "",
        "* controls",
        vtune_source,
        *(f"vb{bit} b{bit} 0 {{bit{bit}*vdd}}" for bit in range(4)),
        "",
        "* core and coils, center taps on vdd",
        "xcore vdd 0 i_p i_n q_p q_n vdd vtune b0 b1 b2 b3 nbias_vco vvar qvco_core",
        f"xcoils i_p i_n q_p q_n vdd coil_pair k_iq={k_iq if isinstance(k_iq, str) else format(k_iq, 'g')}",
        "xw_qvco 0 i_p i_n q_p q_n vtune wires_qvco_core",
        "",
    ]
    if loads == "fixed":
        return lines + _fixed_loads(capacitance)
    if loads == "real":
        return lines + _real_loads()
    if loads == "lumped":
        return lines + _lumped_loads()
    raise TankError(f"loads must be 'real', 'lumped' or 'fixed', not {loads!r}")


def _alter(code, vtune):
    return [f"alterparam bit{bit} = {value}" for bit, value in enumerate(_bits(code))] + [
        f"alterparam vtune_v = {vtune:.6g}"]


def _check_vtune(setting, vtune):
    if not 0.0 <= vtune <= setting.vdd:
        raise TankError(f"Vtune {vtune:.4g} V is outside 0 to {setting.vdd:g} V")


def _polynomial(coefficients, variable):
    return " + ".join(f"({value:.8e})*{variable}^{power}" if power else f"({value:.8e})"
                      for power, value in enumerate(reversed(coefficients)))


def _tank_deck(setting, pairs, k_iq, loads, step, name, fit=None, amplitudes=None, capacitance=None,
               standin=None, couplings=None):
    if couplings is not None and len(couplings) != len(pairs):
        raise TankError(f"{len(couplings)} coil couplings for {len(pairs)} points")
    coil = k_iq if couplings is None else "{k_coil}"
    lines = [f"* tank points, {loads} loads, {setting.corner} at {setting.temp:g} C",
             *_circuit(setting, coil, loads, capacitance=capacitance, standin=standin),
             "",
             "* the coil's DC current from this offset is close to its peak current at the settled amplitude",
             f".ic v(i_p)={{vdd+{AMPLITUDE_GUESS}/coil_q}} v(i_n)={{vdd-{AMPLITUDE_GUESS}/coil_q}}"]
    if loads == "real":
        lines += ["* the divider latches start from an exact balance in simulation, so one side is nudged",
                  ".ic v(xdiv2_i.qm_p)={vdd} v(xdiv2_i.qm_n)={vdd-0.4}",
                  ".ic v(xdiv2_q.qm_p)={vdd} v(xdiv2_q.qm_n)={vdd-0.4}"]
    if couplings is not None:
        lines.append(f".param k_coil={couplings[0]:g}")
    # klu gives the same waveforms as the default sparse solver in about 14% less CPU time
    lines += [".options method=trap klu", "", ".control", "set num_threads=1", "set appendwrite"]
    if fit is not None:
        lines.append(f"let amplitude_next = {AMPLITUDE_GUESS}")

    stop = SETTLE_TIME + WINDOW_TIME
    saved = " ".join(f"v({node})" for node in NODES)
    for index, (code, vtune) in enumerate(pairs):
        lines += ["", f"* point {index}", *_alter(code, vtune)]
        if couplings is not None:
            lines.append(f"alterparam k_coil = {couplings[index]:g}")

        # the lumped loads follow the amplitude of the point before, or the one given
        if fit is not None:
            if amplitudes is not None and amplitudes[index] is not None:
                lines.append(f"let amplitude_next = {amplitudes[index]:.6g}")
            lines += [f"let c_i_now = {_polynomial(fit[0], 'amplitude_next')}",
                      f"let c_q_now = {_polynomial(fit[1], 'amplitude_next')}",
                      "alterparam c_load_i = $&c_i_now", "alterparam c_load_q = $&c_q_now"]
        lines += ["reset", f"save {saved}", f"tran {step:.6e} {stop:.6e} {SETTLE_TIME:.6e} {step:.6e}",
                  f"write {name}.raw {saved}"]
        if fit is not None:
            swing = " + ".join(f"vecmax(v({node})) - vecmin(v({node}))" for node in NODES)
            lines += [f"let const.amplitude_next = ({swing}) / 8", "setplot const"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _measure_point(code, vtune, data, steps_per_cycle, step, where):
    time = data["time"].real
    wave = {node: _vector(data, node, where) for node in NODES}
    i_diff = wave["i_p"] - wave["i_n"]
    q_diff = wave["q_p"] - wave["q_n"]
    start = SETTLE_TIME
    if time[-1] < 0.999 * (SETTLE_TIME + WINDOW_TIME) or np.count_nonzero(time >= start) < 2:
        raise TankError(f"{where}: code {code} at {vtune:.4f} V ends at {time[-1]:.4e} s, short of the window")

    amplitude = float(np.mean([np.ptp(wave[node][time >= start]) / 2 for node in NODES]))
    if amplitude < AMPLITUDE_LEAST:
        raise TankError(f"{where}: code {code} at {vtune:.4f} V does not oscillate "
                        f"(single-ended amplitude {amplitude * 1e3:.1f} mV)")
    try:
        edges = measure.crossings(time, i_diff, 0.0, "rise", start=start)
        if len(edges) < 7:
            raise TankError(f"{where}: code {code} at {vtune:.4f} V gave {len(edges)} cycles in the window")
        frequency = (len(edges) - 1) / (edges[-1] - edges[0])

        # the two halves of the window must agree, or the start-up has not settled
        middle = len(edges) // 2
        early = middle / (edges[middle] - edges[0])
        late = (len(edges) - 1 - middle) / (edges[-1] - edges[middle])
        if abs(late - early) > DRIFT_LIMIT * frequency:
            raise TankError(f"{where}: code {code} at {vtune:.4f} V has not settled "
                            f"({early / 1e9:.5f} then {late / 1e9:.5f} GHz)")
        phase = measure.iq_phase_deg(time, i_diff, q_diff, start=edges[0], stop=edges[-1])
    except measure.MeasureError as error:
        raise TankError(f"{where}: code {code} at {vtune:.4f} V: {error}") from None

    if 1.0 / (frequency * step) < steps_per_cycle:
        raise TankError(f"{where}: {frequency / 1e9:.4f} GHz gives fewer than {steps_per_cycle} steps a cycle")
    return Point(code, vtune, float(frequency), amplitude, phase)


def _vector(data, node, where):
    for key in (node, f"v({node})"):
        if key in data:
            return data[key].real
    raise TankError(f"{where}: no vector {node}")


def _run_points(setting, pairs, k_iq, loads, steps_per_cycle, name, fit=None, amplitudes=None, **boundary):
    step = 1.0 / (F_HIGHEST * steps_per_cycle)
    (setting.workdir / f"{name}.raw").unlink(missing_ok=True)
    deck = _tank_deck(setting, pairs, k_iq, loads, step, name, fit, amplitudes, **boundary)
    try:
        spice.run(setting, deck, name)
    except SpiceError as error:
        # At 50 steps a cycle one real-load point at fast and 125 C stopped in its first femtoseconds, and ran
        # at 100. A deck that stops so is run once more at twice the steps, which only reads closer.
        if "timestep too small" not in str(error).lower() or steps_per_cycle >= 2 * STEPS_LEAST:
            raise
        print(f"{name}: {error}; run again at {2 * steps_per_cycle} steps a cycle", file=sys.stderr, flush=True)
        return _run_points(setting, pairs, k_iq, loads, 2 * steps_per_cycle, name, fit, amplitudes, **boundary)
    plots = spice.all_vectors(setting, name)
    if len(plots) != len(pairs):
        raise TankError(f"{name}.raw holds {len(plots)} runs, expected {len(pairs)}")
    where = setting.workdir / f"{name}.raw"
    return [_measure_point(code, vtune, data, steps_per_cycle, step, where)
            for (code, vtune), data in zip(pairs, plots)]


_fit_memo = {}
_amplitude_memo = {}


def _capacitance_fit(setting, name):
    key = (setting.header.read_text(), setting.netlist, setting.netlist.stat().st_mtime_ns)
    if key not in _fit_memo:
        _fit_memo[key] = _measure_capacitance_fit(setting, name)
    return _fit_memo[key]


def _measure_capacitance_fit(setting, name):
    # Gauss-Chebyshev nodes of the describing-function weight sin^2 over the swing, folded onto the two halves
    # of each differential input, since the positive side at +x sees what the negative side sees at -x
    angles = [math.pi / 6, math.pi / 3, math.pi / 2]
    weights = np.array([0.5, 1.5, 1.0]) / 3.0
    runs = [(amplitude, angle) for amplitude in FIT_AMPLITUDES for angle in angles]
    lines = [f"* input capacitance of the tank loads, {setting.corner} at {setting.temp:g} C",
             *spice.includes(setting), ".param offset=0", "", *bias(), "",
             "v_i_p i_p 0 dc {vdd+offset} ac 1", "v_i_n i_n 0 dc {vdd-offset} ac 1 180",
             "v_q_p q_p 0 dc {vdd+offset} ac 1", "v_q_n q_n 0 dc {vdd-offset} ac 1 180", "",
             *_real_loads(), "", ".control", "set num_threads=1"]
    for index, (amplitude, angle) in enumerate(runs):
        lines += [f"alterparam offset = {amplitude * math.cos(angle):.6g}", "reset", f"ac lin 1 {5e9:g} {5e9:g}"]
        for node in NODES:
            sign = "" if node.endswith("p") else "-"
            lines.append(f"let c_{node} = {sign}imag(-i(v_{node})) / (2 * pi * frequency)")
        lines += [f"echo capacitance_{index} = $&c_i_p $&c_i_n $&c_q_p $&c_q_n", "destroy all"]
    lines += [".endc", ".end"]
    spice.run(setting, "\n".join(lines) + "\n", name)

    values = {}
    for line in spice.log_text(setting, name).splitlines():
        if line.startswith("capacitance_"):
            label, _, numbers = line.partition("=")
            values[int(label.split("_")[1])] = [float(word) for word in numbers.split()]
    if sorted(values) != list(range(len(runs))) or any(len(row) != 4 for row in values.values()):
        raise TankError(f"{name}.log lacks the load capacitance lines")
    table = np.array([values[index] for index in range(len(runs))]).reshape(len(FIT_AMPLITUDES), len(angles), 4)
    sides = np.stack([table[:, :, 0] + table[:, :, 1], table[:, :, 2] + table[:, :, 3]]) / 2
    effective = sides @ weights
    if not np.all((effective > 1e-15) & (effective < 1e-12)):
        raise TankError(f"load capacitance {effective.ravel()} F is not plausible")
    return tuple(np.polyfit(FIT_AMPLITUDES, side, len(FIT_AMPLITUDES) - 1) for side in effective)


def load_capacitance(setting, amplitude, temp=None, name="tank_loads"):
    setting = spice.at_temperature(setting, temp)
    return tuple(float(np.polyval(side, amplitude)) for side in _capacitance_fit(setting, name))


def points(setting, pairs, temp=None, k_iq=0.01, loads="real", steps_per_cycle=100, name="tank_points",
           capacitance=None, standin=None, couplings=None, remember=True):
    setting = spice.at_temperature(setting, temp)
    pairs = [(int(code), float(vtune)) for code, vtune in pairs]
    if not pairs:
        raise TankError("no points to run")
    for code, vtune in pairs:
        _bits(code)
        _check_vtune(setting, vtune)
    if loads == "fixed":
        if capacitance is None:
            raise TankError("fixed loads need a capacitance")
        return _run_points(setting, pairs, k_iq, loads, steps_per_cycle, name, capacitance=float(capacitance),
                           standin=standin, couplings=couplings)
    if standin is not None or capacitance is not None:
        raise TankError("a bias stand-in and a load capacitance go only with fixed loads")
    if loads == "real":
        return _run_points(setting, pairs, k_iq, loads, steps_per_cycle, name, couplings=couplings)
    if loads != "lumped":
        raise TankError(f"loads must be 'real', 'lumped' or 'fixed', not {loads!r}")

    # The loads' capacitance depends on the swing, so each point takes it at the amplitude of the point before,
    # and a point whose own amplitude asks for another value is run again with it.
    fit = _capacitance_fit(setting, f"{name}_loads")
    key = (setting.header.read_text(), setting.netlist)
    first = _amplitude_memo.get(key, AMPLITUDE_GUESS)
    amplitudes = [first] + [None] * (len(pairs) - 1)
    result = _run_points(setting, pairs, k_iq, loads, steps_per_cycle, name, fit, amplitudes, couplings=couplings)
    # a side run that must not move the next lumped run's starting swing passes remember=False
    if remember:
        _amplitude_memo[key] = result[-1].amplitude_v
    used = [first] + [point.amplitude_v for point in result[:-1]]
    again = [index for index, point in enumerate(result)
             if max(abs(np.polyval(side, point.amplitude_v) - np.polyval(side, used[index])) for side in fit)
             > CAPACITANCE_TOLERANCE]
    if again:
        rerun = _run_points(setting, [pairs[index] for index in again], k_iq, loads, steps_per_cycle,
                            f"{name}_again", fit, [result[index].amplitude_v for index in again],
                            couplings=None if couplings is None else [couplings[index] for index in again])
        for index, point in zip(again, rerun):
            result[index] = point
    return result


def _nearest_code(setting, f_target, run):
    # two codes at mid window give the bank step, from which the code nearest the target is interpolated
    middle = 0.5 * setting.vdd
    first, second = PROBE_CODES
    f_first, f_second = run([(first, middle), (second, middle)])
    step = (f_first - f_second) / (second - first)
    if step < SPREAD_MARGIN * DRIFT_LIMIT * f_target / (second - first):
        raise TankError(f"frequency does not fall as the bank code rises ({f_first / 1e9:.4f} GHz at code {first}, "
                        f"{f_second / 1e9:.4f} GHz at code {second}, {middle:.4f} V)")
    code = round(first + (f_first - f_target) / step)
    return min(max(code, CODES[0]), CODES[-1]), {first: f_first, second: f_second}


def _tuning_curve(code, vtunes, frequencies, f_target):
    # Vtune as a quadratic in frequency through the three points, which is single-valued once each step is
    # seen to rise by well over the reading's spread
    spread = DRIFT_LIMIT * f_target
    for (v_low, f_low), (v_high, f_high) in zip(zip(vtunes, frequencies), zip(vtunes[1:], frequencies[1:])):
        if f_high - f_low < SPREAD_MARGIN * spread:
            raise TankError(f"code {code}: frequency goes from {f_low / 1e9:.4f} GHz at {v_low:.4f} V to "
                            f"{f_high / 1e9:.4f} GHz at {v_high:.4f} V, a rise within {SPREAD_MARGIN:g} times "
                            f"the reading's spread of {spread / 1e6:.1f} MHz")
    scale = 1.0 / f_target
    coefficients = np.polyfit(np.asarray(frequencies) * scale, vtunes, 2)
    vtune = float(np.polyval(coefficients, 1.0))
    volts_per_hz = float(np.polyval(np.polyder(coefficients), 1.0)) * scale
    if volts_per_hz <= 0:
        raise TankError(f"code {code}: the tuning curve through {', '.join(f'{v:.3f}' for v in vtunes)} V "
                        f"falls at {f_target / 1e9:.4f} GHz")
    return vtune, volts_per_hz


def hold(setting, f_target=5e9, temp=None, loads="real", name="tank_hold", capacitance=None, standin=None,
         start=None):
    setting = spice.at_temperature(setting, temp)
    if loads not in ("real", "lumped", "fixed"):
        raise TankError(f"loads must be 'real', 'lumped' or 'fixed', not {loads!r}")
    vdd = setting.vdd
    vtunes = [WINDOW_LOW * vdd, 0.5 * vdd, WINDOW_HIGH * vdd]
    low, high = vtunes[0], vtunes[-1]
    runs = itertools.count()

    # fixed loads need no lumped stand-in, so every run of the search is on them
    boundary = {}
    curve_loads = "lumped"
    if loads == "fixed":
        boundary = {"capacitance": capacitance, "standin": standin}
        curve_loads = "fixed"

    def run(pairs, kind=curve_loads):
        return [point.f_hz for point in points(setting, pairs, loads=kind, name=f"{name}_{next(runs)}", **boundary)]

    # A start point only saves runs: the target is still held to the same tolerance on the loads asked for,
    # and a start that misses hands over to the whole search.
    tried = []
    if start is not None:
        held, missed = _from_start(start, f_target, low, high, lambda pairs: run(pairs, loads))
        if held is not None:
            return held
        tried.append(missed)
        print(f"hold {missed}; searching the whole bank", file=sys.stderr, flush=True)

    code, at_middle = _nearest_code(setting, f_target, run)

    # Each code's tuning curve comes from the lumped loads, and a fixed number of runs on the loads asked for
    # then corrects for their offset. A code that cannot reach the target hands over to its neighbour.
    for _ in range(CODE_LIMIT):
        pairs = [(code, vtune) for vtune in vtunes if not (vtune == vtunes[1] and code in at_middle)]
        found = dict(zip((vtune for _, vtune in pairs), run(pairs)))
        frequencies = [found[vtune] if vtune in found else at_middle[code] for vtune in vtunes]
        vtune, volts_per_hz = _tuning_curve(code, vtunes, frequencies, f_target)

        reach = CURVE_REACH * f_target
        if f_target > frequencies[-1] + reach or f_target < frequencies[0] - reach:
            tried.append(f"code {code}: {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")
            following = code - 1 if f_target > frequencies[-1] else code + 1
        else:
            # the lumped loads read 0.1 to 2.2 MHz high at the three corners, so the first real run is placed
            # where the lumped curve reads 1 MHz above the target
            if loads == "real":
                vtune += LUMPED_OFFSET * volts_per_hz
            vtune = min(max(vtune, low), high)
            for _ in range(REFINE_RUNS):
                error = run([(code, vtune)], loads)[0] - f_target
                if abs(error) <= HOLD_TOLERANCE:
                    return code, vtune
                tried_vtune = vtune
                vtune -= error * volts_per_hz
                if not low <= vtune <= high:
                    break
            tried.append(f"code {code}: {tried_vtune:.4f} V, {error / 1e6:+.2f} MHz")
            following = code - 1 if error < 0 else code + 1

        if following not in CODES or any(entry.startswith(f"code {following}:") for entry in tried):
            break
        code = following
    raise TankError(f"no bank code holds {f_target / 1e9:.4f} GHz inside {WINDOW_LOW:.2f} to "
                    f"{WINDOW_HIGH:.2f} VDD ({'; '.join(tried)})")


def _from_start(start, f_target, low, high, run):
    # A start made for other netlists can land far off the target, past the step's reach or where the tank has
    # not settled. Such a run ends the start and hands over to the search, so its error is kept and not raised.
    code, vtune, volts_per_hz = int(start[0]), float(start[1]), float(start[2])
    if code not in CODES or not low <= vtune <= high or volts_per_hz <= 0:
        return None, f"start at code {code}, {vtune:.4f} V: outside the bank or the window"
    for _ in range(REFINE_RUNS):
        where = f"start at code {code}, {vtune:.4f} V"
        try:
            error = run([(code, vtune)])[0] - f_target
        except TankError as failure:
            return None, f"{where}: {failure}"
        if abs(error) <= HOLD_TOLERANCE:
            return (code, vtune), None
        vtune -= error * volts_per_hz
        if not low <= vtune <= high:
            break
    return None, f"{where}: {error / 1e6:+.2f} MHz"


def start_point(setting, loads, table=None):
    """(code, vtune, volts_per_hz) for hold's start at this corner, or None where the table has no such row."""
    table = Path(table) if table is not None else START_TABLE
    if not table.is_file():
        return None
    found = None
    for number, line in enumerate(table.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if fields[0] == "corner":
            continue
        try:
            corner, kind, code, vtune, kvco_mhz_v = fields
            row = (int(code), float(vtune), 1.0 / (float(kvco_mhz_v) * 1e6))
        except (ValueError, ZeroDivisionError):
            raise TankError(f"{table}:{number}: cannot read {line!r}") from None
        if corner == setting.corner and kind == loads:
            found = row
    return found


def kvco(setting, code, vtunes, temp=None, loads="real", name="tank_kvco", steps_per_cycle=100):
    pairs = []
    for vtune in vtunes:
        pairs += [(code, vtune - KVCO_STEP), (code, vtune + KVCO_STEP)]
    result = points(setting, pairs, temp=temp, loads=loads, name=name, steps_per_cycle=steps_per_cycle)
    gains = [(upper.f_hz - lower.f_hz) / (2 * KVCO_STEP) for lower, upper in zip(result[::2], result[1::2])]
    for vtune, gain in zip(vtunes, gains):
        if gain <= 0:
            raise TankError(f"code {code}: Kvco at {vtune:.4f} V is {gain / 1e6:.1f} MHz/V, not positive")
    return gains


def start_pair(setting, start, f_target, name="tank_kvco"):
    """The Kvco pair 10 mV either side of a start point (code, vtune, ...), at real loads and 100 steps a cycle:
    code, vtune, Kvco, and the pair's mean frequency less f_target. The mean stands in for a run at the start point
    itself, so a start whose error is within HOLD_TOLERANCE needs no hold search. None for no start, or one outside
    the bank or the window. The loop benches take the same pair at their corner, in the same deck."""
    if start is None:
        return None
    code, vtune = int(start[0]), float(start[1])
    if code not in CODES or not WINDOW_LOW * setting.vdd <= vtune <= WINDOW_HIGH * setting.vdd:
        return None
    lower, upper = points(setting, [(code, vtune - KVCO_STEP), (code, vtune + KVCO_STEP)], name=name)
    return code, vtune, (upper.f_hz - lower.f_hz) / (2 * KVCO_STEP), (lower.f_hz + upper.f_hz) / 2 - f_target


def vtune_capacitance(setting, code, vtunes, temp=None, name="tank_cvtune"):
    setting = spice.at_temperature(setting, temp)
    for vtune in vtunes:
        _check_vtune(setting, vtune)
    capacitance = load_capacitance(setting, AMPLITUDE_GUESS, name=f"{name}_loads")
    lines = [f"* capacitance at the vtune port, {setting.corner} at {setting.temp:g} C",
             *_circuit(setting, 0.01, "lumped", "vtune vtune 0 dc {vtune_v} ac 1"),
             ".control", "set num_threads=1",
             f"alterparam c_load_i = {capacitance[0]:.6e}", f"alterparam c_load_q = {capacitance[1]:.6e}"]
    for index, vtune in enumerate(vtunes):
        lines += [*_alter(code, vtune), "reset", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  "let c_vtune = imag(-i(vtune)) / (2 * pi * frequency)",
                  f"echo c_vtune_{index} = $&c_vtune", "destroy all"]
    lines += [".endc", ".end"]
    spice.run(setting, "\n".join(lines) + "\n", name)
    values = spice.figures(spice.log_text(setting, name))
    result = [spice.figure(values, f"c_vtune_{index}", f"{name}.log") for index in range(len(vtunes))]
    for vtune, value in zip(vtunes, result):
        if not 0 < value < 1e-10:
            raise TankError(f"capacitance at vtune {vtune:.4f} V is {value:.4e} F")
    return result
