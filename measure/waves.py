# SPDX-License-Identifier: Apache-2.0
"""Waveform files written by ngspice's wrdata, and crossing times."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A bench output that can't be measured."""


def read(path, finite=True):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into name -> array.

    finite=False lets columns that are not finite through, for the caller to judge.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] not in ("time", "v-sweep", "i-sweep", "frequency", "temp-sweep"):
            raise MeasureError(f"{path}: no wrdata header (set wr_singlescale and wr_vecnames)")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    if finite and not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def column(waves, name):
    """One vector of a read file, by its ngspice name."""
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no vector {name}; the file has {', '.join(sorted(waves))}")
    return waves[key]


def crossings(time, value, level, edge="rise"):
    """Interpolated times where value crosses level (edge: rise, fall or both)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two points or more")
    below = value[:-1] < 0
    above = value[1:] >= 0
    if edge == "rise":
        index = np.nonzero(below & above)[0]
    elif edge == "fall":
        index = np.nonzero(~below & ~above)[0]
    elif edge == "both":
        index = np.nonzero(below != ~above)[0]
    else:
        raise ValueError(f"unknown edge {edge}")
    start, stop = value[index], value[index + 1]
    share = start / (start - stop)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(edges, start=None, stop=None, least=10):
    """Mean frequency from rising-edge times in [start, stop], over whole periods."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < least + 1:
        raise MeasureError(f"{edges.size} edges, {least + 1} needed for {least} periods")
    return (edges.size - 1) / (edges[-1] - edges[0])


def report(name, value):
    """Print a figure the way signoff reads it; a value that isn't finite is an error."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def supply(name):
    """A supply voltage of the run (SIGNOFF_VDD, SIGNOFF_AVDD) in V."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def run(tag, figures):
    """Print every figure of figures(folder) from $SIGNOFF_DIR; 1 with the reason if it can't measure."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
        for name, value in values.items():
            report(name, value)
    except MeasureError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    return 0
