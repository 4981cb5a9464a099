# SPDX-License-Identifier: Apache-2.0
import math
import os
import re
import shutil

import numpy as np
import pytest

from measure import shift_seq, waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD, AVDD = 1.8, 3.3
COLUMNS = ["v(pd)", "v(xafe.en)", "v(xafe.wen)", "v(xafe.rdy)", "v(xafe.pd3)", "v(xafe.pd3b)",
           "v(xafe.en3)", "v(xafe.en3b)", "v(xafe.rdy3)", "v(xafe.rdy3b)", "v(xafe.vwe)", "i(vrsw)", "i(vcfb)"]
EDGE = 2e-9
PD_FALL, PD_RISE = 2e-6, 96e-6
VWE = 1.1
TAU = 0.3e-6

# PD pulses after the wake, each clearing both timers: start, width, and the
# times WEN and RDY take to rise again after the pulse ends
PULSES = [(30e-6, 20e-9, 3.4e-6, 22.4e-6), (60e-6, 1e-6, 3.1e-6, 22.1e-6)]


def ramp(time, steps, low, high):
    """A level that starts at its first value and moves by linear edges of EDGE at each (time, high or low)."""
    start, changes = steps[0], steps[1:]
    value = np.full(time.shape, high if start else low)
    for at, up in changes:
        share = np.clip((time - at) / EDGE, 0.0, 1.0)
        value = value + (share * (high - low) if up else -share * (high - low))
    return value


def record(t_we=3e-6, t_rdy=22e-6, delays=None, pd3_inverted=False, rdy_rises=True, wen_again=None,
           rdy_clear=30e-9, tau=TAU, drift=0.0, pulses=PULSES, pd3_still=(), wen_held=(), rdy_held=()):
    """PD falls at 2 us, pulses, and rises at 96 us; each shifter output moves its delay after its input's edge.

    delays maps (output, input edge) to the delay; the default is 3 ns everywhere.
    Each pulse (start, width, WEN again, RDY again) takes WEN and RDY down 30 ns
    after it starts and up again those times after it ends, except for the
    pulse indices in wen_held and rdy_held, and PD3 follows PD except in the
    pulses of pd3_still. V_WE rises from 0 with time constant tau after PD
    falls, plus drift in V/s, and is not disturbed by the pulses. The R_sw copy
    carries 0.5 uA (200 kohm) and the Cf copy 1 uA (20 pF).
    """
    delays = delays or {}
    time = np.arange(1e-6, 98e-6, 1e-9)
    wen_rise, rdy_rise = PD_FALL + t_we, PD_FALL + t_rdy
    wen_fall, rdy_fall = PD_RISE + 30e-9, PD_RISE + rdy_clear

    def late(output, edge):
        return delays.get((output, edge), 3e-9)

    # crossings of a level lie EDGE / 2 after its edge starts
    half = EDGE / 2
    pd = [True, (PD_FALL - half, False)]
    pd3 = [(PD_FALL, "fall")]
    wen_pulses, rdy_pulses = [], []
    for index, (start, width, wen_back, rdy_back) in enumerate(pulses):
        pd += [(start - half, True), (start + width - half, False)]
        if index not in pd3_still:
            pd3 += [(start, "rise"), (start + width, "fall")]
        if index not in wen_held:
            wen_pulses += [(start + 30e-9 - half, False), (start + width + wen_back - half, True)]
        if index not in rdy_held:
            rdy_pulses += [(start + 30e-9 - half, False), (start + width + rdy_back - half, True)]
    pd += [(PD_RISE - half, True)]
    pd3 += [(PD_RISE, "rise")]

    wen = [False, (wen_rise - half, True)] + wen_pulses + [(wen_fall - half, False)]
    if wen_again is not None:
        wen[2:2] = [(wen_again - half, False), (wen_again + 100e-9 - half, True)]
    rdy = [False] + ([(rdy_rise - half, True)] + rdy_pulses + [(rdy_fall - half, False)] if rdy_rises else [])
    columns = {
        "v(pd)": ramp(time, pd, 0, VDD),
        "v(xafe.en)": ramp(time, [False] + [(at + 1e-9, not up) for at, up in pd[1:]], 0, VDD),
        "v(xafe.wen)": ramp(time, wen, 0, VDD),
        "v(xafe.rdy)": ramp(time, rdy, 0, VDD),
    }

    def events(steps):
        return [(at + half, "rise" if up else "fall") for at, up in steps[1:]]

    edges = {"pd3": pd3, "en3": events(wen), "rdy3": events(rdy)}
    for name, changes in edges.items():
        if name == "rdy3" and not rdy_rises:
            columns["v(xafe.rdy3)"], columns["v(xafe.rdy3b)"] = ramp(time, [False], 0, AVDD), ramp(time, [True], 0, AVDD)
            continue
        plain = [changes[0][1] == "fall"] + [(at + late(name, edge) - half, edge == "rise") for at, edge in changes]
        bar = [changes[0][1] != "fall"] + [(at + late(f"{name}b", edge) - half, edge != "rise") for at, edge in changes]
        if name == "pd3" and pd3_inverted:
            plain, bar = bar, plain
        columns[f"v(xafe.{name})"] = ramp(time, plain, 0, AVDD)
        columns[f"v(xafe.{name}b)"] = ramp(time, bar, 0, AVDD)

    awake = time >= PD_FALL
    vwe = np.where(awake, VWE * (1 - np.exp(-(time - PD_FALL) / tau)), 0.0)
    columns["v(xafe.vwe)"] = vwe + drift * np.clip(time - PD_FALL, 0, None)
    columns["i(vrsw)"] = np.full(time.shape, -0.5e-6)
    columns["i(vcfb)"] = np.full(time.shape, 1e-6)
    return time, columns


