import numpy as np
from numpy.polynomial import legendre

from bohquadsampler import measure


class IsfError(ValueError):
    pass


def _classes(t, waves, kick_times, period, settle, start, stop, guard):
    # rising and falling crossings form separate classes, as they are not exactly half a cycle apart
    classes = []
    for v in waves:
        for edge in ("rise", "fall"):
            times = measure.crossings(t, v, 0.0, edge, start, stop)
            settling = np.zeros(len(times), dtype=bool)
            for kick in kick_times:
                settling |= (times > kick - guard) & (times < kick + settle)
            times = times[~settling]
            bounds = np.concatenate([[start], kick_times, [stop]])
            counts = np.histogram(times, bounds)[0]
            if np.any(counts < 2):
                window = int(np.argmin(counts))
                raise IsfError(f"fewer than two {edge} crossings between {bounds[window]:.4e} and "
                               f"{bounds[window + 1]:.4e} s")
            cycles = np.concatenate([[0], np.cumsum(np.round(np.diff(times) / period))])
            classes.append((times, cycles))
    return classes


def phase_steps(t, waves, kick_times, period, settle, start, degree=8, guard=0.0):
    """Phase step of each kick in one kicked run, and the rms residual of the fit in seconds.

    The waves are differential tank voltages. The crossings outside the settling time after each kick and
    outside the guard before it are fitted as a slow drift, a Legendre series of the given degree for each wave
    and edge, plus a step of the excess phase at every kick that all classes share. An earlier crossing reads
    as a phase lead, and one kick must move the phase by less than an eighth of a cycle.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) < 2 or np.any(np.diff(kick_times) <= settle):
        raise IsfError("kicks must be at least one settling time apart")
    stop = t[-1] - period
    if kick_times[0] <= start or kick_times[-1] + settle >= stop:
        raise IsfError("the run must hold settled cycles before the first kick and after the last")
    classes = _classes(t, waves, kick_times, period, settle, start, stop, guard)

    columns, observed = [], []
    for index, (times, cycles) in enumerate(classes):
        scaled = 2 * (times - start) / (stop - start) - 1
        drift = np.zeros((len(times), len(classes) * (degree + 1)))
        drift[:, index * (degree + 1):(index + 1) * (degree + 1)] = legendre.legvander(scaled, degree)
        kicks = (times[:, None] > kick_times[None, :]) / (-2 * np.pi)
        columns.append(np.hstack([drift, kicks]))
        observed.append((times - times[0]) / period - cycles)
    matrix, observed = np.vstack(columns), np.concatenate(observed)
    solution, *_ = np.linalg.lstsq(matrix, observed, rcond=None)
    steps = solution[-len(kick_times):]
    residual = float(np.sqrt(np.mean((observed - matrix @ solution) ** 2)) * period)

    if np.max(np.abs(steps)) > np.pi / 4:
        raise IsfError(f"a kick moved the phase by {np.max(np.abs(steps)):.3f} rad, more than an eighth of a "
                       "cycle, so the kick is not small")
    return steps, residual


def kick_phases(t, v, kick_times):
    """Phase of each kick in the cycle, 0 at the rising zero crossing of the differential wave.

    Only the two rising crossings before each kick are used, so the kick's own step does not enter.
    """
    rising = measure.crossings(t, v, 0.0, "rise")
    phases = []
    for time in kick_times:
        before = rising[rising <= time]
        if len(before) < 2:
            raise IsfError(f"no full cycle before the kick at {time:.4e} s")
        phases.append(2 * np.pi * (time - before[-1]) / (before[-1] - before[-2]))
    return np.array(phases)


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
