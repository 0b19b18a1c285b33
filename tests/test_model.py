import json
import math

import numpy as np
import pytest

from model import bench, fit
from model.coral_rx import (Buffer, CoralRx, Equalizer, InputNoise, ModelError, OffsetLoop, Tia,
                            bandwidth_hz, ce_step_min_pct)

FREQUENCY = np.logspace(6, 10, 161)


def flat_model(tia=None, noise=None):
    """A chain whose blocks are flat far beyond 1 GHz, unless a TIA is given."""
    return CoralRx(tia=tia or Tia(1e3, 1e13, 0.5),
                   equalizer=Equalizer.from_poles(1.0, 1e13, 1e13, 1e13),
                   buffer=Buffer(1.0, 1e13), loop=OffsetLoop(1.0),
                   noise=noise or InputNoise(1e-22, 0.0, 0.0), offset_sigma_v=1e-3)


# EQUATIONS

def test_equalizer_from_its_components():
    # Gm 14 mS, RL 450 Ohm, Re 222 Ohm, Ce 0.6 pF, CL 100 fF
    equalizer = Equalizer.from_components(gm=14e-3, rl=450, re=222, ce=0.6e-12, cl=100e-15)
    assert equalizer.zero_hz == pytest.approx(1.19486e9, rel=1e-4)
    assert equalizer.gain == pytest.approx(2.46672, rel=1e-4)
    assert equalizer.poles_hz() == pytest.approx((3.05166e9, 3.53678e9), rel=1e-4)
    assert abs(equalizer.response(1e3)) == pytest.approx(2.46672, rel=1e-4)


def test_equalizer_zero_lifts_the_response_before_its_poles():
    equalizer = Equalizer.from_poles(2.0, 1e9, 3e9, 4e9)
    s = 2j * np.pi * 2e9
    expected = 2.0 * (1 + s / (2 * np.pi * 1e9)) / (
        (1 + s / (2 * np.pi * 3e9)) * (1 + s / (2 * np.pi * 4e9)))
    assert equalizer.response(2e9) == pytest.approx(expected, rel=1e-9)
    assert abs(equalizer.response(2e9)) > 2.0


def test_tia_poles_and_q():
    tia = Tia.from_poles(2e3, 1e9, 3e9)
    assert tia.q == pytest.approx(math.sqrt(3) / 4, rel=1e-9)
    assert tia.poles_hz() == pytest.approx((1e9, 3e9), rel=1e-9)
    assert Tia(2e3, 1e9, 0.9).poles_hz() == (1e9, 1e9)


@pytest.mark.parametrize("q, margin", [(0.5, 76.345), (1 / math.sqrt(2), 65.530)])
def test_tia_phase_margin_from_q(q, margin):
    assert Tia(2e3, 1e9, q).phase_margin_deg() == pytest.approx(margin, abs=1e-3)


def test_bandwidth_of_two_real_poles():
    # -3 dB, not half power: (1 + f^2/p1^2)(1 + f^2/p2^2) = 10^0.3
    model = flat_model(tia=Tia.from_poles(1e3, 1e9, 3e9))
    assert model.bandwidth_hz() == pytest.approx(909.557e6, rel=5e-4)


def test_bandwidth_of_one_pole_and_twice_the_pole():
    for pole in (1e9, 2e9):
        response = 1 / (1 + 1j * FREQUENCY / pole)
        assert bandwidth_hz(FREQUENCY, response) == pytest.approx(0.997628 * pole, rel=5e-4)


def test_bandwidth_needs_a_crossing():
    with pytest.raises(ModelError):
        bandwidth_hz(FREQUENCY, np.ones_like(FREQUENCY))


def test_noise_integral_known_answer():
    # 10 pA/rtHz white and 3e-40 A^2/Hz^3 rising, 1 MHz to 1 GHz
    model = flat_model(noise=InputNoise(1e-22, 0.0, 3e-40))
    assert model.input_noise_a() == pytest.approx(447.10e-9, rel=1e-3)
    model = flat_model(noise=InputNoise(0.0, 1e-16, 0.0))
    assert model.input_noise_a() == pytest.approx(math.sqrt(1e-16 * math.log(1e3)), rel=1e-3)


