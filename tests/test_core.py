# SPDX-License-Identifier: Apache-2.0
import os

import numpy as np
import pytest

from measure import core, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(time, frequency, delay):
    """A clock that rests at 0 V until delay, then starts at the given frequency."""
    phase = np.mod((time - delay) * frequency, 1.0)
    return np.where((time >= delay) & (phase >= 0.5), 1.8, 0.0)


def write_run(path, high, low, stop=16e-6):
    time = np.arange(0.0, stop, 1e-9)
    rows = np.column_stack([time, square(time, high, 0.7e-6), square(time, low, 1.1e-6)])
    np.savetxt(path, rows, header="time v(ckp) v(ckn)", comments="")


def test_span_of_known_frequencies(tmp_path):
    # whole-nanosecond periods, so the 1 ns samples add no period scatter
    write_run(tmp_path / "core_1.2u.txt", 12.5e6, 3.125e6)
    write_run(tmp_path / "core_-1.2u.txt", 4e6, 10e6)
    assert core.measure(str(tmp_path))["span_mhz"] == pytest.approx(9.375 + 6, rel=1e-3)


def test_span_from_pairs_in_both_orders():
    pairs = [(1, 10e6, 2e6), (-1, 2e6, 10e6)]
    assert core.span(pairs) == pytest.approx(16.0)
    assert core.span(pairs[::-1]) == pytest.approx(16.0)


def test_swapped_rings_fail():
    with pytest.raises(waves.MeasureError, match="positive"):
        core.span([(1, 2e6, 10e6), (-1, 10e6, 2e6)])


def test_one_polarity_alone_fails():
    with pytest.raises(waves.MeasureError, match="both"):
        core.span([(1, 10e6, 2e6), (1, 9e6, 2e6)])


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(waves.MeasureError, match="no waveform file"):
        core.measure(str(tmp_path))
    with pytest.raises(waves.MeasureError):
        core.difference(os.path.join(CASES, "core_garbled.txt"))
