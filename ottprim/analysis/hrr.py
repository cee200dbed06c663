# Quadrupler HRR figures

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import settling
from .settling import SettlingError
from .spectrum import SpectrumError, Window, phasor, read_columns, resample, segments, time_step

COLUMNS = ("outp", "outn", "tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn", "da", "db", "idd", "iin", "amp")

FIGURES = ("amplitude_mv", "out_4f0_mv", "hrr_f0_db", "hrr_2f0_db", "hrr_3f0_db", "idd_ua", "offset_mv",
           "quad_phase_deg", "quad_balance_db", "d_a_mean_v", "d_a_min_v", "d_b_mean_v", "d_b_min_v", "d_min_v",
           "iin_f0_ua", "zin_ohm")

# Figures that the settling check compares, printed for the earlier window too
SETTLED = ("out_4f0_mv", "hrr_f0_db", "hrr_2f0_db", "hrr_3f0_db")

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


def amplitude_windows(table: dict, f0: float, periods: int, settle: float, resettle: float, spacing: float,
                      error: type = None, log=None, name: str = "hrr") -> list:
    """Each amplitude segment's level and pair of windows, in time order.

    The later window is the last `periods` whole periods of its segment, the earlier one the
    same length at least `spacing` before it. The earlier window of the first segment must
    start at least `settle` after t = 0, that of each later one at least `resettle` after its
    step. Problems raise the caller's error class, and the placing of windows SettlingError.
    """
    error = error or HrrError
    log = log or (lambda line: None)
    time = table["time"]
    try:
        step = time_step(time)
    except SpectrumError as problem:
        raise error(f"time: {problem}") from None
    settling.check_spacing(spacing)
    settling.check_run_length(settle, time[-1])

    # Take runs of a period or more as segments, shorter ones as the edges of steps
    try:
        found = segments(time, table["amp"], max(1, math.floor(1 / (f0 * step))), LEVEL_TOLERANCE)
    except SpectrumError as problem:
        raise error(f"amp: {problem}") from None
    log(f"{name}: read {len(time)} samples, {len(found)} segments")

    # Take each segment's windows
    windows = []
    for index, segment in enumerate(found):
        amplitude = segment.level
        if not amplitude > 0:
            raise error(f"the segment from {ns(segment.start)} holds an amplitude of {amplitude * 1e3:g} mV, not positive")
        earliest = settle if index == 0 else segment.start + resettle
        try:
            pair = settling.window_pair(segment, time[0], step, f0, periods, earliest, spacing)
        except SettlingError as problem:
            raise SettlingError(f"at {amplitude * 1e3:g} mV: {problem}") from None
        log(f"{name}: {amplitude * 1e3:g} mV from {ns(segment.start)}, windows from {ns(pair.early.start)} "
            f"and {ns(pair.late.start)}, each {ns(pair.late.count * step)}")
        windows.append((amplitude, pair))
    return windows


def figures(table: dict, f0: float = 50e6, periods: int = 5, settle: float = 800e-9, resettle: float = 400e-9,
            spacing: float = settling.TIME_CONSTANT, log=None, rows: dict = settling.ROWS_DB) -> list:
    """The later window's figures of every amplitude segment, in amplitude order, each checked settled.

    Each HRR within reach of its row in `rows` is held to the check. Each result holds the
    earlier window's figures under `early` and the two windows' starts.
    """
    return settled_figures(table, segment_figures, f0, periods, settle, resettle, spacing, HrrError, log, "hrr",
                           ("out_4f0_mv",), rows)


