# Coherent-sampled spectrum

import cmath
import math

import numpy as np


class SpectrumError(ValueError):
    """A waveform that is missing, garbled or not sampled evenly."""


def read_wave(text: str) -> tuple:
    """Time and value columns of a wrdata file of one vector."""
    if text is None or not text.strip():
        raise SpectrumError("the run wrote no waveform")
    try:
        table = np.array([[float(field) for field in line.split()] for line in text.splitlines() if line.strip()])
    except ValueError as error:
        raise SpectrumError(f"the waveform holds a line that is not numbers ({error})") from error
    if table.ndim != 2 or table.shape[1] != 2:
        raise SpectrumError(f"the waveform has shape {table.shape}, not two columns")
    return table[:, 0], table[:, 1]


def window(time: np.ndarray, values: np.ndarray, start: float, length: float) -> np.ndarray:
    """The samples of [start, start + length), which must be evenly spaced."""
    steps = np.diff(time)
    if len(time) < 16 or np.ptp(steps) > 1e-6 * steps.mean():
        raise SpectrumError("the waveform is not evenly sampled; linearize it first")
    count = round(length / steps.mean())
    first = int(np.argmin(np.abs(time - start)))
    if abs(time[first] - start) > 1e-3 * steps.mean() or first + count > len(time):
        raise SpectrumError(f"the waveform does not cover {length:.4g} s from {start:.4g} s")
    return values[first:first + count]


def phasor(samples: np.ndarray, cycles: int, frequency: float, start: float) -> complex:
    """Phasor X of the tone a cos(2 pi f t + p), X = a exp(j p), with t counted from zero.

    The window must hold exactly `cycles` periods of the tone, so no window function is
    needed; the phase is referred back from the window's start to time zero.
    """
    if cycles < 1 or cycles >= len(samples) // 2:
        raise SpectrumError(f"bin {cycles} is outside a window of {len(samples)} samples")
    value = 2 * np.fft.rfft(samples)[cycles] / len(samples)
    return complex(value) * cmath.exp(-2j * math.pi * frequency * start)
