# SPDX-License-Identifier: Apache-2.0
import os
import shutil

import numpy as np
import pytest

from measure import cf_switch, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
RDY = 70e-6
RS, CDL = 10e3, 1e-9


def write_record(folder, cf_step=50e-6, stop=RDY + 20e-6, rdy_rises=True):
    """Cf steps at RDY, op1 holds FB, and CE's step drives Rs into Cdl.

    The 20 nA of ring ripple fits six periods into every 2 us mean, so it leaves nothing there.
    """
    time = np.arange(0, stop, 2e-9)
    after = np.maximum(time - RDY, 0.0)
    opened = time > RDY
    fb = np.full(time.size, 1.1)
    cf = 0.2e-3 + np.where(opened, cf_step, 0.0)
    ripple = 20e-9 * np.sin(2 * np.pi * 3e6 * time)
    current = ripple + np.where(opened, cf_step / RS * np.exp(-after / (RS * CDL)), 0.0)
    rdy = np.where(opened & rdy_rises, VDD, 0.0)
    columns = {"time": time, "v(ce)": fb + cf, "v(xafe.fb)": fb, "v(xafe.rdy)": rdy, "i(vam)": current}
    np.savetxt(os.path.join(folder, "cf_switch.txt"), np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="", fmt="%.10e")


@pytest.fixture
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


@pytest.mark.parametrize("step", [50e-6, -30e-6])
def test_known_step(tmp_path, supplies, step):
    write_record(tmp_path, step)
    figures = cf_switch.measure(str(tmp_path))
    assert figures["t_rdy_us"] == pytest.approx(65.0, abs=0.01)
    assert figures["cf_step_uv"] == pytest.approx(step * 1e6, rel=1e-3)
    assert figures["ce_step_uv"] == pytest.approx(step * 1e6, rel=1e-3)
    # the first 2 us mean after RDY of an exponential with Rs Cdl = 10 us
    first_mean = abs(step) / RS * 10e-6 / 2e-6 * (1 - np.exp(-0.2))
    assert figures["we_rdy_step_na"] == pytest.approx(first_mean * 1e9, rel=0.05)
    assert figures["we_quiet_na"] < 0.1 * figures["we_rdy_step_na"]


def test_record_that_ends_early_fails(tmp_path, supplies):
    write_record(tmp_path, stop=RDY + 12e-6)
    with pytest.raises(waves.MeasureError, match="record ends"):
        cf_switch.measure(str(tmp_path))


def test_rdy_that_never_rises_fails(tmp_path, supplies):
    write_record(tmp_path, rdy_rises=False)
    with pytest.raises(waves.MeasureError, match="RDY rises 0 times"):
        cf_switch.measure(str(tmp_path))


def test_missing_file_fails(tmp_path, supplies):
    with pytest.raises(waves.MeasureError, match="no waveform file"):
        cf_switch.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path, supplies):
    shutil.copy(os.path.join(CASES, "cf_switch_garbled.txt"), tmp_path / "cf_switch.txt")
    with pytest.raises(waves.MeasureError):
        cf_switch.measure(str(tmp_path))


def test_main_prints_nothing_and_fails_without_files(tmp_path, monkeypatch, supplies, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cf_switch.main() != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "cf_switch:" in captured.err
