"""Known-answer tests of the whole-modulator tone record."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lysdelta import modulator
from lysdelta.loop import IDEAL1, IDEAL2, run_loop
from lysdelta.measure import MeasureError
from lysdelta.spectrum import bitstream_tone_spectrum
from lysdelta.tone_record import (CYCLES, NAMES, PERIODS, cycle_bits, input_tone, read_spectrum, write_spectra,
                                  write_spectrum)

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 40e-9
STEP = 2.5e-9
SUPPLY = 1.26
DONE_AT = 3.81e-6


def synthetic(cycles=CYCLES + 252, tau=0.5e-6, amplitude=0.15, periods=float(PERIODS), hd2_dbc=None):
    """A spectrum run whose decisions after DONE come from an ideal loop on the sampled input."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < PERIOD / 2, SUPPLY, 0.0)
    p2 = np.where((phase > PERIOD / 2 + 2.5e-9) & (phase < PERIOD - 2.5e-9), SUPPLY, 0.0)
    tone = lambda t: 0.6 + amplitude * np.sin(2 * np.pi * periods * t / (CYCLES * PERIOD) + 0.4) + (
        0 if hd2_dbc is None else amplitude * 10 ** (hd2_dbc / 20) * np.sin(4 * np.pi * periods * t / (CYCLES * PERIOD)))
    vin = tone(time)

    # decide once a cycle from the first edge after DONE, and hold each decision from mid-cycle
    first = math.ceil(DONE_AT / PERIOD + 1e-9)
    starts = np.arange(first, cycles) * PERIOD
    decisions = (run_loop((tone(starts) - 0.6) / 0.3, IDEAL1, IDEAL2) + 1) / 2
    index = np.floor((time - PERIOD / 2) / PERIOD).astype(int) - first
    bs = np.where(index >= 0, decisions[np.clip(index, 0, decisions.size - 1)], 0.0) * SUPPLY

    done = np.where(time > DONE_AT, SUPPLY, 0.0)
    vdd = np.minimum(time / 1e-6, 1.0) * SUPPLY
    vddl = 0.95 + 0.2 * np.exp(-np.maximum(time - DONE_AT, 0) / tau)
    waves = {"clk": clk, "bs": bs, "done": done, "p2": p2, "vddl1": vddl, "vddl2": vddl, "vdd": vdd,
             "vin": vin, "out1": np.zeros_like(time), "out2": np.zeros_like(time),
             "supply_current": -np.full_like(time, 50e-6)}
    return {name: (time, value) for name, value in waves.items()}, decisions.astype(int)


@pytest.fixture(scope="module")
def run():
    return synthetic()


def test_bits_are_the_decisions_after_done(run):
    print("sampling the decisions of a synthetic run")
    waves, decisions = run
    bits, edges, opening = cycle_bits(waves, SUPPLY)
    assert bits.size == decisions.size - 1
    assert np.array_equal(bits, decisions[:-1])
    assert edges[0] == pytest.approx(math.ceil(DONE_AT / PERIOD) * PERIOD, abs=STEP)


@pytest.mark.parametrize("tau", [0.5e-6, 0.05e-6])
def test_record_starts_at_the_modulator_window(tau):
    # With a slow supply the window opens once it settles, with a fast one 20 cycles after DONE.
    print(f"opening the record with local supplies settling at {tau * 1e6} us")
    waves, _ = synthetic(tau=tau)
    _, edges, opening = cycle_bits(waves, SUPPLY)
    window_start_us = modulator.figures(waves, SUPPLY, 0.25)["window_start_us"]
    assert (edges[opening] - 1e-6) * 1e6 == pytest.approx(window_start_us, abs=1e-5)
    if tau < 0.1e-6:
        assert opening == 20
    else:
        assert opening > 55


def test_input_tone_level_and_factor_of_two():
    print("reading the input tone at -6 and -12 dBFS")
    for amplitude, level in ((0.15, -6.0206), (0.075, -12.0412)):
        waves, _ = synthetic(amplitude=amplitude)
        _, edges, opening = cycle_bits(waves, SUPPLY)
        assert input_tone(waves, edges, opening) == pytest.approx(level, abs=2e-3)


@pytest.mark.parametrize("periods, hd2", [(PERIODS + 0.5, None), (PERIODS + 1.0, None), (float(PERIODS), -50.0)])
def test_input_that_is_not_the_coherent_tone_fails(periods, hd2):
    print(f"rejecting an input of {periods} periods with HD2 {hd2}")
    waves, _ = synthetic(periods=periods, hd2_dbc=hd2)
    _, edges, opening = cycle_bits(waves, SUPPLY)
    with pytest.raises(MeasureError):
        input_tone(waves, edges, opening)


def test_run_too_short_fails():
    print("a run that ends inside the record must fail")
    waves, _ = synthetic(cycles=2150)
    bits, edges, opening = cycle_bits(waves, SUPPLY)
    with pytest.raises(MeasureError):
        bitstream_tone_spectrum(bits, PERIODS, CYCLES, opening, 25e6)
    with pytest.raises(MeasureError):
        input_tone(waves, edges, opening)


