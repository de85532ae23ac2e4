"""Record targets: the crossings and drift records, the run figures and the false-flag sigmas."""

import json
import pathlib
import subprocess
import sys
import tomllib

import pytest

from test_model import good_parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import false_flag_record  # noqa: E402
from model.fit import ParameterError  # noqa: E402


def run_script(name, *arguments):
    print(f"running {name} {' '.join(map(str, arguments))}", flush=True)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / name), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def dry_run(target):
    return subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True, timeout=60).stdout


# False-flag sigmas come from a run

VALUES = """row,where,value,unit,netlist
threshold_sigma_low,"slow_cold, sigma of 30 samples",0.69,mV pp,schematic
threshold_sigma_high,"slow_cold, sigma of 30 samples",0.733,mV pp,schematic
threshold_sigma_low,"tt, sigma of 30 samples",0.5,mV pp,schematic
"""


def test_sigmas_are_read_from_the_slow_cold_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert false_flag_record.read_sigmas(path) == {"low": 0.69, "high": 0.733}


def test_a_run_without_a_sigma_row_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(VALUES.splitlines()[:2]) + "\n")
    with pytest.raises(ParameterError) as error:
        false_flag_record.read_sigmas(path)
    assert str(error.value) == f"{path}: no threshold_sigma_high at slow_cold"


def test_false_flags_target_types_in_no_sigma():
    commands = dry_run("false-flags")
    assert "--sigmas build/signoff/hiprim/spec/values.csv" in commands
    assert "--sigma-low-mvpp" not in commands and "--sigma-high-mvpp" not in commands


# Records judged by the sign-off command

@pytest.mark.parametrize("name", ["crossings", "drift", "trim"])
def test_record_targets_run_their_configuration(name):
    commands = dry_run("trim-record" if name == "trim" else name)
    assert f"signoff run signoff/records/{name}.toml" in commands
    assert f"scripts/record_figures.py build/signoff/hiprim_{name}_record runs/{name}.csv" in commands


@pytest.mark.parametrize("name", ["crossings", "drift", "trim"])
def test_record_configurations_set_ibias_at_every_corner(name):
    config = tomllib.loads((ROOT / "signoff" / "records" / f"{name}.toml").read_text())
    assert "benches/ibias.inc" not in config.get("spice", {}).get("include", [])
    for corner in config["corner"]:
        assert "ib" in corner["params"], corner["name"]
        assert corner["params"]["vmon"] == corner["vdd"], corner["name"]


@pytest.mark.parametrize("name", ["crossings", "drift"])
def test_untrimmed_records_take_the_nominal_code(name):
    config = tomllib.loads((ROOT / "signoff" / "records" / f"{name}.toml").read_text())
    assert config["spice"]["include"] == ["benches/trim_nominal.inc"]


def test_trim_record_sets_the_codes_at_every_corner():
    print("checking that no include overrides the trim record's codes")
    config = tomllib.loads((ROOT / "signoff" / "records" / "trim.toml").read_text())
    assert "include" not in config["spice"]
    for corner in config["corner"]:
        assert {"trim_low", "trim_high"} <= set(corner["params"]), corner["name"]


def test_crossings_record_holds_the_ibias_cases():
    corners = {corner["name"]: corner for corner in tomllib.loads(
        (ROOT / "signoff" / "records" / "crossings.toml").read_text())["corner"]}
    assert corners["ff_hot_low_ibias_1.1"]["params"]["ib"] == pytest.approx(11e-6)
    assert corners["ff_hot_low_ibias_1.1"]["res"] == "wcs"
    assert corners["tt_cold_ibias_0.9"]["params"]["ib"] == pytest.approx(9e-6)
    assert corners["tt_cold_ibias_0.9"]["temp"] == -40
    assert corners["ff_cold_high_bcs"]["res"] == "bcs" and corners["ff_cold_high_bcs"]["temp"] == -40
    assert corners["ff_cold_high_bcs_ibias_0.9"]["params"]["ib"] == pytest.approx(9e-6)
    assert corners["ff_cold_high_bcs_ibias_0.9"]["res"] == "bcs"


def spec_folder(top, runs):
    """A signoff run folder with a table and one log for each (bench, corner)."""
    spec = top / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text("| Row |\n")
    for (bench, corner), log in runs.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log)
    return top


def test_record_lists_every_figure(tmp_path):
    folder = spec_folder(tmp_path / "run", {("threshold", "tt"): "low_mvpp = 15.8\nhigh_mvpp = 15.9\n"})
    result = run_script("record_figures.py", folder, tmp_path / "out.csv", "--command", "make crossings",
                        "--verdict", "SIGNOFF PASS")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.csv").read_text().splitlines()
    assert lines[1:] == ["bench,corner,figure,value", "threshold,tt,low_mvpp,15.8", "threshold,tt,high_mvpp,15.9"]
    assert (tmp_path / "out.md").read_text().endswith("| Row |\n\nSIGNOFF PASS\n")


