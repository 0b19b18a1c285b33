import math

import numpy as np

from model.coral_la import HighPass, Limiter, Stage
from model.coral_rx import ModelError
from model.fit import (MINIMUM_POINTS, FitError, band, crossing, fit_noise, levenberg_marquardt,
                       log_error)

# The stage band stops a little above the post-amplifier's bandwidth at every corner. Above
# it the response of a stage in place bends with the next stage's input, which the form does
# not follow, and a band to 5 GHz left the fitted post-amplifier 4 % narrow at ss_cold.
STAGE_BAND_HZ = (10e6, 3e9)
STAGE_ERROR_LIMIT = 0.05  # rms of nepers and radians, about 0.4 dB and 3 degrees
ZERO_LIMIT = 100  # times the top of the band
HIGH_PASS_BAND_HZ = (1e3, 100e6)
NOISE_BAND_HZ = (1e6, 5e9)
LEVY_SCALE_HZ = 1e9

__all__ = ["fit_stage", "fit_high_pass", "fit_limiter", "fit_noise", "FitError"]


# GAIN STAGE

def levy(frequency, response, zeros, poles):
    """Levy's linearised fit of (b0 + b1 s) / (1 + a1 s + a2 s^2), s in units of 1 GHz.

    Returns the numerator's coefficients from b0 and the denominator's from a1.
    """
    s = 1j * frequency / LEVY_SCALE_HZ
    columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k
                                                     for k in range(1, poles + 1)]
    weight = 1 / np.abs(response)
    matrix = np.column_stack(columns) * weight[:, None]
    target = response * weight
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    return solution[:zeros + 1], solution[zeros + 1:]


def stage_start(frequency, response, poles, zero):
    """Gain, natural frequency, Q and zero from Levy's fit, or from the phase if it has none."""
    numerator, denominator = levy(frequency, response, int(zero), poles)
    with np.errstate(divide="ignore", invalid="ignore"):
        if poles == 1:
            start = [numerator[0], LEVY_SCALE_HZ / denominator[0]]
        else:
            start = [numerator[0], LEVY_SCALE_HZ / np.sqrt(denominator[1]),
                     np.sqrt(denominator[1]) / denominator[0]]
        if zero:
            start.append(numerator[0] / numerator[1] * LEVY_SCALE_HZ)
    if np.all(np.isfinite(start)) and min(start) > 0:
        return start

    gain = abs(response[0])
    phase = np.unwrap(np.angle(response))
    if poles == 1:
        start = [gain, crossing(frequency, phase, -math.pi / 4) or frequency[-1]]
    else:
        natural = crossing(frequency, phase, -math.pi / 2)
        if natural is None:
            start = [gain, frequency[-1], 0.5]
        else:
            start = [gain, natural, float(np.exp(np.interp(
                math.log(natural), np.log(frequency), np.log(np.abs(response))))) / gain]
    if zero:
        start.append(frequency[-1])
    return start


def stage_of(parameters, poles, zero):
    values = [float(value) for value in np.exp(parameters)]
    return Stage(gain=values[0], natural_hz=values[1], q=values[2] if poles == 2 else None,
                 zero_hz=values[-1] if zero else None)


def fit_stage(frequency, response, poles=2, zero=False, limits=STAGE_BAND_HZ):
    """G (1 + s/wz) / (1 + s/(w0 Q) + s^2/w0^2), or with one pole, or without the zero.

    Least squares on the gain in nepers and the phase in radians over the band, started
    from Levy's linear fit.
    """
    if poles not in (1, 2):
        raise FitError(f"a stage has one or two poles, not {poles!r}")
    frequency, response = band(frequency, response, limits)
    if np.real(response[0]) <= 0:
        raise FitError("the stage inverts at the bottom of the fit band")

    # A step that overflows a parameter is refused through an infinite cost.
    def residual(parameters):
        try:
            with np.errstate(over="ignore"):
                stage = stage_of(parameters, poles, zero)
        except ModelError:
            return np.full(2 * frequency.size, np.inf)
        return log_error(stage.response(frequency), response)

    start = np.log(stage_start(frequency, response, poles, zero))
    best, cost = levenberg_marquardt(residual, start)
    error = math.sqrt(cost / (2 * frequency.size))
    if not error <= STAGE_ERROR_LIMIT:
        raise FitError(f"the stage form misses the response by {error:.3g} rms "
                       f"(nepers and radians), more than {STAGE_ERROR_LIMIT}")
    stage = stage_of(best, poles, zero)
    if zero and stage.zero_hz > ZERO_LIMIT * frequency[-1]:
        raise FitError(f"the fitted zero ran out to {stage.zero_hz:.3g} Hz, the response "
                       f"holds no zero in the left half plane")
    return stage


# HIGH PASS

def fit_high_pass(frequency, response, limits=HIGH_PASS_BAND_HZ):
    """K s / (s + wc), started from the 45 degree point of the phase lead."""
    frequency, response = band(frequency, response, limits)
    if np.real(response[-1]) <= 0:
        raise FitError("the high pass inverts at the top of the fit band")
    phase = np.unwrap(np.angle(response))
    if phase[0] < math.pi / 4:
        raise FitError("the corner lies below the fit band")
    corner = crossing(frequency, phase, math.pi / 4)
    if corner is None:
        raise FitError("the corner lies above the fit band")

    def residual(x):
        return log_error(HighPass(*np.exp(x)).response(frequency), response)

    best, _ = levenberg_marquardt(residual, np.log([abs(response[-1]), corner]))
    return HighPass(*(float(value) for value in np.exp(best)))


# LIMITER

def fit_limiter(x, out):
    """A and G of out = A tanh(G x / A) by least squares on the output in volts."""
    x = np.asarray(x, dtype=float)
    out = np.asarray(out, dtype=float)
    if x.ndim != 1 or x.shape != out.shape:
        raise FitError("the transfer curve needs input and output vectors of one length")
    if x.size < MINIMUM_POINTS:
        raise FitError(f"the transfer curve has fewer than {MINIMUM_POINTS} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(out))):
        raise FitError("the transfer curve holds a value that is not finite")
    if not (x.min() < 0 < x.max()):
        raise FitError("the transfer curve does not sweep through zero input")

    # Start from the outer levels and the slope of the middle third.
    amplitude = (out.max() - out.min()) / 2
    middle = np.abs(out - (out.max() + out.min()) / 2) < amplitude / 3
    if amplitude <= 0 or np.count_nonzero(middle) < 2 or np.ptp(x[middle]) == 0:
        raise FitError("the transfer curve has no slope to fit")
    slope = np.polyfit(x[middle], out[middle], 1)[0]
    if slope <= 0:
        raise FitError("the output falls as the input rises, the outputs are swapped")

    def residual(parameters):
        return Limiter(*np.exp(parameters)).transfer(x) - out

    best, _ = levenberg_marquardt(residual, np.log([amplitude, slope]))
    return Limiter(*(float(value) for value in np.exp(best)))
