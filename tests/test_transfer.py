# SPDX-License-Identifier: Apache-2.0
import os

import numpy as np
import pytest

from measure import transfer, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(time, frequency, phase=0.0):
    return np.where(np.mod(time * frequency + phase, 1.0) < 0.5, 1.8, 0.0)


LOOPS = "we_err re_err gate hold"


def loop_columns(size, gate=0.8):
    return [np.full(size, 1e-4), np.full(size, -1e-4), np.full(size, gate), np.full(size, 1e-12)]


def write_point(folder, number, current, high, low, stop=12e-6, gate=0.8):
    time = np.arange(0.0, stop, 1e-9)
    rows = np.column_stack([time, square(time, high), square(time, low, 0.3), np.full(time.size, current)]
                           + loop_columns(time.size, gate))
    path = folder / f"point{number}.txt"
    header = "time v(ckp) v(ckn) icell " + LOOPS
    np.savetxt(path, rows, header=header, comments="")
    return path


def linear_points(gain=8e12, centre=6e6, bow=0.0):
    """Points of f_P = centre + gain I + bow I^2 and f_N = centre - gain I - 3 bow I^2."""
    currents = np.linspace(-1.2e-6, 1.2e-6, 9)
    return [(i, centre + gain * i + bow * i * i, centre - gain * i - 3 * bow * i * i) for i in currents]


def test_linear_pair():
    result = transfer.figures(linear_points())
    assert result["span_mhz"] == pytest.approx(2 * 8 * 2.4, rel=1e-9)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["offset_na"] == pytest.approx(0.0, abs=1e-6)


def test_bow_gives_known_inl():
    # The difference keeps 4 bow I^2, whose end-point error peaks at I = 0: 4 bow (1.2 uA)^2.
    bow = 1e17
    result = transfer.figures(linear_points(bow=bow))
    expected = 4 * bow * 1.44e-12 / (2 * 8e12 * 2.4e-6) * 100
    assert result["inl_pct"] == pytest.approx(expected, rel=1e-6)


def test_offset_sign_and_scale():
    points = [(i, high + 16e3, low) for i, high, low in linear_points()]
    # 16 kHz on a 16 MHz/uA differential gain is +1 nA.
    assert transfer.figures(points)["offset_na"] == pytest.approx(1.0, rel=1e-6)
    points = [(i, high, low + 16e3) for i, high, low in linear_points()]
    assert transfer.figures(points)["offset_na"] == pytest.approx(-1.0, rel=1e-6)


def test_inl_picks_worst_of_both_signs():
    points = linear_points()
    first = list(points)
    first[2] = (first[2][0], first[2][1] + 30e3, first[2][2])
    first[6] = (first[6][0], first[6][1] - 60e3, first[6][2])
    second = list(points)
    second[2] = (second[2][0], second[2][1] - 60e3, second[2][2])
    second[6] = (second[6][0], second[6][1] + 30e3, second[6][2])
    span = 2 * 8 * 2.4e6
    assert transfer.figures(first)["inl_pct"] == pytest.approx(60e3 / span * 100, rel=1e-6)
    assert transfer.figures(second)["inl_pct"] == pytest.approx(60e3 / span * 100, rel=1e-6)


def test_swapped_rings_fail():
    points = [(i, low, high) for i, high, low in linear_points()]
    with pytest.raises(waves.MeasureError):
        transfer.figures(points)


def test_even_count_fails():
    with pytest.raises(waves.MeasureError):
        transfer.figures(linear_points()[:8])


def test_point_file(tmp_path):
    path = write_point(tmp_path, 0, -1.2e-6, 2e6, 5e6)
    current, high, low = transfer.point(str(path))
    assert current == pytest.approx(-1.2e-6)
    assert high == pytest.approx(2e6, rel=1e-3)
    assert low == pytest.approx(5e6, rel=1e-3)


def test_start_up_period_is_not_counted(tmp_path):
    # ff, point 8: CKN's first period is 230 ns against 871 ns settled
    time = np.arange(0.0, 22e-6, 1e-9)
    first = 1.0e-6
    settled = 871e-9
    edges_n = np.concatenate(([first], first + 230e-9 + settled * np.arange(23)))
    ckn = np.zeros(time.size)
    for edge in edges_n:
        ckn[(time >= edge) & (time < edge + 100e-9)] = 1.8
    rows = np.column_stack([time, square(time, 10e6), ckn, np.full(time.size, 1.2e-6)] + loop_columns(time.size))
    path = tmp_path / "point8.txt"
    np.savetxt(path, rows, header="time v(ckp) v(ckn) icell " + LOOPS, comments="")
    low = transfer.point(str(path))[2]
    assert low == pytest.approx(1 / settled, rel=2e-3)
    counted = waves.frequency(waves.crossings(time, ckn, 0.9, "rise"))
    assert counted > 1.01 / settled


def test_open_loop_point_fails(tmp_path):
    path = write_point(tmp_path, 0, 0.0, 5e6, 5e6, gate=0.0)
    with pytest.raises(waves.MeasureError, match="not the awake channel"):
        transfer.point(str(path))


def test_too_few_periods_fail(tmp_path):
    path = write_point(tmp_path, 0, 0.0, 0.5e6, 5e6)
    with pytest.raises(waves.MeasureError, match="periods"):
        transfer.point(str(path))


def test_gap_in_numbering_fails(tmp_path):
    write_point(tmp_path, 0, -1e-6, 2e6, 5e6)
    write_point(tmp_path, 2, 1e-6, 5e6, 2e6)
    with pytest.raises(waves.MeasureError, match="numbered"):
        transfer.point_files(str(tmp_path))


def test_missing_points_fail(tmp_path):
    for number, current in enumerate(np.linspace(-1.2e-6, 0.0, 5)):
        write_point(tmp_path, number, current, 5e6 + 8e12 * current, 5e6 - 8e12 * current)
    with pytest.raises(waves.MeasureError, match="writes 9"):
        transfer.measure(str(tmp_path))


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        transfer.point_files(str(tmp_path))
    with pytest.raises(waves.MeasureError):
        transfer.point(os.path.join(CASES, "transfer_garbled.txt"))
