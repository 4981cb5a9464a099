# SPDX-License-Identifier: Apache-2.0
"""Figures of the model: SNDR of a sine, the voltammetric peak and the agreement with transistors."""

import numpy as np

from model.channel import ModelError

SAMPLE_RATE = 1e3

# sine record
SINE_AMPLITUDE = 1.0e-6
SINE_FREQUENCY = 10.0
SINE_SAMPLES = 4000

# triangle scan over the window
SCAN_RATE = 0.1
SCAN_LOW = -0.7
SCAN_HIGH = 0.8
PEAK_CURRENT = 0.226e-6
PEAK_POTENTIAL = 0.1

# Randles background
RCT = 650e3
CDL = 1e-9

# Dopamine oxidation takes two electrons; the cell is at body temperature.
ELECTRONS = 2
CELL_TEMPERATURE = 310.15
FARADAY = 96485.332
GAS_CONSTANT = 8.314462


def power_spectrum(codes):
    """One-sided power of each bin (rectangular window), in code units squared."""
    codes = np.asarray(codes, dtype=float)
    size = codes.size
    spectrum = np.fft.rfft(codes) / size
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if size % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(codes):
    """Tone power over the power of every other bin except DC, in dB.

    The tone is the largest bin, alone, so the record must hold a whole number
    of cycles: a rectangular window leaks a fractional one into every bin.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise ModelError(f"{codes.size} codes are too few for a spectrum")
    if not np.all(np.isfinite(codes)):
        raise ModelError("codes that are not finite")
    power = power_spectrum(codes)
    tone = 1 + int(np.argmax(power[1:]))
    rest = np.sum(power[1:]) - power[tone]
    if rest <= 0:
        raise ModelError("no power outside the tone")
    return 10 * np.log10(power[tone] / rest)


def spectrum_dbfs(codes, full_scale, sample_rate=SAMPLE_RATE):
    """(frequency in Hz, power in dB of a full-scale sine) of every bin."""
    power = power_spectrum(codes)
    frequency = np.arange(power.size) * sample_rate / len(codes)
    reference = full_scale ** 2 / 2
    return frequency, 10 * np.log10(np.maximum(power, 1e-30) / reference)


def sine(time):
    return SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_FREQUENCY * time)


# Triangle scan

def scan_period():
    return 2 * (SCAN_HIGH - SCAN_LOW) / SCAN_RATE


def scan_potential(time):
    """V_cell of the triangle scan: from SCAN_LOW up to SCAN_HIGH and back."""
    share = np.mod(np.asarray(time, dtype=float), scan_period()) * SCAN_RATE
    span = SCAN_HIGH - SCAN_LOW
    return np.where(share <= span, SCAN_LOW + share, SCAN_HIGH - (share - span))


def scan_direction(time):
    """+1 on the forward (oxidising) sweep, -1 on the return."""
    share = np.mod(np.asarray(time, dtype=float), scan_period()) * SCAN_RATE
    return np.where(share < SCAN_HIGH - SCAN_LOW, 1, -1)


def thin_layer_peak(potential, direction):
    """Adsorbed-layer peak: i_p sech^2(theta / 2), theta = nF (V - E0) / RT.

    The same shape, mirrored, carries the reduction on the return sweep.
    """
    theta = ELECTRONS * FARADAY / (GAS_CONSTANT * CELL_TEMPERATURE) * (np.asarray(potential) - PEAK_POTENTIAL)
    return direction * PEAK_CURRENT / np.cosh(theta / 2) ** 2


def background(potential, direction):
    """Randles cell current: Cdl dV/dt plus V / Rct."""
    return CDL * SCAN_RATE * direction + np.asarray(potential) / RCT


def scan_current(time, peak=True):
    potential = scan_potential(time)
    direction = scan_direction(time)
    current = background(potential, direction)
    if peak:
        current = current + thin_layer_peak(potential, direction)
    return current


# Peak finder

def find_peak(potential, current, polarity=1, half_height=0.5, top_share=0.8):
    """Potential and height of the largest peak of polarity * current.

    The vertex of a parabola fitted to the samples around the largest one that
    stay above top_share of it gives the peak. A single sample would do on a
    clean record, but on a 1 ms record a noise of 1 nA moves the largest
    sample of a 0.226 uA peak by about 2 mV. The record must hold the whole
    peak, falling below half_height of it on both sides, or ModelError is
    raised.
    """
    potential = np.asarray(potential, dtype=float)
    signal = polarity * np.asarray(current, dtype=float)
    if potential.shape != signal.shape or potential.size < 5:
        raise ModelError("potential and current must be equal records of 5 points or more")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(potential)):
        raise ModelError("a record with values that are not finite")
    top = int(np.argmax(signal))
    height = signal[top]
    if height <= 0:
        raise ModelError("no peak of that polarity in the record")
    if top == 0 or top == signal.size - 1:
        raise ModelError("the record is truncated: its largest value lies at its end")
    below = np.nonzero(signal < half_height * height)[0]
    if not np.any(below < top) or not np.any(below > top):
        raise ModelError("the record is truncated: the peak does not fall to half its height on both sides")

    low = top
    while low > 0 and signal[low - 1] >= top_share * height:
        low -= 1
    high = top
    while high < signal.size - 1 and signal[high + 1] >= top_share * height:
        high += 1
    if high - low < 2:
        raise ModelError("the peak is a single sample wide")
    window = slice(low, high + 1)
    curvature, slope, constant = np.polyfit(potential[window], signal[window], 2)
    if curvature >= 0:
        raise ModelError("the top of the peak is not convex")
    vertex = -slope / (2 * curvature)
    if not min(potential[low], potential[high]) <= vertex <= max(potential[low], potential[high]):
        raise ModelError("the fitted top lies outside the peak")
    return vertex, np.polyval([curvature, slope, constant], vertex)


def agreement_pct(transistor, model):
    """Largest |model - transistor| in % of the transistor value, over paired differential frequencies."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise ModelError("the agreement needs equal, non-empty lists of frequencies")
    if np.any(transistor == 0):
        raise ModelError("a transistor differential frequency of zero")
    return float(np.max(np.abs(model - transistor) / np.abs(transistor)) * 100)
