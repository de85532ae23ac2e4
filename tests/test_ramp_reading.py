"""Threshold reading from amplitude-ramp records."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from model import ramp_reading
from model.ramp_reading import RecordError, read_threshold

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
TONE_HZ = 2e6
START_S = 20e-6
END_S = 180e-6
VDD = 1.2
RATE_MVPP_PER_S = 32.0 / (END_S - START_S)


def amplitude_mvpp(time):
    return np.clip((time - START_S) * RATE_MVPP_PER_S, 0.0, None)


def write_record(folder, band, trip_mvpp, columns=("time", "vmon", "flag", "gap"), chatter=False, power_up=False):
    """Write a ramp record whose FLAG rises when the amplitude passes trip_mvpp."""
    time = np.arange(0.0, END_S + 1e-6, 1.0 / TONE_HZ / 60)
    vmon = VDD + 0.5e-3 * amplitude_mvpp(time) * np.sin(2 * math.pi * TONE_HZ * (time - START_S))
    if power_up:
        vmon = vmon * np.clip(time / 1e-6, 0.0, 1.0)
    trip_s = START_S + trip_mvpp / RATE_MVPP_PER_S
    flag = VDD * np.clip((time - trip_s) / 2e-9, 0.0, 1.0)
    if chatter:
        dip = (time > trip_s + 5e-6) & (time < trip_s + 6e-6)
        flag[dip] = 0.0
    gap = np.where(time < trip_s, 0.115, -0.01)
    values = {"time": time, "vmon": vmon, "flag": flag, "gap": gap}
    with open(folder / f"ramp_{band}.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(values[name] for name in columns)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(folder / f"ramp_{band}.meta", "w") as handle:
        handle.write(f"tone_hz {TONE_HZ}\nstart_s {START_S}\nend_s {END_S}\nvdd {VDD}\n")
    return folder / f"ramp_{band}.txt", folder / f"ramp_{band}.meta"


def refusal(record, meta):
    with pytest.raises(RecordError) as error:
        read_threshold(record, meta)
    return str(error.value)


@pytest.mark.parametrize("trip_mvpp", [12.0, 18.0, 26.0])
def test_known_ramp_reads_within_two_percent(tmp_path, trip_mvpp):
    reading = read_threshold(*write_record(tmp_path, "low", trip_mvpp))
    assert reading.threshold_mvpp == pytest.approx(trip_mvpp, rel=0.02)
    assert reading.extra_edges == 0


def test_column_order_is_read_from_the_header(tmp_path):
    paths = write_record(tmp_path, "low", 18.0, columns=("gap", "flag", "time", "vmon"))
    assert read_threshold(*paths).threshold_mvpp == pytest.approx(18.0, rel=0.02)


def test_chatter_after_the_first_rise_is_counted(tmp_path):
    reading = read_threshold(*write_record(tmp_path, "low", 18.0, chatter=True))
    assert reading.threshold_mvpp == pytest.approx(18.0, rel=0.02)
    assert reading.extra_edges == 2


def test_swapped_flag_and_vmon_columns_fail(tmp_path):
    record, meta = write_record(tmp_path, "low", 18.0)
    lines = record.read_text().splitlines()
    lines[0] = "time flag vmon gap"
    record.write_text("\n".join(lines) + "\n")
    assert refusal(record, meta) == f"{record}: vmon swings 1.2 V, more than a ripple (columns swapped?)"


def test_missing_record_fails(tmp_path):
    record = tmp_path / "ramp_low.txt"
    assert refusal(record, CASES / "ramp_low.meta") == f"{record}: no such file"


def test_empty_record_fails(tmp_path):
    record = tmp_path / "ramp_low.txt"
    record.write_text("")
    assert refusal(record, CASES / "ramp_low.meta") == f"{record}: empty record"


def test_garbled_record_fails():
    record = CASES / "ramp_garbled.txt"
    expected = f"{record}:4: not a number in '2.0000000e-09  1.20006#2e+00  0.0000000e+00  1.1500000e-01'"
    assert refusal(record, CASES / "ramp_low.meta") == expected


def test_unsettled_inputs_fail(tmp_path):
    record, meta = write_record(tmp_path, "low", 18.0)
    data = np.loadtxt(record, skiprows=1)
    data[:, 3] += np.where(data[:, 0] < START_S, data[:, 0] * 1e3, 0.0)
    np.savetxt(record, data, header="time vmon flag gap", comments="")
    assert refusal(record, meta) == f"{record}: comparator inputs moved 20 mV in the last us before the ramp"


def test_main_prints_no_figure_for_a_broken_record(tmp_path, capsys):
    write_record(tmp_path, "low", 18.0)
    (tmp_path / "ramp_high.txt").write_text("time vmon flag gap\n1 2 3\n")
    (tmp_path / "ramp_high.meta").write_text((CASES / "ramp_low.meta").read_text())
    assert ramp_reading.main(str(tmp_path)) == 1
    printed = capsys.readouterr().out
    assert "low_mvpp = " in printed
    assert "high_mvpp" not in printed
    assert "range_split_pct" not in printed


def test_main_prints_both_ranges_and_their_split(tmp_path, capsys):
    write_record(tmp_path, "low", 18.0)
    write_record(tmp_path, "high", 20.0)
    assert ramp_reading.main(str(tmp_path)) == 0
    printed = capsys.readouterr().out
    split = float(printed.split("range_split_pct = ")[1].split()[0])
    assert split == pytest.approx(200 * 2 / 38, rel=0.03)


def figures(printed):
    return [line for line in printed.splitlines() if " = " in line]


def test_rate_shift_is_taken_against_the_full_rate_reading(tmp_path, capsys):
    # Rise from 18.0 to 18.9 in the 2 MHz range and fall from 18.9 to 18.0 in the 20 MHz range.
    # The sine fit over the last tone period reads 0.05 mV pp below each trip, so the shifts are
    # 0.9 / 17.95 and 0.9 / 18.85, and a swapped denominator trades the two.
    for band, full_mvpp, half_mvpp in (("low", 18.0, 18.9), ("high", 18.9, 18.0)):
        write_record(tmp_path, band, full_mvpp)
        write_record(tmp_path, f"{band}_half", half_mvpp)
    assert ramp_reading.main_rate(str(tmp_path)) == 0
    assert figures(capsys.readouterr().out) == [
        "low_mvpp = 17.9501",
        "low_half_rate_mvpp = 18.8501",
        "rate_shift_low_pct = 5.014",
        "high_mvpp = 18.8501",
        "high_half_rate_mvpp = 17.9501",
        "rate_shift_high_pct = 4.775",
    ]


def test_rate_without_the_half_rate_record_prints_no_shift(tmp_path, capsys):
    for band in ("low", "high"):
        write_record(tmp_path, band, 18.0)
    assert ramp_reading.main_rate(str(tmp_path)) == 1
    assert "rate_shift" not in capsys.readouterr().out


def test_rate_for_one_range_reads_only_its_records(tmp_path, capsys):
    write_record(tmp_path, "high", 18.0)
    write_record(tmp_path, "high_half", 18.3)
    assert ramp_reading.main_rate(str(tmp_path), ("high",)) == 0
    printed = capsys.readouterr().out
    assert "rate_shift_high_pct = " in printed
    assert "low" not in printed
    assert ramp_reading.main_rate(str(tmp_path), ("low",)) == 1


def test_power_up_before_the_lead_in_is_left_out(tmp_path):
    record, meta = write_record(tmp_path, "low", 18.0, power_up=True)
    assert read_threshold(record, meta).threshold_mvpp == pytest.approx(18.0, rel=0.02)


def test_power_up_inside_the_lead_in_fails(tmp_path):
    record, meta = write_record(tmp_path, "low", 18.0, power_up=True)
    meta.write_text(meta.read_text().replace(f"start_s {START_S}", "start_s 1.5e-06"))
    assert refusal(record, meta) == f"{record}: vmon swings 1.22 V, more than a ripple (columns swapped?)"


# Command line

def run_script(arguments, folder=None, cwd=ROOT):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    print(f"running ramp_reading.py {' '.join(arguments)} in {cwd}", flush=True)
    return subprocess.run([sys.executable, str(ROOT / "model" / "ramp_reading.py"), *arguments], cwd=cwd,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_help_prints_the_usage(tmp_path):
    result = run_script(["--help"], cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("usage: ramp_reading.py [-h] [--rate [RANGE ...]] [FOLDER]\n")
    assert "--help/ramp_low" not in result.stdout
    assert result.stderr == ""


def test_unknown_option_is_refused(tmp_path):
    result = run_script(["--folder", str(tmp_path)])
    assert result.returncode == 2
    assert result.stderr.endswith("ramp_reading.py: error: unrecognized arguments: --folder\n")
    assert result.stdout == ""


def test_post_line_reads_the_signoff_folder(tmp_path):
    write_record(tmp_path, "low", 18.0)
    write_record(tmp_path, "high", 20.0)
    result = run_script([], folder=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == ["low_mvpp = 17.9501", "extra_edges_low = 0", "high_mvpp = 19.9500",
                                      "extra_edges_high = 0", "range_split_pct = 10.554"]


def test_without_a_folder_the_current_one_is_read(tmp_path):
    write_record(tmp_path, "low", 18.0)
    write_record(tmp_path, "high", 20.0)
    result = run_script([], cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "reading ./ramp_low.txt" in result.stdout


def test_folder_argument_is_read(tmp_path):
    write_record(tmp_path, "low", 18.0)
    result = run_script([str(tmp_path)])
    assert result.returncode == 1
    assert figures(result.stdout) == ["low_mvpp = 17.9501", "extra_edges_low = 0"]
    assert result.stderr == f"error: high range: {tmp_path}/ramp_high.meta: no such file\n"


@pytest.mark.parametrize("band", ["low", "high"])
def test_rate_post_line_reads_one_range(tmp_path, band):
    write_record(tmp_path, band, 18.0)
    write_record(tmp_path, f"{band}_half", 18.9)
    result = run_script(["--rate", band], folder=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == [f"{band}_mvpp = 17.9501", f"{band}_half_rate_mvpp = 18.8501",
                                      f"rate_shift_{band}_pct = 5.014"]


def test_rate_takes_a_folder_after_the_range(tmp_path):
    write_record(tmp_path, "high", 18.0)
    write_record(tmp_path, "high_half", 18.9)
    result = run_script(["--rate", "high", str(tmp_path)])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rate_shift_high_pct = 5.014" in result.stdout
    assert "low" not in result.stdout
