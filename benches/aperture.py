import math

import numpy as np

from measure import MeasureError

MIN_SAMPLES = 5       # a sine fit has three unknowns
MAX_LEVERAGE = 0.8    # no held sample may decide the fit on its own
MIN_FREQUENCIES = 4   # the track fit has three unknowns
TAU2_STARTS = [0.2, 0.5, 1.0, 2.0]  # of the first tau1 guess
ITERATIONS = 300
MAX_MISFIT = 0.25     # rms of log(model/measured) beyond which the model does not describe the data


# TRANSFER FUNCTION

def transfer(frequency, tau1, tau2):
    """Track response sinc(w tau2)/(sinc(w tau2) + j w tau1) of an RC sampler whose switch opens over tau2.

    From "Finite Aperture Time Effects in Sampling Circuit", section 2 and Appendix I. Its
    sinc(w tau2) is sin(w tau2/2)/(w tau2/2), with the first null at f = 1/tau2, which is
    numpy.sinc(f tau2). Phasors turn as exp(j w t), so the held value lags the input.
    """
    frequency = np.asarray(frequency, dtype=float)
    window = np.sinc(frequency * tau2)
    return window / (window + 2j * math.pi * frequency * tau1)


def delayed_transfer(frequency, tau1, tau2, delay):
    """transfer() with the effective sampling instant `delay` after the nominal one."""
    frequency = np.asarray(frequency, dtype=float)
    return transfer(frequency, tau1, tau2) * np.exp(2j * math.pi * frequency * delay)


# HELD SAMPLES

