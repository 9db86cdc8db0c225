"""Known-answer tests of the loop fit and its difference equations."""

import numpy as np
import pytest

from lysdelta.loop import IDEAL1, IDEAL2, Stage, fit_stage, loop_sqnr_db, run_loop
from lysdelta.measure import MeasureError


def synthetic_stage(stage, cycles=120, noise=0.0, seed=3):
    # Drive one stage with a fast sine and random decisions, as the clocked run does.
    rng = np.random.default_rng(seed)
    u = 0.15 * np.sin(2 * np.pi * 7 * np.arange(cycles) / cycles)
    v = np.where(rng.random(cycles) > 0.5, 0.3, -0.3)
    x = np.zeros(cycles)
    for n in range(1, cycles):
        x[n] = ((1 - stage.leak) * x[n - 1] + stage.gain_in * u[n] - stage.gain_fb * v[n] + stage.offset
                + rng.normal(0, noise))
    return x[1:], x[:-1], u[1:], v[1:]


def test_fit_returns_known_stage():
    print("fitting a stage with 6% leak and unequal weights")
    known = Stage(0.234, 0.220, 0.060, -0.5e-3)
    fitted = fit_stage(*synthetic_stage(known))
    assert fitted.gain_in == pytest.approx(0.234, abs=1e-9)
    assert fitted.gain_fb == pytest.approx(0.220, abs=1e-9)
    assert fitted.leak == pytest.approx(0.060, abs=1e-9)
    assert fitted.offset == pytest.approx(-0.5e-3, abs=1e-9)


def test_fit_with_noise_within_tolerance():
    # 0.2 mV rms of noise on each state, against steps near 70 mV, keeps the leak within 0.5%.
    print("fitting a noisy stage")
    known = Stage(0.25, 0.0625, 0.03, 1e-3)
    fitted = fit_stage(*synthetic_stage(known, noise=0.2e-3))
    assert fitted.gain_in == pytest.approx(0.25, abs=0.01)
    assert fitted.gain_fb == pytest.approx(0.0625, abs=0.003)
    assert fitted.leak == pytest.approx(0.03, abs=0.005)
    assert fitted.offset == pytest.approx(1e-3, abs=0.2e-3)


def test_fit_sees_leak_as_loss():
    # A leak entered as x <- (1 - p) x is a loss: a gain of (1 + p) must fit as -p.
    print("a growing state must fit as a negative leak")
    known = Stage(0.25, 0.25, -0.05, 0.0)
    assert fit_stage(*synthetic_stage(known)).leak == pytest.approx(-0.05, abs=1e-9)


@pytest.mark.parametrize("cut", [10, 39])
def test_fit_rejects_short_records(cut):
    print(f"rejecting {cut} rows")
    rows = synthetic_stage(Stage(0.25, 0.25, 0.05, 0.0))
    with pytest.raises(MeasureError):
        fit_stage(*(column[:cut] for column in rows))


def test_fit_rejects_garbled_records():
    print("rejecting a NaN, unequal lengths and a constant input")
    state, before, u, v = synthetic_stage(Stage(0.25, 0.25, 0.05, 0.0))
    broken = state.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        fit_stage(broken, before, u, v)
    with pytest.raises(MeasureError):
        fit_stage(state, before[:-1], u, v)
    with pytest.raises(MeasureError):
        fit_stage(state, before, np.zeros_like(u), v)


def test_ideal_loop_sqnr():
    # The ideal second-order loop reads 85.6 dB at -6 dBFS over 2^16 cycles with this measurement.
    print("ideal loop at -6 dBFS")
    assert loop_sqnr_db(IDEAL1, IDEAL2) == pytest.approx(85.5, abs=1.5)


def test_leaky_loop_sqnr():
    # 6% in both stages moves both NTF zeros to z = 0.94 and costs about 22 dB.
    print("6% leak in both stages")
    leaky1 = Stage(0.25, 0.25, 0.06, 0.0)
    leaky2 = Stage(0.25, 1 / 16, 0.06, 0.0)
    assert loop_sqnr_db(leaky1, leaky2) == pytest.approx(63.7, abs=1.5)


def test_swapped_feedback_sign_breaks_the_loop():
    print("positive feedback must not pass as a loop")
    with pytest.raises(MeasureError):
        loop_sqnr_db(Stage(0.25, -0.25, 0.0, 0.0), IDEAL2)


def test_loop_tracks_dc_input():
    # With unequal weights the bitstream's mean is the input scaled by a_in / a_fb.
    print("density at a quarter of full scale")
    bits = run_loop(np.full(4000, -0.5), IDEAL1, IDEAL2)
    assert np.mean((bits + 1) / 2) == pytest.approx(0.25, abs=2e-3)
    bits = run_loop(np.full(4000, -0.5), Stage(0.25, 0.125, 0.0, 0.0), IDEAL2)
    assert np.mean((bits + 1) / 2) == pytest.approx(0.0, abs=2e-3)


def test_fit_returns_previous_decision_weight():
    print("fitting a stage that also weighs the decision of the cycle before")
    rng = np.random.default_rng(5)
    cycles = 120
    u = 0.15 * np.sin(2 * np.pi * 7 * np.arange(cycles) / cycles)
    v = np.where(rng.random(cycles) > 0.5, 0.3, -0.3)
    x = np.zeros(cycles)
    for n in range(1, cycles):
        x[n] = 0.95 * x[n - 1] + 0.227 * u[n] - 0.229 * v[n] + 0.02 * v[n - 1] + 1e-3
    plain = fit_stage(x[2:], x[1:-1], u[2:], v[2:])
    fitted = fit_stage(x[2:], x[1:-1], u[2:], v[2:], v[1:-1])
    assert fitted.gain_prev == pytest.approx(0.02, abs=1e-9)
    assert fitted.leak == pytest.approx(0.05, abs=1e-9)
    assert fitted.residual < 1e-9
    assert plain.gain_prev == 0.0
    assert plain.residual > 1e-4


def test_previous_decision_enters_the_loop():
    # A weight on the previous decision, entered as + gain_prev v[n-1], changes the noise shaping.
    print("loop with a previous-decision weight")
    shifted = Stage(0.25, 0.25, 0.0, 0.0, gain_prev=0.1)
    assert abs(loop_sqnr_db(shifted, IDEAL2) - loop_sqnr_db(IDEAL1, IDEAL2)) > 3
