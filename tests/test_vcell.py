# SPDX-License-Identifier: Apache-2.0
import os
import shutil

import numpy as np
import pytest

from measure import vcell, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(folder, name, rows):
    with open(os.path.join(folder, f"vcell_{name}.txt"), "w") as handle:
        handle.write(" v-sweep vcell current closed\n")
        for command, measured, current, closed in rows:
            handle.write(f"{command:g} {measured:.9g} {current:.6g} {closed}\n")


def sweep_rows(error=lambda command: 0.0):
    return [(command, command + error(command), command / 650e3, 1)
            for command in np.round(np.arange(-0.7, 0.8001, 0.05), 3)]


def forced_rows(error=lambda command, current: 0.0):
    return [(command, command + error(command, current), current, 1)
            for command in (-0.7, 0.0, 0.8) for current in (-1.2e-6, 1.2e-6)]


def test_known_offset_and_error(tmp_path):
    # offset 1 mV, gain error 0.5 mV/V, 3 mV more at +0.8 V carrying +1.2 uA
    for name in ("sweep", "forced"):
        shutil.copy(os.path.join(CASES, f"vcell_{name}.txt"), tmp_path)
    figures = vcell.measure(str(tmp_path))
    assert figures["offset_mv"] == pytest.approx(1.0, abs=1e-4)
    assert figures["err_mv"] == pytest.approx(3.4, abs=1e-4)


def test_offset_sign_follows_vcell_above_command(tmp_path):
    write(tmp_path, "sweep", sweep_rows(lambda command: -2e-3))
    write(tmp_path, "forced", forced_rows(lambda command, current: -2e-3))
    figures = vcell.measure(str(tmp_path))
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=1e-4)
    assert figures["err_mv"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("worst", [-0.7, 0.8])
def test_worst_sweep_point_in_either_position(tmp_path, worst):
    write(tmp_path, "sweep", sweep_rows(lambda command: 4e-3 if command == worst else 1e-3 if command == -worst else 0.0))
    write(tmp_path, "forced", forced_rows())
    assert vcell.measure(str(tmp_path))["err_mv"] == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("current", [-1.2e-6, 1.2e-6])
def test_worst_forced_point_either_sign(tmp_path, current):
    write(tmp_path, "sweep", sweep_rows())
    write(tmp_path, "forced", forced_rows(lambda command, flow: -5e-3 if flow == current else 2e-3))
    assert vcell.measure(str(tmp_path))["err_mv"] == pytest.approx(5.0, abs=1e-4)


def test_open_loop_point_fails(tmp_path):
    rows = sweep_rows()
    rows[3] = (rows[3][0], rows[3][1], rows[3][2], 0)
    write(tmp_path, "sweep", rows)
    write(tmp_path, "forced", forced_rows())
    with pytest.raises(waves.MeasureError, match="loops closed at -0.55"):
        vcell.measure(str(tmp_path))


def test_far_point_fails_even_if_flagged_closed(tmp_path):
    write(tmp_path, "sweep", sweep_rows(lambda command: -command if command == 0.5 else 0.0))
    write(tmp_path, "forced", forced_rows())
    with pytest.raises(waves.MeasureError, match="a loop is open"):
        vcell.measure(str(tmp_path))


def test_forced_current_short_of_full_scale_fails(tmp_path):
    write(tmp_path, "sweep", sweep_rows())
    rows = [(command, measured, current / 2, closed) for command, measured, current, closed in forced_rows()]
    write(tmp_path, "forced", rows)
    with pytest.raises(waves.MeasureError, match="not -1.2 to \\+1.2 uA"):
        vcell.measure(str(tmp_path))


def test_sweep_without_zero_command_fails(tmp_path):
    write(tmp_path, "sweep", [row for row in sweep_rows() if row[0] != 0])
    write(tmp_path, "forced", forced_rows())
    with pytest.raises(waves.MeasureError, match="V_cell,cmd = 0"):
        vcell.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    write(tmp_path, "sweep", sweep_rows())
    with pytest.raises(waves.MeasureError, match="no waveform file"):
        vcell.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "vcell_garbled.txt"), tmp_path / "vcell_sweep.txt")
    write(tmp_path, "forced", forced_rows())
    with pytest.raises(waves.MeasureError):
        vcell.measure(str(tmp_path))


def test_main_prints_nothing_and_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcell.main() != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "vcell:" in captured.err
