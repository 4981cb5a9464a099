# SPDX-License-Identifier: Apache-2.0
"""Wake timer delay and level shifter delays from the shift_seq bench."""

import os
import sys

import numpy as np

from measure import waves

# An output has switched when it lies within this share of its supply of the
# rail, SETTLE after it crosses the middle.
RAIL = 0.1
SETTLE = 1e-6

# Each shifter output and the input that drives it, with its direction on a
# rising input: PD3 follows PD and PD3B inverts it, and likewise EN3 and EN3B
# for RDY.
OUTPUTS = [
    ("v(xafe.pd3)", "v(pd)", "rise"),
    ("v(xafe.pd3b)", "v(pd)", "fall"),
    ("v(xafe.en3)", "v(xafe.rdy)", "rise"),
    ("v(xafe.en3b)", "v(xafe.rdy)", "fall"),
]

OPPOSITE = {"rise": "fall", "fall": "rise"}


def one_edge(time, value, level, edge, start, stop, what):
    """The single crossing of level in direction edge within [start, stop]."""
    found = waves.crossings(time, value, level, edge)
    found = found[(found >= start) & (found <= stop)]
    if found.size != 1:
        raise waves.MeasureError(
            f"{what}: {found.size} {edge} edges between {start * 1e6:.3f} and {stop * 1e6:.3f} us, not one")
    return float(found[0])


def level_at(time, value, at):
    index = np.searchsorted(time, at)
    if index >= time.size:
        raise waves.MeasureError(f"the record ends before {at * 1e6:.3f} us")
    return float(value[index])


def check_rail(value, supply, edge, what):
    """Raise unless value sits at the rail that an edge in this direction ends on."""
    if edge == "rise" and value < (1 - RAIL) * supply:
        raise waves.MeasureError(f"{what} is at {value:.3f} V, not within {RAIL:.0%} of {supply:.3f} V")
    if edge == "fall" and value > RAIL * supply:
        raise waves.MeasureError(f"{what} is at {value:.3f} V, not within {RAIL:.0%} of ground")


def sequence(record, vdd):
    """Times of PD falling, RDY rising, PD rising and RDY falling."""
    time = waves.column(record, "time")
    pd = waves.column(record, "v(pd)")
    rdy = waves.column(record, "v(xafe.rdy)")
    level = vdd / 2
    if pd[0] < level:
        raise waves.MeasureError("PD is low at the start of the record")
    pd_fall = one_edge(time, pd, level, "fall", time[0], time[-1], "PD")
    pd_rise = one_edge(time, pd, level, "rise", pd_fall, time[-1], "PD after it falls")
    check_rail(level_at(time, rdy, pd_fall), vdd, "fall", "RDY when PD falls")
    rdy_rise = one_edge(time, rdy, level, "rise", time[0], pd_rise, "RDY")
    rdy_fall = one_edge(time, rdy, level, "fall", rdy_rise, time[-1], "RDY after it rises")
    check_rail(level_at(time, rdy, pd_rise), vdd, "rise", "RDY when PD rises")
    check_rail(rdy[-1], vdd, "fall", "RDY at the end of the record")
    return pd_fall, rdy_rise, pd_rise, rdy_fall


def shifter_delays(record, vdd, avdd):
    """(output, input edge, delay in s) for every shifter output at each edge of its input.

    The delay runs from the input's DVDD / 2 crossing to the output's AVDD / 2
    crossing. It can be slightly negative where the input edge is slow (RDY
    falling), because the shifter trips before the input reaches half its swing.
    """
    time = waves.column(record, "time")
    delays = []
    for output, source, on_rise in OUTPUTS:
        drive = waves.column(record, source)
        value = waves.column(record, output)
        rises = waves.crossings(time, drive, vdd / 2, "rise")
        falls = waves.crossings(time, drive, vdd / 2, "fall")
        if rises.size != 1 or falls.size != 1:
            raise waves.MeasureError(f"{source} has {falls.size} falls and {rises.size} rises, not one of each")
        inputs = sorted([(float(rises[0]), "rise"), (float(falls[0]), "fall")])
        bounds = [time[0]] + [at for at, _ in inputs] + [time[-1]]
        for index, (at, input_edge) in enumerate(inputs):
            before, after = bounds[index], bounds[index + 2]
            edge = on_rise if input_edge == "rise" else OPPOSITE[on_rise]
            what = f"{output} on {source} {input_edge}"
            check_rail(level_at(time, value, 0.5 * (before + at)), avdd, OPPOSITE[edge], f"{what}, before")
            crossed = one_edge(time, value, avdd / 2, edge, before, after, what)
            settle = min(crossed + SETTLE, time[-1])
            check_rail(level_at(time, value, settle), avdd, edge, f"{what}, {SETTLE * 1e6:g} us after")
            delays.append((output, input_edge, crossed - at))
    return delays


def measure(folder):
    vdd, avdd = waves.supply("vdd"), waves.supply("avdd")
    record = waves.read(os.path.join(folder, "shift_seq.txt"))
    pd_fall, rdy_rise, pd_rise, rdy_fall = sequence(record, vdd)
    delays = shifter_delays(record, vdd, avdd)
    for output, edge, delay in delays:
        print(f"{output} on input {edge}: {delay * 1e9:.2f} ns")
    return {
        "t_seq_us": (rdy_rise - pd_fall) * 1e6,
        "t_clear_ns": (rdy_fall - pd_rise) * 1e9,
        "t_shift_ns": max(delay for _, _, delay in delays) * 1e9,
    }


def main():
    return waves.run("shift_seq", measure)


if __name__ == "__main__":
    sys.exit(main())
