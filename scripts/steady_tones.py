#!/usr/bin/env python3
"""HIPRIM steady tones at tt: around the threshold, beside an interferer, and on VDD."""

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import pathlib
import shutil
import subprocess
import sys

from record_figures import FIGURE

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
LEAVES = ("coupler", "ota", "bandpass", "gain_stage", "detector_pair", "replica_tap", "tap_mux", "trim_select", "comparator",
          "bias", "hold")


def header():
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2 vmon=1.2",
        ".include benches/ibias.inc",
        ".include benches/trim_nominal.inc",
    ]
    return "\n".join(lines) + "\n"


def prepare(bench, folder):
    """Write the run folder: header, deck and links to the benches and netlists."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS.parent / ".spiceinit", folder / ".spiceinit")
    for name in ("benches", "netlists"):
        link = folder / name
        if not link.exists():
            link.symlink_to(ROOT / name)

    if bench in STEADY:
        body = steady_deck(bench).splitlines()
    elif bench in TWO_TONE:
        body = two_tone_deck(bench).splitlines()
    else:
        body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    leaves = "".join(f".include netlists/hiprim_{leaf}.spice\n" for leaf in LEAVES)
    options = ".options method=gear reltol=1e-4 rshunt=1e12\n"
    (folder / "run.sp").write_text(body[0] + "\n" + header() + leaves + options + "\n".join(body[1:]) + "\n")


STEADY = {}
TWO_TONE = {}
INTERFERER_MVPP = 60
INTERFERER_RATIOS = (0.1, 10)
TWO_TONE_FACTORS = (0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00)
VDD_TONES_MVPP = (20, 40, 60, 80, 100, 150, 200)
TWO_TONE_WINDOW_S = 50e-6


def deck_head(band):
    """Fixture, macro and the ring that finds the centre, for one range."""
    range_value, nominal = (0, 2e6) if band == "low" else (1, 20e6)
    return f""".include benches/fixture.inc
