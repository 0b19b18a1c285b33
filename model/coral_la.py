import math
from dataclasses import asdict, dataclass, field

import numpy as np

from model.coral_rx import (MIDBAND_HZ, NOISE_BAND_HZ, CoralRx, InputNoise, ModelError,
                            _positive, _s, _second_order, bandwidth_hz, integrate,
                            midband)


# GAIN STAGE

@dataclass
class Stage:
    """A(s) = G (1 + s/wz) / (1 + s/(w0 Q) + s^2/w0^2).

    With q None the denominator is the single pole 1 + s/w0, and with zero_hz None the
    numerator is 1. The zero lies in the left half plane. The cross-coupled MIMs of la_stage
    (about twice Cgd) feed forward more current than Cgd does, and in phase with gm.
    """
    gain: float
    natural_hz: float
    q: float | None = None
    zero_hz: float | None = None

    def __post_init__(self):
        _positive("gain", self.gain)
        _positive("natural_hz", self.natural_hz)
        if self.q is not None:
            _positive("q", self.q)
        if self.zero_hz is not None:
            _positive("zero_hz", self.zero_hz)

    def numerator(self, frequency):
        if self.zero_hz is None:
            return np.ones_like(_s(frequency))
        return 1 + _s(frequency) / (2 * np.pi * self.zero_hz)

    def denominator(self, frequency):
        if self.q is None:
            return 1 + _s(frequency) / (2 * np.pi * self.natural_hz)
        return _second_order(frequency, self.natural_hz, self.q)

    def response(self, frequency):
        return self.gain * self.numerator(frequency) / self.denominator(frequency)


# HIGH PASS

@dataclass
class HighPass:
    """H(s) = K s / (s + wc), the coupling MIM on its bias resistor or an integrating loop."""
    gain: float
    corner_hz: float

    def __post_init__(self):
        _positive("gain", self.gain)
        _positive("corner_hz", self.corner_hz)

    def response(self, frequency):
        s = _s(frequency)
        return self.gain * s / (s + 2 * np.pi * self.corner_hz)


# LIMITER

@dataclass
class Limiter:
    """out = A tanh(G x / A), x and out differential, A half the limited peak-to-peak swing."""
    amplitude_v: float
    gain: float

    def __post_init__(self):
        _positive("amplitude_v", self.amplitude_v)
        _positive("gain", self.gain)

    def transfer(self, x):
        return self.amplitude_v * np.tanh(self.gain * np.asarray(x, dtype=float)
                                          / self.amplitude_v)

    def limit(self, linear):
        """Output for a linear output already carrying the gain, A tanh(v / A)."""
        return self.amplitude_v * np.tanh(np.asarray(linear, dtype=float) / self.amplitude_v)

    def linear_level(self, out):
        """Linear output that the limiter turns into out."""
        if not abs(out) < self.amplitude_v:
            raise ModelError(f"{out * 1e3:.3g} mV lies outside the limited swing of "
                             f"+/-{self.amplitude_v * 1e3:.3g} mV")
        return self.amplitude_v * math.atanh(out / self.amplitude_v)

    def swing_v(self):
        return 2 * self.amplitude_v


# POST-AMPLIFIER

