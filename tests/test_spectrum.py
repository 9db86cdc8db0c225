"""Known-answer tests of the decimation and the in-band SNDR."""

import math

import numpy as np
import pytest

from lysdelta.measure import MeasureError
from lysdelta.spectrum import bitstream_sndr_db, harmonic_dbc, sinc_decimate, sndr_db

RATE = 25e6
CYCLES = 1 << 16


def tone(amplitude=0.5, periods=52, cycles=CYCLES):
    return amplitude * np.sin(2 * np.pi * periods * np.arange(cycles) / cycles)


def test_decimation_keeps_dc_and_length():
    print("decimating a constant by 25")
    out = sinc_decimate(np.full(10000, 0.3))
    assert out == pytest.approx(0.3)
    assert out.size == (10000 - 73 + 25) // 25


def test_decimation_droop_at_band_edge():
    # A sinc^3 by 25 at 100 kHz of 25 MHz is down by 3 x 20 log10(sin(pi/10) / (25 sin(pi/250))).
    print("reading the sinc3 droop at 100 kHz")
    periods = round(100e3 / RATE * CYCLES)
    out = sinc_decimate(tone(1.0, periods))
    expected = (math.sin(math.pi * periods / CYCLES * 25) / (25 * math.sin(math.pi * periods / CYCLES))) ** 3
    assert np.max(np.abs(out)) == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(0.9516, abs=1e-3)


def test_pure_tone_is_clean_and_found():
    # The decimated record holds no whole number of periods, so the window's leakage sets the floor.
    print("measuring a pure 20 kHz tone")
    sndr, frequency = sndr_db(sinc_decimate(tone()), RATE / 25)
    assert sndr > 100
    assert frequency == pytest.approx(52 * RATE / CYCLES, rel=1e-3)


def test_white_noise_of_stated_level():
    # 0.5 V peak against 10 mV rms white at 25 MHz: the 0 to 100 kHz share of the noise is
    # 2 x 100 kHz / 25 MHz of its power, times the mean sinc3 gain over the band (0.967, -0.146 dB),
    # so SNDR = 10 log10(0.125 / (1e-4 x 0.008 x 0.967)) = 52.10 dB.
    print("measuring a tone in white noise of 10 mV rms")
    rng = np.random.default_rng(7)
    record = tone() + rng.normal(0, 10e-3, CYCLES)
    sndr, _ = sndr_db(sinc_decimate(record), RATE / 25)
    assert sndr == pytest.approx(52.10, abs=0.4)


def test_noise_level_scales_sndr():
    print("doubling the noise must cost 6 dB")
    rng = np.random.default_rng(11)
    noise = rng.normal(0, 10e-3, CYCLES)
    low, _ = sndr_db(sinc_decimate(tone() + noise), RATE / 25)
    high, _ = sndr_db(sinc_decimate(tone() + 2 * noise), RATE / 25)
    assert low - high == pytest.approx(6.02, abs=0.3)


def test_harmonic_counts_as_noise():
    print("a third harmonic at -60 dBc must read as 60 dB")
    record = tone() + 0.5e-3 * np.sin(2 * np.pi * 156 * np.arange(CYCLES) / CYCLES)
    sndr, _ = sndr_db(sinc_decimate(record), RATE / 25)
    assert sndr == pytest.approx(60.0, abs=0.2)


def test_noise_outside_band_is_ignored():
    print("a tone at 300 kHz must not count")
    record = tone() + 0.05 * np.sin(2 * np.pi * round(300e3 / RATE * CYCLES) * np.arange(CYCLES) / CYCLES)
    sndr, _ = sndr_db(sinc_decimate(record), RATE / 25)
    assert sndr > 100


def test_bitstream_of_two_levels_only():
    print("a three-level record is not a bitstream")
    with pytest.raises(MeasureError):
        bitstream_sndr_db(np.tile([1.0, -1.0, 0.0], 20000), RATE)


@pytest.mark.parametrize("record", [
    np.array([]),
    np.ones(1000),
    np.r_[np.ones(20000), np.nan],
    np.ones((100, 100)),
])
def test_short_or_garbled_records_fail(record):
    print(f"rejecting a record of shape {record.shape}")
    with pytest.raises(MeasureError):
        sndr_db(sinc_decimate(record), RATE / 25)


def test_tone_outside_band_fails():
    print("a stated tone above the band must fail")
    with pytest.raises(MeasureError):
        sndr_db(sinc_decimate(tone()), RATE / 25, signal=200e3)


@pytest.mark.parametrize("second, third", [(-60.0, -70.0), (-70.0, -60.0)])
def test_harmonics_come_back(second, third):
    # The tone sits on a whole number of periods of the decimated record, so the lobes hold it all.
    print(f"tone with HD2 {second} dBc and HD3 {third} dBc")
    cycles = 1 << 16
    periods = round(20e3 / RATE * cycles / 25) * 25
    phase = 2 * np.pi * periods * np.arange(cycles) / cycles
    record = 0.5 * (np.sin(phase) + 10 ** (second / 20) * np.sin(2 * phase) + 10 ** (third / 20) * np.sin(3 * phase))
    out = sinc_decimate(record)
    frequency = periods * RATE / cycles
    droop = lambda f: 60 * math.log10(abs(math.sin(math.pi * f / RATE * 25) / (25 * math.sin(math.pi * f / RATE))))
    assert harmonic_dbc(out, RATE / 25, frequency, 2) == pytest.approx(second + droop(2 * frequency) - droop(frequency), abs=0.2)
    assert harmonic_dbc(out, RATE / 25, frequency, 3) == pytest.approx(third + droop(3 * frequency) - droop(frequency), abs=0.2)


def test_harmonic_outside_band_fails():
    print("a fifth harmonic of 30 kHz lies beyond 100 kHz")
    with pytest.raises(MeasureError):
        harmonic_dbc(sinc_decimate(tone()), RATE / 25, 30e3, 5)
    with pytest.raises(MeasureError):
        harmonic_dbc(sinc_decimate(tone()), RATE / 25, 20e3, 1)
