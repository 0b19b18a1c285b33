import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.coral_rx import CoralRx, ModelError

BIT_RATE = 1.25e9
TARGET_BER = 1e-12
RECORD_BITS = 1 << 20
# The record starts from a mixed state. In the first 10^6 bits after the usual all-ones seed,
# the share of ones over 2340 bits falls to 28 %, which the offset loop turns into baseline
# wander, and that stretch weighs far less in a whole period.
RECORD_SEED = 0x1234567
SAMPLES_PER_BIT = 8
NOISE_SEED = 31
NOISE_BAND_HZ = (1e3, 100e9)
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]


class SensitivityError(ModelError):
    pass


# STIMULUS

def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31 (x^31 + x^28 + 1) as 0 and 1, taken 28 bits at a time from the recurrence."""
    if not 0 < seed < 1 << 31:
        raise SensitivityError("the PRBS31 seed must be a nonzero 31-bit value")
    bits = np.empty(count + 31, dtype=np.uint8)
    bits[:31] = [(seed >> k) & 1 for k in range(31)]
    for start in range(31, count + 31, 28):
        stop = min(start + 28, count + 31)
        bits[start:stop] = bits[start - 31:stop - 31] ^ bits[start - 28:stop - 28]
    return bits[31:]


# DECISION STATISTICS

def erfc(x):
    """Complementary error function, relative error below 1.2e-7 over the whole line."""
    x = np.asarray(x, dtype=float)
    z = np.abs(x)
    t = 1 / (1 + 0.5 * z)
    poly = -1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (
        -0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (
            -0.82215223 + t * 0.17087277))))))))
    tail = t * np.exp(-z * z + poly)
    return np.where(x >= 0, tail, 2 - tail)


def q_function(x):
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2))


def q_for(ber):
    """Q at which one Gaussian tail holds ber."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if q_function(middle) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def margins(levels, bits):
    """Distance of each decision level from zero, positive on the right side."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.shape != bits.shape or levels.size == 0:
        raise SensitivityError("levels and bits must be of one nonzero length")
    if not np.all(np.isfinite(levels)):
        raise SensitivityError("a decision level is not finite")
    return np.where(bits == 1, levels, -levels), np.where(bits == 1, 1.0, -1.0)


def error_rate(levels, bits, sigma, threshold=0.0):
    """Mean bit error rate of levels decided against threshold, with Gaussian noise of sigma."""
    distance, sign = margins(levels, bits)
    return float(np.mean(q_function((distance - sign * threshold) / sigma)))


def compress(distance, sign, bins=4096):
    """Distances of each sign gathered into narrow bins, as centres and weights."""
    centres, weights, signs = [], [], []
    for value in (1.0, -1.0):
        chosen = distance[sign == value]
        if chosen.size == 0:
            continue
        counts, edges = np.histogram(chosen, bins=bins)
        sums, _ = np.histogram(chosen, bins=edges, weights=chosen)
        used = counts > 0
        centres.append(sums[used] / counts[used])
        weights.append(counts[used] / distance.size)
        signs.append(np.full(np.count_nonzero(used), value))
    return np.concatenate(centres), np.concatenate(weights), np.concatenate(signs)


def oma_for_ber(unit_levels, bits, sigma, threshold=0.0, ber=TARGET_BER):
    """Peak-to-peak photocurrent at which the ISI-included levels give ber.

    unit_levels are the decision levels for 1 A peak to peak, so they scale with the amplitude
    while the noise and the threshold stay put. The levels are gathered into narrow bins by
    their distance from zero, which moves the answer by far less than 0.1 %.
    """
    if not (math.isfinite(sigma) and sigma > 0):
        raise SensitivityError("the noise sigma must be positive")
    distance, sign = margins(unit_levels, bits)
    if np.any(distance <= 0):
        raise SensitivityError("the eye is closed by intersymbol interference alone")
    centres, weights, signs = compress(distance, sign)

    def rate(amplitude):
        return float(np.sum(weights * q_function((amplitude * centres - signs * threshold)
                                                 / sigma)))

    low = 0.0
    high = (q_for(ber) * sigma + abs(threshold)) / np.min(distance)
    while rate(high) > ber:
        high *= 2
    for _ in range(60):
        middle = (low + high) / 2
        if rate(middle) > ber:
            low = middle
        else:
            high = middle
    return high


# MODEL RESPONSE

def output_sigma_v(model, band=NOISE_BAND_HZ, points=4001):
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    density = model.noise.density(frequency) * np.abs(model.response(frequency)) ** 2
    return math.sqrt(float(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2)))


def waveform(model, bits, samples_per_bit=SAMPLES_PER_BIT, bit_rate=BIT_RATE):
    """Differential output for 1 A peak to peak, the record taken as periodic."""
    symbols = np.repeat(bits.astype(float) - 0.5, samples_per_bit)
    frequency = np.fft.rfftfreq(symbols.size, 1 / (bit_rate * samples_per_bit))
    response = np.zeros(frequency.size, dtype=complex)
    response[1:] = model.response(frequency[1:])
    return np.fft.irfft(np.fft.rfft(symbols) * response, symbols.size)


def shaped_noise(model, size, samples_per_bit=SAMPLES_PER_BIT, bit_rate=BIT_RATE,
                 seed=NOISE_SEED):
    """Gaussian noise with the model's input-referred spectrum, filtered by its response.

    The record holds the noise up to its Nyquist frequency only, while a sampled decision sees
    the whole band, so the record is scaled up to the whole band's sigma.
    """
    rate = bit_rate * samples_per_bit
    frequency = np.fft.rfftfreq(size, 1 / rate)
    generator = np.random.default_rng(seed)
    white = np.fft.rfft(generator.standard_normal(size))
    density = np.zeros(frequency.size)
    density[1:] = model.noise.density(frequency[1:]) * np.abs(model.response(frequency[1:])) ** 2
    inside = math.sqrt(float(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2)))
    # A unit white sequence has a one-sided density of 2/rate, hence the factor.
    shaped = np.fft.irfft(white * np.sqrt(density * rate / 2), size)
    return shaped * output_sigma_v(model) / inside


def best_phase(output, pattern, sigma, samples_per_bit=SAMPLES_PER_BIT):
    """The least OMA over the sampling phases of a record, with its phase and levels."""
    best = None
    for phase in range(samples_per_bit):
        levels = output[phase::samples_per_bit]
        try:
            oma = oma_for_ber(levels, pattern, sigma)
        except SensitivityError:
            continue
        if best is None or oma < best[0]:
            best = (oma, phase, levels)
    if best is None:
        raise SensitivityError("the eye is closed at every sampling phase")
    return best


def estimate(model, bits=RECORD_BITS, samples_per_bit=SAMPLES_PER_BIT, seed=RECORD_SEED):
    """OMA for the target BER at the best sampling phase, with a counted check at a high BER."""
    pattern = prbs31(bits, seed)
    output = waveform(model, pattern, samples_per_bit)
    noise = shaped_noise(model, output.size, samples_per_bit)
    sigma = output_sigma_v(model)

    oma, phase, levels = best_phase(output, pattern, sigma, samples_per_bit)

    # A counted error rate near 1e-3 checks the Gaussian statistics on the same record.
    check_oma = oma_for_ber(levels, pattern, sigma, ber=1e-3)
    received = check_oma * levels + noise[phase::samples_per_bit]
    counted = float(np.mean((received > 0) != (pattern == 1)))
    offset = 3 * model.offset_sigma_v
    return {
        "oma_ua": oma * 1e6,
        "oma_offset_ua": max(oma_for_ber(levels, pattern, sigma, threshold=offset),
                             oma_for_ber(levels, pattern, sigma, threshold=-offset)) * 1e6,
        "input_sigma_na": sigma / model.midband_ohm() * 1e9,
        "record_sigma_na": float(np.std(noise)) / model.midband_ohm() * 1e9,
        "eye_pct": 100 * float(np.min(np.abs(levels)) / np.mean(np.abs(levels))),
        "phase": phase,
        "counted_ber_at_1e-3": counted,
        "bits": bits,
    }


def load(path, kind=CoralRx):
    path = Path(path)
    if not path.is_file():
        raise SensitivityError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SensitivityError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict) or "model" not in record:
        raise SensitivityError(f"{path} holds no model")
    return record, kind.from_dict(record["model"])


# TABLE

def table(rows, commit):
    header = ["Corner", "OMA at 1e-12 (uA pp)", "With 3 sigma offset (uA pp)",
              "Input noise, whole band (nA rms)", "Noise-free eye (%)", "Counted BER at the 1e-3 OMA"]
    lines = [[row["corner"], f"{row['oma_ua']:.2f}", f"{row['oma_offset_ua']:.2f}",
              f"{row['input_sigma_na']:.1f}", f"{row['eye_pct']:.1f}",
              f"{row['counted_ber_at_1e-3']:.2e}"] for row in rows]
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def row(texts):
        return "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()

    out = [f"Model sensitivity, PRBS31 of {rows[0]['bits']} bits at 1.25 Gb/s, commit {commit}",
           "", rule, row(header), rule]
    out += [row(line) for line in lines]
    out.append(rule)
    return "\n".join(out) + "\n"


def commit_name():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True)
    name = result.stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return name + (" with local changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model sensitivity at each corner.")
    parser.add_argument("--runs", default="build/sensitivity")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--bits", type=int, default=RECORD_BITS)
    args = parser.parse_args(argv)

    runs = Path(args.runs)
    rows = []
    try:
        for corner in args.corners:
            path = runs / corner / "spec" / "model" / corner / "model_parameters.json"
            _, model = load(path)
            row = estimate(model, args.bits)
            row["corner"] = corner
            rows.append(row)
            print(f"{corner}: OMA {row['oma_ua']:.2f} uA pp, with 3 sigma offset "
                  f"{row['oma_offset_ua']:.2f} uA pp")
    except ModelError as error:
        print(f"Error: {error}")
        return 1
    text = table(rows, commit_name())
    (runs / "table.rst").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
