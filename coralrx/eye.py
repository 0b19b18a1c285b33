import argparse
import math
from pathlib import Path

import numpy as np

from coralrx import record_path
from coralrx.prbs import LENGTH, PERIODS, START, UI, prbs7

STEPS = 64  # delay steps per UI
SPAN = 3  # UI of delay searched, the chain's latency is under 2 UI
FALLBACK_NOTE = "Transient op started"


class EyeError(Exception):
    pass


def last_period_starts():
    first = (PERIODS - 1) * LENGTH
    return START + (first + np.arange(LENGTH)) * UI


def record_end():
    return START + (PERIODS * LENGTH + SPAN) * UI


def delays():
    return np.arange(SPAN * STEPS + 1) * UI / STEPS


def last_of_longest_run(bits, value):
    best_length = best_end = length = 0
    for index, bit in enumerate(bits):
        length = length + 1 if bit == value else 0
        if length > best_length:
            best_length, best_end = length, index
    return best_end


def check_record(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise EyeError("record needs matching time and voltage columns of two rows or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise EyeError("record holds a NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise EyeError("time is not strictly increasing")
    if time[0] > last_period_starts()[0]:
        raise EyeError(f"record starts at {time[0]:.4g} s, after the last pattern period")
    # Allow 1 fs because the deck's stop time is printed with finite digits.
    if time[-1] < record_end() - 1e-15:
        raise EyeError(f"record ends at {time[-1]:.4g} s, before {record_end():.4g} s")
    return time, volts


def scan(time, volts):
    time, volts = check_record(time, volts)
    grid = delays()
    times = last_period_starts()[None, :] + grid[:, None]
    samples = np.interp(times.ravel(), time, volts).reshape(times.shape)
    ones = np.array(prbs7()) == 1
    openings = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    return grid, samples, openings


def best_index(openings):
    # Take the middle of the first run of equal best openings, so that a flat eye
    # is sampled at its centre rather than at its leading edge.
    tied = np.flatnonzero(openings == openings.max())
    breaks = np.flatnonzero(np.diff(tied) > 1)
    run = tied[: breaks[0] + 1] if breaks.size else tied
    return int(run[(run.size - 1) // 2])


def measure(time, volts):
    grid, samples, openings = scan(time, volts)
    index = best_index(openings)
    pattern = np.array(prbs7())
    chosen = samples[index]

    amplitude = chosen[last_of_longest_run(pattern, 1)] - chosen[last_of_longest_run(pattern, 0)]
    if amplitude == 0:
        raise EyeError("settled amplitude is zero")

    # Divide by the magnitude so that an inverted output reads as a closed eye.
    opening = openings[index]
    errors = int(np.count_nonzero((chosen > 0) != (pattern == 1)))
    return {
        "eye_pct": 100 * opening / abs(amplitude),
        "bit_errors": errors,
        "amplitude_mv": 1e3 * amplitude,
        "opening_mv": 1e3 * opening,
        "delay_ps": 1e12 * grid[index],
    }


def read_record(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise EyeError(f"cannot read {path}: {error.strerror}") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise EyeError(f"{path} is empty")
    header = lines[0]
    if len(header) < 2 or any(is_number(name) for name in header):
        raise EyeError(f"{path} has no header of two or more vector names")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise EyeError(f"{path} line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise EyeError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise EyeError(f"{path} line {number} holds a NaN or infinite value")
        rows.append(values[:2])
    if len(rows) < 2:
        raise EyeError(f"{path} has fewer than two rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise EyeError(f"cannot read {path}: {error.strerror}") from None
    if FALLBACK_NOTE in text:
        raise EyeError(f"{path} reports '{FALLBACK_NOTE}', the operating point is not a DC solution")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the PRBS7 eye of a wrdata record.")
    parser.add_argument("path", nargs="?", help="wrdata file, $SIGNOFF_DIR/eye.txt by default")
    parser.add_argument("--log", help="ngspice log of the same run")
    args = parser.parse_args(argv)

    try:
        path = record_path(args.path, "eye.txt")
        if path is None:
            raise EyeError("no record given and SIGNOFF_DIR is not set")
        if args.log:
            check_log(args.log)
        figures = measure(*read_record(path))
    except EyeError as error:
        print(f"Error: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "bit_errors" else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
