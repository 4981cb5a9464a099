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


def clock_rises(first, second, swap=SWAP, stop=STOP, phase=3.7e-9):
    """Rising edges of a clock at one frequency until swap and another after it."""
    before = np.arange(phase, swap - 0.5 / first, 1 / first)
    after = np.arange(swap + phase, stop, 1 / second)
    return before, after


def clock_events(first, second, swap=SWAP):
    before, after = clock_rises(first, second, swap)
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


def record(fast=9.1e6, slow=3.3e6, swap=SWAP, first_valid=5, errors=None, valid_until=None, stop=STOP):
    """A chan record: P runs fast and N slow until swap, then the reverse; conv as designed."""
    errors = errors or {}
    ckp = clock_events(fast, slow, swap)
    ckn = clock_events(slow, fast, swap)
    p_rises = np.concatenate(clock_rises(fast, slow, swap))
    n_rises = np.concatenate(clock_rises(slow, fast, swap))
    fs_rises = np.arange(FS_FIRST, stop, FS_PERIOD)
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
    found = chan.windows(data, VDD)
    assert [window["window"] for window in found] == [3, 4, 5, 6, 7, 8]
    assert [window["counted"] for window in found] == [counted[index] for index in range(3, 9)]
    assert found[0]["counted"] in (289, 290, 291)
    assert found[-1]["counted"] in (-289, -290, -291)
    chan.check(found)
    assert chan.code_error(found) == 0


def test_worst_error_in_either_order():
    for errors in ({4: 2, 7: -5}, {4: -5, 7: 2}):
        data, _ = record(errors=errors)
        found = chan.windows(data, VDD)
        assert chan.code_error(found) == 5


def test_valid_one_window_late_fails():
    data, _ = record(first_valid=6)
    with pytest.raises(MeasureError, match="window 4"):
        chan.windows(data, VDD)


def test_valid_one_window_early_fails():
    data, _ = record(first_valid=4)
    with pytest.raises(MeasureError, match="window 2"):
        chan.windows(data, VDD)


def test_valid_dropping_fails():
    data, _ = record(valid_until=7)
    with pytest.raises(MeasureError, match="VALID is low on window 7"):
        chan.check(chan.windows(data, VDD))


def test_swapped_sign_fails():
    data, _ = record(fast=3.3e6, slow=9.1e6)
    with pytest.raises(MeasureError, match=r"window 3 carries \+1.0 uA"):
        chan.check(chan.windows(data, VDD))


def test_step_window_sign_is_excepted():
    # the swap late in window 6 leaves that code positive
    data, _ = record(swap=FS_FIRST + 5 * FS_PERIOD + 40e-6)
    found = chan.windows(data, VDD)
    assert found[3]["code"] > 0
    chan.check(found)
    assert chan.code_error(found) == 0


def test_short_record_fails():
    data, _ = record(stop=440e-6)
    with pytest.raises(MeasureError, match="window 8"):
        chan.windows(data, VDD)


def test_signed_words():
    assert chan.signed(65535.0) == -1
    assert chan.signed(32768.0) == -32768
    assert chan.signed(290.0) == 290
    with pytest.raises(MeasureError):
        chan.signed(70000.0)


def test_garbled_record_fails():
    data = waves.read(os.path.join(CASES, "chan_garbled.txt"))
    with pytest.raises(MeasureError, match="no vector code"):
        chan.windows(data, VDD)


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert chan.main() != 0
    assert "no waveform file" in capsys.readouterr().err
