# SPDX-License-Identifier: Apache-2.0
"""Command bench of the model: its simulations at the run's corner, the fits and the model's figures."""

import json
import os
import re
import sys

import numpy as np

from measure import rings, spice, waves
from measure.spice import Job, run_jobs, simulation_error
from model import decks, figures
from model.channel import Channel, ModelError, choose_order, fit_ring, residuals


# Mismatch samples of the offset. signoff's own samples use seeds 1 to 8.
OFFSET_SEEDS = [1, 2, 3]

# The ring filters start from the rings' DC balance point, so the first
# periods are off by several percent. From 3 us on, the slow ring at the end
# points still drifts by up to 0.5% at ff and 0.2% at tt, so its mean over the
# record is within about 0.25% (2 kHz, or 0.04% of the differential frequency
# there), and the fast ring is within 0.1%.
SETTLE = 3e-6

# Settled periods counted on each ring. The slow ring at the end points runs
# at 0.8 to 1.1 MHz over the corners, where 5 periods with a scatter under
# 0.02% rms give its mean to well under 0.01%.
LEAST_PERIODS = 5

# Simulated time of each point: SETTLE, then 6 periods of the slow ring at ff
# (0.8 MHz at the end points), so that 5 whole periods lie between edges
# whatever the ring's phase at SETTLE.
SWEEP_STOPS = [11e-6, 7.5e-6, 6.5e-6, 5.5e-6, 5e-6, 5.5e-6, 6.5e-6, 7.5e-6, 11e-6]
AGREE_STOPS = [8.5e-6, 8.5e-6]
OFFSET_STOP = 5e-6

# A fit is taken at the lowest order whose residuals lie within the frequency
# error left by SETTLE, 0.05% of the ring's range.
FIT_TOLERANCE = 5e-4

# Band of the noise estimate: the records' lowest bin to FS / 2.
NOISE_BAND = (0.25, 500.0)

NOISE_SEED = 20261223

def mismatch_header(header, seed):
    """The run's header with mismatch switched on and the given seed."""
    with open(header) as handle:
        text = handle.read()
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0", text, re.MULTILINE | re.IGNORECASE):
        raise ModelError(f"{header} has no '.param MC_MM_SWITCH=0' to switch")
    text = re.sub(r"^\.param\s+MC_MM_SWITCH\s*=\s*0", ".param MC_MM_SWITCH=1", text,
                  flags=re.MULTILINE | re.IGNORECASE)
    text = re.sub(r"^\.option\s+seed\s*=.*$", "", text, flags=re.MULTILINE | re.IGNORECASE)
    return text + f".option seed={seed}\n"


# Waveform readers

def ring_frequency(time, clock, path):
    edges = rings.rising_edges(time, clock)
    late = edges[edges >= SETTLE]
    try:
        kept = rings.settled(late, LEAST_PERIODS)
    except waves.MeasureError as error:
        raise waves.MeasureError(f"{path}: {error}") from None
    return rings.frequency(kept), kept.size - 1


def pair_point(path):
    """(I_cell in A, f_P, f_N, periods of P, periods of N) of one transient file."""
    data = waves.read(path)
    current = float(np.mean(waves.column(data, "icell")))
    time_axis = waves.column(data, "time")
    high, count_p = ring_frequency(time_axis, waves.column(data, "v(ckp)"), path)
    low, count_n = ring_frequency(time_axis, waves.column(data, "v(ckn)"), path)
    return current, high, low, count_p, count_n


