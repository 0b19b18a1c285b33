import math
from dataclasses import asdict, dataclass

import numpy as np

MIDBAND_HZ = 10e6
NOISE_BAND_HZ = (1e6, 1e9)


class ModelError(ValueError):
    pass


def _s(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, not {value!r}")


def _pole_pair(natural_hz, q):
    """Both poles of 1 + s/(w0 Q) + s^2/w0^2, lower first. A complex pair gives w0 twice."""
    if q <= 0.5:
        root = math.sqrt(1 - 4 * q ** 2)
        return natural_hz * (1 - root) / (2 * q), natural_hz * (1 + root) / (2 * q)
    return natural_hz, natural_hz


def _pair_from_poles(low_hz, high_hz):
    natural = math.sqrt(low_hz * high_hz)
    return natural, natural / (low_hz + high_hz)


def _second_order(frequency, natural_hz, q):
    s = _s(frequency) / (2 * np.pi * natural_hz)
    return 1 + s / q + s * s


# TIA

@dataclass
class Tia:
    """Zt(s) = Zt0 / (1 + s/(w0 Q) + s^2/w0^2), the closed-loop shunt-feedback TIA."""
    zt_ohm: float
    natural_hz: float
    q: float

    def __post_init__(self):
        for name in ("zt_ohm", "natural_hz", "q"):
            _positive(name, getattr(self, name))

    @classmethod
    def from_poles(cls, zt_ohm, input_hz, output_hz):
        return cls(zt_ohm, *_pair_from_poles(input_hz, output_hz))

    def response(self, frequency):
        return self.zt_ohm / _second_order(frequency, self.natural_hz, self.q)

    def poles_hz(self):
        """Input and output pole, lower first."""
        return _pole_pair(self.natural_hz, self.q)

    def phase_margin_deg(self):
        """Phase margin of a two-pole loop that closes with this Q."""
        inverse = 1 / (2 * self.q ** 2)
        return math.degrees(math.acos(math.sqrt(1 + inverse ** 2) - inverse))


# EQUALIZER

@dataclass
class Equalizer:
    """EQ(s) = G (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), with G = Gm RL / (1 + Gm Re/2).

    The pole pair is held as its natural frequency sqrt(wp1 wp2) and its Q, because the
    source node's own capacitance can make it complex, and wp1 and wp2 are then conjugates.
    """
    gain: float
    zero_hz: float
    natural_hz: float
    q: float

    def __post_init__(self):
        for name in ("gain", "zero_hz", "natural_hz", "q"):
            _positive(name, getattr(self, name))

    @classmethod
    def from_poles(cls, gain, zero_hz, pole1_hz, pole2_hz):
        return cls(gain, zero_hz, *_pair_from_poles(pole1_hz, pole2_hz))

    @classmethod
    def from_components(cls, gm, rl, re, ce, cl):
        degeneration = 1 + gm * re / 2
        return cls.from_poles(gain=gm * rl / degeneration,
                              zero_hz=1 / (2 * np.pi * re * ce),
                              pole1_hz=degeneration / (2 * np.pi * re * ce),
                              pole2_hz=1 / (2 * np.pi * rl * cl))

    def response(self, frequency):
        s = _s(frequency)
        return (self.gain * (1 + s / (2 * np.pi * self.zero_hz))
                / _second_order(frequency, self.natural_hz, self.q))

    def poles_hz(self):
        return _pole_pair(self.natural_hz, self.q)


# BUFFER

@dataclass
class Buffer:
    gain: float
    pole_hz: float

    def __post_init__(self):
        _positive("gain", self.gain)
        _positive("pole_hz", self.pole_hz)

    def response(self, frequency):
        return self.gain / (1 + _s(frequency) / (2 * np.pi * self.pole_hz))


# OFFSET LOOP

@dataclass
class OffsetLoop:
    """The integrating loop leaves 1/(1 + T) with T = wu/s, a high pass at its unity-gain frequency."""
    corner_hz: float

    def __post_init__(self):
        _positive("corner_hz", self.corner_hz)

    def response(self, frequency):
        s = _s(frequency)
        return s / (s + 2 * np.pi * self.corner_hz)


# NOISE

@dataclass
class InputNoise:
    """Input-referred current density S(f) = S0 + S1/f + S2 f^2, in A^2/Hz."""
    white: float
    flicker: float
    rising: float

    def __post_init__(self):
        for name in ("white", "flicker", "rising"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be a number of at least zero, not {value!r}")
        if self.white + self.flicker + self.rising <= 0:
            raise ModelError("the noise spectrum is zero")

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white + self.flicker / frequency + self.rising * frequency ** 2


# CHAIN

@dataclass
class CoralRx:
    tia: Tia
    equalizer: Equalizer
    buffer: Buffer
    loop: OffsetLoop
    noise: InputNoise
    offset_sigma_v: float

    def response(self, frequency):
        return (self.tia.response(frequency) * self.equalizer.response(frequency)
                * self.buffer.response(frequency) * self.loop.response(frequency))

    def midband_ohm(self):
        return float(abs(self.response(MIDBAND_HZ)))

    def bandwidth_hz(self):
        frequency = np.logspace(6, 11, 5001)
        return bandwidth_hz(frequency, self.response(frequency))

    def input_noise_a(self, band=NOISE_BAND_HZ, points=2001):
        """Output noise over the band, referred to the input by the midband transimpedance."""
        frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
        output = self.noise.density(frequency) * np.abs(self.response(frequency)) ** 2
        return math.sqrt(integrate(frequency, output)) / self.midband_ohm()

    def to_dict(self):
        return {"tia": asdict(self.tia), "equalizer": asdict(self.equalizer),
                "buffer": asdict(self.buffer), "loop": asdict(self.loop),
                "noise": asdict(self.noise), "offset_sigma_v": self.offset_sigma_v}

    @classmethod
    def from_dict(cls, record):
        try:
            model = cls(tia=Tia(**record["tia"]), equalizer=Equalizer(**record["equalizer"]),
                        buffer=Buffer(**record["buffer"]), loop=OffsetLoop(**record["loop"]),
                        noise=InputNoise(**record["noise"]),
                        offset_sigma_v=record["offset_sigma_v"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"incomplete model record: {error}") from None
        _positive("offset_sigma_v", model.offset_sigma_v)
        return model


# MEASURES SHARED WITH THE TRANSISTOR CHAIN

def integrate(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2))


def midband(frequency, response, at=MIDBAND_HZ):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"the sweep does not reach {at:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(magnitude))))


def bandwidth_hz(frequency, response, at=MIDBAND_HZ):
    """Highest frequency where the response is 3 dB below its value at midband."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency must increase over at least two points")
    level_db = 20 * np.log10(np.abs(np.asarray(response))) - 20 * math.log10(
        midband(frequency, response, at)) + 3
    above = np.nonzero((frequency >= at) & (level_db >= 0))[0]
    if above.size == 0 or above[-1] == frequency.size - 1:
        raise ModelError("the response has no -3 dB point inside the sweep")
    index = above[-1]
    fraction = level_db[index] / (level_db[index] - level_db[index + 1])
    log_f = math.log(frequency[index]) + fraction * (
        math.log(frequency[index + 1]) - math.log(frequency[index]))
    return math.exp(log_f)


def ce_step_min_pct(zeros_hz):
    """Smallest fall of the equalizer zero from one Ce code to the next, in percent."""
    zeros = [float(value) for value in zeros_hz]
    if len(zeros) < 2 or not all(math.isfinite(value) and value > 0 for value in zeros):
        raise ModelError("need at least two positive zero frequencies, in code order")
    return min(100 * (first - second) / first for first, second in zip(zeros, zeros[1:]))