.include netlists/hiprim.spice
.param range_v={range_value}
VRNG rsrc 0 PWL(0 {{range_v*vdd*op_on}} {{ramp_s}} {{range_v*vdd}})
.options klu
.save v(vdd) v(vmon) v(flag) v(xdut.ins) v(xdut.inr) v(xdut.topr) v(xdut.hold) v(xdut.v1) v(since) v(held)
.control
set num_threads=1
set nominal = {nominal}
set start_lead = 4e-6
.endc
.include benches/ring_centre.ctl
"""


def steady_deck(bench):
    """A flag deck holding one tone for 100 us at an amplitude set from a reading."""
    band, amplitude = STEADY[bench]
    return f"""* HIPRIM steady tone, {band} range, {amplitude:.3f} mV pp
{deck_head(band)}.control
set tone_hz = $centre
set tone_mvpp = {amplitude:.4f}
set window = 100e-6
set fail_value = -1
.endc
.include benches/tone.ctl
.control
echo "first_rise_us = $result_us"
echo "pin_mvpp = $pin_mvpp"
echo "asked_mvpp = {amplitude:.4f}"
.endc
.end
"""


def two_tone_deck(bench):
    """A flag deck holding a tone at the centre beside an interferer or a VDD tone."""
    band, tone, ratio, interferer, vdd_tone = TWO_TONE[bench]
    return f"""* HIPRIM two tones, {band} range
{deck_head(band)}.control
set tone_hz = $centre
set tone_mvpp = {tone:.4f}
let inter_hz = {ratio}*$centre
set inter_hz = $&inter_hz
set inter_mvpp = {interferer}
set vdd_tone_hz = $centre
set vdd_tone_mvpp = {vdd_tone}
set window = {TWO_TONE_WINDOW_S}
set fail_value = -1
.endc
.include benches/two_tone.ctl
.control
echo "first_rise_us = $result_us"
echo "pin_tone_mvpp = $pin_tone_mvpp"
echo "pin_inter_mvpp = $pin_inter_mvpp"
echo "vdd_tone_pp_mvpp = $vdd_tone_pp_mvpp"
.endc
.end
"""


def run(bench, top):
    folder = top / bench
    prepare(bench, folder)
    print(f"steady tones: {bench} running", flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=3600)
    log = result.stdout
    status = "ran" if result.returncode == 0 and "Error" not in log else "failed"
    if bench == "threshold" and status == "ran":
        post = subprocess.run([sys.executable, str(ROOT / "model/ramp_reading.py"), str(folder)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log += post.stdout
        if post.returncode != 0:
            status = "reading failed"
    (folder / "run.log").write_text(log)
    figures = [(match.group(1), float(match.group(2))) for match in map(FIGURE.match, log.splitlines()) if match]
    print(f"steady tones: {bench} {status}, {len(figures)} figures", flush=True)
    return bench, status, figures


def steady(arguments):
    """Read the threshold at tt, then hold tones 5 % above and below it for 100 us."""
    top = ROOT / "build/steady_tones"
    _, status, figures = run("threshold", top)
    readings = {name: value for name, value in figures if name in ("low_mvpp", "high_mvpp")}
    if status != "ran" or len(readings) != 2:
        print("steady tones: the threshold reading at tt failed, no steady tones run", file=sys.stderr)
        return 1
    for band in ("low", "high"):
        for factor in (0.95, 1.05):
            STEADY[f"steady_{band}_{factor}"] = (band, readings[f"{band}_mvpp"] * factor)
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda bench: run(bench, top), STEADY))

    failed = False
    out = ROOT / "runs/steady_tones.csv"
    with open(out, "w", newline="") as handle:
        handle.write(f"# written by make steady-tones (python3 scripts/steady_tones.py) on {datetime.date.today()}, tt, schematic netlists\n")
        writer = csv.writer(handle)
        writer.writerow(["range", "reading_mvpp", "tone_mvpp", "pin_mvpp", "first_rise_us", "run", "verdict"])
        for bench, status, figures in results:
            band, amplitude = STEADY[bench]
            values = dict(figures)
            rise = values.get("first_rise_us")
            above = amplitude > readings[f"{band}_mvpp"]
            if rise is None or status != "ran" or rise < 0:
                judged = "no figure"
            elif above:
                judged = "met: FLAG set" if rise < 100 else "missed: FLAG stayed low for 100 us"
            else:
                judged = "met: FLAG stayed low for 100 us" if rise >= 100 else "missed: FLAG set"
            failed = failed or not judged.startswith("met")
            writer.writerow([band, f"{readings[band + '_mvpp']:.4g}", f"{amplitude:.4g}",
                             f"{values.get('pin_mvpp', float('nan')):.4g}", rise, status, judged])
    print(f"steady tones: wrote {out}", flush=True)
    return 1 if failed else 0


def tt_readings(top):
    _, status, figures = run("threshold", top)
    readings = {name: value for name, value in figures if name in ("low_mvpp", "high_mvpp")}
    if status != "ran" or len(readings) != 2:
        print("steady tones: the threshold reading at tt failed, no tones run", file=sys.stderr)
        return None
    return readings


def two_tone(arguments, vdd):
    """Find the lowest tone that sets FLAG beside an interferer, or the VDD tone that sets it alone."""
    top = ROOT / "build" / ("vdd_tone" if vdd else "two_tone")
    readings = {}
    if not vdd:
        readings = tt_readings(top)
        if readings is None:
            return 1
    for band in ("low", "high"):
        if vdd:
            for amplitude in VDD_TONES_MVPP:
                TWO_TONE[f"vdd_{band}_{amplitude}"] = (band, 0.0, 1, 0, amplitude)
        else:
            for ratio in INTERFERER_RATIOS:
                for factor in TWO_TONE_FACTORS:
                    tone = readings[f"{band}_mvpp"] * factor
                    TWO_TONE[f"two_{band}_{ratio}_{factor:.2f}"] = (band, tone, ratio, INTERFERER_MVPP, 0)
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda bench: run(bench, top), TWO_TONE))

    # Write each run, then the lowest setting that set FLAG in each case
    name = "vdd_tone" if vdd else "two_tone"
    out = ROOT / "runs" / f"{name}.csv"
    command = f"make {name.replace('_', '-')} (python3 scripts/steady_tones.py --{name.replace('_', '-')})"
    failed = False
    lowest = {}
    with open(out, "w", newline="") as handle:
        window_us = TWO_TONE_WINDOW_S * 1e6
        handle.write(f"# written by {command} on {datetime.date.today()}, tt, schematic netlists, {window_us:g} us a run\n")
        writer = csv.writer(handle)
        writer.writerow(["range", "reading_mvpp", "tone_mvpp", "pin_tone_mvpp", "interferer_ratio", "pin_inter_mvpp",
                         "vdd_tone_mvpp", "first_rise_us", "run", "flag"])
        for bench, status, figures in results:
            band, tone, ratio, interferer, vdd_tone = TWO_TONE[bench]
            values = dict(figures)
            rise = values.get("first_rise_us")
            if rise is None or status != "ran" or rise < 0:
                flag = "no figure"
                failed = True
            else:
                flag = "set" if rise < window_us else "low"
            key = (band, ratio if not vdd else "vdd")
            setting = vdd_tone if vdd else tone
            if flag == "set" and setting < lowest.get(key, math.inf):
                lowest[key] = setting
            writer.writerow([band, f"{readings.get(band + '_mvpp', float('nan')):.4g}", f"{tone:.4g}",
                             f"{values.get('pin_tone_mvpp', float('nan')):.4g}", ratio if interferer else "",
                             f"{values.get('pin_inter_mvpp', float('nan')):.4g}" if interferer else "",
                             vdd_tone or "", rise, status, flag])
        for (band, case), setting in sorted(lowest.items(), key=str):
            label = "VDD tone" if vdd else f"tone beside 60 mV pp at {case} times the centre"
            handle.write(f"# {band} range: lowest {label} that set FLAG: {setting:.4g} mV pp\n")
    print(f"steady tones: wrote {out}", flush=True)
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--two-tone", action="store_true", help="tones beside a 60 mV pp interferer")
    mode.add_argument("--vdd-tone", action="store_true", help="tones on VDD with VMON quiet")
    arguments = parser.parse_args()
    if arguments.two_tone or arguments.vdd_tone:
        return two_tone(arguments, arguments.vdd_tone)
    return steady(arguments)


if __name__ == "__main__":
    sys.exit(main())
