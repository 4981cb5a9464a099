# SPDX-License-Identifier: Apache-2.0
"""Wake timer, V_WE settling, level shifter delays and PD pulses from the shift_seq bench."""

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

# After a PD pulse that cleared the timers, WEN and RDY must take at least the
# wake's own times, less this share, to rise again. A timer left holding 7 mV
# of its 1.8 V brings its output about 1% early.
EARLY = 0.01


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
    """Times of the wake's PD fall, of each PD pulse after it, and of the last PD rise, with EN checked.

    Every PD rise but the last starts a pulse, which ends at the next fall.
    """
    time = waves.column(record, "time")
    pd = waves.column(record, "v(pd)")
    en = waves.column(record, "v(xafe.en)")
    level = vdd / 2
    if pd[0] < level:
        raise waves.MeasureError("PD is low at the start of the record")
    falls = waves.crossings(time, pd, level, "fall")
    rises = waves.crossings(time, pd, level, "rise")
    if falls.size == 0 or rises.size != falls.size:
        raise waves.MeasureError(f"PD falls {falls.size} times and rises {rises.size} times")
    edges = np.column_stack((falls, rises)).ravel()
    if np.any(np.diff(edges) <= 0):
        raise waves.MeasureError("PD's falls and rises do not alternate")
    pd_fall, pd_rise = float(falls[0]), float(rises[-1])
    pulses = [(float(start), float(end)) for start, end in zip(rises[:-1], falls[1:])]
    stop = pulses[0][0] if pulses else pd_rise
    check_rail(level_at(time, en, 0.5 * (time[0] + pd_fall)), vdd, "fall", "EN before PD falls")
    check_rail(level_at(time, en, min(pd_fall + SETTLE, stop)), vdd, "rise", f"EN {SETTLE * 1e6:g} us after PD falls")
    check_rail(level_at(time, en, pd_rise + SETTLE), vdd, "fall", f"EN {SETTLE * 1e6:g} us after PD rises")
    return pd_fall, pulses, pd_rise


def timer(record, vdd, name, pd_fall, awake, pd_rise):
    """Rising time of one timer output in the wake, which ends at awake, and its falling time after PD rises."""
    time = waves.column(record, "time")
    value = waves.column(record, f"v(xafe.{name})")
    what = name.upper()
    level = vdd / 2
    check_rail(level_at(time, value, pd_fall), vdd, "fall", f"{what} when PD falls")
    rise = one_edge(time, value, level, "rise", time[0], awake, what)
    check_rail(level_at(time, value, awake), vdd, "rise", f"{what} at the end of the wake")
    check_rail(level_at(time, value, pd_rise), vdd, "rise", f"{what} when PD rises")
    fall = one_edge(time, value, level, "fall", pd_rise, time[-1], f"{what} after PD rises")
    check_rail(level_at(time, value, pd_rise + SETTLE), vdd, "fall", f"{what} {SETTLE * 1e6:g} us after PD rises")
    check_rail(value[-1], vdd, "fall", f"{what} at the end of the record")
    return rise, fall


def sequence(record, vdd):
    """PD's edges, the rising and falling times of WEN and RDY, and the start of WEN's edge.

    The wake runs from PD falling to the first pulse, or to PD rising where
    there is no pulse.
    """
    pd_fall, pulses, pd_rise = power_down(record, vdd)
    awake = pulses[0][0] if pulses else pd_rise
    wen_rise, wen_fall = timer(record, vdd, "wen", pd_fall, awake, pd_rise)
    time = waves.column(record, "time")
    low = waves.crossings(time, waves.column(record, "v(xafe.wen)"), RAIL * vdd, "rise")
    low = low[(low > pd_fall) & (low <= wen_rise)]
    if low.size != 1:
        raise waves.MeasureError(f"WEN crosses {RAIL:.0%} of DVDD {low.size} times on its way up, not once")
    rdy_rise, rdy_fall = timer(record, vdd, "rdy", pd_fall, awake, pd_rise)
    if rdy_rise <= wen_rise:
        raise waves.MeasureError(
            f"RDY rises at {rdy_rise * 1e6:.3f} us, not after WEN at {wen_rise * 1e6:.3f} us")
    return {"pd_fall": pd_fall, "pd_rise": pd_rise, "awake": awake, "pulses": pulses,
            "wen_start": float(low[0]), "wen_rise": wen_rise, "wen_fall": wen_fall,
            "rdy_rise": rdy_rise, "rdy_fall": rdy_fall}


