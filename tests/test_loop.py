import numpy as np
import pytest

from coralrx import loop

FREQUENCY = np.logspace(2, 8, 241)


def injections(gain, source_impedance, load_impedance):
    """Both injections of a loop whose driver is -gain times the load voltage behind source_impedance."""
    load = 1.0 / (1.0 + gain + source_impedance / load_impedance)
    driver = load - 1.0
    node = 1.0 / (1.0 / load_impedance + (1.0 + gain) / source_impedance)
    returned = node * (1.0 + gain) / source_impedance
    return driver, load, returned


def integrator_loop(unity_hz, pole_hz, source_ohm=1e5, load_farad=50e-15):
    s = 2j * np.pi * FREQUENCY
    gain = (2 * np.pi * unity_hz / s) / (1 + s / (2 * np.pi * pole_hz))
    load_impedance = 1.0 / (s * load_farad)
    return gain, source_ohm, load_impedance


def exact_margin(unity_hz, pole_hz):
    return 90.0 - np.degrees(np.arctan(unity_hz / pole_hz))


def write_record(path, driver, load, returned, header=True):
    lines = []
    if header:
        lines.append("frequency driver_re driver_im load_re load_im return_re return_im")
    for row in zip(FREQUENCY, driver.real, driver.imag, load.real, load.imag,
                   returned.real, returned.imag):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_double_injection_recovers_the_loaded_loop():
    gain, source, load = integrator_loop(100e3, 1e6, source_ohm=2e6, load_farad=2e-12)
    measured = loop.loop_gain(*injections(gain, source, load))
    expected = gain * load / (load + source)
    assert np.allclose(measured, expected, rtol=1e-9)


def test_margin_of_a_known_two_pole_loop():
    gain, source, load = integrator_loop(100e3, 400e3)
    figures = loop.margins(FREQUENCY, loop.loop_gain(*injections(gain, source, load)))
    # |T| = 1 where (fu/f)^2 = 1 + (f/fp)^2
    f = np.sqrt((-1 + np.sqrt(1 + 4 * (100e3 / 400e3) ** 2)) / 2) * 400e3
    assert figures["ugf_khz"] == pytest.approx(f / 1e3, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(exact_margin(f, 400e3), abs=0.5)


def test_swapped_sign_reads_as_no_margin():
    gain, source, load = integrator_loop(100e3, 10e6)
    figures = loop.margins(FREQUENCY, -loop.loop_gain(*injections(gain, source, load)))
    assert figures["pm_deg"] < 5


def test_factor_of_two_in_unity_gain_is_seen():
    gain, source, load = integrator_loop(100e3, 10e6)
    slow = loop.margins(FREQUENCY, loop.loop_gain(*injections(gain, source, load)))
    gain, source, load = integrator_loop(200e3, 10e6)
    fast = loop.margins(FREQUENCY, loop.loop_gain(*injections(gain, source, load)))
    assert fast["ugf_khz"] / slow["ugf_khz"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("phases", [(-150.0, -100.0), (-100.0, -150.0)])
def test_worst_of_two_crossings_in_either_order(phases):
    frequency = np.logspace(2, 8, 61)
    # Unity is crossed falling near 10 kHz and rising near 1 MHz.
    magnitude_db = np.interp(np.log10(frequency), [2, 4, 5, 6, 8], [40, 0, -10, 0, 20])
    phase_deg = np.where(frequency < 1e5, phases[0], phases[1])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    figures = loop.margins(frequency, gain)
    assert figures["pm_deg"] == pytest.approx(180 + min(phases), abs=1e-6)
    worst_hz = 1e4 if phases[0] < phases[1] else 1e6
    assert figures["ugf_khz"] == pytest.approx(worst_hz / 1e3, rel=1e-3)


def test_command_prints_figures(tmp_path, capsys):
    gain, source, load = integrator_loop(100e3, 10e6)
    write_record(tmp_path / "loop.txt", *injections(gain, source, load))
    assert loop.main([str(tmp_path / "loop.txt")]) == 0
    out = capsys.readouterr().out
    assert "pm_deg = " in out and "ugf_khz = " in out


@pytest.mark.parametrize("damage", ["missing", "empty", "no_header", "garbled", "nan", "short_row"])
def test_bad_records_fail(tmp_path, capsys, damage):
    path = tmp_path / "loop.txt"
    gain, source, load = integrator_loop(100e3, 10e6)
    write_record(path, *injections(gain, source, load), header=(damage != "no_header"))
    text = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        text[5] = text[5].replace("e", "x", 1)
        path.write_text("\n".join(text))
    elif damage == "nan":
        words = text[7].split()
        words[2] = "nan"
        text[7] = " ".join(words)
        path.write_text("\n".join(text))
    elif damage == "short_row":
        text[9] = " ".join(text[9].split()[:5])
        path.write_text("\n".join(text))
    assert loop.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("Error:")
    assert "pm_deg" not in out
