import numpy as np

from bohquadsampler import measure


class IsfError(ValueError):
    pass


def excess_phase(t_ref, v_ref, t_kick, v_kick, start, stop, period, previous=0.0):
    """Mean phase of the kicked run against the reference run, in radians, over one window.

    Both waveforms are differential tank voltages. An earlier crossing in the kicked run reads as a phase lead.
    Crossings are paired around the excess phase of the window before, so that the phase may grow over many
    kicks, while one kick must move it by less than an eighth of a period.
    """
    reference = measure.crossings(t_ref, v_ref, 0.0, "both", start, stop)
    kicked = measure.crossings(t_kick, v_kick, 0.0, "both", start, stop)
    if len(reference) < 4 or len(kicked) < 4:
        raise IsfError(f"fewer than four crossings between {start:.4e} and {stop:.4e} s")
    predicted = -previous * period / (2 * np.pi)
    nearest = np.abs(kicked[:, None] - predicted - reference[None, :]).argmin(axis=1)
    shift = kicked - reference[nearest]
    if np.max(np.abs(shift - predicted)) > period / 8:
        raise IsfError(f"a crossing moved by {np.max(np.abs(shift - predicted)) * 1e12:.2f} ps in one kick, "
                       "more than an eighth of a period, so the kick is not small")
    return -2 * np.pi * np.mean(shift) / period


def kick_phases(t_ref, v_ref, kick_times):
    """Phase of each kick in the cycle, 0 at the rising zero crossing of the differential reference."""
    rising = measure.crossings(t_ref, v_ref, 0.0, "rise")
    phases = []
    for time in kick_times:
        before = rising[rising <= time]
        after = rising[rising > time]
        if len(before) == 0 or len(after) == 0:
            raise IsfError(f"no full cycle of the reference around the kick at {time:.4e} s")
        phases.append(2 * np.pi * (time - before[-1]) / (after[0] - before[-1]))
    return np.array(phases)


def phase_steps(t_ref, v_ref, t_kick, v_kick, kick_times, period, settle, guard=None):
    """Phase step caused by each kick, from the excess phase before it and after it."""
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) < 2 or np.any(np.diff(kick_times) <= settle):
        raise IsfError("kicks must be at least one settling time apart")
    guard = period if guard is None else guard
    ends = np.append(kick_times[1:], min(t_ref[-1], t_kick[-1]) + guard)
    before = excess_phase(t_ref, v_ref, t_kick, v_kick, kick_times[0] - settle, kick_times[0] - guard, period)
    steps = []
    for time, end in zip(kick_times, ends):
        after = excess_phase(t_ref, v_ref, t_kick, v_kick, time + settle, end - guard, period, before)
        steps.append(after - before)
        before = after
    return np.array(steps)


def fit(phases, values, harmonics=3):
    """Least-squares Fourier series of a periodic function sampled at arbitrary phases.

    Returns the coefficients [a0, a1, b1, a2, b2, ...] of a0 + sum(a_k cos k theta + b_k sin k theta).
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) != len(values) or len(phases) < 2 * harmonics + 3:
        raise IsfError(f"{len(values)} samples cannot fit {harmonics} harmonics")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(phases)):
        raise IsfError("samples hold a value that is not finite")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    coefficients, *_ = np.linalg.lstsq(np.stack(columns, axis=1), values, rcond=None)
    return coefficients


def evaluate(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * k - 1] * np.cos(k * phases) + coefficients[2 * k] * np.sin(k * phases)
    return result


def mean(coefficients):
    return coefficients[0]


def rms(coefficients):
    return float(np.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(np.asarray(coefficients[1:]) ** 2)))
