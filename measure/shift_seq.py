# SPDX-License-Identifier: Apache-2.0
"""Wake timer, V_WE settling and level shifter delays from the shift_seq bench."""

import os
import sys

import numpy as np

from measure import waves

# An output has switched when it lies within this share of its supply of the
# rail, SETTLE after it crosses the middle.
RAIL = 0.1
SETTLE = 1e-6

# Each shifter output and the input that drives it, with its direction on a
# rising input.
OUTPUTS = [
    ("v(xafe.pd3)", "v(pd)", "rise"),
    ("v(xafe.pd3b)", "v(pd)", "fall"),
    ("v(xafe.en3)", "v(xafe.wen)", "rise"),
    ("v(xafe.en3b)", "v(xafe.wen)", "fall"),
    ("v(xafe.rdy3)", "v(xafe.rdy)", "rise"),
    ("v(xafe.rdy3b)", "v(xafe.rdy)", "fall"),
]

OPPOSITE = {"rise": "fall", "fall": "rise"}

# V_WE settling band, and the span before PD rises that gives its final value.
# The two halves of that span must agree within DRIFT, or the final value is
# still moving and the error can't be taken against it.
BAND = 0.5e-3
FINAL = 4e-6
DRIFT = 0.05e-3

# Bench stimulus of the R_sw and Cf copies: 100 mV across the resistor, a
# 0.05 V/us ramp on the capacitor.
RSW_VOLTS = 0.1
CF_SLOPE = 0.05e6


def one_edge(time, value, level, edge, start, stop, what):
    """The single crossing of level in direction edge within [start, stop]."""
    found = waves.crossings(time, value, level, edge)
    found = found[(found >= start) & (found <= stop)]
    if found.size != 1:
        raise waves.MeasureError(
            f"{what}: {found.size} {edge} edges between {start * 1e6:.3f} and {stop * 1e6:.3f} us, not one")
    return float(found[0])


def level_at(time, value, at):
    index = np.searchsorted(time, at)
    if index >= time.size:
        raise waves.MeasureError(f"the record ends before {at * 1e6:.3f} us")
    return float(value[index])


def check_rail(value, supply, edge, what):
    """Raise unless value sits at the rail that an edge in this direction ends on."""
    if edge == "rise" and value < (1 - RAIL) * supply:
        raise waves.MeasureError(f"{what} is at {value:.3f} V, not within {RAIL:.0%} of {supply:.3f} V")
    if edge == "fall" and value > RAIL * supply:
        raise waves.MeasureError(f"{what} is at {value:.3f} V, not within {RAIL:.0%} of ground")


def power_down(record, vdd):
    """Times of PD falling and rising, and EN checked as its inverse."""
    time = waves.column(record, "time")
    pd = waves.column(record, "v(pd)")
    en = waves.column(record, "v(xafe.en)")
    level = vdd / 2
    if pd[0] < level:
        raise waves.MeasureError("PD is low at the start of the record")
    pd_fall = one_edge(time, pd, level, "fall", time[0], time[-1], "PD")
    pd_rise = one_edge(time, pd, level, "rise", pd_fall, time[-1], "PD after it falls")
    check_rail(level_at(time, en, 0.5 * (time[0] + pd_fall)), vdd, "fall", "EN before PD falls")
    check_rail(level_at(time, en, pd_fall + SETTLE), vdd, "rise", f"EN {SETTLE * 1e6:g} us after PD falls")
    check_rail(level_at(time, en, pd_rise + SETTLE), vdd, "fall", f"EN {SETTLE * 1e6:g} us after PD rises")
    return pd_fall, pd_rise


