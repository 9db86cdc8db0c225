"""Coherent tone records of the whole modulator."""

import csv
import math
from pathlib import Path

import numpy as np

from lysdelta.measure import MeasureError, sample
from lysdelta.modulator import SAMPLE_LEAD, start_up
from lysdelta.spectrum import bitstream_tone_spectrum

NAMES = ["clk", "bs", "done", "p2", "vddl1", "vddl2", "vdd", "vin", "out1", "out2"]
PERIODS = 3
CYCLES = 4096
RATE = 25e6
REFP = 0.9
REFN = 0.3


def cycle_bits(waves, supply):
    """Decisions of every cycle after DONE, sampled as the modulator bench samples them.

    Returns (bits, edges, opening), where bits[i] is the decision of the cycle that starts at
    edges[i] and opening is the index of the cycle at which the modulator bench's window opens.
    """
    half = supply / 2
    _, done_rise, _, edges, opening_time = start_up(waves, supply)

    # sample a decision at the end of every cycle after DONE
    after_done = edges[edges > done_rise]
    opening = int(np.searchsorted(after_done, opening_time))
    bits = (sample(*waves["bs"], after_done[1:] - SAMPLE_LEAD) > half).astype(int)
    return bits, after_done[:-1], opening


def input_tone(waves, edges, start, periods=PERIODS, cycles=CYCLES, refp=REFP, refn=REFN):
    """Level of the input tone in dBFS over the record, which must hold exactly periods periods."""
    if start < 0 or start + cycles > edges.size:
        raise MeasureError(f"the run holds {edges.size} cycles, the record needs {start} to {start + cycles - 1}")
    times = edges[start:start + cycles]
    mid = (refp + refn) / 2
    values = (sample(*waves["vin"], times) - mid) / ((refp - refn) / 2)
    spectrum = np.fft.rfft(values) / cycles * 2
    power = np.abs(spectrum[1:cycles // 2]) ** 2
    if int(np.argmax(power)) + 1 != periods:
        raise MeasureError(f"the input tone is at bin {int(np.argmax(power)) + 1}, not {periods}")
    rest = np.delete(power, periods - 1).sum()
    if rest > 1e-6 * power[periods - 1]:
        raise MeasureError(f"the input holds {10 * math.log10(rest / power[periods - 1]):.1f} dBc "
                           "beside its tone, so it is not a coherent sine")
    return 10 * math.log10(power[periods - 1])


def write_spectrum(path, spectrum):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "power_dbfs"])
        for frequency, power in zip(spectrum.frequencies, spectrum.power_dbfs):
            writer.writerow([f"{frequency:.3f}", f"{power:.3f}"])


def read_spectrum(path):
    """(frequencies, power_dbfs) from a CSV written by write_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such spectrum file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["frequency_hz", "power_dbfs"] or len(rows) < 3:
        raise MeasureError(f"{path}: not a spectrum file of two columns with a header")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data[:, 0])):
        raise MeasureError(f"{path}: garbled rows")
    return data[:, 0], data[:, 1]


def summary(name, spectrum):
    return (f"{name}: SNDR {spectrum.sndr_db:.2f} dB, tone {spectrum.tone_dbfs:.2f} dBFS, "
            f"HD2 {spectrum.hd2_dbc:.2f} dBc, HD3 {spectrum.hd3_dbc:.2f} dBc")


def write_spectra(transistor_bits, model_bits, start, folder, label, periods=PERIODS, cycles=CYCLES,
                  rate=RATE):
    """Measure the transistors' and the model's bitstreams over the same record and write both spectra.

    Both bitstreams hold one decision a cycle from the first cycle after DONE, and the record starts
    at index start of each. Returns both spectra and prints them side by side.
    """
    spectra = {}
    for name, bits in (("transistors", transistor_bits), ("model", model_bits)):
        spectra[name] = bitstream_tone_spectrum(bits, periods, cycles, start, rate)
        write_spectrum(Path(folder) / f"spectrum_{label}_{name}.csv", spectra[name])
        print(summary(name, spectra[name]), flush=True)
    print("frequency (kHz)  transistors (dBFS)  model (dBFS)")
    for frequency, ours, model in zip(spectra["transistors"].frequencies, spectra["transistors"].power_dbfs,
                                      spectra["model"].power_dbfs):
        print(f"{frequency / 1e3:15.3f}  {ours:18.2f}  {model:12.2f}")
    return spectra

