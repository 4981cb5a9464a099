# SPDX-License-Identifier: Apache-2.0
import os

import numpy as np
import pytest

from measure import waves
from model import bench, figures
from model.channel import Channel, ModelError, choose_order, fit_ring

CASES = os.path.join(os.path.dirname(__file__), "cases")


# SNDR

def quantized_sine(bits, cycles, samples):
    n = np.arange(samples)
    amplitude = 2 ** (bits - 1) - 1
    return np.round(amplitude * np.sin(2 * np.pi * cycles * n / samples + 0.3))


def test_sndr_of_ideal_12_bit_sine():
    # 127 cycles in 4000 samples visit every phase, so the quantization error is spread
    codes = quantized_sine(12, 127, 4000)
    assert figures.sndr_db(codes) == pytest.approx(6.02 * 12 + 1.76, abs=0.5)


def test_sndr_of_ideal_8_bit_sine():
    codes = quantized_sine(8, 127, 4000)
    assert figures.sndr_db(codes) == pytest.approx(6.02 * 8 + 1.76, abs=0.5)


def test_sndr_of_third_harmonic_at_minus_60_db():
    n = np.arange(4000)
    tone = 2 * np.pi * 40 * n / 4000
    codes = 1000 * np.sin(tone) + 1.0 * np.sin(3 * tone + 0.7) + 250.0
    assert figures.sndr_db(codes) == pytest.approx(60.0, abs=0.01)


def test_sndr_picks_the_tone_whichever_bin_is_larger():
    n = np.arange(4000)
    low = np.sin(2 * np.pi * 40 * n / 4000)
    high = np.sin(2 * np.pi * 120 * n / 4000)
    assert figures.sndr_db(1000 * low + 10 * high) == pytest.approx(40.0, abs=0.01)
    assert figures.sndr_db(10 * low + 1000 * high) == pytest.approx(40.0, abs=0.01)


def test_sndr_of_garbled_codes_fails():
    with pytest.raises(ModelError):
        figures.sndr_db(np.array([1.0, np.nan] * 100))
    with pytest.raises(ModelError):
        figures.sndr_db(np.array([1.0, 2.0]))


def test_spectrum_of_full_scale_sine_is_zero_dbfs():
    n = np.arange(4000)
    frequency, power = figures.spectrum_dbfs(500 * np.sin(2 * np.pi * 40 * n / 4000), 500)
    assert frequency[40] == pytest.approx(10.0)
    assert power[40] == pytest.approx(0.0, abs=1e-9)


# Peak finder

def forward_sweep(stop=0.8, peak=True):
    potential = np.arange(figures.SCAN_LOW, stop, 1e-4)
    current = figures.thin_layer_peak(potential, 1) if peak else np.zeros(potential.size)
    return potential, current


def test_known_peak():
    potential, current = forward_sweep()
    located, height = figures.find_peak(potential, current, 1)
    assert located == pytest.approx(0.1, abs=1e-5)
    assert height == pytest.approx(0.226e-6, rel=0.005)


def test_peak_under_noise():
    potential, current = forward_sweep()
    noisy = current + np.random.default_rng(3).normal(0.0, 1e-9, current.size)
    located, _ = figures.find_peak(potential, noisy, 1)
    assert located == pytest.approx(0.1, abs=3e-4)


def test_peak_off_centre_moves_the_answer():
    potential, current = forward_sweep()
    located, _ = figures.find_peak(potential + 0.02, current, 1)
    assert located == pytest.approx(0.12, abs=1e-5)


def test_mirrored_reduction_peak():
    potential = np.arange(figures.SCAN_HIGH, figures.SCAN_LOW, -1e-4)
    current = figures.thin_layer_peak(potential, -1)
    located, depth = figures.find_peak(potential, current, -1)
    assert located == pytest.approx(0.1, abs=1e-5)
    assert depth == pytest.approx(0.226e-6, rel=0.005)
    # the wrong polarity finds no peak
    with pytest.raises(ModelError):
        figures.find_peak(potential, current, 1)


def test_truncated_record_fails():
    potential, current = forward_sweep(stop=0.09)
    with pytest.raises(ModelError, match="truncated"):
        figures.find_peak(potential, current, 1)
    potential, current = forward_sweep(stop=0.11)
    with pytest.raises(ModelError, match="truncated"):
        figures.find_peak(potential, current, 1)


def test_flat_record_fails():
    potential, current = forward_sweep(peak=False)
    with pytest.raises(ModelError):
        figures.find_peak(potential, current, 1)


def test_scan_shape():
    time = np.array([0.0, 7.5, 15.0, 22.5, 29.99])
    assert figures.scan_potential(time) == pytest.approx([-0.7, 0.05, 0.8, 0.05, -0.699], abs=1e-9)
    assert list(figures.scan_direction(time)) == [1, 1, -1, -1, -1]
    # Randles background at +0.8 V on the way up: V / Rct plus Cdl dV/dt
    assert figures.background(0.8, 1) == pytest.approx(0.8 / 650e3 + 0.1e-9, rel=1e-9)


