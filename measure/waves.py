"""Waveform access for the bench post-processors.

Benches write their probes with ngspice's wrdata after `set wr_singlescale`
and `set wr_vecnames`, so a file holds one header line of vector names and
one row per time point with the time first.
"""

import math

import numpy as np


class WaveError(Exception):
    pass


class Waves:
    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    def __contains__(self, name):
        return name.lower() in self.columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveError(f"no vector {name} in the waveform file")
        return self.columns[key]

    def at(self, name, time):
        if time < self.time[0] or time > self.time[-1]:
            raise WaveError(f"{time:.4g} s lies outside the simulated time")
        return float(np.interp(time, self.time, self[name]))

    def crossing(self, name, level, edge, after=0.0, before=math.inf):
        """First time after `after` that the vector crosses `level` on `edge`.

        Returns None when there is no such crossing before `before`.
        """
        values = self[name]
        time = self.time
        if edge == "rise":
            hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
        elif edge == "fall":
            hits = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
        else:
            raise WaveError(f"edge must be rise or fall, not {edge}")
        for index in hits:
            t0, t1 = time[index], time[index + 1]
            v0, v1 = values[index], values[index + 1]
            when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if when < after:
                continue
            if when > before:
                return None
            return float(when)
        return None

    def window(self, name, start, stop):
        """Samples of the vector between two times, both ends interpolated."""
        if not start < stop:
            raise WaveError("an empty window")
        inside = (self.time > start) & (self.time < stop)
        values = self[name]
        return np.concatenate(([self.at(name, start)], values[inside], [self.at(name, stop)]))

    def minimum(self, name, start, stop):
        return float(self.window(name, start, stop).min())

    def maximum(self, name, start, stop):
        return float(self.window(name, start, stop).max())

    def mean(self, name, start, stop):
        """Time average over the window, by the trapezoid rule."""
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        values = self.window(name, start, stop)
        return float(np.trapezoid(values, time) / (stop - start))


def load(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not header or header[0].lower() != "time":
        raise WaveError(f"{path} has no wrdata header with time first")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise WaveError(f"{path} has {rows.shape[1] if rows.size else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path} holds a value that is not a number")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise WaveError(f"{path} has time running backwards")
    return Waves({name.lower(): rows[:, column] for column, name in enumerate(header)})
