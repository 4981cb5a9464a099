"""Mean supply current and power of the channel from a bench's supply file."""

import os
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


def active_power(folder, avdd, dvdd, start=40e-6, stop=50e-6):
    """Worst mean power of both supplies over the runs power_*.txt, in uW."""
    names = sorted(name for name in os.listdir(folder) if name.startswith("power_") and name.endswith(".txt"))
    if not names:
        raise waves.MeasureError(f"no power_*.txt in {folder}")
    worst = None
    for name in names:
        data = waves.read(os.path.join(folder, name))
        time = waves.column(data, "time")
        power = avdd * drawn(data, "vavdd") + dvdd * drawn(data, "vdvdd")
        value = mean(time, power, start, stop) * 1e6
        print(f"{name[:-4]}: {value:.3f} uW")
        worst = value if worst is None else max(worst, value)
    return worst


def main(argv):
    if len(argv) != 2 or argv[1] not in ("pd", "power"):
        raise SystemExit("usage: python3 -m measure.supply pd|power")
    if argv[1] == "pd":
        return waves.run("supply", lambda folder: {"ipd_na": power_down(folder)})
    return waves.run("supply", lambda folder: {
        "p_uw": active_power(folder, waves.supply("avdd"), waves.supply("vdd"))})


if __name__ == "__main__":
    sys.exit(main(sys.argv))
