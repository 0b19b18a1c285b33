import math
import sys
from pathlib import Path

import numpy as np

from coralrx import MeasurementError, command

COLUMNS = 7


class LoopError(MeasurementError):
    pass


def loop_gain(driver, load, returned):
    """Loop gain T from the two injections.

    driver and load are the voltages on either side of the series source during
    voltage injection (load minus driver is the injected volt). returned is the
    current that flows from the injection node into the driver during current
    injection of one ampere into the load side.
    """
    voltage_gain = -driver / load
    current_gain = returned / (1.0 - returned)
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def margins(frequency, gain):
    """Unity-gain frequency and phase margin, the worst over every unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must increase over at least two points")
    if not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is not finite")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))

    # The sweep starts where the integrator sets the phase near -90 degrees. A
    # phase above zero there is positive feedback and must read as no margin.
    if phase_deg[0] > 0.0:
        phase_deg -= 360.0
    crossings = np.nonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:]))[0]
    if crossings.size == 0:
        raise LoopError("the loop gain never crosses unity in the sweep")

    worst = None
    for index in crossings:
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_f = math.log10(frequency[index]) + fraction * (
            math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
        margin = 180.0 + phase
        if worst is None or margin < worst[1]:
            worst = (10 ** log_f, margin)
    return {"ugf_khz": worst[0] / 1e3, "pm_deg": worst[1], "dc_gain_db": magnitude_db[0]}


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise LoopError(f"{path} holds no sweep")
    header = lines[0].split()
    if len(header) != COLUMNS or any(_is_number(word) for word in header):
        raise LoopError(f"{path} has no header of {COLUMNS} names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != COLUMNS:
            raise LoopError(f"{path} line {number} has {len(words)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise LoopError(f"{path} line {number}: {error}") from None
        rows.append(values)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    driver = data[:, 1] + 1j * data[:, 2]
    load = data[:, 3] + 1j * data[:, 4]
    returned = data[:, 5] + 1j * data[:, 6]
    return frequency, driver, load, returned


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def measure_record(path):
    frequency, driver, load, returned = read_record(path)
    return margins(frequency, loop_gain(driver, load, returned))


def main(argv=None):
    return command(argv, "Phase margin of a Middlebrook run.", "loop.txt", measure_record)


if __name__ == "__main__":
    sys.exit(main())
