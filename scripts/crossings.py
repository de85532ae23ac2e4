#!/usr/bin/env python3
"""HIPRIM crossing runs."""

import argparse
import concurrent.futures
import csv
import datetime
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
LEAVES = ("coupler", "ota", "bandpass", "gain_stage", "detector_pair", "replica_tap", "comparator", "bias", "hold")

# Conditions: process, passives, supply, temperature, IBIAS scale
CONDITIONS = {
    "ss_hot_low": ("ss", "bcs", 1.08, 125, 1.0),
    "ff_hot_low": ("ff", "wcs", 1.08, 125, 1.0),
    "ff_cold_high": ("ff", "wcs", 1.32, -40, 1.0),
    "tt_ibias_0.9": ("tt", "typ", 1.2, 27, 0.9),
    "tt_ibias_1.1": ("tt", "typ", 1.2, 27, 1.1),
    "tt_ibias_0": ("tt", "typ", 1.2, 27, 0.0),
    "tt": ("tt", "typ", 1.2, 27, 1.0),
}
CROSSINGS = [name for name in CONDITIONS if name != "tt"]
BLOCK_BENCHES = ("bias_op", "bandpass_ac", "gain_ac", "hold_tran", "comparator_tran", "detector_tran")
MACRO_BENCHES = ("threshold", "flag_low", "flag_high", "startup")

# Limits judged here: the specification's rows and the project's own
LIMITS = {
    "flag_low.set_us": (None, 5),
    "flag_low.quiet_us": (10, None),
    "flag_high.set_us": (None, 1),
    "flag_high.quiet_us": (2, None),
    "startup.quiet_us": (60, None),
    "startup.ready_us": (None, 50),
    "startup.hold_us": (7, 22),
    "threshold.low_mvpp": (13, 25),
    "threshold.high_mvpp": (13, 25),
    "threshold.range_split_pct": (None, 10),
    "threshold.extra_edges_low": (None, 0),
    "threshold.extra_edges_high": (None, 0),
}


def header(condition):
    process, passives, vdd, temp, _ = CONDITIONS[condition]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".temp {temp}",
        f".param vdd={vdd} vmon={vdd}",
    ]
    return "\n".join(lines) + "\n"


def prepare(condition, bench, folder):
    """Write the run folder: header, deck, and the benches with this condition's IBIAS."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS.parent / ".spiceinit", folder / ".spiceinit")
    benches = folder / "benches"
    if benches.exists():
        shutil.rmtree(benches)
    shutil.copytree(ROOT / "benches", benches)
    scale = CONDITIONS[condition][4]
    fixture = benches / "fixture.inc"
    text = fixture.read_text()
    text, count = re.subn(r"\bib=10u\b", f"ib={10e-6 * scale:.4g}", text)
    if count != 1:
        raise RuntimeError("fixture.inc: IBIAS parameter not found")
    fixture.write_text(text)
    netlists = folder / "netlists"
    if not netlists.exists():
        netlists.symlink_to(ROOT / "netlists")

    if bench.startswith("steady_"):
        body = steady_deck(bench).splitlines()
    else:
        deck = ROOT / "benches" / (f"blocks/{bench}.sp" if bench in BLOCK_BENCHES else f"{bench}.sp")
        body = deck.read_text().splitlines()
    leaves = "" if bench in BLOCK_BENCHES else "".join(f".include netlists/hiprim_{leaf}.spice\n" for leaf in LEAVES)
    options = ".options method=gear reltol=1e-4 rshunt=1e10\n" if bench not in BLOCK_BENCHES else ""
    (folder / "run.sp").write_text(body[0] + "\n" + header(condition) + leaves + options + "\n".join(body[1:]) + "\n")


STEADY = {}


def steady_deck(bench):
    """A flag deck holding one tone for 100 us at an amplitude set from a reading."""
    band, amplitude = STEADY[bench]
    range_value, nominal = (0, 2e6) if band == "low" else (1, 20e6)
    return f"""* HIPRIM steady tone, {band} range, {amplitude:.3f} mV pp