def settled_figures(table: dict, figures_of, f0: float, periods: int, settle: float, resettle: float, spacing: float,
                    error: type, log, name: str, outputs: tuple, rows: dict) -> list:
    """Each amplitude's later-window figures from `figures_of`, checked against its earlier window, in amplitude order."""
    results = []
    for amplitude, pair in amplitude_windows(table, f0, periods, settle, resettle, spacing, error, log, name):
        early = figures_of(table, pair.early, f0, periods, amplitude)
        late = figures_of(table, pair.late, f0, periods, amplitude)
        settling.judge(early, late, f"{amplitude * 1e3:g} mV", outputs=outputs, rows=rows)
        results.append(dict(late, early=early, early_window_ns=pair.early.start * 1e9, window_ns=pair.late.start * 1e9))

    # Sort by amplitude, ties in time order
    return sorted(results, key=lambda result: result["amplitude_mv"])


def report_lines(result: dict, names: tuple, settled: tuple) -> list:
    """One amplitude's report: the later window's figures, then the windows' starts and the earlier window's figures."""
    lines = [f"{figure} = {result[figure]:.4f}" for figure in names]
    lines += [f"window_ns = {result['window_ns']:.1f}", f"early_window_ns = {result['early_window_ns']:.1f}"]
    return lines + settling.early_lines(result["early"], settled)


class Parser(argparse.ArgumentParser):
    def __init__(self, name: str, **kwargs):
        super().__init__(**kwargs)
        self.name = name

    def error(self, message):
        self.exit(2, f"{self.name}: {message}\n")


def windowed_main(argv, name: str, description: str, columns: tuple, figures_of, names: tuple, error: type,
                  periods: int, settle: float, resettle: float, settled: tuple) -> int:
    """Read a stepped-amplitude bench's data, take its figures per amplitude and print them, as name = value."""
    parser = Parser(name, prog=f"python3 -m ottprim.analysis.{name}", description=description)
    parser.add_argument("--data", help=f"the bench's data file, $SIGNOFF_DIR/{name}.txt by default")
    parser.add_argument("--f0", type=float, default=50e6, help="input frequency in Hz")
    parser.add_argument("--periods", type=int, default=periods, help="f0 periods in each window")
    parser.add_argument("--settle", type=float, default=settle, help="seconds from t = 0 to the first window")
    parser.add_argument("--resettle", type=float, default=resettle, help="seconds from each later step to its first window")
    parser.add_argument("--spacing", type=float, default=settling.TIME_CONSTANT,
                        help="least seconds between the starts of each step's two windows")
    parser.add_argument("--grid", type=float,
                        help="seconds between samples of a cubic spline through the simulator's own time points, "
                             "for a deck that writes them without linearize")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    # Check the arguments
    if not args.f0 > 0 or args.periods < 1 or not args.settle >= 0 or not args.resettle >= 0 or not args.spacing > 0:
        print(f"{name}: --f0, --periods and --spacing must be positive, --settle and --resettle not negative", file=sys.stderr)
        return 2
    if args.grid is not None and not args.grid > 0:
        print(f"{name}: --grid must be positive", file=sys.stderr)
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
        rows = settling.rows_of_run(os.environ.get("SIGNOFF_SEED"))
        log(f"{name}: HRRs held to rows of {', '.join(f'{row:g}' for row in rows.values())} dB at f0, 2f0 and 3f0")
        table = read_columns(path, columns, error)
        if args.grid:
            log(f"{name}: {len(table['time'])} time points moved onto a grid of {args.grid * 1e12:g} ps by cubic spline")
            table = resample(table, args.grid, held=("amp",))
        results = figures_of(table, args.f0, args.periods, args.settle, args.resettle, args.spacing, log, rows)
    except (error, SettlingError, SpectrumError, OSError) as problem:
        print(f"{name}: {problem}", file=sys.stderr, flush=True)
        return 1

    # Print the figures
    for result in results:
        for line in report_lines(result, names, settled):
            print(line)
    sys.stdout.flush()
    return 0


def main(argv=None) -> int:
    return windowed_main(argv, "hrr", "Print the quadrupler's HRR figures, once per input amplitude, from the hrr bench's data.",
                         COLUMNS, figures, FIGURES, HrrError, periods=5, settle=800e-9, resettle=400e-9, settled=SETTLED)


if __name__ == "__main__":
    sys.exit(main())