def read_ac(path, name):
    """Complex vector of an .ac wrdata file, whose columns are real and imaginary parts in turn."""
    if not os.path.isfile(path):
        raise waves.MeasureError(f"no file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            rows = np.array([[float(x) for x in line.split()] for line in handle if line.strip()])
        except ValueError as error:
            raise waves.MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or rows.shape[0] < 2:
        raise waves.MeasureError(f"{path}: columns do not match its header")
    if not np.all(np.isfinite(rows)):
        raise waves.MeasureError(f"{path}: values that are not finite")
    columns = [n for n, label in enumerate(header) if label.lower() == name.lower()]
    if len(columns) != 2:
        raise waves.MeasureError(f"{path}: no complex vector {name}")
    return rows[:, 0], rows[:, columns[0]] + 1j * rows[:, columns[1]]


def read_op(path):
    """name -> value of an ngspice 'print' of an operating point."""
    if not os.path.isfile(path):
        raise waves.MeasureError(f"no file {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
            if match:
                values[match[1].lower()] = float(match[2])
    if not values:
        raise waves.MeasureError(f"{path}: no values")
    return values


# Noise

DEVICE_GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "corl"}


def device_totals(path):
    """(frequency, total output noise, name -> density) from a noise plot written by wrdata all.

    Densities are in V/sqrt(Hz). Only each device's total is kept, not its
    generators (1/f, channel, gate and so on).
    """
    data = read_noise_file(path)
    frequency = data.pop("frequency")
    total = data.pop("onoise_spectrum")
    data.pop("inoise_spectrum", None)
    devices = {}
    for name, value in data.items():
        if name.startswith("onoise.m."):
            if name.split(".")[-1] in DEVICE_GENERATORS:
                continue
        elif name.startswith("onoise_r"):
            if name.endswith("_thermal") or name.endswith("_1overf"):
                continue
        else:
            continue
        devices[name] = value
    if not devices:
        raise waves.MeasureError(f"{path}: no device contributions")
    return frequency, total, devices


def read_noise_file(path):
    """A noise plot written by wrdata all; device columns may be nan, the total may not."""
    result = waves.read(path, finite=False)
    if "onoise_spectrum" not in result or "frequency" not in result:
        raise waves.MeasureError(f"{path}: no onoise_spectrum")
    if not np.all(np.isfinite(result["onoise_spectrum"])):
        raise waves.MeasureError(f"{path}: total noise that is not finite")
    return result


def band_mean(frequency, density, band):
    """Mean of a power density over band, integrated on the log grid of the analysis."""
    low, high = band
    grid = np.logspace(np.log10(low), np.log10(high), 400)
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise waves.MeasureError("the noise analysis does not cover the band")
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return np.trapezoid(values, grid) / (high - low)


def noise_estimate(folder, slopes, log):
    """Frequency noise density of each ring (Hz^2/Hz), an estimate from .noise at the ring inputs.

    The output noise at IP (IN) is made a ring current noise by the impedance
    at that node, then a cell-current noise by the share of the cell current
    that reaches the node (the steer's k, from the same .ac), and a frequency
    noise by the ring's slope df/dI at the operating point.
    """
    result = {}
    for ring, node in (("p", "ip"), ("n", "in")):
        frequency, total, devices = device_totals(os.path.join(folder, f"noise_{node}.txt"))
        ac_frequency, impedance = read_ac(os.path.join(folder, f"ac_{node}.txt"), f"v(xafe.{node})")
        _, transfer = read_ac(os.path.join(folder, "ac_cell.txt"), f"v(xafe.{node})")
        _, cell = read_ac(os.path.join(folder, "ac_cell.txt"), "i(vam)")
        if not np.allclose(ac_frequency, frequency, rtol=1e-6):
            raise waves.MeasureError("the .ac and .noise analyses have different frequencies")

        # Fully-on switches (the level shifters' output NMOS) read a negative
        # thermal noise in the kit's g5v0d10v5 model, which ngspice gives as
        # nan. They carry no current, so they are left out of the sum.
        dropped = sorted(name for name, value in devices.items() if not np.all(np.isfinite(value)))
        kept = {name: value for name, value in devices.items() if name not in dropped}
        summed = np.sqrt(sum(value ** 2 for value in kept.values()))
        mismatch = np.max(np.abs(summed / total - 1))
        log(f"noise at {node.upper()}: {len(kept)} devices kept, left out as not finite: "
            f"{', '.join(dropped) or 'none'}; their sum against ngspice's total differs by {mismatch:.2%} at most")
        if mismatch > 0.01:
            raise waves.MeasureError(f"noise at {node}: the device contributions do not add up to the total")

        at = int(np.argmin(np.abs(frequency - 100.0)))
        poly = {name: value[at] for name, value in kept.items() if name.startswith("onoise_r.") and ".rbody" in name}
        if not poly or max(poly.values()) <= 0:
            raise waves.MeasureError(f"noise at {node}: the poly resistors make no noise")
        log(f"noise at {node.upper()} near 100 Hz: total {total[at]:.3g} V/rtHz, "
            f"{len(poly)} poly resistor bodies up to {max(poly.values()):.3g} V/rtHz")
        for name, value in sorted(kept.items(), key=lambda item: -item[1][at])[:6]:
            log(f"  {name}: {value[at]:.3g} V/rtHz")

        ring_current = total / np.abs(impedance)
        share = np.abs(transfer / cell) / np.abs(impedance)
        cell_current = ring_current / share
        density = band_mean(frequency, cell_current ** 2, NOISE_BAND)
        result[ring] = {
            "impedance_ohm_low_frequency": float(np.abs(impedance[0])),
            "k": float(share[0]),
            "cell_current_density_a2_per_hz": float(density),
            "frequency_density_hz2_per_hz": float(slopes[ring] ** 2 * density),
        }
        log(f"ring {ring.upper()}: |Z| {np.abs(impedance[0]) / 1e3:.1f} kohm at {frequency[0]:g} Hz, k {share[0]:.4f}, "
            f"cell-referred noise {np.sqrt(density) * 1e12:.2f} pA/rtHz (mean over {NOISE_BAND[0]:g} to "
            f"{NOISE_BAND[1]:g} Hz), slope {slopes[ring] * 1e-12:.4g} MHz/uA")
    return result


# Figures

def sine_record(channel):
    codes = channel.codes(figures.sine, figures.SINE_SAMPLES, figures.SAMPLE_RATE)
    return codes


def scan_record(channel, peak):
    period = figures.scan_period()
    samples = int(round(period * figures.SAMPLE_RATE))
    codes = channel.codes(lambda t: figures.scan_current(t, peak), samples, figures.SAMPLE_RATE)
    middle = (np.arange(samples) + 0.5) / figures.SAMPLE_RATE
    return middle, channel.to_current(codes, figures.SAMPLE_RATE)


def peak_error(channel, folder=None, log=print):
    """(|error| in mV, potential and height of the oxidation peak, and of the reduction peak) on the model."""
    middle, with_peak = scan_record(channel, True)
    _, without = scan_record(Channel(channel.fit_p, channel.fit_n, channel.offset,
                                     channel.noise_p, channel.noise_n, channel.seed + 1), False)
    signal = with_peak - without
    potential = figures.scan_potential(middle)
    direction = figures.scan_direction(middle)
    forward = direction > 0
    located, height = figures.find_peak(potential[forward], signal[forward], 1)
    returned, depth = figures.find_peak(potential[~forward], signal[~forward], -1)
    log(f"oxidation peak at {located * 1e3:.2f} mV, {height * 1e9:.1f} nA; "
        f"reduction peak at {returned * 1e3:.2f} mV, {depth * 1e9:.1f} nA")
    if folder is not None:
        rows = np.column_stack([potential, with_peak * 1e9, signal * 1e9, direction])
        np.savetxt(os.path.join(folder, "cv.csv"), rows, delimiter=",", fmt=["%.6f", "%.4f", "%.4f", "%d"],
                   header="v_cell_v,current_na,subtracted_na,sweep", comments="")
    return abs(located - figures.PEAK_POTENTIAL) * 1e3, located, height, returned, depth


def model_figures(parameters, folder, log):
    channel = Channel.from_parameters(parameters, seed=NOISE_SEED)

    codes = sine_record(channel)
    sndr = figures.sndr_db(codes)
    full_scale = channel.gain() * 1.2e-6 / figures.SAMPLE_RATE
    frequency, power = figures.spectrum_dbfs(codes, full_scale)
    np.savetxt(os.path.join(folder, "spectrum.csv"), np.column_stack([frequency, power]), delimiter=",",
               fmt=["%.4f", "%.3f"], header="frequency_hz,power_dbfs", comments="")
    quiet = figures.sndr_db(Channel.from_parameters(parameters, seed=NOISE_SEED, noise=False).codes(
        figures.sine, figures.SINE_SAMPLES, figures.SAMPLE_RATE))
    log(f"SNDR {sndr:.2f} dB ({quiet:.2f} dB without the noise estimate); codes {codes.min()} to {codes.max()}")

    error, located, height, returned, depth = peak_error(channel, folder, log)
    return {"sndr_db": sndr, "sndr_quiet_db": quiet, "peak_err_mv": error,
            "peak": {"oxidation_v": located, "oxidation_a": height, "reduction_v": returned, "reduction_a": -depth}}


def fit_rings(points, log):
    current = np.array([p[0] for p in points])
    rings_fit = {}
    for index, ring in ((1, "p"), (2, "n")):
        frequency = np.array([p[index] for p in points])
        tolerance = FIT_TOLERANCE * (frequency.max() - frequency.min())
        order = choose_order(current, frequency, tolerance)
        coefficients = fit_ring(current, frequency, order)
        left = residuals(current, frequency, coefficients)
        for lower in range(1, order + 1):
            worst = np.max(np.abs(residuals(current, frequency, fit_ring(current, frequency, lower))))
            log(f"ring {ring.upper()} order {lower}: largest residual {worst * 1e-3:.2f} kHz")
        log(f"ring {ring.upper()}: order {order} (residuals within {tolerance * 1e-3:.2f} kHz)")
        rings_fit[ring] = {"order": order, "coefficients": coefficients.tolist(),
                           "current_unit": "uA", "residuals_hz": left.tolist(),
                           "frequencies_hz": frequency.tolist()}
    return current, rings_fit


def check_operating_point(name, values, log):
    """The settled channel: RDY high, its hold carrying no current, and WE at V_WE."""
    error = values["v(we)"] - values["v(xafe.vwe)"]
    log(f"{name} operating point: I_cell {values['i(vam)'] * 1e9:.2f} nA, RDY {values['v(xafe.rdy)']:.3f} V, "
        f"hold current {values['i(vhold)'] * 1e9:.4f} nA, V_WE - VWE {error * 1e3:.3f} mV")
    if abs(values["i(vhold)"]) > 1e-9 or abs(error) > 0.01:
        raise ModelError(f"the {name} run's operating point is not the settled channel")


def measure(folder, log):
    points = []
    for number in range(len(decks.SWEEP_CURRENTS)):
        path = os.path.join(folder, f"sweep{number}.txt")
        point = pair_point(path)
        points.append(point)
        log(f"sweep {number}: I_cell {point[0] * 1e9:.2f} nA, f_P {point[1] * 1e-6:.5f} MHz "
            f"({point[3]} periods), f_N {point[2] * 1e-6:.5f} MHz ({point[4]} periods)")
    current, rings_fit = fit_rings(points, log)
    if np.any(np.diff(current) <= 0):
        raise ModelError("the sweep's measured currents do not rise with the injected ones")

    sweep_op = read_op(os.path.join(folder, "op.txt"))
    check_operating_point("sweep", sweep_op, log)

    nominal = Channel(rings_fit["p"]["coefficients"], rings_fit["n"]["coefficients"])
    slope = (nominal.difference(0.05e-6) - nominal.difference(-0.05e-6)) / 0.1e-6

    offsets = {}
    for seed in OFFSET_SEEDS:
        current_zero, high, low, _, _ = pair_point(os.path.join(folder, f"offset{seed}_0.txt"))
        offsets[seed] = (high - low) / slope - current_zero
        log(f"mismatch seed {seed}: I_cell {current_zero * 1e9:.2f} nA, f_P {high * 1e-6:.5f} MHz, "
            f"f_N {low * 1e-6:.5f} MHz, offset {offsets[seed] * 1e9:.2f} nA")
    nominal_offset = nominal.difference(0.0) / slope
    log(f"nominal offset {nominal_offset * 1e9:.3f} nA (the sweep's own, inside its fits)")

    noise_op = read_op(os.path.join(folder, "noise_op.txt"))
    check_operating_point("noise", noise_op, log)
    ring_slopes = {
        "p": float(np.polyval(np.polyder(rings_fit["p"]["coefficients"]), noise_op["i(vam)"] * 1e6) * 1e6),
        "n": float(np.polyval(np.polyder(rings_fit["n"]["coefficients"]), noise_op["i(vam)"] * 1e6) * 1e6),
    }
    noise = noise_estimate(folder, ring_slopes, log)

    transistor = []
    modelled = []
    agree_points = []
    for number, target in enumerate(decks.AGREE_CURRENTS):
        path = os.path.join(folder, f"agree{number}.txt")
        measured, high, low, count_p, count_n = pair_point(path)
        if abs(measured - target) > 0.05e-6:
            raise ModelError(f"{path}: the cell current is {measured * 1e9:.1f} nA, not near {target * 1e9:.0f} nA")
        transistor.append(high - low)
        modelled.append(float(nominal.difference(measured)))
        agree_points.append({"current_a": measured, "f_p_hz": high, "f_n_hz": low,
                             "model_difference_hz": modelled[-1]})
        log(f"agreement at {measured * 1e9:.2f} nA: transistors f_P {high * 1e-6:.5f} MHz ({count_p} periods), "
            f"f_N {low * 1e-6:.5f} MHz ({count_n} periods), difference {(high - low) * 1e-6:.5f} MHz; "
            f"model {modelled[-1] * 1e-6:.5f} MHz")
    agree = figures.agreement_pct(transistor, modelled)

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "rings": rings_fit,
        "sweep_currents_a": current.tolist(),
        "slope_hz_per_a": slope,
        "offset": {"nominal_a": nominal_offset, "seeds": OFFSET_SEEDS,
                   "samples_a": [offsets[seed] for seed in OFFSET_SEEDS]},
        "noise": {
            "estimate": "from .noise at the ring inputs; ngspice has no periodic noise analysis, so the rings' own "
                        "phase noise is not in it",
            "band_hz": list(NOISE_BAND),
            "operating_current_a": noise_op["i(vam)"],
            "frequency_density_hz2_per_hz": {ring: noise[ring]["frequency_density_hz2_per_hz"] for ring in noise},
            "rings": noise,
        },
        "agreement": agree_points,
    }
    return parameters, agree