.include benches/fixture.inc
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
.control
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


def run(condition, bench, top):
    folder = top / condition / bench
    prepare(condition, bench, folder)
    print(f"crossings: {condition} {bench} running", flush=True)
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
    print(f"crossings: {condition} {bench} {status}, {len(figures)} figures", flush=True)
    return condition, bench, status, figures


def verdict(condition, key, value):
    if condition == "tt_ibias_0":
        if key == "startup.quiet_us":
            return "met" if value < 61 else "missed: FLAG must rise once the hold ends with IBIAS open"
        return "not judged"
    low, high = LIMITS.get(key, (None, None))
    if low is None and high is None:
        return "not judged"
    if (low is not None and value < low) or (high is not None and value > high):
        return f"missed ({low} to {high})"
    return "met"


def steady(arguments):
    """Read the threshold at tt, then hold tones 5 % above and below it for 100 us."""
    top = ROOT / "build/steady_tones"
    _, _, status, figures = run("tt", "threshold", top)
    readings = {name: value for name, value in figures if name in ("low_mvpp", "high_mvpp")}
    if status != "ran" or len(readings) != 2:
        print("crossings: the threshold reading at tt failed, no steady tones run", file=sys.stderr)
        return 1
    for band in ("low", "high"):
        for factor in (0.95, 1.05):
            STEADY[f"steady_{band}_{factor}"] = (band, readings[f"{band}_mvpp"] * factor)
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda bench: run("tt", bench, top), STEADY))

    out = ROOT / "runs/steady_tones.csv"
    with open(out, "w", newline="") as handle:
        handle.write(f"# written by make steady-tones (python3 scripts/crossings.py --steady) on {datetime.date.today()}, tt, schematic netlists\n")
        writer = csv.writer(handle)
        writer.writerow(["range", "reading_mvpp", "tone_mvpp", "pin_mvpp", "first_rise_us", "run", "verdict"])
        for _, bench, status, figures in results:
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
            writer.writerow([band, f"{readings[band + '_mvpp']:.4g}", f"{amplitude:.4g}",
                             f"{values.get('pin_mvpp', float('nan')):.4g}", rise, status, judged])
    print(f"crossings: wrote {out}", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "runs/crossings.csv"))
    parser.add_argument("--only", nargs="*", help="conditions to run")
    parser.add_argument("--steady", action="store_true", help="steady tones around the tt threshold instead")
    arguments = parser.parse_args()
    if arguments.steady:
        return steady(arguments)
    top = ROOT / "build/crossings"
    conditions = arguments.only or CROSSINGS
    jobs = []
    for condition in conditions:
        benches = list(MACRO_BENCHES)
        if CONDITIONS[condition][4] == 1.0:
            benches = list(BLOCK_BENCHES) + benches
        jobs += [(condition, bench) for bench in benches]

    # Run every job, longest benches first
    jobs.sort(key=lambda job: job[1] != "threshold")
    results = []
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(run, condition, bench, top) for condition, bench in jobs]
        for future in concurrent.futures.as_completed(futures):
            results.append(future.result())

    # Write every figure and every failed run
    command = "make crossings (python3 scripts/crossings.py " + " ".join(sys.argv[1:]) + ")"
    with open(arguments.out, "w", newline="") as handle:
        handle.write(f"# written by {command.strip()} on {datetime.date.today()}, schematic netlists\n")
        writer = csv.writer(handle)
        writer.writerow(["condition", "bench", "figure", "value", "run", "verdict"])
        for condition, bench, status, figures in sorted(results):
            if not figures:
                writer.writerow([condition, bench, "", "", status, "no figure"])
            for name, value in figures:
                key = f"{bench}.{name}"
                writer.writerow([condition, bench, name, f"{value:.6g}", status, verdict(condition, key, value)])
    print(f"crossings: wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
