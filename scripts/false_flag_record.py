#!/usr/bin/env python3
"""False-flag prediction beside the seeded transistor runs."""

import argparse
import csv
import datetime
import math
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench, false_flag, fit, predict  # noqa: E402
from model.fit import ParameterError  # noqa: E402

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
BLOCKS = ("hiprim_coupler", "hiprim_ota", "hiprim_bandpass", "hiprim_gain_stage", "hiprim_detector_pair",
          "hiprim_replica_tap", "hiprim_tap_mux", "hiprim_trim_select", "hiprim_comparator", "hiprim_bias")


def write_corner(folder):
    """Header and cells of the typical corner, schematic netlists."""
    models = os.path.join(os.environ["PDK_ROOT"], MODELS)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write("* tt\n")
        handle.write(f".lib {models}/cornerMOSlv.lib mos_tt\n")
        handle.write(f".lib {models}/cornerRES.lib res_typ\n")
        handle.write(f".lib {models}/cornerCAP.lib cap_typ\n")
        handle.write(".option method=gear reltol=1e-4 rshunt=1e12\n.temp 27\n.param vdd=1.2\n.param vmon=1.2\n")
        handle.write(f".include {os.path.join(ROOT, 'benches', 'trim_nominal.inc')}\n")
    cells = os.path.join(folder, "cells.spice")
    with open(cells, "w") as handle:
        for block in BLOCKS:
            with open(os.path.join(ROOT, "netlists", f"{block}.spice")) as source:
                handle.write(source.read())
    return header, cells


def fit_typical(folder):
    print(f"fitting the model at tt in {folder}", flush=True)
    os.makedirs(folder, exist_ok=True)
    header, cells = write_corner(folder)
    os.environ.update(SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=cells, SIGNOFF_TEMP="27")
    bench.prepare(folder)
    bench.block_simulations(folder)
    bands = {band: fit.fit_band(folder, band, 27.0, bench.STEP_S[band], bench.STEPS) for band in fit.BANDS}
    path = os.path.join(folder, "parameters.json")
    fit.write_parameters(path, bands, "tt")
    return path, bands


def pin_gain(f_hz):
    """Regulator source to pin: 0.5 ohm and 1 nH into 100 pF."""
    omega = 2 * math.pi * np.asarray(f_hz)
    return np.abs(1.0 / (1.0 - omega**2 * 1e-9 * 100e-12 + 1j * omega * 0.5 * 100e-12))


def agreement(counted, expected, runs):
    """Whether a count agrees with its expectation within two binomial sigma."""
    mean = expected / runs
    spread = math.sqrt(max(runs * mean * (1 - mean), 1e-12))
    return "agrees" if abs(counted - expected) <= 2 * spread + 0.5 else "disagrees"


def read_runs(path):
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such file; run scripts/false_flags.py first")
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ParameterError(f"{path}: no runs")
    return rows


