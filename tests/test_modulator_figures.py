"""Known-answer tests of the whole-modulator figures."""

from pathlib import Path

import numpy as np
import pytest

from lysdelta.measure import MeasureError
from lysdelta.modulator import NAMES, figures, main
from lysdelta.waves import WaveError, read_wrdata

PERIOD = 40e-9
SUPPLY = 1.2


def synthetic(pattern=(1, 0, 0, 0), done_at=4.02e-6, current=50e-6, tau=0.5e-6, cycles=420, early=None):
    """A bench record with a known density, power and start-up."""
    time = np.arange(0, cycles * PERIOD, 0.5e-9)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < PERIOD / 2, SUPPLY, 0.0)
    p2 = np.where((phase > PERIOD / 2 + 1.2e-9) & (phase < PERIOD - 1.2e-9), SUPPLY, 0.0)
    # decision changes 0.1 ns after P1 ends, and holds through P2 and the next P1
    shifted = np.floor((time - PERIOD / 2 - 0.1e-9) / PERIOD).astype(int)
    bs = np.array([pattern[k % len(pattern)] for k in shifted]) * SUPPLY
    if early is not None:
        # another pattern while the local supplies still settle
        settled = done_at + tau * np.log(100) + PERIOD
        bs = np.where(time < settled, np.array([early[k % len(early)] for k in shifted]) * SUPPLY, bs)
    done = np.where(time > done_at, SUPPLY, 0.0)
    vdd = np.minimum(time / 1e-6, 1.0) * SUPPLY
    vddl = 0.95 + 0.2 * np.exp(-np.maximum(time - done_at, 0) / tau)
    supply_current = -np.full_like(time, current)
    waves = {"clk": clk, "bs": bs, "done": done, "p2": p2, "supply_current": supply_current,
             "vddl1": vddl, "vddl2": vddl, "vdd": vdd}
    return {name: (time, waves[name]) for name in NAMES}


def test_quarter_pattern_is_exact():
    result = figures(synthetic(), SUPPLY, 0.25)
    assert result["quarter_density"] == pytest.approx(0.25)
    assert result["quarter_error_pct"] == pytest.approx(0.0)


def test_window_opens_after_the_supplies_settle():
    result = figures(synthetic(early=(1, 1, 1, 0)), SUPPLY, 0.25)
    assert result["quarter_error_pct"] == pytest.approx(0.0)
    assert result["window_start_us"] >= result["ready_us"]
    result = figures(synthetic(tau=0.05e-6, early=(1, 1, 1, 0)), SUPPLY, 0.25)
    assert result["window_start_us"] == pytest.approx(4.02 - 1.0 + 20 * PERIOD * 1e6, abs=PERIOD * 1e6)


def test_density_error_against_another_fraction():
    result = figures(synthetic(pattern=(1, 0)), SUPPLY, 0.25)
    assert result["quarter_error_pct"] == pytest.approx(25.0)


def test_power_known_answer():
    result = figures(synthetic(current=50e-6), SUPPLY, 0.25)
    assert result["power_uw"] == pytest.approx(60.0, rel=1e-3)
    result = figures(synthetic(current=100e-6), SUPPLY, 0.25)
    assert result["power_uw"] == pytest.approx(120.0, rel=1e-3)


def test_ready_time_follows_the_slower_supply():
    # 0.2 exp(-t/tau) reaches 2 mV after tau ln 100, sampled on a clock edge
    # the mean over 8 cycles ends 3.5 cycles after the middle of its span
    result = figures(synthetic(tau=0.5e-6), SUPPLY, 0.25)
    expected = 4.02 - 1.0 + 0.5 * np.log(100) + 3.5 * PERIOD * 1e6
    assert result["ready_us"] == pytest.approx(expected, abs=2 * PERIOD * 1e6)
    result = figures(synthetic(tau=0.25e-6), SUPPLY, 0.25)
    expected = 4.02 - 1.0 + 0.25 * np.log(100) + 3.5 * PERIOD * 1e6
    assert result["ready_us"] == pytest.approx(expected, abs=2 * PERIOD * 1e6)


def test_ripple_about_a_settled_supply_is_not_start_up():
    waves = synthetic(tau=0.25e-6)
    time, vddl = waves["vddl2"]
    ripple = vddl + 3e-3 * np.sign(np.sin(2 * np.pi * time / (3 * PERIOD)))
    waves["vddl2"] = (time, ripple)
    result = figures(waves, SUPPLY, 0.25)
    assert result["ready_us"] < 4.02 - 1.0 + 0.25 * np.log(100) + 10 * PERIOD * 1e6


