# SPDX-License-Identifier: Apache-2.0
"""Span, INL and offset of the ring pair from one waveform file per current point."""

import glob
import os
import re
import sys

import numpy as np

from measure import rings, waves

# injections of the bench, -1.2 to +1.2 uA in steps of 0.3 uA
POINTS = 9


# Both loops closed through the whole record: WE at V_WE and RE at V_in within
# 20 mV, G above 0.3 V (Ms on), and the RDY and WEN hold carrying under 1 nA on
# average, so the point is the awake channel and not a fallback operating point.
# The hold is averaged because ring edges couple spikes of a few nA into the
# held nets.
LOOP_ERROR = 0.02
GATE_LEAST = 0.3
HOLD_MOST = 1e-9


def closed_loop(data, path):
    worst_we = float(np.max(np.abs(waves.column(data, "we_err"))))
    worst_re = float(np.max(np.abs(waves.column(data, "re_err"))))
    gate = float(np.min(waves.column(data, "gate")))
    hold = abs(float(np.mean(waves.column(data, "hold"))))
    if worst_we > LOOP_ERROR or worst_re > LOOP_ERROR or gate < GATE_LEAST or hold > HOLD_MOST:
        raise waves.MeasureError(
            f"{path}: not the awake channel (WE off V_WE by {worst_we * 1e3:.1f} mV, RE off V_in by "
            f"{worst_re * 1e3:.1f} mV, G down to {gate:.3f} V, hold {hold * 1e9:.2f} nA)")


def point(path):
    """(I_cell, f_P, f_N) of one point file: I_cell in A as the window's mean, frequencies in Hz."""
    data = waves.read(path)
    closed_loop(data, path)
    current = float(np.mean(waves.column(data, "icell")))
    high, low = rings.pair_frequencies(data, path)
    return current, high, low


def figures(points):
    """span_mhz, inl_pct and offset_na from points listed in injection order.

    The middle point is the one with no injected current, so the count must be odd.
    """
    if len(points) < 3 or len(points) % 2 == 0:
        raise waves.MeasureError(f"{len(points)} points; an odd number of 3 or more is needed")
    current = np.array([p[0] for p in points])
    difference = np.array([p[1] - p[2] for p in points])
    if np.any(np.diff(current) <= 0):
        raise waves.MeasureError("the measured currents do not rise with the injected ones")

    span = difference[-1] - difference[0]
    if span <= 0:
        raise waves.MeasureError(f"the differential frequency falls with the current (span {span * 1e-6:.4g} MHz)")
    gain = span / (current[-1] - current[0])
    line = difference[0] + gain * (current - current[0])
    inl = np.max(np.abs(difference - line)) / span * 100

    # Offset: the zero-injection point referred to the input through the end-point gain,
    # less the current that the ammeter reads there.
    middle = len(points) // 2
    offset = difference[middle] / gain - current[middle]
    return {"span_mhz": span * 1e-6, "inl_pct": inl, "offset_na": offset * 1e9}


def point_files(folder):
    paths = glob.glob(os.path.join(folder, "point*.txt"))
    numbered = []
    for path in paths:
        match = re.fullmatch(r"point(\d+)\.txt", os.path.basename(path))
        if match:
            numbered.append((int(match[1]), path))
    if not numbered:
        raise waves.MeasureError(f"no point files in {folder}")
    numbered.sort()
    if [n for n, _ in numbered] != list(range(len(numbered))):
        raise waves.MeasureError(f"point files in {folder} are not numbered 0 to {len(numbered) - 1}")
    return [path for _, path in numbered]


def measure(folder):
    paths = point_files(folder)
    if len(paths) != POINTS:
        raise waves.MeasureError(f"{len(paths)} point files in {folder}, the bench writes {POINTS}")
    points = [point(path) for path in paths]
    for n, (current, high, low) in enumerate(points):
        print(f"point {n}: I_cell {current * 1e9:.2f} nA, f_P {high * 1e-6:.5f} MHz, f_N {low * 1e-6:.5f} MHz")
    return figures(points)


def main():
    return waves.run("transfer", measure)


if __name__ == "__main__":
    sys.exit(main())
