# SPDX-License-Identifier: Apache-2.0
"""Differential span of the ring pair from the core bench."""

import os
import sys

from measure import rings, waves

RUNS = (("core_1.2u.txt", 1), ("core_-1.2u.txt", -1))


def difference(path):
    """(f_P, f_N) in Hz over the settled periods of one run."""
    return rings.pair_frequencies(waves.read(path), path)


def span(pairs):
    """span_mhz from [(sign of I_cell, f_P, f_N)]; each sign's difference must carry that sign."""
    values = {}
    for sign, high, low in pairs:
        if (high - low) * sign <= 0:
            raise waves.MeasureError(
                f"f_P - f_N is {(high - low) * 1e-6:+.4g} MHz at the {'positive' if sign > 0 else 'negative'} current")
        values[sign] = high - low
    if sorted(values) != [-1, 1]:
        raise waves.MeasureError("both the positive and the negative current are needed")
    return (values[1] - values[-1]) * 1e-6


def measure(folder):
    pairs = []
    for name, sign in RUNS:
        high, low = difference(os.path.join(folder, name))
        print(f"{name[:-4]}: f_P {high * 1e-6:.5f} MHz, f_N {low * 1e-6:.5f} MHz")
        pairs.append((sign, high, low))
    return {"span_mhz": span(pairs)}


def main():
    return waves.run("core", measure)


if __name__ == "__main__":
    sys.exit(main())