def read_sigmas(path, corner="slow_cold"):
    """Threshold sigma of each range from a signoff run's row values."""
    sigmas = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                for band in ("low", "high"):
                    # The run writes the corner as "slow_cold, sigma of 30 samples"
                    if row.get("row") == f"threshold_sigma_{band}" and row.get("where", "").split(",")[0] == corner:
                        sigmas[band] = float(row["value"])
    except ValueError as error:
        raise ParameterError(f"{path}: {error}") from None
    missing = [f"threshold_sigma_{band}" for band in ("low", "high") if band not in sigmas]
    if missing:
        raise ParameterError(f"{path}: no {' or '.join(missing)} at {corner}")
    return sigmas


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "runs", "false_flags_runs.csv"))
    parser.add_argument("--output", default=os.path.join(ROOT, "runs", "false_flags.csv"))
    parser.add_argument("--prediction", default=os.path.join(ROOT, "runs", "false_flags_prediction.txt"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "false_flags", "model"))
    parser.add_argument("--sigmas", default=os.path.join(ROOT, "build", "signoff", "hiprim", "spec", "values.csv"),
                        help="row values of a signoff run with the threshold sigma rows at slow_cold")
    options = parser.parse_args()
    try:
        sigmas = read_sigmas(options.sigmas)
        print(f"false flags: sigmas {sigmas['low']} and {sigmas['high']} mV pp from {options.sigmas}", flush=True)
        rows = read_runs(options.runs)
        parameters, bands = fit_typical(options.folder)
    except (ParameterError, bench.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    high = bands["high"]

    # Predict each seeded run from its own reading, tone and injected noise
    groups = {}
    failed = 0
    for row in rows:
        if row["run"] != "ran":
            failed += 1
            continue
        density = float(row["density_nv"]) * 1e-9 * pin_gain(high.noise_frequency_hz)
        injected = replace(high, noise_density=density)
        sigma_v, f_rms = injected.envelope_noise()
        record_s = float(row["record_us"]) * 1e-6
        tone = float(row["tone_mvpp"])
        probability = false_flag.set_probability(tone, float(row["reading_mvpp"]), sigma_v * 1e3, f_rms, record_s)
        steady = false_flag.set_probability(tone, high.threshold_mvpp(), sigma_v * 1e3, f_rms, record_s)
        group = groups.setdefault(row["gap_mvpp"], {"runs": 0, "set": 0, "expected": 0.0, "steady": 0.0,
                                                    "record_us": row["record_us"], "sigma_uv": sigma_v * 1e6,
                                                    "f_rms_khz": f_rms * 1e-3})
        group["runs"] += 1
        group["set"] += int(row["set"])
        group["expected"] += probability
        group["steady"] += steady

    # Write the counts beside the prediction, agreeing or not
    command = " ".join(["python3", "scripts/false_flag_record.py"] + sys.argv[1:])
    with open(options.output, "w") as handle:
        handle.write(f"# written by make false-flags ({command}) on {datetime.date.today()}, tt, schematic netlists\n")
        handle.write("# prediction: model fitted at tt in build/false_flags/model, with the noise that the runs inject\n")
        handle.write(f"# set_predicted takes the part's set level as the ramp reading of the same run; "
                     f"set_predicted_at_model_level as the model's steady threshold, {high.threshold_mvpp():.3f} mV pp\n")
        handle.write("gap_mvpp,runs,set_counted,set_predicted,set_predicted_at_model_level,envelope_noise_uvrms,"
                     "envelope_bandwidth_khz,record_us,verdict_at_reading,verdict_at_model_level\n")
        for gap, group in sorted(groups.items(), key=lambda item: float(item[0])):
            verdicts = [agreement(group["set"], group[key], group["runs"]) for key in ("expected", "steady")]
            print(f"gap {gap} mV pp: {group['set']} of {group['runs']} set, {group['expected']:.2f} predicted "
                  f"from the ramp reading ({verdicts[0]}), {group['steady']:.2f} from the model's level ({verdicts[1]})")
            handle.write(f"{gap},{group['runs']},{group['set']},{group['expected']:.3f},{group['steady']:.3f},"
                         f"{group['sigma_uv']:.2f},{group['f_rms_khz']:.1f},{group['record_us']},{verdicts[0]},{verdicts[1]}\n")
        if failed:
            handle.write(f"# {failed} runs failed and are not counted; see runs/false_flags_runs.csv\n")

    # Predict long records with the part's own noise
    result = subprocess.run([sys.executable, "-m", "model.predict", parameters,
                             "--sigma-low-mvpp", str(sigmas["low"]),
                             "--sigma-high-mvpp", str(sigmas["high"])],
                            cwd=ROOT, capture_output=True, text=True)
    with open(options.prediction, "w") as handle:
        handle.write(f"# written by make false-flags (python3 -m model.predict {os.path.relpath(parameters, ROOT)} "
                     f"--sigma-low-mvpp {sigmas['low']} --sigma-high-mvpp {sigmas['high']}, the sigma rows at "
                     f"slow_cold in {os.path.relpath(options.sigmas, ROOT)}) "
                     f"on {datetime.date.today()}, tt, schematic netlists\n")
        handle.write(result.stdout)
    print(result.stdout)
    if result.returncode != 0:
        print(result.stderr, file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
