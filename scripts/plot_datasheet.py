#!/usr/bin/env python3
"""HIPRIM datasheet plots."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
RANGES = ("low", "high")
RANGE_NAMES = {"low": "2 MHz range", "high": "20 MHz range"}
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "fast_hot": "tab:red"}
DRAWN = ("hiprim_detector_pair", "hiprim_replica_tap", "hiprim_comparator", "hiprim_tap_mux")
WINDOW_MVPP = (13.0, 25.0)
SET_AMPLITUDES_MVPP = (20, 26, 40)
GUARD_FAIL_US = 1000.0
SAMPLE_CORNER = "slow_cold"
VALUE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


class Runs:
    """The spec folders of one or more signoff run or signoff sim outputs."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        self.rows = {}
        for folder in self.folders:
            table = folder / "spec" / "values.csv"
            if not table.is_file():
                raise PlotError(f"{table} is missing; give the folder that signoff run or signoff sim left")
            print(f"reading {table}", flush=True)
            with open(table, newline="") as handle:
                reader = csv.DictReader(handle)
                if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                    raise PlotError(f"{table} has no row, where and value columns")
                for line in reader:
                    key = (line["row"], line["where"])
                    if key in self.rows and self.rows[key][0] != line["value"]:
                        raise PlotError(f"row {key[0]} at {key[1]} differs between {self.rows[key][1]} and {table}")
                    self.rows[key] = (line["value"], table)

    def value(self, row, where):
        if (row, where) not in self.rows:
            raise PlotError(f"no row {row} at {where} in {self.tables()}")
        text, table = self.rows[(row, where)]
        return number(text, f"row {row} at {where} in {table}")

    def tables(self):
        return ", ".join(str(folder / "spec" / "values.csv") for folder in self.folders)

    def run_folder(self, bench, point):
        found = [folder / "spec" / bench / point for folder in self.folders if (folder / "spec" / bench / point).is_dir()]
        if not found:
            raise PlotError(f"no run folder spec/{bench}/{point} under {', '.join(map(str, self.folders))}")
        if len(found) > 1:
            raise PlotError(f"spec/{bench}/{point} is in more than one folder: {', '.join(map(str, found))}")
        return found[0]

    def sample_folders(self, bench, corner):
        pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
        found = []
        for folder in self.folders:
            for path in (folder / "spec" / bench).glob(f"{corner}_sample_*"):
                match = pattern.match(path.name)
                if match and path.is_dir():
                    found.append((int(match[1]), path))
        return [path for _, path in sorted(found)]


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{what} is not finite: {text!r}")
    return value


def printed_values(path, names, quiet=False):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    if not quiet:
        print(f"reading {' and '.join(names)} from {path}", flush=True)
    lines = [match for match in map(VALUE_LINE.match, path.read_text(errors="replace").splitlines()) if match]
    values = {}
    for name in names:
        found = [match[2] for match in lines if match[1].lower() == name]
        if not found:
            raise PlotError(f"{path} prints no '{name} = number' line")
        if len(found) > 1:
            raise PlotError(f"{path} prints {name} {len(found)} times")
        values[name] = number(found[0], f"{name} in {path}")
    return values


def read_response(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing; the ac bench writes it")
    print(f"reading {path}", flush=True)
    with open(path) as handle:
        names = handle.readline().split()
    if names[:1] != ["frequency"] or "gain" not in names:
        raise PlotError(f"{path} has the columns {names}, not frequency and gain")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} can't be read: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns for the header {names}")
    frequency, gain = data[:, 0], data[:, names.index("gain")]
    if not (np.all(np.isfinite(data)) and np.all(frequency > 0) and np.all(gain > 0)):
        raise PlotError(f"{path} holds a value that is not finite and positive")
    return frequency, gain


def tone_runs(deck):
    """{figure: (tone mV pp, window us)} of each tone run that the deck echoes a result of."""
    if not deck.is_file():
        raise PlotError(f"{deck} is missing")
    settings, runs = {}, {}
    for line in deck.read_text(errors="replace").splitlines():
        setting = re.match(r"\s*set\s+(tone_mvpp|window)\s*=\s*(\S+)", line)
        if setting:
            settings[setting[1]] = setting[2]
        result = re.match(r'\s*echo\s+"(\w+)\s*=\s*\$result_us"', line)
        if result and {"tone_mvpp", "window"} <= set(settings):
            runs[result[1].lower()] = (number(settings["tone_mvpp"], f"tone_mvpp in {deck}"), 1e6 * number(settings["window"], f"window in {deck}"))
    return runs


