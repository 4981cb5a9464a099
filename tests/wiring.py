# SPDX-License-Identifier: Apache-2.0
"""Compare a testbench's copy of afe's wiring with ip/afe.spice."""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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


def differences(afe_text, bench_text, renames, bench_name):
    """Every element of afe that the bench lacks or wires otherwise, and every
    instance or wire load of the bench that afe no longer has.

    renames maps (element, afe node) to the bench's node, for loop breaks,
    ammeters and probes; afe's VSS is the bench's node 0.
    """
    afe = afe_devices(afe_text)
    bench = bench_devices(bench_text)
    found = []
    for name, words in afe.items():
        want = [renames.get((name, word.upper()), "0" if word.upper() == "VSS" else word).upper() for word in words]
        if name not in bench:
            found.append(f"{name} is missing from {bench_name}")
        elif [word.upper() for word in bench[name]] != want:
            found.append(f"{name}: afe {' '.join(words)} against {bench_name} {' '.join(bench[name])}")
    for name in bench:
        if name not in afe and (name.startswith("X") or name.startswith("CW_")):
            found.append(f"{name} of {bench_name} is not in afe")
    return found


def read(*parts):
    with open(os.path.join(ROOT, *parts)) as handle:
        return handle.read()
