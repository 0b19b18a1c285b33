import itertools
import math

import numpy as np

from model.coral_rx import Buffer, Equalizer, InputNoise, ModelError, Tia

FIT_BAND_HZ = (10e6, 4e9)
NOISE_BAND_HZ = (1e6, 1e9)
MINIMUM_POINTS = 8


class FitError(ModelError):
    pass


def band(frequency, response, limits):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise FitError("frequency and response must be vectors of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("the record holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequency must increase")
    if np.any(response == 0):
        raise FitError("the response is zero at some frequency")
    keep = (frequency >= limits[0] * (1 - 1e-9)) & (frequency <= limits[1] * (1 + 1e-9))
    if np.count_nonzero(keep) < MINIMUM_POINTS:
        raise FitError(f"fewer than {MINIMUM_POINTS} points between {limits[0]:g} and "
                       f"{limits[1]:g} Hz")
    return frequency[keep], response[keep]


# LEAST SQUARES

def log_error(model, data):
    """Gain error in nepers and phase error in radians, stacked."""
    ratio = np.log(model / data)
    return np.concatenate([ratio.real, ratio.imag])


def levenberg_marquardt(residual, start, iterations=200):
    parameters = np.array(start, dtype=float)
    error = residual(parameters)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, parameters.size))
        for column in range(parameters.size):
            step = np.zeros(parameters.size)
            step[column] = 1e-6
            jacobian[:, column] = (residual(parameters + step) - residual(parameters - step)) / 2e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            scaled = normal + damping * np.diag(np.diag(normal) + 1e-12)
            trial = parameters - np.linalg.solve(scaled, gradient)
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 4
            if damping > 1e12:
                return parameters, cost
        converged = cost - trial_cost <= 1e-12 * max(cost, 1e-300)
        parameters, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 3, 1e-9)
        if converged:
            break
    return parameters, cost


def crossing(frequency, values, level):
    """First frequency where values falls through level, interpolated on log frequency."""
    below = np.nonzero(values <= level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    index = below[0]
    fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
    return math.exp(math.log(frequency[index - 1]) + fraction * (
        math.log(frequency[index]) - math.log(frequency[index - 1])))


# TIA

def fit_tia(frequency, response, limits=FIT_BAND_HZ):
    frequency, response = band(frequency, response, limits)
    phase = np.unwrap(np.angle(response))
    natural = crossing(frequency, phase, -math.pi / 2)
    if natural is None:
        raise FitError("the TIA phase does not reach -90 degrees inside the fit band")
    zt = abs(response[0])
    q = float(np.exp(np.interp(math.log(natural), np.log(frequency), np.log(np.abs(response))))) / zt

    def residual(x):
        return log_error(Tia(*np.exp(x)).response(frequency), response)

    best, _ = levenberg_marquardt(residual, np.log([zt, natural, q]))
    return Tia(*(float(value) for value in np.exp(best)))


# EQUALIZER

def linear_start(frequency, response, scale=2 * np.pi * 1e9):
    """Levy's linearised fit of (b0 + b1 s) / (1 + a1 s + a2 s^2), the zero and two poles in Hz."""
    s = 2j * np.pi * frequency / scale
    rows = np.column_stack([np.ones_like(s), s, -s * response, -s * s * response])
    weight = 1 / np.abs(response)
    matrix = rows * weight[:, None]
    target = response * weight
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    b0, b1, a1, a2 = solution
    poles = np.roots([a2, a1, 1.0]) if a2 != 0 else np.array([-1 / a1])
    to_hz = scale / (2 * np.pi)
    zero = b0 / b1 * to_hz if b1 != 0 else math.nan
    return zero, np.sort(np.abs(poles)) * to_hz


def fit_equalizer(frequency, response, limits=FIT_BAND_HZ):
    frequency, response = band(frequency, response, limits)
    gain = abs(response[0])
    zero, poles = linear_start(frequency, response)
    top = frequency[-1]
    if not (math.isfinite(zero) and zero > 0 and poles.size == 2 and np.all(poles > 0)):
        zero, poles = top / 4, np.array([top / 2, top])
    natural = math.sqrt(poles[0] * poles[1])
    q = min(natural / (poles[0] + poles[1]) * 1.2, 2.0)

    def residual(x):
        return log_error(Equalizer(*np.exp(x)).response(frequency), response)

    best, _ = levenberg_marquardt(residual, np.log([gain, zero, natural, q]))
    return Equalizer(*(float(value) for value in np.exp(best)))


# BUFFER

def fit_buffer(frequency, response, limits=FIT_BAND_HZ):
    frequency, response = band(frequency, response, limits)
    gain = abs(response[0])
    lag = max(-float(np.angle(response[-1] / response[0])), 0.05)
    pole = frequency[-1] / math.tan(min(lag, 1.4))

    def residual(x):
        return log_error(Buffer(*np.exp(x)).response(frequency), response)

    best, _ = levenberg_marquardt(residual, np.log([gain, pole]))
    return Buffer(*(float(value) for value in np.exp(best)))


# NOISE

def fit_noise(frequency, density, limits=NOISE_BAND_HZ):
    """S0 + S1/f + S2 f^2 by least squares on the relative error, no term below zero."""
    frequency, density = band(frequency, density, limits)
    density = density.real
    if np.any(density <= 0):
        raise FitError("the noise density must be positive")
    # Columns are scaled to unit norm, because they span some 27 decades.
    terms = np.column_stack([np.ones_like(frequency), 1 / frequency, frequency ** 2])
    terms = terms / density[:, None]
    scale = np.linalg.norm(terms, axis=0)
    terms = terms / scale
    target = np.ones_like(frequency)
    best = None
    for size in (3, 2, 1):
        for chosen in itertools.combinations(range(3), size):
            solution, *_ = np.linalg.lstsq(terms[:, chosen], target, rcond=None)
            if np.any(solution < 0):
                continue
            error = terms[:, chosen] @ solution - target
            cost = float(error @ error)
            if best is None or cost < best[0]:
                coefficients = np.zeros(3)
                coefficients[list(chosen)] = solution / scale[list(chosen)]
                best = (cost, coefficients)
    if best is None:
        raise FitError("no spectrum of positive terms fits the noise density")
    return InputNoise(*(float(value) for value in best[1]))