# Agreement

def test_agreement_takes_the_worse_point_in_either_order():
    assert figures.agreement_pct([5e6, -5e6], [5.05e6, -5.2e6]) == pytest.approx(4.0)
    assert figures.agreement_pct([-5e6, 5e6], [-5.2e6, 5.05e6]) == pytest.approx(4.0)


def test_agreement_needs_pairs():
    with pytest.raises(ModelError):
        figures.agreement_pct([5e6], [5e6, 1e6])


# Fits

def test_fit_recovers_a_known_cubic():
    current = np.linspace(-1.2e-6, 1.2e-6, 9)
    x = current * 1e6
    frequency = 4.1e6 + 2.5e6 * x - 40e3 * x ** 2 + 12e3 * x ** 3
    coefficients = fit_ring(current, frequency, 3)
    assert coefficients == pytest.approx([12e3, -40e3, 2.5e6, 4.1e6], rel=1e-6)
    assert choose_order(current, frequency, 10.0) == 3


def test_order_rises_with_a_tighter_tolerance():
    current = np.linspace(-1.2e-6, 1.2e-6, 9)
    x = current * 1e6
    frequency = 4.1e6 + 2.5e6 * x + 2e3 * x ** 4
    assert choose_order(current, frequency, 1e4) <= 2
    assert choose_order(current, frequency, 1.0) == 4


def test_fit_without_enough_points_fails():
    with pytest.raises(ModelError):
        choose_order(np.linspace(-1e-6, 1e-6, 5), np.array([1.0, 5.0, 2.0, 8.0, 3.0]), 1e-9)


# Channel

def linear_channel(**extra):
    # f_P = 4 MHz + 2.5 MHz/uA, f_N = 4 MHz - 2.5 MHz/uA: 5 kHz/nA differential
    return Channel([2.5e6, 4e6], [-2.5e6, 4e6], **extra)


def test_codes_count_the_difference():
    channel = linear_channel()
    codes = channel.codes(lambda t: np.full(np.shape(t), 0.2e-6), 1000, 1e3)
    # 1 MHz of difference at 1 kHz is 1000 counts a sample, each within one count
    assert np.all(np.abs(codes - 1000) <= 1)
    assert np.sum(codes) == pytest.approx(1000 * 1000, abs=2)


def test_code_sign_follows_the_current():
    channel = linear_channel()
    assert np.mean(channel.codes(lambda t: np.full(np.shape(t), -0.3e-6), 200, 1e3)) == pytest.approx(-1500, abs=1)


def test_codes_wrap_as_16_bit_words():
    # 40 MHz of difference is 40000 counts, which a 16-bit difference reads as 40000 - 65536
    channel = Channel([45e6], [5e6])
    codes = channel.codes(lambda t: np.zeros(np.shape(t)), 50, 1e3)
    assert np.all(np.abs(codes - (40000 - 65536)) <= 1)


def test_offset_shifts_the_input():
    channel = linear_channel(offset=2e-9)
    codes = channel.codes(lambda t: np.zeros(np.shape(t)), 1000, 1e3)
    assert np.mean(codes) == pytest.approx(10.0, abs=0.01)


def test_noise_is_seeded_and_sized():
    first = linear_channel(noise_p=1e6, noise_n=1e6, seed=5).codes(lambda t: np.zeros(np.shape(t)), 4000, 1e3)
    second = linear_channel(noise_p=1e6, noise_n=1e6, seed=5).codes(lambda t: np.zeros(np.shape(t)), 4000, 1e3)
    assert np.array_equal(first, second)
    # white frequency noise S (Hz^2/Hz) on each ring counts S T / 2 cycles^2 in a period T
    # (here 500 cycles^2 a ring), plus a first-difference quantization of 1/6 a ring
    assert np.var(first) == pytest.approx(2 * (1e6 * 1e-3 / 2 + 1 / 6), rel=0.1)


def test_to_current_inverts_a_linear_channel():
    channel = linear_channel()
    assert channel.to_current(np.array([1000.0, -500.0]), 1e3) == pytest.approx([0.2e-6, -0.1e-6], rel=1e-9)


def test_negative_frequency_fails():
    with pytest.raises(ModelError):
        linear_channel().codes(lambda t: np.full(np.shape(t), 2e-6), 10, 1e3)


# Simulation outputs

def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        bench.pair_point(str(tmp_path / "sweep0.txt"))


def test_garbled_sweep_output_fails():
    with pytest.raises(waves.MeasureError):
        bench.pair_point(os.path.join(CASES, "model_garbled.txt"))


def test_garbled_noise_output_fails():
    with pytest.raises(waves.MeasureError):
        bench.read_noise_file(os.path.join(CASES, "model_noise_garbled.txt"))


