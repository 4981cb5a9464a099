# SPDX-License-Identifier: Apache-2.0
import os

import numpy as np
import pytest

from measure import chan, waves
from measure.waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
RAMP = 0.4e-9
PD_FALL = 10e-6
FS_FIRST = 15e-6
FS_PERIOD = 50e-6
SWAP = 266e-6
STOP = 470e-6
LOGIC_DELAY = 10e-9


def clock_rises(first, second, swap=SWAP, stop=STOP, phase=3.7e-9, start=0.0):
    """Rising edges of a clock at one frequency until swap and another after it, none before start."""
    before = np.arange(phase, swap - 0.5 / first, 1 / first)
    after = np.arange(swap + phase, stop, 1 / second)
    return before[before >= start], after[after >= start]


def clock_events(first, second, swap=SWAP, start=0.0):
    before, after = clock_rises(first, second, swap, start=start)
    events = [(t, VDD) for t in np.concatenate((before, after))]
    events += [(t + 0.5 / first, 0.0) for t in before] + [(t + 0.5 / second, 0.0) for t in after]
    return sorted(events)


def wave(time, initial, events):
    """A waveform that ramps to each (time, value) event in RAMP."""
    points, values = [0.0], [initial]
    for at, value in events:
        points += [at - RAMP / 2, at + RAMP / 2]
        values += [values[-1], value]
    points.append(STOP)
    values.append(values[-1])
    return np.interp(time, points, values)


def record(fast=9.1e6, slow=3.3e6, swap=SWAP, first_valid=5, errors=None, valid_until=None, stop=STOP,
           start_p=0.0, start_n=0.0, fs_first=FS_FIRST):
    """A chan record: P runs fast and N slow until swap, then the reverse; VALID first at edge first_valid.

    The rings run from start_p and start_n, and before that through power-down.
    """
    errors = errors or {}
    ckp = clock_events(fast, slow, swap, start_p)
    ckn = clock_events(slow, fast, swap, start_n)
    p_rises = np.concatenate(clock_rises(fast, slow, swap, start=start_p))
    n_rises = np.concatenate(clock_rises(slow, fast, swap, start=start_n))
    fs_rises = np.arange(fs_first, stop, FS_PERIOD)
    fs = sorted([(t, VDD) for t in fs_rises] + [(t + FS_PERIOD / 2, 0.0) for t in fs_rises])

    # edges[k] is FS edge k after PD falls
    edges = np.concatenate(([np.nan], fs_rises))
    code, valid, counted = [], [], {}
    for index in range(3, edges.size):
        start, stop_window = edges[index - 2], edges[index - 1]
        window = index - 2
        count = int(np.sum((p_rises > start) & (p_rises <= stop_window)) - np.sum((n_rises > start) & (n_rises <= stop_window)))
        counted[window] = count
        word = (count + errors.get(window, 0)) % (1 << 16)
        code.append((edges[index] + LOGIC_DELAY, float(word)))
        high = index >= first_valid and (valid_until is None or window < valid_until)
        valid.append((edges[index] + LOGIC_DELAY, 1.0 if high else 0.0))

    time = np.unique(np.concatenate([np.linspace(0, stop, 4701)] + [
        np.array([at - RAMP / 2, at + RAMP / 2]) for at, _ in ckp + ckn + fs + code + valid]))
    time = time[(time >= 0) & (time <= stop)]
    pd = [(PD_FALL, 0.0)]
    found = {
        "time": time,
        "v(ckp)": wave(time, 0.0, ckp),
        "v(ckn)": wave(time, 0.0, ckn),
        "v(fs)": wave(time, 0.0, fs),
        "v(pd)": wave(time, VDD, pd),
        "v(valid)": wave(time, 0.0, valid),
        "code": wave(time, 0.0, code),
    }
    return found, counted


def test_codes_match_counts():
    data, counted = record()
    found = chan.windows(data, VDD, 0)
    assert [window["window"] for window in found] == [3, 4, 5, 6, 7, 8]
    assert [window["counted"] for window in found] == [counted[index] for index in range(3, 9)]
    assert found[0]["counted"] in (289, 290, 291)
    assert found[-1]["counted"] in (-289, -290, -291)
    chan.check(found)
    assert chan.code_error(found) == 0


def test_worst_error_in_either_order():
    for errors in ({4: 2, 7: -5}, {4: -5, 7: 2}):
        data, _ = record(errors=errors)
        found = chan.windows(data, VDD, 0)
        assert chan.code_error(found) == 5


def test_valid_one_window_late_fails():
    data, _ = record(first_valid=6)
    with pytest.raises(MeasureError, match="window 4"):
        chan.windows(data, VDD, 0)


def test_valid_one_window_early_fails():
    data, _ = record(first_valid=4)
    with pytest.raises(MeasureError, match="window 2"):
        chan.windows(data, VDD, 0)


def test_valid_dropping_fails():
    data, _ = record(valid_until=7)
    with pytest.raises(MeasureError, match="VALID is low on window 7"):
        chan.check(chan.windows(data, VDD, 0))


