"""HIPRIM trim bench: trim each range at 27 C and 1.2 V, then read it at the corner."""

import os
import re
import sys

from model import bench
from model.fit import ParameterError
from model.hiprim_model import TRIM_TONE_MVPP
from model.ramp_reading import RecordError, read_threshold

# Test condition of the trim
TRIM_TEMP_C = 27
TRIM_VDD = 1.2
CODE_TOP = 31

NOMINAL_HZ = {"low": 2e6, "high": 20e6}
SETTLE_S = {"low": 30e-6, "high": 5e-6}
DWELL_S = {"low": 5e-6, "high": 3e-6}
HIGH_START_ABOVE_LOW = 5

# Steady reading at the corner: 0.1 mV pp steps from under a quick ramp's reading
STEADY_STEP_MVPP = 0.1
STEADY_STEPS = 20
STEADY_FIRST = (0.90, 0.85)
STEADY_DWELL_S = {"low": 8e-6, "high": 2.5e-6}


def test_header(folder):
    """The corner's header with the temperature and supplies of the test condition."""
    with open(bench.environment("SIGNOFF_HEADER")) as handle:
        lines = handle.readlines()
    replaced = {"temp": 0, "vdd": 0, "vmon": 0}
    header = []
    for line in lines:
        if re.match(r"^\.temp\s", line, re.IGNORECASE):
            line = f".temp {TRIM_TEMP_C}\n"
            replaced["temp"] += 1
        for name in ("vdd", "vmon"):
            if re.match(rf"^\.param\s+{name}\s*=", line, re.IGNORECASE):
                line = f".param {name}={TRIM_VDD}\n"
                replaced[name] += 1
        header.append(line)
    missing = [name for name, count in replaced.items() if count != 1]
    if missing:
        raise ParameterError(f"corner header: expected one line each for {', '.join(missing)}")
    path = os.path.join(folder, "header_test.spice")
    with open(path, "w") as handle:
        handle.writelines(header)
    return path


def printed(log, name, keys):
    """The figures that a run echoed, refusing a run that left one out."""
    figures = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    missing = [key for key in keys if key not in figures]
    if missing:
        raise bench.SimulationError(f"{name}: {', '.join(missing)} not printed")
    return figures


def search(folder, header, band, code_start):
    """One search run; returns the code at which FLAG set and the run's figures."""
    settings = {
        "trim_nominal": f"{NOMINAL_HZ[band]:g}",
        "trim_tone_mvpp": f"{TRIM_TONE_MVPP:g}",
        "trim_code_start": str(code_start),
        "trim_settle_s": f"{SETTLE_S[band]:g}",
        "trim_dwell_s": f"{DWELL_S[band]:g}",
        "trim_range": "0" if band == "low" else "1",
    }
    name = f"trim_{band}_from_{code_start}"
    log = bench.simulate(folder, name, "benches/trim.sp", header=header, settings=settings)
    figures = printed(log, name, ("trim_code", "trim_tone_mvpp", "trim_centre_mhz"))
    return int(round(figures["trim_code"])), figures


def trim_band(folder, header, band, code_start):
    """Search from code_start, and again from the top if FLAG was already set there."""
    code, figures = search(folder, header, band, code_start)
    if code > code_start and code_start < CODE_TOP:
        print(f"{band} range: FLAG set at the first code {code_start}, searching again from {CODE_TOP}",
              file=sys.stderr, flush=True)
        code, figures = search(folder, header, band, CODE_TOP)
    if code > CODE_TOP:
        raise bench.SimulationError(f"{band} range: FLAG set already at code {CODE_TOP}")
    return code, figures


def ramp_thresholds(folder, codes):
    """Quick ramp readings at the corner with the trimmed codes, which read a few percent high."""
    parameters = f"trim_low={codes['low']} trim_high={codes['high']}"
    bench.simulate(folder, "ramp", "benches/trim_ramp.sp", parameters)
    readings = {}
    for band in ("low", "high"):
        reading = read_threshold(os.path.join(folder, f"ramp_{band}.txt"), os.path.join(folder, f"ramp_{band}.meta"))
        readings[band] = reading.threshold_mvpp
    return readings


def steady_threshold(folder, codes, band, ramp_mvpp):
    """Steady tones stepped up from under the ramp's reading, which reads a little high."""
    for fraction in STEADY_FIRST:
        first = fraction * ramp_mvpp
        settings = {
            "steady_nominal": f"{NOMINAL_HZ[band]:g}",
            "steady_code_low": str(codes["low"]),
            "steady_code_high": str(codes["high"]),
            "steady_first_mvpp": f"{first:.4f}",
            "steady_step_mvpp": f"{STEADY_STEP_MVPP:g}",
            "steady_last_step": str(STEADY_STEPS),
            "steady_settle_s": f"{SETTLE_S[band]:g}",
            "steady_dwell_s": f"{STEADY_DWELL_S[band]:g}",
            "steady_range": "0" if band == "low" else "1",
        }
        name = f"steady_{band}_from_{round(100 * fraction)}"
        log = bench.simulate(folder, name, "benches/steady_threshold.sp", settings=settings)
        figures = printed(log, name, ("steady_steps", "steady_mvpp"))
        if figures["steady_steps"] > 0:
            return figures["steady_mvpp"]
        print(f"{band} range: no set edge on the staircase from {first:.3f} mV pp", file=sys.stderr, flush=True)
    raise bench.SimulationError(f"{band} range: no staircase found the set edge")


def main():
    folder = bench.environment("SIGNOFF_DIR")
    try:
        bench.prepare(folder)
        header = test_header(folder)

        # Trim the 2 MHz range from the top, then the 20 MHz range from just above its code
        codes, searches = {}, {}
        codes["low"], searches["low"] = trim_band(folder, header, "low", CODE_TOP)
        start = min(CODE_TOP, codes["low"] + HIGH_START_ABOVE_LOW)
        codes["high"], searches["high"] = trim_band(folder, header, "high", start)

        # Read each range at the corner, first on a quick ramp and then on steady tones
        ramp = ramp_thresholds(folder, codes)
        trimmed = {band: steady_threshold(folder, codes, band, ramp[band]) for band in ("low", "high")}
    except (ParameterError, bench.SimulationError, RecordError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    for band in ("low", "high"):
        print(f"code_{band} = {codes[band]}")
        print(f"trimmed_{band}_mvpp = {trimmed[band]:.4f}")
        print(f"quick_ramp_{band}_mvpp = {ramp[band]:.4f}")
        print(f"test_tone_{band}_mvpp = {searches[band]['trim_tone_mvpp']:.4f}")
        print(f"test_centre_{band}_mhz = {searches[band]['trim_centre_mhz']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
