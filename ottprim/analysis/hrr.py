# Quadrupler HRR figures

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from .spectrum import SpectrumError, Window, last_periods, phasor, read_columns, segments, time_step

COLUMNS = ("outp", "outn", "tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn", "da", "db", "idd", "iin", "amp")

FIGURES = ("amplitude_mv", "out_4f0_mv", "hrr_f0_db", "hrr_2f0_db", "hrr_3f0_db", "idd_ua", "offset_mv",
           "quad_phase_deg", "quad_balance_db", "d_a_mean_v", "d_a_min_v", "d_b_mean_v", "d_b_min_v", "d_min_v",
           "iin_f0_ua", "zin_ohm")

# Sign-off parses numbers, so a spur of exactly zero reads as this many dB rather than inf
CEILING_DB = 200.0

# Amplitudes within a microvolt are one step
LEVEL_TOLERANCE = 1e-6


class HrrError(ValueError):
    """A data file that the figures can't be taken from."""


def ns(seconds: float) -> str:
    return f"{seconds * 1e9:.1f} ns"


def ratio_db(signal: float, spur: float) -> float:
    """20 log10(signal / spur), held within plus and minus CEILING_DB."""
    if spur == 0:
        return CEILING_DB if signal > 0 else 0.0
    if signal == 0:
        return -CEILING_DB
    return max(-CEILING_DB, min(CEILING_DB, 20 * math.log10(signal / spur)))


def wrap_degrees(angle: float) -> float:
    """An angle in degrees wrapped to (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def read(path: Path) -> dict:
    """The columns of the bench's data file, each one checked present."""
    return read_columns(path, COLUMNS, HrrError)


def segment_figures(table: dict, window: Window, f0: float, periods: int, amplitude: float) -> dict:
    """The figures of one window, which holds `periods` whole periods of f0."""
    def take(name):
        return window.take(table[name])

    def tone(values, order=1):
        return phasor(values, order * periods, order * f0, window.start)

    # Take the output's harmonics
    out = take("outp") - take("outn")
    harmonic = {order: abs(tone(out, order)) for order in (1, 2, 3, 4)}

    # Check the supply current
    idd = float(np.mean(take("idd")))
    if not idd > 0:
        raise HrrError(f"the mean of idd is {idd * 1e6:.4g} uA, not positive; the deck must write the current into the block")

    # Compare the quadrature phases at f0
    in_phase = (tone(take("dap") - take("dan")) + tone(take("tbp") - take("tbn"))) / 2
    quadrature = (tone(take("tap") - take("tan")) + tone(take("dbp") - take("dbn"))) / 2
    if in_phase == 0 or quadrature == 0:
        raise HrrError("the gates hold no f0 tone, so the quadrature can't be measured")

    # Take the input current at f0
    current = abs(tone(take("iin")))
    if current == 0:
        raise HrrError("iin holds no f0 tone, so the input impedance is unbounded")

    da, db = take("da"), take("db")
    return dict(
        amplitude_mv=amplitude * 1e3,
        out_4f0_mv=harmonic[4] * 1e3,
        hrr_f0_db=ratio_db(harmonic[4], harmonic[1]),
        hrr_2f0_db=ratio_db(harmonic[4], harmonic[2]),
        hrr_3f0_db=ratio_db(harmonic[4], harmonic[3]),
        idd_ua=idd * 1e6,
        offset_mv=abs(float(np.mean(out))) * 1e3,
        quad_phase_deg=wrap_degrees(math.degrees(cmath.phase(quadrature / in_phase)) - 90.0),
        quad_balance_db=20 * math.log10(abs(quadrature) / abs(in_phase)),
        d_a_mean_v=float(np.mean(da)),
        d_a_min_v=float(np.min(da)),
        d_b_mean_v=float(np.mean(db)),
        d_b_min_v=float(np.min(db)),
        d_min_v=float(min(np.min(da), np.min(db))),
        iin_f0_ua=current * 1e6,
        zin_ohm=amplitude / current,
    )


