# SPDX-License-Identifier: Apache-2.0
"""Table of steer cascode margins from steer_op run logs, for the datasheet."""

import re
import sys

from measure import waves

GROUPS = [
    ("XPb1", "reference mirror"), ("XPb2", "reference cascode"),
    ("XPr", "EI_ref mirror"), ("XPrc", "EI_ref cascode"),
    ("XPf", "fixed source mirror"), ("XPfc", "fixed source cascode"),
    ("XPcg", "P common gate"),
    ("XMs", "Ms"), ("XMc", "Ms cascode"),
    ("XMp", "P copy"), ("XMpc", "P copy cascode"),
    ("XMn", "N copy"), ("XMnc", "N copy cascode"),
    ("XPn", "N input mirror"), ("XPnc", "N input cascode"),
    ("XPo", "N output mirror"), ("XPoc", "N output cascode"),
]
LINE = re.compile(r"^margin (\S+) (\S+) vds \S+ vdsat \S+ margin (\S+)$")


def margins(path):
    """{(device, current): margin in mV} from one run log."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                found[(match.group(2).lower(), match.group(1))] = float(match.group(3)) * 1e3
    if not found:
        raise waves.MeasureError(f"{path}: no margin lines")
    return found


def group_of(device):
    """The longest group prefix that names the device (xpfc1 is a fixed source cascode)."""
    best = None
    for prefix, _ in GROUPS:
        name = prefix.lower()
        if device == name or (device.startswith(name) and device[len(name):].isdigit()):
            if best is None or len(name) > len(best):
                best = name
    return best


def table(runs):
    """Markdown rows: each cell is the group's least margin at -1.2 / 0 / +1.2 uA."""
    currents = ["-1.2u", "0", "1.2u"]
    rows = []
    for prefix, role in GROUPS:
        cells = []
        for _, found in runs:
            least = []
            for current in currents:
                values = [v for (device, at), v in found.items() if at == current and group_of(device) == prefix.lower()]
                if not values:
                    raise waves.MeasureError(f"no margin for {prefix} at {current}")
                least.append(f"{min(values):.0f}")
            cells.append(" / ".join(least))
        rows.append(f"| {prefix} | {role} | " + " | ".join(cells) + " |")
    header = "| Devices | Role | " + " | ".join(name for name, _ in runs) + " |"
    rule = "|---|---|" + "---|" * len(runs)
    return "\n".join([header, rule, *rows])


def main(argv):
    if len(argv) < 2 or any("=" not in arg for arg in argv[1:]):
        raise SystemExit("usage: python3 -m measure.steer_op NAME=RUN_LOG ...")
    try:
        runs = [(arg.split("=", 1)[0], margins(arg.split("=", 1)[1])) for arg in argv[1:]]
        print(table(runs))
    except (waves.MeasureError, OSError) as error:
        print(f"steer_op: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
