# SPDX-License-Identifier: Apache-2.0
"""Wake-up time from the ring edges, and the wake bench's own runs."""

import os
import sys

import numpy as np

from measure import spice, waves

RELEASE = 5e-6
BAND = 0.005

# The reference is the mean f_d over the last 40 us, taken only when its two
# halves agree within 0.05%: a tail with a 110 us time constant still drifts
# that much at 250 us.
REFERENCE_SPAN = 40e-6
DRIFT = 5e-4

# A run lasts at least three times its wake figure and 120 us after release.
LEAST_RUN = 120e-6
RUN_FACTOR = 3

# review windows for the WE current after WEN and after RDY
# The WE current carries the ring supply ripple (tens of nA at the ring
# frequencies), so its move at RDY is read on 2 us means.
KICK_SPAN = 2e-6
RDY_SPAN = 10e-6
RDY_MEAN = 2e-6

# V_WE is read just before WEN, and the state at RDY is the mean over the
# microsecond before it, both clear of the switching edges.
BEFORE_WEN = 0.1e-6
BEFORE_RDY = 1e-6

RS = 10e3

POLARITIES = {"pos": 1.2e-6, "neg": -1.2e-6}

# Each polarity starts once from a cell at rest with every electrode at 0 V
# (the bench's own .ic) and once from the operating point that power-down
# leaves, with PD high at time zero.
STARTS = ("rest", "pd")
REST_START = ".ic v(CE)=0 v(RE)=0 v(WE_CELL)=0 v(WE)=0"
TRAN = "tran 20n 180u uic"

# All four runs of a corner at once, so the bench takes the time of one run
RUNS_AT_ONCE = 4


def phase(edges, times):
    """Cycles of a ring at each time, linear between its rising edges."""
    return np.interp(times, edges, np.arange(edges.size, dtype=float))


def averaged_difference(edges_p, edges_n):
    """f_P - f_N over windows of two slow-ring periods, one window per slow-ring edge.

    Each value is placed at the end of its window, the time by which it is
    known. Only windows that both rings' edges cover are kept.
    """
    edges_p = np.asarray(edges_p, dtype=float)
    edges_n = np.asarray(edges_n, dtype=float)
    if edges_p.size < 3 or edges_n.size < 3:
        raise waves.MeasureError(f"{edges_p.size} and {edges_n.size} ring edges, too few to follow the wake")
    slow = edges_p if edges_p.size < edges_n.size else edges_n
    start, stop = slow[:-2], slow[2:]
    covered = (start >= max(edges_p[0], edges_n[0])) & (stop <= min(edges_p[-1], edges_n[-1]))
    start, stop = start[covered], stop[covered]
    if start.size == 0:
        raise waves.MeasureError("no window of two slow-ring periods holds both rings")
    cycles_p = phase(edges_p, stop) - phase(edges_p, start)
    cycles_n = phase(edges_n, stop) - phase(edges_n, start)
    return stop, (cycles_p - cycles_n) / (stop - start)


def reference(time, freq, stop):
    """Mean f_d over the last REFERENCE_SPAN, refused while its halves differ by more than DRIFT."""
    tail = time >= stop - REFERENCE_SPAN
    early = tail & (time < stop - REFERENCE_SPAN / 2)
    late = time >= stop - REFERENCE_SPAN / 2
    if np.count_nonzero(early) < 5 or np.count_nonzero(late) < 5:
        raise waves.MeasureError("fewer than 5 windows in a half of the reference span")
    settled = np.mean(freq[tail])
    if settled == 0:
        raise waves.MeasureError("differential frequency settles at zero; no band to judge")
    drift = (np.mean(freq[late]) - np.mean(freq[early])) / abs(settled)
    if abs(drift) > DRIFT:
        raise waves.MeasureError(f"the reference drifts {drift:.3%} between the halves of the last "
                                 f"{REFERENCE_SPAN * 1e6:.0f} us, more than {DRIFT:.2%}")
    return settled, tail


