from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from bohquadsampler import spice, tank

from .loop import Loop

# pll_ctrl's nominal trim code
TRIM = (0, 1)
BALANCE_TABLE = Path(__file__).resolve().parents[1] / "benches/pump_balance.csv"


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Pump:
    vtune: np.ndarray
    up: np.ndarray
    down: np.ndarray

    @property
    def icp(self):
        return 0.5 * (self.up + self.down)

    @property
    def mismatch_pct(self):
        return 200 * (self.up - self.down) / (self.up + self.down)


@dataclass(frozen=True)
class Filter:
    r1: float
    c1: float
    c2: float


def _label(temp):
    return f"{float(temp):g}".replace("-", "m").replace(".", "p")


def _level(bit, vdd):
    return f"{vdd if bit else 0:g}"


# the core's own wire on vtune is left out here, because the tank's port capacitance holds it
def pump_filter_deck(setting, vtunes):
    vdd = setting.vdd
    lines = [
        "pump currents over the vtune window and the filter impedance at vtune",
        *spice.includes(setting),
        ".options method=trap",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        "",
        "* logic levels through kit buffers",
        f"vsen sen 0 {vdd:g}",
        f"vsup sup 0 0",
        f"vsupb supb 0 {vdd:g}",
        f"vsdn sdn 0 0",
        f"vsdnb sdnb 0 {vdd:g}",
        f"vst0 st0 0 {_level(TRIM[0], vdd)}",
        f"vst1 st1 0 {_level(TRIM[1], vdd)}",
        "xd_en en sen vdd vss sg13g2_buf_1",
        "xd_up up sup vdd vss sg13g2_buf_1",
        "xd_upb up_b supb vdd vss sg13g2_buf_1",
        "xd_dn dn sdn vdd vss sg13g2_buf_1",
        "xd_dnb dn_b sdnb vdd vss sg13g2_buf_1",
        "xd_t0 t0 st0 vdd vss sg13g2_buf_1",
        "xd_t1 t1 st1 vdd vss sg13g2_buf_1",
        "",
        "xbias vdd vss en nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias",
        "xcp vdd vss up up_b dn dn_b vtune iref_cp t0 t1 en cp",
        "xlpf vss vtune vss vmid lpf",
        "xcomp vdd vss vtune nbias_comp comp_hi comp_lo vtcomp",
        "xw_cp vss iref_cp wires_cp",
        "xw_lpf vss vtune vmid wires_lpf",
        "xw_bias vss nbias_vco nbias_cml nbias_comp vvar wires_bias",
        "xw_comp vss comp_hi comp_lo wires_vtcomp",
        "",
        "* vtune held for the dc runs, through 1 Gohm for the ac run",
        f"vforce force 0 {0.5 * vdd:g}",
        "rforce force vtune 1m",
        "iprobe vss vtune dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, vtune in enumerate(vtunes):
        lines += [
            f"alter vforce dc={vtune:.6g}",
            f"alter vsup dc={vdd:g}", "alter vsupb dc=0", "alter vsdn dc=0", f"alter vsdnb dc={vdd:g}",
            "op",
            "let iup = i(vforce)",
            f"echo \"up_{index} = $&iup\"",
            "alter vsup dc=0", f"alter vsupb dc={vdd:g}", f"alter vsdn dc={vdd:g}", "alter vsdnb dc=0",
            "op",
            "let idn = -i(vforce)",
            f"echo \"down_{index} = $&idn\"",
        ]
    lines += [
        "alter vsdn dc=0", f"alter vsdnb dc={vdd:g}",
        f"alter vforce dc={0.5 * vdd:g}",
        "alter rforce resistance=1e9",
        "ac dec 20 10k 1g",
        "write filter.raw v(vtune)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def impedance(r1, c1, c2, f):
    s = 2j * np.pi * f
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def fit_filter(f, z):
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or len(f) < 10:
        raise ParameterError(f"filter fit needs ten or more points, got {len(f)}")
    if not np.all(np.isfinite(z)) or np.any(z == 0):
        raise ParameterError("filter impedance holds a zero or a value that is not finite")

    # start from the two capacitive ends
    c_total = 1 / (2 * np.pi * f[0] * abs(z[0]))
    c2 = 1 / (2 * np.pi * f[-1] * abs(z[-1]))
    if not 0 < c2 < 0.99 * c_total:
        raise ParameterError(f"filter impedance is not that of R1, C1 and C2 (ends {c_total:.3g} F and {c2:.3g} F)")
    r1 = 1 / (2 * np.pi * np.sqrt(f[0] * f[-1]) * (c_total - c2))

    def residual(x):
        r1, c1, c2 = np.exp(x)
        ratio = np.log(impedance(r1, c1, c2, f) / z)
        return np.concatenate([ratio.real, ratio.imag])

    solution = least_squares(residual, np.log([r1, c_total - c2, c2]), xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = np.exp(solution.x)
    worst = np.max(np.abs(residual(solution.x)))
    if worst > 0.05:
        raise ParameterError(f"filter impedance departs {100 * worst:.1f}% from R1, C1 and C2")
    return Filter(r1, c1, c2)


def pump_and_filter(setting, vtunes, temp=None):
    vtunes = np.atleast_1d(np.asarray(vtunes, dtype=float))
    if len(vtunes) == 0 or np.any(vtunes <= 0) or np.any(vtunes >= setting.vdd):
        raise ParameterError(f"vtune points must lie inside the supply, got {vtunes}")
    at = spice.at_temperature(setting, temp)
    name = f"model_pump_{_label(at.temp)}"
    seconds = spice.run(at, pump_filter_deck(at, vtunes), name)
    values = spice.figures(spice.log_text(at, name))
    up = np.array([spice.figure(values, f"up_{index}", name) for index in range(len(vtunes))])
    down = np.array([spice.figure(values, f"down_{index}", name) for index in range(len(vtunes))])
    if np.any(up <= 0) or np.any(down <= 0):
        raise ParameterError(f"pump current not positive in {name}: up {up}, down {down}")

    data = spice.vectors(at, "filter")
    f = np.real(np.asarray(data["frequency"]))
    z = np.asarray(data["v(vtune)"])
    return Pump(vtunes, up, down), fit_filter(f, z), seconds


@dataclass(frozen=True)
class Thresholds:
    hi_rise: float
    hi_fall: float
    lo_fall: float
    lo_rise: float


def comparator_deck(setting):
    vdd = setting.vdd
    low, high = 0.2 * vdd, 0.8 * vdd
    lines = [
        "window comparator trip points on a slow vtune sweep",
        *spice.includes(setting),
        ".options method=trap",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        "xbias vdd vss vdd nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias",
        "xpump_diode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xw_bias vss nbias_vco nbias_cml nbias_comp vvar wires_bias",
        "",
        "* about 12 mV/us each way",
        f"vtune vtune 0 pwl(0 {low:g} 2u {low:g} 52u {high:g} 102u {low:g})",
        "xcomp vdd vss vtune nbias_comp comp_hi comp_lo vtcomp",
        "xw_comp vss comp_hi comp_lo wires_vtcomp",
        "",
        "* the logic's input gates",
        "xl_hi hi_b comp_hi vdd vss sg13g2_inv_1",
        "xl_lo lo_b comp_lo vdd vss sg13g2_inv_1",
        "",
        ".control",
        "set num_threads=1",
        "tran 10n 102u",
        f"meas tran hi_rise find v(vtune) when v(comp_hi)={vdd / 2:g} rise=1",
        f"meas tran hi_fall find v(vtune) when v(comp_hi)={vdd / 2:g} fall=1",
        f"meas tran lo_fall find v(vtune) when v(comp_lo)={vdd / 2:g} fall=1",
        f"meas tran lo_rise find v(vtune) when v(comp_lo)={vdd / 2:g} rise=1",
        "echo \"hi_rise = $&hi_rise\"",
        "echo \"hi_fall = $&hi_fall\"",
        "echo \"lo_fall = $&lo_fall\"",
        "echo \"lo_rise = $&lo_rise\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparators(setting, temp=None):
    at = spice.at_temperature(setting, temp)
    name = f"model_vtcomp_{_label(at.temp)}"
    seconds = spice.run(at, comparator_deck(at), name)
    values = spice.figures(spice.log_text(at, name))
    found = [spice.figure(values, key, name) for key in ("hi_rise", "hi_fall", "lo_fall", "lo_rise")]
    if not all(0 < value < at.vdd for value in found):
        raise ParameterError(f"comparator thresholds outside the supply in {name}: {found}")
    return Thresholds(*found), seconds


@dataclass(frozen=True)
class Balance:
    code: int
    vtune: float
    icp: float
    slope: float
    offset: float

    @property
    def gain(self):
        return self.slope / self.icp


def balance(setting, table=None):
    """The pump bench's balance at the corner's lock point, from its generated table."""
    table = Path(table) if table is not None else BALANCE_TABLE
    try:
        lines = table.read_text().splitlines()
    except OSError as error:
        raise ParameterError(f"{table}: {error.strerror}") from None
    rows = [line.split(",") for line in lines if line.strip() and not line.startswith("#")]
    if not rows or rows[0][0] != "corner":
        raise ParameterError(f"{table} has no header row")
    for number, row in enumerate(rows[1:], 2):
        if row[0] != setting.corner:
            continue
        try:
            code, vtune, icp, slope, offset = int(row[1]), *(float(value) for value in row[2:])
        except ValueError:
            raise ParameterError(f"{table}: cannot read {','.join(row)!r}") from None
        if icp <= 0 or slope <= 0:
            raise ParameterError(f"{table}: the {setting.corner} row holds a current that is not positive")
        return Balance(code, vtune, icp * 1e-6, slope * 1e-6, offset * 1e-12)
    raise ParameterError(f"{table} has no row for the corner {setting.corner}")


def measure(setting, code, vtune, temp=None, loads="real", kvco=None, pump_gain=1.0):
    # pump_gain scales the dc current to the charge slope that the pump delivers in its short pulses
    pump, lpf, _ = pump_and_filter(setting, [vtune], temp)
    if kvco is None:
        kvco = tank.kvco(setting, code, [vtune], temp=temp, loads=loads, name="model_measure")[0]
    cvar = tank.vtune_capacitance(setting, code, [vtune], temp=temp, name="model_measure_cvtune")[0]
    return Loop(kvco, float(pump.icp[0]) * pump_gain, lpf.r1, lpf.c1, lpf.c2 + cvar)
