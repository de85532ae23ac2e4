"""The settled power-up state that the operating-point benches start from."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import settled_op  # noqa: E402
from model.fit import ParameterError  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_last_point_keeps_nodes_of_the_last_row(tmp_path):
    path = write(tmp_path / "settled_low.txt",
                 " time vdd xdut.v1 vdd#branch n.xdut.xbias.xi1n.nsg13_lv_nmos#GP held since\n"
                 " 3.99e-05 1.08 0.59 -3e-04 0.1 2 3\n"
                 " 4.00e-05 1.08 0.595203 -3.1e-04 0.2 2 3\n")
    assert settled_op.last_point(path) == {"vdd": 1.08, "xdut.v1": 0.595203}


def test_last_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(settled_op.SettleError, match="^settled_high.txt: not written$"):
        settled_op.last_point(tmp_path / "settled_high.txt")


def test_last_point_refuses_a_short_row(tmp_path):
    path = write(tmp_path / "settled_low.txt", " time vdd xdut.v1\n 4e-05 1.08\n")
    with pytest.raises(ParameterError, match="settled_low.txt: rows do not match the header$"):
        settled_op.last_point(path)


def test_last_point_refuses_a_file_of_names_only(tmp_path):
    path = write(tmp_path / "settled_low.txt", " time vdd xdut.v1\n")
    with pytest.raises(ParameterError, match="settled_low.txt: no data rows$"):
        settled_op.last_point(path)


def test_last_point_refuses_a_diverged_state(tmp_path):
    path = write(tmp_path / "settled_low.txt", " time vdd xdut.v1\n 4e-05 1.08 nan\n")
    with pytest.raises(ParameterError, match="settled_low.txt: rows do not match the header$"):
        settled_op.last_point(path)


def test_nodesets_follow_the_range(tmp_path):
    path = tmp_path / "settled.inc"
    settled_op.write_nodesets(path, {"xdut.slo": 1.08, "xdut.v1": 0.5952}, {"xdut.slo": 0.0, "xdut.v1": 0.5949})
    lines = path.read_text().splitlines()
    assert lines[1:] == [".nodeset v(xdut.slo)={1.08*(1-range_v)+0*range_v}",
                         ".nodeset v(xdut.v1)={0.5952*(1-range_v)+0.5949*range_v}"]


def test_nodesets_refuse_ranges_that_differ(tmp_path):
    with pytest.raises(settled_op.SettleError, match="name different nodes"):
        settled_op.write_nodesets(tmp_path / "settled.inc", {"a": 1.0}, {"b": 1.0})


def test_the_bench_fails_without_its_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settled_op.main(["benches/ac.sp"]) == 1
    assert capsys.readouterr().err == "error: environment variable SIGNOFF_DIR is not set\n"
