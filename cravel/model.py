"""Behavioural model of the driver: two memoryless stages, the band's response and the output noise.

An envelope x (sqrt(W), so |x|^2 is the available input power) passes through

    v = G1(|x|) x          driver block, read at PIN after the interstage (volts)
    y = G2(|v|) v          power block, delivered into 50 ohm (sqrt(W))
    Y(f) = H(f) Y(f)       the whole driver's S21(f) / S21(60 GHz)
    y = y + n              output noise of density N0 over the simulated band

Each stage's gain is complex: its magnitude in dB and its phase are interpolated against the input
amplitude in dB between the levels of its block run (AM-AM and AM-PM).
"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import measure

FREQUENCY = 60e9
LOAD = 50.0
STAGES = ("driver", "power")


class ModelError(ValueError):
    pass


def _finite(name, values, dtype=float):
    try:
        values = np.asarray(values, dtype)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds something that is not a number") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} is not a list of finite numbers")
    return values


class Stage:
    """Memoryless complex gain of the input amplitude, from the levels of one block run.

    Below the lowest level the lowest level's gain holds. Above the highest level the output
    amplitude and phase of the highest level hold, so the stage limits there.
    """

    def __init__(self, amplitude, gain):
        amplitude = _finite("a stage's input amplitudes", amplitude)
        gain = _finite("a stage's gains", gain, complex)
        if amplitude.size < 2 or amplitude.size != gain.size:
            raise ModelError(f"a stage needs two levels or more, each with a gain ({amplitude.size} and {gain.size})")
        if np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
            raise ModelError("a stage's input amplitudes must be positive and rising")
        if np.any(gain == 0):
            raise ModelError("a stage's gain is zero at some level")
        self.amplitude = amplitude
        self.gain = gain
        level = 20 * np.log10(amplitude)
        self._low, self._high = level[0], level[-1]
        self._magnitude = PchipInterpolator(level, 20 * np.log10(np.abs(gain)))
        self._phase = PchipInterpolator(level, np.unwrap(np.angle(gain)))

    def gain_of(self, amplitude):
        amplitude = np.abs(np.asarray(amplitude, float))
        level = 20 * np.log10(np.maximum(amplitude, 1e-30))
        inside = np.clip(level, self._low, self._high)
        gain = 10 ** (self._magnitude(inside) / 20) * np.exp(1j * self._phase(inside))
        above = level > self._high
        return np.where(above, gain * 10 ** ((self._high - level) / 20), gain)

    def __call__(self, x):
        return self.gain_of(np.abs(x)) * x

    def drop_db(self, amplitude):
        """Gain drop in dB at an input amplitude from the small-signal gain, that of the lowest level."""
        return float(20 * np.log10(abs(self.gain[0]) / abs(self.gain_of(amplitude))))


class Model:
    def __init__(self, driver, power, offset, response, noise_density):
        self.driver = driver
        self.power = power
        self.offset = _finite("the response's frequency offsets", offset)
        response = _finite("the response", response, complex)
        if self.offset.size < 3 or self.offset.size != response.size or np.any(np.diff(self.offset) <= 0):
            raise ModelError("the response needs three or more rising frequency offsets, each with a value")
        if not self.offset[0] < 0 < self.offset[-1]:
            raise ModelError("the response's offsets do not span the carrier")
        carrier = np.interp(0.0, self.offset, response.real) + 1j * np.interp(0.0, self.offset, response.imag)
        if abs(carrier) == 0:
            raise ModelError("the response is zero at the carrier")
        self.response = response / carrier
        if not (math.isfinite(noise_density) and noise_density >= 0):
            raise ModelError(f"noise density {noise_density} W/Hz is not a finite non-negative number")
        self.noise_density = noise_density

    def compress(self, x):
        return self.power(self.driver(x))

    def filter(self, y, sample_rate):
        """The band's response applied to the envelope, by zero-padded FFT so that nothing wraps."""
        size = 1 << int(math.ceil(math.log2(2 * y.size)))
        offset = np.fft.fftfreq(size, 1 / sample_rate)
        if offset.min() < self.offset[0] or offset.max() > self.offset[-1]:
            raise ModelError(f"the envelope spans +-{sample_rate / 2e9:g} GHz, wider than the response "
                             f"({self.offset[0] / 1e9:g} to {self.offset[-1] / 1e9:g} GHz)")
        magnitude = np.interp(offset, self.offset, np.abs(self.response))
        phase = np.interp(offset, self.offset, np.unwrap(np.angle(self.response)))
        spectrum = np.fft.fft(y, size) * magnitude * np.exp(1j * phase)
        return np.fft.ifft(spectrum)[:y.size]

    def noise(self, size, sample_rate, rng):
        """Complex white noise of density N0 over the simulated band: power N0 fs."""
        sigma = math.sqrt(self.noise_density * sample_rate / 2)
        return sigma * (rng.standard_normal(size) + 1j * rng.standard_normal(size))

    def amplify(self, x, sample_rate, rng):
        x = np.asarray(x, complex)
        return self.filter(self.compress(x), sample_rate) + self.noise(x.size, sample_rate, rng)

    def gain_db(self, available_dbm):
        """Gain of a 60 GHz tone of available power in dBm, and its phase in degrees."""
        x = np.sqrt(1e-3 * 10 ** (np.asarray(available_dbm, float) / 10))
        gain = self.compress(x) / x
        return 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))

    def curve(self, step=0.05):
        """Available input, output power, gain and phase change over the levels of the block runs."""
        low = 10 * np.log10(self.driver.amplitude[0] ** 2 / 1e-3)
        high = 10 * np.log10(self.driver.amplitude[-1] ** 2 / 1e-3)
        inputs = np.arange(low, high + step / 2, step)
        gain, phase = self.gain_db(inputs)
        return inputs, inputs + gain, gain, phase - phase[0]

    def op1db_dbm(self):
        inputs, outputs, gain, _ = self.curve()
        try:
            return measure.output_1db(outputs, gain, gain[0])
        except measure.MeasureError as error:
            raise ModelError(f"the model's OP1dB: {error}") from None

    def compression_shares(self, available_dbm):
        """Gain drop of each stage in dB from its small-signal gain, at one available input.

            driver share = 20 log|G1(0)| - 20 log|G1(|x|)|
            power share  = 20 log|G2(0)| - 20 log|G2(|v|)|,  v = G1(|x|) x
        """
        x = math.sqrt(1e-3 * 10 ** (available_dbm / 10))
        v = self.driver(x)
        return self.driver.drop_db(x), self.power.drop_db(abs(v))

    def shares_at_op1db(self):
        return self.compression_shares(self.input_for_output(self.op1db_dbm()))

    def input_for_output(self, output_dbm):
        """Available input in dBm at which the tone's output first reaches output_dbm."""
        inputs, outputs, _, _ = self.curve(0.01)
        try:
            return measure.first_crossing(inputs, outputs, output_dbm)
        except measure.MeasureError as error:
            raise ModelError(f"the model's output: {error}") from None


