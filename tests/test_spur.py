import math

import numpy as np
import pytest

from bohquadsampler.spur import (
    SpurError, charge_at, charge_per_cycle, phasor, phasor_at, spur_dbc, worst_mismatch_pct,
    zero_charge_skew,
)

F_REF = 156.25e6
PERIOD = 1 / F_REF


def component(t, v, frequency, periods):
    return abs(phasor(t, v, frequency, periods))


def record(cycles=4, amplitude=1e-3, frequency=F_REF, drift=0.0, steps=400):
    t = np.linspace(0, cycles * PERIOD, cycles * steps + 1)
    return t, 0.6 + amplitude * np.sin(2 * math.pi * frequency * t + 0.7) + drift * t / PERIOD


def test_known_tone():
    t, v = record(amplitude=2.5e-3)
    assert component(t, v, F_REF, 4) == pytest.approx(2.5e-3, rel=1e-4)


def test_tone_at_another_frequency_reads_small():
    t, v = record(amplitude=2.5e-3, frequency=2 * F_REF)
    assert component(t, v, F_REF, 4) < 1e-8
    assert component(t, v, 2 * F_REF, 8) == pytest.approx(2.5e-3, rel=1e-4)


def test_drift_is_taken_off():
    t, v = record(amplitude=1e-3, drift=5e-4)
    assert component(t, v, F_REF, 4) == pytest.approx(1e-3, rel=1e-3)


def test_uneven_steps_as_the_simulator_writes_them():
    coarse = np.linspace(0, 4 * PERIOD, 401)
    fine = np.linspace(1.0 * PERIOD, 1.05 * PERIOD, 200)
    t = np.unique(np.concatenate([coarse, fine]))
    v = 3e-3 * np.cos(2 * math.pi * F_REF * t)
    assert component(t, v, F_REF, 4) == pytest.approx(3e-3, rel=1e-3)


def test_wrong_period_count_fails():
    t, v = record(cycles=4)
    with pytest.raises(SpurError):
        component(t, v, F_REF, 5)
    for periods in (0, 2.5, True):
        with pytest.raises(SpurError):
            component(t, v, F_REF, periods)


def test_missing_or_garbled_record_fails():
    t, v = record()
    with pytest.raises(SpurError):
        component([], [], F_REF, 1)
    with pytest.raises(SpurError):
        component(t, v[:-1], F_REF, 4)
    garbled = v.copy()
    garbled[10] = np.nan
    with pytest.raises(SpurError):
        component(t, garbled, F_REF, 4)
    with pytest.raises(SpurError):
        component(t[::-1], v, F_REF, 4)


def test_phasor_phase_from_the_window_start():
    t = np.linspace(0, 4 * PERIOD, 1601)
    cosine = 0.6 + 2e-3 * np.cos(2 * math.pi * F_REF * t)
    sine = 0.6 + 2e-3 * np.sin(2 * math.pi * F_REF * t)
    assert phasor(t, cosine, F_REF, 4) == pytest.approx(complex(2e-3, 0), abs=1e-7)
    assert phasor(t, sine, F_REF, 4) == pytest.approx(complex(0, 2e-3), abs=1e-7)
    # a window that starts a quarter period later turns the tone by -90 degrees
    late = np.linspace(0, 4.25 * PERIOD, 1701)
    wave = 0.6 + 2e-3 * np.cos(2 * math.pi * F_REF * late)
    assert phasor(late, wave, F_REF, 4) == pytest.approx(complex(0, -2e-3), abs=1e-7)


def test_phasor_at_a_skew_between_and_beyond_the_runs():
    skews = [-2e-12, -8e-12]
    tones = [complex(3e-6, 1e-6), complex(-1e-6, -1e-6)]
    assert phasor_at(skews, tones, -7e-12) == pytest.approx(complex(-1e-6 / 3, -2e-6 / 3), abs=1e-12)
    assert phasor_at(skews, tones, -2e-12) == pytest.approx(tones[0])
    assert phasor_at(skews, tones, 1e-12) == pytest.approx(complex(5e-6, 2e-6), abs=1e-12)


