import json
import math

import numpy as np
import pytest

from model import la_fit
from model.coral_la import (HighPass, Limiter, PostAmplifier, Receiver, Stage, bw_error_pct,
                            cutoff_hz)
from model.coral_rx import (Buffer, CoralRx, Equalizer, InputNoise, ModelError, OffsetLoop, Tia,
                            bandwidth_hz)

FREQUENCY = np.logspace(6, 10.5, 181)


def front_end(tia=None, corner_hz=1.0, white=1e-30):
    return CoralRx(tia=tia or Tia(3e3, 1e13, 0.5),
                   equalizer=Equalizer.from_poles(1.0, 1e13, 1e13, 1e13),
                   buffer=Buffer(1.0, 1e13), loop=OffsetLoop(corner_hz),
                   noise=InputNoise(white, 0.0, 0.0), offset_sigma_v=1.6e-3)


def post_amplifier(stages=None, coupling_hz=1.0, loop_hz=1.0, white=1e-18, sigma=5e-3):
    return PostAmplifier(coupling=HighPass(1.0, coupling_hz),
                         stages=stages or [Stage(10.0, 1e13)],
                         loop=HighPass(1.0, loop_hz), limiter=Limiter(0.25, 158.0),
                         noise=InputNoise(white, 0.0, 0.0), offset_sigma_v=sigma)


# EQUATIONS

def test_stage_responses_at_their_poles():
    assert abs(Stage(3.0, 2e9).response(2e9)) == pytest.approx(3 / math.sqrt(2), rel=1e-9)
    assert abs(Stage(3.0, 2e9, 1 / math.sqrt(2)).response(2e9)) == pytest.approx(
        3 / math.sqrt(2), rel=1e-9)
    # At w0 a pole pair leaves G Q, so a Q of 2 peaks there
    assert abs(Stage(3.0, 2e9, 2.0).response(2e9)) == pytest.approx(6.0, rel=1e-9)
    assert abs(Stage(3.0, 2e9, 0.5).response(1e3)) == pytest.approx(3.0, rel=1e-9)


def test_stage_zero_leads_in_the_left_half_plane():
    # At wz alone the zero gives G (1 + j), and with w0 = wz and Q = 1 the pair gives j
    alone = Stage(3.0, 1e15, zero_hz=2e9).response(2e9)
    assert abs(alone) == pytest.approx(3 * math.sqrt(2), rel=1e-9)
    assert np.angle(alone) == pytest.approx(math.pi / 4, abs=1e-5)
    paired = Stage(3.0, 2e9, 1.0, 2e9).response(2e9)
    assert paired == pytest.approx(3 - 3j, rel=1e-9)
    assert abs(Stage(3.0, 2e9, 0.6, 2.5e9).response(1e3)) == pytest.approx(3.0, rel=1e-9)
    # Far above w0 a zero and a pair fall as G w0^2 / (wz w)
    assert abs(Stage(3.0, 2e9, 0.6, 2.5e9).response(2e12)) == pytest.approx(
        3 * 2e9 ** 2 / (2.5e9 * 2e12), rel=2e-3)


def test_high_pass_at_its_corner():
    high_pass = HighPass(0.9, 160e3)
    assert abs(high_pass.response(160e3)) == pytest.approx(0.9 / math.sqrt(2), rel=1e-9)
    assert np.angle(high_pass.response(160e3)) == pytest.approx(math.pi / 4, rel=1e-9)
    assert abs(high_pass.response(1e9)) == pytest.approx(0.9, rel=1e-6)


def test_limiter_form():
    limiter = Limiter(0.25, 158.0)
    assert limiter.transfer(1e-6) == pytest.approx(158e-6, rel=1e-6)
    assert limiter.transfer(0.1) == pytest.approx(0.25, rel=1e-9)
    assert limiter.transfer(-0.1) == pytest.approx(-0.25, rel=1e-9)
    assert limiter.transfer(0.25 / 158) == pytest.approx(0.25 * math.tanh(1.0), rel=1e-12)
    assert limiter.limit(0.25) == pytest.approx(0.25 * math.tanh(1.0), rel=1e-12)
    assert limiter.swing_v() == pytest.approx(0.5)


