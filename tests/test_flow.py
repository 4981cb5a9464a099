# SPDX-License-Identifier: Apache-2.0
import os
import shutil

import pytest

from measure import flow, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def reports(folder, slow="flow_timing_slow.txt", fast="flow_timing_fast.txt",
            power="flow_power.txt", route="flow_route.json"):
    """A flow output folder laid out as flow/run.sh leaves it, from the named cases."""
    for name, target in ((slow, "timing_slow.txt"), (fast, "timing_fast.txt"),
                         (power, "power_typical.txt"), (route, flow.ROUTE_METRICS)):
        if name is not None:
            path = os.path.join(folder, target)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            shutil.copy(os.path.join(CASES, name), path)
    return str(folder)


def test_known_reports(tmp_path):
    values = flow.measure(reports(tmp_path))
    # 7 DRC, 3 antenna once, 1 + 2 at slow, 4 + 5 at fast
    assert values["violations"] == 22
    assert values["setup_slack_ns"] == pytest.approx(12.5)
    assert values["hold_slack_ns"] == pytest.approx(0.12)
    assert values["power_uw"] == pytest.approx(16.9)
    assert values["leakage_nw"] == pytest.approx(3.48)


def test_worst_in_either_corner(tmp_path):
    values = flow.measure(reports(tmp_path, slow="flow_timing_fast.txt", fast="flow_timing_slow.txt"))
    assert values["setup_slack_ns"] == pytest.approx(12.5)
    assert values["hold_slack_ns"] == pytest.approx(0.12)
    assert values["violations"] == 22


@pytest.mark.parametrize("missing", ["slow", "fast", "power", "route"])
def test_missing_report(tmp_path, missing):
    with pytest.raises(waves.MeasureError, match="missing"):
        flow.measure(reports(tmp_path, **{missing: None}))


def test_garbled_timing_line(tmp_path):
    with pytest.raises(waves.MeasureError, match="hold_ns"):
        flow.measure(reports(tmp_path, fast="flow_timing_garbled.txt"))


def test_garbled_power_line(tmp_path):
    with pytest.raises(waves.MeasureError, match="unreadable"):
        flow.measure(reports(tmp_path, power="flow_power_garbled.txt"))


def test_timing_key_missing(tmp_path):
    with pytest.raises(waves.MeasureError, match="antenna_violations"):
        flow.measure(reports(tmp_path, fast="flow_power.txt"))


def test_route_metric_missing(tmp_path):
    with pytest.raises(waves.MeasureError, match="drc_errors"):
        flow.measure(reports(tmp_path, route="flow_route_garbled.json"))


def test_run_fails_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert " = " not in capsys.readouterr().out
