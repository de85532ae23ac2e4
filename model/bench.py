"""HIPRIM model bench: block simulations, fit, prediction and one transistor reading."""

import os
import subprocess
import sys

from model import fit
from model.fit import ParameterError
from model.ramp_reading import RecordError, read_threshold
from model.hiprim_model import TRIM_TONE_MVPP

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP_S = {"low": 6e-6, "high": 1.5e-6}
STEPS = 9
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(Exception):
    """An ngspice run that failed."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ParameterError(f"environment variable {name} is not set")
    return value


def prepare(folder):
    """Give the run folder the device libraries and the project's includes."""
    osdi = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.writelines(f"osdi {os.path.join(osdi, name)}\n" for name in OSDI)
    for name in ("benches", "netlists"):
        link = os.path.join(folder, name)
        if not os.path.islink(link):
            os.symlink(os.path.join(ROOT, name), link)


def simulate(folder, name, template, parameters="", header=None, settings=None):
    """Write a deck from a template behind the corner header and the cells, and run it.

    header replaces the corner's header, and settings become control variables
    set ahead of the template's own control blocks.
    """
    with open(os.path.join(ROOT, template)) as handle:
        title, *body = handle.readlines()
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(title)
        handle.write(f".include {header or environment('SIGNOFF_HEADER')}\n")
        handle.write(f".include {environment('SIGNOFF_NETLIST')}\n")
        if parameters:
            handle.write(f".param {parameters}\n")
        if settings:
            handle.write(".control\n")
            handle.writelines(f"set {key} = {value}\n" for key, value in settings.items())
            handle.write(".endc\n")
        handle.writelines(body)
    print(f"running {template} as {name}", file=sys.stderr, flush=True)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    with open(log) as handle:
        errors = [line.strip() for line in handle if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, {errors[:3]}")
    return log


def rename_outputs(folder, stems, band):
    for stem in stems:
        path = os.path.join(folder, stem)
        if not os.path.isfile(path):
            raise SimulationError(f"{stem}: not written")
        os.replace(path, f"{path}_{band}")


def block_simulations(folder):
    """Chain ac and noise, then each range's detector and comparator at its centre."""
    simulate(folder, "chain", "benches/model/chain.sp")
    for band in fit.BANDS:
        chain = fit.read_table(os.path.join(folder, f"chain_ac_{band}"), 8)
        centre = fit.fit_biquad(chain[:, 0], chain[:, 1] + 1j * chain[:, 2]).f0_hz
        range_v = 0 if band == "low" else 1
        simulate(folder, f"detector_{band}", "benches/model/detector.sp",
                 f"range_v={range_v} tone_hz={centre:.6g} step_s={STEP_S[band]:.6g}")
        rename_outputs(folder, ("detector_rest", "detector_iv_low", "detector_iv_high", "detector_conversion"), band)
        rest = fit.read_table(os.path.join(folder, f"detector_rest_{band}"), 9)
        simulate(folder, f"comparator_{band}", "benches/model/comparator.sp", f"inr_level={rest[0, 6]:.6g}")


def transistor_thresholds(folder):
    """One threshold reading of the whole macro, as the threshold bench makes it."""
    simulate(folder, "threshold", "benches/threshold.sp")
    readings = {}
    for band in fit.BANDS:
        reading = read_threshold(os.path.join(folder, f"ramp_{band}.txt"), os.path.join(folder, f"ramp_{band}.meta"))
        readings[band] = reading.threshold_mvpp
    return readings


def main():
    folder = environment("SIGNOFF_DIR")
    temp_c = float(environment("SIGNOFF_TEMP"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        prepare(folder)
        block_simulations(folder)
        bands = {band: fit.fit_band(folder, band, temp_c, STEP_S[band], STEPS) for band in fit.BANDS}
        fit.write_parameters(os.path.join(folder, "parameters.json"), bands, corner)
        _, bands = fit.read_parameters(os.path.join(folder, "parameters.json"))
        predicted = {band: bands[band].threshold_mvpp() for band in fit.BANDS}
        measured = transistor_thresholds(folder)
    except (ParameterError, SimulationError, RecordError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    # Report the parameters, the prediction and the comparison
    for band, model in bands.items():
        centre = model.filter.f0_hz
        print(f"centre_{band}_mhz = {centre * 1e-6:.4f}")
        print(f"q_{band} = {model.filter.q:.4f}")
        print(f"filter_gain_{band} = {model.filter.gain:.4f}")
        print(f"stage_gain_{band} = {abs(model.first.response(centre)):.4f}")
        print(f"second_stage_gain_{band} = {abs(model.second.response(centre)):.4f}")
        print(f"divider_{band} = {model.detector.divider:.4f}")
        print(f"slope_factor_{band} = {model.detector.device.n:.4f}")
        print(f"tap_offset_{band}_mv = {model.tap_offset_v * 1e3:.3f}")
        print(f"comparator_offset_{band}_mv = {model.comparator.offset_v * 1e3:.3f}")
        print(f"hysteresis_{band}_mv = {model.comparator.hysteresis_v * 1e3:.3f}")
        print(f"noise_{band}_uvrms = {model.input_noise_uvrms(centre / 10, centre * 10):.2f}")
        print(f"release_{band}_mvpp = {model.release_mvpp():.4f}")
        print(f"predicted_{band}_mvpp = {predicted[band]:.4f}")
        print(f"dac_unit_{band}_mv = {model.dac.unit_v * 1e3:.4f}")
        print(f"step_{band}_mvpp = {model.step_mvpp(model.dac.code):.4f}")
        print(f"trim_code_{band} = {model.trim_code(TRIM_TONE_MVPP)}")
        print(f"transistor_{band}_mvpp = {measured[band]:.4f}")
    error = max(abs(predicted[band] - measured[band]) for band in fit.BANDS)
    print(f"error_mvpp = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