def test_spectrum_csv_round_trip(tmp_path, run):
    print("writing and reading a spectrum file")
    waves, _ = run
    bits, _, opening = cycle_bits(waves, SUPPLY)
    spectrum = bitstream_tone_spectrum(bits, PERIODS, CYCLES, opening, 25e6)
    write_spectrum(tmp_path / "s.csv", spectrum)
    frequencies, power = read_spectrum(tmp_path / "s.csv")
    assert frequencies == pytest.approx(spectrum.frequencies)
    assert power == pytest.approx(spectrum.power_dbfs, abs=1e-3)


@pytest.mark.parametrize("text", ["", "frequency_hz,power_dbfs\n", "a,b\n1,2\n3,4\n",
                                  "frequency_hz,power_dbfs\n0,-20\n12207,x\n"])
def test_garbled_spectrum_csv_fails(tmp_path, text):
    print(f"rejecting the spectrum file {text!r}")
    (tmp_path / "s.csv").write_text(text)
    with pytest.raises(MeasureError):
        read_spectrum(tmp_path / "s.csv")
    with pytest.raises(MeasureError):
        read_spectrum(tmp_path / "missing.csv")


def test_both_spectra_written_in_their_own_files(tmp_path, run):
    # The second bitstream carries a -50 dBc second harmonic, the first none.
    print("writing the transistors' and the model's spectra")
    waves, _ = run
    bits, _, opening = cycle_bits(waves, SUPPLY)
    other, _ = synthetic(hd2_dbc=-50.0)
    other_bits, _, _ = cycle_bits(other, SUPPLY)
    for first, second in ((bits, other_bits), (other_bits, bits)):
        spectra = write_spectra(first, second, opening, tmp_path, "fast")
        _, ours = read_spectrum(tmp_path / "spectrum_fast_transistors.csv")
        _, model = read_spectrum(tmp_path / "spectrum_fast_model.csv")
        assert ours[2 * PERIODS] - ours[PERIODS] == pytest.approx(spectra["transistors"].hd2_dbc, abs=1e-2)
        assert model[2 * PERIODS] - model[PERIODS] == pytest.approx(spectra["model"].hd2_dbc, abs=1e-2)
    assert spectra["transistors"].hd2_dbc == pytest.approx(-50.0, abs=0.5)
    assert spectra["model"].hd2_dbc < -75


def write_waves(path, waves):
    time = waves["clk"][0]
    columns = []
    for name in NAMES:
        columns += [time, waves[name][1]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def load_script():
    spec = importlib.util.spec_from_file_location("spectrum_check", ROOT / "benches/checks/spectrum.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def test_script_reads_a_wrdata_file(tmp_path, run, capsys):
    print("running the spectrum script on a synthetic waveform file")
    waves, decisions = run
    write_waves(tmp_path / "spectrum.dat", waves)
    assert load_script().main([str(tmp_path / "spectrum.dat"), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert f"input: {PERIODS} periods in {CYCLES} cycles at -6.02 dBFS" in printed
    frequencies, power = read_spectrum(tmp_path / "spectrum_fast_transistors.csv")
    assert frequencies.size == int(100e3 / (25e6 / CYCLES)) + 1
    assert power[PERIODS] == pytest.approx(-6.02, abs=0.02)


def test_script_fails_on_a_missing_or_garbled_file(tmp_path):
    print("the spectrum script must fail without a waveform")
    script = load_script()
    assert script.main([str(tmp_path / "none.dat"), "--out", str(tmp_path)]) == 1
    (tmp_path / "bad.dat").write_text("1 2 3\n4 5 6\n")
    assert script.main([str(tmp_path / "bad.dat"), "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.csv"))


def test_script_takes_another_start(tmp_path, run, capsys):
    print("running the spectrum script from a later cycle, and from one too late")
    waves, _ = run
    write_waves(tmp_path / "spectrum.dat", waves)
    script = load_script()
    assert script.main([str(tmp_path / "spectrum.dat"), "--out", str(tmp_path), "--start", "80"]) == 0
    assert "the record starts at cycle 80 as asked" in capsys.readouterr().out
    assert script.main([str(tmp_path / "spectrum.dat"), "--out", str(tmp_path / "late"), "--start", "250"]) == 1
    assert not (tmp_path / "late").exists()


def test_script_runs_the_model_beside_the_transistors(tmp_path, run, capsys):
    from lysdelta.model import ideal_parameters, write_parameters
    print("running the spectrum script with the ideal model beside a synthetic run")
    waves, _ = run
    write_waves(tmp_path / "spectrum.dat", waves)
    write_parameters(ideal_parameters(), tmp_path / "model.par")
    script = load_script()
    assert script.main([str(tmp_path / "spectrum.dat"), "--out", str(tmp_path), "--model",
                        str(tmp_path / "model.par")]) == 0
    printed = capsys.readouterr().out
    assert "model: SNDR" in printed and "transistors: SNDR" in printed
    _, model = read_spectrum(tmp_path / "spectrum_fast_model.csv")
    assert model[PERIODS] == pytest.approx(-6.02, abs=0.1)
    assert script.main([str(tmp_path / "spectrum.dat"), "--out", str(tmp_path), "--model",
                        str(tmp_path / "missing.par")]) == 1