def test_phasor_at_needs_two_runs_at_two_skews():
    for skews, tones, skew in (([1e-12], [1e-6], 0.0), ([1e-12, 2e-12, 3e-12], [1e-6, 2e-6, 3e-6], 0.0),
                               ([1e-12, 1e-12], [1e-6, 2e-6], 0.0), ([1e-12, 2e-12], [1e-6, np.nan], 0.0),
                               ([1e-12, 2e-12], [1e-6, 2e-6], np.inf)):
        with pytest.raises(SpurError):
            phasor_at(skews, tones, skew)


def test_charge_per_cycle():
    t = np.linspace(0, 3 * PERIOD, 3001)
    # a 100 ps pulse of 200 uA in each cycle
    current = np.where((t % PERIOD) < 100e-12, 200e-6, 0.0)
    assert charge_per_cycle(t, current, PERIOD, 2) == pytest.approx(20e-15, rel=2e-2)
    with pytest.raises(SpurError):
        charge_per_cycle(t, current, PERIOD, 4)


def test_zero_charge_skew_and_its_sign():
    icp = 200e-6
    skews = np.array([-30e-12, 40e-12, 5e-12])
    charges = icp * (skews - 7e-12)
    skew, slope = zero_charge_skew(skews, charges)
    assert skew == pytest.approx(7e-12, abs=1e-15)
    assert slope == pytest.approx(icp)
    assert charge_at(skews, charges, 0.0) == pytest.approx(-icp * 7e-12)
    with pytest.raises(SpurError):
        zero_charge_skew(skews, -charges)
    with pytest.raises(SpurError):
        zero_charge_skew([1e-12], [1e-15])
    with pytest.raises(SpurError):
        zero_charge_skew([1e-12, 1e-12], [1e-15, 2e-15])


def test_worst_mismatch_in_both_orders():
    vtune = np.linspace(0.2, 1.0, 81)
    up = np.full_like(vtune, 200e-6)
    down = np.full_like(vtune, 200e-6)
    down[vtune < 0.40] = 196e-6
    down[vtune > 0.80] = 206e-6
    assert worst_mismatch_pct(vtune, up, down, 0.36, 0.84) == pytest.approx(200 * -6 / 406)
    assert worst_mismatch_pct(vtune, down, up, 0.36, 0.84) == pytest.approx(200 * 6 / 406)
    down[vtune > 0.80] = 201e-6
    assert worst_mismatch_pct(vtune, up, down, 0.36, 0.84) == pytest.approx(200 * 4 / 396)


def test_worst_mismatch_needs_the_whole_window():
    vtune = np.linspace(0.4, 1.0, 61)
    up = np.full_like(vtune, 200e-6)
    with pytest.raises(SpurError):
        worst_mismatch_pct(vtune, up, up, 0.36, 0.84)
    with pytest.raises(SpurError):
        worst_mismatch_pct(vtune, up, -up, 0.5, 0.8)


def test_spur_by_narrow_band_fm():
    # 1 mV at 156.25 MHz with 200 MHz/V is beta = 1.28e-3, each sideband at -63.87 dBc
    assert spur_dbc(1e-3, 200e6, F_REF) == pytest.approx(20 * math.log10(1.28e-3 / 2), abs=1e-9)
    assert spur_dbc(2e-3, 200e6, F_REF) - spur_dbc(1e-3, 200e6, F_REF) == pytest.approx(6.0206, abs=1e-4)
    for bad in ((0.0, 200e6, F_REF), (1e-3, -200e6, F_REF), (1e-3, 200e6, 0.0), (1.0, 200e6, F_REF)):
        with pytest.raises(SpurError):
            spur_dbc(*bad)
