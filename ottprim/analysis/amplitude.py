# Quadrupler dynamic range over the input amplitude
#
# The amplitude bench sweeps A from 50 to 450 mV. This module prints the hrr figures of every
# amplitude under names of their own, and for each binding row the contiguous range of
# amplitude where it holds, the range that overlaps the judged span of 100 to 400 mV.
#
# Ends of a range are sweep points, so they are known to the sweep's step of 25 mV. A row that
# holds down to the lowest or up to the highest amplitude of the sweep prints that amplitude
# (50 or 450 mV), and holds at least that far. A row that holds at no point of the judged span
# prints 0 for both ends, an amplitude that no sweep holds, even where it holds outside the
# span. Nothing prints inf or nan.

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import hrr
from .spectrum import SpectrumError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "quadrupler.limits.toml"
DATA = "amplitude.txt"

# The binding rows, and the span of amplitude over which the specification judges them
ROWS = ("out_4f0", "hrr_f0", "hrr_2f0", "hrr_3f0", "core_current")
PLOTTED = ("out_4f0", "hrr_f0", "hrr_2f0", "hrr_3f0")
JUDGED_MV = (100.0, 400.0)

# Windows of benches/amplitude.sp: each segment's first window starts at least this long after its step
WINDOWS = dict(f0=50e6, periods=5, settle=700e-9, resettle=400e-9)

# Sign-off judges every printed value of a row's figure name, so the sweep's figures get names of their own
PREFIX = "sweep_"

# Both ends of the range of a row that holds at no point of the judged span
NOWHERE_MV = 0.0

# Amplitudes within a microvolt are one point, as in the hrr figures
MATCH_MV = hrr.LEVEL_TOLERANCE * 1e3


class AmplitudeError(ValueError):
    """A sweep, specification or folder of runs that the ranges can't be taken from."""


@dataclass(frozen=True)
class Row:
    """A binding row: the hrr figure that it judges and its limits."""

    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str

    def holds(self, value: float) -> bool:
        return (self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum)

    @property
    def limit(self) -> str:
        words = []
        if self.minimum is not None:
            words.append(f"at least {self.minimum:g} {self.unit}")
        if self.maximum is not None:
            words.append(f"at most {self.maximum:g} {self.unit}")
        return " and ".join(words)


@dataclass(frozen=True)
class Range:
    """Where a row holds: the ends of its range in mV, and the judged amplitudes where it fails."""

    row: Row
    lowest_mv: float
    highest_mv: float
    failed_mv: tuple

    @property
    def judged(self) -> bool:
        return not self.failed_mv

    @property
    def nowhere(self) -> bool:
        return self.lowest_mv == NOWHERE_MV

    def describe(self) -> str:
        head = f"{self.row.name} ({self.row.limit})"
        span = f"{JUDGED_MV[0]:g} to {JUDGED_MV[1]:g} mV"
        if self.nowhere:
            return f"{head} holds at no point from {span}"
        where = f"{head} holds from {self.lowest_mv:g} to {self.highest_mv:g} mV"
        if self.judged:
            return f"{where}, at every point from {span}"
        failed = ", ".join(f"{value:g}" for value in self.failed_mv)
        return f"{where}, and fails at {failed} mV within {span}"


def read_toml(path: Path) -> dict:
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AmplitudeError(f"can't read the specification {path}: {error}") from None


