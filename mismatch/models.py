# SPDX-License-Identifier: Apache-2.0
"""Renamed copies of the kit's FET subcircuits whose threshold mismatch is set per instance.

The kit's FET subcircuits draw their threshold mismatch from one global switch
(MC_MM_SWITCH) and ngspice's random stream, so mismatch cannot be switched on
for one device group alone, and a draw depends on the order in which ngspice
expands the netlist. Each copy here keeps the kit's text but for two changes:
its name gains the suffix "__mm", and the factor
mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1) becomes the instance parameter
mm_z (a draw in units of sigma, 0 by default). The threshold step stays the
kit's sw_mm_vth0 * mm_z / sqrt(l*w*mult).
"""

import os
import re

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
SUFFIX = "__mm"
DRAW = "mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
    with open(path) as handle:
        return handle.read()


def subcircuit(text, name):
    """The lines of one .subckt ... .ends block of the kit's model file."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text, re.M | re.S)
    if not match:
        raise RuntimeError(f"{name} not found in the kit's models_fet.spice")
    return match.group(0)


def renamed(block, name):
    """The copy of one subcircuit with the per-instance draw mm_z."""
    lines = block.splitlines()
    active = [n for n, line in enumerate(lines) if DRAW in line and not line.lstrip().startswith("*")]
    if len(active) != 1:
        raise RuntimeError(f"{name}: {len(active)} active mismatch lines, one expected")
    lines[active[0]] = lines[active[0]].replace(DRAW, "mm_z")
    params = [n for n, line in enumerate(lines) if line.lstrip().lower().startswith(".param")]
    if not params:
        raise RuntimeError(f"{name}: no .param line")
    lines[params[0]] += " mm_z = 0"
    text = "\n".join(lines)
    text = re.sub(rf"^\.subckt\s+{name}\b", f".subckt {name}{SUFFIX}", text, flags=re.M)
    text = re.sub(rf"^\.ends\s+{name}\b", f".ends {name}{SUFFIX}", text, flags=re.M)
    return text


def write(path):
    text = kit_models()
    with open(path, "w") as handle:
        handle.write("* Written by mismatch/models.py: the kit's FET subcircuits with a per-instance\n"
                     "* threshold draw mm_z (sigma units) in place of the global mismatch switch\n")
        for name in DEVICES:
            handle.write(renamed(subcircuit(text, name), name) + "\n\n")
