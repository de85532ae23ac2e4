"""HIPRIM thresholds and false-flag odds from a parameter file."""

import argparse
import sys

from model import false_flag, fit
from model.fit import ParameterError

RECORDS = (("1 ms", 1e-3), ("1 s", 1.0), ("1 h", 3600.0))


def tone_cases(threshold_mvpp):
    return (("8 mV pp", 8.0), ("0.8 of the threshold", 0.8 * threshold_mvpp))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json written by the model bench")
    parser.add_argument("--sigma-low-mvpp", type=float, help="threshold mismatch sigma, 2 MHz range")
    parser.add_argument("--sigma-high-mvpp", type=float, help="threshold mismatch sigma, 20 MHz range")
    options = parser.parse_args(arguments)
    try:
        corner, bands = fit.read_parameters(options.parameters)
        results = {}
        for name, band in bands.items():
            centre = band.filter.f0_hz
            sigma_mv, f_rms = band.envelope_noise()
            results[name] = (band.threshold_mvpp(), band.release_mvpp(),
                             band.input_noise_uvrms(centre / 10, centre * 10), sigma_mv * 1e3, f_rms)
    except (ParameterError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    # Thresholds, noise and false-flag odds of one part
    print(f"# corner {corner}, parameters from {options.parameters}")
    sigmas = {"low": options.sigma_low_mvpp, "high": options.sigma_high_mvpp}
    for name, (threshold, release, noise_uv, sigma_mv, f_rms) in results.items():
        print(f"predicted_{name}_mvpp = {threshold:.4f}")
        print(f"release_{name}_mvpp = {release:.4f}")
        print(f"noise_{name}_uvrms = {noise_uv:.2f}")
        print(f"envelope_noise_{name}_uvrms = {sigma_mv * 1e3:.2f}")
        print(f"envelope_bandwidth_{name}_khz = {f_rms * 1e-3:.1f}")
        for label, tone in tone_cases(threshold):
            for record, seconds in RECORDS:
                probability = false_flag.set_probability(tone, threshold, sigma_mv, f_rms, seconds)
                print(f"# {name} range, {label} ({tone:.2f} mV pp), {record}: FLAG sets with probability {probability:.3g}")
            dwell = false_flag.mean_set_time(tone, release, sigma_mv, f_rms)
            print(f"# {name} range, {label}: once set, FLAG stays set for {dwell:.3g} s on average")
            if sigmas[name]:
                share = false_flag.share_below(tone, threshold, sigmas[name])
                print(f"# {name} range, {label}: share of parts whose set level lies below the tone {share:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
