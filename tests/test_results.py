# SPDX-License-Identifier: Apache-2.0
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results  # noqa: E402



def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def row(markdown, name):
    return next(line for line in markdown.splitlines() if f"| {name} |" in line)


def test_limits_judged_both_ways(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "pm_op1,tt,89.9,deg,schematic\npm_op1,ff,44.9,deg,schematic\n"
                 "vcell_err,tt,0.5,mV,schematic\nvcell_err,ss,10.5,mV,schematic\n"
                 "ipd,tt,0.2,nA,schematic\n")
    markdown = results.table([("signoff/chan.toml", path)])
    assert row(markdown, "pm_op1").endswith("| 89.9 |  | 44.9 |  | schematic | not met |")
    assert row(markdown, "vcell_err").endswith("| 0.5 | 10.5 |  |  | schematic | not met |")
    assert row(markdown, "ipd").endswith("| 0.2 |  |  |  | schematic | met |")


def test_stretch_and_reported(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ninl_stretch,tt,0.45,%,extracted\n"
                 "ioffset,tt,58.5,nA,extracted\n")
    markdown = results.table([("signoff/chan.toml", path)])
    assert row(markdown, "inl_stretch").endswith("| extracted | stretch missed |")
    assert row(markdown, "ioffset").endswith("| extracted | reported |")


def test_source_of_model_logic_and_flow_rows(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nsndr,tt,52.1,dB,schematic\n"
                 "logic_bench,tt,1,count,schematic\nsetup_slack,tt,22.6,ns,schematic\nspan,tt,12.4,MHz,schematic\n")
    markdown = results.table([("signoff/chan.toml", path)])
    assert row(markdown, "sndr").endswith("| model | met |")
    assert row(markdown, "logic_bench").endswith("| RTL (Icarus) | not met |")
    assert row(markdown, "setup_slack").endswith("| stock flow | met |")
    assert row(markdown, "span").endswith("| schematic | met |")


def test_unknown_row_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nno_such_row,tt,1,V,schematic\n")
    with pytest.raises(SystemExit):
        results.table([("signoff/chan.toml", path)])


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nipd,tt,abc,nA,schematic\n")
    with pytest.raises(SystemExit):
        results.values(path)


def test_missing_header_fails(tmp_path):
    path = write(tmp_path, "ipd,tt,0.2,nA,schematic\n")
    with pytest.raises(SystemExit):
        results.values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.values(str(tmp_path / "absent.csv"))


def test_datasheet_table_replaced_between_markers(tmp_path):
    values = write(tmp_path, "row,where,value,unit,netlist\nipd,tt,0.2,nA,schematic\n")
    page = tmp_path / "datasheet.md"
    page.write_text(f"# Sheet\n\n{results.BEGIN}\nold table\n{results.END}\n\nLater text.\n")
    assert results.main(["--run", "run X", "--datasheet", str(page), f"signoff/chan.toml={values}"]) == 0
    text = page.read_text()
    assert "old table" not in text and "Later text." in text
    assert "| chan | ipd | at most 100 | nA | 0.2 |" in text


def test_datasheet_without_markers_fails(tmp_path):
    values = write(tmp_path, "row,where,value,unit,netlist\nipd,tt,0.2,nA,schematic\n")
    page = tmp_path / "datasheet.md"
    page.write_text("# Sheet\n")
    with pytest.raises(SystemExit):
        results.main(["--run", "run X", "--datasheet", str(page), f"signoff/chan.toml={values}"])


def test_start_condition_of_the_wake_row():
    note = results.netlist_note([("signoff/chan.toml", "values.csv")])
    assert "power-down" in note and "worst of four runs" in note
    assert "worst of four runs" not in results.netlist_note([("signoff/cco.toml", "values.csv")])
