"""Waveform files written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or garbled."""


def read_wrdata(path, names):
    """Return {name: (time, value)} from a wrdata file of len(names) time-value pairs."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise WaveError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    data = np.array(rows)
    waves = {}
    for index, name in enumerate(names):
        time = data[:, 2 * index]
        if np.any(np.diff(time) < 0):
            raise WaveError(f"{path}: time of {name} runs backwards")
        waves[name] = (time, data[:, 2 * index + 1])
    return waves
