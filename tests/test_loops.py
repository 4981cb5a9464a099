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


def write_loop(folder, loop, end, gain):
    """Probe files whose Tian combination is gain (current injection almost all into the loop)."""
    through = np.full(gain.shape, -1 + 1e-12, dtype=complex)
    far = np.ones(gain.shape, dtype=complex)
    near = -gain * far
    with open(os.path.join(folder, f"{loop}_voltage_{end}.txt"), "w") as handle:
        handle.write(" frequency re im far_re far_im\n")
        for row in zip(FREQUENCY, near.real, near.imag, far.real, far.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(os.path.join(folder, f"{loop}_current_{end}.txt"), "w") as handle:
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


@pytest.mark.parametrize("worse", ["-0.7", "0.8"])
def test_worst_end_in_either_order(tmp_path, worse):
    better = "0.8" if worse == "-0.7" else "-0.7"
    for loop in ("re", "we"):
        write_loop(tmp_path, loop, worse, two_pole(FREQUENCY, second=1e3))
        write_loop(tmp_path, loop, better, two_pole(FREQUENCY, second=100e3))
    figures = loops.measure(str(tmp_path))
    low = loops.margin(FREQUENCY, two_pole(FREQUENCY, second=1e3))[0]
    assert figures["pm1_deg"] == pytest.approx(low, abs=1e-6)
    assert figures["pm2_deg"] == pytest.approx(low, abs=1e-6)
    assert figures["pm1_deg"] < 45


def test_loops_are_kept_apart(tmp_path):
    for end in ("-0.7", "0.8"):
        write_loop(tmp_path, "re", end, two_pole(FREQUENCY, second=100e3))
        write_loop(tmp_path, "we", end, two_pole(FREQUENCY, second=1e3))
    figures = loops.measure(str(tmp_path))
    assert figures["pm1_deg"] > 80
    assert figures["pm2_deg"] < 45


def test_missing_current_run_fails(tmp_path):
    for loop in ("re", "we"):
        write_loop(tmp_path, loop, "0.8", two_pole(FREQUENCY))
    os.remove(tmp_path / "we_current_0.8.txt")
    with pytest.raises(waves.MeasureError, match="no waveform file"):
        loops.measure(str(tmp_path))


def test_no_probe_files_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="no probe files"):
        loops.measure(str(tmp_path))


def test_garbled_probe_file_fails(tmp_path):
    for loop in ("re", "we"):
        write_loop(tmp_path, loop, "0.8", two_pole(FREQUENCY))
    shutil.copy(os.path.join(CASES, "loops_garbled.txt"), tmp_path / "re_voltage_0.8.txt")
    with pytest.raises(waves.MeasureError):
        loops.measure(str(tmp_path))


def test_main_prints_nothing_and_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loops.main() != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "loops:" in captured.err