def wake_time(edges_p, edges_n, stop, release=RELEASE):
    """Last time, from release, that the two-period f_d lies outside 0.5% of its reference."""
    time, freq = averaged_difference(edges_p, edges_n)
    if time[-1] < stop - REFERENCE_SPAN / 4:
        raise waves.MeasureError("a ring stopped before the end of the run")
    if stop - release < LEAST_RUN:
        raise waves.MeasureError(f"the run lasts {(stop - release) * 1e6:.0f} us after release, "
                                 f"under {LEAST_RUN * 1e6:.0f} us")
    settled, tail = reference(time, freq, stop)
    outside = np.abs(freq - settled) > BAND * abs(settled)
    if np.any(outside & tail):
        raise waves.MeasureError("the differential frequency is still outside its band in the reference span")
    last = time[np.nonzero(outside)[0][-1]] if np.any(outside) else time[0]
    value = last - release
    if stop - release < RUN_FACTOR * value:
        raise waves.MeasureError(f"the run lasts {(stop - release) * 1e6:.0f} us after release, under "
                                 f"{RUN_FACTOR} times the wake of {value * 1e6:.1f} us")
    return value, settled


def rising(time, value, level, what):
    found = waves.crossings(time, value, level, "rise")
    found = found[found > RELEASE]
    if found.size != 1:
        raise waves.MeasureError(f"{what} rises {found.size} times after release, not once")
    return float(found[0])


