import numpy as np
import pytest

from model import isf, noise
from model.loop import Loop

# Andreani and Wang, "On the phase-noise and phase-error performances of multiphase LC CMOS VCOs",
# section III and Table I: the differential VCO, 1.3 nH and 163 ohm a tank, 2 GHz, 820 mV peak,
# phase noise at 3 MHz offset. The paper gives no temperature, so 300 K is taken.
TABLE_I = {"inductance": 1.3e-9, "r_tank": 163.0, "f0": 2e9, "amplitude": 0.82, "offset": 3e6, "tanks": 2}


def table_i_case():
    omega = 2 * np.pi * TABLE_I["f0"]
    capacitance = 1 / (omega ** 2 * TABLE_I["inductance"])
    gamma_rms = np.sqrt(1 / (2 * TABLE_I["tanks"] ** 2))
    density = TABLE_I["tanks"] * noise.resistor_current_density(TABLE_I["r_tank"], 300.0)
    return gamma_rms, density, capacitance * TABLE_I["amplitude"], capacitance


def test_table_i_both_tank_resistors():
    gamma_rms, density, q_max, _ = table_i_case()
    paper = noise.phase_noise_dbc(gamma_rms, density, q_max, TABLE_I["offset"])
    specification = noise.phase_noise_dbc(gamma_rms, density, q_max, TABLE_I["offset"], denominator=4)
    assert paper == pytest.approx(-146.5, abs=0.1)
    assert specification == pytest.approx(-149.5, abs=0.1)


def test_table_i_single_resistor_matches_equation_9():
    # the paper's N_L for one tank resistance is 3.76e-16 V^2/Hz
    gamma_rms, density, q_max, capacitance = table_i_case()
    single = density / TABLE_I["tanks"]
    ssb = 10 ** (noise.phase_noise_dbc(gamma_rms, single, q_max, TABLE_I["offset"]) / 10)
    assert ssb * TABLE_I["amplitude"] ** 2 / 2 == pytest.approx(3.76e-16, rel=0.01)


