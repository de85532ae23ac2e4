"""Behavioural model: biquad, detector conversion, false-flag odds and parameter files."""

import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from model import false_flag, fit, predict
from model.fit import ParameterError
from model.hiprim_model import Biquad, Detector, Device, thermal_voltage

UT = thermal_voltage(27.0)


def test_biquad_centre_gain_and_bandwidth():
    print("checking the biquad's centre gain and -3 dB points")
    filter = Biquad(2e6, 2.5, 4.0)
    assert filter.response(2e6) == pytest.approx(4.0)
    half_width = 2e6 / (2 * 2.5)
    upper = math.sqrt(2e6**2 + half_width**2) + half_width
    lower = upper - 2e6 / 2.5
    assert abs(filter.response(upper)) == pytest.approx(4.0 / math.sqrt(2), rel=1e-9)
    assert abs(filter.response(lower)) == pytest.approx(4.0 / math.sqrt(2), rel=1e-9)


def test_biquad_fit_recovers_its_parameters():
    print("fitting a biquad to its own response")
    frequency = np.geomspace(2e5, 2e7, 301)
    fitted = fit.fit_biquad(frequency, Biquad(1.9e6, 2.3, 3.7).response(frequency))
    assert fitted.f0_hz == pytest.approx(1.9e6, rel=1e-6)
    assert fitted.q == pytest.approx(2.3, rel=1e-6)
    assert fitted.gain == pytest.approx(3.7, rel=1e-6)


def exponential_detector(n=1.3):
    # A specific current far above the bias keeps the EKV law exponential
    device = Device(i_spec=1e-2, v_t=0.4, n=n, ut=UT)
    return Detector(device, bias_a=1e-9, divider=1.0, tau_s=1e-6)


@pytest.mark.parametrize("ratio", [0.2, 1.0, 4.0, 10.0])
def test_exponential_conversion(ratio):
    print(f"checking the mean-current shift at A = {ratio} n UT")
    detector = exponential_detector()
    n_ut = detector.device.n * UT
    amplitude = ratio * n_ut
    expected = n_ut * math.log(float(np.i0(ratio)))
    assert detector.shift(amplitude) == pytest.approx(expected, rel=2e-3)
    assert detector.input_for_shift(expected) == pytest.approx(amplitude, rel=2e-3)


def test_exponential_conversion_limits():
    print("checking the small- and large-signal limits")
    detector = exponential_detector()
    n_ut = detector.device.n * UT
    small = 0.1 * n_ut
    assert detector.shift(small) == pytest.approx(small**2 / (4 * n_ut), rel=1e-2)
    large = 20 * n_ut
    assert detector.shift(large) == pytest.approx(large - n_ut * math.log(math.sqrt(2 * math.pi * 20)), rel=2e-3)


def synthetic_envelope(seed, records, samples, tone, sigma, f_rms, step_s):
    """Envelope of a tone plus narrow-band Gaussian noise of a known rms bandwidth."""
    generator = np.random.default_rng(seed)
    # A Gaussian kernel gives a Gaussian spectrum whose rms bandwidth is f_rms
    tau = 1.0 / (2 * math.sqrt(2) * math.pi * f_rms)
    offsets = np.arange(-6 * tau, 6 * tau + step_s, step_s)
    kernel = np.exp(-offsets**2 / (2 * tau**2))
    kernel /= math.sqrt(np.sum(kernel**2))
    parts = []
    for _ in range(2):
        white = generator.standard_normal((records, samples + kernel.size - 1))
        filtered = np.array([np.convolve(row, kernel, mode="valid") for row in white])
        parts.append(sigma * filtered)
    return np.hypot(tone + parts[0], parts[1])


def flag_trace(envelope, set_level, release_level):
    """FLAG of a comparator with hysteresis, record by record."""
    flag = np.zeros(envelope.shape, dtype=bool)
    state = np.zeros(envelope.shape[0], dtype=bool)
    for index in range(envelope.shape[1]):
        state = np.where(state, envelope[:, index] > release_level, envelope[:, index] > set_level)
        flag[:, index] = state
    return flag


def test_false_flag_probability_on_a_synthetic_envelope():
    print("counting set records on a synthetic envelope with a known gap and noise")
    sigma, f_rms, step_s = 1.0, 1e6, 1e-8
    tone, set_level, release_level = 3.0, 6.0, 5.0
    records, samples = 600, 4000
    envelope = synthetic_envelope(7, records, samples, tone, sigma, f_rms, step_s)
    flag = flag_trace(envelope, set_level, release_level)
    record_s = samples * step_s
    counted = np.mean(flag.any(axis=1))
    predicted = false_flag.set_probability(2 * tone, 2 * set_level, sigma, f_rms, record_s)
    spread = math.sqrt(predicted * (1 - predicted) / records)
    print(f"set in {counted:.3f} of the records, predicted {predicted:.3f}")
    assert 0.2 < predicted < 0.8
    assert abs(counted - predicted) < 4 * spread + 0.03


