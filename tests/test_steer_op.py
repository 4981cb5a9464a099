# SPDX-License-Identifier: Apache-2.0
import pytest

from measure import steer_op, waves


def write_log(path, low, high):
    devices = ["xpb1", "xpb2", "xpr1", "xprc1", "xpf1", "xpfc1", "xpcg", "xms1", "xmc1",
               "xmp", "xmpc", "xmn", "xmnc", "xpn1", "xpnc1", "xpo1", "xpoc1"]
    with open(path, "w") as handle:
        for current in ("-1.2u", "0", "1.2u"):
            for device in devices:
                value = low if (device == "xpfc1" and current == "1.2u") else high
                handle.write(f"margin {current} {device} vds -1 vdsat -0.5 margin {value}\n")
    return str(path)


def test_least_margin_of_a_group_in_mv(tmp_path):
    runs = [("tt", steer_op.margins(write_log(tmp_path / "a.log", 0.15, 0.4)))]
    rows = steer_op.table(runs).splitlines()
    fixed_cascode = [row for row in rows if row.startswith("| XPfc |")][0]
    fixed_mirror = [row for row in rows if row.startswith("| XPf |")][0]
    assert fixed_cascode.endswith("| 400 / 400 / 150 |")
    assert fixed_mirror.endswith("| 400 / 400 / 400 |")


def test_two_runs_keep_their_order(tmp_path):
    first = steer_op.margins(write_log(tmp_path / "a.log", 0.15, 0.4))
    second = steer_op.margins(write_log(tmp_path / "b.log", 0.3, 0.5))
    row = [r for r in steer_op.table([("ss", first), ("ff", second)]).splitlines() if r.startswith("| XPfc |")][0]
    assert row.endswith("| 400 / 400 / 150 | 500 / 500 / 300 |")


def test_log_without_margins_fails(tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("ngspice said nothing useful\n")
    with pytest.raises(waves.MeasureError, match="no margin lines"):
        steer_op.margins(str(path))


def test_missing_group_fails(tmp_path):
    path = tmp_path / "short.log"
    path.write_text("margin 0 xpb1 vds -1 vdsat -0.5 margin 0.3\n")
    with pytest.raises(waves.MeasureError, match="no margin for"):
        steer_op.table([("tt", steer_op.margins(str(path)))])
