"""Decimation and in-band SNDR of a bitstream."""

import math

import numpy as np

from lysdelta.measure import MeasureError

DECIMATION = 25
ORDER = 3
BAND = 100e3
# Four-term Blackman-Harris, whose sidelobes (-92 dB) stay below an ideal loop's in-band noise.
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