def test_decision_margin_known_answer():
    result = figures(synthetic(), SUPPLY, 0.25)
    # decision at 20.25 ns, P2 crossing half supply at 21.25 ns
    assert result["d_margin_ns"] == pytest.approx(1.0, abs=0.05)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        figures(synthetic(cycles=300), SUPPLY, 0.25)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main(["--fraction", "0.25", "--data", str(tmp_path / "none.dat")]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0 1\n1e-9 x 1e-9 1\n")
    with pytest.raises(WaveError):
        read_wrdata(garbled, ["a", "b"])
    short = tmp_path / "short.dat"
    short.write_text("0 1 0\n1e-9 1 1e-9\n")
    with pytest.raises(WaveError):
        read_wrdata(short, ["a", "b"])
    assert main(["--fraction", "0.25", "--data", str(garbled)]) == 1


def test_whole_circuit_deck_sets_each_input(monkeypatch):
    import lysdelta.modulator as modulator
    for fraction in (0.25, 0.75):
        deck = modulator.whole_circuit_deck(fraction, "/run/header.spice", "/run/cells.spice")
        lines = deck.splitlines()
        assert lines[0].startswith("lysdelta whole modulator")
        assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
        assert f".param vin_fraction={fraction}" in lines
        assert "$ROOT" not in deck
        assert ".subckt lysdelta_trim " in deck and ".subckt lysdelta " in deck
        assert str(modulator.ROOT / "build/rtl/lysdelta_cal.vvp") in deck


def test_whole_circuit_deck_without_its_input_or_levels_fails(tmp_path, monkeypatch):
    import lysdelta.modulator as modulator
    text = modulator.DECK.read_text()
    garbled = tmp_path / "modulator.sp"
    monkeypatch.setattr(modulator, "DECK", garbled)
    garbled.write_text(text.replace(".param vin_fraction", "* vin_fraction"))
    with pytest.raises(MeasureError):
        modulator.whole_circuit_deck(0.25, "h", "n")
    garbled.write_text(text.replace(".include $ROOT/spice/lysdelta.spice", ""))
    with pytest.raises(MeasureError):
        modulator.whole_circuit_deck(0.25, "h", "n")


class FakeRun:
    """A run that stops with the given log, or ends normally where the log is empty."""

    made = []

    def __init__(self, deck, workdir, name, log_text=""):
        self.deck = deck
        self.log = Path(workdir) / "modulator.log"
        self.log.write_text(log_text)
        FakeRun.made.append(self)

    def wait(self):
        text = self.log.read_text()
        if text:
            raise MeasureError(f"ngspice failed: {text}")
        return text


def stopped(tmp_path, text):
    return {"quarter": FakeRun("gear deck", tmp_path, "modulator.sp", text)}


def test_timestep_stop_runs_again_with_the_trapezoidal_rule(tmp_path, monkeypatch):
    import lysdelta.modulator as modulator
    FakeRun.made = []
    monkeypatch.setattr(modulator, "Run", FakeRun)
    runs = stopped(tmp_path, "doAnalyses: TRAN:  Timestep too small; trouble with node \"refp\"")
    modulator.finish(runs, "quarter", "/run/header.spice", "/run/cells.spice")
    assert len(FakeRun.made) == 2
    assert ".option method=trap" in runs["quarter"].deck.splitlines()[3]
    assert "Timestep too small" in (tmp_path / "modulator.gear.log").read_text()


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    import lysdelta.modulator as modulator
    FakeRun.made = []
    monkeypatch.setattr(modulator, "Run", FakeRun)
    runs = stopped(tmp_path, "Error: unknown subckt: integrator1")
    with pytest.raises(MeasureError, match="unknown subckt"):
        modulator.finish(runs, "quarter", "h", "n")
    assert len(FakeRun.made) == 1


def test_second_stop_fails(tmp_path, monkeypatch):
    import lysdelta.modulator as modulator

    class AlwaysStops(FakeRun):
        def __init__(self, deck, workdir, name):
            super().__init__(deck, workdir, name, "Timestep too small")

    monkeypatch.setattr(modulator, "Run", AlwaysStops)
    runs = {"quarter": AlwaysStops("gear deck", tmp_path, "modulator.sp")}
    with pytest.raises(MeasureError, match="Timestep too small"):
        modulator.finish(runs, "quarter", "h", "n")
