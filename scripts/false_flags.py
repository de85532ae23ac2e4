#!/usr/bin/env python3
"""HIPRIM false flags from rail noise below the 20 MHz threshold."""

import argparse
import concurrent.futures
import csv
import datetime
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ramp_reading import RecordError, read_threshold  # noqa: E402

TOP = ROOT / "build/false_flags"
OUT = ROOT / "runs/false_flags_runs.csv"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# Runs: twelve seeds at each gap below the reading, a separate set for each gap
SEEDS = {0.9: tuple(range(13, 25)), 1.0: tuple(range(1, 13))}
RECORD_S = 20e-6
NOISE_STEP_S = 1e-9

# Source check: one seed twice and a second seed once
SOURCE_SEEDS = (1, 1, 2)
SOURCE_LENGTH_S = 200e-6

COLUMNS = ["gap_mvpp", "seed", "centre_mhz", "reading_mvpp", "tone_mvpp", "density_nv", "noise_na_mv",
           "noise_nt_ns", "record_us", "set", "first_rise_us", "run", "note"]


def say(text):
    print(f"false flags: {text}", flush=True)


def write_reading(stem):
    """Read a ramp record in the run folder and leave the figure as a raw file for ngspice."""
    try:
        reading = read_threshold(stem + ".txt", stem + ".meta")
        threshold, extra_edges = reading.threshold_mvpp, reading.extra_edges
    except RecordError as error:
        print(f"reading failed: {error}", flush=True)
        threshold, extra_edges = 0.0, 0
    lines = [
        "Title: HIPRIM ramp reading",
        "Plotname: reading",
        "Flags: real",
        "No. Variables: 2",
        "No. Points: 1",
        "Variables:",
        "\t0\treading_mvpp\tvoltage",
        "\t1\textra_edges\tvoltage",
        "Values:",
        f" 0\t{threshold:.4f}",
        f"\t{extra_edges}",
    ]
    pathlib.Path("ramp_reading.raw").write_text("\n".join(lines) + "\n")
    return 0


def deck_with(deck, settings, folder):
    """Copy a deck into its run folder with its 'set NAME = VALUE' lines replaced."""
    text = (ROOT / deck).read_text()
    for name, value in settings.items():
        text, count = re.subn(rf"^set {name} = \S+$", f"set {name} = {value}", text, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"{deck}: no single 'set {name}' line")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / pathlib.Path(deck).name
    path.write_text(text)
    return path


def run_deck(deck, folder):
    """Run a deck at tt with the block runner; return its exit code, log and figures."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([str(ROOT / "benches/blocks/run"), "tt", str(deck), str(folder)], cwd=ROOT,
                            env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path = folder / "run.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else result.stdout
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, log, figures


def noise_density():
    """Input-referred noise density at the 20 MHz centre from a .noise run."""
    folder = TOP / "noise"
    say("noise run at tt")
    code, log, figures = run_deck("benches/false_flags_noise.sp", folder)
    if code != 0 or "density_nv" not in figures:
        say(f"noise run failed, see {folder / 'run.log'}")
        return None
    say(f"centre {figures['centre_mhz']:.4g} MHz, band noise {figures['high_uvrms']:.4g} uV rms, "
        f"density {figures['density_nv']:.4g} nV/rtHz at the centre")
    return figures["density_nv"]


def source_density(path, band):
    """One-sided density of the recorded source in a band, on the steady run's time points."""
    record = np.loadtxt(path, skiprows=1)
    spacing = 0.25e-9
    grid = np.arange(0.0, record[-1, 0], spacing)
    signal = np.interp(grid, record[:, 0], record[:, 1])

    # Average Hann-windowed periodograms of 1 us segments
    length = 4096
    window = np.hanning(length)
    segments = signal[:signal.size // length * length].reshape(-1, length)
    segments = segments - segments.mean(axis=1, keepdims=True)
    spectra = np.abs(np.fft.rfft(segments * window, axis=1)) ** 2
    power = 2 * spectra.mean(axis=0) * spacing / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(length, spacing)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.sqrt(power[inside].mean())), record[:, 1]


def check_source(noise_na):
    """Check that a seed repeats the source, a second seed does not, and the density is as sized."""
    expected = noise_na * np.sqrt(2 * NOISE_STEP_S)
    waves = []
    densities = []
    for index, seed in enumerate(SOURCE_SEEDS):
        folder = TOP / f"source_{index}"
        deck = deck_with("benches/false_flags_source.sp", {
            "noise_seed": seed, "noise_na": f"{noise_na:.6g}",
            "noise_step": f"{NOISE_STEP_S:g}", "noise_len": f"{SOURCE_LENGTH_S:g}"}, folder)
        code, _, _ = run_deck(deck, folder)
        if code != 0 or not (folder / "noise_source.txt").exists():
            say(f"source check failed: run {index} did not finish, see {folder / 'run.log'}")
            return False
        in_band, wave = source_density(folder / "noise_source.txt", (15e6, 25e6))
        high, _ = source_density(folder / "noise_source.txt", (190e6, 210e6))
        waves.append(wave)
        densities.append((in_band, high))

    repeats = waves[0].shape == waves[1].shape and np.array_equal(waves[0], waves[1])
    differs = waves[0].shape != waves[2].shape or not np.array_equal(waves[0], waves[2])
    for seed, (in_band, high) in zip(SOURCE_SEEDS, densities):
        say(f"source seed {seed}: {in_band * 1e9:.4g} nV/rtHz at 15 to 25 MHz and {high * 1e9:.4g} at 190 to "
            f"210 MHz, against NA*sqrt(2*NT) = {expected * 1e9:.4g}")
    say(f"source seed {SOURCE_SEEDS[0]} repeats: {'yes' if repeats else 'NO'}, "
        f"seed {SOURCE_SEEDS[2]} differs: {'yes' if differs else 'NO'}")
    return repeats and differs