def _checked_pair(first, second, second_type, first_name, second_name, minimum, use):
    """Two one-dimensional arrays of one length, at least minimum long and finite."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=second_type)
    if first.shape != second.shape or first.ndim != 1:
        raise MeasureError(f"{first.shape} {first_name} against {second.shape} {second_name}")
    if len(first) < minimum:
        raise MeasureError(f"{len(first)} {first_name}, {use} needs {minimum}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError(f"{first_name} or {second_name} that are not finite")
    return first, second


def sine_fit(times, values, frequency):
    """Least-squares fit values = Re(X exp(j 2 pi f t)) + offset, as (X, offset, rms residual)."""
    times, values = _checked_pair(times, values, float, "sample times", "values", MIN_SAMPLES, "a sine fit")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} is not positive")

    angle = 2 * math.pi * frequency * (times - times[0])
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    left, singular, _ = np.linalg.svd(basis, full_matrices=False)
    if singular[-1] < 1e-6 * singular[0]:
        raise MeasureError(f"samples at {frequency:.6g} Hz fall at too few phases for a sine fit")
    leverage = np.sum(left ** 2, axis=1)
    if leverage.max() > MAX_LEVERAGE:
        raise MeasureError(f"one sample at {frequency:.6g} Hz decides the fit (leverage {leverage.max():.2f})")

    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = math.sqrt(np.mean((basis @ [cosine, sine, offset] - values) ** 2))
    phasor = (cosine - 1j * sine) * np.exp(-2j * math.pi * frequency * times[0])
    return complex(phasor), float(offset), residual


def held_ratio(times, held, frequency, reference):
    """Held value over input at one frequency, with the input Re(reference exp(j 2 pi f t)).

    times are the nominal sampling instants, held the values read after each of them.
    Returns the complex ratio and the fit's rms residual relative to the held amplitude.
    """
    if not (np.isfinite(reference) and abs(reference) > 0):
        raise MeasureError(f"input amplitude {reference} at {frequency:.6g} Hz")
    phasor, _, residual = sine_fit(times, held, frequency)
    if abs(phasor) == 0:
        raise MeasureError(f"no held tone at {frequency:.6g} Hz")
    return phasor / reference, residual / abs(phasor)


def sine_phasor(amplitude, phase):
    """X of amplitude sin(2 pi f t + phase) written as Re(X exp(j 2 pi f t))."""
    return amplitude * np.exp(1j * (phase - math.pi / 2))


# TRACK FIT

def _checked_response(frequency, response):
    frequency, response = _checked_pair(frequency, response, complex, "frequencies", "responses", MIN_FREQUENCIES,
                                        "the track fit")
    if np.any(frequency <= 0):
        raise MeasureError("frequencies must be positive")
    if len(np.unique(frequency)) != len(frequency):
        raise MeasureError("a frequency is listed twice")
    if np.any(np.abs(response) == 0):
        raise MeasureError("a response of zero")
    order = np.argsort(frequency)
    return frequency[order], response[order]


def _misfit(frequency, response, parameters, scale):
    tau1, tau2, delay = np.asarray(parameters) / scale
    model = delayed_transfer(frequency, tau1, tau2, delay)
    if np.any(model == 0):
        return None
    error = np.log(model / response)
    return np.concatenate([error.real, error.imag])


def _levenberg_marquardt(frequency, response, start, scale):
    """Converged parameters (in units of 1/scale) and their cost, or None."""
    parameters = np.array(start, dtype=float)
    misfit = _misfit(frequency, response, parameters, scale)
    if misfit is None:
        return None
    cost = float(misfit @ misfit)
    damping = 1e-3
    for _ in range(ITERATIONS):
        jacobian = np.empty((len(misfit), 3))
        for column in range(3):
            step = np.zeros(3)
            step[column] = 1e-6 * max(abs(parameters[column]), 1e-3)
            upper = _misfit(frequency, response, parameters + step, scale)
            lower = _misfit(frequency, response, parameters - step, scale)
            if upper is None or lower is None:
                return None
            jacobian[:, column] = (upper - lower) / (2 * step[column])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ misfit
        while True:
            change = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial = _misfit(frequency, response, parameters + change, scale)
            if trial is not None and trial @ trial <= cost:
                break
            damping *= 4
            if damping > 1e12:
                # no downhill step is left, so this is the minimum
                return parameters, cost
        parameters = parameters + change
        new_cost = float(trial @ trial)
        settled = np.max(np.abs(change)) < 1e-10 or cost - new_cost <= 1e-14 * max(cost, 1e-30)
        misfit, cost = trial, new_cost
        damping = max(damping / 3, 1e-9)
        if settled:
            return parameters, cost
    return None


def fit_track(frequency, response):
    """tau1, tau2 and delay (s) of delayed_transfer() that fit a measured response, and its rms misfit.

    The misfit is the rms of log(model/measured) over the frequencies, whose real part is the
    relative magnitude error and whose imaginary part the phase error in radians. tau2 enters
    only through sinc(f tau2), so its sign is free and the fit returns its magnitude.
    """
    frequency, response = _checked_response(frequency, response)
    scale = frequency.max()

    # first guesses from the magnitude and the lowest frequency's phase
    omega = 2 * math.pi * frequency
    excess = 1 / np.abs(response) ** 2 - 1
    guesses = np.sqrt(excess[excess > 0]) / omega[excess > 0]
    tau1 = float(np.median(guesses)) if len(guesses) else 0.1 / scale
    delay = (np.angle(response[0]) + math.atan(omega[0] * tau1)) / omega[0]

    best = None
    for fraction in TAU2_STARTS:
        start = [tau1 * scale, fraction * tau1 * scale, delay * scale]
        result = _levenberg_marquardt(frequency, response, start, scale)
        if result is not None and (best is None or result[1] < best[1]):
            best = result
    if best is None:
        raise MeasureError("the track fit did not converge")
    parameters, cost = best
    tau1, tau2, delay = parameters / scale
    misfit = math.sqrt(cost / len(frequency))
    if tau1 <= 0:
        raise MeasureError(f"the track fit ends at tau1 = {tau1:.3g} s, which is not positive")
    if misfit > MAX_MISFIT:
        raise MeasureError(f"the track model misses the response by {misfit:.3g} rms")
    return {"tau1": tau1, "tau2": abs(tau2), "delay": delay, "misfit": misfit}


# BANDWIDTH

def bandwidth(tau1, tau2):
    """-3 dB frequency (Hz) of transfer(), where sinc(f tau2) = 2 pi f tau1 inside the sinc's main lobe."""
    if not (math.isfinite(tau1) and math.isfinite(tau2)) or tau1 <= 0 or tau2 < 0:
        raise MeasureError(f"no bandwidth for tau1 = {tau1} and tau2 = {tau2}")
    low = 0.0
    high = 1 / (2 * math.pi * tau1)
    if tau2 > 0:
        high = min(high, 1 / tau2)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if np.sinc(middle * tau2) > 2 * math.pi * middle * tau1:
            low = middle
        else:
            high = middle
        if high - low <= 1e-13 * high:
            break
    return 0.5 * (low + high)
