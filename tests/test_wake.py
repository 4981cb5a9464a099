# SPDX-License-Identifier: Apache-2.0
import math

import numpy as np
import pytest

from measure import wake, waves


def settling_edges(start, stop, frequency, excess, tau, release=5e-6):
    """Rising edges of a ring whose frequency is f (1 + excess exp(-(t - release)/tau))."""
    edges = [start]
    while edges[-1] < stop:
        elapsed = max(edges[-1] - release, 0.0)
        edges.append(edges[-1] + 1.0 / (frequency * (1 + excess * math.exp(-elapsed / tau))))
    return np.array(edges)


def expected(excess_hz, settled_hz, tau):
    return tau * math.log(excess_hz / (wake.BAND * abs(settled_hz)))


def test_settling_ring_p():
    edges_p = settling_edges(6e-6, 250e-6, 10e6, 0.1, 10e-6)
    edges_n = settling_edges(6e-6, 250e-6, 2e6, 0.0, 10e-6)
    value, settled = wake.wake_time(edges_p, edges_n, 250e-6)
    assert settled == pytest.approx(8e6, rel=1e-3)
    assert value == pytest.approx(expected(1e6, 8e6, 10e-6), abs=0.2e-6)


def test_settling_ring_n_negative_differential():
    edges_p = settling_edges(6e-6, 250e-6, 2e6, 0.0, 20e-6)
    edges_n = settling_edges(6e-6, 250e-6, 10e6, -0.1, 20e-6)
    value, settled = wake.wake_time(edges_p, edges_n, 250e-6)
    assert settled == pytest.approx(-8e6, rel=1e-3)
    assert value == pytest.approx(expected(1e6, 8e6, 20e-6), abs=0.3e-6)


def test_ring_that_stops_fails():
    edges_p = settling_edges(6e-6, 100e-6, 10e6, 0.0, 10e-6)
    edges_n = settling_edges(6e-6, 250e-6, 2e6, 0.0, 10e-6)
    with pytest.raises(waves.MeasureError, match="stopped"):
        wake.wake_time(edges_p, edges_n, 250e-6)


def test_too_few_edges_fails():
    with pytest.raises(waves.MeasureError):
        wake.wake_time(np.array([1e-6, 2e-6]), np.array([1e-6, 2e-6, 3e-6]), 250e-6)


def write_wake(path, excess, tau):
    time = np.arange(0, 250e-6, 2e-9)
    phase_p = np.cumsum(np.full(time.size, 2e-9) * 10e6 * (1 + excess * np.exp(-np.maximum(time - 5e-6, 0) / tau)))
    phase_n = time * 2e6
    with open(path, "w") as handle:
        handle.write(" time v(ckp) v(ckn) v(we_cell,re)\n")
        for point, p, n in zip(time, phase_p, phase_n):
            handle.write(f" {point:.9e} {0.9 + 0.9 * math.sin(2 * math.pi * p):.6f} {0.9 + 0.9 * math.sin(2 * math.pi * n):.6f} 0\n")


@pytest.mark.parametrize("taus", [(8e-6, 16e-6), (16e-6, 8e-6)])
def test_worst_polarity_in_either_order(tmp_path, monkeypatch, capsys, taus):
    write_wake(tmp_path / "wake_pos.txt", 0.1, taus[0])
    write_wake(tmp_path / "wake_neg.txt", 0.1, taus[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake.main() == 0
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("wake_us")]
    assert float(figure[0].split("=")[1]) == pytest.approx(expected(1e6, 8e6, 16e-6) * 1e6, abs=0.3)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake.main() == 1


def test_named_record_run(tmp_path, monkeypatch, capsys):
    write_wake(tmp_path / "wake_record.txt", 0.1, 8e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake.main(["wake_record.txt"]) == 0
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("wake_us")]
    assert float(figure[0].split("=")[1]) == pytest.approx(expected(1e6, 8e6, 8e-6) * 1e6, abs=0.3)


def test_named_record_missing_fails(tmp_path, monkeypatch):
    write_wake(tmp_path / "wake_pos.txt", 0.1, 8e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake.main(["wake_record.txt"]) == 1