def read_crossings(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing; make crossings writes it")
    print(f"reading {path}", flush=True)
    lines = path.read_text().splitlines()
    source = path.name
    header = re.match(r"#\s*written by (.+?) \(.*\)(?: on [^,]*)?(?:, (.+))?$", lines[0]) if lines else None
    if header:
        source = header[1] + (f" ({header[2]})" if header[2] else "")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows or not {"bench", "corner", "figure", "value"} <= set(rows[0]):
        raise PlotError(f"{path} has no bench, corner, figure and value columns")

    # Keep each crossing's threshold in both ranges, or note that its run printed nothing
    readings = {}
    for row in rows:
        if row["bench"] != "threshold":
            continue
        reading = readings.setdefault(row["corner"], {"failed": False})
        if row["value"] == "no figure":
            reading["failed"] = True
        elif row["figure"] in ("low_mvpp", "high_mvpp"):
            reading[row["figure"][:-5]] = number(row["value"], f"{row['corner']} {row['figure']} in {path}")
    for corner, reading in readings.items():
        if not reading["failed"] and not all(band in reading for band in RANGES):
            reading["failed"] = True
    if not readings:
        raise PlotError(f"{path} holds no threshold rows")
    return readings, source


def netlists(folders):
    """Say which drawn cells ran extracted, from each run's cells.spice."""
    kinds = []
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            print(f"note: {cells} is missing, so the caption names no netlist", flush=True)
            return None
        extracted = set(re.findall(r"(?m)^\*\s*(\w+), extracted by", cells.read_text(errors="replace")))
        if extracted >= set(DRAWN):
            kind = "drawn core extracted"
        elif not extracted:
            kind = "schematic netlists"
        else:
            kind = " and ".join(sorted(extracted)) + " extracted"
        if kind not in kinds:
            kinds.append(kind)
    return " and ".join(kinds) if kinds else None


def command_of(folder):
    name = folder.resolve().name
    configuration, _, benches = name.partition(".sim.")
    return f"signoff sim signoff/{configuration}.toml" if benches else f"signoff run signoff/{name}.toml"


def listing(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def caption(benches, folders, corners, label, extra=None):
    commands = listing(dict.fromkeys(command_of(folder.parents[2]) for folder in folders))
    parts = [commands, ("benches " if len(benches) > 1 else "bench ") + listing(benches)]
    kind = netlists(folders)
    if kind:
        parts.append(kind)
    parts.append(corners)
    if extra:
        parts.append(extra)
    if label:
        parts.append(label)
    return ", ".join(parts)


def new_figure():
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    return figure, axes


def finish(figure, text, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    # Shrink a long caption until it fits on one line
    line = figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom")
    renderer = figure.canvas.get_renderer()
    width = line.get_window_extent(renderer).width
    room = 0.98 * figure.bbox.width
    if width > room:
        line.set_fontsize(max(4.0, 6.5 * room / width))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def filter_response(runs, crossings, label, path):
    folders = {corner: runs.run_folder("ac", corner) for corner in CORNERS}
    curves = {(corner, band): read_response(folders[corner] / f"ac_{band}.txt") for corner in CORNERS for band in RANGES}

    # Draw the gain from VMON to the band-pass output in dB
    figure, axes = new_figure()
    for (corner, band), (frequency, gain) in curves.items():
        axes.semilogx(frequency, 20 * np.log10(gain), color=CORNER_COLOURS[corner], linestyle="-" if band == "low" else "--",
                      linewidth=1.0, label=f"{corner}, {RANGE_NAMES[band]}")
    lowest = min(20 * np.log10(gain.min()) for _, gain in curves.values())
    axes.set_ylim(bottom=lowest - 12)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VMON to band-pass output (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    axes.set_title("Band-pass filter response", fontsize=9)
    finish(figure, caption(["ac"], list(folders.values()), listing(CORNERS), label), path)


def threshold_corners(runs, crossings, label, path):
    values = {(corner, band): runs.value(f"threshold_window_{band}", corner) for corner in CORNERS for band in RANGES}
    folders = [runs.run_folder("threshold", corner) for corner in CORNERS]
    readings, source = read_crossings(crossings)
    cases = list(CORNERS) + sorted(readings)

    # Place both ranges side by side at each corner and crossing
    figure, axes = new_figure()
    axes.axhspan(*WINDOW_MVPP, color="tab:green", alpha=0.08)
    for limit in WINDOW_MVPP:
        axes.axhline(limit, color="tab:green", linewidth=0.8, linestyle=":")
    for offset, band, marker in ((-0.12, "low", "o"), (0.12, "high", "s")):
        spots = [(index, values[(case, band)]) for index, case in enumerate(CORNERS)]
        spots += [(index, readings[case][band]) for index, case in enumerate(cases) if case in readings and band in readings[case]]
        axes.plot([index + offset for index, _ in spots], [value for _, value in spots], marker, linestyle="none",
                  label=RANGE_NAMES[band])
    for index, case in enumerate(cases):
        if case in readings and readings[case]["failed"]:
            axes.text(index, WINDOW_MVPP[0] + 0.5, "run failed,\nno reading", fontsize=6.5, ha="center", va="bottom", color="0.3")
    axes.axvline(len(CORNERS) - 0.5, color="0.6", linewidth=0.6)
    axes.text((len(CORNERS) - 1) / 2, WINDOW_MVPP[1] + 2.5, "sign-off corners", fontsize=7, ha="center", va="top", color="0.3")
    axes.text((len(CORNERS) + len(cases) - 1) / 2, WINDOW_MVPP[1] + 2.5, "crossings", fontsize=7, ha="center", va="top", color="0.3")
    axes.set_xticks(range(len(cases)))
    axes.set_xticklabels(cases, rotation=25, ha="right", fontsize=7)
    axes.set_xlim(-0.6, len(cases) - 0.4)
    axes.set_ylim(WINDOW_MVPP[0] - 3, WINDOW_MVPP[1] + 3)
    axes.set_ylabel("threshold at the VMON pin (mV pp)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("Threshold at the corners and crossings, 13 to 25 mV pp window", fontsize=9)
    text = caption(["threshold"], folders, listing(CORNERS), None) + f", with {source}"
    finish(figure, text + (f", {label}" if label else ""), path)


def threshold_mismatch(runs, crossings, label, path):
    folders = runs.sample_folders("threshold", SAMPLE_CORNER)
    if len(folders) < 2:
        raise PlotError(f"found {len(folders)} run folders spec/threshold/{SAMPLE_CORNER}_sample_N under {', '.join(map(str, runs.folders))}")
    print(f"reading low_mvpp and high_mvpp from post.log in {len(folders)} folders {folders[0].parent}/{SAMPLE_CORNER}_sample_N", flush=True)
    readings = [printed_values(folder / "post.log", [f"{band}_mvpp" for band in RANGES], quiet=True) for folder in folders]
    samples = {band: np.array([reading[f"{band}_mvpp"] for reading in readings]) for band in RANGES}
    where = f"{SAMPLE_CORNER}, sigma of {len(folders)} samples"
    sigmas = {band: runs.value(f"threshold_sigma_{band}", where) for band in RANGES}

    # Check the samples against the sigma that signoff judged
    for band in RANGES:
        sigma = statistics.stdev(samples[band])
        print(f"{RANGE_NAMES[band]}: sigma {sigma:.4g} mV pp from the samples, {sigmas[band]:.4g} in values.csv", flush=True)
        if not math.isclose(sigma, sigmas[band], rel_tol=1e-3):
            raise PlotError(f"{RANGE_NAMES[band]}: the samples' sigma {sigma:.4g} differs from threshold_sigma_{band} {sigmas[band]:.4g} in values.csv")

    # Draw both ranges on shared bins
    figure, axes = new_figure()
    everything = np.concatenate(list(samples.values()))
    bins = np.linspace(everything.min() - 0.25, everything.max() + 0.25, 16)
    for band in RANGES:
        axes.hist(samples[band], bins=bins, alpha=0.55,
                  label=f"{RANGE_NAMES[band]}: mean {samples[band].mean():.2f}, sigma {sigmas[band]:.2f} mV pp")
    axes.set_xlabel("threshold at the VMON pin (mV pp)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Threshold under mismatch, {SAMPLE_CORNER}, {len(folders)} samples", fontsize=9)
    finish(figure, caption(["threshold"], folders, SAMPLE_CORNER, label, f"{len(folders)} mismatch samples"), path)


def set_time(runs, crossings, label, path):
    times, windows, folders = {}, {}, []
    for band in RANGES:
        for corner in CORNERS:
            folder = runs.run_folder(f"flag_{band}", corner)
            folders.append(folder)
            names = {amplitude: f"set_{amplitude}_us" for amplitude in SET_AMPLITUDES_MVPP}
            names[40] = "set_us"
            tones = tone_runs(folder / "run.sp")
            printed = printed_values(folder / "run.log", [names[amplitude] for amplitude in SET_AMPLITUDES_MVPP[:-1]])
            printed["set_us"] = runs.value(f"flag_set_{band}", corner)
            for amplitude, name in names.items():
                if name not in tones or tones[name][0] != amplitude:
                    raise PlotError(f"{folder / 'run.sp'} runs no {amplitude} mV pp tone for {name}")
                times[(band, corner, amplitude)] = printed[name]
                windows[(band, corner, amplitude)] = tones[name][1]
    failed = [f"flag_{band} at {corner}, {amplitude} mV pp" for (band, corner, amplitude), value in times.items() if value >= GUARD_FAIL_US]
    if failed:
        raise PlotError(f"the start guard failed, so there is no set time: {', '.join(failed)}")

    # Mark the runs that reached their window's end without FLAG rising
    unset = {key for key, value in times.items() if value >= windows[key] * (1 - 1e-6)}
    for band, corner, amplitude in sorted(unset):
        print(f"note: flag_{band} at {corner}, {amplitude} mV pp: FLAG did not rise within the {windows[(band, corner, amplitude)]:g} us window", flush=True)

    # Draw one panel a range, set time against the amplitude at the pin
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100)
    for axes, band in zip(panels, RANGES):
        for corner in CORNERS:
            keys = [(band, corner, amplitude) for amplitude in SET_AMPLITUDES_MVPP]
            axes.plot(SET_AMPLITUDES_MVPP, [times[key] for key in keys], "-", color=CORNER_COLOURS[corner], linewidth=1.0)
            axes.plot([key[2] for key in keys if key not in unset], [times[key] for key in keys if key not in unset], "o",
                      color=CORNER_COLOURS[corner], markersize=4, label=corner)
            if any(key in unset for key in keys):
                axes.plot([key[2] for key in keys if key in unset], [times[key] for key in keys if key in unset], "^",
                          markerfacecolor="none", color=CORNER_COLOURS[corner], markersize=6, label=f"{corner}, not set in the window")
        axes.set_xticks(SET_AMPLITUDES_MVPP)
        axes.set_xlabel("ripple at the VMON pin (mV pp)")
        axes.set_ylabel("set time (us)")
        axes.set_ylim(bottom=0)
        axes.grid(True, linewidth=0.3)
        axes.set_title(f"{RANGE_NAMES[band]}, tone at the measured centre", fontsize=8)
        axes.legend(fontsize=7)
    finish(figure, caption(["flag_low", "flag_high"], folders, listing(CORNERS), label), path)


PLOTS = {
    "filter_response.png": filter_response,
    "threshold_corners.png": threshold_corners,
    "threshold_mismatch.png": threshold_mismatch,
    "set_time.png": set_time,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the folders that signoff run or signoff sim leaves.")
    parser.add_argument("folders", nargs="*", default=[str(ROOT / "build" / "signoff" / "hiprim")],
                        help="signoff output folders holding spec/values.csv (default build/signoff/hiprim)")
    parser.add_argument("--crossings", default=str(ROOT / "runs" / "crossings.csv"), help="record of make crossings")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"), help="folder for the PNG files")
    parser.add_argument("--label", default="", help="text added to every caption, such as a commit id")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS), help="draw only this plot (repeatable)")
    options = parser.parse_args(arguments)

    try:
        runs = Runs(options.folders)
    except PlotError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Draw each plot on its own, so one missing input spoils only its plot
    failed = []
    for name in options.only or PLOTS:
        print(f"drawing {name}", flush=True)
        try:
            PLOTS[name](runs, Path(options.crossings), options.label, Path(options.out) / name)
        except PlotError as error:
            plt.close("all")
            print(f"plot_datasheet: error: {name} not written: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        print(f"plot_datasheet: {len(failed)} of {len(options.only or PLOTS)} plots failed: {', '.join(failed)}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