def rows(path: Path = LIMITS) -> list:
    """The binding rows from the specification, in the order of ROWS."""
    specified = {spec.get("name"): spec for spec in read_toml(path).get("spec", [])}
    found = []
    for name in ROWS:
        spec = specified.get(name)
        if spec is None:
            raise AmplitudeError(f"{path} has no row {name}")
        bench, _, figure = str(spec.get("figure", "")).partition(".")
        if bench != "hrr" or figure not in hrr.FIGURES:
            raise AmplitudeError(f"row {name} judges {spec.get('figure')!r}, which is not a figure of the hrr bench")
        if "min" not in spec and "max" not in spec:
            raise AmplitudeError(f"row {name} has neither min nor max")
        found.append(Row(name, figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return found


def corner_names(path: Path = LIMITS) -> list:
    """The specification's corners, in its order."""
    names = [corner.get("name") for corner in read_toml(path).get("corner", [])]
    if not names or not all(names):
        raise AmplitudeError(f"{path} names no corner, or a corner without a name")
    return names


def check_sweep(results: list, judged: tuple = JUDGED_MV):
    """Refuse a sweep that repeats an amplitude or lacks a point at either end of the judged span."""
    if not results:
        raise AmplitudeError("the sweep holds no amplitude")
    amplitudes = [result["amplitude_mv"] for result in results]
    for lower, upper in zip(amplitudes, amplitudes[1:]):
        if upper - lower <= MATCH_MV:
            raise AmplitudeError(f"the sweep holds {upper:g} mV twice, so its order is not one of amplitude")
    for end in judged:
        if not any(abs(value - end) <= MATCH_MV for value in amplitudes):
            raise AmplitudeError(f"the sweep holds no point at {end:g} mV, an end of the judged span (it holds "
                                 f"{', '.join(f'{value:g}' for value in amplitudes)} mV)")


def holding_range(row: Row, results: list, judged: tuple = JUDGED_MV) -> Range:
    """The widest contiguous run of sweep points where the row holds that overlaps the judged span.

    `results` are the hrr figures in amplitude order. Of two runs equally wide in mV, the
    lower one is taken.
    """
    amplitudes = [result["amplitude_mv"] for result in results]
    flags = [row.holds(result[row.figure]) for result in results]
    inside = [index for index, value in enumerate(amplitudes) if judged[0] - MATCH_MV <= value <= judged[1] + MATCH_MV]
    failed = tuple(amplitudes[index] for index in inside if not flags[index])

    # Split the sweep into runs of points that hold
    runs, start = [], None
    for index, flag in enumerate(flags + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((start, index - 1))
            start = None

    # Take the widest run that overlaps the judged span
    touching = [run for run in runs if run[0] <= inside[-1] and run[1] >= inside[0]]
    if not touching:
        return Range(row, NOWHERE_MV, NOWHERE_MV, failed)
    first, last = max(touching, key=lambda run: (amplitudes[run[1]] - amplitudes[run[0]], -run[0]))
    return Range(row, amplitudes[first], amplitudes[last], failed)


def ranges(results: list, found_rows: list, judged: tuple = JUDGED_MV) -> list:
    """The range of each row over one sweep."""
    check_sweep(results, judged)
    return [holding_range(row, results, judged) for row in found_rows]


def sweep(path: Path, log=None) -> list:
    """The hrr figures of every amplitude of one data file, in amplitude order."""
    return hrr.figures(hrr.read(path), log=log, **WINDOWS)


def figure_lines(results: list, found: list) -> list:
    """The lines that the post prints: every figure of every amplitude, then each row's range."""
    lines = [f"{PREFIX}{name} = {result[name]:.4f}" for result in results for name in hrr.FIGURES]
    for found_range in found:
        name = found_range.row.name
        lines += [f"{name}_holds_from_mv = {found_range.lowest_mv:.1f}",
                  f"{name}_holds_to_mv = {found_range.highest_mv:.1f}",
                  f"{name}_holds_judged_span = {int(found_range.judged)}"]
    return lines


# Plot of the runs at every corner

def load_runs(folder: Path, corners: list, log=None) -> dict:
    """The hrr figures of each corner's run, from FOLDER/CORNER/amplitude.txt, each sweep checked."""
    folder = Path(folder)
    if not folder.is_dir():
        raise AmplitudeError(f"no folder of runs at {folder}")
    runs = {}
    for corner in corners:
        if log:
            log(f"reading the run at {corner}")
        try:
            runs[corner] = sweep(folder / corner / DATA, log)
            check_sweep(runs[corner])
        except (AmplitudeError, hrr.HrrError, SpectrumError, OSError) as error:
            raise AmplitudeError(f"the run at {corner}: {error}") from None
    return runs


def plot(path: Path, runs: dict, found_rows: list, note: str):
    """HRR at f0, 2f0 and 3f0 and the 4f0 output against amplitude, one line per corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    panels = [row for name in PLOTTED for row in found_rows if row.name == name]
    figure, axes = pyplot.subplots(2, 2, figsize=(10, 7.8), dpi=100, sharex=True)
    for axis, row in zip(axes.flat, panels):
        axis.axvspan(*JUDGED_MV, color="0.92", label=f"judged, {JUDGED_MV[0]:g} to {JUDGED_MV[1]:g} mV")
        for corner, results in runs.items():
            axis.plot([result["amplitude_mv"] for result in results], [result[row.figure] for result in results],
                      ".-", linewidth=1, label=corner)
        for bound in (row.minimum, row.maximum):
            if bound is not None:
                axis.axhline(bound, color="red", linestyle="--", linewidth=1, label="limit")
        axis.set_title(f"{row.name}, {row.limit}", fontsize=10)
        axis.set_ylabel(row.unit)
        axis.grid(alpha=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("input amplitude A, mV peak on each leg")
    axes.flat[0].legend(fontsize=8, loc="best")
    figure.text(0.01, 0.005, note, fontsize=7, va="bottom")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def range_table(found: dict) -> str:
    """Markdown table of each corner's ranges."""
    lines = ["| corner | row | holds from mV | holds to mV | holds from 100 to 400 mV |", "|---|---|---|---|---|"]
    for corner, corner_ranges in found.items():
        for found_range in corner_ranges:
            ends = ["none", "none"] if found_range.nowhere else [f"{found_range.lowest_mv:g}", f"{found_range.highest_mv:g}"]
            verdict = "yes" if found_range.judged else "no, fails at " + ", ".join(f"{value:g}" for value in found_range.failed_mv)
            lines.append(f"| {corner} | {found_range.row.name} | {ends[0]} | {ends[1]} | {verdict} |")
    return "\n".join(lines)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"amplitude: {message}\n")


def main(argv=None) -> int:
    parser = Parser(prog="python3 -m ottprim.analysis.amplitude",
                    description="Print the quadrupler's figures at every amplitude of the amplitude bench, and the range "
                                "of amplitude where each binding row holds; or plot the runs of every corner.")
    parser.add_argument("--data", help=f"the bench's data file, $SIGNOFF_DIR/{DATA} by default")
    parser.add_argument("--plot", help="draw the runs of every corner into this PNG, with --runs")
    parser.add_argument("--runs", help=f"a folder of sign-off runs, RUNS/CORNER/{DATA}, for --plot")
    parser.add_argument("--note", default="", help="words under the plot on how the runs were made")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    def log(line):
        print("amplitude: " + line.removeprefix("hrr: "), file=sys.stderr, flush=True)

    # Check the arguments
    if bool(args.plot) != bool(args.runs) or (args.plot and args.data):
        print("amplitude: --plot and --runs go together, and without --data", file=sys.stderr)
        return 2
    if args.plot:
        return plot_command(Path(args.plot), Path(args.runs), args.note, log)
    if args.data:
        path = Path(args.data)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA
    else:
        print("amplitude: no --data and no SIGNOFF_DIR, so there is no data file to read", file=sys.stderr)
        return 2

    # Take every figure and range before printing any
    try:
        results = sweep(path, log)
        found = ranges(results, rows())
    except (AmplitudeError, hrr.HrrError, SpectrumError, OSError) as error:
        log(str(error))
        return 1
    for found_range in found:
        log(found_range.describe())

    # Print the figures
    print("\n".join(figure_lines(results, found)), flush=True)
    return 0


def plot_command(path: Path, folder: Path, note: str, log) -> int:
    """Plot every corner's run, and print each corner's ranges."""
    try:
        found_rows = rows()
        runs = load_runs(folder, corner_names(), log)
        found = {corner: ranges(results, found_rows) for corner, results in runs.items()}
    except (AmplitudeError, OSError) as error:
        log(str(error))
        return 1

    # Name the runs under the plot
    lines = [f"Bench amplitude (benches/amplitude.sp), runs in {folder}/CORNER/{DATA}", note,
             f"Drawn by python3 -m ottprim.analysis.amplitude --plot {path} --runs {folder}"]
    try:
        plot(path, runs, found_rows, "\n".join(line for line in lines if line))
    except OSError as error:
        log(f"can't write {path}: {error}")
        return 1
    log(f"wrote {path}")
    print(range_table(found), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
