import json
import math

import numpy as np
import pytest

from model import la_sensitivity, sensitivity
from model.coral_la import HighPass, Limiter, PostAmplifier, Receiver, Stage
from model.coral_rx import Buffer, CoralRx, Equalizer, InputNoise, ModelError, OffsetLoop, Tia

Q_1E12 = 7.0345
BAND_HZ = 100e9 - 1e3
BITS = 1 << 14


def receiver(tia=None, stages=None, fe_white=1e-24, la_white=1e-30, amplitude=0.25,
             offset_sigma=5e-3):
    front_end = CoralRx(tia=tia or Tia(3e3, 1e13, 0.5),
                        equalizer=Equalizer.from_poles(1.0, 1e13, 1e13, 1e13),
                        buffer=Buffer(1.0, 1e13), loop=OffsetLoop(1.0),
                        noise=InputNoise(fe_white, 0.0, 0.0), offset_sigma_v=1.6e-3)
    post_amplifier = PostAmplifier(coupling=HighPass(1.0, 1.0),
                                   stages=stages or [Stage(10.0, 1e13)],
                                   loop=HighPass(1.0, 1.0), limiter=Limiter(amplitude, 158.0),
                                   noise=InputNoise(la_white, 0.0, 0.0),
                                   offset_sigma_v=offset_sigma)
    return Receiver(front_end, post_amplifier)


# KNOWN ANSWERS

@pytest.mark.parametrize("fe_white, la_white", [(1e-24, 1e-30), (1e-30, 9e-18), (1e-24, 9e-18)])
def test_flat_receiver_against_the_closed_form(fe_white, la_white):
    # Zt 3 kOhm, so 9e-18 V^2/Hz at inp/inn stands for 1e-24 A^2/Hz at iin
    result = la_sensitivity.estimate(receiver(fe_white=fe_white, la_white=la_white), BITS)
    sigma_a = math.sqrt((fe_white + la_white / 3e3 ** 2) * BAND_HZ)
    assert result["input_sigma_na"] == pytest.approx(sigma_a * 1e9, rel=1e-3)
    assert result["oma_ua"] == pytest.approx(2 * Q_1E12 * sigma_a * 1e6, rel=5e-3)


@pytest.mark.parametrize("amplitude, offset_sigma", [(0.25, 5e-3), (0.25, 10e-3), (0.02, 5e-3)])
def test_residual_offset_moves_the_threshold_through_the_limiter(amplitude, offset_sigma):
    # The coupling removes the record's mean, so with a share p of ones the ones sit at
    # (1 - p) OMA Zt G and the zeros at -p OMA Zt G. The side that the threshold moves toward
    # sets the rate alone.
    model = receiver(amplitude=amplitude, offset_sigma=offset_sigma)
    result = la_sensitivity.estimate(model, BITS)
    threshold = amplitude * math.atanh(3 * offset_sigma / amplitude)
    sigma_v = math.sqrt(1e-24 * BAND_HZ) * 3e4
    ones = float(np.mean(sensitivity.prbs31(BITS, sensitivity.RECORD_SEED)))
    expected = max((threshold + sensitivity.q_for(1e-12 / ones) * sigma_v) / (1 - ones),
                   (threshold + sensitivity.q_for(1e-12 / (1 - ones)) * sigma_v) / ones) / 3e4
    assert result["threshold_mv"] == pytest.approx(threshold * 1e3, rel=1e-9)
    assert result["oma_offset_ua"] == pytest.approx(expected * 1e6, rel=1e-3)
    assert result["oma_offset_ua"] > result["oma_ua"]


def test_offset_beyond_the_limited_swing_fails():
    with pytest.raises(ModelError):
        la_sensitivity.estimate(receiver(amplitude=0.015, offset_sigma=5e-3), BITS)


def test_noiseless_limited_record():
    model = receiver(tia=Tia.from_poles(3e3, 1.2e9, 4e9),
                     stages=[Stage(3.3, 3e9, 0.63, 4.3e9), Stage(3.5, 3.8e9, 0.53, 4.2e9),
                             Stage(1.5, 4.6e9)])
    bits = sensitivity.prbs31(4096)
    linear = sensitivity.waveform(model, bits)
    centres = la_sensitivity.limited_output(model, 200e-6 * linear)[4::8]
    assert np.all((centres > 0) == (bits == 1))
    assert np.min(np.abs(centres)) > 0.99 * 0.25
    assert np.max(np.abs(centres)) <= 0.25


def test_post_amplifier_bandwidth_costs_sensitivity():
    wide = receiver(tia=Tia.from_poles(3e3, 1.2e9, 4e9), stages=[Stage(10.0, 8e9, 0.6)])
    narrow = receiver(tia=Tia.from_poles(3e3, 1.2e9, 4e9), stages=[Stage(10.0, 0.8e9, 0.6)])
    wide_result = la_sensitivity.estimate(wide, BITS)
    narrow_result = la_sensitivity.estimate(narrow, BITS)
    assert narrow_result["eye_pct"] < wide_result["eye_pct"]


def test_counted_errors_on_the_limited_record_agree_with_the_statistics():
    model = receiver(tia=Tia.from_poles(3e3, 1.2e9, 4e9), fe_white=1e-22, la_white=1e-16,
                     stages=[Stage(3.5, 4e9, 0.8), Stage(2.9, 4e9, 0.8)])
    result = la_sensitivity.estimate(model, 1 << 18)
    assert result["counted_ber_at_1e-3"] == pytest.approx(1e-3, rel=0.2)


# FILES

def write_parameters(folder, model):
    path = folder / "tt" / "spec" / "model" / "tt" / la_sensitivity.PARAMETERS_FILE
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"corner": "tt", "model": model.to_dict()}))
    return path


def test_table_of_a_written_run(tmp_path, capsys):
    write_parameters(tmp_path, receiver(stages=[Stage(10.0, 8e9, 0.6, 9e9), Stage(1.0, 1e13)]))
    assert la_sensitivity.main(["--runs", str(tmp_path), "--corners", "tt",
                                "--bits", str(BITS)]) == 0
    text = (tmp_path / "table.rst").read_text()
    assert "Receiver OMA" in text and "\ntt " in text
    assert "Error" not in capsys.readouterr().out


def test_missing_or_garbled_parameters_fail(tmp_path, capsys):
    assert la_sensitivity.main(["--runs", str(tmp_path), "--corners", "tt"]) == 1
    assert capsys.readouterr().out.startswith("Error:")
    path = write_parameters(tmp_path, receiver())
    path.write_text("{ not json")
    with pytest.raises(ModelError):
        la_sensitivity.load(path)
    record = receiver().to_dict()
    del record["post_amplifier"]
    path.write_text(json.dumps({"model": record}))
    with pytest.raises(ModelError):
        la_sensitivity.load(path)
    record = receiver().to_dict()
    record["post_amplifier"]["limiter"]["amplitude_v"] = 0
    path.write_text(json.dumps({"model": record}))
    with pytest.raises(ModelError):
        la_sensitivity.load(path)
    record = receiver(stages=[Stage(10.0, 8e9, 0.6, 9e9)]).to_dict()
    record["post_amplifier"]["stages"][0]["zero_hz"] = -9e9
    path.write_text(json.dumps({"model": record}))
    with pytest.raises(ModelError):
        la_sensitivity.load(path)
