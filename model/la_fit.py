import math

import numpy as np

from model.coral_la import HighPass, Limiter, Stage
from model.fit import (MINIMUM_POINTS, FitError, band, crossing, fit_noise, levenberg_marquardt,
                       log_error)

STAGE_BAND_HZ = (10e6, 5e9)
HIGH_PASS_BAND_HZ = (1e3, 100e6)
NOISE_BAND_HZ = (1e6, 5e9)

__all__ = ["fit_stage", "fit_high_pass", "fit_limiter", "fit_noise", "FitError"]


# GAIN STAGE

def fit_stage(frequency, response, poles=2, limits=STAGE_BAND_HZ):
    """Gain and one pole, or gain and a pole pair as natural frequency and Q."""
    if poles not in (1, 2):
        raise FitError(f"a stage has one or two poles, not {poles!r}")
    frequency, response = band(frequency, response, limits)
    gain = abs(response[0])
    if np.real(response[0]) <= 0:
        raise FitError("the stage inverts at the bottom of the fit band")
    phase = np.unwrap(np.angle(response))

    if poles == 1:
        pole = crossing(frequency, phase, -math.pi / 4) or frequency[-1]

        def residual(x):
            return log_error(Stage(*np.exp(x)).response(frequency), response)

        best, _ = levenberg_marquardt(residual, np.log([gain, pole]))
        return Stage(*(float(value) for value in np.exp(best)))

    natural = crossing(frequency, phase, -math.pi / 2)
    if natural is None:
        natural, q = frequency[-1], 0.5
    else:
        q = float(np.exp(np.interp(math.log(natural), np.log(frequency),
                                   np.log(np.abs(response))))) / gain

    def residual(x):
        return log_error(Stage(*np.exp(x)).response(frequency), response)

    best, _ = levenberg_marquardt(residual, np.log([gain, natural, q]))
    return Stage(*(float(value) for value in np.exp(best)))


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
    middle = np.abs(out - np.median(out)) < amplitude / 3
    if amplitude <= 0 or np.count_nonzero(middle) < 2 or np.ptp(x[middle]) == 0:
        raise FitError("the transfer curve has no slope to fit")
    slope = np.polyfit(x[middle], out[middle], 1)[0]
    if slope <= 0:
        raise FitError("the output falls as the input rises, the outputs are swapped")

    def residual(parameters):
        return Limiter(*np.exp(parameters)).transfer(x) - out

    best, _ = levenberg_marquardt(residual, np.log([amplitude, slope]))
    return Limiter(*(float(value) for value in np.exp(best)))
