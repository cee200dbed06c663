# Coherent-sampled spectrum

import cmath
import math
from pathlib import Path
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline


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


# Named columns and amplitude segments

# A run prints nine significant digits, so a sample time sits up to half a unit of the last
# digit off its grid: 2.5e-3 of a 20 ps step at 100 us. One percent of a step covers that
# and still refuses an adaptive time step that was never linearized.
GRID_TOLERANCE = 0.01

# The step must divide the period to this fraction of a sample, so that the window's
# length is off by far less than one sample
PERIOD_TOLERANCE = 1e-4


def first_bad_line(lines: list, count: int, offset: int) -> str:
    # Find the first line that is not `count` numbers, for the message
    for number, line in enumerate(lines, start=offset):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = None
        if values is None or len(values) != count:
            return f"line {number} is not {count} numbers: '{line.strip()[:80]}'"
    return "a line is not numbers"


def read_table(text: str) -> dict:
    """Columns by name of a wrdata file written with wr_singlescale and wr_vecnames.

    The first line holds the names, `time` first; every later line holds one number per
    name. Names are lower-cased, as ngspice prints them.
    """
    if text is None or not text.strip():
        raise SpectrumError("the data file is empty")
    lines = text.splitlines()
    header = next(index for index, line in enumerate(lines) if line.strip())
    names = [name.lower() for name in lines[header].split()]

    # Check the header
    numbers = 0
    for name in names:
        try:
            float(name)
            numbers += 1
        except ValueError:
            pass
    if numbers == len(names):
        raise SpectrumError("the first line holds numbers, not column names; the deck must set wr_vecnames")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SpectrumError(f"the header names {', '.join(repeated)} more than once; the deck must set wr_singlescale")
    if names[0] != "time":
        raise SpectrumError(f"the first column is '{names[0]}', not time")

    # Read the rows
    body = lines[header + 1:]
    if not any(line.strip() for line in body):
        raise SpectrumError("the data file holds column names but no rows")
    try:
        table = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError:
        raise SpectrumError(first_bad_line(body, len(names), header + 2)) from None
    if table.shape[1] != len(names):
        raise SpectrumError(first_bad_line(body, len(names), header + 2))
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        row = int(np.argmin(finite))
        raise SpectrumError(f"the row at time {table[row, 0]:.6g} s holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def time_step(time: np.ndarray) -> float:
    """The step of an evenly sampled, rising time column."""
    if len(time) < 2:
        raise SpectrumError(f"the data holds {len(time)} sample, too few for a time step")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise SpectrumError("the time column does not rise")
    drift = np.abs(time - (time[0] + step * np.arange(len(time))))
    worst = int(np.argmax(drift))
    if drift[worst] > GRID_TOLERANCE * step:
        raise SpectrumError(f"the time steps are uneven: the sample at {time[worst]:.6g} s lies {drift[worst] / step:.3g} "
                            f"of a step off the grid of {step:.6g} s; the deck must linearize")
    return step


def resample(table: dict, step: float, held: tuple = ()) -> dict:
    """Every column of a table on the simulator's own time points, moved onto an even grid of `step`.

    ngspice's linearize draws straight lines between time points. At a 100 ps step that leaves
    an error near -55 dB of a 200 MHz tone, which the uneven steps spread over every bin. A
    cubic spline through the same points is accurate to about -120 dB. Columns in `held` are
    levels that step, so each grid time takes the value of the last time point at or before it.
    """
    if not step > 0:
        raise SpectrumError(f"a grid step of {step:g} s is not positive")
    time = table["time"]
    if len(time) < 4:
        raise SpectrumError(f"the data holds {len(time)} time points, too few for a spline")
    missing = [name for name in held if name not in table]
    if missing:
        raise SpectrumError(f"no column {', '.join(missing)} to hold")

    # Drop repeated time points, which ngspice writes at some breakpoints
    keep = np.concatenate((np.diff(time) != 0, [True]))
    time = time[keep]
    if np.any(np.diff(time) < 0):
        worst = int(np.argmin(np.diff(time)))
        raise SpectrumError(f"the time column falls from {time[worst]:.6g} s to {time[worst + 1]:.6g} s")

    # Lay the grid over the run
    count = int(np.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1
    grid = time[0] + step * np.arange(count)
    last = np.searchsorted(time, grid, side="right") - 1

    # Move each column
    moved = {"time": grid}
    for name, values in table.items():
        if name == "time":
            continue
        values = values[keep]
        moved[name] = values[last] if name in held else CubicSpline(time, values)(grid)
    return moved


@dataclass(frozen=True)
class Segment:
    """A run of samples that hold one level, samples first to last inclusive.

    `start` is the time of the first sample after the previous segment, or of the data's
    first sample, so that a step's edge counts as settling time of the segment after it.
    """

    level: float
    first: int
    last: int
    start: float


@dataclass(frozen=True)
class Window:
    """`count` samples from sample `first`, whose time is `start`."""

    first: int
    count: int
    start: float

    def take(self, values: np.ndarray) -> np.ndarray:
        return values[self.first:self.first + self.count]


def segments(time: np.ndarray, level: np.ndarray, shortest: int, tolerance: float) -> list:
    """Runs of a piecewise-constant level that last at least `shortest` samples, in time order.

    Samples within `tolerance` of their neighbour hold the same level. Shorter runs between
    two segments are the edges of a step, where the level passes from one value to the next;
    anywhere else, or outside the values on either side, they are an error.
    """
    if len(level) == 0:
        raise SpectrumError("the data holds no samples")

    # Split at every change of level
    breaks = np.flatnonzero(np.abs(np.diff(level)) > tolerance) + 1
    bounds = zip(np.concatenate(([0], breaks)), np.concatenate((breaks, [len(level)])))
    runs = [(int(first), int(end) - 1) for first, end in bounds]
    for first, last in runs:
        if np.ptp(level[first:last + 1]) > tolerance:
            raise SpectrumError(f"the level drifts by {np.ptp(level[first:last + 1]):.3g} from {time[first]:.6g} s "
                                f"to {time[last]:.6g} s instead of holding")
    long = [run for run in runs if run[1] - run[0] + 1 >= shortest]
    if not long:
        raise SpectrumError(f"no level holds for {shortest} samples, so the data has no segment")

    # Refuse stray runs at either end
    if long[0][0] > 0:
        raise SpectrumError(f"the samples from {time[0]:.6g} s to {time[long[0][0] - 1]:.6g} s hold no steady level")
    if long[-1][1] < len(level) - 1:
        raise SpectrumError(f"the samples from {time[long[-1][1] + 1]:.6g} s to {time[-1]:.6g} s hold no steady level")

    # Check each step's edge
    found = []
    for index, (first, last) in enumerate(long):
        begin = 0 if index == 0 else long[index - 1][1] + 1
        if begin < first:
            before, after = level[begin - 1], level[first]
            edge = level[begin:first]
            low, high = min(before, after) - tolerance, max(before, after) + tolerance
            if edge.min() < low or edge.max() > high:
                raise SpectrumError(f"the samples from {time[begin]:.6g} s to {time[first - 1]:.6g} s leave the step "
                                    f"from {before:.6g} to {after:.6g}")
        found.append(Segment(float(np.median(level[first:last + 1])), first, last, float(time[begin])))
    return found


def last_periods(segment: Segment, time0: float, step: float, frequency: float, periods: int,
                 earliest: float) -> Window:
    """The last `periods` whole periods of a segment on the grid time0 + n step, starting no sooner than `earliest`."""
    per_period = 1 / (frequency * step)
    if abs(per_period - round(per_period)) > PERIOD_TOLERANCE:
        raise SpectrumError(f"a period of {1e9 / frequency:.6g} ns holds {per_period:.6f} samples of {step * 1e12:.6g} ps, "
                            "so a window is not whole periods")
    count = periods * round(per_period)
    first = segment.last + 1 - count
    start = time0 + first * step

    # Keep the window settled
    bound = max(earliest, time0 + segment.first * step)
    if first < segment.first or start < bound - 1e-3 * step:
        raise SpectrumError(f"short window: the last {periods} periods start at {start * 1e9:.1f} ns, and must start at "
                            f"or after {bound * 1e9:.1f} ns to have settled (segment from {segment.start * 1e9:.1f} ns "
                            f"to {(time0 + segment.last * step) * 1e9:.1f} ns)")
    return Window(first, count, start)


def read_columns(path, columns, error: type) -> dict:
    """The named columns of a bench's data file, each one checked present; problems raise the caller's error class."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no data file at {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as problem:
        raise error(f"{path} is not text ({problem.reason})") from None
    try:
        table = read_table(text)
    except SpectrumError as problem:
        raise error(f"{path}: {problem}") from None
    missing = [name for name in columns if name not in table]
    if missing:
        raise error(f"{path} has no column {', '.join(missing)} (it holds {' '.join(table)})")
    return table