def final(time, value, stop):
    return float(np.mean(value[time >= stop - REFERENCE_SPAN]))


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise waves.MeasureError(f"no samples between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def rdy_step(time, current, rdy):
    """Largest move of the 2 us mean of current within RDY_SPAN after rdy, against the mean before it."""
    before = window_mean(time, current, rdy - RDY_MEAN, rdy)
    ends = rdy + RDY_MEAN + np.linspace(0, RDY_SPAN - RDY_MEAN, 33)
    if ends[-1] > time[-1]:
        raise waves.MeasureError("the record ends within 10 us of RDY")
    return max(abs(window_mean(time, current, end - RDY_MEAN, end) - before) for end in ends)


def review(data, vdd):
    """State of the sequence at WEN and RDY against the end of the run."""
    time = waves.column(data, "time")
    stop = time[-1]
    wen = rising(time, waves.column(data, "v(xafe.wen)"), vdd / 2, "WEN")
    rdy = rising(time, waves.column(data, "v(xafe.rdy)"), vdd / 2, "RDY")
    vwe = waves.column(data, "v(xafe.vwe)")
    rs_current = (waves.column(data, "v(ce)") - waves.column(data, "v(re)")) / RS
    cf_voltage = waves.column(data, "v(ce)") - waves.column(data, "v(xafe.fb)")
    we_current = waves.column(data, "i(vam)")
    after = (time >= wen) & (time <= wen + KICK_SPAN)
    opened = (time >= rdy) & (time <= rdy + RDY_SPAN)
    return {
        "t_we_us": (wen - RELEASE) * 1e6,
        "t_rdy_us": (rdy - RELEASE) * 1e6,
        "vwe_err_mv": (np.interp(wen - BEFORE_WEN, time, vwe) - final(time, vwe, stop)) * 1e3,
        "rs_err_na": (window_mean(time, rs_current, rdy - BEFORE_RDY, rdy) - final(time, rs_current, stop)) * 1e9,
        "cf_err_mv": (window_mean(time, cf_voltage, rdy - BEFORE_RDY, rdy) - final(time, cf_voltage, stop)) * 1e3,
        "we_min_na": float(np.min(we_current[after])) * 1e9,
        "we_max_na": float(np.max(we_current[after])) * 1e9,
        "we_final_na": final(time, we_current, stop) * 1e9,
        "we_rdy_step_na": rdy_step(time, we_current, rdy) * 1e9,
    }


def measure_file(path, vdd, with_review=False):
    data = waves.read(path)
    time = waves.column(data, "time")
    edges_p = waves.crossings(time, waves.column(data, "v(ckp)"), vdd / 2, "rise")
    edges_n = waves.crossings(time, waves.column(data, "v(ckn)"), vdd / 2, "rise")
    value, settled = wake_time(edges_p, edges_n, time[-1])
    return value, settled, review(data, vdd) if with_review else None


def measure(folder, names, with_review=False):
    """wake_us, the worst of the runs named, and for the bench the worst of its review figures."""
    vdd = waves.supply("vdd")
    figures = {}
    for name in names:
        value, settled, state = measure_file(os.path.join(folder, name), vdd, with_review)
        print(f"{name[:-4]}: {value * 1e6:.2f} us to within 0.5% of {settled / 1e6:.4f} MHz "
              "(f_d over two slow-ring periods)")
        figures["wake_us"] = max(figures.get("wake_us", value * 1e6), value * 1e6)
        for start in STARTS:
            if name.startswith(f"wake_{start}_"):
                key = f"wake_{start}_us"
                figures[key] = max(figures.get(key, value * 1e6), value * 1e6)
        if state is None:
            continue
        print(f"{name[:-4]}: WEN at {state['t_we_us']:.2f} us, RDY at {state['t_rdy_us']:.2f} us; "
              f"V_WE {state['vwe_err_mv']:+.3f} mV off at WEN; at RDY the Rs current is "
              f"{state['rs_err_na']:+.1f} nA and Cf {state['cf_err_mv']:+.3f} mV off their final values; "
              f"WE current {state['we_min_na']:.0f} to {state['we_max_na']:.0f} nA in the first "
              f"{KICK_SPAN * 1e6:.0f} us after WEN (settles at {state['we_final_na']:.0f} nA); "
              f"its {RDY_MEAN * 1e6:.0f} us mean moves by up to {state['we_rdy_step_na']:.2f} nA in the "
              f"{RDY_SPAN * 1e6:.0f} us after RDY")
        for key in ("vwe_err_mv", "rs_err_na", "cf_err_mv", "we_rdy_step_na"):
            figures[key] = max(figures.get(key, 0.0), abs(state[key]))
        kick = max(abs(state["we_min_na"]), abs(state["we_max_na"]))
        figures["we_peak_na"] = max(figures.get("we_peak_na", 0.0), kick)
        figures["t_we_us"] = state["t_we_us"]
        figures["t_rdy_us"] = state["t_rdy_us"]
    return figures


def deck(template, header, netlist, root, start, polarity, current):
    """The bench deck for one start and polarity, on the run's models and netlist."""
    for line in (REST_START, TRAN):
        if line not in template:
            raise waves.MeasureError(f"bench/wake.sp no longer has the line '{line}'")
    text = template.replace(".include ip/afe.spice",
                            f".include {header}\n.include {netlist}\n{spice.afe_body(root)}")
    text = text.replace(".include bench/cell.inc", f".include {os.path.join(root, 'bench', 'cell.inc')}")
    text = text.replace(".param icell = 1.2u", f".param icell = {current:.4g}")
    text = text.replace("wrdata wake.txt", f"wrdata wake_{start}_{polarity}.txt")
    for part in (header, "wrdata wake_", ".param icell = "):
        if part not in text:
            raise waves.MeasureError(f"bench/wake.sp no longer has the line that '{part}' replaces")
    if start == "pd":
        text = text.replace(REST_START, "* start at the operating point of power-down")
        text = text.replace(TRAN, TRAN.removesuffix(" uic"))
    elif start != "rest":
        raise waves.MeasureError(f"no wake start named '{start}'")
    where = "from rest" if start == "rest" else "from power-down"
    return f"wake {where} at {current * 1e6:+.1f} uA\n" + text.split("\n", 1)[1]


def bench():
    """Command bench: each polarity its own ngspice run, then the figures of both."""
    environment = spice.command_environment("wake")
    if environment is None:
        return 1
    folder, header, netlist = environment
    root = os.getcwd()
    try:
        with open(os.path.join(root, "bench", "wake.sp")) as handle:
            template = handle.read()
        spice.write_spiceinit(folder)
        jobs = []
        for start in STARTS:
            for polarity, current in POLARITIES.items():
                name = f"wake_{start}_{polarity}"
                with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
                    handle.write(deck(template, header, netlist, root, start, polarity, current))
                jobs.append(spice.Job(name, folder))
        spice.run_jobs(jobs, print, RUNS_AT_ONCE)
        figures = measure(folder, [f"{job.name}.txt" for job in jobs], with_review=True)
        figures["cpu_s"] = max(job.cpu for job in jobs)
    except (waves.MeasureError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        waves.report(name, value)
    return 0


def main(names=()):
    """The record runs named, measured from $SIGNOFF_DIR, or else the bench itself."""
    if names:
        return waves.run("wake", lambda folder: measure(folder, list(names)))
    return bench()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