def timer(record, vdd, name, pd_fall, pd_rise):
    """Rising and falling time of one timer output, which rises once while PD is low and clears as PD rises."""
    time = waves.column(record, "time")
    value = waves.column(record, f"v(xafe.{name})")
    what = name.upper()
    level = vdd / 2
    check_rail(level_at(time, value, pd_fall), vdd, "fall", f"{what} when PD falls")
    rise = one_edge(time, value, level, "rise", time[0], pd_rise, what)
    check_rail(level_at(time, value, pd_rise), vdd, "rise", f"{what} when PD rises")
    fall = one_edge(time, value, level, "fall", rise, time[-1], f"{what} after it rises")
    check_rail(level_at(time, value, pd_rise + SETTLE), vdd, "fall", f"{what} {SETTLE * 1e6:g} us after PD rises")
    check_rail(value[-1], vdd, "fall", f"{what} at the end of the record")
    return rise, fall


def sequence(record, vdd):
    """PD falling and rising, the rising and falling times of WEN and RDY, and the start of WEN's edge."""
    pd_fall, pd_rise = power_down(record, vdd)
    wen_rise, wen_fall = timer(record, vdd, "wen", pd_fall, pd_rise)
    time = waves.column(record, "time")
    low = waves.crossings(time, waves.column(record, "v(xafe.wen)"), RAIL * vdd, "rise")
    low = low[(low > pd_fall) & (low <= wen_rise)]
    if low.size != 1:
        raise waves.MeasureError(f"WEN crosses {RAIL:.0%} of DVDD {low.size} times on its way up, not once")
    rdy_rise, rdy_fall = timer(record, vdd, "rdy", pd_fall, pd_rise)
    if rdy_rise <= wen_rise:
        raise waves.MeasureError(
            f"RDY rises at {rdy_rise * 1e6:.3f} us, not after WEN at {wen_rise * 1e6:.3f} us")
    return {"pd_fall": pd_fall, "pd_rise": pd_rise, "wen_start": float(low[0]), "wen_rise": wen_rise, "wen_fall": wen_fall,
            "rdy_rise": rdy_rise, "rdy_fall": rdy_fall}


def shifter_delays(record, vdd, avdd):
    """(output, input edge, delay in s) for every shifter output at each edge of its input.

    The delay runs from the input's DVDD / 2 crossing to the output's AVDD / 2
    crossing. It can be slightly negative where the input edge is slow, because
    the shifter trips before the input reaches half its swing.
    """
    time = waves.column(record, "time")
    delays = []
    for output, source, on_rise in OUTPUTS:
        drive = waves.column(record, source)
        value = waves.column(record, output)
        rises = waves.crossings(time, drive, vdd / 2, "rise")
        falls = waves.crossings(time, drive, vdd / 2, "fall")
        if rises.size != 1 or falls.size != 1:
            raise waves.MeasureError(f"{source} has {falls.size} falls and {rises.size} rises, not one of each")
        inputs = sorted([(float(rises[0]), "rise"), (float(falls[0]), "fall")])
        bounds = [time[0]] + [at for at, _ in inputs] + [time[-1]]
        for index, (at, input_edge) in enumerate(inputs):
            before, after = bounds[index], bounds[index + 2]
            edge = on_rise if input_edge == "rise" else OPPOSITE[on_rise]
            what = f"{output} on {source} {input_edge}"
            check_rail(level_at(time, value, 0.5 * (before + at)), avdd, OPPOSITE[edge], f"{what}, before")
            crossed = one_edge(time, value, avdd / 2, edge, before, after, what)
            settle = min(crossed + SETTLE, time[-1])
            check_rail(level_at(time, value, settle), avdd, edge, f"{what}, {SETTLE * 1e6:g} us after")
            delays.append((output, input_edge, crossed - at))
    return delays


