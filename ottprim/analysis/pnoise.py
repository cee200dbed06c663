# Phase noise through the quadrupler

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import settling
from .settling import SettlingError
from .spectrum import SpectrumError, phasor, read_columns, time_step

COLUMNS = ("vin", "vout")

FIGURES = ("phase_in_mrad", "phase_out_mrad", "pn_degradation_db", "offset_low_mhz", "offset_high_mhz", "out_4f0_mv",
           "early_out_4f0_mv")

# Periods of f0 in each of the two windows whose 4f0 the settling check compares
PERIODS = 5

# A period must hold a whole number of samples within this fraction of one
PERIOD_TOLERANCE = 1e-4

# Below 1 urad rms in the band the input's phase is rounding error, not noise
FLOOR_RAD2 = 1e-12


class PnoiseError(ValueError):
    """A data file that the phase noise can't be taken from."""


def demodulated_phase(time: np.ndarray, values: np.ndarray, frequency: float, order: int, per_period: int) -> np.ndarray:
    """The phase of harmonic `order` of f0, one value for each whole period of f0, unwrapped.

    Each period's mean of the signal times exp(-j order w0 t) removes every other harmonic
    of f0, so that the spurs of the output do not reach the phase.
    """
    periods = len(values) // per_period
    if periods < 8:
        raise PnoiseError(f"the window holds {periods} periods of f0, too few for a spectrum")
    count = periods * per_period
    mixed = values[:count] * np.exp(-2j * math.pi * order * frequency * time[:count])
    means = mixed.reshape(periods, per_period).mean(axis=1)
    if np.any(np.abs(means) == 0):
        raise PnoiseError(f"harmonic {order} vanishes in a period, so its phase is undefined")
    return np.unwrap(np.angle(means))


def band_power(phase: np.ndarray, rate: float, low: float, high: float) -> float:
    """Mean square of the phase within [low, high] Hz, after its mean and slope are taken out."""
    index = np.arange(len(phase))
    slope, offset = np.polyfit(index, phase, 1)
    residue = phase - (slope * index + offset)
    spectrum = np.fft.rfft(residue) / len(residue)
    frequencies = np.fft.rfftfreq(len(residue), 1 / rate)
    chosen = (frequencies >= low) & (frequencies <= high)
    if not np.any(chosen):
        raise PnoiseError(f"no spectral line lies within {low / 1e6:g} to {high / 1e6:g} MHz "
                          f"at a resolution of {rate / len(residue) / 1e6:g} MHz")
    return float(2 * np.sum(np.abs(spectrum[chosen]) ** 2))


def measure(table: dict, f0: float = 50e6, settle: float = 400e-9, low: float = 1e6, high: float = 10e6) -> dict:
    """Phase noise of the input at f0 and of the output at 4f0 within the same offset band."""
    time = table["time"]
    try:
        step = time_step(time)
    except SpectrumError as error:
        raise PnoiseError(f"time: {error}") from None
    per_period = 1 / (f0 * step)
    if abs(per_period - round(per_period)) > PERIOD_TOLERANCE:
        raise PnoiseError(f"a period of {1e9 / f0:.6g} ns holds {per_period:.6f} samples of {step * 1e12:.6g} ps")
    per_period = round(per_period)
    if not 0 < low < high < f0 / 2:
        raise PnoiseError(f"the offset band {low / 1e6:g} to {high / 1e6:g} MHz must lie between 0 and f0/2")

    # Start the window a whole number of periods after the settling time
    first = int(math.ceil((settle - time[0]) / step / per_period)) * per_period
    if first >= len(time):
        raise PnoiseError(f"the data ends at {time[-1] * 1e9:.1f} ns, before the settling time of {settle * 1e9:.1f} ns")

    # Check the output settled: its 4f0 over the analysis window's first and last periods
    count = PERIODS * per_period
    last = first + ((len(time) - first) // per_period - PERIODS) * per_period
    spacing = (last - first) * step
    if last < first or spacing < settling.TIME_CONSTANT:
        raise SettlingError(f"fewer than two windows: the data from {time[first] * 1e9:.1f} ns to {time[-1] * 1e9:.1f} ns "
                            f"holds no two windows of {PERIODS} periods {settling.TIME_CONSTANT * 1e9:.0f} ns apart")
    output = {}
    for which, start in (("early", first), ("late", last)):
        output[which] = dict(out_4f0_mv=1e3 * abs(phasor(table["vout"][start:start + count], 4 * PERIODS, 4 * f0, time[start])))
    settling.judge(output["early"], output["late"], "the start of the phase-noise window", rows={})

    phases = {}
    for name, order in (("vin", 1), ("vout", 4)):
        phases[name] = demodulated_phase(time[first:], table[name][first:], f0, order, per_period)

    # Compare the band powers
    power = {name: band_power(phase, f0, low, high) for name, phase in phases.items()}
    if not power["vin"] > FLOOR_RAD2:
        raise PnoiseError("the input holds no phase noise in the band, so the ratio is unbounded")
    return dict(phase_in_mrad=1e3 * math.sqrt(power["vin"]), phase_out_mrad=1e3 * math.sqrt(power["vout"]),
                pn_degradation_db=10 * math.log10(power["vout"] / power["vin"]) if power["vout"] > 0 else -200.0,
                offset_low_mhz=low / 1e6, offset_high_mhz=high / 1e6, out_4f0_mv=output["late"]["out_4f0_mv"],
                early_out_4f0_mv=output["early"]["out_4f0_mv"])


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"pnoise: {message}\n")


def main(argv=None) -> int:
    parser = Parser(prog="python3 -m ottprim.analysis.pnoise",
                    description="Print the phase noise of the input at f0 and of the output at 4f0 within one offset "
                                "band, and their ratio in dB, from the pnoise bench's data.")
    parser.add_argument("--data", help="the bench's data file, $SIGNOFF_DIR/pnoise.txt by default")
    parser.add_argument("--f0", type=float, default=50e6, help="input frequency in Hz")
    parser.add_argument("--settle", type=float, default=400e-9, help="seconds from t = 0 to the window")
    parser.add_argument("--low", type=float, default=1e6, help="lowest offset of the band in Hz")
    parser.add_argument("--high", type=float, default=10e6, help="highest offset of the band in Hz")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    if args.data:
        path = Path(args.data)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "pnoise.txt"
    else:
        print("pnoise: no --data and no SIGNOFF_DIR, so there is no data file to read", file=sys.stderr)
        return 2

    # Measure, then print
    try:
        found = measure(read_columns(path, COLUMNS, PnoiseError), args.f0, args.settle, args.low, args.high)
    except (PnoiseError, SettlingError, SpectrumError, OSError) as error:
        print(f"pnoise: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"pnoise: band {args.low / 1e6:g} to {args.high / 1e6:g} MHz", file=sys.stderr, flush=True)
    for name in FIGURES:
        print(f"{name} = {found[name]:.4f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
