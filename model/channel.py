# SPDX-License-Identifier: Apache-2.0
"""Time-domain model of the channel: two rings, their counters and the code difference."""

import numpy as np

COUNTER_BITS = 16

# Phase is integrated on this many steps per FS period. The cell current of
# the records changes by under 1% of full scale in one period, so the
# trapezoid is exact to far below one count.
STEPS_PER_SAMPLE = 8


class ModelError(Exception):
    """Parameters or a stimulus that the model can't use."""


def fit_ring(current, frequency, order):
    """Polynomial coefficients of f(I), highest power first, in Hz against uA."""
    current = np.asarray(current, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if current.shape != frequency.shape or current.size < order + 2:
        raise ModelError(f"{current.size} points can't fit order {order} with a residual left")
    return np.polyfit(current * 1e6, frequency, order)


def residuals(current, frequency, coefficients):
    return np.asarray(frequency, dtype=float) - np.polyval(coefficients, np.asarray(current, dtype=float) * 1e6)


def choose_order(current, frequency, tolerance, highest=5):
    """The lowest order whose largest residual is within tolerance (Hz).

    Three points or more are always left over the fit, so that a residual
    within tolerance means the shape is resolved rather than interpolated.
    """
    current = np.asarray(current, dtype=float)
    highest = min(highest, current.size - 4)
    for order in range(1, highest + 1):
        coefficients = fit_ring(current, frequency, order)
        if np.max(np.abs(residuals(current, frequency, coefficients))) <= tolerance:
            return order
    raise ModelError(f"no fit up to order {highest} comes within {tolerance:.4g} Hz of the points")


class Channel:
    """Both rings and their counters, from the fits of one corner.

    offset is a current (A) added to the cell current of both rings, as a
    mismatch sample's input offset. noise_p and noise_n are one-sided
    frequency noise densities (Hz^2/Hz), white over the band of the records.
    """

    def __init__(self, fit_p, fit_n, offset=0.0, noise_p=0.0, noise_n=0.0, seed=1):
        self.fit_p = np.asarray(fit_p, dtype=float)
        self.fit_n = np.asarray(fit_n, dtype=float)
        self.offset = float(offset)
        self.noise_p = float(noise_p)
        self.noise_n = float(noise_n)
        self.seed = seed
        if self.noise_p < 0 or self.noise_n < 0:
            raise ModelError("a noise density is negative")

    @classmethod
    def from_parameters(cls, parameters, offset=0.0, seed=1, noise=True):
        rings = parameters["rings"]
        density = parameters["noise"]["frequency_density_hz2_per_hz"] if noise else {"p": 0.0, "n": 0.0}
        return cls(rings["p"]["coefficients"], rings["n"]["coefficients"], offset,
                   density["p"], density["n"], seed)

    def frequency_p(self, current):
        return np.polyval(self.fit_p, (np.asarray(current, dtype=float) + self.offset) * 1e6)

    def frequency_n(self, current):
        return np.polyval(self.fit_n, (np.asarray(current, dtype=float) + self.offset) * 1e6)

    def difference(self, current):
        """f_P - f_N in Hz, noiseless."""
        return self.frequency_p(current) - self.frequency_n(current)

    def phases(self, current, step, rng):
        """Cycle counts of both rings at every point of a current record taken every step s.

        Each ring's frequency is f(I + offset) plus white noise of its density;
        the noise on one step has variance density / (2 step).
        """
        current = np.asarray(current, dtype=float)
        f_p = self.frequency_p(current)
        f_n = self.frequency_n(current)
        if np.any(f_p <= 0) or np.any(f_n <= 0):
            raise ModelError("a ring frequency is not positive over the record")
        increment_p = 0.5 * (f_p[1:] + f_p[:-1]) * step
        increment_n = 0.5 * (f_n[1:] + f_n[:-1]) * step
        increment_p += rng.normal(0.0, np.sqrt(self.noise_p / (2 * step)), increment_p.size) * step
        increment_n += rng.normal(0.0, np.sqrt(self.noise_n / (2 * step)), increment_n.size) * step
        start_p, start_n = rng.uniform(0.0, 1.0, 2)
        phase_p = start_p + np.concatenate([[0.0], np.cumsum(increment_p)])
        phase_n = start_n + np.concatenate([[0.0], np.cumsum(increment_n)])
        return phase_p, phase_n

    def codes(self, current_at, samples, sample_rate):
        """CODE of every FS period, as conv gives it, for a current current_at(t) in A.

        Each counter holds the floor of its ring's phase at an FS edge, modulo
        2^16, and the code is the P count change less the N count change,
        read as a signed 16-bit word.
        """
        step = 1.0 / (sample_rate * STEPS_PER_SAMPLE)
        time = np.arange(samples * STEPS_PER_SAMPLE + 1) * step
        rng = np.random.default_rng(self.seed)
        phase_p, phase_n = self.phases(current_at(time), step, rng)

        edges = slice(None, None, STEPS_PER_SAMPLE)
        modulus = 1 << COUNTER_BITS
        count_p = np.floor(phase_p[edges]).astype(np.int64) % modulus
        count_n = np.floor(phase_n[edges]).astype(np.int64) % modulus
        word = (np.diff(count_p) - np.diff(count_n)) % modulus
        return np.where(word >= modulus // 2, word - modulus, word)

    def gain(self, low=-1.2e-6, high=1.2e-6):
        """End-point gain of f_P - f_N in Hz/A, as a two-point calibration finds it."""
        return (self.difference(high) - self.difference(low)) / (high - low)

    def to_current(self, codes, sample_rate, low=-1.2e-6, high=1.2e-6):
        """Cell current (A) from codes through the two-point calibration line."""
        codes = np.asarray(codes, dtype=float)
        zero = self.difference(low) - self.gain(low, high) * low
        return (codes * sample_rate - zero) / self.gain(low, high)