@pytest.mark.parametrize("out", [0.02, -0.02, 0.2])
def test_limiter_level_inverts_the_limiter(out):
    limiter = Limiter(0.25, 158.0)
    assert limiter.limit(limiter.linear_level(out)) == pytest.approx(out, rel=1e-12)


def test_limiter_level_outside_the_swing_fails():
    with pytest.raises(ModelError):
        Limiter(0.25, 158.0).linear_level(0.25)


def test_receiver_is_the_product_of_both_parts():
    rx = front_end(tia=Tia.from_poles(3e3, 0.9e9, 2.5e9), corner_hz=70e3)
    la = post_amplifier([Stage(3.5, 4e9, 0.8), Stage(3.5, 4e9, 0.8)], 150e3, 50e3)
    receiver = Receiver(rx, la)
    for frequency in (1e5, 1e8, 1.3e9):
        assert receiver.response(frequency) == pytest.approx(
            rx.response(frequency) * la.response(frequency), rel=1e-12)
    assert receiver.midband_ohm() == pytest.approx(3e3 * 3.5 ** 2, rel=2e-3)


def test_bandwidth_of_four_equal_poles():
    # -3 dB of (1 + x^2)^-4 = 10^-0.3 at x = sqrt(10^0.075 - 1)
    stages = [Stage(3.5, 2e9) for _ in range(4)]
    receiver = Receiver(front_end(), post_amplifier(stages))
    expected = 2e9 * math.sqrt(10 ** 0.075 - 1)
    assert receiver.bandwidth_hz() == pytest.approx(expected, rel=5e-4)
    assert receiver.post_amplifier.bandwidth_hz() == pytest.approx(expected, rel=5e-4)


def test_cutoff_of_three_high_passes():
    # The front end's loop at 100 kHz, the coupling at 100 kHz and la_dcoc at 50 kHz
    receiver = Receiver(front_end(corner_hz=100e3), post_amplifier(coupling_hz=100e3,
                                                                   loop_hz=50e3))
    corner = receiver.cutoff_hz()
    product = 1.0
    for fc in (100e3, 100e3, 50e3):
        product *= corner / math.hypot(corner, fc) * math.hypot(10e6, fc) / 10e6
    assert product == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert corner == pytest.approx(168e3, abs=1e3)


def test_cutoff_needs_a_crossing():
    frequency = np.logspace(2, 8, 100)
    with pytest.raises(ModelError):
        cutoff_hz(frequency, np.ones_like(frequency))


@pytest.mark.parametrize("pole, expected", [(1e9, 0.0), (2e9, 50.0), (0.5e9, 100.0)])
def test_bw_error_against_a_curve(pole, expected):
    receiver = Receiver(front_end(), post_amplifier([Stage(10.0, 1e9)]))
    curve = 1 / (1 + 1j * FREQUENCY / pole)
    assert bw_error_pct(receiver, FREQUENCY, curve) == pytest.approx(expected, abs=0.1)


def test_receiver_noise_adds_the_post_amplifier_through_the_transimpedance():
    # 1 pA/rtHz at iin and 10 nV/rtHz at inp/inn behind 3 kOhm, both flat, 1 MHz to 1 GHz
    receiver = Receiver(front_end(white=1e-24), post_amplifier(white=1e-16))
    expected = math.sqrt((1e-24 + 1e-16 / 3e3 ** 2) * (1e9 - 1e6))
    assert receiver.input_noise_a() == pytest.approx(expected, rel=1e-3)
    assert receiver.post_amplifier.input_noise_v() == pytest.approx(
        math.sqrt(1e-16 * (1e9 - 1e6)), rel=1e-3)


def test_receiver_offset_is_the_post_amplifier_residual():
    assert Receiver(front_end(), post_amplifier(sigma=4e-3)).offset_sigma_v == 4e-3


