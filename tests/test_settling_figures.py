"""Known-answer tests of the settling bench figures."""

import numpy as np
import pytest

from lysdelta.measure import MeasureError, line_value
from lysdelta.settling import NAMES, figures, main

PERIOD = 40e-9
SUPPLY = 1.2
HOLD_UP = 1.24e-6
HOLD_DOWN = 1.52e-6
TIMING = {"t_cycle": PERIOD, "v_half": SUPPLY / 2, "t_hold_up": HOLD_UP, "t_hold_down": HOLD_DOWN}
DRIFT = 20e-3 / 1e-6
TRIP = 0.45


def phase(time, rise, fall):
    """A clock phase with 1 ns edges, rising and falling at these offsets into every cycle."""
    offset = np.mod(time, PERIOD)
    return SUPPLY * np.clip(offset - rise, 0, 1e-9) * np.clip(fall - offset, 0, 1e-9) / 1e-18


def settling(time, start, step, error):
    """A step at start with a linear drift and an error that fades linearly over 40 ns."""
    after = time - start
    return step + DRIFT * after + error * np.clip(1 - after / 40e-9, 0, 1)


def synthetic(up=(0.2, -2e-3), down=(-0.19, 5e-3), done_at=1.0e-6):
    """A bench record with P2 rising 22.5 ns into each cycle and known steps and errors."""
    time = np.arange(0, 1.8e-6, 0.1e-9)
    done = np.interp(time, [0, done_at, done_at + 1e-9], [0.0, 0.0, SUPPLY])
    p1 = phase(time, 2e-9, 18e-9)
    p2 = phase(time, 22e-9, 38e-9)

    # place the held P2 of each step 22.5 ns into the cycle that starts 40 ns before the hold
    rise_up = HOLD_UP - PERIOD + 22.5e-9
    rise_down = HOLD_DOWN - PERIOD + 22.5e-9
    out = np.full_like(time, TRIP)
    window = (time >= rise_up) & (time < rise_up + 200e-9)
    out[window] = TRIP + settling(time[window], rise_up, *up)
    out[time >= rise_up + 200e-9] = 0.5
    later = time >= rise_down
    out[later] = 0.5 + settling(time[later], rise_down, *down)
    waves = {"done": done, "p1": p1, "p2": p2, "out1": out}
    return {name: (time, waves[name]) for name in NAMES}


def write_run(folder, waves, timing=TIMING):
    """Write the record and its timing as the deck does."""
    columns = []
    for name in NAMES:
        columns.extend(waves[name])
    np.savetxt(folder / "settling.dat", np.column_stack(columns), fmt="% .15e")
    (folder / "settling.par").write_text("".join(f"{name} = {value:.15e}\n" for name, value in timing.items()))


def test_steps_include_the_drift_to_16_ns():
    result = figures(synthetic(), TIMING)
    assert result["step_up_mv"] == pytest.approx(200.0 + 0.32, abs=1e-6)
    assert result["step_down_mv"] == pytest.approx(-190.0 + 0.32, abs=1e-6)


def test_errors_of_each_step():
    # the error has faded to 0.6 of its size at 16 ns
    result = figures(synthetic(), TIMING)
    assert result["error_up_mv"] == pytest.approx(1.2, abs=1e-6)
    assert result["error_down_mv"] == pytest.approx(3.0, abs=1e-6)


def test_worst_error_in_both_orders():
    result = figures(synthetic(up=(0.2, -2e-3), down=(-0.19, 5e-3)), TIMING)
    assert result["error_mv"] == pytest.approx(3.0, abs=1e-6)
    result = figures(synthetic(up=(0.2, 5e-3), down=(-0.19, -2e-3)), TIMING)
    assert result["error_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["error_up_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["error_down_mv"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("up, down", [
    ((0.1495, -2e-3), (-0.2, 5e-3)),
    ((0.2505, -2e-3), (-0.2, 5e-3)),
    ((0.2, -2e-3), (-0.1495, 5e-3)),
    ((0.2, -2e-3), (-0.2505, 5e-3)),
    ((0.2, -2e-3), (0.02, 5e-3)),
])
def test_step_outside_150_to_250_mv_is_refused(up, down):
    with pytest.raises(MeasureError, match="held P2"):
        figures(synthetic(up=up, down=down), TIMING)


def test_steps_just_inside_the_range_pass():
    # the drift adds 0.32 mV to each step
    figures(synthetic(up=(0.1499, -2e-3), down=(-0.2495, 5e-3)), TIMING)
    figures(synthetic(up=(0.2495, -2e-3), down=(-0.1505, 5e-3)), TIMING)


def test_missing_done_fails():
    with pytest.raises(MeasureError):
        figures(synthetic(done_at=2e-6), TIMING)


def test_line_value_extrapolates_backwards():
    time = np.linspace(0, 100e-9, 101)
    value = 0.3 + 1e6 * time
    assert line_value(time, value, 60e-9, 100e-9, 16e-9) == pytest.approx(0.316)
    with pytest.raises(MeasureError):
        line_value(time, value, 60e-9, 60e-9, 16e-9)


def test_main_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path, synthetic())
    assert main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert sorted(printed) == sorted(["step_up_mv", "step_down_mv", "error_up_mv", "error_down_mv", "error_mv"])
    assert float(printed["error_mv"]) == pytest.approx(3.0, abs=1e-5)


def test_refused_run_prints_no_figure(tmp_path, capsys):
    write_run(tmp_path, synthetic(up=(0.1, -2e-3)))
    assert main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "held P2" in captured.err


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert main(["--folder", str(tmp_path)]) == 1
    write_run(tmp_path, synthetic())
    (tmp_path / "settling.par").write_text("t_cycle = 4e-08\nv_half = 0.6\nt_hold_up = 1.24e-06\n")
    assert main(["--folder", str(tmp_path)]) == 1
    assert "t_hold_down" in capsys.readouterr().err
    write_run(tmp_path, synthetic())
    with (tmp_path / "settling.dat").open("a") as handle:
        handle.write("1.8e-6 1 1.8e-6 0 1.8e-6 0 1.8e-6 abc\n")
    assert main(["--folder", str(tmp_path)]) == 1
    (tmp_path / "settling.dat").write_text("")
    assert main(["--folder", str(tmp_path)]) == 1
