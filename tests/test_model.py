"""Known-answer tests of the real-number model and its parameter fits."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from lysdelta import model
from lysdelta.loop import IDEAL1, IDEAL2, ngspice, run_loop
from lysdelta.measure import MeasureError
from lysdelta.model import (GRID, ModelRun, fit_supply, ideal_parameters, interpolate, parse_noise,
                            parse_replica, quantizer_threshold, read_parameters, run_model, search,
                            stage_parameters, step_table, window_density, write_parameters)
from lysdelta.spectrum import bitstream_sndr_db

WINDOW = 200
OPENING = 20


def synthetic_stage(cycles=400, gain=60.0, trip=0.7, leak=0.06, residual=None, seed=4):
    # Drive one stage with a fast tone, random decisions and random supply steps.
    rng = np.random.default_rng(seed)
    a_in, a_fb, a_prev, offset = 0.22, 0.20, 0.01, -2e-3
    factor = 1 + a_in
    u = 0.24 * np.sin(2 * np.pi * 11 * np.arange(cycles) / cycles)
    v = np.where(rng.random(cycles) > 0.5, 0.3, -0.3)
    supply = rng.normal(0, 1e-3, cycles)
    x = np.zeros(cycles)
    for n in range(1, cycles):
        linear = (1 - leak) * x[n - 1] + a_in * u[n] - a_fb * v[n] + a_prev * v[n - 1] + offset
        extra = residual(x[n - 1], linear) if residual else 0.0
        x[n] = linear + extra + factor * trip * supply[n]
    gate = -x / gain + trip * supply
    return x[1:], x[:-1], u[1:], v[1:], v[:-1], gate[1:], supply[1:]


def test_linear_stage_comes_back_exactly():
    print("fitting a linear stage with finite gain and a supply term")
    values, table, residual = stage_parameters(*synthetic_stage(), trip=0.7, stage=1)
    assert values["a_in1"] == pytest.approx(0.22, abs=1e-9)
    assert values["a_fb1"] == pytest.approx(0.20, abs=1e-9)
    assert values["a_prev1"] == pytest.approx(0.01, abs=1e-9)
    assert values["gain1"] == pytest.approx(60.0, rel=1e-6)
    assert values["trip_supply1"] == pytest.approx(0.7, abs=1e-6)
    assert values["charge_factor1"] / values["gain1"] + values["leak_other1"] == pytest.approx(0.06, abs=1e-9)
    assert values["offset1"] == pytest.approx(-2e-3, abs=1e-9)
    assert residual < 1e-9


def test_ideal_stage_table_is_zero():
    print("an ideal stage leaves an empty step table")
    _, table, _ = stage_parameters(*synthetic_stage(gain=1e9, leak=0.0), trip=0.7, stage=2)
    assert table.shape == (GRID, GRID)
    assert np.abs(table).max() < 1e-8


def test_table_follows_a_stage_that_slews():
    # A stage that falls short in proportion to the square of its rising steps leaves the linear fit a
    # residual that the table must follow, and a table of zeros would not.
    print("a stage that slews slowly upward")
    slew = lambda before, linear: -2.0 * max(linear - before, 0.0) ** 2
    state, before, drive, feedback, previous, gate, supply = synthetic_stage(residual=slew)
    values, table, spread = stage_parameters(state, before, drive, feedback, previous, gate, supply, 0.7, 1)
    leak = values["charge_factor1"] / values["gain1"] + values["leak_other1"]
    carry = lambda x: x - values["output_square1"] * x ** 2 - values["output_odd1"] * x * np.abs(x)
    carried, carried_before = carry(state - values["charge_factor1"] * values["trip_supply1"] * supply), carry(before)
    linear = ((1 - leak) * carried_before + values["a_in1"] * drive - values["a_fb1"] * feedback
              + values["a_prev1"] * previous + values["offset1"])
    residual = carried - linear
    read = interpolate(table, values["table_span1"], values["table_step1"], carried_before, linear)
    assert spread > 1e-3
    assert np.std(residual - read) < 0.3 * np.std(residual)
    assert np.corrcoef(read, residual)[0, 1] > 0.95


@pytest.mark.parametrize("square, odd", [(0.3, 0.0), (0.0, -0.2), (0.15, 0.1)])
def test_output_error_comes_back(square, odd):
    # An output error that the next cycle does not carry must come back as such and leave no table.
    print(f"stage whose output reads {square} x^2 + {odd} x abs(x) above its carried state")
    state, before, drive, feedback, previous, gate, supply = synthetic_stage()
    shown = lambda x: x + square * x ** 2 + odd * x * np.abs(x)
    trip_part = 1.22 * 0.7 * supply
    values, table, spread = stage_parameters(shown(state - trip_part) + trip_part, shown(before), drive, feedback,
                                             previous, gate, supply, 0.7, 1)
    assert values["output_square1"] == pytest.approx(square, abs=2e-3)
    assert values["output_odd1"] == pytest.approx(odd, abs=2e-3)
    assert values["a_in1"] == pytest.approx(0.22, abs=1e-4)
    assert spread < 1e-5
    assert np.abs(table).max() < 1e-5


def test_constant_residual_fills_the_table():
    print("a constant residual, of both signs")
    rng = np.random.default_rng(1)
    previous, linear = rng.uniform(-0.1, 0.1, 300), rng.uniform(-0.1, 0.1, 300)
    for level in (2e-3, -2e-3):
        table = step_table(previous, linear, np.full(300, level), 0.2, 0.1)
        assert np.allclose(table, level, atol=1e-12)


def test_interpolation_is_bilinear_and_held():
    print("reading a table between and beyond its points")
    span, step_span = 0.2, 0.1
    rows, columns = np.linspace(-span, span, GRID), np.linspace(-step_span, step_span, GRID)
    table = 0.01 * rows[:, None] - 0.03 * columns[None, :]
    previous = np.array([-0.13, 0.0, 0.071, 0.19])
    linear = previous + np.array([0.05, -0.09, 0.0, 0.013])
    expected = 0.01 * previous - 0.03 * (linear - previous)
    assert np.allclose(interpolate(table, span, step_span, previous, linear), expected)
    assert interpolate(table, span, step_span, [0.5], [-0.5])[0] == pytest.approx(0.01 * span + 0.03 * step_span)


def test_step_table_rejects_garbled_input():
    print("rejecting short, unequal and NaN rows and a zero span")
    rng = np.random.default_rng(2)
    a, b, c = rng.normal(size=(3, 100))
    with pytest.raises(MeasureError):
        step_table(a[:10], b[:10], c[:10], 0.2, 0.1)
    with pytest.raises(MeasureError):
        step_table(a, b[:-1], c, 0.2, 0.1)
    broken = c.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        step_table(a, b, broken, 0.2, 0.1)
    with pytest.raises(MeasureError):
        step_table(a, b, c, 0.2, 0.0)


def synthetic_supply(phases=300, seed=6):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(-0.2, 0.2, phases)
    integrating = np.arange(phases) % 2 == 1
    levels = np.empty(phases)
    levels[0] = 0.9
    for k in range(1, phases):
        levels[k] = (levels[k - 1] - 0.3 * levels[k - 1] + (0.2705 if integrating[k] else 0.2695)
                     - 0.011 * max(steps[k], 0) - 0.004 * min(steps[k], 0))
    return levels, steps, integrating


def test_supply_comes_back_exactly():
    print("fitting a one-pole supply with unequal rising and falling draws")
    fitted = fit_supply(*synthetic_supply())
    assert fitted.recovery == pytest.approx(0.3, abs=1e-9)
    assert fitted.integrate == pytest.approx(0.2705, abs=1e-9)
    assert fitted.autozero == pytest.approx(0.2695, abs=1e-9)
    assert fitted.rise == pytest.approx(-0.011, abs=1e-9)
    assert fitted.fall == pytest.approx(-0.004, abs=1e-9)


def test_supply_rejects_garbled_input():
    print("rejecting a short record and a NaN")
    levels, steps, integrating = synthetic_supply()
    with pytest.raises(MeasureError):
        fit_supply(levels[:20], steps[:20], integrating[:20])
    levels[7] = np.nan
    with pytest.raises(MeasureError):
        fit_supply(levels, steps, integrating)


@pytest.mark.parametrize("threshold", [4e-3, -4e-3])
def test_quantizer_threshold(threshold):
    print(f"quantizer threshold at {threshold * 1e3:+.0f} mV")
    state = np.linspace(-0.05, 0.05, 201)
    np.random.default_rng(0).shuffle(state)
    found = quantizer_threshold(state, state > threshold)
    assert found == pytest.approx(threshold, abs=0.5e-3)


def test_quantizer_rejects_constant_decisions():
    print("decisions that never change give no threshold")
    with pytest.raises(MeasureError):
        quantizer_threshold(np.linspace(-0.05, 0.05, 100), np.ones(100, dtype=bool))


@pytest.mark.parametrize("code", [20, 37, 0, 63])
def test_search_on_replica_table(code):
    print(f"search on a replica that crosses above code {code}")
    replica = (np.arange(64) - code - 0.5) * 1e-3
    assert search(replica) == code


def test_replica_parse_rejects_missing_and_garbled_codes():
    print("replica output with a code missing, then garbled")
    lines = [f"replica {code} {(code - 20.5) * 1e-3} 0.9" for code in range(64)]
    diff, level = parse_replica("\n".join(lines))
    assert diff[20] == pytest.approx(-0.5e-3) and level[63] == 0.9
    with pytest.raises(MeasureError):
        parse_replica("\n".join(lines[:-1]))
    lines[5] = "replica 5 nan 0.9"
    with pytest.raises(MeasureError):
        parse_replica("\n".join(lines))


def test_trip_sensitivity_and_its_failures():
    print("trip point against VDDL from five codes, then with a code missing and a flat supply")
    lines = [f"trip {code} {0.425 + 0.72 * 0.004 * (code - 20)} {0.903 + 0.004 * (code - 20)}" for code in range(18, 23)]
    assert model.trip_sensitivity("\n".join(lines), 20) == pytest.approx(0.72)
    with pytest.raises(MeasureError):
        model.trip_sensitivity("\n".join(lines[:-1]), 20)
    flat = [f"trip {code} 0.425 0.903" for code in range(18, 23)]
    with pytest.raises(MeasureError):
        model.trip_sensitivity("\n".join(flat), 20)


def test_noise_parse_rejects_missing_and_garbled_figures():
    print("noise output missing a node, then garbled")
    assert parse_noise("noise g 2.5e-04\n", ["g"])["g"] == pytest.approx(2.5e-4)
    with pytest.raises(MeasureError):
        parse_noise("noise g 2.5e-04\n", ["g", "x"])
    with pytest.raises(MeasureError):
        parse_noise("noise g \n", ["g"])


def test_noise_of_known_capacitor(tmp_path):
    # Equipartition gives kT/C on every capacitor of a resistor network, 203 uV rms on 100 fF.
    print("integrated noise of an RC ladder")
    deck = ("rc ladder\nvsrc a 0 dc 0 ac 1\nr1 a b 1k\nc1 b 0 100f\nr2 b c 10k\nc2 c 0 50f\n.control\n"
            + model.noise_control({"b": "v(b)"}, "vsrc") + ".endc\n.end\n")
    level = parse_noise(ngspice(deck, tmp_path, "rc.sp"), ["b"])["b"]
    expected = math.sqrt(1.380649e-23 * 300.15 / 100e-15)
    assert level == pytest.approx(expected, rel=0.03)


def test_ngspice_needs_to_be_installed():
    print("ngspice and iverilog are on the path")
    assert shutil.which("ngspice") and shutil.which("iverilog") and shutil.which("vvp")


# Model runs


@pytest.mark.parametrize("fraction", [0.25, 0.5, 0.75])
def test_ideal_model_matches_ideal_loop(tmp_path, fraction):
    print(f"ideal model against the ideal loop at {fraction} of full scale")
    run = run_model(ideal_parameters(), tmp_path, fraction=fraction, cycles=OPENING + WINDOW)
    assert run.code == 20
    assert run.done_cycle == 58
    ideal = (run_loop(np.full(OPENING + WINDOW, 2 * fraction - 1), IDEAL1, IDEAL2) + 1) / 2
    counts = abs(run.decisions[OPENING:].sum() - ideal[OPENING:].sum())
    assert counts <= 1
    assert window_density(run, OPENING, WINDOW) == pytest.approx(fraction, abs=1.5 / WINDOW)


def test_window_outside_the_decisions_fails():
    print("a window that starts before DONE or ends after the last decision fails")
    run = ModelRun(np.zeros(300, dtype=int), 58, 20)
    assert window_density(run, 100, 200) == 0.0
    for opening in (-1, 101):
        with pytest.raises(MeasureError):
            window_density(run, opening, 200)


def test_doubled_feedback_is_caught(tmp_path):
    print("a doubled feedback weight moves the quarter-scale density")
    parameters = ideal_parameters()
    parameters.values["a_fb1"] *= 2
    run = run_model(parameters, tmp_path, fraction=0.25, cycles=OPENING + WINDOW)
    assert abs(window_density(run, OPENING, WINDOW) - 0.25) * WINDOW > 10


def test_swapped_feedback_sign_fails(tmp_path):
    print("positive feedback makes the model stop")
    parameters = ideal_parameters()
    parameters.values["a_fb1"] = -0.25
    with pytest.raises(MeasureError):
        run_model(parameters, tmp_path, fraction=0.25, cycles=2000)


def test_table_reads_state_and_step_axes(tmp_path):
    # A table of -0.3 times x[n-1] is a 30% leak, which moves the quarter-scale density by about 115
    # counts in 2000; one of -0.3 times the step scales both weights by 0.7 and leaves it.
    print("step tables against equivalent coefficients")
    cycles, span, factor = 2000, 0.6, -0.3
    densities = {}
    for axis_name in ("previous", "step"):
        axis = np.linspace(-span, span, GRID)
        table = factor * (np.tile(axis[:, None], (1, GRID)) if axis_name == "previous" else np.tile(axis, (GRID, 1)))
        with_table = ideal_parameters()
        with_table.values["table_span1"] = span
        with_table.values["table_step1"] = span
        with_table.tables = {1: table}
        plain = ideal_parameters()
        if axis_name == "previous":
            plain.values["leak_other1"] = -factor
        else:
            plain.values["a_in1"] *= 1 + factor
            plain.values["a_fb1"] *= 1 + factor
        first = run_model(with_table, tmp_path, fraction=0.25, cycles=cycles, name="table")
        second = run_model(plain, tmp_path, fraction=0.25, cycles=cycles, name="plain")
        assert abs(first.decisions.sum() - second.decisions.sum()) <= 3
        densities[axis_name] = first.decisions.mean()
    assert abs(densities["previous"] - densities["step"]) * cycles > 50


def test_known_noise_level_comes_back(tmp_path):
    # C1's noise enters twice a cycle: 3 mV per sample gives 380 uV in band against a 106 mV tone.
    print("model SNDR with a known sampled noise on C1")
    parameters = ideal_parameters()
    parameters.values["noise_input1"] = 3e-3
    cycles = 1 << 14
    run = run_model(parameters, tmp_path, tone=(20e3, 0.5), cycles=cycles, seed=5)
    periods = round(20e3 / 25e6 * cycles)
    sndr = bitstream_sndr_db(run.decisions, 25e6, signal=periods * 25e6 / cycles)[0]
    expected = 20 * math.log10(0.15 / math.sqrt(2) / (3e-3 * math.sqrt(2 / 125)))
    assert sndr == pytest.approx(expected, abs=1.0)


def test_seed_repeats(tmp_path):
    print("the same seed gives the same bitstream")
    parameters = ideal_parameters()
    parameters.values["noise_g1"] = 1e-3
    first = run_model(parameters, tmp_path, fraction=0.3, cycles=500, seed=9, name="first")
    second = run_model(parameters, tmp_path, fraction=0.3, cycles=500, seed=9, name="second")
    other = run_model(parameters, tmp_path, fraction=0.3, cycles=500, seed=10, name="other")
    assert np.array_equal(first.decisions, second.decisions)
    assert not np.array_equal(first.decisions, other.decisions)


def test_parameter_file_round_trip(tmp_path):
    print("writing and reading a parameter file")
    parameters = ideal_parameters()
    parameters.tables = {1: np.arange(GRID * GRID).reshape(GRID, GRID) * 1e-4}
    write_parameters(parameters, tmp_path / "p.par")
    back = read_parameters(tmp_path / "p.par")
    assert back.values == pytest.approx(parameters.values)
    assert np.allclose(back.tables[1], parameters.tables[1])
    assert np.allclose(back.tables[2], 0)


@pytest.mark.parametrize("damage", ["drop", "unknown", "number", "table"])
def test_model_rejects_garbled_parameter_file(tmp_path, damage):
    print(f"model on a parameter file with a {damage} fault")
    parameters = ideal_parameters()
    run_model(parameters, tmp_path, fraction=0.25, cycles=50)
    path = tmp_path / "model.par"
    lines = path.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("gain2 "))
    if damage == "drop":
        del lines[index]
    elif damage == "unknown":
        lines[index] = "gian2 1e12"
    elif damage == "number":
        lines[index] = "gain2 twelve"
    else:
        lines.append("step 3 0 0 1e-3")
    path.write_text("\n".join(lines) + "\n")
    vvp = model.compile_model(tmp_path)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+parameters={path}", f"+bits={tmp_path / 'b'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    with pytest.raises(MeasureError):
        read_parameters(path)


def test_model_rejects_missing_values(tmp_path):
    print("a parameter set without a stage weight, and without any input")
    parameters = ideal_parameters()
    del parameters.values["a_in2"]
    with pytest.raises(MeasureError):
        run_model(parameters, tmp_path, fraction=0.25, cycles=50)
    with pytest.raises(MeasureError):
        run_model(ideal_parameters(), tmp_path, cycles=50)
    with pytest.raises(MeasureError):
        read_parameters(tmp_path / "absent.par")


def test_garbled_bitstream_fails(tmp_path):
    print("a bitstream file with a stray value")
    path = tmp_path / "b.bits"
    path.write_text("0\n1\n2\n")
    with pytest.raises(MeasureError):
        model.read_bits(path)


@pytest.mark.parametrize("name", ["SIGNOFF_VDD", "SIGNOFF_NETLIST", "SIGNOFF_IREF"])
def test_block_runs_need_signoff_environment(tmp_path, monkeypatch, name):
    print(f"block runs without {name}")
    settings = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VREFP": "0.9", "SIGNOFF_VREFN": "0.3", "SIGNOFF_IREF": "5e-6",
                "SIGNOFF_FCLK": "25e6", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_DIR": str(tmp_path)}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(name)
    with pytest.raises(MeasureError):
        model.block_parameters(tmp_path)


def test_block_runs_refuse_another_clock(tmp_path, monkeypatch):
    print("block runs at 20 MHz")
    for key, value in {"SIGNOFF_VDD": "1.2", "SIGNOFF_VREFP": "0.9", "SIGNOFF_VREFN": "0.3",
                       "SIGNOFF_IREF": "5e-6", "SIGNOFF_FCLK": "20e6"}.items():
        monkeypatch.setenv(key, value)
    with pytest.raises(MeasureError):
        model.block_parameters(tmp_path)
