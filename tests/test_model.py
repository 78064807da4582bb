import json
import math

import numpy as np
import pytest

from cravel import measure, model

# a tanh stage: 20 dB of gain, 1 sqrt(W) of saturated output, phase falling 10 degrees at saturation
SATURATION = 1.0
GAIN = 10.0


def tanh_stage(points=61):
    amplitude = np.logspace(-4, 0, points)
    output = SATURATION * np.tanh(GAIN * amplitude / SATURATION)
    phase = -np.radians(10) * (output / SATURATION) ** 2
    return model.Stage(amplitude, output / amplitude * np.exp(1j * phase))


def unity_stage():
    return model.Stage([1e-4, 1.0], [1.0, 1.0])


def flat_response(delay=0.0):
    offset = np.linspace(-6e9, 6e9, 241)
    return offset, np.exp(-2j * np.pi * offset * delay)


def test_stage_interpolates_between_levels():
    stage = tanh_stage()
    x = 0.03 * np.exp(0.4j)
    expected = SATURATION * math.tanh(GAIN * 0.03 / SATURATION)
    assert abs(stage(x)) == pytest.approx(expected, rel=1e-3)
    assert np.angle(stage(x) / x) == pytest.approx(-np.radians(10) * (expected / SATURATION) ** 2, abs=1e-3)


def test_stage_limits_above_its_top_level():
    stage = tanh_stage()
    top = abs(stage(1.0))
    assert abs(stage(3.0)) == pytest.approx(top)
    assert abs(stage(1e-6)) == pytest.approx(GAIN * 1e-6, rel=1e-3)


def test_stage_refuses_bad_levels():
    with pytest.raises(model.ModelError):
        model.Stage([1.0], [2.0])
    with pytest.raises(model.ModelError):
        model.Stage([1.0, 0.5], [2.0, 2.0])
    with pytest.raises(model.ModelError):
        model.Stage([0.5, 1.0], [2.0, 0.0])
    with pytest.raises(model.ModelError):
        model.Stage([0.5, math.nan], [2.0, 2.0])


def test_op1db_of_a_tanh_stage():
    fitted = model.Model(unity_stage(), tanh_stage(401), *flat_response(), 0.0)
    # tanh(u)/u = 10^(-1/20) at u = 0.6125, so the output is tanh(0.6125) = 0.5459 sqrt(W)
    expected = measure.dbm(0.5459 ** 2)
    assert fitted.op1db_dbm() == pytest.approx(expected, abs=0.05)


def test_filter_delays_a_tone_and_noise_has_its_density():
    sample_rate = 10.56e9
    delay = 56e-12
    fitted = model.Model(unity_stage(), unity_stage(), *flat_response(delay), 1e-15)
    time = np.arange(4096) / sample_rate
    tone = 0.1 * np.exp(2j * np.pi * 100e6 * time)
    filtered = fitted.filter(tone, sample_rate)
    middle = slice(1000, 3000)
    turn = np.angle(np.mean(filtered[middle] / tone[middle]))
    assert turn == pytest.approx(-2 * np.pi * 100e6 * delay, abs=1e-3)
    noise = fitted.noise(200000, sample_rate, np.random.default_rng(3))
    assert np.mean(np.abs(noise) ** 2) == pytest.approx(1e-15 * sample_rate, rel=0.02)


def test_filter_refuses_a_band_wider_than_the_response():
    fitted = model.Model(unity_stage(), unity_stage(), *flat_response(), 0.0)
    with pytest.raises(model.ModelError):
        fitted.filter(np.ones(64, complex), 20e9)


def test_parameter_file_round_trip(tmp_path):
    fitted = model.Model(tanh_stage(), tanh_stage(), *flat_response(20e-12), 2e-18)
    model.save(tmp_path / "model.json", fitted, "test")
    again = model.load(tmp_path / "model.json")
    assert again.op1db_dbm() == pytest.approx(fitted.op1db_dbm())
    assert again.noise_density == 2e-18


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"driver": {"input": [1, 2')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(garbled)
    fitted = model.Model(tanh_stage(), tanh_stage(), *flat_response(), 0.0)
    model.save(tmp_path / "good.json", fitted, "test")
    data = json.loads((tmp_path / "good.json").read_text())
    del data["power"]["gain_im"]
    (tmp_path / "incomplete.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="gain_im"):
        model.load(tmp_path / "incomplete.json")
    data = json.loads((tmp_path / "good.json").read_text())
    data["driver"]["input"][3] = "x"
    (tmp_path / "text.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "text.json")


def flat_stage(gain, saturation, points=401):
    """tanh of the input with a flat phase: small-signal gain and saturated output amplitude."""
    amplitude = np.logspace(-5, 1, points)
    return model.Stage(amplitude, saturation * np.tanh(gain * amplitude / saturation) / amplitude)


def test_compression_shares_of_a_known_two_stage_case():
    fitted = model.Model(flat_stage(10.0, 1.0), flat_stage(1.0, 0.5), *flat_response(), 0.0)
    x = 0.05
    driver, power = fitted.compression_shares(measure.dbm(x ** 2))
    v = math.tanh(10 * x)
    assert driver == pytest.approx(-20 * math.log10(v / (10 * x)), abs=1e-3)
    assert power == pytest.approx(-20 * math.log10(0.5 * math.tanh(v / 0.5) / v), abs=1e-3)
    assert 0 < driver < power


def test_swapped_stages_give_swapped_shares():
    forward = model.Model(flat_stage(10.0, 1.0), unity_stage(), *flat_response(), 0.0).shares_at_op1db()
    backward = model.Model(unity_stage(), flat_stage(10.0, 1.0), *flat_response(), 0.0).shares_at_op1db()
    assert forward[0] == pytest.approx(1.0, abs=0.02)
    assert forward[1] == pytest.approx(0.0, abs=1e-9)
    assert backward == pytest.approx(forward[::-1], abs=1e-4)


def test_shares_add_to_1_db_at_op1db():
    fitted = model.Model(flat_stage(10.0, 1.0), flat_stage(2.0, 1.2), *flat_response(), 0.0)
    driver, power = fitted.shares_at_op1db()
    assert driver > 0.2 and power > 0.2
    assert driver + power == pytest.approx(1.0, abs=0.02)
