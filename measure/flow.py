# SPDX-License-Identifier: Apache-2.0
"""Violations, slack and power of conv from the stock flow's reports."""

import json
import os
import re
import sys

from measure import waves

CORNERS = ("slow", "fast")
TIMING_KEYS = ("setup_ns", "hold_ns", "setup_violations", "hold_violations",
               "slew_violations", "cap_violations", "antenna_violations")
ROUTE_METRICS = os.path.join("orfs", "logs", "sky130hd", "conv", "base", "5_2_route.json")
ROUTE_DRC_KEY = "detailedroute__route__drc_errors"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s")


def read_text(path):
    if not os.path.isfile(path):
        raise waves.MeasureError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def timing(path):
    """The keyed lines that flow/report.tcl prints in timing mode, each exactly once."""
    found = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) and words[0] in TIMING_KEYS:
            if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
                raise waves.MeasureError(f"{path}: unreadable line '{line}'")
            if words[0] in found:
                raise waves.MeasureError(f"{path}: {words[0]} is given twice")
            found[words[0]] = float(words[1])
    missing = [key for key in TIMING_KEYS if key not in found]
    if missing:
        raise waves.MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def power(path):
    """Total and leakage power in W from the Total row of OpenROAD's report_power."""
    rows = [line for line in read_text(path).splitlines() if line.startswith("Total")]
    if len(rows) != 1:
        raise waves.MeasureError(f"{path}: {len(rows)} Total rows, not one")
    match = POWER_TOTAL.match(rows[0])
    if match is None:
        raise waves.MeasureError(f"{path}: unreadable line '{rows[0]}'")
    return float(match.group(4)), float(match.group(3))


def route_drc(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise waves.MeasureError(f"{path}: {error}")
    value = metrics.get(ROUTE_DRC_KEY)
    if not isinstance(value, int):
        raise waves.MeasureError(f"{path}: no {ROUTE_DRC_KEY}")
    return value


def measure(folder):
    corners = {corner: timing(os.path.join(folder, f"timing_{corner}.txt")) for corner in CORNERS}
    total_w, leakage_w = power(os.path.join(folder, "power_typical.txt"))
    drc = route_drc(os.path.join(folder, ROUTE_METRICS))

    # antennas do not depend on the corner, so they are counted once
    antenna = corners["slow"]["antenna_violations"]
    timing_count = sum(values[key] for values in corners.values()
                       for key in ("setup_violations", "hold_violations", "slew_violations", "cap_violations"))
    for corner, values in corners.items():
        print(f"{corner}: setup {values['setup_ns']:.3f} ns, hold {values['hold_ns']:.3f} ns, "
              f"{values['setup_violations']:.0f} setup, {values['hold_violations']:.0f} hold, "
              f"{values['slew_violations']:.0f} slew and {values['cap_violations']:.0f} cap violations")
    print(f"routing DRC {drc}, antenna {antenna:.0f}")
    return {
        "violations": drc + antenna + timing_count,
        "setup_slack_ns": min(values["setup_ns"] for values in corners.values()),
        "hold_slack_ns": min(values["hold_ns"] for values in corners.values()),
        "power_uw": total_w * 1e6,
        "leakage_nw": leakage_w * 1e9,
    }


def main():
    return waves.run("flow", measure)


if __name__ == "__main__":
    sys.exit(main())
