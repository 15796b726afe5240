"""Waveform files written by ngspice."""
import math

import numpy as np


class WaveformError(ValueError):
    """A waveform is missing, truncated or garbled."""


class Waveform:
    """Vectors of one transient against a single time scale."""

    def __init__(self, time, vectors):
        self.time = np.asarray(time, dtype=float)
        self.vectors = {name: np.asarray(v, dtype=float) for name, v in vectors.items()}
        if self.time.ndim != 1 or self.time.size < 2:
            raise WaveformError("waveform has fewer than two points")
        if not np.all(np.isfinite(self.time)):
            raise WaveformError("time holds a NaN or an infinite value")
        if not np.all(np.diff(self.time) > 0):
            raise WaveformError("time is not strictly increasing")
        for name, values in self.vectors.items():
            if values.shape != self.time.shape:
                raise WaveformError(
                    f"vector {name} has {values.size} points, time has {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise WaveformError(f"vector {name} holds a NaN or an infinite value")

    def __getitem__(self, name):
        if name not in self.vectors:
            raise WaveformError(f"vector {name} is not in the waveform")
        return self.vectors[name]

    def at(self, name, instants):
        """Values of one vector at the given instants, by linear interpolation."""
        instants = np.atleast_1d(np.asarray(instants, dtype=float))
        if not np.all(np.isfinite(instants)):
            raise WaveformError("an instant asked for is a NaN or infinite")
        if instants.size and (instants.min() < self.time[0] or instants.max() > self.time[-1]):
            raise WaveformError(
                f"instant outside the waveform ({self.time[0]:.4g} to {self.time[-1]:.4g} s): "
                "the run was cut short")
        return np.interp(instants, self.time, self[name])

    def window(self, name, start, stop):
        """Samples of one vector between two instants, both inside the waveform."""
        self.at(name, [start, stop])
        keep = (self.time >= start) & (self.time <= stop)
        return self[name][keep]


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    The header must hold the time column and every name asked for; every row must have a number in
    every column.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number} has {len(fields)} columns, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number} is not numeric") from error
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} has fewer than two rows")

    data = np.array(rows)
    columns = {name: data[:, header.index(name.lower())] for name in names}
    return Waveform(data[:, 0], columns)


def crossings(time, values, level, falling=True):
    """Instants where a waveform crosses a level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise WaveformError("crossings need one value for each instant")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.isfinite(level)):
        raise WaveformError("a waveform or its level holds a NaN or an infinite value")
    values = values - level
    if falling:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    else:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])
