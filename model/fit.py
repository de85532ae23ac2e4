"""HIPRIM model parameters from block simulations."""

import json
import math
import os
import re

import numpy as np

from model.hiprim_model import Band, Biquad, Comparator, Dac, Detector, Device, GainStage, thermal_voltage

BANDS = ("low", "high")
NOMINAL_HZ = {"low": 2e6, "high": 20e6}
DIVIDER_SCAN = (0.3, 1.2)


class ParameterError(Exception):
    """A simulation output or parameter file that the model cannot use."""


def read_table(path, columns):
    """Read a wrdata table with a header row, refusing anything short or non-numeric."""
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ParameterError(f"{path}: no data rows")
    header = lines[0]
    if len(header) != columns:
        raise ParameterError(f"{path}: header has {len(header)} columns, expected {columns}")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise ParameterError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ParameterError(f"{path}: rows do not match the header")
    return data


def read_measure(path, name):
    """Read 'name = value' from an ngspice log."""
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                return float(match.group(1))
    raise ParameterError(f"{path}: no value for {name}")


def least_squares(residual, start, name="fit", iterations=200):
    """Levenberg-Marquardt with a numerical Jacobian."""
    p = np.array(start, dtype=float)
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for k in range(p.size):
            step = 1e-6 * max(abs(p[k]), 1e-3)
            shifted = p.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = p + delta
            trial_r = residual(trial)
            trial_cost = float(trial_r @ trial_r) if np.all(np.isfinite(trial_r)) else math.inf
            if trial_cost < cost:
                p, r, cost = trial, trial_r, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                break
        if damping > 1e12 or np.all(np.abs(delta) <= 1e-10 * np.maximum(np.abs(p), 1e-3)):
            break
    else:
        raise ParameterError(f"{name} stalled: still moving after {iterations} iterations")
    if not np.all(np.isfinite(p)) or not math.isfinite(cost):
        raise ParameterError(f"{name} did not converge")
    return p


def complex_residual(model, f, data):
    def residual(p):
        error = model(p, f) / data - 1.0
        return np.concatenate([error.real, error.imag])
    return residual


def fit_biquad(f, response):
    """Centre, Q and centre gain over the octaves about the peak."""
    peak = int(np.argmax(np.abs(response)))
    window = (f > f[peak] / 3) & (f < f[peak] * 3)
    model = lambda p, x: Biquad(p[0] * 1e6, p[1], p[2]).response(x)
    start = [f[peak] * 1e-6, 2.5, abs(response[peak])]
    p = least_squares(complex_residual(model, f[window], response[window]), start, "biquad fit")
    return Biquad(p[0] * 1e6, p[1], p[2])


def fit_gain_stage(f, response, centre_hz):
    """Gain, input high-pass corner and output pole over the octaves about the centre."""
    window = (f > centre_hz / 3) & (f < centre_hz * 3)
    model = lambda p, x: GainStage(p[0], p[1] * 1e6, p[2] * 1e6).response(x)
    start = [abs(response[np.argmin(np.abs(f - centre_hz))]), 0.1, 300.0]
    p = least_squares(complex_residual(model, f[window], response[window]), start, "gain stage fit")
    return GainStage(p[0], p[1] * 1e6, p[2] * 1e6)


def fit_device(forced_a, bias_a, drain_v, ut):
    """EKV current law of the detector device from its drain-to-gate sweep."""
    current = forced_a + bias_a
    use = current > 0.02 * bias_a
    model = lambda p: np.log(Device(math.exp(p[0]), p[1], p[2], ut).current(drain_v[use])) - np.log(current[use])
    p = least_squares(model, [math.log(1e-6), float(np.interp(bias_a, current, drain_v)), 1.3], "device fit")
    if p[2] <= 0.5 or p[2] > 3.0:
        raise ParameterError(f"slope factor {p[2]:.3f} from the device sweep is not physical")
    return Device(math.exp(p[0]), p[1], p[2], ut)