def test_noise_switch_with_nan_left_out_and_nan_total_fails(tmp_path):
    header = " frequency frequency inoise_spectrum onoise_spectrum onoise_r.xafe.xrf1.rbody onoise.m.xafe.xmno\n"
    rows = [f" {f} {f} 1e-3 5e-6 3e-6 {value}\n" for f, value in ((0.1, "4e-6"), (1.0, "nan"))]
    path = tmp_path / "noise_ip.txt"
    path.write_text(header + "".join(rows))
    frequency, total, devices = bench.device_totals(str(path))
    assert frequency == pytest.approx([0.1, 1.0])
    assert total == pytest.approx([5e-6, 5e-6])
    assert set(devices) == {"onoise_r.xafe.xrf1.rbody", "onoise.m.xafe.xmno"}
    path.write_text(header + " 0.1 0.1 1e-3 nan 3e-6 4e-6\n 1.0 1.0 1e-3 5e-6 3e-6 4e-6\n")
    with pytest.raises(waves.MeasureError, match="total noise"):
        bench.device_totals(str(path))


def test_missing_ac_output_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        bench.read_ac(str(tmp_path / "ac_ip.txt"), "v(xafe.ip)")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        bench.read_op(str(tmp_path / "op.txt"))


def test_simulation_error_in_log(tmp_path):
    path = tmp_path / "sweep.log"
    path.write_text("Circuit: model sweep\nError: no such vector v(ckp)\n")
    assert bench.simulation_error(str(path))
    path.write_text("Circuit: model sweep\nNote: Dynamic gmin stepping completed\n")
    assert not bench.simulation_error(str(path))


def test_mismatch_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = bench.mismatch_header(str(path), 3)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert text.count(".option seed") == 1 and ".option seed=3" in text
    path.write_text("* tt\n.temp 27\n")
    with pytest.raises(ModelError):
        bench.mismatch_header(str(path), 3)


def test_measure_without_outputs_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        bench.measure(str(tmp_path), lambda text: None)


# Figures of the model on known rings

def cubic_parameters(cubic):
    # difference 5 MHz/uA x + 2 cubic x^3, with x in uA
    return {"rings": {"p": {"coefficients": [cubic, 0.0, 2.5e6, 4e6]},
                      "n": {"coefficients": [-cubic, 0.0, -2.5e6, 4e6]}},
            "noise": {"frequency_density_hz2_per_hz": {"p": 0.0, "n": 0.0}}}


def test_sndr_of_a_known_cubic_bow(tmp_path):
    # HD3 of 0.5 c3 against a fundamental of 5 MHz + 1.5 c3 sits at -50 dBc for c3 = 31922 Hz/uA^3,
    # and the counters' quantization alone reads about 76 dB
    result = bench.model_figures(cubic_parameters(31922.0), str(tmp_path), lambda text: None)
    assert result["sndr_db"] == pytest.approx(50.0, abs=0.1)
    assert bench.model_figures(cubic_parameters(0.0), str(tmp_path), lambda text: None)["sndr_db"] > 70


def test_peak_on_a_linear_channel(tmp_path):
    result = bench.model_figures(cubic_parameters(0.0), str(tmp_path), lambda text: None)
    assert result["peak_err_mv"] < 0.5
    assert result["peak"]["oxidation_a"] == pytest.approx(0.226e-6, rel=0.02)
    assert result["peak"]["reduction_v"] == pytest.approx(0.1, abs=1e-3)
    cv = np.loadtxt(tmp_path / "cv.csv", delimiter=",", skiprows=1)
    assert cv.shape == (30000, 4)
    assert set(np.unique(cv[:, 3])) == {-1.0, 1.0}
    forward = cv[:, 3] > 0
    top = np.argmax(np.where(forward, cv[:, 2], -np.inf))
    assert cv[top, 0] == pytest.approx(0.1, abs=2e-3)
    assert cv[top, 2] == pytest.approx(226.0, rel=0.05)


# Noise estimate

def test_band_mean_of_flat_and_flicker_densities():
    frequency = np.logspace(-1, 6, 71)
    assert bench.band_mean(frequency, np.full(frequency.size, 4e-22), (0.25, 500.0)) == pytest.approx(4e-22, rel=1e-3)
    flicker = 1e-20 / frequency
    expected = 1e-20 * np.log(500.0 / 0.25) / (500.0 - 0.25)
    assert bench.band_mean(frequency, flicker, (0.25, 500.0)) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(waves.MeasureError):
        bench.band_mean(frequency[20:], flicker[20:], (0.25, 500.0))


def test_complex_ac_vector(tmp_path):
    path = tmp_path / "ac_ip.txt"
    path.write_text(" frequency v(xafe.ip) v(xafe.ip)\n 1.0 85000.0 -2.0\n 10.0 84000.0 -20.0\n")
    frequency, value = bench.read_ac(str(path), "v(xafe.ip)")
    assert frequency == pytest.approx([1.0, 10.0])
    assert value == pytest.approx([85000.0 - 2.0j, 84000.0 - 20.0j])
    with pytest.raises(waves.MeasureError):
        bench.read_ac(str(path), "v(xafe.in)")
