# SPDX-License-Identifier: Apache-2.0
import math
import os

import numpy as np
import pytest

from measure import wake, waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# two periods of the 2 MHz slow ring: the longest a two-period average can lag
WINDOW = 1e-6


def ring_edges(start, stop, frequency, excess=0.0, tau=10e-6, slope=0.0, release=5e-6):
    """Rising edges of a ring at f (1 + excess exp(-(t - release) / tau) + slope t)."""
    edges = [start]
    while edges[-1] < stop:
        elapsed = max(edges[-1] - release, 0.0)
        edges.append(edges[-1] + 1.0 / (frequency * (1 + excess * math.exp(-elapsed / tau) + slope * edges[-1])))
    return np.array(edges)


def expected(excess_hz, settled_hz, tau):
    return tau * math.log(excess_hz / (wake.BAND * abs(settled_hz)))


def test_settling_ring_p():
    value, settled = wake.wake_time(ring_edges(6e-6, 250e-6, 10e6, 0.1), ring_edges(6e-6, 250e-6, 2e6), 250e-6)
    assert settled == pytest.approx(8e6, rel=1e-3)
    assert expected(1e6, 8e6, 10e-6) <= value <= expected(1e6, 8e6, 10e-6) + WINDOW


def test_settling_ring_n_negative_differential():
    edges_p = ring_edges(6e-6, 250e-6, 2e6)
    edges_n = ring_edges(6e-6, 250e-6, 10e6, -0.1, 20e-6)
    value, settled = wake.wake_time(edges_p, edges_n, 250e-6)
    assert settled == pytest.approx(-8e6, rel=1e-3)
    assert expected(1e6, 8e6, 20e-6) <= value <= expected(1e6, 8e6, 20e-6) + WINDOW


def test_two_period_average_of_a_steady_pair():
    time, freq = wake.averaged_difference(ring_edges(0, 50e-6, 10e6), ring_edges(0, 50e-6, 2e6))
    assert np.allclose(freq, 8e6, rtol=1e-6)
    assert np.allclose(np.diff(time), 0.5e-6, rtol=1e-6)


def test_drifting_reference_gives_no_value():
    # 3e-5 of the fast ring per us: its two halves differ by 0.075% of f_d
    edges_p = ring_edges(6e-6, 250e-6, 10e6, slope=3e1)
    with pytest.raises(waves.MeasureError, match="drifts"):
        wake.wake_time(edges_p, ring_edges(6e-6, 250e-6, 2e6), 250e-6)


def test_ring_that_stops_fails():
    with pytest.raises(waves.MeasureError, match="stopped"):
        wake.wake_time(ring_edges(6e-6, 100e-6, 10e6), ring_edges(6e-6, 250e-6, 2e6), 250e-6)


def test_too_few_edges_fail():
    with pytest.raises(waves.MeasureError):
        wake.wake_time(np.array([1e-6, 2e-6]), np.array([1e-6, 2e-6, 3e-6]), 250e-6)


def test_short_run_fails():
    with pytest.raises(waves.MeasureError, match="under 120 us"):
        wake.wake_time(ring_edges(6e-6, 110e-6, 10e6, 0.1), ring_edges(6e-6, 110e-6, 2e6), 110e-6)


def test_run_under_three_times_the_figure_fails():
    # 10% fast until 50 us, then settled: a wake near 45 us in a 120 us run
    early = ring_edges(6e-6, 50e-6, 11e6)
    edges_p = np.concatenate((early, ring_edges(early[-1], 126e-6, 10e6)[1:]))
    with pytest.raises(waves.MeasureError, match="3 times the wake"):
        wake.wake_time(edges_p, ring_edges(6e-6, 126e-6, 2e6), 125e-6)


def write_record(path, excess, tau, stop=250e-6, review=False):
    step = 2e-9
    time = np.arange(0, stop, step)
    release = np.maximum(time - 5e-6, 0)
    phase_p = np.cumsum(np.full(time.size, step) * 10e6 * (1 + excess * np.exp(-release / tau)))
    phase_n = time * 2e6
    columns = {
        "time": time,
        "v(ckp)": 0.9 + 0.9 * np.sin(2 * np.pi * phase_p),
        "v(ckn)": 0.9 + 0.9 * np.sin(2 * np.pi * phase_n),
        "v(we_cell,re)": np.zeros(time.size),
    }
    if review:
        columns.update({
            "v(ce)": 1.1 + 10e3 * 50e-9 * np.exp(-release / 10e-6),
            "v(re)": np.full(time.size, 1.1),
            "v(xafe.fb)": np.full(time.size, 1.1),
            "v(xafe.vwe)": 1.1 - 0.1 * np.exp(-release / 0.3e-6),
            "v(xafe.wen)": np.where(time > 9e-6, 1.8, 0.0),
            "v(xafe.rdy)": np.where(time > 40e-6, 1.8, 0.0),
            "i(vam)": np.where((time > 9e-6) & (time < 9.5e-6), 2e-6, 1.2e-6),
        })
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="", fmt="%.9e")


