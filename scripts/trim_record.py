#!/usr/bin/env python3
"""HIPRIM trim record: the DAC's steps at tt and the model's trim codes against the trim bench's."""

import argparse
import datetime
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import fit  # noqa: E402
from model.hiprim_model import TRIM_TONE_MVPP  # noqa: E402
from scripts.record_figures import figures  # noqa: E402

BANDS = ("low", "high")
PROCESS_CORNERS = {"tt_test": "tt", "ss_test": "slow_cold", "ff_test": "fast_hot"}


def code_readings(spec):
    """Threshold at each code that the record read, in code order."""
    readings = {}
    for folder in (spec / "threshold").glob("tt_code_*"):
        code = int(folder.name.rsplit("_", 1)[1])
        found = dict(figures(folder))
        readings[code] = {band: found.get(f"{band}_mvpp") for band in BANDS}
    return dict(sorted(readings.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the trim record's folder, build/signoff/hiprim_trim_record")
    parser.add_argument("out", help="record to write")
    parser.add_argument("--command", required=True, help="the command that made the run, for the header")
    parser.add_argument("--found", help="a signoff run of signoff/hiprim_trim.toml whose trim bench found the codes")
    options = parser.parse_args()
    spec = pathlib.Path(options.folder) / "spec"
    lines = [f"# written by {options.command} on {datetime.date.today()}, drawn core extracted", ""]
    failed = []

    # Read the threshold at each code and the step per code between them
    readings = code_readings(spec)
    print(f"trim record: {len(readings)} code readings", flush=True)
    lines.append("Threshold at tt, 1.2 V, 27 C against the code (mV pp), and the mean step per code to the next code read")
    lines.append(f"{'code':>5}{'low':>9}{'high':>9}{'step_low':>10}{'step_high':>11}")
    codes = list(readings)
    for index, code in enumerate(codes):
        row = f"{code:>5}" + "".join(f"{readings[code][band]:>9.3f}" if readings[code][band] else f"{'none':>9}"
                                       for band in BANDS)
        if index + 1 < len(codes):
            following = codes[index + 1]
            for band, width in (("low", 10), ("high", 11)):
                here, there = readings[code][band], readings[following][band]
                if here and there:
                    step = (there - here) / (following - code)
                    row += f"{step:>{width}.3f}"
                    if step <= 0:
                        failed.append(f"step {code} to {following} ({band})")
                else:
                    row += f"{'none':>{width}}"
                    failed.append(f"code {code} or {following} ({band}) unread")
        lines.append(row)
    if len(codes) < 2:
        failed.append("fewer than two codes read")

    # Predict each process's trim codes from the model at its test condition
    lines += ["", f"Trim codes under {TRIM_TONE_MVPP} mV pp: model at each process's 27 C and 1.2 V, and the trim bench"]
    found_folder = pathlib.Path(options.found) / "spec" / "trim" if options.found else None
    lines.append(f"{'condition':<10}{'corner':<11}{'model_low':>10}{'model_high':>11}{'step_low':>10}{'step_high':>11}"
                 f"{'found_low':>10}{'found_high':>11}")
    for condition, corner in PROCESS_CORNERS.items():
        try:
            _, bands = fit.read_parameters(str(spec / "model" / condition / "parameters.json"))
        except fit.ParameterError as error:
            lines.append(f"{condition}: {error}")
            failed.append(f"model {condition}")
            continue
        predicted = {band: bands[band].trim_code(TRIM_TONE_MVPP) for band in BANDS}
        steps = {band: bands[band].step_mvpp(predicted[band]) for band in BANDS}
        found = dict(figures(found_folder / corner)) if found_folder else {}
        row = f"{condition:<10}{corner:<11}{predicted['low']:>10}{predicted['high']:>11}"
        row += f"{steps['low']:>10.3f}{steps['high']:>11.3f}"
        for band, width in (("low", 10), ("high", 11)):
            value = found.get(f"code_{band}")
            row += f"{value:>{width}.0f}" if value is not None else f"{'none':>{width}}"
        lines.append(row)
    if not found_folder:
        lines.append("No trim bench run was given (--found), so the found codes are not listed.")
    elif not found_folder.is_dir():
        lines.append(f"{found_folder} does not exist, so the found codes are not listed.")

    lines += ["", "Unread codes, steps that do not rise or models that did not fit: " + (", ".join(failed) or "none")]
    pathlib.Path(options.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
