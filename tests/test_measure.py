"""Known-answer tests of the bench measurements."""

import math

import numpy as np
import pytest

from lysdelta.measure import (MeasureError, crossings, density_error_pct, first_crossing, gain_db,
                              mean_power_uw, overshoot_pct, sample, settle_time,
                              settling_error_mv, worst)


def test_density_error_known_answer():
    bits = np.array([1, 0, 0, 0] * 50)
    assert density_error_pct(bits, 0.25) == pytest.approx(0.0)
    assert density_error_pct(bits, 0.20) == pytest.approx(5.0)
    assert density_error_pct(bits, 0.30) == pytest.approx(5.0)


def test_density_error_sees_an_inverted_stream():
    bits = np.array([1, 0, 0, 0] * 50)
    assert density_error_pct(1 - bits, 0.25) == pytest.approx(50.0)


def test_density_error_rejects_bad_streams():
    with pytest.raises(MeasureError):
        density_error_pct(np.array([]), 0.25)
    with pytest.raises(MeasureError):
        density_error_pct(np.array([0, 1, 2]), 0.25)
    with pytest.raises(MeasureError):
        density_error_pct(np.array([0, 1]), 1.5)


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 10e-6, 30e-6)
    assert mean_power_uw(time, current, 1.2, 0, 1e-6) == pytest.approx(24.0, rel=1e-3)
    assert mean_power_uw(time, current, 1.2, 0.6e-6, 1e-6) == pytest.approx(36.0, rel=1e-3)
    assert mean_power_uw(time, current, 1.2, 0, 0.4e-6) == pytest.approx(12.0, rel=1e-3)


def test_mean_power_rejects_bad_windows():
    time = np.linspace(0, 1e-6, 11)
    current = np.ones_like(time)
    with pytest.raises(MeasureError):
        mean_power_uw(time, current, 1.2, 0.5e-6, 0.4e-6)
    with pytest.raises(MeasureError):
        mean_power_uw(time, current, 1.2, 0, 2e-6)
    with pytest.raises(MeasureError):
        mean_power_uw(time, current[:-1], 1.2, 0, 1e-6)


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, value, 0.5, 1) == pytest.approx([0.5, 2.5])
    assert crossings(time, value, 0.5, -1) == pytest.approx([1.5, 3.5])
    assert first_crossing(time, value, 0.5, 1, after=1.0) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        first_crossing(time, value, 0.5, 1, after=3.0)
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5, 0)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5, 1)
    with pytest.raises(MeasureError):
        crossings(np.array([0.0, 1.0]), np.array([0.0, math.nan]), 0.5, 1)
    with pytest.raises(MeasureError):
        sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_settle_time_of_an_exponential():
    time = np.arange(0, 100) * 1e-7
    level = 0.9 + 0.1 * np.exp(-time / 1e-6)
    # 0.1 exp(-t/tau) = 2 mV at t = tau ln 50
    expected = 1e-6 * math.log(50)
    found = settle_time(time, level, 0.9, 2e-3)
    assert expected <= found < expected + 1e-7


def test_settle_time_sees_a_late_excursion():
    time = np.arange(10.0)
    level = np.array([5, 0, 0, 0, 0, 0, 3, 0, 0, 0], dtype=float)
    assert settle_time(time, level, 0.0, 1.0) == 7.0
    early = np.array([0, 0, 0, 3, 0, 0, 0, 0, 0, 0], dtype=float)
    assert settle_time(time, early, 0.0, 1.0) == 4.0


def test_settle_time_fails_when_never_settled():
    with pytest.raises(MeasureError):
        settle_time(np.arange(3.0), np.array([0.0, 0.0, 1.0]), 0.0, 0.5)
    with pytest.raises(MeasureError):
        settle_time(np.arange(3.0), np.zeros(3), 0.0, 0.0)


def test_gain_known_answer_and_sign():
    assert gain_db(-0.1, 1e-3) == pytest.approx(40.0)
    assert gain_db(0.1, 1e-3) == pytest.approx(40.0)
    assert gain_db(0.2, 1e-3) == pytest.approx(40.0 + 20 * math.log10(2))
    with pytest.raises(MeasureError):
        gain_db(0.1, 0.0)


def test_overshoot_of_a_second_order_step():
    zeta = 0.6
    time = np.linspace(0, 10, 20001)
    wd = math.sqrt(1 - zeta ** 2)
    step = 1 - np.exp(-zeta * time) * (np.cos(wd * time) + zeta / wd * np.sin(wd * time))
    expected = 100 * math.exp(-zeta * math.pi / wd)
    assert overshoot_pct(time, 0.5 + 0.2 * step, 0, 0.5, 0.7) == pytest.approx(expected, rel=1e-3)
    # a falling step overshoots downwards
    assert overshoot_pct(time, 0.5 - 0.2 * step, 0, 0.5, 0.3) == pytest.approx(expected, rel=1e-3)
    # a monotonic step has none
    assert overshoot_pct(time, 1 - np.exp(-time), 0, 0.0, 1.0) == 0.0
    with pytest.raises(MeasureError):
        overshoot_pct(time, step, 0, 1.0, 1.0)


def test_settling_error_known_answer():
    time = np.linspace(0, 32e-9, 321)
    value = 0.7 - 0.2 * np.exp(-time / 2e-9)
    expected = 0.2 * math.exp(-8) * 1e3
    assert settling_error_mv(time, value, 16e-9, 0.7) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError):
        settling_error_mv(time, value, 40e-9, 0.7)


def test_worst_in_both_orders():
    assert worst([0.3, 1.2], "max") == 1.2
    assert worst([1.2, 0.3], "max") == 1.2
    assert worst([37.0, 39.5], "min") == 37.0
    assert worst([39.5, 37.0], "min") == 37.0
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0], "mean")
