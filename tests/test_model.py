import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import signal

from model import cases, control
from model.loop import Loop, LoopError
from model.oscillator import Surface
from model.parameters import ParameterError, fit_filter, impedance
from model import agreement, parameters
from model.timedomain import phase_step, settling_time

LOOP = Loop(180e6, 200e-6, 17e3, 22e-12, 1.2e-12)
STEP = 100e-12
VDD = 1.2
VTUNES = np.array([0.30, 0.40, 0.50, 0.60, 0.70]) * VDD
TEMPS = [-40.0, 27.0, 125.0]


def continuous_error(loop, times):
    # E(s) = step (1 - H(s)) = step / (1 + G(s)), with G = K (1 + s R1 C1) / (s^2 Ct (1 + s tau))
    gain = loop.icp * loop.kvco / loop.n
    c_total = loop.c1 + loop.c2
    tau = loop.r1 * loop.c1 * loop.c2 / c_total
    denominator = [c_total * tau, c_total, 0, 0]
    system = signal.lti(denominator, np.polyadd(denominator, [gain * loop.r1 * loop.c1, gain]))
    return STEP * signal.step(system, T=times)[1]


def test_phase_step_follows_closed_loop():
    times, errors = phase_step(LOOP, STEP, 1500)
    expected = continuous_error(LOOP, times)
    assert errors[0] == STEP
    assert errors.min() == pytest.approx(expected.min(), rel=0.05)
    assert settling_time(times, errors, STEP) == pytest.approx(settling_time(times, expected, STEP), rel=0.05)


def test_phase_step_sign_and_scale():
    times, errors = phase_step(LOOP, -STEP, 1500)
    assert errors[1] > errors[0]
    assert abs(errors[-1]) < 1e-3 * STEP
    _, doubled = phase_step(LOOP, 2 * STEP, 1500)
    np.testing.assert_allclose(doubled, -2 * errors, rtol=1e-9, atol=1e-20)


def test_faster_loop_settles_sooner():
    times, errors = phase_step(LOOP, STEP, 1500)
    faster = Loop(2 * LOOP.kvco, LOOP.icp, LOOP.r1, LOOP.c1, LOOP.c2)
    quick_times, quick = phase_step(faster, STEP, 1500)
    assert settling_time(quick_times, quick, STEP) < 0.8 * settling_time(times, errors, STEP)


@pytest.mark.parametrize("step, cycles", [(0.0, 100), (float("nan"), 100), (STEP, 1)])
def test_phase_step_bad_input(step, cycles):
    with pytest.raises(LoopError):
        phase_step(LOOP, step, cycles)


def test_settling_of_exponential():
    times = np.linspace(0, 1e-6, 100001)
    tau = 100e-9
    assert settling_time(times, STEP * np.exp(-times / tau), STEP) == pytest.approx(tau * math.log(10), rel=1e-4)


def test_settling_takes_the_last_exit():
    times = np.arange(5.0)
    # leaves the band again at the third sample, so the first entry does not count
    assert settling_time(times, [1.0, 0.05, -0.2, 0.05, 0.0], 1.0) == pytest.approx(2 + 0.1 / 0.15)
    assert settling_time(times, [1.0, -0.2, 0.05, 0.05, 0.0], 1.0) == pytest.approx(1 + 0.1 / 0.15)
    assert settling_time(times + 10, [1.0, 0.05, -0.2, 0.05, 0.0], -1.0) == pytest.approx(2 + 0.1 / 0.15)


def test_phase_step_settles_to_its_offset():
    offset = -6e-12
    times, errors = phase_step(LOOP, STEP, 1500, offset)
    assert errors[0] == STEP
    assert errors[-1] == pytest.approx(offset, abs=1e-3 * STEP)

    # around its offset the loop answers the step from the offset as the loop without one answers it
    _, plain = phase_step(LOOP, STEP - offset, 1500)
    np.testing.assert_allclose(errors - offset, plain, rtol=1e-9, atol=1e-20)


def test_phase_step_bad_offset():
    with pytest.raises(LoopError):
        phase_step(LOOP, STEP, 100, float("nan"))


def test_settling_against_the_equilibrium():
    times = np.arange(6.0)
    # a step of 1.1 from -0.1 has a band of 0.11 about -0.1, which the trace enters after its third sample
    errors = [1.0, 0.3, -0.25, -0.18, -0.12, -0.1]
    assert settling_time(times, errors, 1.0, equilibrium_s=-0.1) == pytest.approx(2 + (0.15 - 0.11) / (0.15 - 0.08))
    # read against zero, the same trace enters its band of 0.1 only at the last sample
    assert settling_time(times, errors, 1.0) == pytest.approx(4 + (0.12 - 0.1) / (0.12 - 0.1))