def test_noise_is_referred_by_midband_gain():
    quiet = flat_model(tia=Tia(1e3, 1e13, 0.5))
    loud = flat_model(tia=Tia(2e3, 1e13, 0.5))
    assert loud.input_noise_a() == pytest.approx(quiet.input_noise_a(), rel=1e-9)


@pytest.mark.parametrize("zeros, expected", [
    ([1000, 900, 855, 700], 5.0),
    ([1000, 950, 760, 684], 5.0),
    ([1000, 800, 760], 5.0),
    ([1000, 950, 760], 5.0),
    ([700, 855, 900, 1000], -22.142857),
    ([1000, 1100, 900, 700], -10.0),
])
def test_ce_step_is_the_smallest_fall(zeros, expected):
    assert ce_step_min_pct(zeros) == pytest.approx(expected, rel=1e-6)


def test_ce_step_refuses_garbage():
    for zeros in ([1000], [1000, math.nan], [1000, -5]):
        with pytest.raises(ModelError):
            ce_step_min_pct(zeros)


# FITS

def test_fit_recovers_a_tia():
    for tia in (Tia(2100, 1.17e9, 0.52), Tia.from_poles(2000, 0.95e9, 2.8e9)):
        fitted = fit.fit_tia(FREQUENCY, tia.response(FREQUENCY))
        assert fitted.zt_ohm == pytest.approx(tia.zt_ohm, rel=0.01)
        assert fitted.natural_hz == pytest.approx(tia.natural_hz, rel=0.02)
        assert fitted.q == pytest.approx(tia.q, rel=0.02)


@pytest.mark.parametrize("equalizer", [
    Equalizer.from_poles(2.1, 1.1e9, 2.3e9, 4.1e9),
    Equalizer(2.15, 0.98e9, 1.94e9, 0.64),
])
def test_fit_recovers_an_equalizer(equalizer):
    fitted = fit.fit_equalizer(FREQUENCY, equalizer.response(FREQUENCY))
    assert fitted.gain == pytest.approx(equalizer.gain, rel=0.01)
    assert fitted.zero_hz == pytest.approx(equalizer.zero_hz, rel=0.03)
    assert fitted.poles_hz() == pytest.approx(equalizer.poles_hz(), rel=0.03)


def test_fit_recovers_a_buffer():
    buffer = Buffer(0.84, 7e9)
    fitted = fit.fit_buffer(FREQUENCY, buffer.response(FREQUENCY))
    assert fitted.gain == pytest.approx(0.84, rel=0.01)
    assert fitted.pole_hz == pytest.approx(7e9, rel=0.03)


def test_fit_recovers_a_noise_spectrum():
    noise = InputNoise(5e-23, 3e-16, 4e-41)
    frequency = np.logspace(6, 9, 121)
    fitted = fit.fit_noise(frequency, noise.density(frequency))
    for name in ("white", "flicker", "rising"):
        assert getattr(fitted, name) == pytest.approx(getattr(noise, name), rel=0.01)


def test_fit_refuses_garbled_data():
    response = Tia(2e3, 1e9, 0.5).response(FREQUENCY)
    response[40] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_tia(FREQUENCY, response)
    with pytest.raises(fit.FitError):
        fit.fit_equalizer(FREQUENCY[:5], response[:5])
    with pytest.raises(fit.FitError):
        fit.fit_noise(FREQUENCY, -np.ones_like(FREQUENCY))


# BENCH RECORDS

