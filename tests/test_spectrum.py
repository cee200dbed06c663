# Coherent-sampled spectrum

import cmath
import math

import numpy as np
import pytest

from ottprim.analysis.spectrum import SpectrumError, phasor, read_wave, resample, time_step, window

F0 = 50e6
STEP = 20e-12


def wave(tones: dict, start=100e-9, length=2e-6):
    # Build a waveform of known tones, frequency -> (peak, phase in degrees)
    time = start + np.arange(round(length / STEP) + 1) * STEP
    values = 1.3 + sum(peak * np.cos(2 * math.pi * frequency * time + math.radians(phase))
                       for frequency, (peak, phase) in tones.items())
    return time, values


def test_three_close_tones_land_on_their_own_bins():
    # 4 f0, 2 f0 + f_LO and 2 f_LO with f_LO offset by 0.5 MHz from 2 f0, one bin of 2 us
    offset = 0.5e6
    tones = {4 * F0: (0.010, 30.0), 2 * F0 + 2 * F0 + offset: (0.020, -120.0), 4 * F0 + 2 * offset: (0.005, 75.0)}
    time, values = wave(tones)
    samples = window(time, values, 100e-9, 2e-6)
    for frequency, (peak, phase) in tones.items():
        found = phasor(samples, round(frequency * 2e-6), frequency, 100e-9)
        assert abs(found) == pytest.approx(peak, rel=1e-6)
        assert math.degrees(cmath.phase(found)) == pytest.approx(phase, abs=1e-3)


def test_phase_is_referred_to_time_zero():
    time, values = wave({F0: (0.1, 90.0)}, start=37e-9, length=400e-9)
    found = phasor(window(time, values, 37e-9, 400e-9), 20, F0, 37e-9)
    assert math.degrees(cmath.phase(found)) == pytest.approx(90.0, abs=1e-3)


def test_read_wave_refuses_missing_and_garbled_text():
    with pytest.raises(SpectrumError):
        read_wave("")
    with pytest.raises(SpectrumError):
        read_wave("0 1\n1e-9 x\n")
    with pytest.raises(SpectrumError):
        read_wave("0 1 2\n1 2 3\n")


def test_window_refuses_uneven_and_short_waveforms():
    time, values = wave({F0: (0.1, 0.0)}, length=400e-9)
    with pytest.raises(SpectrumError, match="does not cover"):
        window(time, values, 100e-9, 800e-9)
    bent = time.copy()
    bent[5] += STEP / 3
    with pytest.raises(SpectrumError, match="evenly"):
        window(bent, values, 100e-9, 200e-9)


def test_bin_outside_the_window_fails():
    with pytest.raises(SpectrumError):
        phasor(np.zeros(64), 40, F0, 0.0)


# Resampling of the simulator's own time points

def uneven_time(step=100e-12, length=400e-9, seed=5):
    # Draw steps of 50 to 100 % of `step`, as an adaptive run takes them
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.0, round(2 * length / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= length]


def test_spline_keeps_a_spur_45_db_down():
    # A 200 MHz tone of 100 mV with its harmonics and an f0 spur 45 dB down, on steps of 50 to 100 ps
    time = uneven_time(length=420e-9)
    spur = 0.1 * 10 ** (-45 / 20)
    values = (0.1 * np.cos(2 * math.pi * 4 * F0 * time) + 0.03 * np.cos(2 * math.pi * 8 * F0 * time + 1.0)
              + 0.01 * np.cos(2 * math.pi * 12 * F0 * time + 2.0) + spur * np.cos(2 * math.pi * F0 * time + 0.3))
    moved = resample({"time": time, "out": values}, 25e-12)
    assert time_step(moved["time"]) == pytest.approx(25e-12)

    # Compare both tones with the ones drawn
    count = round(400e-9 / 25e-12)
    found = phasor(moved["out"][:count], 20, F0, 0.0)
    tone = phasor(moved["out"][:count], 80, 4 * F0, 0.0)
    print(f"spur {20 * math.log10(abs(found) / spur):+.5f} dB off, 4f0 {abs(tone) / 0.1 - 1:+.2e} off")
    assert 20 * math.log10(abs(found) / spur) == pytest.approx(0.0, abs=0.01)
    assert cmath.phase(found) == pytest.approx(0.3, abs=1e-3)
    assert abs(tone) == pytest.approx(0.1, rel=1e-4)


def test_spline_holds_a_stepped_level():
    time = np.array([0.0, 1e-9, 1.5e-9, 2e-9, 3e-9, 3.2e-9, 4e-9])
    level = np.array([0.1, 0.1, 0.2, 0.2, 0.2, 0.3, 0.3])
    moved = resample({"time": time, "amp": level, "out": time * 2}, 0.5e-9, held=("amp",))
    assert list(moved["amp"]) == [0.1, 0.1, 0.1, 0.2, 0.2, 0.2, 0.2, 0.3, 0.3]
    assert moved["out"] == pytest.approx(moved["time"] * 2)


def test_spline_drops_repeated_time_points():
    time = np.array([0.0, 1e-9, 2e-9, 2e-9, 3e-9, 4e-9])
    moved = resample({"time": time, "out": np.array([0.0, 1.0, 2.0, 2.0, 3.0, 4.0])}, 1e-9)
    assert list(moved["time"]) == pytest.approx([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert list(moved["out"]) == pytest.approx([0.0, 1.0, 2.0, 3.0, 4.0])


def test_spline_refuses_bad_input():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    with pytest.raises(SpectrumError, match="falls"):
        resample({"time": np.array([0.0, 2e-9, 1e-9, 3e-9, 4e-9]), "out": time}, 1e-9)
    with pytest.raises(SpectrumError, match="too few"):
        resample({"time": time[:3], "out": time[:3]}, 1e-9)
    with pytest.raises(SpectrumError, match="not positive"):
        resample({"time": time, "out": time}, 0.0)
    with pytest.raises(SpectrumError, match="no column amp"):
        resample({"time": time, "out": time}, 1e-9, held=("amp",))
