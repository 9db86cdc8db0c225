"""Figures read from the flow's reports."""

import os
import sys
from pathlib import Path

import pytest

from lysdelta.flow import (antenna_violations, figures, kit_drc_violations, read_report,
                           route_violations, run, worst_over_corners, worst_slacks)
from lysdelta.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def test_slacks_of_a_routed_run():
    assert worst_slacks(read("sta_slow.log")) == pytest.approx((12.6091, 0.8592))
    assert worst_slacks(read("sta_fast.log")) == pytest.approx((14.4493, 0.2493))


def test_worst_corner_is_picked_in_both_orders():
    slow_setup, slow_hold = worst_slacks(read("sta_slow.log"))
    fast_setup, fast_hold = worst_slacks(read("sta_fast.log"))
    assert worst_over_corners({"slow": slow_setup, "fast": fast_setup}) == (slow_setup, "slow")
    assert worst_over_corners({"fast": fast_setup, "slow": slow_setup}) == (slow_setup, "slow")
    assert worst_over_corners({"slow": slow_hold, "fast": fast_hold}) == (fast_hold, "fast")
    assert worst_over_corners({"fast": fast_hold, "slow": slow_hold}) == (fast_hold, "fast")
    assert worst_over_corners({"slow": 0.5, "fast": -0.25}) == (-0.25, "fast")


def test_no_corner_fails():
    with pytest.raises(MeasureError):
        worst_over_corners({})


def test_unconstrained_design_fails():
    with pytest.raises(MeasureError, match="check_setup"):
        worst_slacks(read("sta_no_clock.log"))


def test_garbled_or_cut_timing_log_fails():
    with pytest.raises(MeasureError, match="not a number"):
        worst_slacks(read("sta_garbled.log"))
    text = read("sta_slow.log")
    with pytest.raises(MeasureError):
        worst_slacks(text[: len(text) // 2])
    with pytest.raises(MeasureError):
        worst_slacks(text.replace("worst slack min", "worst slack"))
    with pytest.raises(MeasureError):
        worst_slacks(text + "worst slack max 3.0\n")
    with pytest.raises(MeasureError):
        worst_slacks("")


def test_route_violations_after_the_last_iteration():
    assert route_violations(read("route.log")) == 0
    assert route_violations(read("route_left_violations.log")) == 3


def test_garbled_route_log_fails():
    with pytest.raises(MeasureError):
        route_violations(read("route_garbled.log"))
    with pytest.raises(MeasureError):
        route_violations("")


def test_kit_drc_keeps_chip_density_apart():
    assert kit_drc_violations(read("drc.lyrdb")) == (0, 15)
    assert kit_drc_violations(read("drc_spacing.lyrdb")) == (3, 15)


def test_garbled_kit_drc_report_fails():
    text = read("drc.lyrdb")
    with pytest.raises(MeasureError, match="not readable"):
        kit_drc_violations(text[: len(text) // 2])
    with pytest.raises(MeasureError, match="unknown rule"):
        kit_drc_violations(text.replace("'M3.j/k'", "'M9.x'"))
    with pytest.raises(MeasureError):
        kit_drc_violations("<report-database></report-database>")
    with pytest.raises(MeasureError):
        kit_drc_violations("DRC not supported on this platform")


def test_antenna_violations_add_nets_and_pins():
    assert antenna_violations(read("antenna.log")) == 0
    assert antenna_violations(read("antenna_violations.log")) == 6


def test_missing_or_repeated_antenna_check_fails():
    with pytest.raises(MeasureError):
        antenna_violations("")
    with pytest.raises(MeasureError):
        antenna_violations(read("antenna.log").splitlines()[0])
    with pytest.raises(MeasureError):
        antenna_violations(read("antenna.log") * 2)


def test_failing_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="exited with 3"):
        run([sys.executable, "-c", "import sys; print('step failed'); sys.exit(3)"],
            tmp_path / "step.log", dict(os.environ), tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such report"):
        read_report(tmp_path / "5_2_route.log")


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError):
        figures(tmp_path / "work")