def test_swapped_sign_fails():
    data, _ = record(fast=3.3e6, slow=9.1e6)
    with pytest.raises(MeasureError, match=r"window 3 carries \+1.0 uA"):
        chan.check(chan.windows(data, VDD, 0))


def test_step_window_sign_is_excepted():
    # the swap late in window 6 leaves that code positive
    data, _ = record(swap=FS_FIRST + 5 * FS_PERIOD + 40e-6)
    found = chan.windows(data, VDD, 0)
    assert found[3]["code"] > 0
    chan.check(found)
    assert chan.code_error(found) == 0


def test_short_record_fails():
    data, _ = record(stop=440e-6)
    with pytest.raises(MeasureError, match="window 8"):
        chan.windows(data, VDD, 0)


def second_rise(rate, start, phase=3.7e-9):
    """The second rising edge of a clock of the record at or after start."""
    rises = np.arange(phase, STOP, 1 / rate)
    return rises[rises >= start][1]


@pytest.mark.parametrize("late", ["p", "n"])
def test_late_ring_moves_first_window(late):
    # the late ring leaves reset after edge 3 (115 us), so edge 4 takes it in
    # and window 5 is the first valid one; the other ring starts at 70 us
    starts = {"start_p": 70e-6, "start_n": 70e-6, f"start_{late}": 120e-6}
    data, counted = record(first_valid=7, **starts)
    found = chan.windows(data, VDD, 0)
    assert [window["window"] for window in found] == [5, 6, 7, 8]
    chan.check(found)
    assert chan.code_error(found) == 0

    data, _ = record(first_valid=5, **starts)
    with pytest.raises(MeasureError, match="window 3, not on window 5"):
        chan.windows(data, VDD, 0)
    data, _ = record(first_valid=6, **starts)
    with pytest.raises(MeasureError, match="window 4, not on window 5"):
        chan.windows(data, VDD, 0)


def test_early_ring_keeps_window_3():
    # a ring that leaves reset just before edge 2 is taken in by it
    start = 63e-6
    assert second_rise(3.3e6, start) < FS_FIRST + FS_PERIOD - 1e-6
    data, _ = record(start_n=start)
    assert chan.windows(data, VDD, 0)[0]["window"] == 3
    data, _ = record(first_valid=6, start_n=start)
    with pytest.raises(MeasureError, match="window 4, not on window 3"):
        chan.windows(data, VDD, 0)


def test_release_on_an_fs_edge_allows_either_window():
    # N leaves reset 2 ns before edge 2, within the tie of the logic
    fs_first = second_rise(3.3e6, 60e-6) + 2e-9 - FS_PERIOD
    for first_valid in (5, 6):
        data, _ = record(first_valid=first_valid, start_n=60e-6, fs_first=fs_first)
        assert chan.windows(data, VDD, 0)[0]["window"] == first_valid - 2
    data, _ = record(first_valid=7, start_n=60e-6, fs_first=fs_first)
    with pytest.raises(MeasureError, match="window 5, not on window 3 or 4"):
        chan.windows(data, VDD, 0)


def test_blanking_moves_first_window():
    data, _ = record(first_valid=7)
    found = chan.windows(data, VDD, 2)
    assert found[0]["window"] == 5
    with pytest.raises(MeasureError, match="window 5, not on window 3"):
        chan.windows(data, VDD, 0)
    data, _ = record()
    with pytest.raises(MeasureError, match="window 3, not on window 5"):
        chan.windows(data, VDD, 2)


def test_ring_too_late_for_the_step_fails():
    # N leaves reset after edge 4 (165 us), so window 6 would be the first
    data, _ = record(first_valid=8, start_n=170e-6)
    with pytest.raises(MeasureError, match="no valid window at"):
        chan.windows(data, VDD, 0)


def test_ring_that_never_starts_fails():
    data, _ = record(start_n=STOP)
    with pytest.raises(MeasureError, match="N counter never leaves reset"):
        chan.windows(data, VDD, 0)


def test_blanking_read_from_conv(tmp_path):
    assert chan.conv_blanking() == 0
    source = tmp_path / "conv.sv"
    source.write_text("module conv #(\n    parameter int BLANKING = 3\n) ();\nendmodule\n")
    assert chan.conv_blanking(str(source)) == 3
    source.write_text("module conv ();\nendmodule\n")
    with pytest.raises(MeasureError, match="0 declarations"):
        chan.conv_blanking(str(source))
    with pytest.raises(MeasureError, match="can't read conv"):
        chan.conv_blanking(str(tmp_path / "missing.sv"))


def test_signed_words():
    assert chan.signed(65535.0) == -1
    assert chan.signed(32768.0) == -32768
    assert chan.signed(290.0) == 290
    with pytest.raises(MeasureError):
        chan.signed(70000.0)


def test_garbled_record_fails():
    data = waves.read(os.path.join(CASES, "chan_garbled.txt"))
    with pytest.raises(MeasureError, match="no vector code"):
        chan.windows(data, VDD, 0)


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert chan.main() != 0
    assert "no waveform file" in capsys.readouterr().err
