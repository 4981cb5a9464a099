# SPDX-License-Identifier: Apache-2.0
import os
import shutil

import numpy as np
import pytest

from measure import supply, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 4.0])
    assert supply.mean(time, value, 0.5, 1.5) == pytest.approx(2.0)


def test_mean_window_outside_run():
    with pytest.raises(waves.MeasureError):
        supply.mean(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


def test_power_down_sums_both_supplies_as_drawn(tmp_path):
    shutil.copy(os.path.join(CASES, "supply_pd.txt"), tmp_path / "supply.txt")
    assert supply.power_down(str(tmp_path)) == pytest.approx(50.0, rel=1e-6)


def test_power_down_missing_file(tmp_path):
    with pytest.raises(waves.MeasureError, match="no waveform file"):
        supply.power_down(str(tmp_path))


def test_power_down_garbled_file(tmp_path):
    shutil.copy(os.path.join(CASES, "supply_garbled.txt"), tmp_path / "supply.txt")
    with pytest.raises(waves.MeasureError):
        supply.power_down(str(tmp_path))


AMMETERS = ["va_op1", "va_op2", "va_bias", "va_steer", "va_shift_pd", "va_shift_wen", "va_shift_rdy",
            "vd_cco", "vd_seq", "vd_shift_pd", "vd_shift_wen", "vd_shift_rdy"]


def write_power(path, avdd_current, dvdd_current, we_current=None, hold=0.0, split=1.0):
    """A flat run: AVDD current shared by op1 and steer, DVDD current by cco and seq."""
    if we_current is None:
        we_current = supply.set_current(os.path.basename(str(path)))
    blocks = dict.fromkeys(AMMETERS, 0.0)
    blocks["va_op1"] = 0.25 * avdd_current * split
    blocks["va_steer"] = 0.75 * avdd_current * split
    blocks["vd_cco"] = 0.9 * dvdd_current * split
    blocks["vd_seq"] = 0.1 * dvdd_current * split
    names = ["time", "i(vavdd)", "i(vdvdd)", "i(vam)", "i(vhold)"] + [f"i({name})" for name in AMMETERS]
    time = np.linspace(0, 50e-6, 51)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for point in time:
            values = [point, -avdd_current, -dvdd_current, we_current, hold] + list(blocks.values())
            handle.write(" " + " ".join(f"{value:.8e}" for value in values) + "\n")


def write_runs(folder, avdd_currents, **options):
    """power_-1.2u, power_0 and power_1.2u with the given AVDD currents; options go to the first."""
    for number, (name, current) in enumerate(zip(["power_-1.2u.txt", "power_0.txt", "power_1.2u.txt"], avdd_currents)):
        write_power(folder / name, current, 1e-6, **(options if number == 0 else {}))


@pytest.mark.parametrize("order", [(10e-6, 5e-6, 2e-6), (2e-6, 5e-6, 10e-6)])
def test_active_power_takes_the_worst_run(tmp_path, order):
    write_runs(tmp_path, order)
    total, blocks, name = supply.active_power(str(tmp_path), 3.3, 1.8)
    assert total == pytest.approx(3.3 * 10 + 1.8, rel=1e-6)
    assert blocks["steer"] == pytest.approx(0.75 * 33, rel=1e-6)
    assert blocks["cco"] == pytest.approx(0.9 * 1.8, rel=1e-6)
    assert blocks["op2"] == 0.0


def test_split_file_and_figures(tmp_path, monkeypatch):
    write_runs(tmp_path, (1e-6, 10e-6, 1e-6))
    write_power(tmp_path / "power_0.txt", 10e-6, 2e-6)
    monkeypatch.setenv("SIGNOFF_AVDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = supply.power_figures(str(tmp_path))
    assert figures["p_uw"] == pytest.approx(36.6, rel=1e-6)
    assert figures["op1_uw"] == pytest.approx(8.25, rel=1e-6)
    lines = (tmp_path / "power_blocks.csv").read_text().splitlines()
    assert "op1,8.2500" in lines and "seq,0.3600" in lines


def test_set_current_from_name():
    assert supply.set_current("power_-1.2u.txt") == pytest.approx(-1.2e-6)
    assert supply.set_current("power_0.txt") == 0.0
    with pytest.raises(waves.MeasureError):
        supply.set_current("power_m1p2.txt")


def test_we_current_off_its_setting_fails(tmp_path):
    # -3.13 uA where -1.2 uA was set: op1 at its source limit
    write_runs(tmp_path, (10e-6, 5e-6, 5e-6), we_current=-3.13e-6)
    with pytest.raises(waves.MeasureError, match="WE carries"):
        supply.active_power(str(tmp_path), 3.3, 1.8)


def test_we_current_within_tolerance_passes(tmp_path):
    write_runs(tmp_path, (10e-6, 5e-6, 5e-6), we_current=-1.2e-6 + 8e-9)
    supply.active_power(str(tmp_path), 3.3, 1.8)


def test_rdy_hold_current_fails(tmp_path):
    write_runs(tmp_path, (10e-6, 5e-6, 5e-6), hold=-50e-9)
    with pytest.raises(waves.MeasureError, match="hold"):
        supply.active_power(str(tmp_path), 3.3, 1.8)


def test_blocks_that_miss_the_total_fail(tmp_path):
    write_runs(tmp_path, (10e-6, 5e-6, 5e-6), split=0.95)
    with pytest.raises(waves.MeasureError, match="add up"):
        supply.active_power(str(tmp_path), 3.3, 1.8)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, (10e-6, 5e-6))
    with pytest.raises(waves.MeasureError, match="bench runs"):
        supply.active_power(str(tmp_path), 3.3, 1.8)


def test_active_power_without_runs(tmp_path):
    with pytest.raises(waves.MeasureError, match="no power_"):
        supply.active_power(str(tmp_path), 3.3, 1.8)
