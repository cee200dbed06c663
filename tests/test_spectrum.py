# Coherent-sampled spectrum

import cmath
import math

import numpy as np
import pytest

from ottprim.analysis.spectrum import SpectrumError, phasor, read_wave, window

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
