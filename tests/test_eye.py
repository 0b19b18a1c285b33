import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coralrx.eye import EyeError, best_index, jitter_ui, measure, record_end, scan
from coralrx.prbs import LENGTH, PERIODS, START, UI, prbs7

ROOT = Path(__file__).resolve().parents[1]
PATTERN = np.array(prbs7())
SIGNS = np.tile(2 * PATTERN - 1, PERIODS)
LAST = (PERIODS - 1) * LENGTH  # first bit of the last period
A = 0.1  # V, half the settled swing
FLAT = ((0.1, 1.0), (0.9, 1.0))


def waveform(levels, latency, shape=FLAT):
    # Each bit holds level x weight at the given fractions of its slot, with
    # straight lines between, so every sample has a closed-form value.
    time = [0.0]
    volts = [0.0]
    for index, value in enumerate(levels):
        for fraction, weight in shape:
            time.append(START + latency + (index + fraction) * UI)
            volts.append(value * weight)
    time.append(record_end() + latency + UI)
    volts.append(volts[-1])
    return np.array(time), np.array(volts)


def isi_levels(tap):
    return A * (SIGNS + tap * np.roll(SIGNS, 1))


def isolated(value):
    previous, following = np.roll(PATTERN, 1), np.roll(PATTERN, -1)
    return np.flatnonzero((PATTERN == value) & (previous != value) & (following != value))


def write_record(path, time, volts):
    rows = "".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, volts))
    path.write_text(" time            v(outp)-v(outn)\n" + rows)


