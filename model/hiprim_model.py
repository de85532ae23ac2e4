"""HIPRIM behavioural model."""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
THETA = np.linspace(0.0, 2.0 * math.pi, 720, endpoint=False)

# Trim at test: 18 mV pp plus half a step at the centre, at 27 C and 1.2 V
TRIM_TONE_MVPP = 18.18
CODE_NOMINAL = 10


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass
class Biquad:
    f0_hz: float
    q: float
    gain: float

    def response(self, f_hz):
        x = np.asarray(f_hz) / self.f0_hz
        return self.gain * (1j * x / self.q) / (1.0 - x * x + 1j * x / self.q)


@dataclass
class GainStage:
    gain: float
    f_high_pass_hz: float
    f_pole_hz: float

    def response(self, f_hz):
        f = np.asarray(f_hz)
        high_pass = (1j * f / self.f_high_pass_hz) / (1.0 + 1j * f / self.f_high_pass_hz)
        return self.gain * high_pass / (1.0 + 1j * f / self.f_pole_hz)


@dataclass
class Device:
    """Detector device in the EKV form, I = Is ln^2(1 + exp((V - Vt) / (2 n UT)))."""

    i_spec: float
    v_t: float
    n: float
    ut: float

    def current(self, v_gs):
        x = (np.asarray(v_gs) - self.v_t) / (2.0 * self.n * self.ut)
        return self.i_spec * np.logaddexp(0.0, x) ** 2

    def voltage(self, current):
        root = math.sqrt(current / self.i_spec)
        return self.v_t + 2.0 * self.n * self.ut * math.log(math.expm1(root))


@dataclass
class Detector:
    device: Device
    bias_a: float
    divider: float
    tau_s: float

    def mean_current(self, shift_v, amplitude_v):
        """Mean drain current over a cycle with the gate at rest - shift + A cos(theta)."""
        rest = self.device.voltage(self.bias_a)
        return float(np.mean(self.device.current(rest - shift_v + amplitude_v * np.cos(THETA))))

    def shift(self, input_v):
        """Fall of the drain for a tone of peak input_v at the detector input."""
        amplitude = self.divider * input_v
        low, high = 0.0, amplitude + 0.05
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.mean_current(middle, amplitude) > self.bias_a:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def input_for_shift(self, shift_v):
        """Peak tone at the detector input that lowers the drain by shift_v."""
        if shift_v <= 0.0:
            return 0.0
        low, high = 0.0, 0.05
        while self.shift(high) < shift_v:
            high *= 2.0
            if high > 10.0:
                raise ValueError(f"no input amplitude gives a shift of {shift_v * 1e3:.1f} mV")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.shift(middle) < shift_v:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


@dataclass
class Comparator:
    """Input difference, signal string top less replica tap, at which FLAG sets and clears."""

    gap_set_v: float
    gap_reset_v: float

    @property
    def offset_v(self):
        return 0.5 * (self.gap_set_v + self.gap_reset_v)

    @property
    def hysteresis_v(self):
        return self.gap_reset_v - self.gap_set_v


@dataclass
class Dac:
    """Replica string taps: the offset is the fixed part plus k Ib Ru."""

    fixed_v: float
    unit_v: float
    code: int
    top_code: int = 31

    def offset_v(self, code):
        return self.fixed_v + code * self.unit_v


@dataclass
class Band:
    filter: Biquad
    first: GainStage
    second: GainStage
    detector: Detector
    tap_offset_v: float
    comparator: Comparator
    noise_frequency_hz: np.ndarray
    noise_density: np.ndarray
    dac: Dac = None

    def chain_gain(self, f_hz):
        """Pin to detector input."""
        return self.filter.response(f_hz) * self.first.response(f_hz) * self.second.response(f_hz)

    def centre_gain(self):
        return abs(self.chain_gain(self.filter.f0_hz))

    def pin_mvpp_for_gap(self, gap_v):
        """Pin amplitude at the centre that brings the comparator input to gap_v."""
        input_v = self.detector.input_for_shift(self.tap_offset_v - gap_v)
        return 2e3 * input_v / self.centre_gain()

    def threshold_mvpp(self):
        return self.pin_mvpp_for_gap(self.comparator.gap_set_v)

    def release_mvpp(self):
        return self.pin_mvpp_for_gap(self.comparator.gap_reset_v)

    def at_code(self, code):
        """The same range with FLAG's tap at another code."""
        if self.dac is None:
            raise ValueError("the model has no DAC parameters")
        shift = self.dac.offset_v(code) - self.dac.offset_v(self.dac.code)
        return dataclasses.replace(self, tap_offset_v=self.tap_offset_v + shift)

    def step_mvpp(self, code):
        """Threshold change from code to code + 1."""
        return self.at_code(code + 1).threshold_mvpp() - self.at_code(code).threshold_mvpp()

    def trim_code(self, tone_mvpp):
        """Code found by stepping down from the top until the tone sets FLAG, 0 if none does."""
        for code in range(self.dac.top_code, -1, -1):
            if self.at_code(code).threshold_mvpp() <= tone_mvpp:
                return code
        return 0

    def input_noise_uvrms(self, f_low_hz, f_high_hz):
        """Noise at the detector input over the band, referred to the pin by the centre gain."""
        f = self.noise_frequency_hz
        inside = (f >= f_low_hz) & (f <= f_high_hz)
        output = self.noise_density[inside] * np.abs(self.chain_gain(f[inside]))
        return 1e6 * math.sqrt(np.trapezoid(output**2, f[inside])) / self.centre_gain()

    def envelope_noise(self):
        """Noise on the detected amplitude, pin-referred: rms and rms bandwidth.

        The in-phase part of the band-pass noise moves the amplitude. Its
        baseband spectrum folds both sidebands about the centre, shaped by the
        chain and by the envelope pole of the detector and its string-top filter.
        """
        f0 = self.filter.f0_hz
        offset = np.geomspace(f0 * 1e-5, f0 * 0.95, 4000)
        shaped = []
        for frequency in (f0 + offset, f0 - offset):
            density = np.interp(frequency, self.noise_frequency_hz, self.noise_density)
            relative = np.abs(self.chain_gain(frequency)) / self.centre_gain()
            shaped.append((density * relative) ** 2)
        envelope_pole = 1.0 / (2.0 * math.pi * self.detector.tau_s)
        spectrum = (shaped[0] + shaped[1]) / (1.0 + (offset / envelope_pole) ** 2)
        variance = np.trapezoid(spectrum, offset)
        f_rms = math.sqrt(np.trapezoid(offset**2 * spectrum, offset) / variance)
        return math.sqrt(variance), f_rms
