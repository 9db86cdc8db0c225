"""Known-answer tests of the decimation and the in-band SNDR."""

import math

import numpy as np
import pytest

from lysdelta.measure import MeasureError
from lysdelta.loop import IDEAL1, IDEAL2, run_loop
from lysdelta.spectrum import (bitstream_sndr_db, bitstream_tone_spectrum, harmonic_dbc, sinc_decimate,
                               sinc_response, sndr_db, tone_spectrum)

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


# Short coherent records

SHORT = 2048
LEAD = 100


def short_record(amplitude=0.5, periods=2.0, hd2_dbc=None, hd3_dbc=None, offset=0.0):
    n = np.arange(-LEAD, SHORT + LEAD)
    phase = 2 * np.pi * periods * n / SHORT
    record = amplitude * np.sin(phase + 0.3) + offset
    if hd2_dbc is not None:
        record += amplitude * 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 1.1)
    if hd3_dbc is not None:
        record += amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 2.0)
    return record


def ideal_bits(u, settle=300):
    return run_loop(np.r_[np.zeros(settle), u], IDEAL1, IDEAL2), LEAD + settle


def test_short_tone_level_and_bins():
    print("reading a -6 dBFS tone of 2 periods in 2048 cycles")
    result = tone_spectrum(short_record(offset=0.1), 2, SHORT, LEAD, RATE)
    assert result.tone_dbfs == pytest.approx(-6.0206, abs=1e-3)
    assert result.tone_bin == 2
    assert result.frequencies[2] == pytest.approx(24414.0625)
    assert result.frequencies.size == 9
    assert result.frequencies[-1] <= 100e3
    assert result.power_dbfs[0] == pytest.approx(-20.0, abs=1e-3)
    assert result.sndr_db > 200


def test_short_tone_amplitude_factor_of_two():
    print("halving the tone must read 6.02 dB lower")
    full = tone_spectrum(short_record(0.5), 2, SHORT, LEAD, RATE)
    half = tone_spectrum(short_record(0.25), 2, SHORT, LEAD, RATE)
    assert full.tone_dbfs - half.tone_dbfs == pytest.approx(6.0206, abs=1e-3)
    assert half.tone_dbfs == pytest.approx(-12.0412, abs=1e-3)


@pytest.mark.parametrize("hd2, hd3", [(-50.0, -70.0), (-70.0, -50.0), (-57.0, -62.0)])
def test_short_harmonics_known(hd2, hd3):
    print(f"reading HD2 {hd2} dBc and HD3 {hd3} dBc from a clean record")
    result = tone_spectrum(short_record(hd2_dbc=hd2, hd3_dbc=hd3), 2, SHORT, LEAD, RATE)
    assert result.hd2_dbc == pytest.approx(hd2, abs=0.01)
    assert result.hd3_dbc == pytest.approx(hd3, abs=0.01)
    expected = -10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10))
    assert result.sndr_db == pytest.approx(expected, abs=0.01)


def test_short_droop_corrected_at_band_edge():
    # A tone at bin 8 (97.7 kHz) loses 0.67 dB in the sinc3 by 32, which the spectrum adds back.
    print("reading a tone at the band edge")
    n = np.arange(-LEAD, SHORT + LEAD)
    record = 0.5 * np.sin(2 * np.pi * 2 * n / SHORT) + 0.05 * np.sin(2 * np.pi * 8 * n / SHORT)
    result = tone_spectrum(record, 2, SHORT, LEAD, RATE)
    assert result.power_dbfs[8] == pytest.approx(20 * math.log10(0.05), abs=1e-3)
    assert sinc_response(result.frequencies[8], RATE, 32, 3) == pytest.approx(10 ** (-0.6725 / 20), abs=1e-4)


PHASES = [0.0, 0.7, 1.9, 2.6, 3.8, 5.1]


@pytest.mark.parametrize("phase", PHASES)
def test_short_ideal_loop_floor(phase):
    # An ideal loop reads 85.6 dB over 2^16 cycles with the long-record measurement.
    print(f"measuring an ideal second-order loop at phase {phase}")
    n = np.arange(-LEAD, SHORT + LEAD)
    bits, start = ideal_bits(0.5 * np.sin(2 * np.pi * 2 * n / SHORT + phase))
    result = bitstream_tone_spectrum(bits, 2, SHORT, start, RATE)
    print(f"SNDR {result.sndr_db:.1f} dB, HD2 {result.hd2_dbc:.1f} dBc, HD3 {result.hd3_dbc:.1f} dBc")
    assert result.sndr_db > 75
    assert result.tone_dbfs == pytest.approx(-6.02, abs=0.01)
    assert max(result.hd2_dbc, result.hd3_dbc) < -80