def synthetic_record(equalizers):
    """A record as simulate returns it, made from known blocks."""
    tia = Tia(2100, 1.17e9, 0.52)
    buffer = Buffer(0.84, 7e9)
    core = {}
    for code, equalizer in zip(bench.CE_CODES, equalizers):
        tia_out = tia.response(FREQUENCY)
        eq_out = tia_out * equalizer.response(FREQUENCY)
        out = eq_out * buffer.response(FREQUENCY)
        core[code] = np.column_stack([FREQUENCY, tia_out.real, tia_out.imag, eq_out.real,
                                      eq_out.imag, out.real, out.imag])
    model = CoralRx(tia, equalizers[2], buffer, OffsetLoop(60e3), InputNoise(5e-23, 0, 0), 1e-3)
    chain_frequency = np.logspace(3, 10, 281)
    chain = model.response(chain_frequency)
    noise_frequency = np.logspace(6, 9, 121)
    return {
        "core": core, "code": "10", "loop": {"ugf_khz": 60.0}, "chain_irn_na": 200.0,
        "chain_irn_wide_na": 300.0,
        "chain_ac": np.column_stack([chain_frequency, chain.real, chain.imag]),
        "noise": np.column_stack([noise_frequency, np.full(121, math.sqrt(5e-23)),
                                  np.ones(121)]),
        "offsets_mv": np.array([-1.0, 1.0, -2.0, 2.0]), "vdd": 1.8,
    }


def test_bench_figures_of_a_known_record():
    equalizers = [Equalizer.from_poles(2.1, zero, 2.5e9, 4e9)
                  for zero in (1.2e9, 1.0e9, 0.9e9, 0.8e9)]
    record = synthetic_record(equalizers)
    model, zeros, errors = bench.build_model(record)
    figures = bench.figures_of(model, zeros, record)
    assert figures["bw_error_pct"] < 0.5
    assert figures["eq_zero_mhz"] == pytest.approx(900, rel=0.02)
    assert figures["hp_corner_khz"] == pytest.approx(60)
    assert figures["ce_step_min_pct"] == pytest.approx(10.0, abs=0.5)
    assert figures["offset_sigma_mv"] == pytest.approx(math.sqrt(10 / 3), rel=1e-6)
    assert max(errors.values()) < 0.05


def test_bench_sees_a_zero_that_rises():
    equalizers = [Equalizer.from_poles(2.1, zero, 2.5e9, 4e9)
                  for zero in (1.2e9, 0.8e9, 1.2e9, 0.8e9)]
    figures = bench.figures_of(*bench.build_model(synthetic_record(equalizers))[:2],
                               synthetic_record(equalizers))
    assert figures["ce_step_min_pct"] == pytest.approx(-50, abs=2)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_block_record_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "core_ce10.txt", 6)


@pytest.mark.parametrize("lines", [
    ["frequency tia_re tia_im", "1e6 1 2", "2e6 1 2"],
    ["frequency a b c d e f", "1e6 1 2 3 4 5 6", "2e6 1 2 3 x 5 6"],
    ["frequency a b c d e f", "1e6 1 2 3 4 5 6", "2e6 1 2 3 4 5"],
    ["frequency a b c d e f", "1e6 1 2 3 4 5 6", "2e6 1 2 3 nan 5 6"],
    ["frequency a b c d e f", "2e6 1 2 3 4 5 6", "1e6 1 2 3 4 5 6"],
    ["frequency a b c d e f"],
])
def test_garbled_block_record_fails(tmp_path, lines):
    with pytest.raises(bench.BenchError):
        bench.read_columns(write(tmp_path / "core_ce10.txt", lines), 6)


def test_failed_deck_fails(tmp_path):
    text = 'failing deck\nr1 1 0 1k\n.control\necho "Error: forced"\n.endc\n.end\n'
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path, "failing", text)


def test_bench_without_its_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_mismatch_header_needs_its_switch(tmp_path):
    header = write(tmp_path / "header.spice", ["* tt", ".param MC_MM_SWITCH=0", ".temp 27"])
    assert ".param MC_MM_SWITCH=1" in bench.offset_header(header)
    write(header, ["* tt", ".temp 27"])
    with pytest.raises(bench.BenchError):
        bench.offset_header(header)


def test_model_record_round_trip_and_incomplete_record():
    model = flat_model(tia=Tia(2e3, 1.1e9, 0.5))
    again = CoralRx.from_dict(json.loads(json.dumps(model.to_dict())))
    assert again.bandwidth_hz() == pytest.approx(model.bandwidth_hz())
    record = model.to_dict()
    del record["buffer"]
    with pytest.raises(ModelError):
        CoralRx.from_dict(record)
    record = model.to_dict()
    record["tia"]["q"] = "0.5"
    with pytest.raises(ModelError):
        CoralRx.from_dict(record)