def edge_spans(record, times):
    """The wake, and the final power-down from SETTLE before PD rises, leaving out the pulses."""
    time = waves.column(record, "time")
    return [(float(time[0]), times["awake"]), (times["pd_rise"] - SETTLE, float(time[-1]))]


def shifter_delays(record, vdd, avdd, spans):
    """(output, input edge, delay in s) for every shifter output at each edge of its input.

    Each span in spans must hold exactly one edge of every input, as the wake
    and the final power-down do. The delay runs from the input's DVDD / 2
    crossing to the output's AVDD / 2 crossing. It can be slightly negative
    where the input edge is slow, because the shifter trips before the input
    reaches half its swing.
    """
    time = waves.column(record, "time")
    delays = []
    for output, source, on_rise in OUTPUTS:
        drive = waves.column(record, source)
        value = waves.column(record, output)
        rises = waves.crossings(time, drive, vdd / 2, "rise")
        falls = waves.crossings(time, drive, vdd / 2, "fall")
        for before, after in spans:
            inputs = [(float(at), "rise") for at in rises if before <= at < after]
            inputs += [(float(at), "fall") for at in falls if before <= at < after]
            if len(inputs) != 1:
                raise waves.MeasureError(f"{source} has {len(inputs)} edges between {before * 1e6:.3f} and "
                                         f"{after * 1e6:.3f} us, not one")
            at, input_edge = inputs[0]
            edge = on_rise if input_edge == "rise" else OPPOSITE[on_rise]
            what = f"{output} on {source} {input_edge}"
            check_rail(level_at(time, value, 0.5 * (before + at)), avdd, OPPOSITE[edge], f"{what}, before")
            crossed = one_edge(time, value, avdd / 2, edge, before, after, what)
            settle = min(crossed + SETTLE, after)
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


def state(value, supply, span):
    """fell, held or dipped: where value went in span, from the high rail it starts on."""
    if np.min(value[span]) <= RAIL * supply:
        return "fell"
    if np.min(value[span]) >= (1 - RAIL) * supply:
        return "held"
    return "dipped"


def again(time, value, level, start, end, stop, what):
    """Time from end (PD falling) to the one rise of value after its lowest point in [start, stop).

    None where value never went below level.
    """
    span = (time >= start) & (time < stop)
    if np.min(value[span]) >= level:
        return None
    lowest = time[span][np.argmin(value[span])]
    rise = one_edge(time, value, level, "rise", lowest, stop, what)
    return rise - end


def pulse_effects(record, vdd, avdd, times):
    """For each PD pulse: its width, whether PD3 switched, what WEN and RDY did, and when they rose again.

    A pulse's span runs from its start to the next pulse, or to the last PD
    rise, and WEN and RDY must be high again at its end.
    """
    time = waves.column(record, "time")
    pd3 = waves.column(record, "v(xafe.pd3)")
    wen = waves.column(record, "v(xafe.wen)")
    rdy = waves.column(record, "v(xafe.rdy)")
    vwe = waves.column(record, "v(xafe.vwe)")
    pulses = times["pulses"]
    if not pulses:
        raise waves.MeasureError("no PD pulse between the wake and the last PD rise")
    results = []
    for index, (start, end) in enumerate(pulses):
        stop = pulses[index + 1][0] if index + 1 < len(pulses) else times["pd_rise"]
        what = f"pulse {index + 1} at {start * 1e6:.3f} us"
        check_rail(level_at(time, wen, start), vdd, "rise", f"WEN at the start of {what}")
        check_rail(level_at(time, rdy, start), vdd, "rise", f"RDY at the start of {what}")
        span = (time >= start) & (time < stop)
        near = span & (time <= end + SETTLE)
        effect = {"start": start, "width": end - start,
                  "pd3": bool(np.max(pd3[near]) > RAIL * avdd),
                  "wen": state(wen, vdd, span), "rdy": state(rdy, vdd, span),
                  "wen_again": again(time, wen, vdd / 2, start, end, stop, f"WEN after {what}"),
                  "rdy_again": again(time, rdy, vdd / 2, start, end, stop, f"RDY after {what}"),
                  "vwe_error": None}

        # V_WE against its final value as WEN leaves the ground rail again
        if effect["wen"] == "fell":
            low = again(time, wen, RAIL * vdd, start, end, stop, f"WEN after {what}")
            final = final_value(time, vwe, stop)
            effect["vwe_error"] = float(np.interp(end + low, time, vwe)) - final

        check_rail(level_at(time, wen, stop - SETTLE), vdd, "rise", f"WEN at the end of {what}")
        check_rail(level_at(time, rdy, stop - SETTLE), vdd, "rise", f"RDY at the end of {what}")
        results.append(effect)
    return results


