import argparse
import sys
from pathlib import Path

import numpy as np

from model import sensitivity
from model.coral_la import Receiver
from model.coral_rx import ModelError
from model.sensitivity import (CORNERS, RECORD_BITS, RECORD_SEED, SAMPLES_PER_BIT,
                               SensitivityError, best_phase, oma_for_ber, output_sigma_v, prbs31,
                               shaped_noise, waveform)

PARAMETERS_FILE = "la_parameters.json"


# DECISION AT LOP/LON

def linear_threshold(receiver, offset_v):
    """Linear output level that the limiter moves onto an output offset of offset_v.

    Decisions are taken on lop/lon against 0 V. An offset there acts as a threshold, and
    because the limiter is monotonic, deciding its output against the offset is deciding the
    linear output against this level.
    """
    return receiver.post_amplifier.limiter.linear_level(offset_v)


def limited_output(receiver, linear):
    return receiver.post_amplifier.limiter.limit(linear)


def estimate(receiver, bits=RECORD_BITS, samples_per_bit=SAMPLES_PER_BIT, seed=RECORD_SEED):
    """OMA at lop/lon for the target BER, with and without la_dcoc's 3 sigma residual offset."""
    if bits < 1:
        raise SensitivityError("the record needs at least one bit")
    pattern = prbs31(bits, seed)
    output = waveform(receiver, pattern, samples_per_bit)
    sigma = output_sigma_v(receiver)

    oma, phase, levels = best_phase(output, pattern, sigma, samples_per_bit)

    threshold = linear_threshold(receiver, 3 * receiver.offset_sigma_v)
    oma_offset = max(oma_for_ber(levels, pattern, sigma, threshold=threshold),
                     oma_for_ber(levels, pattern, sigma, threshold=-threshold))

    # A counted error rate near 1e-3 on the limited record checks the statistics.
    check_oma = oma_for_ber(levels, pattern, sigma, ber=1e-3)
    noise = shaped_noise(receiver, output.size, samples_per_bit)
    received = limited_output(receiver, check_oma * levels + noise[phase::samples_per_bit])
    counted = float(np.mean((received > 0) != (pattern == 1)))
    return {
        "oma_ua": oma * 1e6,
        "oma_offset_ua": oma_offset * 1e6,
        "input_sigma_na": sigma / receiver.midband_ohm() * 1e9,
        "threshold_mv": threshold * 1e3,
        "eye_pct": 100 * float(np.min(np.abs(levels)) / np.mean(np.abs(levels))),
        "phase": phase,
        "counted_ber_at_1e-3": counted,
        "bits": bits,
    }


def load(path):
    return sensitivity.load(path, Receiver)


# TABLE

def table(rows, commit):
    header = ["Corner", "Front end OMA (uA pp)", "Front end with 3 sigma (uA pp)",
              "Receiver OMA (uA pp)", "Receiver with 3 sigma (uA pp)",
              "Receiver noise (nA rms)", "Counted BER at the 1e-3 OMA"]
    lines = [[row["corner"], f"{row['front_end']['oma_ua']:.2f}",
              f"{row['front_end']['oma_offset_ua']:.2f}", f"{row['oma_ua']:.2f}",
              f"{row['oma_offset_ua']:.2f}", f"{row['input_sigma_na']:.1f}",
              f"{row['counted_ber_at_1e-3']:.2e}"] for row in rows]
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def row(texts):
        return "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()

    out = [f"Receiver sensitivity at lop/lon, PRBS31 of {rows[0]['bits']} bits at 1.25 Gb/s, "
           f"commit {commit}", "", rule, row(header), rule]
    out += [row(line) for line in lines]
    out.append(rule)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Receiver sensitivity at each corner.")
    parser.add_argument("--runs", default="build/la_sensitivity")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--bits", type=int, default=RECORD_BITS)
    args = parser.parse_args(argv)

    runs = Path(args.runs)
    rows = []
    try:
        for corner in args.corners:
            path = runs / corner / "spec" / "model" / corner / PARAMETERS_FILE
            _, receiver = load(path)
            row = estimate(receiver, args.bits)
            row["front_end"] = sensitivity.estimate(receiver.front_end, args.bits)
            row["corner"] = corner
            rows.append(row)
            print(f"{corner}: receiver OMA {row['oma_ua']:.2f} uA pp, with 3 sigma offset "
                  f"{row['oma_offset_ua']:.2f} uA pp")
    except ModelError as error:
        print(f"Error: {error}")
        return 1
    text = table(rows, sensitivity.commit_name())
    (runs / "table.rst").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