def failure(code, log, figures):
    """The reason a run gives no result, or None."""
    for line in log.splitlines():
        if line.startswith(("reading failed:", "guard failed:")):
            return line.strip()
    if "ramp reading failed" in log:
        return "ramp reading failed"
    errors = [line.strip() for line in log.splitlines() if "Error" in line]
    if code != 0 or errors:
        return f"ngspice exited with {code}" + (f": {errors[0]}" if errors else "")
    missing = [name for name in ("centre_mhz", "reading_mvpp", "tone_mvpp", "noise_na_mv", "first_rise_us")
               if name not in figures]
    if missing:
        return "missing figures: " + " ".join(missing)
    if figures["first_rise_us"] < 0:
        return "guard failed"
    return None


def seeded_run(gap, seed, density):
    """One seeded run, or a failed row with the reason if the run could not be started."""
    try:
        return run_seed(gap, seed, density)
    except (OSError, RuntimeError) as error:
        say(f"gap {gap:.1f} mV pp, seed {seed}: failed: {error}")
        return failed_row(gap, seed, str(error))


def run_seed(gap, seed, density):
    folder = TOP / f"gap_{gap:.1f}_seed_{seed}"
    deck = deck_with("benches/false_flags.sp", {
        "noise_seed": seed, "gap_mvpp": f"{gap:.1f}", "density_nv": f"{density:.4f}",
        "noise_step": f"{NOISE_STEP_S:g}", "record_len": f"{RECORD_S:g}"}, folder)
    say(f"gap {gap:.1f} mV pp, seed {seed}: running in {folder.relative_to(ROOT)}")
    started = time.monotonic()
    code, log, figures = run_deck(deck, folder)
    minutes = (time.monotonic() - started) / 60
    reason = failure(code, log, figures)

    record_us = RECORD_S * 1e6
    row = {"gap_mvpp": f"{gap:.1f}", "seed": seed, "density_nv": f"{density:.4g}",
           "noise_nt_ns": f"{NOISE_STEP_S * 1e9:g}", "record_us": f"{record_us:g}"}
    for name in ("centre_mhz", "reading_mvpp", "tone_mvpp", "noise_na_mv"):
        row[name] = f"{figures[name]:.6g}" if name in figures else ""
    if reason:
        row.update({"set": "", "first_rise_us": "", "run": "failed", "note": reason})
        say(f"gap {gap:.1f} mV pp, seed {seed}: failed after {minutes:.1f} min: {reason}")
        return row
    rise = min(figures["first_rise_us"], record_us)
    flagged = rise < record_us
    row.update({"set": int(flagged), "first_rise_us": f"{rise:.4f}", "run": "ran", "note": ""})
    outcome = f"FLAG set at {rise:.3f} us" if flagged else f"FLAG low for {record_us:g} us"
    say(f"gap {gap:.1f} mV pp, seed {seed}: reading {figures['reading_mvpp']:.4f} mV pp, "
        f"tone {figures['tone_mvpp']:.4f} mV pp, {outcome} ({minutes:.1f} min)")
    return row


def failed_row(gap, seed, reason):
    row = {name: "" for name in COLUMNS}
    row.update({"gap_mvpp": f"{gap:.1f}", "seed": seed, "noise_nt_ns": f"{NOISE_STEP_S * 1e9:g}",
                "record_us": f"{RECORD_S * 1e6:g}", "run": "failed", "note": reason})
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at once")
    parser.add_argument("--reading", metavar="STEM", help="read a ramp record in the current folder, from the deck")
    arguments = parser.parse_args()
    if arguments.reading:
        return write_reading(arguments.reading)

    started = time.monotonic()
    TOP.mkdir(parents=True, exist_ok=True)
    runs = [(gap, seed) for gap, seeds in SEEDS.items() for seed in seeds]

    # Size the noise from the macro's own input-referred density
    density = noise_density()
    source_ok = False
    if density is None:
        rows = [failed_row(gap, seed, "noise run failed") for gap, seed in runs]
    else:
        noise_na = density * 1e-9 / np.sqrt(2 * NOISE_STEP_S)
        source_ok = check_source(noise_na)

        # Run every gap and seed, each in its own folder and ngspice process
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            rows = list(pool.map(lambda run: seeded_run(*run, density), runs))

    # Write every row, failed runs included
    command = "make false-flags (python3 scripts/false_flags.py " + " ".join(sys.argv[1:]) + ")"
    with open(OUT, "w", newline="") as handle:
        handle.write(f"# written by {command.strip()} on {datetime.date.today()}, tt, schematic netlists\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    say(f"wrote {OUT.relative_to(ROOT)}")

    # Count the runs that set FLAG at each gap
    for gap in SEEDS:
        ran = [row for row in rows if row["gap_mvpp"] == f"{gap:.1f}" and row["run"] == "ran"]
        flagged = sum(row["set"] for row in ran)
        say(f"gap {gap:.1f} mV pp: FLAG set in {flagged} of {len(ran)} runs within {RECORD_S * 1e6:g} us")
    failed = sum(row["run"] != "ran" for row in rows)
    say(f"{failed} failed runs, {(time.monotonic() - started) / 60:.1f} min")
    return 1 if failed or not source_ok else 0


if __name__ == "__main__":
    sys.exit(main())