def judge(effect, t_we, t_seq):
    """undisturbed, cleared (both timers ran again from empty), uncleared, or short (back too soon)."""
    if not effect["pd3"] and effect["wen"] == "held" and effect["rdy"] == "held":
        return "undisturbed"
    if effect["wen"] != "fell" or effect["rdy"] != "fell":
        return "uncleared"
    if effect["wen_again"] < (1 - EARLY) * t_we or effect["rdy_again"] < (1 - EARLY) * t_seq:
        return "short"
    return "cleared"


def describe(effect, verdict):
    parts = [f"PD pulse of {effect['width'] * 1e9:.1f} ns at {effect['start'] * 1e6:.3f} us",
             "PD3 switched" if effect["pd3"] else "PD3 held"]
    for name in ("wen", "rdy"):
        back = effect[f"{name}_again"]
        rose = f", up again {back * 1e6:.3f} us after the pulse" if back is not None else ""
        parts.append(f"{name.upper()} {effect[name]}{rose}")
    if effect["vwe_error"] is not None:
        parts.append(f"V_WE {effect['vwe_error'] * 1e3:+.3f} mV from its final value as WEN starts up")
    return ", ".join(parts) + f": {verdict}"


def measure(folder):
    vdd, avdd = waves.supply("vdd"), waves.supply("avdd")
    record = waves.read(os.path.join(folder, "shift_seq.txt"))
    times = sequence(record, vdd)
    pd_fall, pd_rise = times["pd_fall"], times["pd_rise"]
    delays = shifter_delays(record, vdd, avdd, edge_spans(record, times))
    for output, edge, delay in delays:
        print(f"{output} on input {edge}: {delay * 1e9:.2f} ns")

    t_we = times["wen_rise"] - pd_fall
    t_rdy = times["rdy_rise"] - pd_fall
    vwe = vwe_settling(record, pd_fall, times["wen_start"], times["awake"])
    rc_sw = switch_rc(record, pd_fall, times["awake"])
    clear = max(times["wen_fall"], times["rdy_fall"]) - pd_rise

    verdicts = []
    for effect in pulse_effects(record, vdd, avdd, times):
        verdicts.append(judge(effect, t_we, t_rdy))
        print(describe(effect, verdicts[-1]))
    return {
        "t_we_us": t_we * 1e6,
        "t_gap_us": (t_rdy - t_we) * 1e6,
        "t_seq_us": t_rdy * 1e6,
        "rc_sw_us": rc_sw * 1e6,
        "vwe_err_mv": abs(vwe["error"]) * 1e3,
        "vwe_settle_us": vwe["settled"] * 1e6,
        "we_margin_us": (t_we - vwe["settled"]) * 1e6,
        "vwe_kick_mv": vwe["kick"] * 1e3,
        "t_clear_ns": clear * 1e9,
        "t_shift_ns": max(delay for _, _, delay in delays) * 1e9,
        "glitch_breaks": verdicts.count("uncleared"),
        "glitch_short": verdicts.count("short"),
    }


def main():
    return waves.run("shift_seq", measure)


if __name__ == "__main__":
    sys.exit(main())