def test_review_of_the_sequence(tmp_path):
    write_record(tmp_path / "wake_pos.txt", 0.1, 8e-6, review=True)
    value, settled, state = wake.measure_file(str(tmp_path / "wake_pos.txt"), 1.8, with_review=True)
    assert state["t_we_us"] == pytest.approx(4.0, abs=0.01)
    assert state["t_rdy_us"] == pytest.approx(35.0, abs=0.01)
    # mean over the microsecond before RDY of 50 nA exp(-t / 10 us)
    assert state["rs_err_na"] == pytest.approx(50 * 10 * (math.exp(-3.4) - math.exp(-3.5)), rel=0.01)
    assert state["we_max_na"] == pytest.approx(2000, rel=1e-6)
    assert abs(state["vwe_err_mv"]) < 1e-3


def test_review_needs_its_columns(tmp_path):
    write_record(tmp_path / "wake_pos.txt", 0.1, 8e-6)
    with pytest.raises(waves.MeasureError):
        wake.measure_file(str(tmp_path / "wake_pos.txt"), 1.8, with_review=True)


def test_named_record_run(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "wake_record.txt", 0.1, 8e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake.main(["wake_record.txt"]) == 0
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("wake_us")]
    value = float(figure[0].split("=")[1]) * 1e-6
    assert expected(1e6, 8e6, 8e-6) <= value <= expected(1e6, 8e6, 8e-6) + WINDOW


def test_named_record_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake.main(["wake_record.txt"]) == 1


def test_bench_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert wake.main() == 1


def bench_template():
    with open(os.path.join(ROOT, "bench", "wake.sp")) as handle:
        return handle.read()


def test_deck_of_one_polarity_from_rest():
    text = wake.deck(bench_template(), "/run/header.spice", "/run/cells.spice", ROOT, "rest", "neg", -1.2e-6)
    assert text.startswith("wake from rest at -1.2 uA\n")
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in text
    assert ".subckt afe" in text and ".include ip/afe.spice" not in text
    assert ".param icell = -1.2e-06" in text
    assert "wrdata wake_rest_neg.txt" in text
    assert wake.REST_START in text and wake.TRAN in text


def test_deck_from_power_down_has_no_initial_state():
    text = wake.deck(bench_template(), "/run/header.spice", "/run/cells.spice", ROOT, "pd", "pos", 1.2e-6)
    assert text.startswith("wake from power-down at +1.2 uA\n")
    assert wake.REST_START not in text and wake.TRAN not in text
    assert "tran 20n 180u\n" in text
    assert "wrdata wake_pd_pos.txt" in text


def test_deck_fails_on_an_unknown_start():
    with pytest.raises(waves.MeasureError, match="no wake start"):
        wake.deck(bench_template(), "/h", "/n", ROOT, "avdd", "pos", 1.2e-6)


def test_deck_fails_on_a_changed_template():
    with pytest.raises(waves.MeasureError):
        wake.deck("title\n.include ip/afe.spice\n", "/h", "/n", ROOT, "rest", "pos", 1.2e-6)
    with pytest.raises(waves.MeasureError, match="no longer has the line"):
        wake.deck(bench_template().replace(" uic", ""), "/h", "/n", ROOT, "pd", "pos", 1.2e-6)


def test_worst_of_each_start(tmp_path, monkeypatch, capsys):
    # the slower of two records under each start, in both orders
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for order in ((0.1, 0.2), (0.2, 0.1)):
        names = []
        for start, excess in zip(wake.STARTS, order):
            for polarity, scale in (("pos", 1.0), ("neg", 0.5)):
                name = f"wake_{start}_{polarity}.txt"
                write_record(tmp_path / name, excess * scale, 8e-6)
                names.append(name)
        figures = wake.measure(str(tmp_path), names)
        slow = max(figures["wake_rest_us"], figures["wake_pd_us"])
        assert figures["wake_us"] == slow
        assert (figures["wake_rest_us"] > figures["wake_pd_us"]) == (order[0] > order[1])


def test_rdy_step_reads_a_step_through_the_ripple():
    time = np.arange(0, 60e-6, 1e-9)
    ripple = 20e-9 * np.sin(2 * np.pi * 1e6 * time)
    current = 1.2e-6 + ripple + np.where(time > 43e-6, 5e-9, 0.0)
    assert wake.rdy_step(time, current, 40e-6) == pytest.approx(5e-9, abs=0.3e-9)
    assert wake.rdy_step(time, current - 2 * np.where(time > 43e-6, 5e-9, 0.0), 40e-6) == pytest.approx(5e-9, abs=0.3e-9)


def test_rdy_step_needs_ten_us_after_rdy():
    time = np.arange(0, 45e-6, 1e-9)
    with pytest.raises(waves.MeasureError, match="within 10 us"):
        wake.rdy_step(time, np.full(time.size, 1e-6), 40e-6)
