import json
import math

import numpy as np
import pytest

from model import sensitivity
from model.coral_rx import Buffer, CoralRx, Equalizer, InputNoise, ModelError, OffsetLoop, Tia

Q_1E12 = 7.0345


def model(tia, white=1e-22):
    return CoralRx(tia=tia, equalizer=Equalizer.from_poles(1.0, 1e13, 1e13, 1e13),
                   buffer=Buffer(1.0, 1e13), loop=OffsetLoop(1.0),
                   noise=InputNoise(white, 0.0, 0.0), offset_sigma_v=1e-3)


def reference_prbs31(count, seed):
    state = [(seed >> k) & 1 for k in range(31)]
    out = []
    for _ in range(count):
        bit = state[-31] ^ state[-28]
        state.append(bit)
        out.append(bit)
    return out


def test_prbs31_follows_its_recurrence():
    assert list(sensitivity.prbs31(500, 0x1234567)) == reference_prbs31(500, 0x1234567)
    bits = sensitivity.prbs31(1 << 16)
    assert abs(bits.mean() - 0.5) < 0.01
    with pytest.raises(ModelError):
        sensitivity.prbs31(10, 0)


def test_q_of_1e12():
    assert sensitivity.q_for(1e-12) == pytest.approx(Q_1E12, abs=1e-3)
    assert float(sensitivity.erfc(-1.0)) == pytest.approx(2 - math.erfc(1.0), rel=1e-6)
    assert float(sensitivity.erfc(6.0)) == pytest.approx(math.erfc(6.0), rel=1e-6)


def test_noise_only_isi_free_levels_against_the_closed_form():
    bits = sensitivity.prbs31(4096)
    sigma = 2e-4
    transimpedance = 3e3
    levels = np.where(bits == 1, 0.5, -0.5) * transimpedance
    oma = sensitivity.oma_for_ber(levels, bits, sigma)
    assert oma == pytest.approx(2 * Q_1E12 * sigma / transimpedance, rel=1e-3)


def test_noise_only_isi_free_model_against_the_closed_form():
    flat = model(Tia(3e3, 1e13, 0.5))
    result = sensitivity.estimate(flat, bits=1 << 14)
    sigma_a = math.sqrt(1e-22 * (100e9 - 1e3))
    assert result["input_sigma_na"] == pytest.approx(sigma_a * 1e9, rel=1e-3)
    assert result["oma_ua"] == pytest.approx(2 * Q_1E12 * sigma_a * 1e6, rel=5e-3)


def test_isi_costs_sensitivity():
    slow = model(Tia.from_poles(3e3, 0.5e9, 2e9))
    fast = model(Tia.from_poles(3e3, 2e9, 8e9))
    assert sensitivity.estimate(slow, bits=1 << 14)["eye_pct"] < sensitivity.estimate(
        fast, bits=1 << 14)["eye_pct"]


def test_worst_levels_rule_in_either_order():
    bits = np.array([1, 0, 1, 0] * 256)
    levels = np.where(bits == 1, 1.0, -1.0)
    weak = levels.copy()
    weak[0] = 0.5
    weak_zero = levels.copy()
    weak_zero[1] = -0.5
    assert sensitivity.oma_for_ber(weak, bits, 0.05) == pytest.approx(
        sensitivity.oma_for_ber(weak_zero, bits, 0.05), rel=1e-6)
    assert sensitivity.oma_for_ber(weak, bits, 0.05) > sensitivity.oma_for_ber(levels, bits, 0.05)


def test_threshold_shift_costs_amplitude_on_either_side():
    bits = np.array([1, 0] * 512)
    levels = np.where(bits == 1, 1.0, -1.0)
    centred = sensitivity.oma_for_ber(levels, bits, 0.01)
    assert sensitivity.oma_for_ber(levels, bits, 0.01, threshold=0.02) > centred
    assert sensitivity.oma_for_ber(levels, bits, 0.01, threshold=-0.02) > centred


def test_counted_errors_agree_with_the_statistics():
    result = sensitivity.estimate(model(Tia.from_poles(3e3, 1.2e9, 4e9)), bits=1 << 18)
    assert result["counted_ber_at_1e-3"] == pytest.approx(1e-3, rel=0.2)


def test_closed_eye_fails():
    bits = np.array([1, 0, 1, 0])
    with pytest.raises(ModelError):
        sensitivity.oma_for_ber(np.array([1.0, 0.2, 1.0, -1.0]), bits, 0.01)


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(ModelError):
        sensitivity.load(tmp_path / "model_parameters.json")
    path = tmp_path / "model_parameters.json"
    path.write_text("{ not json")
    with pytest.raises(ModelError):
        sensitivity.load(path)
    path.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(ModelError):
        sensitivity.load(path)
    record = model(Tia(3e3, 1e9, 0.5)).to_dict()
    record["noise"]["white"] = -1.0
    path.write_text(json.dumps({"model": record}))
    with pytest.raises(ModelError):
        sensitivity.load(path)
