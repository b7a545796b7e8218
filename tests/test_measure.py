import math

import numpy as np
import pytest

from bohquadsampler.measure import (
    MeasureError, crossings, differential, frequency, iq_phase_deg, oscillator_cycles, period, pfd_errors,
    quadrature_error_deg, worst,
)

F_TEST = 5e9
STEP = 1e-12


def wave(cycles=20, delay=0.0, shift_deg=0.0):
    t = np.arange(0, cycles / F_TEST, STEP)
    return t, np.sin(2 * math.pi * F_TEST * (t - delay) + math.radians(shift_deg))


def test_crossing_times():
    t, v = wave(cycles=3)
    cycle = 1 / F_TEST
    np.testing.assert_allclose(crossings(t, v, 0.0, "rise")[:2], [cycle, 2 * cycle], atol=1e-15)
    np.testing.assert_allclose(crossings(t, v, 0.0, "fall"), [0.5 * cycle, 1.5 * cycle, 2.5 * cycle], atol=1e-15)
    rising = crossings(t, v, math.sin(math.radians(30)), "rise")
    np.testing.assert_allclose(rising[0], cycle / 12, rtol=2e-3)


def test_interpolation_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [1.75])
    np.testing.assert_allclose(crossings(t, v, 0.25, "both"), [0.25, 1.75, 2.25])


def test_frequency_and_period():
    t, v = wave(cycles=40)
    assert frequency(t, v, 0.0) == pytest.approx(F_TEST, rel=1e-6)
    assert period(t, v, 0.0, "fall") == pytest.approx(1 / F_TEST, rel=1e-6)
    assert frequency(t, v, 0.0, start=2e-9, stop=4e-9) == pytest.approx(F_TEST, rel=1e-6)


def test_too_few_edges():
    t, v = wave(cycles=1)
    with pytest.raises(MeasureError, match="need at least 2"):
        frequency(t, v, 0.0, start=0.3e-9)
    with pytest.raises(MeasureError, match="unknown edge"):
        crossings(t, v, 0.0, "up")


def test_garbled_waveform():
    t, v = wave(cycles=3)
    broken = v.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        crossings(t, broken, 0.0)
    with pytest.raises(MeasureError, match="backwards"):
        crossings(t[::-1], v, 0.0)
    with pytest.raises(MeasureError, match="differ in shape"):
        crossings(t, v[:-1], 0.0)


def test_differential():
    np.testing.assert_allclose(differential([1.0, 0.5], [0.2, 0.5]), [0.8, 0.0])


@pytest.mark.parametrize("lag_deg", [90.0, 88.0, 93.5, 30.0])
def test_iq_phase(lag_deg):
    t, i = wave()
    _, q = wave(shift_deg=-lag_deg)
    assert iq_phase_deg(t, i, q) == pytest.approx(lag_deg, abs=0.01)
    assert iq_phase_deg(t, q, i) == pytest.approx(-lag_deg, abs=0.01)
    assert quadrature_error_deg(iq_phase_deg(t, i, q)) == pytest.approx(lag_deg - 90.0, abs=0.01)


@pytest.mark.parametrize("lag_deg", [90.0, 89.8, 30.0])
def test_q_leading_fails(lag_deg):
    t, i = wave()
    _, q = wave(shift_deg=-lag_deg)
    with pytest.raises(MeasureError, match="Q leads I"):
        quadrature_error_deg(iq_phase_deg(t, q, i))


@pytest.mark.parametrize("phase_deg", [0.0, 180.0, -90.2, 270.0, float("nan")])
def test_quadrature_error_refuses_other_orders(phase_deg):
    with pytest.raises(MeasureError):
        quadrature_error_deg(phase_deg)


def test_iq_phase_differential():
    t, i = wave()
    _, q = wave(shift_deg=-91.0)
    phase = iq_phase_deg(t, differential(0.9 + i / 2, 0.9 - i / 2), differential(0.9 + q / 2, 0.9 - q / 2))
    assert phase == pytest.approx(91.0, abs=0.01)