def _stage_fields(stage):
    return {"input": stage.amplitude.tolist(),
            "gain_re": stage.gain.real.tolist(),
            "gain_im": stage.gain.imag.tolist()}


def save(path, model, about):
    data = {"about": about, "frequency_hz": FREQUENCY, "load_ohm": LOAD,
            "driver": {"unit": "input sqrt(W) available, output V at PIN", **_stage_fields(model.driver)},
            "power": {"unit": "input V at PIN, output sqrt(W) into the load", **_stage_fields(model.power)},
            "response": {"offset_hz": model.offset.tolist(),
                         "re": model.response.real.tolist(), "im": model.response.imag.tolist()},
            "noise_density_w_hz": model.noise_density}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    """The model from a parameter file; a missing, garbled or incomplete file raises ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        stages = []
        for name in STAGES:
            fields = data[name]
            gain = np.asarray(fields["gain_re"], float) + 1j * np.asarray(fields["gain_im"], float)
            stages.append(Stage(fields["input"], gain))
        response = data["response"]
        value = np.asarray(response["re"], float) + 1j * np.asarray(response["im"], float)
        model = Model(*stages, response["offset_hz"], value, float(data["noise_density_w_hz"]))
    except (KeyError, TypeError) as error:
        raise ModelError(f"{path}: no field {error}") from None
    except (ValueError, ModelError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.get("frequency_hz") != FREQUENCY:
        raise ModelError(f"{path}: made at {data.get('frequency_hz')} Hz, not {FREQUENCY:g} Hz")
    return model
