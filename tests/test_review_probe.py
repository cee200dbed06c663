# Review probe spectrum reader

import math

import numpy as np
import pytest

from ottprim.analysis import review_probe
from ottprim.analysis.second_run import RunError

F0 = 50e6


def table(amplitudes: dict, d_a=0.44, d_b=0.45, samples=1001) -> str:
    # Build wrdata text of a known waveform over 20 periods
    time = np.linspace(0, 20 / F0, samples)
    outp = 1.3 + sum(volts * np.cos(2 * math.pi * order * F0 * time + 0.3 * order) for order, volts in amplitudes.items())
    rows = zip(time, outp, time, np.full(samples, d_a), time, np.full(samples, d_b))
    return "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)


def test_harmonics_recover_known_tones():
    found = review_probe.harmonics(table({1: 0.002, 2: 0.010, 3: 0.0005, 4: 0.030}))
    assert found[1] == pytest.approx(2.0, rel=1e-3)
    assert found[2] == pytest.approx(10.0, rel=1e-3)
    assert found[3] == pytest.approx(0.5, rel=1e-3)
    assert found[4] == pytest.approx(30.0, rel=1e-3)


def test_harmonics_do_not_swap_orders():
    found = review_probe.harmonics(table({2: 0.030, 4: 0.010}))
    assert found[2] == pytest.approx(30.0, rel=1e-3) and found[4] == pytest.approx(10.0, rel=1e-3)


def test_d_level_takes_the_lower_node_in_either_order():
    assert review_probe.harmonics(table({4: 0.03}, 0.44, 0.45))["d_mean"] == pytest.approx(0.44)
    assert review_probe.harmonics(table({4: 0.03}, 0.45, 0.44))["d_mean"] == pytest.approx(0.44)


def test_garbled_and_short_tables_fail():
    with pytest.raises(RunError):
        review_probe.harmonics("0 1 0 2\n1 2 1 3\n" * 200)
    with pytest.raises(RunError):
        review_probe.harmonics(table({4: 0.03}, samples=50))
    with pytest.raises(ValueError):
        review_probe.harmonics("0 1 0 0.4 0 0.4\n0 x 0 0.4 0 0.4\n")


def test_decibels():
    assert review_probe.decibels(30.0, 3.0) == pytest.approx(20.0)
    assert review_probe.decibels(30.0, 0.0) == math.inf
