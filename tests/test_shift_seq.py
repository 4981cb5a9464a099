# SPDX-License-Identifier: Apache-2.0
import os
import shutil

import numpy as np
import pytest

from measure import shift_seq, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD, AVDD = 1.8, 3.3
COLUMNS = ["v(pd)", "v(xafe.rdy)", "v(xafe.pd3)", "v(xafe.pd3b)", "v(xafe.en3)", "v(xafe.en3b)"]
EDGE = 2e-9


def ramp(time, steps, low, high):
    """A level that starts at its first value and moves by linear edges of EDGE at each (time, high or low)."""
    start, changes = steps[0], steps[1:]
    value = np.full(time.shape, high if start else low)
    for at, up in changes:
        share = np.clip((time - at) / EDGE, 0.0, 1.0)
        value = value + (share * (high - low) if up else -share * (high - low))
    return value


def record(t_seq=15e-6, delays=None, pd3_inverted=False, rdy_rises=True):
    """PD falls at 2 us and rises at 30 us. Each shifter output moves its delay after its input's edge.

    delays maps (output, input edge) to the delay; the default is 3 ns everywhere.
    """
    delays = delays or {}
    time = np.arange(1e-6, 32e-6, 0.1e-9)
    pd_fall, pd_rise = 2e-6, 30e-6
    rdy_rise, rdy_fall = pd_fall + t_seq, pd_rise + 30e-9

    def late(output, edge):
        return delays.get((output, edge), 3e-9)

    # crossings of the input lie EDGE / 2 after an edge starts
    half = EDGE / 2
    columns = {
        "v(pd)": ramp(time, [True, (pd_fall - half, False), (pd_rise - half, True)], 0, VDD),
        "v(xafe.rdy)": ramp(time, [False] + ([(rdy_rise - half, True), (rdy_fall - half, False)] if rdy_rises else []), 0, VDD),
    }
    pd3 = [True, (pd_fall + late("pd3", "fall") - half, False), (pd_rise + late("pd3", "rise") - half, True)]
    pd3b = [False, (pd_fall + late("pd3b", "fall") - half, True), (pd_rise + late("pd3b", "rise") - half, False)]
    if pd3_inverted:
        pd3, pd3b = pd3b, pd3
    columns["v(xafe.pd3)"] = ramp(time, pd3, 0, AVDD)
    columns["v(xafe.pd3b)"] = ramp(time, pd3b, 0, AVDD)
    if rdy_rises:
        en3 = [False, (rdy_rise + late("en3", "rise") - half, True), (rdy_fall + late("en3", "fall") - half, False)]
        en3b = [True, (rdy_rise + late("en3b", "rise") - half, False), (rdy_fall + late("en3b", "fall") - half, True)]
    else:
        en3, en3b = [False], [True]
    columns["v(xafe.en3)"] = ramp(time, en3, 0, AVDD)
    columns["v(xafe.en3b)"] = ramp(time, en3b, 0, AVDD)
    return time, columns


def write(folder, time, columns):
    path = os.path.join(folder, "shift_seq.txt")
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(COLUMNS) + "\n")
        for index in range(0, time.size):
            handle.write(f" {time[index]:.10e} " + " ".join(f"{columns[name][index]:.6e}" for name in COLUMNS) + "\n")
    return path


@pytest.fixture
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_AVDD", str(AVDD))


def test_known_sequence(tmp_path, supplies):
    write(tmp_path, *record(t_seq=15e-6, delays={("en3", "rise"): 7e-9}))
    figures = shift_seq.measure(str(tmp_path))
    assert figures["t_seq_us"] == pytest.approx(15.0, abs=1e-3)
    assert figures["t_clear_ns"] == pytest.approx(30.0, abs=0.1)
    assert figures["t_shift_ns"] == pytest.approx(7.0, abs=0.1)


@pytest.mark.parametrize("slow", [("pd3b", "rise"), ("en3", "fall")])
def test_worst_delay_wherever_it_lies(slow):
    # unequal delays on the first and the last output checked, each the worst in turn
    other = ("en3b", "fall") if slow[0] == "pd3b" else ("pd3", "fall")
    time, columns = record(delays={slow: 9e-9, other: 4e-9})
    delays = shift_seq.shifter_delays(columns | {"time": time}, VDD, AVDD)
    worst = max(delays, key=lambda entry: entry[2])
    assert worst[0] == f"v(xafe.{slow[0]})"
    assert worst[1] == slow[1]
    assert worst[2] == pytest.approx(9e-9, abs=0.1e-9)


def test_slow_input_gives_negative_delay():
    time, columns = record(delays={("en3", "fall"): -1e-9})
    delays = {(output, edge): delay for output, edge, delay in shift_seq.shifter_delays(columns | {"time": time}, VDD, AVDD)}
    assert delays[("v(xafe.en3)", "fall")] == pytest.approx(-1e-9, abs=0.1e-9)


def test_swapped_shifter_outputs_fail():
    time, columns = record(pd3_inverted=True)
    with pytest.raises(waves.MeasureError, match="pd3"):
        shift_seq.shifter_delays(columns | {"time": time}, VDD, AVDD)


def test_output_short_of_its_rail_fails():
    time, columns = record()
    columns["v(xafe.en3)"] = 0.8 * columns["v(xafe.en3)"]
    with pytest.raises(waves.MeasureError, match="en3"):
        shift_seq.shifter_delays(columns | {"time": time}, VDD, AVDD)


def test_rdy_that_never_rises_fails():
    time, columns = record(rdy_rises=False)
    with pytest.raises(waves.MeasureError, match="RDY"):
        shift_seq.sequence(columns | {"time": time}, VDD)


def test_missing_file_fails(tmp_path, supplies):
    with pytest.raises(waves.MeasureError, match="no waveform file"):
        shift_seq.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path, supplies):
    shutil.copy(os.path.join(CASES, "shift_seq_garbled.txt"), tmp_path / "shift_seq.txt")
    with pytest.raises(waves.MeasureError):
        shift_seq.measure(str(tmp_path))