def test_phase_noise_rejects_bad_input():
    with pytest.raises(noise.NoiseError):
        noise.phase_noise_dbc(0.17, 1e-22, 1e-12, 1e6, denominator=3)
    with pytest.raises(noise.NoiseError):
        noise.phase_noise_dbc(0.17, -1e-22, 1e-12, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.phase_noise_dbc(0.17, 1e-22, float("nan"), 1e6)


def test_jitter_of_flat_phase_noise():
    f = np.logspace(4, np.log10(40e6), 400)
    ssb = np.full_like(f, 1e-12)
    expected = np.sqrt(2 * 1e-12 * (40e6 - 1e4)) / (2 * np.pi * 5e9)
    assert noise.jitter_s(f, ssb, 5e9, 1e4, 40e6) == pytest.approx(expected, rel=1e-3)


def test_jitter_of_falling_phase_noise():
    # -100 dBc/Hz at 1 MHz falling 20 dB a decade integrates to 2e-10 (1/f1 - 1/f2) in rad^2
    f = np.logspace(4, np.log10(40e6), 800)
    ssb = 1e-10 * (1e6 / f) ** 2
    power = 2 * 1e-10 * 1e12 * (1 / 1e4 - 1 / 40e6)
    assert noise.jitter_s(f, ssb, 5e9, 1e4, 40e6) == pytest.approx(np.sqrt(power) / (2 * np.pi * 5e9), rel=1e-3)


def test_jitter_rejects_short_grid_and_garbage():
    f = np.logspace(5, 7, 50)
    with pytest.raises(noise.NoiseError):
        noise.jitter_s(f, np.ones_like(f) * 1e-12, 5e9, 1e4, 40e6)
    f = np.logspace(4, 8, 50)
    bad = np.ones_like(f) * 1e-12
    bad[10] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.jitter_s(f, bad, 5e9, 1e4, 40e6)


def test_loop_transfers_at_the_ends():
    loop = Loop(kvco=180e6, icp=200e-6, r1=15.5e3, c1=12.8e-12, c2=1.6e-12)
    low, high = 1e3, 1e9
    assert abs(noise.reference_transfer(loop, low)) == pytest.approx(32, rel=1e-3)
    assert abs(noise.reference_transfer(loop, high)) < 0.1
    assert abs(noise.vco_transfer(loop, low)) < 1e-3
    assert abs(noise.vco_transfer(loop, high)) == pytest.approx(1, abs=1e-3)
    assert abs(noise.current_transfer(loop, low)) == pytest.approx(2 * np.pi * 32 / 200e-6, rel=1e-3)


def test_gated_white_noise_keeps_the_duty():
    f = np.logspace(3, 11, 200)
    density = np.full_like(f, 1e-22)
    result = noise.gated_density(f, density, 0.025, 156.25e6, [1e5, 1e6])
    assert result == pytest.approx(0.025 * 1e-22, rel=1e-6)


def test_gated_slow_noise_keeps_the_duty_squared():
    # noise that ends well below the sample rate is nearly constant through each pulse
    f = np.logspace(3, 11, 400)
    density = np.where(f < 10e6, 1e-22, 1e-40)
    result = noise.gated_density(f, density, 0.025, 156.25e6, [1e5, 1e6])
    assert result == pytest.approx(0.025 ** 2 * 1e-22, rel=1e-3)


def test_gated_rejects_a_short_sweep_and_a_bad_duty():
    f = np.logspace(3, 9, 100)
    with pytest.raises(noise.NoiseError):
        noise.gated_density(f, np.full_like(f, 1e-22), 0.025, 156.25e6, [1e5])
    f = np.logspace(3, 11, 100)
    with pytest.raises(noise.NoiseError):
        noise.gated_density(f, np.full_like(f, 1e-22), 1.5, 156.25e6, [1e5])


def synthetic_kicks(gamma, charge_ratio, kicks=24, f0=5e9, spacing=3.05e-9, steps=200, drift=0.0, signs=None):
    period = 1 / f0
    t = np.arange(0, (kicks + 2) * spacing, period / steps)
    kick_times = spacing * (1 + np.arange(kicks)) + 0.37 * period * np.arange(kicks)
    theta = (2 * np.pi * f0 * kick_times) % (2 * np.pi)
    jumps = charge_ratio * gamma(theta) * (1.0 if signs is None else signs)
    # a start-up that pulls the frequency by drift (relative) with a 15 ns time constant
    phase = 2 * np.pi * f0 * drift * 15e-9 * (1 - np.exp(-t / 15e-9))
    for time, jump in zip(kick_times, jumps):
        # the phase settles over about a cycle, as the tank's amplitude recovers
        phase += jump * np.clip((t - time) / period, 0, 1)
    waves = [np.sin(2 * np.pi * f0 * t + phase), np.sin(2 * np.pi * f0 * t + phase - np.pi / 2)]
    return t, waves, kick_times, period


def test_isf_of_a_known_sinusoid():
    def gamma(theta):
        return 0.25 * np.cos(theta) + 0.02

    ratio = 0.02
    t, waves, kick_times, period = synthetic_kicks(gamma, ratio)
    steps, residual = isf.phase_steps(t, waves, kick_times, period, settle=1e-9, start=1e-9)
    phases = isf.kick_phases(t, waves[0], kick_times)
    coefficients = isf.fit(phases, steps / ratio)
    assert coefficients[1] == pytest.approx(0.25, abs=0.005)
    assert coefficients[2] == pytest.approx(0.0, abs=0.005)
    assert isf.mean(coefficients) == pytest.approx(0.02, abs=0.002)
    assert isf.rms(coefficients) == pytest.approx(np.sqrt(0.02 ** 2 + 0.25 ** 2 / 2), rel=0.02)
    assert residual < 1e-15


def test_isf_takes_out_a_start_up_drift():
    def gamma(theta):
        return 0.25 * np.cos(theta) + 0.02

    ratio = 0.02
    t, waves, kick_times, period = synthetic_kicks(gamma, ratio)
    steady, _ = isf.phase_steps(t, waves, kick_times, period, settle=1e-9, start=1e-9)
    t, waves, kick_times, period = synthetic_kicks(gamma, ratio, drift=5e-5)
    drifting, residual = isf.phase_steps(t, waves, kick_times, period, settle=1e-9, start=1e-9)
    assert np.max(np.abs(drifting - steady)) < 0.01 * np.max(np.abs(steady))
    assert residual < 0.01 * np.sqrt(np.mean(steady ** 2)) / (2 * np.pi) * period

    # a straight line cannot follow the drift, so its steps are off
    crude, crude_residual = isf.phase_steps(t, waves, kick_times, period, settle=1e-9, start=1e-9, degree=1)
    assert crude_residual > 10 * residual


def test_isf_mean_with_kicks_of_both_signs():
    def gamma(theta):
        return 0.25 * np.cos(theta) + 0.02

    ratio = 0.02
    signs = np.where(np.arange(24) // 2 % 2 == 0, 1.0, -1.0)
    t, waves, kick_times, period = synthetic_kicks(gamma, ratio, drift=5e-5, signs=signs)
    steps, _ = isf.phase_steps(t, waves, kick_times, period, settle=1e-9, start=1e-9)
    coefficients = isf.fit(isf.kick_phases(t, waves[0], kick_times), steps / (ratio * signs))
    assert isf.mean(coefficients) == pytest.approx(0.02, abs=0.002)
    assert coefficients[1] == pytest.approx(0.25, abs=0.005)


def test_isf_sign_follows_the_kick():
    def gamma(theta):
        return -0.25 * np.cos(theta)

    ratio = 0.02
    t, waves, kick_times, period = synthetic_kicks(gamma, ratio)
    steps, _ = isf.phase_steps(t, waves, kick_times, period, settle=1e-9, start=1e-9)
    coefficients = isf.fit(isf.kick_phases(t, waves[0], kick_times), steps / ratio)
    assert coefficients[1] == pytest.approx(-0.25, abs=0.005)


def test_isf_rejects_crowded_kicks_and_flat_waveforms():
    def gamma(theta):
        return 0.25 * np.cos(theta)

    t, waves, kick_times, period = synthetic_kicks(gamma, 0.02)
    with pytest.raises(isf.IsfError):
        isf.phase_steps(t, waves, kick_times, period, settle=5e-9, start=1e-9)
    with pytest.raises(isf.IsfError):
        isf.phase_steps(t, waves, kick_times, period, settle=2.95e-9, start=1e-9)
    with pytest.raises(isf.IsfError):
        isf.phase_steps(t, [np.zeros_like(t)], kick_times, period, settle=1e-9, start=1e-9)
    with pytest.raises(isf.IsfError):
        isf.phase_steps(t, waves, kick_times, period, settle=1e-9, start=kick_times[0])
    with pytest.raises(isf.IsfError):
        isf.fit(np.linspace(0, 6, 5), np.ones(5))


def test_isf_rejects_a_large_kick():
    def gamma(theta):
        return 0.25 * np.cos(theta)

    t, waves, kick_times, period = synthetic_kicks(gamma, 4.0)
    with pytest.raises(isf.IsfError):
        isf.phase_steps(t, waves, kick_times, period, settle=1e-9, start=1e-9)
