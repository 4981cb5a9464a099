# SPDX-License-Identifier: Apache-2.0
import numpy as np
import pytest

from measure import rings, waves


def train(frequency, count, start=1e-6, first=None):
    """Rising edges of a steady ring, with an optional odd first period."""
    edges = start + np.arange(count) / frequency
    if first is not None:
        edges = np.concatenate(([edges[0] - first], edges))
    return edges


def test_short_first_period_is_dropped():
    # ff, point 8: a 230 ns first period ahead of 871 ns settled ones
    edges = train(1 / 871e-9, 12, first=230e-9)
    assert rings.frequency(rings.settled(edges)) == pytest.approx(1 / 871e-9, rel=1e-9)
    assert waves.frequency(edges) > 1.05 / 871e-9


def test_long_first_periods_are_dropped():
    edges = train(2e6, 20)
    edges = np.concatenate((edges[:1] - [1.5e-6, 0.9e-6], edges))
    assert rings.frequency(rings.settled(edges)) == pytest.approx(2e6, rel=1e-9)


def test_steady_ring_keeps_every_edge():
    edges = train(5e6, 30)
    assert rings.settled(edges).size == 30


def test_too_few_settled_periods_fail():
    edges = train(1e6, 8, first=0.3e-6)
    with pytest.raises(waves.MeasureError, match="periods"):
        rings.settled(edges)


def test_drifting_ring_fails():
    periods = 100e-9 * (1 + 0.02 * np.arange(30))
    with pytest.raises(waves.MeasureError, match="settled periods"):
        rings.settled(np.cumsum(periods))


def test_edges_from_a_waveform():
    time = np.arange(0, 4e-6, 1e-9)
    clock = np.where(np.mod(time * 5e6, 1.0) < 0.5, 0.0, 1.8)
    assert rings.settled_frequency(time, clock) == pytest.approx(5e6, rel=1e-3)
    with pytest.raises(waves.MeasureError, match="switch"):
        rings.rising_edges(time, np.full(time.size, 0.9))


@pytest.mark.parametrize("high, low", [(6.004e6, 6.0e6), (6.0e6, 6.024e6)])
def test_beat_sign_and_size(high, low):
    slope, least, most = rings.beat(train(high, 600), train(low, 600, start=1.03e-6))
    assert slope == pytest.approx(high - low, rel=1e-3)
    assert most - least == pytest.approx(abs(high - low) * 599 / high, rel=0.05)


def test_locked_rings_show_no_beat():
    slope, least, most = rings.beat(train(6e6, 600), train(6e6, 600, start=1.08e-6))
    assert slope == pytest.approx(0.0, abs=1e-3)
    assert most - least < 1e-6