def write(folder, time, columns):
    path = os.path.join(folder, "shift_seq.txt")
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(COLUMNS) + "\n")
        for index in range(time.size):
            handle.write(f" {time[index]:.10e} " + " ".join(f"{columns[name][index]:.9e}" for name in COLUMNS) + "\n")
    return path


def whole(time, columns):
    return columns | {"time": time}


def delays_of(time, columns):
    waves_read = whole(time, columns)
    spans = shift_seq.edge_spans(waves_read, shift_seq.sequence(waves_read, VDD))
    return shift_seq.shifter_delays(waves_read, VDD, AVDD, spans)


@pytest.fixture
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_AVDD", str(AVDD))


def test_known_sequence(tmp_path, supplies):
    write(tmp_path, *record(t_we=3e-6, t_rdy=22e-6, delays={("rdy3", "rise"): 7e-9}))
    figures = shift_seq.measure(str(tmp_path))
    assert figures["t_we_us"] == pytest.approx(3.0, abs=2e-3)
    assert figures["t_gap_us"] == pytest.approx(19.0, abs=2e-3)
    assert figures["t_seq_us"] == pytest.approx(22.0, abs=2e-3)
    assert figures["rc_sw_us"] == pytest.approx(4.0, rel=1e-6)
    assert figures["t_clear_ns"] == pytest.approx(30.0, abs=0.5)
    assert figures["t_shift_ns"] == pytest.approx(7.0, abs=0.5)
    assert figures["glitch_breaks"] == 0
    assert figures["glitch_short"] == 0


def test_vwe_settling_of_a_known_exponential(tmp_path, supplies):
    # WEN's edge starts at 3 us after PD, where the error is 1.1 V e^-10
    write(tmp_path, *record(t_we=3e-6))
    figures = shift_seq.measure(str(tmp_path))
    assert figures["vwe_err_mv"] == pytest.approx(1e3 * VWE * math.exp(-10), rel=0.05)
    settle = TAU * math.log(VWE / shift_seq.BAND)
    assert figures["vwe_settle_us"] == pytest.approx(settle * 1e6, abs=0.01)
    assert figures["we_margin_us"] == pytest.approx((3e-6 - settle) * 1e6, abs=0.01)


