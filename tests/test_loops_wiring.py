# SPDX-License-Identifier: Apache-2.0
"""bench/loops.sp repeats afe's wiring with the two loops opened; the copies must agree."""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# afe's ground is the bench's node 0; the loops open at op1's and op2's outputs
GROUND = {"VSS": "0"}
BREAKS = {("XOP1", "CE"): "CE_OUT", ("XOP2", "G"): "G_OUT"}


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def afe_devices(text):
    """name -> (nodes, rest) of every element inside .subckt afe."""
    devices, inside = {}, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == "afe"
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and not head.startswith("."):
            devices[words[0].upper()] = words[1:]
    if not devices:
        raise ValueError("no .subckt afe with elements")
    return devices


def bench_devices(text):
    return {line.split()[0].upper(): line.split()[1:] for line in logical_lines(text)
            if not line.startswith(".")}


def expected(name, words):
    """afe's element as loops.sp must write it: ground renamed, loop breaks applied."""
    out = []
    for word in words:
        key = word.upper()
        if (name, key) in BREAKS:
            out.append(BREAKS[(name, key)])
        else:
            out.append(GROUND.get(key, word))
    return [word.upper() for word in out]


def differences(afe_text, loops_text):
    afe = afe_devices(afe_text)
    bench = bench_devices(loops_text)
    found = []
    for name, words in afe.items():
        if name not in bench:
            found.append(f"{name} is missing from loops.sp")
        elif [word.upper() for word in bench[name]] != expected(name, words):
            found.append(f"{name}: afe {' '.join(words)} against loops.sp {' '.join(bench[name])}")
    for name, key in BREAKS:
        if name in bench and BREAKS[(name, key)] not in [word.upper() for word in bench[name]]:
            found.append(f"{name} is not opened at {key}")
    return found


def read(*parts):
    with open(os.path.join(ROOT, *parts)) as handle:
        return handle.read()


def test_loops_repeats_afe():
    assert differences(read("ip", "afe.spice"), read("bench", "loops.sp")) == []


def test_changed_capacitor_is_found():
    loops = re.sub(r"(?m)^(XCf CE FB sky130_fd_pr__cap_mim_m3_1) w=100 l=100", r"\1 w=90 l=90",
                   read("bench", "loops.sp"))
    assert any(line.startswith("XCF") for line in differences(read("ip", "afe.spice"), loops))


def test_missing_wire_load_is_found():
    loops = re.sub(r"(?m)^Cw_re .*$", "", read("bench", "loops.sp"))
    assert differences(read("ip", "afe.spice"), loops) == ["CW_RE is missing from loops.sp"]


def test_closed_loop_is_found():
    loops = read("bench", "loops.sp").replace("CE_OUT IB1", "CE IB1")
    assert any("XOP1" in line for line in differences(read("ip", "afe.spice"), loops))


def test_afe_without_subckt_fails():
    with pytest.raises(ValueError):
        afe_devices("* nothing here\n")