def test_receiver_record_round_trip_and_incomplete_record():
    receiver = Receiver(front_end(tia=Tia(3e3, 1.1e9, 0.5)),
                        post_amplifier([Stage(3.5, 4e9, 0.8, 5e9), Stage(2.0, 6e9)]))
    again = Receiver.from_dict(json.loads(json.dumps(receiver.to_dict())))
    assert again.bandwidth_hz() == pytest.approx(receiver.bandwidth_hz())
    assert again.post_amplifier.stages[0].zero_hz == 5e9
    assert again.post_amplifier.stages[1].q is None
    assert again.post_amplifier.stages[1].zero_hz is None
    record = receiver.to_dict()
    del record["post_amplifier"]["limiter"]
    with pytest.raises(ModelError):
        Receiver.from_dict(record)
    record = receiver.to_dict()
    record["post_amplifier"]["stages"] = []
    with pytest.raises(ModelError):
        Receiver.from_dict(record)
    record = receiver.to_dict()
    record["post_amplifier"]["stages"][0]["q"] = -0.7
    with pytest.raises(ModelError):
        Receiver.from_dict(record)
    record = receiver.to_dict()
    record["post_amplifier"]["stages"][0]["zero_hz"] = "5e9"
    with pytest.raises(ModelError):
        Receiver.from_dict(record)
    with pytest.raises(ModelError):
        Receiver.from_dict({"front_end": record["front_end"]})


# FITS

@pytest.mark.parametrize("stage", [
    Stage(3.5, 4.2e9, 0.85),
    Stage(3.6, math.sqrt(3e9 * 12e9), math.sqrt(3e9 * 12e9) / 15e9),
    Stage(7.0, 4.2e9, 0.85),
])
def test_fit_recovers_a_stage_with_two_poles(stage):
    fitted = la_fit.fit_stage(FREQUENCY, stage.response(FREQUENCY))
    assert fitted.gain == pytest.approx(stage.gain, rel=0.01)
    assert fitted.natural_hz == pytest.approx(stage.natural_hz, rel=0.02)
    assert fitted.q == pytest.approx(stage.q, rel=0.02)


# la_stage at tt, at ss_cold's higher Q, and with the zero below the pair
@pytest.mark.parametrize("stage", [
    Stage(3.32, 2.5e9, 0.61, 2.8e9),
    Stage(4.4, 2.1e9, 0.78, 2.4e9),
    Stage(3.35, 3.7e9, 0.53, 1.9e9),
])
def test_fit_recovers_a_stage_with_a_zero(stage):
    fitted = la_fit.fit_stage(FREQUENCY, stage.response(FREQUENCY), zero=True)
    assert fitted.gain == pytest.approx(stage.gain, rel=0.01)
    assert fitted.natural_hz == pytest.approx(stage.natural_hz, rel=0.02)
    assert fitted.q == pytest.approx(stage.q, rel=0.02)
    assert fitted.zero_hz == pytest.approx(stage.zero_hz, rel=0.02)


def test_fit_tells_a_zero_twice_as_high():
    low = la_fit.fit_stage(FREQUENCY, Stage(3.32, 2.5e9, 0.61, 2.8e9).response(FREQUENCY),
                           zero=True)
    high = la_fit.fit_stage(FREQUENCY, Stage(3.32, 2.5e9, 0.61, 5.6e9).response(FREQUENCY),
                            zero=True)
    assert high.zero_hz / low.zero_hz == pytest.approx(2.0, rel=0.02)
    assert high.natural_hz == pytest.approx(low.natural_hz, rel=0.02)


def test_fit_refuses_a_zero_that_the_response_lacks():
    stage = Stage(3.32, 2.5e9, 0.61)
    s = 2j * np.pi * FREQUENCY
    right_half_plane = stage.response(FREQUENCY) * (1 - s / (2 * np.pi * 2.8e9))
    with pytest.raises(la_fit.FitError):
        la_fit.fit_stage(FREQUENCY, right_half_plane, zero=True)
    with pytest.raises(la_fit.FitError):
        la_fit.fit_stage(FREQUENCY, stage.response(FREQUENCY), zero=True)


@pytest.mark.parametrize("gain, pole", [(3.2, 3e9), (0.8, 6e9), (1.5, 4.6e9)])
def test_fit_recovers_a_stage_with_one_pole(gain, pole):
    fitted = la_fit.fit_stage(FREQUENCY, Stage(gain, pole).response(FREQUENCY), poles=1)
    assert fitted.q is None and fitted.zero_hz is None
    assert fitted.gain == pytest.approx(gain, rel=0.01)
    assert fitted.natural_hz == pytest.approx(pole, rel=0.02)