def test_hysteresis_keeps_flag_set():
    print("checking that FLAG stays set past the set level's crossings")
    envelope = synthetic_envelope(11, 50, 4000, 3.0, 1.0, 1e6, 1e-8)
    with_hysteresis = flag_trace(envelope, 5.0, 3.5)
    without = flag_trace(envelope, 5.0, 5.0)
    rises = lambda flag: np.count_nonzero(np.diff(flag.astype(int), axis=1) == 1)
    assert rises(with_hysteresis) < rises(without)

    # Rice density at the release level r = 3.5 with tone A = 3 and sigma 1, times sigma sqrt(2 pi) f_rms
    r, tone = 3.5, 3.0
    density = r * math.exp(-(r**2 + tone**2) / 2) * float(np.i0(r * tone))
    expected = 1 / (density * math.sqrt(2 * math.pi) * 1e6)
    assert expected == pytest.approx(1.03602e-6, rel=1e-5)
    assert false_flag.mean_set_time(6.0, 7.0, 1.0, 1e6) == pytest.approx(expected, rel=1e-9)


def test_share_below_is_the_normal_tail():
    assert false_flag.share_below(15.0, 15.0, 0.7) == pytest.approx(0.5)
    assert false_flag.share_below(15.0 - 0.7 * 3, 15.0, 0.7) == pytest.approx(0.0013499, rel=1e-3)


def good_parameters():
    frequency = np.geomspace(1e5, 4e8, 50).tolist()
    band = {
        "filter": {"f0_hz": 2e6, "q": 2.5, "gain": 4.0},
        "first": {"gain": 2.5, "f_high_pass_hz": 8e4, "f_pole_hz": 7e7},
        "second": {"gain": 2.6, "f_high_pass_hz": 8e4, "f_pole_hz": 1.5e8},
        "detector": {"device": {"i_spec": 1.4e-6, "v_t": 0.34, "n": 1.16, "ut": UT},
                     "bias_a": 1.07e-6, "divider": 0.8, "tau_s": 5e-7},
        "tap_offset_v": 0.080,
        "comparator": {"gap_set_v": -0.0084, "gap_reset_v": 0.0084},
        "noise": {"frequency_hz": frequency, "density": [5e-8] * len(frequency)},
    }
    return {"corner": "tt", "bands": {"low": band, "high": band}}


def test_good_parameter_file_predicts(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(good_parameters()))
    assert predict.main([str(path)]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if line.startswith(("predicted", "release"))]

    # The model's own figures for these parameters; the negative set gap puts the set level above the release
    assert figures == ["predicted_low_mvpp = 15.8788", "release_low_mvpp = 13.8483",
                       "predicted_high_mvpp = 15.8788", "release_high_mvpp = 13.8483"]


@pytest.mark.parametrize("content", [None, "", "{not json", '{"bands": {}}', "garbled"])
def test_missing_or_garbled_parameter_file_fails(tmp_path, capsys, content):
    path = tmp_path / "parameters.json"
    if content is not None:
        path.write_text(content)
    assert predict.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "error:" in captured.err
    assert "=" not in captured.out


def test_missing_parameter_is_named(tmp_path, capsys):
    tree = good_parameters()
    del tree["bands"]["high"]["detector"]["divider"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(tree))
    assert predict.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "detector.divider" in captured.err
    assert "=" not in captured.out


def test_non_numeric_parameter_fails(tmp_path):
    tree = good_parameters()
    tree["bands"]["low"]["tap_offset_v"] = "80 mV"
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(tree))
    with pytest.raises(ParameterError, match="tap_offset_v"):
        fit.read_parameters(str(path))


def test_model_bench_fails_when_a_simulation_fails(tmp_path):
    print("running the model bench against a header that does not exist")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing_cells.spice"), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    missing = tmp_path / "missing.spice"
    assert result.stderr == ("running benches/model/chain.sp as chain\n"
                             f"error: chain: ngspice exit 1, ['Error: Could not find include file {missing}', "
                             "'ERROR: fatal error in ngspice, exit(1)']\n")
    assert "=" not in result.stdout


# Fits that must refuse

def test_stalled_fit_is_refused():
    print("fitting a residual whose minimum lies at infinity")
    with pytest.raises(ParameterError) as error:
        fit.least_squares(lambda p: np.array([math.exp(-p[0])]), [0.0], "test fit", iterations=20)
    assert str(error.value) == "test fit stalled: still moving after 20 iterations"


def divider_case(divider):
    device = Device(1.4e-6, 0.34, 1.16, UT)
    amplitude = np.array([0.0, 0.02, 0.04, 0.08])
    detector = Detector(device, 1.07e-6, divider, 0.0)
    return device, amplitude, np.array([detector.shift(a) for a in amplitude])


def test_divider_inside_the_scan_is_recovered():
    device, amplitude, shift = divider_case(0.8)
    assert fit.fit_divider(device, 1.07e-6, amplitude, shift) == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("divider, edge", [(1.5, "1.20"), (0.2, "0.30")])
def test_divider_outside_the_scan_is_refused(divider, edge):
    print(f"fitting drain shifts made with a divider of {divider}")
    device, amplitude, shift = divider_case(divider)
    with pytest.raises(ParameterError) as error:
        fit.fit_divider(device, 1.07e-6, amplitude, shift)
    assert str(error.value) == f"divider left the scan range: best fit at {edge}, the edge of 0.30 to 1.20"
