# SPDX-License-Identifier: Apache-2.0
"""Cell potential error of the potentiostat from bench/vcell.sp."""

import os
import sys

import numpy as np

from measure import waves

# A point further than this from its command means a loop was open there.
LOOP_OPEN = 0.05
# The forced runs must reach this cell current in each direction.
FORCED = 1.19e-6


def points(folder, name):
    """Commanded V_cell, measured V_cell and WE current of one run of the deck."""
    data = waves.read(os.path.join(folder, f"vcell_{name}.txt"))
    command = waves.column(data, "v-sweep")
    closed = waves.column(data, "closed")
    if not np.all(closed == 1):
        failed = ", ".join(f"{value:g}" for value in command[closed != 1])
        raise waves.MeasureError(f"{name}: no operating point with both loops closed at {failed} V")
    return command, waves.column(data, "vcell"), waves.column(data, "current")


def forced(folder):
    """Points of the forced run, checked to reach -1.2 and +1.2 uA at each command."""
    command, vcell, current = points(folder, "forced")
    for value in np.unique(command):
        here = current[command == value]
        if here.min() > -FORCED or here.max() < FORCED:
            raise waves.MeasureError(
                f"forced run at {value:g} V: cell current spans {here.min() * 1e6:.3f} to "
                f"{here.max() * 1e6:.3f} uA, not -1.2 to +1.2 uA")
    return command, vcell, current


def offset(command, vcell):
    """Error at the zero command of the sweep, in V."""
    command = np.asarray(command, dtype=float)
    index = np.nonzero(np.abs(command) < 1e-9)[0]
    if index.size != 1:
        raise waves.MeasureError("the sweep has no single point at V_cell,cmd = 0")
    return float(vcell[index[0]] - command[index[0]])


def errors(command, vcell):
    """Error of each point against its command, checking that the loops held."""
    error = np.asarray(vcell, dtype=float) - np.asarray(command, dtype=float)
    worst = np.argmax(np.abs(error))
    if abs(error[worst]) > LOOP_OPEN:
        raise waves.MeasureError(
            f"V_cell is {vcell[worst]:.4f} V for a command of {command[worst]:.4f} V: a loop is open")
    return error


def measure(folder):
    """offset_mv at zero current and command, err_mv the largest deviation from it."""
    command, vcell, _ = points(folder, "sweep")
    static = offset(command, vcell)
    forced_command, forced_vcell, _ = forced(folder)
    deviation = np.concatenate((errors(command, vcell), errors(forced_command, forced_vcell))) - static
    return {"err_mv": float(np.max(np.abs(deviation))) * 1e3, "offset_mv": static * 1e3}


def main():
    return waves.run("vcell", measure)


if __name__ == "__main__":
    sys.exit(main())
