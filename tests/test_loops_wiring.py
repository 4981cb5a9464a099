# SPDX-License-Identifier: Apache-2.0
"""bench/loops.sp repeats afe's wiring with the two loops opened; the copies must agree."""

import re

import pytest

from wiring import afe_devices, differences, read

# the loops open at op1's and op2's outputs, and seq's outputs go through the holds
BREAKS = {("XOP1", "CE"): "CE_OUT", ("XOP2", "G"): "G_OUT",
          ("XSEQ", "WEN"): "WEN_SEQ", ("XSEQ", "RDY"): "RDY_SEQ"}


def test_loops_repeats_afe():
    assert differences(read("ip", "afe.spice"), read("bench", "loops.sp"), BREAKS, "loops.sp") == []


def test_changed_capacitor_is_found():
    loops = re.sub(r"(?m)^(XCf CE FB sky130_fd_pr__cap_mim_m3_1) w=100 l=100", r"\1 w=90 l=90",
                   read("bench", "loops.sp"))
    assert any(line.startswith("XCF") for line in differences(read("ip", "afe.spice"), loops, BREAKS, "loops.sp"))


def test_missing_wire_load_is_found():
    loops = re.sub(r"(?m)^Cw_re .*$", "", read("bench", "loops.sp"))
    assert differences(read("ip", "afe.spice"), loops, BREAKS, "loops.sp") == ["CW_RE is missing from loops.sp"]


def test_closed_loop_is_found():
    loops = read("bench", "loops.sp").replace("CE_OUT IB1", "CE IB1")
    assert any("XOP1" in line for line in differences(read("ip", "afe.spice"), loops, BREAKS, "loops.sp"))


def test_longer_switch_resistor_is_found():
    loops = re.sub(r"(?m)^(XRsw CE sw 0 sky130_fd_pr__res_high_po w=0.35) l=\d+", r"\1 l=900", read("bench", "loops.sp"))
    assert [line for line in differences(read("ip", "afe.spice"), loops, BREAKS, "loops.sp")
            if line.startswith("XRSW")]


def test_swapped_switch_gates_are_found():
    loops = read("bench", "loops.sp").replace("XMswn sw rdy3b_slow FB", "XMswn sw rdy3_slow FB")
    loops = loops.replace("XMswp sw rdy3_slow FB", "XMswp sw rdy3b_slow FB")
    found = differences(read("ip", "afe.spice"), loops, BREAKS, "loops.sp")
    assert sorted(line.split(":")[0] for line in found) == ["XMSWN", "XMSWP"]


def test_missing_switch_is_found():
    loops = re.sub(r"(?m)^XMswp .*$", "", read("bench", "loops.sp"))
    assert differences(read("ip", "afe.spice"), loops, BREAKS, "loops.sp") == ["XMSWP is missing from loops.sp"]


def test_shifters_swapped_are_found():
    loops = read("bench", "loops.sp").replace("Xshift_wen WEN EN3", "Xshift_wen RDY EN3")
    assert any(line.startswith("XSHIFT_WEN") for line in differences(read("ip", "afe.spice"), loops, BREAKS, "loops.sp"))


def test_afe_without_subckt_fails():
    with pytest.raises(ValueError):
        afe_devices("* nothing here\n")


def test_device_removed_from_afe_is_found():
    loops = read("bench", "loops.sp") + "\nXMbst bst IB1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4\n"
    assert differences(read("ip", "afe.spice"), loops, BREAKS, "loops.sp") == ["XMBST of loops.sp is not in afe"]