def test_vwe_still_outside_its_band_at_wen(tmp_path, supplies):
    write(tmp_path, *record(t_we=2e-6, tau=0.5e-6))
    figures = shift_seq.measure(str(tmp_path))
    assert figures["vwe_err_mv"] > 0.5
    assert figures["we_margin_us"] < 0


def test_final_value_that_still_moves_fails(tmp_path, supplies):
    write(tmp_path, *record(drift=100.0))
    with pytest.raises(waves.MeasureError, match="still moves"):
        shift_seq.measure(str(tmp_path))


def test_rdy_that_never_rises_fails():
    time, columns = record(rdy_rises=False)
    with pytest.raises(waves.MeasureError, match="RDY"):
        shift_seq.sequence(whole(time, columns), VDD)


def test_wen_that_rises_twice_fails():
    time, columns = record(wen_again=10e-6)
    with pytest.raises(waves.MeasureError, match="WEN"):
        shift_seq.sequence(whole(time, columns), VDD)


def test_rdy_that_clears_late_fails():
    time, columns = record(rdy_clear=1.5e-6)
    with pytest.raises(waves.MeasureError, match="RDY 1 us after PD rises"):
        shift_seq.sequence(whole(time, columns), VDD)


def test_rdy_before_wen_fails():
    time, columns = record(t_we=12e-6, t_rdy=10e-6)
    with pytest.raises(waves.MeasureError, match="not after WEN"):
        shift_seq.sequence(whole(time, columns), VDD)


@pytest.mark.parametrize("slow", [("pd3b", "rise"), ("rdy3b", "fall")])
def test_worst_delay_wherever_it_lies(slow):
    # unequal delays on the first and the last output checked, each the worst in turn
    other = ("rdy3", "fall") if slow[0] == "pd3b" else ("pd3", "fall")
    time, columns = record(delays={slow: 9e-9, other: 4e-9})
    delays = delays_of(time, columns)
    worst = max(delays, key=lambda entry: entry[2])
    assert worst[0] == f"v(xafe.{slow[0]})"
    assert worst[1] == slow[1]
    assert worst[2] == pytest.approx(9e-9, abs=0.5e-9)


def test_swapped_shifter_outputs_fail():
    time, columns = record(pd3_inverted=True)
    with pytest.raises(waves.MeasureError, match="pd3"):
        delays_of(time, columns)


@pytest.mark.parametrize("output", ["v(xafe.en3)", "v(xafe.rdy3b)"])
def test_output_short_of_its_rail_fails(output):
    time, columns = record()
    columns[output] = 0.8 * columns[output]
    with pytest.raises(waves.MeasureError, match=output.split(".")[1].rstrip(")")):
        delays_of(time, columns)


def effects(time, columns):
    waves_read = whole(time, columns)
    return shift_seq.pulse_effects(waves_read, VDD, AVDD, shift_seq.sequence(waves_read, VDD))


def test_pulse_effects_of_a_known_record():
    first, second = effects(*record())
    assert first["width"] == pytest.approx(20e-9, abs=0.5e-9)
    assert second["width"] == pytest.approx(1e-6, abs=0.5e-9)
    for effect, (_, _, wen_back, rdy_back) in zip((first, second), PULSES):
        assert effect["pd3"]
        assert (effect["wen"], effect["rdy"]) == ("fell", "fell")
        assert effect["wen_again"] == pytest.approx(wen_back, abs=2e-9)
        assert effect["rdy_again"] == pytest.approx(rdy_back, abs=2e-9)
        assert shift_seq.judge(effect, 3e-6, 22e-6) == "cleared"


def test_pulse_that_leaves_wen_high_breaks_the_rule(tmp_path, supplies):
    write(tmp_path, *record(wen_held=(0,)))
    figures = shift_seq.measure(str(tmp_path))
    assert figures["glitch_breaks"] == 1
    assert figures["glitch_short"] == 0


def test_pulse_that_leaves_rdy_high_breaks_the_rule():
    verdicts = [shift_seq.judge(effect, 3e-6, 22e-6) for effect in effects(*record(rdy_held=(1,)))]
    assert verdicts == ["cleared", "uncleared"]


