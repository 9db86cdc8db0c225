"""Known-answer tests of the integrator bench figures."""

import math

import numpy as np
import pytest

from lysdelta.integrators import NAMES, PARAMETERS, figures, main, read_parameters
from lysdelta.measure import MeasureError, overshoot_pct, plane_fit
from lysdelta.waves import WaveError

STEP = 0.1e-9
SEGMENT = 360e-9
TIMING = {"t_cycle": 40e-9, "v_half": 0.6, "t_hd2": 1.5e-6, "t_sq1": 5e-6, "t_sq2": 2e-6, "t_seg": SEGMENT}
OUT_LEVELS = [0.60, 0.64, 0.58, 0.66, 0.55, 0.63, 0.61]
VDDL_LEVELS = [0.95, 0.96, 0.95, 0.97, 0.94, 0.95, 0.96]


def flat(time, start, levels):
    """Levels held around each segment end start + k * SEGMENT."""
    index = np.clip(np.round((time - start) / SEGMENT), 0, len(levels) - 1).astype(int)
    return np.asarray(levels)[index]


def fast_step(time, start, height, overshoot):
    """A step at start that rises past its height by overshoot and settles within 30 ns."""
    after = time - start
    bump = np.interp(after, [0, 10e-9, 30e-9], [overshoot, overshoot, 0.0], left=0.0, right=0.0)
    step = np.where(after >= 0, height * (1 + bump), 0.0)
    # add a spike on the edge and a large swing after the window, both outside the figure
    step = np.where((after > 0) & (after < 0.4e-9), 3 * height, step)
    return np.where(after > 70e-9, 4 * height, step)


def stage(time, start, slope_out, slope_vddl, offset, height, overshoot):
    out = flat(time, start, OUT_LEVELS)
    vddl = flat(time, start, VDDL_LEVELS)
    gate = 0.5 + slope_out * (out - 0.6) + slope_vddl * (vddl - 0.95) - offset
    out = out + fast_step(time, start + 6 * SEGMENT + 40e-9, height, overshoot)
    return out, gate, vddl


def synthetic(done_at=1.0e-6, first=(-0.02, 0.3, 4e-3, -0.05, 0.015), second=(-0.01, -0.2, -2e-3, 0.08, 0.03)):
    """A bench record with known slopes, offsets and overshoots of both stages."""
    time = np.arange(0, 8e-6, STEP)
    done = np.interp(time, [0, done_at, done_at + 1e-9], [0.0, 0.0, 1.2])
    out1, gate1, vddl1 = stage(time, TIMING["t_sq1"], *first)
    out2, gate2, vddl2 = stage(time, TIMING["t_sq2"], *second)
    waves = {"done": done, "out1": out1, "g1": gate1, "out2": out2, "g2": gate2, "vddl1": vddl1, "vddl2": vddl2}
    return {name: (time, waves[name]) for name in NAMES}


def write_run(folder, waves, timing=TIMING):
    """Write the record and its timing as the deck does."""
    columns = []
    for name in NAMES:
        columns.extend(waves[name])
    np.savetxt(folder / "integrators.dat", np.column_stack(columns), fmt="% .15e")
    (folder / "integrators.par").write_text("".join(f"{name} = {value:.15e}\n" for name, value in timing.items()))


def test_gain_of_each_stage():
    result = figures(synthetic(), TIMING)
    assert result["gain1_db"] == pytest.approx(20 * math.log10(50), abs=1e-9)
    assert result["gain2_db"] == pytest.approx(40.0, abs=1e-9)


def test_supply_slope_and_offset_of_each_stage():
    result = figures(synthetic(), TIMING)
    assert result["trip_vddl1"] == pytest.approx(0.3, abs=1e-9)
    assert result["trip_vddl2"] == pytest.approx(-0.2, abs=1e-9)
    # OUT - G at the first segment end, where OUT is 0.6 V and VDDL 0.95 V
    assert result["op_offset1_mv"] == pytest.approx(1e3 * (0.6 - 0.5 + 4e-3), abs=1e-9)
    assert result["op_offset2_mv"] == pytest.approx(1e3 * (0.6 - 0.5 - 2e-3), abs=1e-9)


