# Settling check of the windowed benches
#
# Every amplitude (or other step) of a windowed bench is measured over two windows of whole f0
# periods, at least one coupling time constant apart. The later window's figures are the ones
# reported. A run fails where the 4f0 moves by more than 1 % between the two windows, or where an
# HRR within 15 dB of its row moves by more than 0.5 dB. With the windows a time constant apart,
# the error that an exponential decay leaves in the later window is no larger than the change
# between the two, so a run that passes carries at most that error.

import math
from dataclasses import dataclass

from .spectrum import Segment, SpectrumError, Window, last_periods

# The gates' coupling time constant on the extracted block, the least spacing the check accepts. The
# output's f0 and 3f0 decay with 75 to 79 ns at tt under mismatch (doc/quadrupler.md, section Settling).
TIME_CONSTANT = 100e-9

# Largest change between the two windows
HRR_STEP_DB = 0.5
OUTPUT_STEP = 0.01

# An HRR this far above its row is judged by neither window, so its change is not checked
REACH_DB = 15.0

# The rows that judge each HRR figure: on a nominal run the binding rows of signoff/quadrupler.limits.toml,
# on a mismatch sample the 40-sample rows of that file and of signoff/quadrupler.toml
ROWS_DB = {"hrr_f0_db": 30.0, "hrr_2f0_db": 20.0, "hrr_3f0_db": 30.0}
SAMPLE_ROWS_DB = {"hrr_f0_db": 25.0, "hrr_2f0_db": 20.0, "hrr_3f0_db": 30.0}

# Prefix of the earlier window's figures in a post script's report
EARLY = "early_"

# Periods of f0 that a spacing may fall short of a whole number by, from rounding of the step
PERIOD_SLACK = 1e-6


class SettlingError(ValueError):
    """Windows that can't be placed, or figures that moved between them."""


@dataclass(frozen=True)
class WindowPair:
    """The two windows of one segment, the later one reported."""

    early: Window
    late: Window


def check_spacing(spacing: float, least: float = TIME_CONSTANT):
    """Refuse windows closer than the coupling time constant, which could not show its decay."""
    if not spacing >= least:
        raise SettlingError(f"the windows are {spacing * 1e9:.1f} ns apart, closer than the coupling time constant "
                            f"of {least * 1e9:.1f} ns")


def check_run_length(settle: float, end: float):
    """Refuse a settling time that the run does not reach."""
    if settle >= end:
        raise SettlingError(f"the settling time of {settle * 1e9:.1f} ns is longer than the run, which ends at "
                            f"{end * 1e9:.1f} ns")


def window_pair(segment: Segment, time0: float, step: float, frequency: float, periods: int, earliest: float,
                spacing: float) -> WindowPair:
    """The segment's last `periods` whole periods, and the same length a whole number of periods earlier.

    The earlier window starts at least `spacing` before the later one, and no sooner than
    `earliest`; a segment that cannot hold both is refused.
    """
    check_spacing(spacing)
    try:
        late = last_periods(segment, time0, step, frequency, periods, earliest)
    except SpectrumError as problem:
        raise SettlingError(str(problem)) from None

    # Step back a whole number of periods
    gap = math.ceil(spacing * frequency - PERIOD_SLACK)
    per_period = round(1 / (frequency * step))
    first = late.first - gap * per_period
    start = time0 + first * step
    bound = max(earliest, time0 + segment.first * step)
    if first < segment.first or start < bound - 1e-3 * step:
        raise SettlingError(f"fewer than two windows: the segment from {segment.start * 1e9:.1f} ns to "
                            f"{(time0 + segment.last * step) * 1e9:.1f} ns holds its last {periods} periods from "
                            f"{late.start * 1e9:.1f} ns, and a second window {gap} periods earlier would start at "
                            f"{start * 1e9:.1f} ns, before {bound * 1e9:.1f} ns")
    return WindowPair(Window(first, late.count, start), late)


def rows_of_run(seed: str | None) -> dict:
    """The HRR rows that judge a run: sign-off sets SIGNOFF_SEED on a mismatch sample and leaves it empty otherwise."""
    return SAMPLE_ROWS_DB if seed else ROWS_DB


def changes(early: dict, late: dict, outputs: tuple = ("out_4f0_mv",), rows: dict = ROWS_DB) -> list:
    """Each figure that moved too far between the two windows, as a line naming both values."""
    problems = []

    # Compare each output level
    for name in outputs:
        before, after = early[name], late[name]
        if not after > 0:
            problems.append(f"{name} reads {after:.4g} in the later window, not positive")
            continue
        # Take the larger over the smaller, so that a rise and a fall of one size count alike
        change = max(before, after) / min(before, after) - 1 if before > 0 else math.inf
        if change > OUTPUT_STEP:
            sign = "+" if after > before else "-"
            problems.append(f"{name} moved {sign}{change * 100:.2f} % between the windows ({before:.4g} then {after:.4g}), "
                            f"more than {OUTPUT_STEP * 100:g} %")

    # Compare each HRR near its row
    for name, row in rows.items():
        if name not in late:
            continue
        before, after = early[name], late[name]
        if min(before, after) >= row + REACH_DB:
            continue
        if abs(after - before) > HRR_STEP_DB:
            problems.append(f"{name} moved {after - before:+.2f} dB between the windows ({before:.2f} then {after:.2f} dB, "
                            f"row {row:g} dB), more than {HRR_STEP_DB:g} dB")
    return problems


def judge(early: dict, late: dict, where: str, outputs: tuple = ("out_4f0_mv",), rows: dict = ROWS_DB):
    """Raise SettlingError naming both windows' figures where any moved too far."""
    problems = changes(early, late, outputs, rows)
    if problems:
        raise SettlingError(f"not settled at {where}: " + "; ".join(problems))


def early_lines(early: dict, names: tuple) -> list:
    """The earlier window's figures as report lines, each name prefixed."""
    return [f"{EARLY}{name} = {early[name]:.4f}" for name in names]
