# SPDX-License-Identifier: Apache-2.0
"""Beat of the two rings of cco at small cell currents, from the lock study's runs."""

import glob
import os
import re
import sys

from measure import rings, waves

PAIR = re.compile(r"(pair|split)_([0-9.]+n)_([0-9.e+-]+)_(\d)_([0-9.e+-]+n?)\.txt")
SINGLE = re.compile(r"single_([0-9.]+n)_([0-9.e+-]+)_([0-9.e+-]+u?)\.txt")

# The study keeps every edge after the start-up, because the period scatter of
# a coarse time step is one of the things it looks at.
START = 5e-6


def nano(text):
    """A current written by ngspice's foreach (3n, -1n, 0, 0.8005u) in nA."""
    scale = {"n": 1.0, "u": 1e3}.get(text[-1], None)
    if scale is None:
        return float(text) * 1e9
    return float(text[:-1]) * scale


def pair_beat(path):
    """(f_P, f_N, beat from the phase slope, phase range) of one run with both rings."""
    data = waves.read(path)
    time = waves.column(data, "time")
    edges_p = after_start(rings.rising_edges(time, waves.column(data, "v(ckp)")))
    edges_n = after_start(rings.rising_edges(time, waves.column(data, "v(ckn)")))
    slope, low, high = rings.beat(edges_p, edges_n)
    return rings.frequency(edges_p), rings.frequency(edges_n), slope, high - low


def after_start(edges):
    kept = edges[edges >= START]
    if kept.size < rings.LEAST_PERIODS + 1:
        raise waves.MeasureError(f"{kept.size} edges after {START * 1e6:g} us")
    return kept


def single_frequency(path):
    data = waves.read(path)
    return rings.frequency(after_start(rings.rising_edges(waves.column(data, "time"), waves.column(data, "v(ck)"))))


def table(folder, gain_hz_per_na):
    """Lines of the study's table; gain is the differential small-signal gain."""
    lines = []
    paths = sorted(glob.glob(os.path.join(folder, "*.txt")))
    singles = {}
    for path in paths:
        match = SINGLE.fullmatch(os.path.basename(path))
        if match:
            singles[(match[1], match[2], round(nano(match[3]), 3))] = single_frequency(path)
    for (step, tol, current), value in sorted(singles.items()):
        lines.append(f"single step {step} reltol {tol} I_ring {current:.1f} nA: f {value * 1e-6:.6f} MHz")
    for step, tol in sorted({key[:2] for key in singles}):
        for icell in (1.0, 3.0):
            high = singles.get((step, tol, 800.0 + icell / 2))
            low = singles.get((step, tol, 800.0 - icell / 2))
            if high is None or low is None:
                continue
            lines.append(f"single step {step} reltol {tol} I_cell +-{icell:.0f} nA: f_P - f_N {(high - low) * 1e-3:+.3f} kHz, "
                         f"predicted {gain_hz_per_na * icell * 1e-3:+.3f} kHz")
    for path in paths:
        match = PAIR.fullmatch(os.path.basename(path))
        if not match:
            continue
        kind, step, tol, start, current = match.groups()
        high, low, slope, spread = pair_beat(path)
        icell = nano(current)
        lines.append(f"{kind} step {step} reltol {tol} start {start} I_cell {icell:+.1f} nA: "
                     f"f_P - f_N {(high - low) * 1e-3:+.3f} kHz, phase slope {slope * 1e-3:+.3f} kHz, "
                     f"phase spread {spread:.3f} cycles, predicted {gain_hz_per_na * icell * 1e-3:+.3f} kHz")
    if not lines:
        raise waves.MeasureError(f"no lock study runs in {folder}")
    return lines


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m measure.lock FOLDER GAIN_KHZ_PER_NA")
    try:
        for line in table(argv[1], float(argv[2]) * 1e3):
            print(line)
    except waves.MeasureError as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