def test_overshoot_of_steps_in_both_directions():
    result = figures(synthetic(), TIMING)
    assert result["overshoot1_pct"] == pytest.approx(1.5, abs=1e-9)
    assert result["overshoot2_pct"] == pytest.approx(3.0, abs=1e-9)
    result = figures(synthetic(first=(-0.02, 0.3, 4e-3, 0.05, 0.03),
                               second=(-0.01, -0.2, -2e-3, -0.08, 0.015)), TIMING)
    assert result["overshoot1_pct"] == pytest.approx(3.0, abs=1e-9)
    assert result["overshoot2_pct"] == pytest.approx(1.5, abs=1e-9)


def test_undershoot_reads_zero():
    result = figures(synthetic(first=(-0.02, 0.3, 4e-3, -0.05, -0.02)), TIMING)
    assert result["overshoot1_pct"] == 0.0


def test_done_after_the_hold_is_refused():
    # the hold at 1.5 us must come at least half a cycle after DONE
    figures(synthetic(done_at=1.5e-6 - 25e-9), TIMING)
    with pytest.raises(MeasureError, match="DONE"):
        figures(synthetic(done_at=1.5e-6 - 15e-9), TIMING)
    with pytest.raises(MeasureError):
        figures(synthetic(done_at=9e-6), TIMING)


def test_plane_fit_separates_the_regressors():
    first = np.array([0.0, 1.0, 0.0, 1.0, 2.0])
    second = np.array([0.0, 0.0, 1.0, 1.0, 3.0])
    assert plane_fit(2 * first - 3 * second + 1, first, second) == pytest.approx((2.0, -3.0))
    with pytest.raises(MeasureError):
        plane_fit(first, first, 2 * first)


def test_overshoot_window_ends_at_stop():
    time = np.linspace(0, 10, 101)
    value = np.where(time < 1, 0.0, 1.0)
    value[50] = 1.2
    assert overshoot_pct(time, value, 1, 0.0, 1.0) == pytest.approx(20.0)
    assert overshoot_pct(time, value, 1, 0.0, 1.0, stop=4.9) == 0.0


def test_main_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path, synthetic())
    assert main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert sorted(printed) == sorted(["gain1_db", "gain2_db", "overshoot1_pct", "overshoot2_pct",
                                      "trip_vddl1", "trip_vddl2", "op_offset1_mv", "op_offset2_mv"])
    assert float(printed["gain2_db"]) == pytest.approx(40.0, abs=1e-4)


def test_missing_files_fail(tmp_path, capsys):
    assert main(["--folder", str(tmp_path)]) == 1
    write_run(tmp_path, synthetic())
    (tmp_path / "integrators.par").unlink()
    assert main(["--folder", str(tmp_path)]) == 1
    assert "integrators.par" in capsys.readouterr().err


def test_garbled_files_fail(tmp_path, capsys):
    write_run(tmp_path, synthetic())
    with (tmp_path / "integrators.dat").open("a") as handle:
        handle.write("8e-6 0.6 8e-6\n")
    assert main(["--folder", str(tmp_path)]) == 1
    assert "columns" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "t_cycle = 4e-08\nv_half = 0.6\nt_hd2 = 1.5e-06\nt_sq1 = 5e-06\nt_sq2 = 2e-06\n",
    "t_cycle = 4e-08\nv_half = 0.6\nt_hd2 = 1.5e-06\nt_sq1 = 5e-06\nt_sq2 = 2e-06\nt_seg = 3.6e-07\nt_seg = 3.6e-07\n",
    "t_cycle = 4e-08\nv_half = 0.6\nt_hd2 = 1.5e-06\nt_sq1 = 5e-06\nt_sq2 = 2e-06\nt_seg = 3.6e-0x\n",
    "t_cycle = 4e-08\nv_half = 0.6\nt_hd2 = 1.5e-06\nt_sq1 = 5e-06\nt_sq2 = 2e-06\nt_seg 3.6e-07\n",
    "t_cycle = 4e-08\nv_half = 0.6\nt_hd2 = 1.5e-06\nt_sq1 = 5e-06\nt_sq2 = 2e-06\nt_seg = nan\n",
    "t_cycle = 4e-08\nv_half = 0.6\nt_hd2 = 1.5e-06\nt_sq1 = 5e-06\nt_sq2 = 2e-06\nt_seg = 3.6e-07\nt_step = 1\n",
])
def test_garbled_timing_fails(tmp_path, text):
    path = tmp_path / "integrators.par"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_parameters(path, PARAMETERS)


def test_timing_as_the_simulator_prints_it(tmp_path):
    path = tmp_path / "integrators.par"
    path.write_text("".join(f"{name} = {value:.15e}\n" for name, value in TIMING.items()))
    assert read_parameters(path, PARAMETERS) == pytest.approx(TIMING)
