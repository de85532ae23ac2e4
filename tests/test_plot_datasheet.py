"""Datasheet plots from signoff output folders."""

import os
import pathlib
import statistics
import struct
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
CORNERS = ("tt", "slow_cold", "fast_hot")
PLOTS = ("filter_response.png", "threshold_corners.png", "threshold_mismatch.png", "set_time.png")
CELLS = """* The cells of bench test
* hiprim_detector_pair, extracted by Magic
* hiprim_replica_tap, extracted by Magic
* hiprim_comparator, extracted by Magic
* hiprim_tap_mux, extracted by Magic
"""
FLAG_DECK = """set tone_mvpp = 40
set window = {window_40}
echo "set_us = $result_us"
set tone_mvpp = 8
set window = 10.5e-6
echo "quiet_us = $result_us"
set tone_mvpp = 20
set window = {window}
echo "set_20_us = $result_us"
set tone_mvpp = 26
echo "set_26_us = $result_us"
"""
CROSSINGS = """# written by make crossings (signoff run signoff/records/crossings.toml) on 2026-12-24
bench,corner,figure,value
threshold,ss_hot_low,low_mvpp,20.2
threshold,ss_hot_low,high_mvpp,19.3
threshold,tt_ibias_0,,no figure
"""


def run_folder(top, bench, point, log_name=None, log="", deck=None):
    folder = top / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    if log_name:
        (folder / log_name).write_text(log)
    if deck:
        (folder / "run.sp").write_text(deck)
    return folder


def write_output(top, threshold_rows=True, guard_fails=False):
    """Write a small folder shaped as signoff run leaves it, with made-up figures."""
    rows = []
    generator = np.random.default_rng(7)
    frequency = np.logspace(5, 8.5, 40)

    # Filter response a corner, a peak of 4 at each range's centre
    for corner in CORNERS:
        folder = run_folder(top, "ac", corner)
        for band, centre in (("low", 2e6), ("high", 20e6)):
            detune = frequency / centre - centre / frequency
            gain = 4 / np.sqrt(1 + (2.5 * detune) ** 2)
            lines = ["frequency gain"] + [f"{f:.6e} {g:.6e}" for f, g in zip(frequency, gain)]
            (folder / f"ac_{band}.txt").write_text("\n".join(lines) + "\n")

    # Threshold at the corners and under mismatch
    for index, corner in enumerate(CORNERS):
        run_folder(top, "threshold", corner, "post.log", "low_mvpp = 16.0\nhigh_mvpp = 16.5\n")
        if threshold_rows:
            rows += [f"threshold_window_low,{corner},{15.5 + index},mV pp,schematic",
                     f"threshold_window_high,{corner},{15.4 + index},mV pp,schematic"]
    samples = {band: np.round(16 + 0.7 * generator.standard_normal(30), 4) for band in ("low", "high")}
    for number in range(30):
        text = "".join(f"{band}_mvpp = {samples[band][number]:.4f}\n" for band in samples)
        run_folder(top, "threshold", f"slow_cold_sample_{number + 1}", "post.log", text)
    if threshold_rows:
        rows += [f"threshold_sigma_{band},\"slow_cold, sigma of 30 samples\",{statistics.stdev(samples[band])!r},mV pp,schematic"
                 for band in samples]

    # Set times at 20, 26 and 40 mV pp, one at 20 mV pp cut off by its window
    for band, scale, window in (("low", 1.0, 8), ("high", 0.17, 2)):
        deck = FLAG_DECK.format(window_40=f"{5.5 * scale}e-6", window=f"{window}e-6")
        for corner in CORNERS:
            late = 2.0 * scale
            if corner == "fast_hot":
                late = 1000 if guard_fails else window
            log = f"set_us = {scale}\nset_20_us = {late}\nset_26_us = {1.4 * scale}\n"
            run_folder(top, f"flag_{band}", corner, "run.log", log, deck)
            rows.append(f"flag_set_{band},{corner},{scale},us,schematic")

    spec = top / "spec"
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n")
    crossings = top / "crossings.csv"
    crossings.write_text(CROSSINGS)
    return crossings


def draw(top, crossings, out, *extra):
    command = [sys.executable, str(SCRIPT), str(top), "--crossings", str(crossings), "--out", str(out), *extra]
    print("running", " ".join(command), flush=True)
    environment = dict(os.environ, MPLCONFIGDIR=str(out.parent / "mpl"))
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env=environment)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_good_folder_draws_every_plot(tmp_path):
    top = tmp_path / "hiprim"
    crossings = write_output(top)
    out = tmp_path / "datasheet"
    done = draw(top, crossings, out, "--label", "abc1234")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    for name in PLOTS:
        assert png_size(out / name) == (640, 400)
        assert f"wrote {out / name}" in done.stdout
    assert "flag_low at fast_hot, 20 mV pp: FLAG did not rise within the 8 us window" in done.stdout


def test_missing_threshold_rows_fail(tmp_path):
    top = tmp_path / "hiprim"
    crossings = write_output(top, threshold_rows=False)
    out = tmp_path / "datasheet"
    done = draw(top, crossings, out, "--only", "threshold_corners.png", "--only", "threshold_mismatch.png")
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "no row threshold_window_low at tt" in done.stderr
    assert "no row threshold_sigma_low at slow_cold, sigma of 30 samples" in done.stderr
    assert not (out / "threshold_corners.png").exists()
    assert not (out / "threshold_mismatch.png").exists()


def test_guard_failure_is_not_plotted(tmp_path):
    top = tmp_path / "hiprim"
    crossings = write_output(top, guard_fails=True)
    out = tmp_path / "datasheet"
    done = draw(top, crossings, out, "--only", "set_time.png")
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "start guard failed" in done.stderr and "fast_hot, 20 mV pp" in done.stderr
    assert not (out / "set_time.png").exists()


def test_missing_values_file_fails(tmp_path):
    out = tmp_path / "datasheet"
    done = draw(tmp_path / "nothing", tmp_path / "crossings.csv", out)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "values.csv is missing" in done.stderr
    assert not out.exists()