def final_value(time, value, stop):
    """Mean of value over FINAL before stop, once its two halves agree within DRIFT."""
    start = stop - FINAL
    if start < time[0]:
        raise waves.MeasureError(f"the record starts after {start * 1e6:.3f} us, too late for a final value")
    middle = stop - FINAL / 2
    early = value[(time >= start) & (time < middle)]
    late = value[(time >= middle) & (time < stop)]
    if early.size < 10 or late.size < 10:
        raise waves.MeasureError("too few points to take the final value")
    drift = abs(float(np.mean(late) - np.mean(early)))
    if drift > DRIFT:
        raise waves.MeasureError(f"the final value still moves by {drift * 1e3:.3f} mV")
    return float(np.mean(value[(time >= start) & (time < stop)]))


def vwe_settling(record, start, wen, stop):
    """Error of V_WE at WEN, when it last entered the BAND, and its largest error after WEN.

    wen is the time at which WEN starts to rise, before op2 unparks. The
    settling time runs from start (PD falling) to the last entry into the band
    before wen, or, where V_WE is still outside it at wen, to the last entry
    before stop.
    """
    time = waves.column(record, "time")
    vwe = waves.column(record, "v(xafe.vwe)")
    final = final_value(time, vwe, stop)
    error = vwe - final
    at_wen = float(np.interp(wen, time, error))

    awake = (time >= start) & (time < stop)
    outside = awake & (np.abs(error) > BAND)
    if abs(at_wen) <= BAND:
        outside &= time < wen
    if not np.any(outside):
        raise waves.MeasureError("V_WE never lies outside its settling band after PD falls")
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= time.size:
        raise waves.MeasureError("V_WE leaves its settling band at the end of the record")
    settled = float(time[last + 1]) - start

    after = (time >= wen) & (time < stop)
    kick = float(np.max(np.abs(error[after])))
    return {"error": at_wen, "settled": settled, "kick": kick}


def switch_rc(record, start, stop):
    """R_sw Cf from the bench's copies of XRsw and XCf, averaged over [start, stop]."""
    time = waves.column(record, "time")
    span = (time >= start) & (time < stop)
    resistor = np.abs(np.mean(waves.column(record, "i(vrsw)")[span]))
    capacitor = np.abs(np.mean(waves.column(record, "i(vcfb)")[span]))
    if resistor <= 0 or capacitor <= 0:
        raise waves.MeasureError("the R_sw or Cf copy carries no current")
    return (RSW_VOLTS / resistor) * (capacitor / CF_SLOPE)


def measure(folder):
    vdd, avdd = waves.supply("vdd"), waves.supply("avdd")
    record = waves.read(os.path.join(folder, "shift_seq.txt"))
    times = sequence(record, vdd)
    delays = shifter_delays(record, vdd, avdd)
    for output, edge, delay in delays:
        print(f"{output} on input {edge}: {delay * 1e9:.2f} ns")

    pd_fall, pd_rise = times["pd_fall"], times["pd_rise"]
    t_we = times["wen_rise"] - pd_fall
    t_rdy = times["rdy_rise"] - pd_fall
    vwe = vwe_settling(record, pd_fall, times["wen_start"], pd_rise)
    rc_sw = switch_rc(record, pd_fall, pd_rise)
    clear = max(times["wen_fall"], times["rdy_fall"]) - pd_rise
    return {
        "t_we_us": t_we * 1e6,
        "t_gap_us": (t_rdy - t_we) * 1e6,
        "t_seq_us": t_rdy * 1e6,
        "rc_sw_us": rc_sw * 1e6,
        "rdy_margin_us": (t_rdy - 4 * t_we - 2 * rc_sw) * 1e6,
        "vwe_err_mv": abs(vwe["error"]) * 1e3,
        "vwe_settle_us": vwe["settled"] * 1e6,
        "we_margin_us": (t_we - vwe["settled"]) * 1e6,
        "vwe_kick_mv": vwe["kick"] * 1e3,
        "t_clear_ns": clear * 1e9,
        "t_shift_ns": max(delay for _, _, delay in delays) * 1e9,
    }


def main():
    return waves.run("shift_seq", measure)


if __name__ == "__main__":
    sys.exit(main())