@pytest.mark.parametrize("verdict, code", [
    ("SIGNOFF PASS hiprim_crossings_record: 2 passed; not applicable: logic", 0),
    ("SIGNOFF FAIL hiprim_crossings_record (not signed off): 1 passed; failed: spec", 1),
    ("SIGNOFF OPEN hiprim_crossings_record: 1 passed", 1),
    ("", 1),
])
def test_record_judges_the_verdict_line(tmp_path, verdict, code):
    folder = spec_folder(tmp_path / "run", {("threshold", "tt"): "low_mvpp = 15.8\n"})
    result = run_script("record_figures.py", folder, tmp_path / "out.csv", "--command", "make crossings",
                        "--verdict", verdict)
    assert result.returncode == code, result.stderr
    assert (tmp_path / "out.md").read_text().endswith(f"| Row |\n\n{verdict}\n")


def test_record_of_a_failed_run_fails(tmp_path):
    folder = spec_folder(tmp_path / "run", {("threshold", "tt"): "low_mvpp = 15.8\n",
                                            ("threshold", "ff_hot_low"): "Error: no such vector\n"})
    result = run_script("record_figures.py", folder, tmp_path / "out.csv", "--command", "make crossings")
    assert result.returncode == 1
    assert "threshold,ff_hot_low,,no figure" in (tmp_path / "out.csv").read_text().splitlines()
    assert "2 runs, 1 without a figure" in result.stdout


def test_record_without_a_table_fails(tmp_path):
    result = run_script("record_figures.py", tmp_path, tmp_path / "out.csv", "--command", "make crossings")
    assert result.returncode == 1
    assert result.stderr == f"record: {tmp_path}/spec/table.md: no such file\n"


# Drift record

def drift_folder(top, hot_ratio, hot_filter_gain):
    """Threshold logs at every drift corner, and model parameters with one part moved hot."""
    runs = {}
    for process in ("tt", "ss", "ff"):
        runs[("threshold", f"{process}_nominal")] = "low_mvpp = 17.0\nhigh_mvpp = 17.0\n"
        for extreme in ("cold_low", "cold_high", "hot_low", "hot_high"):
            value = 17.0 * (hot_ratio if extreme.startswith("hot") else 1.0)
            runs[("threshold", f"{process}_{extreme}")] = f"low_mvpp = {value}\nhigh_mvpp = 17.0\n"
    for corner in ("tt_cold_nominal", "tt_nominal", "tt_hot_nominal"):
        runs[("model", corner)] = "error_mvpp = 0.1\n"
    folder = spec_folder(top, runs)
    for corner in ("tt_cold_nominal", "tt_nominal", "tt_hot_nominal"):
        tree = json.loads(json.dumps(good_parameters()))
        if corner == "tt_hot_nominal":
            for band in tree["bands"].values():
                band["filter"]["gain"] *= hot_filter_gain
        (folder / "spec" / "model" / corner / "parameters.json").write_text(json.dumps(tree))
    return folder


def test_drift_ratios_and_the_filter_share(tmp_path):
    folder = drift_folder(tmp_path / "run", 1.10, 0.9)
    result = run_script("drift_record.py", folder, tmp_path / "drift.txt", "--command", "make drift")
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tmp_path / "drift.txt").read_text()
    assert "tt_hot_low       18.700   17.000      1.100       1.000  met" in text
    # The whole drift of 100 ln(1 / 0.9) = 10.5 % is the filter's, since threshold goes as 1 / gain
    assert "  drift at tt_hot_nominal against tt_nominal, log percent: +10.5, of which" in text
    assert f"    {'filter centre gain':<22}{'+10.5':>7}" in text
    assert f"    {'first gain stage':<22}{'+0.0':>7}" in text
    assert text.endswith("Corners outside 0.88 to 1.12 or without a reading: none\n")


def test_drift_outside_the_limits_fails(tmp_path):
    folder = drift_folder(tmp_path / "run", 1.13, 0.9)
    result = run_script("drift_record.py", folder, tmp_path / "drift.txt", "--command", "make drift")
    assert result.returncode == 1
    assert (tmp_path / "drift.txt").read_text().endswith(
        "Corners outside 0.88 to 1.12 or without a reading: tt_hot_low, tt_hot_high, ss_hot_low, ss_hot_high, "
        "ff_hot_low, ff_hot_high\n")
