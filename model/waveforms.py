"""Simulator output readers"""
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_waveforms(path):
    """Read a wrdata table with a header line of vector names."""
    with open(path) as stream:
        header = stream.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no vector names in the first line")
        rows = []
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(header)}


def crossings(time, signal, threshold, rising):
    """Interpolated times where the signal crosses the threshold in one direction."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    return np.interp(instants, time, signal)


def figures(text):
    """Every 'name = number' line of a tool's output, the last value kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def figure(text, name):
    """Value of the one line 'name = number' in a tool's output."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(float(match.group(2)))
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines '{name} = number', expected one")
    if not np.isfinite(values[0]):
        raise ValueError(f"{name} is not finite")
    return values[0]
