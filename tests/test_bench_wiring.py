# SPDX-License-Identifier: Apache-2.0
"""power.sp and steer_rout.sp repeat afe's wiring with an ammeter or a probe at some pins."""

import re

from wiring import differences, read

# each block's supply pins go through their own ammeter in power.sp
POWER = {
    ("XBIAS", "AVDD"): "AVDD_BIAS", ("XOP1", "AVDD"): "AVDD_OP1", ("XOP2", "AVDD"): "AVDD_OP2",
    ("XSTEER", "AVDD"): "AVDD_STEER", ("XCCO", "DVDD"): "DVDD_CCO", ("XSEQ", "DVDD"): "DVDD_SEQ",
    ("XSHIFT_PD", "DVDD"): "DVDD_SHIFT_PD", ("XSHIFT_PD", "AVDD"): "AVDD_SHIFT_PD",
    ("XSHIFT_WEN", "DVDD"): "DVDD_SHIFT_WEN", ("XSHIFT_WEN", "AVDD"): "AVDD_SHIFT_WEN",
    ("XSHIFT_RDY", "DVDD"): "DVDD_SHIFT_RDY", ("XSHIFT_RDY", "AVDD"): "AVDD_SHIFT_RDY",
}

# the ring inputs of cco sit behind the AC probes in steer_rout.sp
STEER_ROUT = {("XCCO", "IP"): "IP_RING", ("XCCO", "IN"): "IN_RING"}


def test_power_repeats_afe():
    assert differences(read("ip", "afe.spice"), read("bench", "power.sp"), POWER, "power.sp") == []


def test_steer_rout_repeats_afe():
    assert differences(read("ip", "afe.spice"), read("bench", "steer_rout.sp"), STEER_ROUT, "steer_rout.sp") == []


def test_block_on_the_shared_supply_is_found():
    power = re.sub(r"(?m)^(Xop2 .*) avdd_op2 0 op2$", r"\1 AVDD 0 op2", read("bench", "power.sp"))
    assert any(line.startswith("XOP2") for line in differences(read("ip", "afe.spice"), power, POWER, "power.sp"))


def test_ring_input_without_probe_is_found():
    bench = read("bench", "steer_rout.sp").replace("Xcco IP_RING IN_RING", "Xcco IP IN_RING")
    assert any(line.startswith("XCCO") for line in differences(read("ip", "afe.spice"), bench, STEER_ROUT, "steer_rout.sp"))
