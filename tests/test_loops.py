# SPDX-License-Identifier: Apache-2.0
import os
import shutil

import numpy as np
import pytest

from measure import loops, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.logspace(0, 8, 801)


def transconductor(frequency, gm=1e-3, upper=100e3, capacitance=1e-9, lower=10e3):
    """Probe quantities of -gm V(b) into node a (upper || capacitance), probe a to b, lower at b."""
    admittance = 1 / upper + 2j * np.pi * frequency * capacitance
    far = -admittance / (gm + admittance + 1 / lower)
    near = far + 1
    common = 1 / (gm + admittance + 1 / lower)
    through = -gm * common - admittance * common
    exact = gm / (admittance + 1 / lower)
    return near, far, through, exact


def two_pole(frequency, gain=1000.0, first=10.0, second=10e3):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def write_loop(folder, loop, state, end, gain):
    """Probe files whose Tian combination is gain (current injection almost all into the loop)."""
    through = np.full(gain.shape, -1 + 1e-12, dtype=complex)
    far = np.ones(gain.shape, dtype=complex)
    near = -gain * far
    with open(os.path.join(folder, f"{loop}_voltage_{state}_{end}.txt"), "w") as handle:
        handle.write(" frequency re im far_re far_im\n")
        for row in zip(FREQUENCY, near.real, near.imag, far.real, far.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(os.path.join(folder, f"{loop}_current_{state}_{end}.txt"), "w") as handle:
        handle.write(" frequency i_re i_im\n")
        for row in zip(FREQUENCY, through.real, through.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_tian_recovers_a_known_loop():
    near, far, through, exact = transconductor(FREQUENCY)
    assert np.allclose(loops.tian(near, far, through), exact, rtol=1e-9)
    assert loops.tian(near, far, through)[0].real == pytest.approx(1e-3 * 100e3 * 10e3 / 110e3, rel=1e-6)


def test_tian_sign_of_positive_feedback():
    near, far, through, exact = transconductor(FREQUENCY, gm=-1e-3)
    assert loops.tian(near, far, through)[0].real < 0


def test_margin_of_two_pole_loop():
    gain = two_pole(FREQUENCY)
    crossing = np.sqrt((-(10.0**2 + 10e3**2) + np.sqrt((10.0**2 + 10e3**2) ** 2 + 4 * (1000**2 - 1) * (10.0 * 10e3) ** 2)) / 2)
    expected = 180 - np.degrees(np.arctan(crossing / 10.0) + np.arctan(crossing / 10e3))
    margin, unity, dc = loops.margin(FREQUENCY, gain)
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(crossing, rel=0.01)
    assert dc == pytest.approx(60.0, abs=0.1)


def test_margin_rejects_positive_feedback():
    with pytest.raises(waves.MeasureError, match="not a negative feedback loop"):
        loops.margin(FREQUENCY, -two_pole(FREQUENCY))


def test_margin_rejects_loop_without_crossing():
    with pytest.raises(waves.MeasureError, match="never falls through one"):
        loops.margin(FREQUENCY, two_pole(FREQUENCY, gain=1e3, first=1e9, second=1e12))


def test_margin_rejects_gain_below_one():
    with pytest.raises(waves.MeasureError, match="below one"):
        loops.margin(FREQUENCY, two_pole(FREQUENCY, gain=0.5))


def write_bench(folder, ends=("-0.7", "0.8"), gains=None):
    """Probe files of every loop in every state it is closed in; gains maps (loop, state, end) to a gain."""
    gains = gains or {}
    (folder / "run.log").write_text("Note: Starting source stepping\nNote: Source stepping completed\n")
    for loop, states in loops.STATES.items():
        for state in states:
            for end in ends:
                write_loop(folder, loop, state, end, gains.get((loop, state, end), two_pole(FREQUENCY, second=100e3)))


@pytest.mark.parametrize("worse", ["-0.7", "0.8"])
def test_worst_end_in_either_order(tmp_path, worse):
    slow = two_pole(FREQUENCY, second=1e3)
    write_bench(tmp_path, gains={("re", "ready", worse): slow, ("we", "ready", worse): slow})
    figures = loops.measure(str(tmp_path))
    low = loops.margin(FREQUENCY, slow)
    assert figures["pm1_deg"] == pytest.approx(low[0], abs=1e-6)
    assert figures["pm2_deg"] == pytest.approx(low[0], abs=1e-6)
    assert figures["ugf_re_khz"] == pytest.approx(low[1] / 1e3)
    assert figures["pm1_deg"] < 45


@pytest.mark.parametrize("state", ["start", "enable", "ready"])
def test_worst_state_sets_the_margin(tmp_path, state):
    write_bench(tmp_path, gains={("re", state, "0.8"): two_pole(FREQUENCY, second=1e3)})
    figures = loops.measure(str(tmp_path))
    low = loops.margin(FREQUENCY, two_pole(FREQUENCY, second=1e3))[0]
    assert figures["pm1_deg"] == pytest.approx(low, abs=1e-6)
    assert figures[f"pm1_{state}_deg"] == pytest.approx(low, abs=1e-6)
    others = [name for name in ("start", "enable", "ready") if name != state]
    assert all(figures[f"pm1_{name}_deg"] > 80 for name in others)
    assert figures["pm2_deg"] > 80


def test_loops_are_kept_apart(tmp_path):
    write_bench(tmp_path, gains={("we", "enable", end): two_pole(FREQUENCY, second=1e3) for end in ("-0.7", "0.8")})
    figures = loops.measure(str(tmp_path))
    assert figures["pm1_deg"] > 80
    assert figures["pm2_deg"] < 45
    assert figures["pm2_enable_deg"] < 45 < figures["pm2_ready_deg"]


def test_every_window_end_is_judged(tmp_path):
    ends = ("-0.7", "-0.45", "0.05", "0.8")
    write_bench(tmp_path, ends=ends, gains={("re", "enable", "0.05"): two_pole(FREQUENCY, second=1e3)})
    assert loops.ends(str(tmp_path)) == list(ends)
    assert loops.measure(str(tmp_path))["pm1_deg"] < 45


def test_no_we_loop_before_wen(tmp_path):
    write_bench(tmp_path)
    assert not (tmp_path / "we_voltage_start_0.8.txt").exists()
    assert "pm2_start_deg" not in loops.measure(str(tmp_path))


@pytest.mark.parametrize("missing", ["we_current_ready_0.8.txt", "re_voltage_start_-0.7.txt", "we_voltage_enable_-0.7.txt"])
def test_missing_probe_run_fails(tmp_path, missing):
    write_bench(tmp_path)
    os.remove(tmp_path / missing)
    with pytest.raises(waves.MeasureError, match="no waveform file"):
        loops.measure(str(tmp_path))


def test_transient_fallback_fails(tmp_path):
    write_bench(tmp_path)
    with open(tmp_path / "run.log", "a") as handle:
        handle.write("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(waves.MeasureError, match="1 operating points came from ngspice's transient fallback"):
        loops.measure(str(tmp_path))


def test_missing_log_fails(tmp_path):
    write_bench(tmp_path)
    os.remove(tmp_path / "run.log")
    with pytest.raises(waves.MeasureError, match="no simulator log"):
        loops.measure(str(tmp_path))


def test_no_probe_files_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(waves.MeasureError, match="no probe files"):
        loops.measure(str(tmp_path))


def test_garbled_probe_file_fails(tmp_path):
    write_bench(tmp_path)
    shutil.copy(os.path.join(CASES, "loops_garbled.txt"), tmp_path / "re_voltage_enable_0.8.txt")
    with pytest.raises(waves.MeasureError):
        loops.measure(str(tmp_path))


def test_main_prints_nothing_and_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loops.main() != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "loops:" in captured.err