def test_short_filter_by_8_leaks():
    # The same phases read 61.8 to 73.1 dB with sinc3 by 8, which is why the factor is 32.
    print("comparing sinc3 by 8 with sinc3 by 32 on an ideal loop")
    n = np.arange(-LEAD, SHORT + LEAD)
    by_8, by_32 = [], []
    for phase in PHASES:
        bits, start = ideal_bits(0.5 * np.sin(2 * np.pi * 2 * n / SHORT + phase))
        by_8.append(tone_spectrum(bits, 2, SHORT, start, RATE, factor=8).sndr_db)
        by_32.append(tone_spectrum(bits, 2, SHORT, start, RATE, factor=32).sndr_db)
    print(f"by 8: {min(by_8):.1f} to {max(by_8):.1f} dB, by 32: {min(by_32):.1f} to {max(by_32):.1f} dB")
    assert min(by_8) == pytest.approx(61.8, abs=0.1)
    assert max(by_8) == pytest.approx(73.1, abs=0.1)
    assert min(by_32) == pytest.approx(76.9, abs=0.1)


@pytest.mark.parametrize("hd2, hd3", [(-57.0, -62.0), (-62.0, -57.0)])
def test_short_ideal_loop_harmonics(hd2, hd3):
    print(f"passing HD2 {hd2} dBc and HD3 {hd3} dBc through an ideal loop")
    bits, start = ideal_bits(short_record(hd2_dbc=hd2, hd3_dbc=hd3))
    result = bitstream_tone_spectrum(bits, 2, SHORT, start, RATE)
    print(f"HD2 {result.hd2_dbc:.2f} dBc, HD3 {result.hd3_dbc:.2f} dBc")
    assert result.hd2_dbc == pytest.approx(hd2, abs=0.5)
    assert result.hd3_dbc == pytest.approx(hd3, abs=0.5)


def test_short_bitstream_levels_map_to_full_scale():
    print("a 0/1 bitstream must read as the same -1/+1 bitstream")
    bits, start = ideal_bits(short_record())
    signed = bitstream_tone_spectrum(bits, 2, SHORT, start, RATE)
    unsigned = bitstream_tone_spectrum((bits + 1) / 2, 2, SHORT, start, RATE)
    assert unsigned.tone_dbfs == pytest.approx(signed.tone_dbfs, abs=1e-9)
    assert unsigned.sndr_db == pytest.approx(signed.sndr_db, abs=1e-9)


@pytest.mark.parametrize("periods, highest", [(2.5, 1.0), (2.1, 16.0)])
def test_short_non_coherent_record_shows(periods, highest):
    # Off its bin, the rectangular window spreads a clean tone over the band (0.2 and 15.1 dB).
    print(f"a clean tone of {periods} periods must read low")
    result = tone_spectrum(short_record(periods=periods), 2, SHORT, LEAD, RATE)
    assert result.sndr_db < highest


def test_short_wrong_tone_bin_fails():
    print("a tone of 3 periods read as 2 must fail")
    with pytest.raises(MeasureError):
        tone_spectrum(short_record(periods=3.0), 2, SHORT, LEAD, RATE)


@pytest.mark.parametrize("start, cycles", [(10, SHORT), (LEAD, SHORT + 2 * LEAD), (LEAD, 2000)])
def test_short_record_too_short_fails(start, cycles):
    print(f"a record of {cycles} cycles from {start} must fail")
    with pytest.raises(MeasureError):
        tone_spectrum(short_record(), 2, cycles, start, RATE)


@pytest.mark.parametrize("bits", [
    np.array([]),
    np.r_[np.ones(1200), -np.ones(1200), np.nan],
    np.tile([1.0, -1.0, 0.0], 800),
    np.tile([0.0, 0.5], 1200),
    np.ones((60, 40)),
])
def test_short_garbled_bitstream_fails(bits):
    print(f"rejecting a garbled bitstream of shape {bits.shape}")
    with pytest.raises(MeasureError):
        bitstream_tone_spectrum(bits, 2, SHORT, 60, RATE)


def test_short_tone_without_third_harmonic_in_band_fails():
    print("a tone whose third harmonic leaves the band must fail")
    with pytest.raises(MeasureError):
        tone_spectrum(short_record(periods=3.0), 3, SHORT, LEAD, RATE)


@pytest.mark.parametrize("offset, floor", [(0.5, 86.4), (0.048, 103.1)])
def test_window_floor_off_bin(offset, floor):
    # Half a bin off, the window's sidelobes sit at an ideal loop's noise, so callers use whole
    # periods. The loop estimate's tone is whole in its bitstream and 0.048 bins off after
    # decimation, because the decimation drops the filter's first outputs.
    print(f"a clean tone {offset} bins off its bin")
    size = 2619
    record = 0.5 * np.sin(2 * np.pi * (52 + offset) * np.arange(size) / size)
    sndr, _ = sndr_db(record, 1e6)
    assert sndr == pytest.approx(floor, abs=0.3)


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
