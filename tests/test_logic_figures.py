"""Figures read from the logic benches' logs."""

from pathlib import Path

import pytest

from lysdelta import logic
from lysdelta.logic import reset_figures, search_figures
from lysdelta.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_search_bench_that_passes():
    assert search_figures(read("search_pass.log")) == {"failures": 0, "tests": 1525}


def test_search_bench_on_the_wrong_comparator_sense():
    assert search_figures(read("search_wrong_sense.log")) == {"failures": 113, "tests": 1525}


def test_search_bench_that_stopped_fails():
    with pytest.raises(MeasureError):
        search_figures(read("search_stopped.log"))
    with pytest.raises(MeasureError):
        search_figures("")


def test_search_bench_with_lost_fail_lines_fails():
    with pytest.raises(MeasureError, match="FAIL lines"):
        search_figures(read("search_fail_lines_lost.log"))


def test_reset_test_that_passes():
    assert reset_figures(read("reset_pass.log")) == {"unknown_outputs": 0, "reset_samples": 168}


def test_reset_test_with_cen_left_unknown():
    assert reset_figures(read("reset_cen_not_reset.log"))["unknown_outputs"] == 1


def test_garbled_reset_log_fails():
    with pytest.raises(MeasureError, match="not a count"):
        reset_figures(read("reset_garbled.log"))
    with pytest.raises(MeasureError):
        reset_figures(read("reset_pass.log").replace("samples = 168\n", ""))


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "RTL", CASES / "lysdelta_cal_unclosed.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
    assert "iverilog failed" in capsys.readouterr().err


def test_bench_that_stops_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(logic.BENCHES, "search", CASES / "fatal_bench.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
    assert "vvp exited" in capsys.readouterr().err
