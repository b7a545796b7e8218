import numpy as np
from scipy.integrate import trapezoid

from .loop import closed_loop

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        value = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise NoiseError(f"{name} must be positive and finite")


def resistor_current_density(resistance, temp_k):
    _positive(resistance=resistance, temp_k=temp_k)
    return 4 * BOLTZMANN * temp_k / resistance


# L(dw) = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 dw^2), equation (6) of Andreani and Wang, section II.
# The specification writes 4 in place of 2, which is the paper's N_L over A^2 and reads 3 dB lower.
def phase_noise_dbc(gamma_rms, current_density, q_max, offset_hz, denominator=2):
    _positive(gamma_rms=gamma_rms, current_density=current_density, q_max=q_max, offset_hz=offset_hz)
    return dbc(ssb_from_rate(gamma_rms ** 2 * current_density / q_max ** 2, offset_hz, denominator))


def ssb_from_rate(rate, offset_hz, denominator=2):
    """Single-sideband phase noise (1/Hz) from the one-sided density of the excess phase rate, (rad/s)^2/Hz."""
    if denominator not in (2, 4):
        raise NoiseError("the denominator is 2 (the paper's equation) or 4 (the specification's form)")
    omega = 2 * np.pi * np.asarray(offset_hz, dtype=float)
    return np.asarray(rate, dtype=float) / (denominator * omega ** 2)


def dbc(ssb):
    return 10 * np.log10(np.asarray(ssb, dtype=float))


def jitter_s(f, ssb, f_carrier, f_low, f_high):
    """Integrated rms jitter from single-sideband phase noise sampled on f, between f_low and f_high."""
    f = np.asarray(f, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if f.shape != ssb.shape or f.ndim != 1 or len(f) < 2:
        raise NoiseError("frequency and phase noise must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(ssb)) and np.all(ssb >= 0)):
        raise NoiseError("phase noise holds a value that is negative or not finite")
    if np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must rise")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise NoiseError(f"the grid {f[0]:.3g} to {f[-1]:.3g} Hz does not span {f_low:.3g} to {f_high:.3g} Hz")
    keep = (f >= f_low * (1 - 1e-9)) & (f <= f_high * (1 + 1e-9))
    # integrate in log frequency, where phase noise is close to a straight line
    x = np.log(f[keep])
    power = 2 * trapezoid(ssb[keep] * f[keep], x)
    return np.sqrt(power) / (2 * np.pi * f_carrier)


def vco_transfer(loop, f):
    """Oscillator phase to output phase."""
    return 1 - closed_loop(loop, f)


def reference_transfer(loop, f):
    """Phase at the PFD input (reference or divider) to output phase."""
    return loop.n * closed_loop(loop, f)


def current_transfer(loop, f):
    """Noise current into the vtune node (pump or filter) to output phase, in rad/A."""
    return 2 * np.pi * loop.n * closed_loop(loop, f) / loop.icp


def log_interpolate(f_source, density, f):
    f_source = np.asarray(f_source, dtype=float)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f_source[0] > f.min() * (1 + 1e-9) or f_source[-1] < f.max() * (1 - 1e-9):
        raise NoiseError(f"a density from {f_source[0]:.3g} to {f_source[-1]:.3g} Hz does not span "
                         f"{f.min():.3g} to {f.max():.3g} Hz")
    floor = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(f_source), np.log(floor)))


def gated_density(f_source, density, duty, f_sample, f):
    """Low-frequency density of a noise current that flows only during a pulse of duty d each sample period.

    The pulse's Fourier coefficients have power d^2 sinc^2(m d), and each folds the density at the m-th harmonic
    of the sample rate down to baseband. Harmonics past 3/d take the density of the last one, which the sum
    of sinc^2 over every m (1/d) closes exactly. Noise wider than the pulse keeps d of its density, while
    flicker and noise filtered on slow bias nodes keep d^2.
    """
    if not 0 < duty < 1:
        raise NoiseError(f"duty {duty} is not between 0 and 1")
    _positive(f_sample=f_sample)
    harmonics = np.arange(1, int(np.ceil(3 / duty)) + 1)
    at_harmonics = log_interpolate(f_source, density, harmonics * f_sample)
    weights = np.sinc(harmonics * duty) ** 2
    tail = 1 / duty - 1 - 2 * np.sum(weights)
    folded = 2 * np.sum(weights * at_harmonics) + tail * at_harmonics[-1]
    return duty ** 2 * (log_interpolate(f_source, density, f) + folded)


def timing_density(sigma_s, f_sample):
    """One-sided density of a white edge-timing noise of sigma_s rms, sampled once a period, in s^2/Hz."""
    _positive(sigma_s=sigma_s, f_sample=f_sample)
    return 2 * sigma_s ** 2 / f_sample
