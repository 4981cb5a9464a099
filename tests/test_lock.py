# SPDX-License-Identifier: Apache-2.0
import numpy as np
import pytest

from measure import lock, waves


def clock(time, frequency, phase=0.0):
    return np.where(np.mod(time * frequency + phase, 1.0) < 0.5, 0.0, 1.8)


def write_pair(path, high, low, stop=60e-6):
    time = np.arange(0.0, stop, 0.5e-9)
    rows = np.column_stack([time, clock(time, high), clock(time, low, 0.37)])
    np.savetxt(path, rows, header="time v(ckp) v(ckn)", comments="")


def test_nano():
    assert lock.nano("3n") == pytest.approx(3.0)
    assert lock.nano("-1n") == pytest.approx(-1.0)
    assert lock.nano("0") == 0.0
    assert lock.nano("0.8005u") == pytest.approx(800.5)


@pytest.mark.parametrize("high, low", [(6.25e6 + 25e3, 6.25e6), (6.25e6, 6.25e6 + 8e3)])
def test_pair_beat_from_files(tmp_path, high, low):
    path = tmp_path / "pair_1n_1e-4_0_3n.txt"
    write_pair(path, high, low)
    fast, slow, slope, spread = lock.pair_beat(str(path))
    assert fast == pytest.approx(high, rel=1e-4)
    assert slow == pytest.approx(low, rel=1e-4)
    assert slope == pytest.approx(high - low, rel=0.02)
    lines = lock.table(str(tmp_path), 8.1e3)
    assert len(lines) == 1 and "I_cell +3.0 nA" in lines[0]


def test_empty_folder_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        lock.table(str(tmp_path), 8.1e3)
