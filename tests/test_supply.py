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


def write_power(path, avdd_current, dvdd_current):
    time = np.linspace(0, 50e-6, 51)
    with open(path, "w") as handle:
        handle.write(" time i(vavdd) i(vdvdd)\n")
        for point in time:
            handle.write(f" {point:.8e} {-avdd_current:.8e} {-dvdd_current:.8e}\n")


@pytest.mark.parametrize("order", [(10e-6, 2e-6), (2e-6, 10e-6)])
def test_active_power_takes_the_worst_run(tmp_path, order):
    write_power(tmp_path / "power_a.txt", order[0], 1e-6)
    write_power(tmp_path / "power_b.txt", order[1], 1e-6)
    assert supply.active_power(str(tmp_path), 3.3, 1.8) == pytest.approx(3.3 * 10 + 1.8, rel=1e-6)


def test_active_power_without_runs(tmp_path):
    with pytest.raises(waves.MeasureError, match="no power_"):
        supply.active_power(str(tmp_path), 3.3, 1.8)
