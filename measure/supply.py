# SPDX-License-Identifier: Apache-2.0
"""Mean supply current and power of the channel from a bench's supply file."""

import os
import re
import sys

import numpy as np

from measure import waves


def mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise waves.MeasureError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def drawn(waves_read, source):
    """Current drawn from a supply source (ngspice gives it negative)."""
    return -waves.column(waves_read, f"i({source})")


def power_down(folder):
    """Mean AVDD plus DVDD current over the last 10 us, in nA."""
    data = waves.read(os.path.join(folder, "supply.txt"))
    time = waves.column(data, "time")
    total = drawn(data, "vavdd") + drawn(data, "vdvdd")
    return mean(time, total, time[-1] - 10e-6, time[-1]) * 1e9


# block ammeters of the power bench: (figure name, AVDD ammeter, DVDD ammeter)
BLOCKS = [
    ("op1", "va_op1", None),
    ("op2", "va_op2", None),
    ("bias", "va_bias", None),
    ("steer", "va_steer", None),
    ("cco", None, "vd_cco"),
    ("seq", None, "vd_seq"),
    ("lvlshift_pd", "va_shift_pd", "vd_shift_pd"),
    ("lvlshift_wen", "va_shift_wen", "vd_shift_wen"),
    ("lvlshift_rdy", "va_shift_rdy", "vd_shift_rdy"),
]

# The WE current must be the one that was set, and the RDY hold must not carry
# the awake state, or the point measures another operating point.
CURRENT_TOLERANCE = 10e-9
HOLD_TOLERANCE = 10e-9
SPLIT_TOLERANCE = 0.01

RUNS = (-1.2e-6, 0.0, 1.2e-6)
RUN = re.compile(r"power_(-?[0-9.]+)(u?)\.txt")


def set_current(name):
    """The cell current of a run, in A, from its file name (power_-1.2u.txt)."""
    match = RUN.fullmatch(name)
    if not match:
        raise waves.MeasureError(f"{name}: not a power run name")
    return float(match[1]) * (1e-6 if match[2] else 1.0)


def run_power(path, avdd, dvdd, start, stop):
    """(total uW, {block: uW}, mean WE current, mean hold current) of one run."""
    data = waves.read(path)
    time = waves.column(data, "time")

    def average(source):
        return mean(time, waves.column(data, f"i({source})"), start, stop)

    total = -(avdd * average("vavdd") + dvdd * average("vdvdd")) * 1e6
    blocks = {}
    for name, analog, digital in BLOCKS:
        value = 0.0
        if analog:
            value += avdd * average(analog)
        if digital:
            value += dvdd * average(digital)
        blocks[name] = value * 1e6
    return total, blocks, average("vam"), average("vhold")


def active_power(folder, avdd, dvdd, start=40e-6, stop=50e-6):
    """Worst mean power of both supplies over the runs power_*.txt in uW, with the block split there."""
    names = sorted(name for name in os.listdir(folder) if name.startswith("power_") and name.endswith(".txt"))
    if not names:
        raise waves.MeasureError(f"no power_*.txt in {folder}")
    found = sorted(set_current(name) for name in names)
    if len(found) != len(RUNS) or any(abs(a - b) > 1e-12 for a, b in zip(found, RUNS)):
        raise waves.MeasureError(f"power runs at {', '.join(f'{value * 1e6:g}' for value in found)} uA; "
                                 f"the bench runs {', '.join(f'{value * 1e6:g}' for value in RUNS)} uA")
    worst = None
    for name in names:
        current = set_current(name)
        total, blocks, we_current, hold = run_power(os.path.join(folder, name), avdd, dvdd, start, stop)
        print(f"{name[:-4]}: {total:.3f} uW, WE {we_current * 1e6:+.4f} uA, RDY hold {hold * 1e9:+.3f} nA, "
              + ", ".join(f"{block} {value:.3f}" for block, value in blocks.items()))
        if abs(we_current - current) > CURRENT_TOLERANCE:
            raise waves.MeasureError(
                f"{name}: WE carries {we_current * 1e6:+.4f} uA where {current * 1e6:+.4f} uA was set")
        if abs(hold) > HOLD_TOLERANCE:
            raise waves.MeasureError(f"{name}: the RDY hold carries {hold * 1e9:+.2f} nA")
        split = sum(blocks.values())
        if abs(split - total) > SPLIT_TOLERANCE * abs(total):
            raise waves.MeasureError(f"{name}: the blocks add up to {split:.3f} uW against {total:.3f} uW")
        if worst is None or total > worst[0]:
            worst = (total, blocks, name)
    return worst


def write_split(folder, worst):
    """The block split of the worst run as block,uW lines in power_blocks.csv."""
    total, blocks, name = worst
    with open(os.path.join(folder, "power_blocks.csv"), "w") as handle:
        handle.write(f"# {name[:-4]}, total {total:.4f} uW\nblock,uw\n")
        for block, value in blocks.items():
            handle.write(f"{block},{value:.4f}\n")


def power_figures(folder):
    worst = active_power(folder, waves.supply("avdd"), waves.supply("vdd"))
    write_split(folder, worst)
    figures = {"p_uw": worst[0]}
    for block, value in worst[1].items():
        figures[f"{block}_uw"] = value
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("pd", "power"):
        raise SystemExit("usage: python3 -m measure.supply pd|power")
    if argv[1] == "pd":
        return waves.run("supply", lambda folder: {"ipd_na": power_down(folder)})
    return waves.run("supply", power_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
