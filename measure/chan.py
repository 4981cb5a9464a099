# SPDX-License-Identifier: Apache-2.0
"""Codes of the chan bench against the ring edges counted in their windows."""

import os
import re
import sys

import numpy as np

from measure import waves
from measure.waves import MeasureError

# FS rising edges are numbered from 1 after PD falls, and window k runs from
# edge k to edge k+1. conv presents the code of window k at edge k+2, and no
# window before EARLIEST_WINDOW. The deck steps the current in window 6.
EARLIEST_WINDOW = 3
STEP_WINDOW = 6
LAST_WINDOW = 8

# Edges this close may land in either order in the logic, because the bridges
# act at the simulator's time points and the record is interpolated. This is
# about one maximum time step of the deck.
TIE = 10e-9

# conv's source, for its blanking
CONV = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "conv.sv")

# The code and VALID are read this long after the FS edge that presents them.
READ_DELAY = 1e-6

# The bench records VALID and the code bits as 0 and 1 V.
LOGIC_LEVEL = 0.5


def signed(word):
    """A 16-bit two's complement word, read from its weighted sum of bits."""
    word = int(round(word))
    if not 0 <= word < 1 << 16:
        raise MeasureError(f"code word {word} is not 16 bits")
    return word - (1 << 16) if word >= 1 << 15 else word


def value_at(time, value, at):
    """The recorded value at the first sample at or after a time."""
    index = np.searchsorted(time, at)
    if index >= time.size:
        raise MeasureError(f"the record ends before {at * 1e6:.3f} us")
    return value[index]


def conv_blanking(path=CONV):
    """conv's default BLANKING, read from its parameter declaration."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"can't read conv: {error}") from None
    found = re.findall(r"^\s*parameter\s+int\s+BLANKING\s*=\s*(\d+)\s*,?\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} declarations of BLANKING, one needed")
    return int(found[0])


def counter_release(rises, fall, name):
    """Earliest and latest time a counter leaves reset: its ring's second edge after PD falls."""
    early = rises[rises > fall - TIE]
    late = rises[rises > fall + TIE]
    if late.size < 2:
        raise MeasureError(f"the {name} counter never leaves reset")
    return early[1], late[1]


def first_window(edges, fall, ckp_edges, ckn_edges, blanking):
    """Earliest and latest window on which VALID may first rise, from the ring edges.

    edges[k] is FS edge k after PD falls. The later counter release is taken in by
    the first FS edge j after it, and the first valid window is j+1, or 3 if that
    is earlier, plus the blanking.
    """
    early_p, late_p = counter_release(ckp_edges, fall, "P")
    early_n, late_n = counter_release(ckn_edges, fall, "N")
    early, late = max(early_p, early_n), max(late_p, late_n)
    print(f"both counters leave reset {(late - fall) * 1e6:.3f} us after PD falls")

    found = []
    for release, margin in ((early, -TIE), (late, TIE)):
        after = np.nonzero(edges[1:] > release + margin)[0]
        if after.size == 0:
            raise MeasureError(f"no FS edge after both counters leave reset at {release * 1e6:.3f} us")
        found.append(max(int(after[0]) + 2, EARLIEST_WINDOW) + blanking)
    return found[0], found[1]


def windows(record, vdd, blanking):
    """Every window from the first valid one: index, code, counted edges and VALID.

    blanking is conv's BLANKING.
    """
    time = waves.column(record, "time")
    ckp, ckn = waves.column(record, "v(ckp)"), waves.column(record, "v(ckn)")
    fs, pd = waves.column(record, "v(fs)"), waves.column(record, "v(pd)")
    valid, code = waves.column(record, "v(valid)"), waves.column(record, "code")
    level = vdd / 2

    if pd[0] < level:
        raise MeasureError("PD is low at the start of the record")
    falls = waves.crossings(time, pd, level, "fall")
    if falls.size == 0:
        raise MeasureError("PD never falls")
    fall = falls[0]
    rises = waves.crossings(time, pd, level, "rise")
    end = min([time[-1], *rises[rises > fall]])

    # edges[k] is FS edge k; edges[0] is a placeholder
    edges = waves.crossings(time, fs, level, "rise")
    if np.any(np.abs(edges - fall) <= TIE):
        raise MeasureError("an FS edge at the instant PD falls leaves the numbering of windows open")
    edges = np.concatenate(([np.nan], edges[edges > fall]))
    ckp_edges = waves.crossings(time, ckp, level, "rise")
    ckn_edges = waves.crossings(time, ckn, level, "rise")

    if edges.size < 2:
        raise MeasureError("no FS edge after PD falls")
    high = np.nonzero(valid >= LOGIC_LEVEL)[0]
    if high.size == 0:
        raise MeasureError("VALID is never high")
    first = time[high[0]]
    if first < edges[1]:
        raise MeasureError(f"VALID is high at {first * 1e6:.3f} us, before the first FS edge after PD falls")
    presented = int(np.searchsorted(edges[1:], first, side="right"))
    print(f"VALID rises {(first - fall) * 1e6:.3f} us after PD falls")

    earliest, latest = first_window(edges, fall, ckp_edges, ckn_edges, blanking)
    expected = f"window {earliest}" if earliest == latest else f"window {earliest} or {latest}"
    if not earliest <= presented - 2 <= latest:
        raise MeasureError(f"VALID is first high on window {presented - 2}, not on {expected}")
    if presented - 2 >= STEP_WINDOW:
        raise MeasureError(f"VALID is first high on window {presented - 2}, which leaves no valid window "
                           f"at +1.0 uA before the step in window {STEP_WINDOW}")

    def count(edge_times, start, stop):
        return int(np.searchsorted(edge_times, stop, side="right") - np.searchsorted(edge_times, start, side="right"))

    found = []
    for index in range(presented - 2, edges.size - 2):
        read = edges[index + 2] + READ_DELAY
        if read > end:
            break
        start, stop = edges[index], edges[index + 1]
        found.append({
            "window": index,
            "code": signed(value_at(time, code, read)),
            "counted": count(ckp_edges, start, stop) - count(ckn_edges, start, stop),
            "valid": value_at(time, valid, read) >= LOGIC_LEVEL,
        })
    if not found or found[-1]["window"] < LAST_WINDOW:
        raise MeasureError(f"the record ends before the code of window {LAST_WINDOW} is presented")
    return found


def check(found):
    """Raise if a later window is not valid, or a code's sign disagrees with its current."""
    for window in found:
        index, code = window["window"], window["code"]
        if not window["valid"]:
            raise MeasureError(f"VALID is low on window {index}")
        if index < STEP_WINDOW and code <= 0:
            raise MeasureError(f"window {index} carries +1.0 uA but reads code {code}")
        if index > STEP_WINDOW and code >= 0:
            raise MeasureError(f"window {index} carries -1.0 uA but reads code {code}")


def code_error(found):
    return max(abs(window["code"] - window["counted"]) for window in found)


def measure(folder):
    found = windows(waves.read(os.path.join(folder, "chan.txt")), waves.supply("vdd"), conv_blanking())
    for window in found:
        print(f"window {window['window']}: code {window['code']}, counted {window['counted']}")
    check(found)
    return {"code_err_lsb": code_error(found)}


def main():
    return waves.run("chan", measure)


if __name__ == "__main__":
    sys.exit(main())
