"""Trim: the DAC in the model, the test condition's header and CODE_NOMINAL."""

import dataclasses
import os
import re

import numpy as np
import pytest

from model import trim
from model.fit import ParameterError
from model.hiprim_model import (CODE_NOMINAL, Band, Biquad, Comparator, Dac, Detector, Device, GainStage,
                                thermal_voltage)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UT = thermal_voltage(27.0)


def typical_band():
    frequency = np.geomspace(1e5, 4e8, 50)
    device = Device(1.4e-6, 0.34, 1.16, UT)
    return Band(Biquad(2e6, 2.5, 4.0), GainStage(2.1, 8e4, 7e7), GainStage(2.1, 8e4, 1.5e8),
                Detector(device, 1.07e-6, 0.8, 5e-7), 0.0512, Comparator(-0.0083, 0.0083),
                frequency, np.full(frequency.size, 5e-8),
                Dac(0.0308, 0.00204, CODE_NOMINAL))


def test_offset_is_the_fixed_part_plus_whole_units():
    print("checking the DAC's offset at three codes")
    dac = Dac(0.030, 0.002, CODE_NOMINAL)
    assert dac.offset_v(0) == pytest.approx(0.030)
    assert dac.offset_v(31) == pytest.approx(0.092)
    assert dac.offset_v(31) - dac.offset_v(30) == pytest.approx(0.002)


def test_threshold_rises_with_the_code():
    print("checking that every step of the model's DAC raises the threshold")
    band = typical_band()
    thresholds = [band.at_code(code).threshold_mvpp() for code in range(32)]
    assert band.at_code(CODE_NOMINAL).threshold_mvpp() == pytest.approx(band.threshold_mvpp())
    assert all(np.diff(thresholds) > 0)


def test_trim_code_is_the_first_code_down_that_sets():
    print("checking the model's trim search against its own thresholds")
    band = typical_band()
    tone = 18.18
    code = band.trim_code(tone)
    assert 0 < code < 31
    assert band.at_code(code).threshold_mvpp() <= tone < band.at_code(code + 1).threshold_mvpp()


def test_trim_code_is_zero_when_no_code_sets():
    print("checking a tone below every code's threshold")
    band = typical_band()
    assert band.trim_code(1.0) == 0


def test_model_without_dac_refuses_another_code():
    band = dataclasses.replace(typical_band(), dac=None)
    with pytest.raises(ValueError, match="DAC"):
        band.at_code(12)


def test_nominal_code_matches_the_benches():
    print("checking CODE_NOMINAL against benches/trim_nominal.inc")
    with open(os.path.join(ROOT, "benches", "trim_nominal.inc")) as handle:
        text = handle.read()
    codes = re.findall(r"trim_(?:low|high)=(\d+)", text)
    assert codes == [str(CODE_NOMINAL)] * 2


def write_header(folder, lines):
    path = folder / "header.spice"
    path.write_text("".join(line + "\n" for line in lines))
    return str(path)


def test_test_header_takes_27_c_and_1v2(tmp_path, monkeypatch):
    print("checking the trim's header at the test condition")
    header = write_header(tmp_path, ["* slow_cold", ".lib models.lib mos_ss", ".temp -40", ".param vdd=1.08",
                                     ".param vmon=1.08", ".param ib=1e-05"])
    monkeypatch.setenv("SIGNOFF_HEADER", header)
    path = trim.test_header(str(tmp_path))
    with open(path) as handle:
        lines = handle.read().splitlines()
    assert lines == ["* slow_cold", ".lib models.lib mos_ss", ".temp 27", ".param vdd=1.2", ".param vmon=1.2",
                     ".param ib=1e-05"]


@pytest.mark.parametrize("missing", [".temp -40", ".param vmon=1.08"])
def test_test_header_refuses_a_header_it_cannot_move(tmp_path, monkeypatch, missing):
    lines = [".lib models.lib mos_ss", ".temp -40", ".param vdd=1.08", ".param vmon=1.08"]
    lines.remove(missing)
    monkeypatch.setenv("SIGNOFF_HEADER", write_header(tmp_path, lines))
    with pytest.raises(ParameterError, match="expected one line"):
        trim.test_header(str(tmp_path))


def test_printed_figures_refuse_a_missing_one(tmp_path):
    print("checking that a search log without its code is refused")
    log = tmp_path / "trim.log"
    log.write_text("FLAG stayed low down to code 0\ntrim_tone_mvpp = 18.1796\ntrim_centre_mhz = 1.98258\n")
    with pytest.raises(trim.bench.SimulationError, match="trim_code not printed"):
        trim.printed(str(log), "trim_low_from_31", ("trim_code", "trim_tone_mvpp"))
    log.write_text("trim_code = 16\ntrim_tone_mvpp = 18.1796\n")
    assert trim.printed(str(log), "trim_low_from_31", ("trim_code",))["trim_code"] == 16
