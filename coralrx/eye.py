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


def last_period_starts(periods=PERIODS):
    first = (periods - 1) * LENGTH
    return START + (first + np.arange(LENGTH)) * UI


def record_end(periods=PERIODS):
    return START + (periods * LENGTH + SPAN) * UI


def delays():
    return np.arange(SPAN * STEPS + 1) * UI / STEPS


def last_of_longest_run(bits, value):
    best_length = best_end = length = 0
    for index, bit in enumerate(bits):
        length = length + 1 if bit == value else 0
        if length > best_length:
            best_length, best_end = length, index
    return best_end


def check_periods(periods):
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 2:
        raise EyeError(f"the record needs at least two pattern periods, not {periods!r}")
    return periods


def check_record(time, volts, periods=PERIODS):
    periods = check_periods(periods)
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise EyeError("record needs matching time and voltage columns of two rows or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise EyeError("record holds a NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise EyeError("time is not strictly increasing")
    if time[0] > last_period_starts(periods)[0]:
        raise EyeError(f"record starts at {time[0]:.4g} s, after the last pattern period")
    # Allow 1 fs because the deck's stop time is printed with finite digits.
    end = record_end(periods)
    if time[-1] < end - 1e-15:
        raise EyeError(f"record ends at {time[-1]:.4g} s, before {end:.4g} s")
    return time, volts


def scan(time, volts, periods=PERIODS):
    time, volts = check_record(time, volts, periods)
    grid = delays()
    times = last_period_starts(periods)[None, :] + grid[:, None]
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


def measure(time, volts, periods=PERIODS, swing=False, jitter=False):
    grid, samples, openings = scan(time, volts, periods)
    index = best_index(openings)
    pattern = np.array(prbs7())
    chosen = samples[index]

    amplitude = chosen[last_of_longest_run(pattern, 1)] - chosen[last_of_longest_run(pattern, 0)]
    if amplitude == 0:
        raise EyeError("settled amplitude is zero")

    # Divide by the magnitude so that an inverted output reads as a closed eye.
    opening = openings[index]
    errors = int(np.count_nonzero((chosen > 0) != (pattern == 1)))
    figures = {
        "eye_pct": 100 * opening / abs(amplitude),
        "bit_errors": errors,
        "amplitude_mv": 1e3 * amplitude,
        "opening_mv": 1e3 * opening,
        "delay_ps": 1e12 * grid[index],
    }
    # The swing keeps its sign, so that swapped outputs read as a negative swing.
    if swing:
        figures["swing_mv"] = 1e3 * amplitude
    if jitter:
        figures["jitter_ui"] = jitter_ui(time, volts, grid[index], periods)
    return figures


# CROSSINGS

def crossings(time, volts, start, stop):
    """Times where volts changes sign between start and stop, linear between samples."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise EyeError("the record holds fewer than two samples in the last pattern period")
    time, volts = time[inside], volts[inside]
    sign = np.sign(volts)

    # A sample exactly at zero counts once, as the crossing of the two sides around it.
    nonzero = np.flatnonzero(sign != 0)
    time, volts, sign = time[nonzero], volts[nonzero], sign[nonzero]
    edges = np.flatnonzero(sign[1:] != sign[:-1])
    fraction = volts[edges] / (volts[edges] - volts[edges + 1])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def jitter_ui(time, volts, delay, periods=PERIODS):
    """Peak-to-peak spread of the last period's zero crossings, folded on 1 UI, in UI.

    The window runs from the sampling instant of the previous period's last bit to that of
    the last period's last bit, so it holds every transition of one period exactly once.
    """
    time, volts = check_record(time, volts, periods)
    first = last_period_starts(periods)[0] + delay
    if time[0] > first - UI:
        raise EyeError(f"record starts at {time[0]:.4g} s, inside the crossings of the last period")
    times = crossings(time, volts, first - UI, first + (LENGTH - 1) * UI)
    if times.size == 0:
        raise EyeError("the differential output never crosses zero in the last pattern period")

    # Fold about the circular mean, so that crossings near a UI boundary stay together.
    phase = 2 * np.pi * (times - START) / UI
    mean = np.angle(np.mean(np.exp(1j * phase)))
    spread = np.angle(np.exp(1j * (phase - mean))) / (2 * np.pi)
    return float(spread.max() - spread.min())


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
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help=f"pattern periods in the record, the last is measured ({PERIODS})")
    parser.add_argument("--swing", action="store_true", help="also print swing_mv")
    parser.add_argument("--jitter", action="store_true", help="also print jitter_ui")
    args = parser.parse_args(argv)

    try:
        path = record_path(args.path, "eye.txt")
        if path is None:
            raise EyeError("no record given and SIGNOFF_DIR is not set")
        if args.log:
            check_log(args.log)
        figures = measure(*read_record(path), periods=args.periods, swing=args.swing,
                          jitter=args.jitter)
    except EyeError as error:
        print(f"Error: {error}")
        return 1

    for name, value in figures.items():
        if name == "bit_errors":
            print(f"{name} = {value}")
        elif name == "jitter_ui":
            print(f"{name} = {value:.5f}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