def step_means(time, signal, step_s, tone_hz, steps):
    """Time-weighted mean of a signal over the last two tone periods of each step."""
    means = []
    for k in range(steps):
        inside = (time > (k + 1) * step_s - 2.0 / tone_hz) & (time <= (k + 1) * step_s)
        if np.count_nonzero(inside) < 10:
            raise ParameterError(f"step {k}: too few samples")
        t = time[inside]
        means.append(np.trapezoid(signal[inside], t) / (t[-1] - t[0]))
    return np.array(means)


def fit_divider(device, bias_a, amplitude, shift):
    """Share of the input tone reaching the gate, from the measured drain shifts."""
    detector = Detector(device, bias_a, 1.0, 0.0)
    use = amplitude > 0
    scan = np.linspace(DIVIDER_SCAN[0], DIVIDER_SCAN[1], 91)
    best = None
    for index, divider in enumerate(scan):
        detector.divider = divider
        error = sum((detector.shift(a) - s) ** 2 for a, s in zip(amplitude[use], shift[use]))
        if best is None or error < best[0]:
            best = (error, index)

    # Refuse a best value on the edge, where the true minimum may lie outside the scan
    if best[1] in (0, scan.size - 1):
        raise ParameterError(f"divider left the scan range: best fit at {scan[best[1]]:.2f}, "
                             f"the edge of {DIVIDER_SCAN[0]:.2f} to {DIVIDER_SCAN[1]:.2f}")
    low, high = scan[best[1]] - 0.01, scan[best[1]] + 0.01
    for _ in range(30):
        middle = [low + (high - low) / 3, high - (high - low) / 3]
        errors = []
        for divider in middle:
            detector.divider = divider
            errors.append(sum((detector.shift(a) - s) ** 2 for a, s in zip(amplitude[use], shift[use])))
        if errors[0] < errors[1]:
            high = middle[1]
        else:
            low = middle[0]
    return 0.5 * (low + high)


def fit_envelope_tau(time, drain, step_s, tone_hz, step_index):
    """Time constant of a detector node's period mean after an amplitude step."""
    period = 1.0 / tone_hz
    start = step_index * step_s
    grid = np.arange(start, start + step_s - period, period / 20)
    running = np.array([np.mean(np.interp(np.linspace(t, t + period, 40, endpoint=False), time, drain)) for t in grid])
    initial, final = running[0], running[-1]
    target = final + (initial - final) / math.e
    crossed = np.nonzero((running - target) * (initial - final) <= 0)[0]
    if crossed.size == 0 or initial == final:
        raise ParameterError("the drain did not settle after the amplitude step")
    return float(grid[crossed[0]] - start)


def fit_band(folder, band, temp_c, step_s, steps):
    """Parameters of one range from its simulation outputs in folder."""
    chain = read_table(os.path.join(folder, f"chain_ac_{band}"), 8)
    f = chain[:, 0]
    filter_response = chain[:, 1] + 1j * chain[:, 2]
    first_response = chain[:, 3] + 1j * chain[:, 4]
    second_response = chain[:, 5] + 1j * chain[:, 6]
    biquad = fit_biquad(f, filter_response)
    first = fit_gain_stage(f, first_response, biquad.f0_hz)
    second = fit_gain_stage(f, second_response, biquad.f0_hz)

    # Pin-referred noise density from the output noise and the measured chain
    noise = read_table(os.path.join(folder, f"chain_noise_{band}"), 2)
    if noise[0, 0] < f[0] * 0.999 or noise[-1, 0] > f[-1] * 1.001:
        raise ParameterError(f"chain_noise_{band}: frequencies reach outside chain_ac_{band}")
    chain_gain = np.abs(filter_response * first_response * second_response)
    density = noise[:, 1] / np.exp(np.interp(np.log(noise[:, 0]), np.log(f), np.log(chain_gain)))

    # Detector law, conversion and tap offset
    ut = thermal_voltage(temp_c)
    rest = read_table(os.path.join(folder, f"detector_rest_{band}"), 9)
    bias_a = rest[0, 1] * 1e-6
    tap_offset_v = rest[0, 2] * 1e-3
    sweep = np.vstack([read_table(os.path.join(folder, f"detector_iv_{part}_{band}"), 3) for part in ("low", "high")])
    device = fit_device(sweep[:, 0], bias_a, sweep[:, 2], ut)
    conversion = read_table(os.path.join(folder, f"detector_conversion_{band}"), 6)
    time, amplitude, drain = conversion[:, 0], conversion[:, 1], conversion[:, 2]
    tone_hz = read_measure(os.path.join(folder, f"detector_{band}.log"), "tone_hz")
    amplitudes = step_means(time, amplitude, step_s, tone_hz, steps)
    shifts = step_means(time, drain, step_s, tone_hz, steps)
    shifts = shifts[0] - shifts
    divider = fit_divider(device, bias_a, amplitudes, shifts)
    # Take the envelope pole at the signal string top, which the comparator sees
    tau_s = fit_envelope_tau(time, conversion[:, 4], step_s, tone_hz, 5)
    detector = Detector(device, bias_a, divider, tau_s)

    comparator_log = os.path.join(folder, f"comparator_{band}.log")
    comparator = Comparator(read_measure(comparator_log, "gap_set_mv") * 1e-3,
                            read_measure(comparator_log, "gap_reset_mv") * 1e-3)
    dac = Dac(rest[0, 7] * 1e-3, rest[0, 8] * 1e-3, int(round(read_measure(os.path.join(folder, f"detector_{band}.log"), "tap_code"))))
    return Band(biquad, first, second, detector, tap_offset_v, comparator, noise[:, 0], density, dac)