def square(t, first, cycle, duty=0.5, edge=20e-12):
    phase = np.mod(t - first, cycle)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * cycle) / edge, 0, 1)
    return 1.2 * (rise - fall) * (t >= first)


def test_pfd_error_sign():
    cycle = 6.4e-9
    t = np.arange(0, 5 * cycle, 1e-12)
    ref = square(t, 1e-9, cycle)
    late = square(t, 1.15e-9, cycle)
    early = square(t, 0.9e-9, cycle)
    times, errors = pfd_errors(t, ref, late, 0.6)
    np.testing.assert_allclose(times[:3], 1e-9 + 10e-12 + np.arange(3) * cycle, atol=1e-15)
    np.testing.assert_allclose(errors, 150e-12, atol=1e-15)
    _, errors = pfd_errors(t, ref, early, 0.6)
    np.testing.assert_allclose(errors, -100e-12, atol=1e-15)
    _, errors = pfd_errors(t, late, ref, 0.6)
    np.testing.assert_allclose(errors, -150e-12, atol=1e-15)


def test_pfd_error_needs_edges():
    t = np.arange(0, 15e-9, 1e-12)
    with pytest.raises(MeasureError, match="div_clk"):
        pfd_errors(t, square(t, 1e-9, 6.4e-9), np.zeros_like(t), 0.6)
    with pytest.raises(MeasureError, match="ref_clk"):
        pfd_errors(t, square(t, 1e-9, 6.4e-9), square(t, 1.1e-9, 6.4e-9), 0.6, stop=7e-9)


def test_pfd_error_doubled_divider():
    cycle = 6.4e-9
    t = np.arange(0, 6 * cycle, 1e-12)
    with pytest.raises(MeasureError, match="2 div_clk edges in the reference period"):
        pfd_errors(t, square(t, 1e-9, cycle), square(t, 1.05e-9, cycle / 2), 0.6)


def test_pfd_error_missing_edge():
    cycle = 6.4e-9
    t = np.arange(0, 6 * cycle, 1e-12)
    div = square(t, 1.05e-9, cycle)
    div[(t > 1e-9 + 2.5 * cycle) & (t < 1e-9 + 3.7 * cycle)] = 0.0
    with pytest.raises(MeasureError, match="no div_clk edge in the reference period at 2.02"):
        pfd_errors(t, square(t, 1e-9, cycle), div, 0.6)


def test_oscillator_cycles():
    cycle = 1 / F_TEST
    t, tank = wave(cycles=32 * 4 + 10)
    times, counts = oscillator_cycles(t, tank, square(t, 0.3 * cycle, 32 * cycle), 0.6)
    assert counts.tolist() == [32, 32, 32, 32]
    np.testing.assert_allclose(times, 0.3 * cycle + 10e-12 + np.arange(4) * 32 * cycle, atol=1e-15)
    _, counts = oscillator_cycles(t, tank, square(t, 0.3 * cycle, 16 * cycle), 0.6)
    assert set(counts.tolist()) == {16}
    with pytest.raises(MeasureError, match="oscillator cycles, div_clk"):
        oscillator_cycles(t, tank, square(t, 0.3 * cycle, 200 * cycle), 0.6)


def test_worst_both_orders():
    assert worst({"tt": 3.0, "slow": -7.0}) == (-7.0, "slow")
    assert worst({"slow": -7.0, "tt": 3.0}) == (-7.0, "slow")
    assert worst([2.0, 5.0]) == (5.0, 1)
    assert worst([5.0, 2.0]) == (5.0, 0)
    assert worst({"a": 1.0, "b": 4.0}, key=lambda value: value, largest=False) == (1.0, "a")
    assert worst({"b": 4.0, "a": 1.0}, key=lambda value: value, largest=False) == (1.0, "a")


def test_worst_refuses_bad_values():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError, match="nan"):
        worst({"tt": 1.0, "fast": float("nan")})
