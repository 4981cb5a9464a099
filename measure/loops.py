# SPDX-License-Identifier: Apache-2.0
"""Phase margins of the RE and WE loops in each wake state from the probe runs of bench/loops.sp."""

import glob
import os
import sys

import numpy as np

from measure import waves

LOOPS = {"re": "pm1_deg", "we": "pm2_deg"}

# wake states in which each loop is closed: start (RE switch closed, WE
# floating), enable (switch closed, WE held) and ready (switch open)
STATES = {"re": ("start", "enable", "ready"), "we": ("enable", "ready")}


def probe_runs(folder, loop, state, end):
    """Frequency and the three probe quantities of one loop in one state at one window end."""
    where = f"{loop} loop, {state}, at {end} V"
    voltage = waves.read(os.path.join(folder, f"{loop}_voltage_{state}_{end}.txt"))
    current = waves.read(os.path.join(folder, f"{loop}_current_{state}_{end}.txt"))
    frequency = waves.column(voltage, "frequency")
    if not np.array_equal(frequency, waves.column(current, "frequency")):
        raise waves.MeasureError(f"{where}: the two probe runs have different frequencies")
    near = waves.column(voltage, "re") + 1j * waves.column(voltage, "im")
    far = waves.column(voltage, "far_re") + 1j * waves.column(voltage, "far_im")
    through = waves.column(current, "i_re") + 1j * waves.column(current, "i_im")
    return frequency, near, far, through


def tian(near, far, through):
    """Loop gain from Tian's double injection.

    near and far are the voltages either side of the probe source under voltage
    injection, through the current from near to far under current injection into
    far. A stable negative feedback loop gives a positive real gain at DC.
    """
    voltage_gain = -near / far
    current_gain = -through / (through + 1)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margin(frequency, gain):
    """Worst phase margin over the unity crossings, with the last crossing and DC gain."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise waves.MeasureError("frequency and gain must be equal vectors of two points or more")
    magnitude = np.abs(gain)
    if not np.all(magnitude > 0):
        raise waves.MeasureError("loop gain is zero somewhere")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    turns = np.round(phase[0] / 360.0)
    phase -= 360.0 * turns
    if abs(phase[0]) > 90:
        raise waves.MeasureError(f"loop gain starts at {phase[0]:.0f} deg: not a negative feedback loop")
    if magnitude[0] <= 1:
        raise waves.MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is below one")
    level = np.log10(magnitude)
    index = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if index.size == 0:
        raise waves.MeasureError("loop gain never falls through one")
    logf = np.log10(frequency)
    share = level[index] / (level[index] - level[index + 1])
    crossing = logf[index] + share * (logf[index + 1] - logf[index])
    phase_there = phase[index] + share * (phase[index + 1] - phase[index])
    margins = 180.0 + phase_there
    return float(np.min(margins)), float(10 ** crossing[-1]), float(20 * level[0])


def ends(folder):
    """Window ends for which the deck wrote probe files of the RE loop."""
    names = glob.glob(os.path.join(folder, "re_voltage_*_*.txt"))
    found = sorted({os.path.basename(name)[:-len(".txt")].split("_", 3)[3] for name in names}, key=float)
    if not found:
        raise waves.MeasureError(f"no probe files in {folder}")
    return found


def fallbacks(folder):
    """Operating points of the run that ngspice reached only through its transient fallback."""
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise waves.MeasureError(f"no simulator log {log}")
    with open(log, errors="replace") as handle:
        return sum("Transient op started" in line for line in handle)


def measure(folder):
    """Worst phase margin of each loop over the wake states and window ends.

    Each loop also gets its worst margin in every state in which it is closed,
    the crossover of its worst case and its lowest DC gain.
    """
    count = fallbacks(folder)
    if count:
        raise waves.MeasureError(f"{count} operating points came from ngspice's transient fallback")
    figures = {}
    for loop, name in LOOPS.items():
        results = []
        for state in STATES[loop]:
            in_state = []
            for end in ends(folder):
                frequency, near, far, through = probe_runs(folder, loop, state, end)
                in_state.append(margin(frequency, tian(near, far, through)))
                print(f"{loop} loop, {state}, at V_cell = {end} V: {in_state[-1][0]:.1f} deg, "
                      f"crossover {in_state[-1][1] / 1e3:.2f} kHz, DC gain {in_state[-1][2]:.1f} dB")
            figures[name.replace("_deg", f"_{state}_deg")] = min(result[0] for result in in_state)
            results += in_state
        worst = min(results, key=lambda result: result[0])
        figures[name] = worst[0]
        figures[f"ugf_{loop}_khz"] = worst[1] / 1e3
        figures[f"dc_{loop}_db"] = min(result[2] for result in results)
    return figures


def main():
    return waves.run("loops", measure)


if __name__ == "__main__":
    sys.exit(main())