def band_to_dict(band):
    return {
        "filter": {"f0_hz": band.filter.f0_hz, "q": band.filter.q, "gain": band.filter.gain},
        "first": vars(band.first),
        "second": vars(band.second),
        "detector": {"device": vars(band.detector.device), "bias_a": band.detector.bias_a,
                     "divider": band.detector.divider, "tau_s": band.detector.tau_s},
        "tap_offset_v": band.tap_offset_v,
        "comparator": vars(band.comparator),
        "noise": {"frequency_hz": band.noise_frequency_hz.tolist(), "density": band.noise_density.tolist()},
        "dac": None if band.dac is None else vars(band.dac),
    }


def write_parameters(path, bands, corner):
    with open(path, "w") as handle:
        json.dump({"corner": corner, "bands": {name: band_to_dict(band) for name, band in bands.items()}}, handle, indent=1)


def number(tree, *keys):
    """Fetch a finite number from nested keys, naming the path when it is missing."""
    value = tree
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"parameter {'.'.join(keys)} is missing")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {'.'.join(keys)} is not a finite number: {value!r}")
    return float(value)


def read_parameters(path):
    """Bands from a parameter file, refusing a missing, garbled or incomplete one."""
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such parameter file")
    try:
        with open(path) as handle:
            tree = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(tree, dict) or not isinstance(tree.get("bands"), dict):
        raise ParameterError(f"{path}: no bands")
    bands = {}
    for name in BANDS:
        if name not in tree["bands"]:
            raise ParameterError(f"{path}: no {name} band")
        p = tree["bands"][name]
        device = Device(*(number(p, "detector", "device", key) for key in ("i_spec", "v_t", "n", "ut")))
        noise = p.get("noise", {})
        frequency = np.array(noise.get("frequency_hz", []), dtype=float)
        density = np.array(noise.get("density", []), dtype=float)
        if frequency.size < 10 or frequency.shape != density.shape or not np.all(np.isfinite(density)):
            raise ParameterError(f"{path}: {name} band noise is missing or garbled")
        dac = None
        if p.get("dac") is not None:
            dac = Dac(number(p, "dac", "fixed_v"), number(p, "dac", "unit_v"), int(number(p, "dac", "code")))
        bands[name] = Band(
            Biquad(*(number(p, "filter", key) for key in ("f0_hz", "q", "gain"))),
            GainStage(*(number(p, "first", key) for key in ("gain", "f_high_pass_hz", "f_pole_hz"))),
            GainStage(*(number(p, "second", key) for key in ("gain", "f_high_pass_hz", "f_pole_hz"))),
            Detector(device, *(number(p, "detector", key) for key in ("bias_a", "divider", "tau_s"))),
            number(p, "tap_offset_v"),
            Comparator(number(p, "comparator", "gap_set_v"), number(p, "comparator", "gap_reset_v")),
            frequency, density, dac)
    return tree.get("corner", "unknown"), bands
