#!/usr/bin/env python3
"""HIPRIM threshold reading from an amplitude-ramp record."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

BANDS = ("low", "high")
COLUMNS = ("time", "vmon", "flag", "gap")
META_KEYS = ("tone_hz", "start_s", "end_s", "vdd")
SETTLE_WINDOW_S = 1e-6
LEAD_IN_S = 2e-6
SETTLE_LIMIT_V = 1e-3


class RecordError(Exception):
    """A record that cannot give a threshold."""


@dataclass
class Reading:
    threshold_mvpp: float
    edge_s: float
    extra_edges: int
    release_mvpp: float = None


def read_meta(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    meta = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise RecordError(f"{path}:{number}: expected 'key value', got {line.strip()!r}")
            try:
                meta[words[0]] = float(words[1])
            except ValueError:
                raise RecordError(f"{path}:{number}: {words[1]!r} is not a number") from None
    missing = [key for key in META_KEYS if key not in meta]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return meta


def read_record(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")

    # Map the columns by the header names
    header = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0].split()]
    index = {}
    for name in COLUMNS:
        if header.count(name) != 1:
            raise RecordError(f"{path}: header {header} lacks a single column {name!r}")
        index[name] = header.index(name)

    # Parse every row, refusing anything short or non-numeric
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise RecordError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 100:
        raise RecordError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    record = {name: data[:, index[name]] for name in COLUMNS}
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds nan or inf")
    if np.any(np.diff(record["time"]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return record


def tone_amplitude_pp(time, signal, tone_hz, end_s):
    """Peak-to-peak of a sine fitted over the last tone period before end_s."""
    period = 1.0 / tone_hz
    window = (time >= end_s - period) & (time <= end_s)
    if np.count_nonzero(window) < 12:
        raise RecordError(f"fewer than 12 samples in the last tone period before {end_s:.4g} s")
    phase = 2 * math.pi * tone_hz * time[window]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, signal[window], rcond=None)
    return 2.0 * math.hypot(coefficients[0], coefficients[1])


def count_edges(time, flag, low, high):
    """Edges of a logic signal through a Schmitt window, with their times."""
    state = flag[0] > high
    edges = []
    for moment, level in zip(time, flag):
        if state and level < low:
            state = False
            edges.append(moment)
        elif not state and level > high:
            state = True
            edges.append(moment)
    return edges


def read_threshold(record_path, meta_path):
    meta = read_meta(meta_path)
    record = read_record(record_path)
    vdd, start, end = meta["vdd"], meta["start_s"], meta["end_s"]

    # Keep the ramp and a short lead-in, leaving out the power-up
    keep = record["time"] >= start - LEAD_IN_S
    time, vmon, flag, gap = (record[name][keep] for name in COLUMNS)
    if time.size < 100:
        raise RecordError(f"{record_path}: only {time.size} rows from {start - LEAD_IN_S:.4g} s on")
    # Allow for the six digits that ngspice echoes the times with
    if not time[0] <= start - SETTLE_WINDOW_S < start < end <= time[-1] * (1 + 1e-5):
        raise RecordError(f"{record_path}: ramp {start:.4g} to {end:.4g} s is not inside the record")

    # Check the columns are what they claim
    before = time <= start
    vmon_swing = np.ptp(vmon)
    if vmon_swing > 0.2 * vdd:
        raise RecordError(f"{record_path}: vmon swings {vmon_swing:.3g} V, more than a ripple (columns swapped?)")
    if abs(np.mean(vmon[before]) - vdd) > 0.15 * vdd:
        raise RecordError(f"{record_path}: vmon does not sit near the supply before the ramp")
    if np.max(flag[before]) > 0.3 * vdd:
        raise RecordError(f"{record_path}: FLAG is not low before the ramp")

    # Require settled comparator inputs before the ramp
    settle = (time >= start - SETTLE_WINDOW_S) & before
    drift = np.ptp(gap[settle])
    if drift > SETTLE_LIMIT_V:
        raise RecordError(f"{record_path}: comparator inputs moved {drift * 1e3:.3g} mV in the last us before the ramp")

    # Read the amplitude at the first rise of FLAG
    during = (time >= start) & (time <= end)
    edges = count_edges(time[during], flag[during], 0.3 * vdd, 0.7 * vdd)
    if not edges:
        raise RecordError(f"{record_path}: FLAG never rose during the ramp")
    edge = edges[0]
    amplitude = tone_amplitude_pp(time, vmon, meta["tone_hz"], edge)

    # Read the amplitude at the first fall of FLAG after the ramp, where asked
    release = None
    if meta.get("release"):
        after = time > end
        falls = count_edges(time[after], flag[after], 0.3 * vdd, 0.7 * vdd) if flag[after].size else []
        if len(edges) % 2 == 0 or not falls:
            raise RecordError(f"{record_path}: FLAG did not fall after the ramp")
        release = 1e3 * tone_amplitude_pp(time, vmon, meta["tone_hz"], falls[0])
    return Reading(amplitude * 1e3, edge, len(edges) - 1, release)


def read_band(folder, stem, band):
    """Read one record, or report why it gives no threshold and return None."""
    path = os.path.join(folder, stem)
    print(f"reading {path}.txt", flush=True)
    try:
        return read_threshold(path + ".txt", path + ".meta")
    except RecordError as error:
        print(f"error: {band} range: {error}", file=sys.stderr, flush=True)
        print(f"error: {band} range: {error}", flush=True)
        return None


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    readings = {}
    for band in BANDS:
        reading = read_band(folder, f"ramp_{band}", band)
        if reading is None:
            continue
        readings[band] = reading
        print(f"{band}_mvpp = {reading.threshold_mvpp:.4f}")
        print(f"extra_edges_{band} = {reading.extra_edges}")
        if reading.release_mvpp is not None:
            print(f"release_{band}_mvpp = {reading.release_mvpp:.4f}")
            print(f"hysteresis_{band}_mvpp = {reading.threshold_mvpp - reading.release_mvpp:.4f}")
    if len(readings) == 2:
        low, high = readings["low"].threshold_mvpp, readings["high"].threshold_mvpp
        print(f"range_split_pct = {200 * abs(low - high) / (low + high):.3f}")
    return 0 if len(readings) == 2 else 1


def main_rate(folder=None, bands=BANDS):
    """Compare each range's reading with one from a ramp at half the rate."""
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    failed = False
    for band in bands:
        full = read_band(folder, f"ramp_{band}", band)
        half = read_band(folder, f"ramp_{band}_half", band)
        if full is None or half is None:
            failed = True
            continue
        shift = 100 * abs(half.threshold_mvpp - full.threshold_mvpp) / full.threshold_mvpp
        print(f"{band}_mvpp = {full.threshold_mvpp:.4f}")
        print(f"{band}_half_rate_mvpp = {half.threshold_mvpp:.4f}")
        print(f"rate_shift_{band}_pct = {shift:.3f}")
    return 1 if failed else 0


def command_line(arguments=None):
    parser = argparse.ArgumentParser(
        prog="ramp_reading.py",
        description="Read the threshold of each range from the ramp_low and ramp_high records in a run folder.",
    )
    parser.add_argument("folder", nargs="?", metavar="FOLDER",
                        help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--rate", nargs="*", metavar="RANGE",
                        help="compare each range (low, high, default both) with its ramp_RANGE_half record")
    options = parser.parse_args(arguments)
    if options.rate is None:
        return main(options.folder)

    # Take a word after --rate that names no range as the folder, as signoff's post line may put it there
    bands = [word for word in options.rate if word in BANDS]
    folders = [word for word in options.rate if word not in BANDS] + [options.folder] * bool(options.folder)
    if len(folders) > 1:
        parser.error(f"one run folder, not {len(folders)}: {' '.join(folders)}")
    return main_rate(folders[0] if folders else None, bands or BANDS)


if __name__ == "__main__":
    sys.exit(command_line())