def offset_sigma(parameters):
    return float(np.std(parameters["offset"]["samples_a"], ddof=1))


def noise_rms_na(parameters):
    """Cell-referred noise current over the band, an estimate, in nA rms (both rings, uncorrelated)."""
    rings_noise = parameters["noise"]["rings"]
    low, high = parameters["noise"]["band_hz"]
    density = sum(rings_noise[ring]["cell_current_density_a2_per_hz"] for ring in rings_noise)
    return float(np.sqrt(density * (high - low)) * 1e9)


def main():
    environment = spice.command_environment("model")
    if environment is None:
        return 1
    folder, header, netlist = environment
    root = os.getcwd()
    log_file = open(os.path.join(folder, "model.log"), "w")

    def log(text):
        log_file.write(text + "\n")
        log_file.flush()

    try:
        spice.write_spiceinit(folder)

        def write(name, text):
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)

        write("sweep.sp", decks.sweep(header, netlist, root, decks.SWEEP_CURRENTS, SWEEP_STOPS))
        write("agree.sp", decks.agree(header, netlist, root, decks.AGREE_CURRENTS, AGREE_STOPS))
        write("noise.sp", decks.noise(header, netlist, root, decks.NOISE_CURRENT))
        jobs = [Job("sweep", folder), Job("agree", folder)]
        for seed in OFFSET_SEEDS:
            write(f"header_seed{seed}.spice", mismatch_header(header, seed))
            write(f"offset{seed}.sp", decks.offset(os.path.join(folder, f"header_seed{seed}.spice"), netlist, root,
                                                    OFFSET_STOP, f"offset{seed}_"))
            jobs.append(Job(f"offset{seed}", folder))
        jobs.append(Job("noise", folder))
        run_jobs(jobs, log)
        cpu = sum(job.cpu for job in jobs)
        log(f"ngspice CPU time {cpu:.1f} s over {len(jobs)} runs")

        parameters, agree = measure(folder, log)
        result = model_figures(parameters, folder, log)
        parameters["figures"] = {"agree_pct": agree, **result}
        parameters["cpu_s"] = cpu
        with open(os.path.join(folder, "model.json"), "w") as handle:
            json.dump(parameters, handle, indent=1)

        waves.report("agree_pct", agree)
        waves.report("sndr_db", result["sndr_db"])
        waves.report("peak_err_mv", result["peak_err_mv"])
        waves.report("offset_na", parameters["offset"]["nominal_a"] * 1e9)
        waves.report("offset_sigma_na", offset_sigma(parameters) * 1e9)
        waves.report("noise_estimate_na", noise_rms_na(parameters))
        waves.report("cpu_s", cpu)
    except (ModelError, waves.MeasureError, OSError, KeyError, ValueError) as error:
        log(f"error: {error}")
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        log_file.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