def run(*args, env=None):
    result = subprocess.run([sys.executable, "-m", "coralrx.eye", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    return result.returncode, result.stdout


# KNOWN ANSWERS

def test_one_tap_isi():
    tap = 0.2
    figures = measure(*waveform(isi_levels(tap), 1.25 * UI))
    assert figures["opening_mv"] == pytest.approx(2e3 * A * (1 - tap))
    assert figures["amplitude_mv"] == pytest.approx(2e3 * A * (1 + tap))
    assert figures["eye_pct"] == pytest.approx(100 * (1 - tap) / (1 + tap))
    assert figures["delay_ps"] == pytest.approx(1.75e12 * UI)
    assert figures["bit_errors"] == 0


def test_interpolation_on_an_edge():
    # At the bit boundary every sample is the mean of two neighbouring levels.
    tap = 0.2
    grid, _, openings = scan(*waveform(isi_levels(tap), 1.25 * UI))
    boundary = int(np.argmin(np.abs(grid - 1.25 * UI)))
    assert openings[boundary] == pytest.approx(-2 * A * tap)


@pytest.mark.parametrize("latency", [0.25, 1.25, 2.0])
def test_latency(latency):
    figures = measure(*waveform(isi_levels(0.0), latency * UI))
    assert figures["delay_ps"] == pytest.approx((latency + 0.5) * UI * 1e12)
    assert figures["opening_mv"] == pytest.approx(2e3 * A)
    assert figures["bit_errors"] == 0


def test_swapped_polarity():
    tap = 0.2
    figures = measure(*waveform(-isi_levels(tap), 1.25 * UI))
    assert figures["bit_errors"] == LENGTH
    assert figures["opening_mv"] == pytest.approx(-2e3 * A * (1 + tap))
    assert figures["amplitude_mv"] == pytest.approx(-2e3 * A * (1 + tap))
    assert figures["eye_pct"] == pytest.approx(-100)


def test_injected_errors():
    # Isolated bits only, so that the edges around a wrong bit never beat its flat top.
    levels = isi_levels(0.0)
    ones, zeros = isolated(1), isolated(0)
    levels[LAST + ones[3]] = -0.02
    levels[LAST + ones[9]] = -0.035
    levels[LAST + zeros[5]] = 0.03
    figures = measure(*waveform(levels, 1.25 * UI))
    assert figures["bit_errors"] == 3
    assert figures["opening_mv"] == pytest.approx(-65)
    assert figures["amplitude_mv"] == pytest.approx(200)
    assert figures["eye_pct"] == pytest.approx(-32.5)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_decision_against_zero(offset):
    # An offset between A(1-tap) and A(1+tap) flips every bit that follows an opposite one.
    tap = 0.2
    time, volts = waveform(isi_levels(tap), 1.25 * UI)
    figures = measure(time, volts + offset)
    changes = np.count_nonzero(PATTERN != np.roll(PATTERN, 1))
    assert changes == 64
    assert figures["bit_errors"] == changes // 2
    assert figures["opening_mv"] == pytest.approx(2e3 * A * (1 - tap))


# WORST AND BEST IN BOTH ORDERS

@pytest.mark.parametrize("one_droops, zero_droops", [
    ((0.03, 0.01), (0.005, 0.002)),
    ((0.01, 0.03), (0.002, 0.005)),
    ((0.005, 0.002), (0.03, 0.01)),
    ((0.002, 0.005), (0.01, 0.03)),
])
def test_worst_one_and_zero(one_droops, zero_droops):
    levels = isi_levels(0.0)
    ones, zeros = isolated(1), isolated(0)
    for position, droop in zip((ones[2], ones[12]), one_droops):
        levels[LAST + position] -= droop
    for position, droop in zip((zeros[4], zeros[11]), zero_droops):
        levels[LAST + position] += droop
    figures = measure(*waveform(levels, 1.25 * UI))
    expected = 2 * A - max(one_droops) - max(zero_droops)
    assert figures["opening_mv"] == pytest.approx(1e3 * expected)
    assert figures["eye_pct"] == pytest.approx(100 * expected / (2 * A))


@pytest.mark.parametrize("early, late, delay", [(1.0, 0.5, 1.5), (0.5, 1.0, 2.0)])
def test_best_delay_in_either_order(early, late, delay):
    shape = ((0.1, early), (0.4, early), (0.6, late), (0.9, late))
    figures = measure(*waveform(A * SIGNS, 1.25 * UI, shape))
    assert figures["delay_ps"] == pytest.approx(delay * UI * 1e12)
    assert figures["opening_mv"] == pytest.approx(2e3 * A)


def test_best_index_takes_the_middle_of_the_first_best_run():
    assert best_index(np.array([0.0, 2.0, 2.0, 2.0, 1.0, 2.0])) == 2
    assert best_index(np.array([1.0, 3.0, 2.0, 2.0, 2.0])) == 1


# COMMAND LINE

def test_command_line(tmp_path):
    write_record(tmp_path / "eye.txt", *waveform(isi_levels(0.2), 1.25 * UI))
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    status, output = run(tmp_path / "eye.txt", "--log", tmp_path / "run.log")
    assert status == 0
    figures = dict(line.split(" = ") for line in output.splitlines())
    assert list(figures) == ["eye_pct", "bit_errors", "amplitude_mv", "opening_mv", "delay_ps"]
    assert float(figures["eye_pct"]) == pytest.approx(66.667, abs=1e-3)
    assert figures["bit_errors"] == "0"


def test_default_path(tmp_path):
    write_record(tmp_path / "eye.txt", *waveform(isi_levels(0.0), 1.25 * UI))
    status, output = run(env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert status == 0
    assert "opening_mv = 200.000" in output


def good_lines():
    time, volts = waveform(isi_levels(0.0), 1.25 * UI)
    return [" time            v(outp)-v(outn)"] + [f" {t:.8e}  {v:.8e}" for t, v in zip(time, volts)]


def edited(change):
    lines = good_lines()
    change(lines)
    return "\n".join(lines) + "\n"


def set_line(index, text):
    def change(lines):
        lines[index] = text
    return change


def swap_rows(lines):
    lines[100], lines[101] = lines[101], lines[100]


def truncate(lines):
    end = record_end() - UI / 2
    del lines[1 + sum(float(line.split()[0]) < end for line in lines[1:]):]


BROKEN = {
    "empty": "",
    "header only": " time            v(outp)-v(outn)\n",
    "no header": edited(lambda lines: lines.pop(0)),
    "one name": edited(set_line(0, " time")),
    "garbled row": edited(set_line(50, " 1.00000000e-08  0.1x")),
    "one column": edited(set_line(50, " 1.00000000e-08")),
    "nan": edited(set_line(50, " 1.00000000e-08  nan")),
    "time not increasing": edited(swap_rows),
    "too short": edited(truncate),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_record_fails(tmp_path, name):
    (tmp_path / "eye.txt").write_text(BROKEN[name])
    status, output = run(tmp_path / "eye.txt")
    assert status == 1
    assert output.startswith("Error:")
    assert " = " not in output


def test_missing_record_fails(tmp_path):
    status, output = run(tmp_path / "eye.txt")
    assert status == 1 and output.startswith("Error:")
    status, output = run(env={"PATH": "/usr/bin:/bin"})
    assert status == 1 and output.startswith("Error:")


def test_fallback_log_fails(tmp_path):
    (tmp_path / "eye.txt").write_text(edited(lambda lines: None))
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    status, output = run(tmp_path / "eye.txt", "--log", tmp_path / "run.log")
    assert status == 1 and output.startswith("Error:")
    assert " = " not in output
    status, output = run(tmp_path / "eye.txt", "--log", tmp_path / "missing.log")
    assert status == 1 and output.startswith("Error:")


# RECEIVER: TWO PERIODS, SWING AND JITTER

RX_PERIODS = 2
EDGE_WIDTH = 0.2 * UI


def limited_nrz(high=0.25, low=-0.25, latency=1.0 * UI, shifts=None, periods=RX_PERIODS):
    # Flat levels joined by straight edges, each edge centred on its crossing time, so the
    # zero crossing of every symmetric edge is known exactly.
    shifts = shifts or {}
    bits = np.tile(PATTERN, periods)
    levels = np.where(bits == 1, high, low)
    time, volts = [0.0], [levels[0]]
    for index in range(1, bits.size):
        if bits[index] == bits[index - 1]:
            continue
        centre = START + latency + (index + shifts.get(index, 0.0)) * UI
        time += [centre - EDGE_WIDTH / 2, centre + EDGE_WIDTH / 2]
        volts += [levels[index - 1], levels[index]]
    time.append(record_end(periods) + latency + UI)
    volts.append(levels[-1])
    return np.array(time), np.array(volts)


def edges(value, periods=RX_PERIODS):
    """Bit indices of the last period where the stream changes to value."""
    bits = np.tile(PATTERN, periods)
    first = (periods - 1) * LENGTH
    return [index for index in range(first, periods * LENGTH)
            if bits[index] == value and bits[index - 1] != value]


def resampled(time, volts, step=4e-12):
    grid = np.arange(0.0, time[-1], step)
    return grid, np.interp(grid, time, volts)


def test_changes_per_period():
    assert len(edges(1)) + len(edges(0)) == 64


@pytest.mark.parametrize("high, low", [(0.25, -0.25), (0.3, -0.2), (0.2, -0.3)])
def test_swing_of_a_limited_record(high, low):
    figures = measure(*limited_nrz(high, low), periods=RX_PERIODS, swing=True)
    assert figures["swing_mv"] == pytest.approx(1e3 * (high - low))
    assert figures["bit_errors"] == 0


def test_swapped_outputs_give_a_negative_swing():
    time, volts = limited_nrz()
    figures = measure(time, -volts, periods=RX_PERIODS, swing=True)
    assert figures["swing_mv"] == pytest.approx(-500)
    assert figures["bit_errors"] == LENGTH


def test_swing_takes_the_ends_of_the_longest_runs():
    # The last bit of the longest run of ones reads 0.3 V and that of zeros -0.28 V.
    time, volts = limited_nrz()
    ones_end = LENGTH + int(np.flatnonzero(np.convolve(PATTERN, np.ones(7), "valid") == 7)[0]) + 6
    zeros_end = LENGTH + int(np.flatnonzero(np.convolve(1 - PATTERN, np.ones(6), "valid") == 6)[0]) + 5
    for index, level in ((ones_end, 0.3), (zeros_end, -0.28)):
        centre = START + 1.0 * UI + (index + 0.5) * UI
        time = np.append(time, [centre - 0.3 * UI, centre, centre + 0.3 * UI])
        volts = np.append(volts, [np.sign(level) * 0.25, level, np.sign(level) * 0.25])
    order = np.argsort(time, kind="stable")
    figures = measure(time[order], volts[order], periods=RX_PERIODS, swing=True)
    assert figures["swing_mv"] == pytest.approx(580)


def test_clean_edges_have_no_jitter():
    figures = measure(*limited_nrz(), periods=RX_PERIODS, jitter=True)
    assert figures["jitter_ui"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("rising, falling, expected", [
    (0.06, -0.03, 0.09),
    (-0.03, 0.06, 0.09),
    (0.06, 0.03, 0.06),
    (0.03, 0.06, 0.06),
    (-0.06, -0.02, 0.06),
    (-0.02, -0.06, 0.06),
])
def test_jitter_of_displaced_edges(rising, falling, expected):
    shifts = {edges(1)[5]: rising, edges(0)[9]: falling}
    time, volts = limited_nrz(shifts=shifts)
    assert jitter_of(time, volts) == pytest.approx(expected, abs=1e-9)
    assert jitter_of(*resampled(time, volts)) == pytest.approx(expected, abs=1e-9)


def jitter_of(time, volts):
    return measure(time, volts, periods=RX_PERIODS, jitter=True)["jitter_ui"]


def test_jitter_counts_both_ends_of_the_last_period():
    transitions = sorted(edges(1) + edges(0))
    shifts = {transitions[0]: 0.05, transitions[-1]: -0.04}
    assert jitter_of(*limited_nrz(shifts=shifts)) == pytest.approx(0.09, abs=1e-9)


def test_jitter_ignores_the_flushing_period():
    shifts = {index - LENGTH: 0.08 for index in edges(1)[:3]}
    assert jitter_of(*limited_nrz(shifts=shifts)) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("latency", [0.0, 0.5, 1.5, 2.0])
def test_jitter_folds_across_the_ui_boundary(latency):
    # At whole-UI latencies the crossings sit on either side of phase 0.
    shifts = {edges(1)[2]: 0.02, edges(0)[4]: -0.02}
    time, volts = limited_nrz(latency=latency * UI, shifts=shifts)
    assert jitter_of(time, volts) == pytest.approx(0.04, abs=1e-9)


def test_receiver_command_line(tmp_path):
    shifts = {edges(1)[5]: 0.06, edges(0)[9]: -0.03}
    write_record(tmp_path / "eye.txt", *resampled(*limited_nrz(0.3, -0.2, shifts=shifts)))
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    status, output = run(tmp_path / "eye.txt", "--log", tmp_path / "run.log", "--periods", 2,
                         "--swing", "--jitter")
    assert status == 0
    figures = dict(line.split(" = ") for line in output.splitlines())
    assert list(figures) == ["eye_pct", "bit_errors", "amplitude_mv", "opening_mv", "delay_ps",
                             "swing_mv", "jitter_ui"]
    assert figures["bit_errors"] == "0"
    assert float(figures["swing_mv"]) == pytest.approx(500, abs=1e-3)
    # The 50 mV offset moves rising crossings 0.02 UI early and falling ones 0.02 UI late.
    assert float(figures["jitter_ui"]) == pytest.approx(0.06, abs=1e-5)


def test_two_periods_measured_as_three_fail(tmp_path):
    write_record(tmp_path / "eye.txt", *limited_nrz())
    status, output = run(tmp_path / "eye.txt", "--swing", "--jitter")
    assert status == 1 and output.startswith("Error:")
    status, output = run(tmp_path / "eye.txt", "--periods", 1, "--jitter")
    assert status == 1 and output.startswith("Error:")


def short_receiver_record():
    time, volts = limited_nrz()
    keep = time < record_end(RX_PERIODS) - UI / 2
    return "".join([" time            v(lop)-v(lon)\n"] + [
        f" {t:.8e}  {v:.8e}\n" for t, v in zip(time[keep], volts[keep])])


RECEIVER_BROKEN = {name: text for name, text in BROKEN.items() if name != "too short"}
RECEIVER_BROKEN["too short"] = short_receiver_record()


@pytest.mark.parametrize("name", RECEIVER_BROKEN)
def test_broken_record_fails_for_the_receiver(tmp_path, name):
    (tmp_path / "eye.txt").write_text(RECEIVER_BROKEN[name])
    status, output = run(tmp_path / "eye.txt", "--periods", 2, "--swing", "--jitter")
    assert status == 1
    assert output.startswith("Error:")
    assert " = " not in output


def test_stuck_output_fails():
    time, volts = limited_nrz()
    volts = np.where(time > START + LENGTH * UI, 0.25, volts)
    with pytest.raises(EyeError):
        measure(time, volts, periods=RX_PERIODS, swing=True, jitter=True)


def test_record_starting_inside_the_last_period_fails():
    time, volts = limited_nrz()
    keep = time >= START + (LENGTH + 0.5) * UI
    with pytest.raises(EyeError):
        jitter_ui(time[keep], volts[keep], 1.5 * UI, RX_PERIODS)
