"""Decimation and in-band SNDR of a bitstream."""

import math
from dataclasses import dataclass

import numpy as np

from lysdelta.measure import MeasureError

DECIMATION = 25
ORDER = 3
BAND = 100e3
# Four-term Blackman-Harris (sidelobes at -92 dB). A tone half a bin off still leaves a floor near
# 86 dB, which is an ideal loop's in-band noise, so every SNDR is taken on a tone of a whole number
# of periods in its record.
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4
MIN_SAMPLES = 256


def _record(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a non-empty one-dimensional record")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def sinc_decimate(values, factor=DECIMATION, order=ORDER):
    """Filter by a sinc^order of length factor, unity at DC, and keep every factor-th sample."""
    values = _record(values, "record")
    if factor < 1 or order < 1:
        raise MeasureError("factor and order must be positive")
    kernel = np.ones(1)
    for _ in range(order):
        kernel = np.convolve(kernel, np.ones(factor) / factor)

    # drop the outputs that still see the record's start
    filtered = np.convolve(values, kernel)[kernel.size - 1:values.size]
    decimated = filtered[::factor]
    if decimated.size < MIN_SAMPLES:
        raise MeasureError(f"{values.size} samples give {decimated.size} after decimation, "
                           f"{MIN_SAMPLES} needed")
    return decimated


def window(size):
    phase = 2 * np.pi * np.arange(size) / size
    return sum((-1) ** k * term * np.cos(k * phase) for k, term in enumerate(WINDOW_TERMS))


def sndr_db(values, rate, band=BAND, signal=None):
    """SNDR over 0 to band of a record sampled at rate, with the tone's and DC's lobes excluded.

    Returns (sndr_db, tone frequency). The tone is the largest in-band bin unless its frequency
    is given as signal. Harmonics count as noise.
    """
    values = _record(values, "record")
    if values.size < MIN_SAMPLES:
        raise MeasureError(f"{values.size} samples, {MIN_SAMPLES} needed")
    if not 0 < band <= rate / 2:
        raise MeasureError(f"band {band} Hz is outside 0 to half of {rate} Hz")

    # windowed power spectrum
    power = np.abs(np.fft.rfft((values - values.mean()) * window(values.size))) ** 2
    resolution = rate / values.size
    top = int(math.floor(band / resolution))
    if top <= 2 * LOBE_BINS + 1:
        raise MeasureError(f"band holds only {top} bins")

    # find the tone
    if signal is None:
        peak = LOBE_BINS + 1 + int(np.argmax(power[LOBE_BINS + 1:top + 1]))
    else:
        peak = int(round(signal / resolution))
        if not LOBE_BINS < peak <= top:
            raise MeasureError(f"tone at {signal} Hz is not inside the band clear of DC")
    lobe = slice(max(peak - LOBE_BINS, 0), peak + LOBE_BINS + 1)
    tone = power[lobe].sum()

    # noise over the band without DC's and the tone's lobes
    mask = np.zeros(power.size, dtype=bool)
    mask[LOBE_BINS + 1:top + 1] = True
    mask[lobe] = False
    noise = power[mask].sum() * (top / max(mask.sum(), 1))
    if tone <= 0 or noise <= 0:
        raise MeasureError("record holds no tone or no noise in the band")
    frequency = (power[lobe] * np.arange(lobe.start, lobe.stop)).sum() / tone * resolution
    return 10 * math.log10(tone / noise), frequency


def bitstream_sndr_db(bits, rate, band=BAND, signal=None, factor=DECIMATION):
    """SNDR of a +-1 or 0/1 bitstream after sinc^3 decimation by factor."""
    bits = _record(bits, "bitstream")
    levels = np.unique(bits)
    if levels.size > 2:
        raise MeasureError(f"bitstream holds {levels.size} levels")
    return sndr_db(sinc_decimate(bits, factor), rate / factor, band, signal)


# Short coherent records

# Decimate a short record by 32 rather than 8, because a rectangular window leaks the shaped noise
# that a short filter leaves into the band. On an ideal loop with 2 periods in 2048 cycles, six
# phases of the known-answer tests read 61.8 to 73.1 dB with sinc3 by 8 and 76.9 to 89.2 dB with
# sinc3 by 32.
SHORT_FACTOR = 32
SHORT_ORDER = 3


@dataclass
class ToneSpectrum:
    """In-band spectrum of a coherent record, each bin as the amplitude of a sine relative to full scale."""
    frequencies: np.ndarray
    power_dbfs: np.ndarray
    tone_bin: int
    tone_dbfs: float
    sndr_db: float
    hd2_dbc: float
    hd3_dbc: float


def sinc_response(frequency, rate, factor, order):
    """Magnitude of a sinc^order of length factor at frequency, unity at DC."""
    phase = math.pi * np.asarray(frequency, dtype=float) / rate
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio = np.sin(factor * phase) / (factor * np.sin(phase))
    return np.abs(np.where(phase == 0, 1.0, ratio)) ** order


def tone_spectrum(values, periods, cycles, start, rate, band=BAND, factor=SHORT_FACTOR,
                  order=SHORT_ORDER):
    """Spectrum of values[start:start + cycles] holding a tone of exactly periods periods.

    The sinc^order of length factor is centred on each kept sample, so it reads half its length
    on either side of the record (46 and 47 values for sinc3 by 32) and the decimated record still
    holds whole periods. Its rectangular window keeps the tone, HD2 and HD3 in their own bins.
    Values are in units of full scale (a sine of amplitude 1 is 0 dBFS), each bin is corrected for
    the filter's droop, and harmonics count as noise in the SNDR.
    """
    values = _record(values, "record")
    if int(periods) != periods or periods < 1 or int(cycles) != cycles or int(start) != start:
        raise MeasureError("periods, cycles and start must be whole numbers, periods at least 1")
    periods, cycles, start = int(periods), int(cycles), int(start)
    if factor < 1 or order < 1 or cycles % factor:
        raise MeasureError(f"{cycles} cycles do not divide into samples of {factor}")

    # decimate over whole periods
    kernel = np.ones(1)
    for _ in range(order):
        kernel = np.convolve(kernel, np.ones(factor) / factor)
    before = (kernel.size - 1) // 2
    first, last = start - before, start - before + cycles + kernel.size - 1
    if first < 0 or last > values.size:
        raise MeasureError(f"the filter needs {before} values before the record and "
                           f"{kernel.size - 1 - before} after it, but the record runs from {start} to "
                           f"{start + cycles - 1} of values 0 to {values.size - 1}")
    decimated = np.convolve(values[first:last], kernel, mode="valid")[::factor]
    size = cycles // factor

    # correct each bin for the droop
    resolution = rate / cycles
    top = int(math.floor(band / resolution + 1e-9))
    if 3 * periods > top or top >= size // 2:
        raise MeasureError(f"the band holds {top} bins, too few for a tone at bin {periods} and its third harmonic")
    frequencies = np.arange(top + 1) * resolution
    spectrum = np.fft.rfft(decimated)[:top + 1] / size
    amplitude = np.abs(spectrum) * np.where(np.arange(top + 1) == 0, 1.0, 2.0)
    amplitude = amplitude / sinc_response(frequencies, rate, factor, order)
    power = amplitude ** 2

    # split tone, harmonics and noise
    if int(np.argmax(power[1:])) + 1 != periods:
        raise MeasureError(f"the largest in-band bin is {int(np.argmax(power[1:])) + 1}, "
                           f"not the tone's bin {periods}; the record is not coherent")
    tone = power[periods]
    noise = np.delete(power, [0, periods]).sum()
    if tone <= 0 or noise <= 0:
        raise MeasureError("record holds no tone or no noise in the band")
    with np.errstate(divide="ignore"):
        power_db = 10 * np.log10(power)
    return ToneSpectrum(frequencies, power_db, periods, float(power_db[periods]),
                        10 * math.log10(tone / noise),
                        float(power_db[2 * periods] - power_db[periods]),
                        float(power_db[3 * periods] - power_db[periods]))


def bitstream_tone_spectrum(bits, periods, cycles, start, rate, band=BAND):
    """tone_spectrum of a 0/1 or +-1 bitstream, mapped to +-1 so that its full scale is 1."""
    bits = _record(bits, "bitstream")
    levels = np.unique(bits)
    if levels.size > 2 or not (set(levels) <= {0.0, 1.0} or set(levels) <= {-1.0, 1.0}):
        raise MeasureError(f"bitstream holds levels {levels[:5]}, not 0/1 or -1/+1")
    if levels.min() >= 0:
        bits = 2 * bits - 1
    return tone_spectrum(bits, periods, cycles, start, rate, band)


def harmonic_dbc(values, rate, signal, order, band=BAND):
    """Power of the tone's harmonic of the given order against the tone's, in dBc, over one window lobe each."""
    values = _record(values, "record")
    if values.size < MIN_SAMPLES:
        raise MeasureError(f"{values.size} samples, {MIN_SAMPLES} needed")
    if order < 2:
        raise MeasureError("a harmonic's order starts at 2")
    resolution = rate / values.size
    peak = int(round(signal / resolution))
    if not LOBE_BINS < peak or order * signal > band:
        raise MeasureError(f"harmonic {order} of {signal} Hz is not inside the band clear of DC")
    power = np.abs(np.fft.rfft((values - values.mean()) * window(values.size))) ** 2
    lobe = lambda center: power[center - LOBE_BINS:center + LOBE_BINS + 1].sum()
    tone, harmonic = lobe(peak), lobe(order * peak)
    if tone <= 0 or harmonic <= 0:
        raise MeasureError("record holds no tone or no harmonic")
    return 10 * math.log10(harmonic / tone)


def bitstream_harmonic_dbc(bits, rate, signal, order, factor=DECIMATION):
    """harmonic_dbc of a +-1 or 0/1 bitstream after sinc^3 decimation by factor."""
    return harmonic_dbc(sinc_decimate(_record(bits, "bitstream"), factor), rate / factor, signal, order)
