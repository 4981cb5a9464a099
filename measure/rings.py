# SPDX-License-Identifier: Apache-2.0
"""Ring oscillator edges: settled periods, frequency and the beat of two rings."""

import numpy as np

from measure import waves

LEAST_PERIODS = 10

# A period counts as settled once it and every later one lie within this
# share of the median of the record's second half.
BAND = 0.01


def rising_edges(time, clock):
    """Rising crossings at the middle of the clock's own swing."""
    low, high = np.min(clock), np.max(clock)
    if high - low < 0.1:
        raise waves.MeasureError("the ring output does not switch")
    return waves.crossings(time, clock, 0.5 * (low + high), "rise")


def settled(edges, least=LEAST_PERIODS, band=BAND):
    """The rising edges from the first one after which every period is settled.

    The rings start from their DC balance point or from an enable edge, and the
    first periods can be several times short or long, so they are dropped.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < least + 1:
        raise waves.MeasureError(f"{edges.size} edges, {least + 1} needed for {least} periods")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise waves.MeasureError("ring edges out of order")
    reference = np.median(periods[periods.size // 2:])
    outside = np.nonzero(np.abs(periods - reference) > band * reference)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    kept = edges[first:]
    if kept.size < least + 1:
        raise waves.MeasureError(
            f"{kept.size - 1} settled periods of {periods.size}, {least} needed "
            f"(a period {band:.0%} off the settled one at {edges[first] * 1e6:.3f} us)")
    return kept


def frequency(edges):
    """Mean frequency over the whole periods between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    return (edges.size - 1) / (edges[-1] - edges[0])


def settled_frequency(time, clock, least=LEAST_PERIODS):
    """Mean frequency of a ring output over its settled periods only."""
    return frequency(settled(rising_edges(time, clock), least))


def pair_frequencies(data, path):
    """(f_P, f_N) in Hz over the settled periods of CKP and CKN in one read waveform file."""
    time = waves.column(data, "time")
    try:
        return (settled_frequency(time, waves.column(data, "v(ckp)")),
                settled_frequency(time, waves.column(data, "v(ckn)")))
    except waves.MeasureError as error:
        raise waves.MeasureError(f"{path}: {error}") from None


def beat(edges_p, edges_n):
    """(beat in Hz, least and greatest relative phase in cycles) of two rings.

    The N ring's cycle count is interpolated at every P edge, and the beat is
    the slope of the P count less the N count. Two locked rings keep a constant
    relative phase and so show no beat whatever their currents.
    """
    edges_p = np.asarray(edges_p, dtype=float)
    edges_n = np.asarray(edges_n, dtype=float)
    inside = edges_p[(edges_p >= edges_n[0]) & (edges_p <= edges_n[-1])]
    if inside.size < LEAST_PERIODS + 1:
        raise waves.MeasureError("the two rings' settled edges overlap by fewer than 10 periods")
    count_n = np.interp(inside, edges_n, np.arange(edges_n.size))
    phase = np.arange(inside.size) - count_n
    slope = np.polyfit(inside, phase, 1)[0]
    phase = phase - np.floor(phase[0])
    return slope, float(np.min(phase)), float(np.max(phase))
