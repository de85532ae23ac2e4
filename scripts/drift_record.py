#!/usr/bin/env python3
"""HIPRIM threshold drift against each process's 27 C, 1.2 V value, and its shares."""

import argparse
import copy
import datetime
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import fit  # noqa: E402
from scripts.record_figures import figures  # noqa: E402

BANDS = ("low", "high")
PROCESSES = ("tt", "ss", "ff")
EXTREMES = ("cold_low", "cold_high", "hot_low", "hot_high")
RATIO_LIMITS = (0.88, 1.12)
PARTS = ("filter", "first", "second", "detector", "tap", "comparator")
PART_NAMES = {"filter": "filter centre gain", "first": "first gain stage", "second": "second gain stage",
              "detector": "detector conversion", "tap": "tap offset", "comparator": "comparator"}


def thresholds(spec, corner):
    found = dict(figures(spec / "threshold" / corner))
    return {band: found.get(f"{band}_mvpp") for band in BANDS}


def with_part(band, donor, part):
    """A copy of band with one part taken from donor."""
    mixed = copy.deepcopy(band)
    if part == "tap":
        mixed.tap_offset_v = donor.tap_offset_v
    else:
        setattr(mixed, part, copy.deepcopy(getattr(donor, part)))
    return mixed


def shares(nominal, extreme):
    """Each part's share of the model's drift, in percent of the threshold, by putting back its nominal value alone."""
    total = 100 * math.log(extreme.threshold_mvpp() / nominal.threshold_mvpp())
    result = {}
    for part in PARTS:
        restored = with_part(extreme, nominal, part).threshold_mvpp()
        result[part] = 100 * math.log(extreme.threshold_mvpp() / restored)
    return total, result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the drift run's folder, build/signoff/hiprim_drift_record")
    parser.add_argument("out", help="record to write")
    parser.add_argument("--command", required=True, help="the command that made the run, for the header")
    options = parser.parse_args()
    spec = pathlib.Path(options.folder) / "spec"
    lines = [f"# written by {options.command} on {datetime.date.today()}, drawn core extracted", ""]
    failed = []

    # Ratios of each extreme to its process's nominal threshold
    lines.append("Threshold (mV pp) and its ratio to the same process at 27 C and 1.2 V, limits 0.88 to 1.12")
    lines.append(f"{'corner':<14}{'low':>9}{'high':>9}{'ratio_low':>11}{'ratio_high':>12}  verdict")
    for process in PROCESSES:
        nominal = thresholds(spec, f"{process}_nominal")
        lines.append(f"{process + '_nominal':<14}" + "".join(
            f"{value:>9.3f}" if value else f"{'none':>9}" for value in nominal.values()))
        for extreme in EXTREMES:
            corner = f"{process}_{extreme}"
            reading = thresholds(spec, corner)
            ratios = {band: reading[band] / nominal[band] if reading[band] and nominal[band] else None for band in BANDS}
            verdict = "met"
            for band in BANDS:
                if ratios[band] is None:
                    verdict = "no reading"
                elif not RATIO_LIMITS[0] <= ratios[band] <= RATIO_LIMITS[1] and verdict == "met":
                    verdict = "missed"
            if verdict != "met":
                failed.append(corner)
            cells = "".join(f"{reading[band]:>9.3f}" if reading[band] else f"{'none':>9}" for band in BANDS)
            cells += "".join(f"{ratios[band]:>{width}.3f}" if ratios[band] else f"{'none':>{width}}"
                             for band, width in (("low", 11), ("high", 12)))
            lines.append(f"{corner:<{14}}{cells}  {verdict}")
            print(f"drift: {corner} {verdict}", flush=True)

    # Model parameters at tt and each part's share of the drift
    models = {}
    for corner in ("tt_cold_nominal", "tt_nominal", "tt_hot_nominal"):
        try:
            models[corner] = fit.read_parameters(str(spec / "model" / corner / "parameters.json"))[1]
        except fit.ParameterError as error:
            lines.append(f"model at {corner}: {error}")
            failed.append(f"model {corner}")
    if len(models) == 3:
        for band in BANDS:
            lines += ["", f"Model parameters, {band} range, tt and 1.2 V at -40, 27 and 125 C"]
            for label, value in (
                    ("filter centre gain", lambda b: b.filter.gain),
                    ("first gain stage", lambda b: b.first.gain),
                    ("second gain stage", lambda b: b.second.gain),
                    ("detector slope factor n", lambda b: b.detector.device.n),
                    ("detector divider", lambda b: b.detector.divider),
                    ("tap offset (mV)", lambda b: b.tap_offset_v * 1e3),
                    ("predicted threshold (mV pp)", lambda b: b.threshold_mvpp())):
                row = "".join(f"{value(models[corner][band]):>10.4g}" for corner in models)
                lines.append(f"  {label:<30}{row}")
            for corner in ("tt_cold_nominal", "tt_hot_nominal"):
                total, parts = shares(models["tt_nominal"][band], models[corner][band])
                lines.append(f"  drift at {corner} against tt_nominal, log percent: {total:+.1f}, of which")
                for part in PARTS:
                    lines.append(f"    {PART_NAMES[part]:<22}{parts[part]:>+7.1f}")
                lines.append(f"    {'sum of the parts':<22}{sum(parts.values()):>+7.1f}")

    lines += ["", "Corners outside 0.88 to 1.12 or without a reading: " + (", ".join(failed) or "none")]
    pathlib.Path(options.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