def test_settling_equilibrium_matches_a_shifted_trace():
    times = np.linspace(0, 1e-6, 10001)
    tau, offset = 100e-9, -8e-12
    shifted = offset + (STEP - offset) * np.exp(-times / tau)
    assert settling_time(times, shifted, STEP, equilibrium_s=offset) == pytest.approx(tau * math.log(10), rel=1e-3)


def test_settling_step_at_the_equilibrium():
    with pytest.raises(LoopError):
        settling_time([0, 1, 2], [1.0, 0.0, 0.0], 1.0, equilibrium_s=1.0)


@pytest.mark.parametrize("times, errors, step", [
    ([0, 1, 2], [1.0, 0.5, 0.2], 1.0),
    ([0, 1], [1.0], 1.0),
    ([0, 1, 1], [1.0, 0.0, 0.0], 1.0),
    ([0, 1, 2], [1.0, float("nan"), 0.0], 1.0),
    ([0, 1, 2], [1.0, 0.0, 0.0], 0.0),
    ([], [], 1.0),
])
def test_settling_bad_input(times, errors, step):
    with pytest.raises(LoopError):
        settling_time(times, errors, step)


def test_filter_fit_known_values():
    f = np.logspace(4, 9, 101)
    found = fit_filter(f, impedance(17e3, 22e-12, 0.25e-12, f))
    assert found.r1 == pytest.approx(17e3, rel=1e-4)
    assert found.c1 == pytest.approx(22e-12, rel=1e-4)
    assert found.c2 == pytest.approx(0.25e-12, rel=1e-4)


def test_filter_fit_refuses_other_networks():
    f = np.logspace(4, 9, 101)
    with pytest.raises(ParameterError):
        fit_filter(f, 1 / (2j * np.pi * f * 10e-12))
    with pytest.raises(ParameterError):
        fit_filter(f, impedance(17e3, 22e-12, 0.25e-12, f) + 50e3)
    with pytest.raises(ParameterError):
        fit_filter(f[:5], impedance(17e3, 22e-12, 0.25e-12, f[:5]))
    broken = impedance(17e3, 22e-12, 0.25e-12, f)
    broken[10] = np.nan
    with pytest.raises(ParameterError):
        fit_filter(f, broken)


def make_surface(tc_ppm=150.0, codes=range(4, 13)):
    codes = list(codes)
    kvco = np.array([160, 175, 190, 180, 165]) * 1e6
    rise = np.concatenate([[0], np.cumsum((kvco[1:] + kvco[:-1]) / 2 * np.diff(VTUNES))])
    f = np.empty((3, len(codes), 5))
    for t, temp in enumerate(TEMPS):
        for c, code in enumerate(codes):
            base = 5e9 * (1 - 0.0072 * (code - 8)) * (1 - tc_ppm * 1e-6 * (temp - 27))
            f[t, c] = base + rise - rise[2]
    gains = np.broadcast_to(kvco, f.shape)
    capacitance = np.tile(np.array([1.3, 1.1, 0.85, 0.6, 0.4]) * 1e-12, (3, 1))
    return Surface(TEMPS, codes, VTUNES, f, gains, capacitance, (0.3 * VDD, 0.7 * VDD))


def make_pll(surface=None):
    blocks = control.Blocks(np.array(TEMPS), VTUNES, np.full((3, 5), 200e-6), np.full(3, 17e3),
                            np.full(3, 22e-12), np.full(3, 0.25e-12))
    comparators = control.Comparators(0.706 * VDD, 0.694 * VDD, 0.306 * VDD, 0.294 * VDD)
    return control.Pll(surface or make_surface(), blocks, comparators, 0.5 * VDD)


def test_surface_passes_through_points():
    surface = make_surface()
    assert surface.frequency(8, VTUNES[2], 27.0) == pytest.approx(5e9, rel=1e-9)
    assert surface.gain(8, VTUNES[1], 27.0) == pytest.approx(175e6, rel=1e-3)
    assert surface.lock_point(8, 5e9, 27.0) == pytest.approx(VTUNES[2], abs=1e-4)
    assert surface.capacitance(VTUNES[0], 27.0) == pytest.approx(1.3e-12)
    assert surface.holding_codes(5e9, 27.0) == [7, 8, 9]


def test_surface_refuses_unmeasured_cases():
    surface = make_surface()
    with pytest.raises(LoopError):
        surface.frequency(2, 0.6, 27.0)
    with pytest.raises(LoopError):
        surface.frequency(8, 0.6, 130.0)
    bad = surface.kvco.copy()
    bad[0, 0, 0] = -1
    with pytest.raises(LoopError):
        Surface(TEMPS, surface.codes, VTUNES, surface.f_hz, bad, surface.cvar_f, surface.window)