def amplitude_windows(table: dict, f0: float, periods: int, settle: float, resettle: float, error: type = None,
                      log=None, name: str = "hrr") -> list:
    """Each amplitude segment's level and window, in time order.

    Each window is the last `periods` whole periods of its segment; the first must start at
    least `settle` after t = 0, each later one at least `resettle` after its step. Problems
    raise the caller's error class.
    """
    error = error or HrrError
    log = log or (lambda line: None)
    time = table["time"]
    try:
        step = time_step(time)
    except SpectrumError as problem:
        raise error(f"time: {problem}") from None

    # Take runs of a period or more as segments, shorter ones as the edges of steps
    try:
        found = segments(time, table["amp"], max(1, math.floor(1 / (f0 * step))), LEVEL_TOLERANCE)
    except SpectrumError as problem:
        raise error(f"amp: {problem}") from None
    log(f"{name}: read {len(time)} samples, {len(found)} segments")

    # Take each segment's window
    windows = []
    for index, segment in enumerate(found):
        amplitude = segment.level
        if not amplitude > 0:
            raise error(f"the segment from {ns(segment.start)} holds an amplitude of {amplitude * 1e3:g} mV, not positive")
        earliest = settle if index == 0 else segment.start + resettle
        try:
            window = last_periods(segment, time[0], step, f0, periods, earliest)
        except SpectrumError as problem:
            raise error(f"at {amplitude * 1e3:g} mV: {problem}") from None
        log(f"{name}: {amplitude * 1e3:g} mV from {ns(segment.start)}, window {ns(window.start)} "
            f"to {ns(window.start + window.count * step)}")
        windows.append((amplitude, window))
    return windows


def figures(table: dict, f0: float = 50e6, periods: int = 10, settle: float = 600e-9, resettle: float = 300e-9,
            log=None) -> list:
    """The figures of every amplitude segment, in amplitude order, with windows as amplitude_windows takes them."""
    results = [segment_figures(table, window, f0, periods, amplitude)
               for amplitude, window in amplitude_windows(table, f0, periods, settle, resettle, HrrError, log)]

    # Sort by amplitude, ties in time order
    return sorted(results, key=lambda result: result["amplitude_mv"])


class Parser(argparse.ArgumentParser):
    def __init__(self, name: str, **kwargs):
        super().__init__(**kwargs)
        self.name = name

    def error(self, message):
        self.exit(2, f"{self.name}: {message}\n")


def windowed_main(argv, name: str, description: str, columns: tuple, figures_of, names: tuple, error: type,
                  periods: int, settle: float, resettle: float) -> int:
    """Read a stepped-amplitude bench's data, take its figures per amplitude and print them, as name = value."""
    parser = Parser(name, prog=f"python3 -m ottprim.analysis.{name}", description=description)
    parser.add_argument("--data", help=f"the bench's data file, $SIGNOFF_DIR/{name}.txt by default")
    parser.add_argument("--f0", type=float, default=50e6, help="input frequency in Hz")
    parser.add_argument("--periods", type=int, default=periods, help="f0 periods in each window")
    parser.add_argument("--settle", type=float, default=settle, help="seconds from t = 0 to the first window")
    parser.add_argument("--resettle", type=float, default=resettle, help="seconds from each later step to its window")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    # Check the arguments
    if not args.f0 > 0 or args.periods < 1 or not args.settle >= 0 or not args.resettle >= 0:
        print(f"{name}: --f0 and --periods must be positive, --settle and --resettle not negative", file=sys.stderr)
        return 2
    if args.data:
        path = Path(args.data)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.txt"
    else:
        print(f"{name}: no --data and no SIGNOFF_DIR, so there is no data file to read", file=sys.stderr)
        return 2

    # Take every figure before printing any
    def log(line):
        print(line, file=sys.stderr, flush=True)

    try:
        results = figures_of(read_columns(path, columns, error), args.f0, args.periods, args.settle, args.resettle, log)
    except (error, SpectrumError, OSError) as problem:
        print(f"{name}: {problem}", file=sys.stderr, flush=True)
        return 1

    # Print the figures
    for result in results:
        for figure in names:
            print(f"{figure} = {result[figure]:.4f}")
    sys.stdout.flush()
    return 0


def main(argv=None) -> int:
    return windowed_main(argv, "hrr", "Print the quadrupler's HRR figures, once per input amplitude, from the hrr bench's data.",
                         COLUMNS, figures, FIGURES, HrrError, periods=10, settle=600e-9, resettle=300e-9)


if __name__ == "__main__":
    sys.exit(main())