@dataclass
class PostAmplifier:
    """coupling x stages x loop, then the limiter; noise in V^2/Hz at inp/inn.

    offset_sigma_v is the residual offset that la_dcoc leaves at lop/lon.
    """
    coupling: HighPass
    stages: list = field(default_factory=list)
    loop: HighPass = None
    limiter: Limiter = None
    noise: InputNoise = None
    offset_sigma_v: float = None

    def __post_init__(self):
        if not self.stages or not all(isinstance(stage, Stage) for stage in self.stages):
            raise ModelError("the post-amplifier needs at least one gain stage")
        for name, kind in (("coupling", HighPass), ("loop", HighPass), ("limiter", Limiter),
                           ("noise", InputNoise)):
            if not isinstance(getattr(self, name), kind):
                raise ModelError(f"the post-amplifier has no {name}")
        _positive("offset_sigma_v", self.offset_sigma_v)

    def response(self, frequency):
        total = self.coupling.response(frequency) * self.loop.response(frequency)
        for stage in self.stages:
            total = total * stage.response(frequency)
        return total

    def midband_gain(self):
        return float(abs(self.response(MIDBAND_HZ)))

    def bandwidth_hz(self):
        frequency = np.logspace(6, 11, 5001)
        return bandwidth_hz(frequency, self.response(frequency))

    def input_noise_v(self, band=NOISE_BAND_HZ, points=2001):
        """Output noise over the band, referred to inp/inn by the midband gain."""
        frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
        output = self.noise.density(frequency) * np.abs(self.response(frequency)) ** 2
        return math.sqrt(integrate(frequency, output)) / self.midband_gain()

    def to_dict(self):
        return {"coupling": asdict(self.coupling),
                "stages": [asdict(stage) for stage in self.stages],
                "loop": asdict(self.loop), "limiter": asdict(self.limiter),
                "noise": asdict(self.noise), "offset_sigma_v": self.offset_sigma_v}

    @classmethod
    def from_dict(cls, record):
        try:
            return cls(coupling=HighPass(**record["coupling"]),
                       stages=[Stage(**stage) for stage in record["stages"]],
                       loop=HighPass(**record["loop"]), limiter=Limiter(**record["limiter"]),
                       noise=InputNoise(**record["noise"]),
                       offset_sigma_v=record["offset_sigma_v"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"incomplete post-amplifier record: {error}") from None


# RECEIVER

class ReceiverNoise:
    """Both noise sources referred to iin: S_rx(f) + S_la(f) / |Zt_rx(f)|^2, in A^2/Hz."""

    def __init__(self, front_end, post_amplifier):
        self.front_end = front_end
        self.post_amplifier = post_amplifier

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        transimpedance = np.abs(self.front_end.response(frequency)) ** 2
        return (self.front_end.noise.density(frequency)
                + self.post_amplifier.noise.density(frequency) / transimpedance)


@dataclass
class Receiver:
    """coral_rx followed by coral_la, from iin to lop/lon."""
    front_end: CoralRx
    post_amplifier: PostAmplifier

    @property
    def noise(self):
        return ReceiverNoise(self.front_end, self.post_amplifier)

    @property
    def offset_sigma_v(self):
        # The coupling MIMs block the front end's offset, so only la_dcoc's own is left.
        return self.post_amplifier.offset_sigma_v

    def response(self, frequency):
        return self.front_end.response(frequency) * self.post_amplifier.response(frequency)

    def midband_ohm(self):
        return float(abs(self.response(MIDBAND_HZ)))

    def bandwidth_hz(self):
        frequency = np.logspace(6, 11, 5001)
        return bandwidth_hz(frequency, self.response(frequency))

    def cutoff_hz(self):
        frequency = np.logspace(2, 8, 4001)
        return cutoff_hz(frequency, self.response(frequency))

    def input_noise_a(self, band=NOISE_BAND_HZ, points=2001):
        frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
        output = self.noise.density(frequency) * np.abs(self.response(frequency)) ** 2
        return math.sqrt(integrate(frequency, output)) / self.midband_ohm()

    def to_dict(self):
        return {"front_end": self.front_end.to_dict(),
                "post_amplifier": self.post_amplifier.to_dict()}

    @classmethod
    def from_dict(cls, record):
        if not isinstance(record, dict) or "front_end" not in record or (
                "post_amplifier" not in record):
            raise ModelError("the receiver record needs a front_end and a post_amplifier")
        return cls(CoralRx.from_dict(record["front_end"]),
                   PostAmplifier.from_dict(record["post_amplifier"]))


# MEASURES SHARED WITH THE TRANSISTOR RECEIVER

def cutoff_hz(frequency, response, at=MIDBAND_HZ):
    """Lowest frequency where the response falls to 1/sqrt(2) of its value at midband."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency must increase over at least two points")
    level_db = 20 * np.log10(np.abs(response) / midband(frequency, response, at)) + 10 * math.log10(2)
    above = np.nonzero((frequency <= at) & (level_db >= 0))[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError("the response has no low -3 dB point inside the sweep")
    index = above[0]
    fraction = level_db[index] / (level_db[index] - level_db[index - 1])
    return math.exp(math.log(frequency[index]) + fraction * (
        math.log(frequency[index - 1]) - math.log(frequency[index])))


def bw_error_pct(model, frequency, response):
    """Model's -3 dB bandwidth against that of a transistor curve, in percent of the curve's."""
    measured = bandwidth_hz(frequency, response)
    return abs(model.bandwidth_hz() - measured) / measured * 100
