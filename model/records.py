# SPDX-License-Identifier: Apache-2.0
"""Records too long for CI, on the model of one model bench run (its model.json).

    python3 -m model.records RUN/model.json OUTPUT_FOLDER

Writes linearity.csv, long_spectrum.csv and cv_scan.csv and prints the figures
of each record.
"""

import json
import os
import sys

import numpy as np

from model import figures
from model.channel import Channel, ModelError

LINEARITY_POINTS = 1000
LINEARITY_SAMPLES = 64

# 10 Hz at 1 kHz: 64000 samples hold exactly 640 cycles
LONG_SAMPLES = 64000

SEED = 7


def linearity(parameters, folder):
    """End-point INL of the mean code at 1000 currents over +-1.2 uA, in % of the span."""
    currents = np.linspace(-1.2e-6, 1.2e-6, LINEARITY_POINTS)
    means = np.empty(currents.size)
    for index, current in enumerate(currents):
        channel = Channel.from_parameters(parameters, seed=SEED + index)
        codes = channel.codes(lambda t: np.full(np.shape(t), current), LINEARITY_SAMPLES, figures.SAMPLE_RATE)
        means[index] = np.mean(codes)
    span = means[-1] - means[0]
    line = means[0] + span * (currents - currents[0]) / (currents[-1] - currents[0])
    error = (means - line) / span * 100
    np.savetxt(os.path.join(folder, "linearity.csv"), np.column_stack([currents * 1e9, means, error]),
               delimiter=",", fmt=["%.3f", "%.4f", "%.5f"], header="current_na,mean_code,inl_pct", comments="")

    quiet = Channel.from_parameters(parameters, noise=False)
    difference = quiet.difference(currents)
    fitted = (difference - (difference[0] + (difference[-1] - difference[0]) * (currents - currents[0])
                            / (currents[-1] - currents[0]))) / (difference[-1] - difference[0]) * 100
    return {"inl_pct": float(np.max(np.abs(error))), "inl_fit_pct": float(np.max(np.abs(fitted))),
            "span_codes": float(span)}


def long_spectrum(parameters, folder):
    channel = Channel.from_parameters(parameters, seed=SEED)
    codes = channel.codes(figures.sine, LONG_SAMPLES, figures.SAMPLE_RATE)
    full_scale = channel.gain() * 1.2e-6 / figures.SAMPLE_RATE
    frequency, power = figures.spectrum_dbfs(codes, full_scale)
    np.savetxt(os.path.join(folder, "long_spectrum.csv"), np.column_stack([frequency, power]), delimiter=",",
               fmt=["%.5f", "%.3f"], header="frequency_hz,power_dbfs", comments="")
    linear = figures.power_spectrum(codes)
    tone = int(round(figures.SINE_FREQUENCY * LONG_SAMPLES / figures.SAMPLE_RATE))
    harmonics = {f"hd{order}_dbc": float(10 * np.log10(linear[order * tone] / linear[tone])) for order in (2, 3)}
    return {"sndr_db": float(figures.sndr_db(codes)), **harmonics}


def cv_scan(parameters, folder):
    """One whole scan with the peak and one without, background subtracted, and both peaks located."""
    period = figures.scan_period()
    samples = int(round(period * figures.SAMPLE_RATE))
    middle = (np.arange(samples) + 0.5) / figures.SAMPLE_RATE
    records = []
    for seed, peak in ((SEED, True), (SEED + 1, False)):
        channel = Channel.from_parameters(parameters, seed=seed)
        codes = channel.codes(lambda t: figures.scan_current(t, peak), samples, figures.SAMPLE_RATE)
        records.append(channel.to_current(codes, figures.SAMPLE_RATE))
    potential = figures.scan_potential(middle)
    direction = figures.scan_direction(middle)
    signal = records[0] - records[1]
    np.savetxt(os.path.join(folder, "cv_scan.csv"),
               np.column_stack([potential, records[0] * 1e9, records[1] * 1e9, signal * 1e9, direction]),
               delimiter=",", fmt=["%.6f", "%.4f", "%.4f", "%.4f", "%d"],
               header="v_cell_v,current_na,background_na,difference_na,sweep", comments="")
    forward = direction > 0
    located, height = figures.find_peak(potential[forward], signal[forward], 1)
    returned, depth = figures.find_peak(potential[~forward], signal[~forward], -1)
    return {"oxidation_mv": located * 1e3, "oxidation_na": height * 1e9,
            "reduction_mv": returned * 1e3, "reduction_na": -depth * 1e9,
            "peak_err_mv": (located - figures.PEAK_POTENTIAL) * 1e3}


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m model.records RUN/model.json OUTPUT_FOLDER", file=sys.stderr)
        return 2
    source, folder = arguments
    try:
        with open(source) as handle:
            parameters = json.load(handle)
        os.makedirs(folder, exist_ok=True)
        results = {"corner": parameters.get("corner"), "source": source}
        for name, record in (("linearity", linearity), ("long_spectrum", long_spectrum), ("cv_scan", cv_scan)):
            results[name] = record(parameters, folder)
            for key, value in results[name].items():
                print(f"{name}.{key} = {value:.6g}")
        with open(os.path.join(folder, "records.json"), "w") as handle:
            json.dump(results, handle, indent=1)
    except (OSError, KeyError, ValueError, ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