@pytest.mark.parametrize("gain, corner", [(0.95, 160e3), (1.0, 50e3), (1.0, 100e3)])
def test_fit_recovers_a_high_pass(gain, corner):
    frequency = np.logspace(2, 8, 241)
    fitted = la_fit.fit_high_pass(frequency, HighPass(gain, corner).response(frequency))
    assert fitted.gain == pytest.approx(gain, rel=0.01)
    assert fitted.corner_hz == pytest.approx(corner, rel=0.02)


@pytest.mark.parametrize("amplitude, gain", [(0.25, 158.0), (0.4, 100.0), (0.125, 158.0)])
def test_fit_recovers_a_limiter(amplitude, gain):
    x = np.linspace(-0.02, 0.02, 2001)
    noise = np.random.default_rng(7).normal(0, 1e-3, x.size)
    fitted = la_fit.fit_limiter(x, Limiter(amplitude, gain).transfer(x) + noise)
    assert fitted.amplitude_v == pytest.approx(amplitude, rel=0.01)
    assert fitted.gain == pytest.approx(gain, rel=0.02)


def test_fit_recovers_a_limiter_swept_mostly_on_one_side():
    # Most samples sit on the upper level, as in the sweep at ss_cold, so the median of the
    # output lies there and not between the levels.
    x = np.concatenate([np.linspace(-0.02, 0, 200, endpoint=False), np.linspace(0, 0.02, 1800)])
    fitted = la_fit.fit_limiter(x, Limiter(0.3, 426.0).transfer(x))
    assert fitted.amplitude_v == pytest.approx(0.3, rel=0.01)
    assert fitted.gain == pytest.approx(426.0, rel=0.02)


def test_fit_recovers_the_post_amplifier_noise():
    noise = InputNoise(4e-17, 0.0, 2e-37)
    frequency = np.logspace(6, 9.7, 149)
    fitted = la_fit.fit_noise(frequency, noise.density(frequency), la_fit.NOISE_BAND_HZ)
    assert fitted.white == pytest.approx(4e-17, rel=0.01)
    assert fitted.rising == pytest.approx(2e-37, rel=0.01)


def test_fit_refuses_garbled_data():
    response = Stage(3.5, 4e9, 0.8).response(FREQUENCY)
    broken = response.copy()
    broken[50] = np.nan
    with pytest.raises(la_fit.FitError):
        la_fit.fit_stage(FREQUENCY, broken)
    with pytest.raises(la_fit.FitError):
        la_fit.fit_stage(FREQUENCY[:5], response[:5])
    with pytest.raises(la_fit.FitError):
        la_fit.fit_stage(FREQUENCY, -response)
    with pytest.raises(la_fit.FitError):
        la_fit.fit_stage(FREQUENCY, response, poles=3)
    with pytest.raises(la_fit.FitError):
        la_fit.fit_high_pass(FREQUENCY, response)


def test_fit_refuses_a_garbled_stage_with_a_zero():
    response = Stage(3.32, 2.5e9, 0.61, 2.8e9).response(FREQUENCY)
    noisy = response * np.exp(np.random.default_rng(5).normal(0, 0.3, FREQUENCY.size))
    with pytest.raises(la_fit.FitError):
        la_fit.fit_stage(FREQUENCY, noisy, zero=True)
    with pytest.raises(la_fit.FitError):
        la_fit.fit_stage(FREQUENCY, np.conj(response), zero=True)
    with pytest.raises(la_fit.FitError):
        la_fit.fit_stage(FREQUENCY, np.where(FREQUENCY > 1e9, 0, response), zero=True)


def test_fit_limiter_refuses_garbled_curves():
    x = np.linspace(-0.02, 0.02, 401)
    out = Limiter(0.25, 158.0).transfer(x)
    with pytest.raises(la_fit.FitError):
        la_fit.fit_limiter(x, -out)
    with pytest.raises(la_fit.FitError):
        la_fit.fit_limiter(x[:4], out[:4])
    with pytest.raises(la_fit.FitError):
        la_fit.fit_limiter(x, np.where(x > 0.01, np.nan, out))
    with pytest.raises(la_fit.FitError):
        la_fit.fit_limiter(x[x > 0], out[x > 0])
    with pytest.raises(la_fit.FitError):
        la_fit.fit_limiter(x, np.zeros_like(x))
    with pytest.raises(la_fit.FitError):
        la_fit.fit_limiter(x, out[:-1])