def test_pulse_that_misses_pd3_leaves_the_timers_alone():
    first, _ = effects(*record(pd3_still=(0,), wen_held=(0,), rdy_held=(0,)))
    assert not first["pd3"]
    assert (first["wen"], first["rdy"]) == ("held", "held")
    assert first["wen_again"] is None
    assert shift_seq.judge(first, 3e-6, 22e-6) == "undisturbed"


def test_vwe_error_as_wen_starts_up_again():
    # V_WE drops 10 mV as the first pulse ends and returns with 1 us
    time, columns = record()
    end = PULSES[0][0] + PULSES[0][1]
    after = time >= end
    columns["v(xafe.vwe)"] = columns["v(xafe.vwe)"] - np.where(after, 10e-3 * np.exp(-(time - end) / 1e-6), 0.0)
    first, second = effects(time, columns)
    # WEN leaves the ground rail 0.8 ns before its mid-point
    expected = -10e-3 * math.exp(-(PULSES[0][2] - 0.8 * EDGE / 2) / 1e-6)
    assert first["vwe_error"] == pytest.approx(expected, rel=0.01)
    assert abs(second["vwe_error"]) < 1e-6


@pytest.mark.parametrize("depth", [0.3, 0.7])
def test_wen_that_dips_part_way_breaks_the_rule(depth):
    time, columns = record(wen_held=(0,))
    dip = (time > 30.05e-6) & (time < 30.5e-6)
    columns["v(xafe.wen)"][dip] = depth * VDD
    first, _ = effects(time, columns)
    assert first["wen"] == "dipped"
    assert (first["wen_again"] is None) == (depth > 0.5)
    assert shift_seq.judge(first, 3e-6, 22e-6) == "uncleared"


@pytest.mark.parametrize("backs", [(1.5e-6, 22.4e-6), (3.4e-6, 11e-6)])
def test_timer_back_too_soon_is_short(backs):
    # half the wake's WEN or RDY time, as from a timer left half full
    pulses = [(30e-6, 20e-9) + backs, PULSES[1]]
    verdicts = [shift_seq.judge(effect, 3e-6, 22e-6) for effect in effects(*record(pulses=pulses))]
    assert verdicts == ["short", "cleared"]


def test_timer_back_within_its_tolerance_is_cleared():
    pulses = [(30e-6, 20e-9, 2.985e-6, 21.9e-6), PULSES[1]]
    verdicts = [shift_seq.judge(effect, 3e-6, 22e-6) for effect in effects(*record(pulses=pulses))]
    assert verdicts == ["cleared", "cleared"]


def test_record_without_pulses_fails(tmp_path, supplies):
    write(tmp_path, *record(pulses=[]))
    with pytest.raises(waves.MeasureError, match="no PD pulse"):
        shift_seq.measure(str(tmp_path))


def test_sequence_unfinished_before_the_next_pulse_fails():
    pulses = [(30e-6, 20e-9, 3.4e-6, 40e-6), PULSES[1]]
    with pytest.raises(waves.MeasureError, match="RDY"):
        effects(*record(pulses=pulses))


def device(path, name):
    """Model and geometry of one instance line, by its instance name."""
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if fields and fields[0].lower() == name.lower():
                model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
                return model, dict(re.findall(r"\b([wl])=([0-9.]+)", line.split("$")[0]))
    raise AssertionError(f"no {name} in {path}")


@pytest.mark.parametrize("original, copy", [("XRsw", "XRswcopy"), ("XCf", "XCfcopy")])
def test_switch_copies_follow_afe(original, copy):
    assert device("bench/shift_seq.sp", copy) == device("ip/afe.spice", original)


def test_missing_file_fails(tmp_path, supplies):
    with pytest.raises(waves.MeasureError, match="no waveform file"):
        shift_seq.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path, supplies):
    shutil.copy(os.path.join(CASES, "shift_seq_garbled.txt"), tmp_path / "shift_seq.txt")
    with pytest.raises(waves.MeasureError):
        shift_seq.measure(str(tmp_path))