def test_drift_steps_follow_the_comparators():
    pll = make_pll()
    pll.settle_at(8, 0.71 * VDD, 27.0)
    pll.hold_until = 0.0
    pll.run(np.full(3000, 27.0))
    assert pll.code == 7 and pll.steps == 1 and pll.drops == 0
    pll = make_pll()
    pll.settle_at(8, 0.29 * VDD, 27.0)
    pll.run(np.full(3000, 27.0))
    assert pll.code == 9 and pll.steps == 1 and pll.drops == 0


def test_drift_step_error_sign_and_settling():
    pll = make_pll()
    pll.settle_at(8, 0.706 * VDD, 27.0)
    pll.step(-1)
    errors, vtunes = pll.run(np.full(625, 27.0), record=True)
    # a step down in code raises the frequency, so the divider leads and vtune falls
    assert errors.min() < -100e-12 and errors.max() < 1e-12
    assert vtunes[-1] < 0.6 * VDD
    assert abs(errors[-1]) < 5e-12


def test_ramp_tracks_without_drops():
    pll = make_pll()
    pll.settle_in_lock(9, -40.0)
    pll.run(np.linspace(-40.0, 125.0, 200000))
    assert pll.drops == 0 and pll.steps >= 2 and pll.locked


def test_lock_drops_on_a_long_pulse():
    pll = make_pll()
    pll.settle_in_lock(8, 27.0)
    pll.error = 2e-9
    pll.run(np.full(10, 27.0))
    assert pll.drops == 1 and not pll.locked


def test_cold_start_locks():
    pll = make_pll()
    pll.search(27.0)
    pll.close(3.2e-9)
    pll.run(np.full(20000, 27.0))
    assert pll.code == 8 and pll.lock_cycle is not None


def test_comparator_order_checked():
    with pytest.raises(LoopError):
        control.Comparators(0.30, 0.29, 0.70, 0.69)


def summary_of(margins, bandwidths):
    return cases.summary(cases.Case(27.0, 8, 0.6, LOOP, 1e6, b, m) for m, b in zip(margins, bandwidths))


def test_summary_picks_worst_in_both_orders():
    for order in (slice(None), slice(None, None, -1)):
        found = summary_of(np.array([61.0, 52.0, 58.0])[order], np.array([3.1e6, 5.9e6, 4.2e6])[order])
        assert found["pm_min_deg"] == 52.0
        assert found["bw_min_mhz"] == pytest.approx(3.1)
        assert found["bw_max_mhz"] == pytest.approx(5.9)


def test_summary_refuses_empty_or_broken():
    with pytest.raises(LoopError):
        cases.summary([])
    with pytest.raises(LoopError):
        summary_of([60.0, float("nan")], [4e6, 4e6])


def test_agreement_of_a_run_with_its_offset():
    offset = -6e-12
    times, errors = phase_step(LOOP, 110e-12, 300, offset)
    found = agreement.compare(LOOP, offset, 1e-6 + times, errors)
    assert found.pct == pytest.approx(0.0, abs=1e-9)
    assert found.band == pytest.approx(11.6e-12)
    assert not found.tail_missed

    # the same run judged against an equilibrium that it does not reach is a miss of the model
    with pytest.raises(agreement.NoAgreement) as raised:
        agreement.compare(LOOP, offset + 15e-12, 1e-6 + times, errors)
    assert raised.value.found.tail_missed


def test_agreement_of_a_run_short_of_its_band():
    times, errors = phase_step(LOOP, 110e-12, 12)
    with pytest.raises(agreement.NoAgreement) as raised:
        agreement.compare(LOOP, 0.0, times, errors)
    assert raised.value.found is not None


BALANCE = """# generated by benches/pump_balance.py, do not edit
# source: a test
corner,bank_code,vtune_v,icp_ua,charge_slope_ua,static_offset_ps
tt,9,0.70430,291.25,328.48,-6.378
fast,5,0.58160,347.85,431.83,1.093
"""


def test_balance_row_of_the_corner(tmp_path):
    table = tmp_path / "balance.csv"
    table.write_text(BALANCE)
    found = parameters.balance(SimpleNamespace(corner="fast"), table)
    assert found.code == 5 and found.vtune == pytest.approx(0.5816)
    assert found.offset == pytest.approx(1.093e-12)
    assert found.gain == pytest.approx(431.83 / 347.85)


@pytest.mark.parametrize("text", [BALANCE.replace("fast", "slow"), BALANCE.replace("1.093", "x"),
                                  BALANCE.replace("corner,", "site,"), BALANCE.replace("347.85", "-347.85")])
def test_balance_table_faults(tmp_path, text):
    table = tmp_path / "balance.csv"
    table.write_text(text)
    with pytest.raises(ParameterError):
        parameters.balance(SimpleNamespace(corner="fast"), table)


def test_balance_table_missing(tmp_path):
    with pytest.raises(ParameterError):
        parameters.balance(SimpleNamespace(corner="tt"), tmp_path / "none.csv")
