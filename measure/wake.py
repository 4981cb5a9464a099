# SPDX-License-Identifier: Apache-2.0
"""Wake-up time from the ring edges of the wake bench."""

import os
import sys

import numpy as np

from measure import waves

RELEASE = 5e-6
BAND = 0.005
SETTLED_SPAN = 20e-6


def cycle_frequency(edges):
    """Frequency of each period between rising edges, placed at its midpoint."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise waves.MeasureError(f"{edges.size} ring edges, too few to follow the wake")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def differential(edges_p, edges_n):
    """f_P - f_N, cycle by cycle, on the union of both rings' period midpoints."""
    time_p, freq_p = cycle_frequency(edges_p)
    time_n, freq_n = cycle_frequency(edges_n)
    start = max(time_p[0], time_n[0])
    stop = min(time_p[-1], time_n[-1])
    grid = np.union1d(time_p, time_n)
    grid = grid[(grid >= start) & (grid <= stop)]
    return grid, np.interp(grid, time_p, freq_p) - np.interp(grid, time_n, freq_n)


def wake_time(edges_p, edges_n, stop, release=RELEASE):
    """Last time, from release, that f_d lies outside 0.5% of its mean over the last 20 us."""
    grid, freq = differential(edges_p, edges_n)
    if grid.size == 0 or grid[-1] < stop - 0.5 * SETTLED_SPAN:
        raise waves.MeasureError("a ring stopped before the end of the run")
    tail = grid >= stop - SETTLED_SPAN
    if np.count_nonzero(tail) < 10:
        raise waves.MeasureError("fewer than 10 periods in the settled span")
    settled = np.mean(freq[tail])
    if settled == 0:
        raise waves.MeasureError("differential frequency settles at zero; no band to judge")
    outside = np.nonzero(np.abs(freq - settled) > BAND * abs(settled))[0]
    if outside.size == 0:
        return grid[0] - release, settled
    if grid[outside[-1]] >= stop - SETTLED_SPAN:
        raise waves.MeasureError("the differential frequency is still outside its band in the settled span")
    return grid[outside[-1]] - release, settled


def measure_file(path, vdd):
    data = waves.read(path)
    time = waves.column(data, "time")
    edges_p = waves.crossings(time, waves.column(data, "v(ckp)"), vdd / 2, "rise")
    edges_n = waves.crossings(time, waves.column(data, "v(ckn)"), vdd / 2, "rise")
    return wake_time(edges_p, edges_n, time[-1])


def measure(folder, names=("wake_pos.txt", "wake_neg.txt")):
    """wake_us, the worst of the runs named (both polarities of the wake bench)."""
    vdd = waves.supply("vdd")
    worst = None
    for name in names:
        value, settled = measure_file(os.path.join(folder, name), vdd)
        print(f"{name[:-4]}: {value * 1e6:.2f} us to within 0.5% of {settled / 1e6:.4f} MHz")
        worst = value if worst is None else max(worst, value)
    return {"wake_us": worst * 1e6}


def main(names=()):
    """The wake bench's two runs, or the record runs named."""
    if names:
        return waves.run("wake", lambda folder: measure(folder, tuple(names)))
    return waves.run("wake", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
