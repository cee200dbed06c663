# Quadrupler 2f0 against quadrature error

import argparse
import cmath
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from . import fourier, settling
from ..blocks import study
from .hrr import ratio_db, wrap_degrees
from .second_run import RunError, agree, run_text
from .settling import SettlingError
from .spectrum import SpectrumError, phasor, read_columns, read_table, segments, time_step

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = "benches/phase_error.sp.j2"
GENERATOR = "python3 -m ottprim.analysis.phase_error --deck benches/phase_error.sp"
DATA = "phase_error.txt"

# Drive of the bench
F0 = 50e6
VCM = 1.2
GAIN = 0.85
RAMP = 40e-9
PERIODS = 5

# Settling before each segment's first window, from t = 0, after an amplitude step and after a
# phase or balance step. A phase or balance step moves no bias point, so its first window starts
# sooner: at ss_hot_rclow, 100 ns gave every 2f0 phasor within 0.04 mV and both sensitivities
# within 1 % of a run with 400 ns. The second window follows at least SPACING later.
SETTLE = 600e-9
RESETTLE = 200e-9
RETUNE = 100e-9
SPACING = settling.TIME_CONSTANT

# Figures that the settling check compares, with the HRR's row
SETTLED = ("out_4f0_mv", "hrr_2f0_db")
SETTLED_ROWS = {"hrr_2f0_db": settling.ROWS_DB["hrr_2f0_db"]}

# Points of the sweep
AMPLITUDES = (0.1, 0.4)
ERRORS_DEG = (-5.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 5.0)
IMBALANCES_DB = (-1.0, -0.5, -0.25, 0.0, 0.25, 0.5, 1.0)
DEGREE_PAIR = (-1.0, 1.0)
DECIBEL_PAIR = (-0.25, 0.25)

COLUMNS = ("outp", "outn", "tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn", "point", "amp", "error_deg",
           "imbalance_db")
FIGURES = ("point", "phase_error_deg", "imbalance_db", "amplitude_mv", "out_4f0_mv", "out_2f0_mv", "hrr_2f0_db",
           "gate_phase_deg", "gate_balance_db")
SENSITIVITIES = ("sens_amplitude_mv", "sens_2f0_mv_per_deg", "sens_2f0_mv_per_db")

# Targets within a microvolt, a micro-degree or a micro-dB are one value
LEVEL_TOLERANCE = 1e-6

# The hand rotation must meet the bench within 1.5 times either way. A factor of 2 then fails
# by a clear margin, while the windows and settling move the bench's figures by under 1 %.
TOLERANCE = 1.5

# Point of the second calculation
SECOND_CORNER = "ss_hot_rclow"
SECOND_AMPLITUDE = 0.1
SECOND_IMBALANCES_DB = (0.0, 0.25, -0.25)

# The block's own quadrature error must be large enough to divide by, and its imbalance a small share of its 2f0
BLOCK_PHASE_DEG = 0.2
BLOCK_BALANCE_SHARE = 0.1


class PhaseError(ValueError):
    """A data file or a set of runs that the figures can't be taken from."""


@dataclass(frozen=True)
class Point:
    """One point of the sweep: A peak per leg in volts, Q's phase error and Q's amplitude over I's."""

    amplitude: float
    error_deg: float = 0.0
    imbalance_db: float = 0.0


def sequence(amplitudes=AMPLITUDES, errors=ERRORS_DEG, imbalances=IMBALANCES_DB) -> list:
    """The bench's points in time order.

    Each amplitude sweeps the phase error at 0 dB and the imbalance at 0 degrees. The order of
    the two sweeps alternates from one amplitude to the next, so that the first two amplitudes
    meet at the same phase and balance and their step changes the amplitude alone.
    """
    points = []
    for index, amplitude in enumerate(amplitudes):
        phase = [Point(amplitude, error, 0.0) for error in errors]
        balance = [Point(amplitude, 0.0, imbalance) for imbalance in imbalances]
        points += phase + balance[::-1] if index % 2 == 0 else balance + phase
    return points


def schedule(points: list, settle=SETTLE, resettle=RESETTLE, retune=RETUNE, periods=PERIODS, f0=F0,
             spacing=SPACING) -> list:
    """Start and end of each point's segment in seconds, each long enough for two windows."""
    window = (periods + math.ceil(spacing * f0 - settling.PERIOD_SLACK)) / f0
    times, start = [], 0.0
    for index, point in enumerate(points):
        if index == 0:
            wait = settle
        elif point.amplitude != points[index - 1].amplitude:
            wait = resettle
        else:
            wait = retune
        end = start + wait + window
        times.append((start, end))
        start = end
    return times


def number(value: float) -> str:
    # Print a target without float noise
    return f"{value:.9g}"


def term(value: float) -> str:
    # Bracket a negative target, which follows a plus sign in the deck
    return number(value) if value >= 0 else f"({number(value)})"


def nanoseconds(seconds: float) -> str:
    return f"{seconds * 1e9:.9g}n"


def render(points: list, driven: str = "both", settle=SETTLE, resettle=RESETTLE, retune=RETUNE,
           generator: str = GENERATOR) -> str:
    """The bench's deck for the given points; driven is both, i or q."""
    if driven not in ("both", "i", "q"):
        raise ValueError(f"driven must be both, i or q, not {driven!r}")
    if not points:
        raise ValueError("the deck needs at least one point")
    times = schedule(points, settle, resettle, retune)
    stop = times[-1][1]

    # List the segments with their marks, 10 ps before each step
    rows = []
    for index, (point, (start, _)) in enumerate(zip(points, times)):
        before = points[index - 1] if index else point
        line = (f"{index:5d} {start * 1e9:10.0f} {point.amplitude * 1e3:6.0f} {point.error_deg:11g} "
                f"{point.imbalance_db:14g}")
        rows.append(dict(index=index, line=line, mark=nanoseconds(start - 10e-12),
                         amplitude=term(point.amplitude), error_deg=term(point.error_deg),
                         imbalance_db=term(point.imbalance_db),
                         before=dict(amplitude=term(before.amplitude), error_deg=term(before.error_deg),
                                     imbalance_db=term(before.imbalance_db))))

    # Ramp each changed target over two periods
    def ramps(name, first):
        pairs = list(first)
        for index in range(1, len(points)):
            old, new = getattr(points[index - 1], name), getattr(points[index], name)
            if old != new:
                step = times[index][0]
                pairs += [(nanoseconds(step), number(old)), (nanoseconds(step + RAMP), number(new))]
        pairs.append((nanoseconds(stop), number(getattr(points[-1], name))))
        return pairs

    return spice.render(TEMPLATE, generator=generator, gain=number(GAIN), f0=f"{F0 / 1e6:g}e6", vcm=number(VCM),
                        driven=driven, periods=PERIODS, settle_ns=f"{settle * 1e9:g}",
                        resettle_ns=f"{resettle * 1e9:g}", retune_ns=f"{retune * 1e9:g}", segments=rows,
                        envelope=ramps("amplitude", [(nanoseconds(RAMP), number(points[0].amplitude))]),
                        skew=ramps("error_deg", []), imbalance=ramps("imbalance_db", []),
                        stop=nanoseconds(stop))


# Figures of the data file

def read(path: Path) -> dict:
    """The columns of the bench's data file, each one checked present."""
    return read_columns(path, COLUMNS, PhaseError)


def ns(seconds: float) -> str:
    return f"{seconds * 1e9:.1f} ns"


def measure(table: dict, f0=F0, periods=PERIODS, settle=SETTLE, resettle=RESETTLE, retune=RETUNE, log=None,
            spacing=SPACING) -> list:
    """Each segment's targets and the phasors of its later window, in time order, the earlier window's under `early`.

    Segments are runs of the point column, which must count 0, 1, 2 ... in time order. The
    later window is the last `periods` whole periods of its segment, the earlier one at least
    `spacing` before it, and that starts at least `settle` after t = 0, `resettle` after an
    amplitude step or `retune` after any other step.
    """
    log = log or (lambda line: None)
    time_column = table["time"]
    try:
        step = time_step(time_column)
    except SpectrumError as error:
        raise PhaseError(f"time: {error}") from None

    # Split at the segment markers
    try:
        found = segments(time_column, table["point"], max(1, math.floor(1 / (f0 * step))), LEVEL_TOLERANCE)
    except SpectrumError as error:
        raise PhaseError(f"point: {error}") from None
    markers = [segment.level for segment in found]
    log(f"phase_error: read {len(time_column)} samples, {len(found)} segments")

    # Check the markers count up from zero
    for expected, marker in enumerate(markers):
        if abs(marker - expected) > LEVEL_TOLERANCE:
            shown = ", ".join(f"{value:g}" for value in markers[max(0, expected - 2):expected + 2])
            raise PhaseError(f"segment {expected} has no marker: the point column reads {shown} around it, "
                             f"not 0, 1, 2 ... in time order")

    def tone(values, start, order):
        return phasor(values, order * periods, order * f0, start)

    results = []
    for index, segment in enumerate(found):
        rows = slice(segment.first, segment.last + 1)

        # Read the segment's targets
        targets = {}
        for name in ("amp", "error_deg", "imbalance_db"):
            values = table[name][rows]
            if np.ptp(values) > LEVEL_TOLERANCE:
                raise PhaseError(f"{name} changes by {np.ptp(values):.3g} inside segment {index}, "
                                 f"which starts at {ns(segment.start)}")
            targets[name] = float(np.median(values))
        if not targets["amp"] > 0:
            raise PhaseError(f"segment {index} holds an amplitude of {targets['amp'] * 1e3:g} mV, not positive")

        # Take the two windows after its settling
        if index == 0:
            earliest = settle
        elif abs(targets["amp"] - results[-1]["amplitude"]) > LEVEL_TOLERANCE:
            earliest = segment.start + resettle
        else:
            earliest = segment.start + retune
        try:
            pair = settling.window_pair(segment, time_column[0], step, f0, periods, earliest, spacing)
        except SettlingError as error:
            raise SettlingError(f"segment {index}: {error}") from None
        log(f"phase_error: point {index}, {targets['amp'] * 1e3:g} mV, {targets['error_deg']:+g} deg, "
            f"{targets['imbalance_db']:+g} dB from {ns(segment.start)}, windows from {ns(pair.early.start)} "
            f"and {ns(pair.late.start)}")

        # Take the phasors of each window
        found = {}
        for which, window in (("early", pair.early), ("late", pair.late)):
            def take(name):
                return window.take(table[name])

            out = take("outp") - take("outn")
            gate = {pair_name: tone(take(pair_name + "p") - take(pair_name + "n"), window.start, 1)
                    for pair_name in ("ta", "tb", "da", "db")}
            found[which] = dict(
                point=index, amplitude=targets["amp"], error_deg=targets["error_deg"],
                imbalance_db=targets["imbalance_db"],
                out_2f0=tone(out, window.start, 2), out_4f0=tone(out, window.start, 4),
                gate_i=(gate["da"] + gate["tb"]) / 2, gate_q=(gate["ta"] + gate["db"]) / 2,
            )
        results.append(dict(found["late"], early=found["early"]))
    return results


def point_figures(measured: dict) -> dict:
    """The printed figures of one measured segment."""
    if measured["gate_i"] == 0 or measured["gate_q"] == 0:
        raise PhaseError(f"the gates hold no f0 tone at point {measured['point']}, so the quadrature can't be measured")
    return dict(
        point=measured["point"],
        phase_error_deg=measured["error_deg"],
        imbalance_db=measured["imbalance_db"],
        amplitude_mv=measured["amplitude"] * 1e3,
        out_4f0_mv=abs(measured["out_4f0"]) * 1e3,
        out_2f0_mv=abs(measured["out_2f0"]) * 1e3,
        hrr_2f0_db=ratio_db(abs(measured["out_4f0"]), abs(measured["out_2f0"])),
        gate_phase_deg=wrap_degrees(math.degrees(cmath.phase(measured["gate_q"] / measured["gate_i"])) - 90.0),
        gate_balance_db=20 * math.log10(abs(measured["gate_q"]) / abs(measured["gate_i"])),
        phasor_2f0=measured["out_2f0"],
    )


def figures(table: dict, f0=F0, periods=PERIODS, settle=SETTLE, resettle=RESETTLE, retune=RETUNE, log=None,
            spacing=SPACING) -> list:
    """The later window's figures of every point, in time order, each checked settled."""
    rows = []
    for found in measure(table, f0, periods, settle, resettle, retune, log, spacing):
        late, early = point_figures(found), point_figures(found["early"])
        settling.judge(early, late, f"point {found['point']}", outputs=("out_4f0_mv",), rows=SETTLED_ROWS)
        rows.append(dict(late, early=early))
    return rows


def find(rows: list, axis: str, value: float) -> dict:
    """The one row at `value` on an axis with the other axis at zero."""
    other = "imbalance_db" if axis == "phase_error_deg" else "phase_error_deg"
    found = [row for row in rows if abs(row[axis] - value) < LEVEL_TOLERANCE and abs(row[other]) < LEVEL_TOLERANCE]
    if len(found) != 1:
        amplitude = f" at {rows[0]['amplitude_mv']:g} mV" if rows else ""
        raise PhaseError(f"{len(found)} points{amplitude} have {axis} = {value:g} and {other} = 0, not one")
    return found[0]


def sensitivity(rows: list, axis: str, first: float, second: float) -> float:
    """Size of the 2f0 phasor's change from one point to another, in mV per unit of the axis."""
    if first == second:
        raise PhaseError(f"a sensitivity needs two different points, not {first:g} twice")
    change = find(rows, axis, second)["phasor_2f0"] - find(rows, axis, first)["phasor_2f0"]
    return abs(change) * 1e3 / abs(second - first)


def amplitudes(rows: list) -> list:
    # Group the rows by amplitude, lowest first
    levels = sorted({round(row["amplitude_mv"], 6) for row in rows})
    return [(level, [row for row in rows if round(row["amplitude_mv"], 6) == level]) for level in levels]


def sensitivities(rows: list) -> list:
    """Per amplitude: the 2f0 change per degree from -1 to +1 degree and per dB from -0.25 to +0.25 dB."""
    return [dict(sens_amplitude_mv=level,
                 sens_2f0_mv_per_deg=sensitivity(group, "phase_error_deg", *DEGREE_PAIR),
                 sens_2f0_mv_per_db=sensitivity(group, "imbalance_db", *DECIBEL_PAIR))
            for level, group in amplitudes(rows)]


def report(rows: list, sensitive: list) -> str:
    """The printed figures: a group per point, then the sensitivities per amplitude."""
    lines = []
    for row in rows:
        for name in FIGURES:
            lines.append(f"{name} = {row[name]}" if name == "point" else f"{name} = {row[name]:.4f}")
        if "early" in row:
            lines += settling.early_lines(row["early"], SETTLED)
    for group in sensitive:
        lines += [f"{name} = {group[name]:.4f}" for name in SENSITIVITIES]
    return "\n".join(lines)


# Runs of the bench

def load_runs(folder: Path, log=None) -> dict:
    """Figures of every corner folder of a run that holds the bench's data file, by corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PhaseError(f"no run folder at {folder}")
    found = {}
    for path in sorted(folder.iterdir()):
        if (path / DATA).is_file():
            found[path.name] = figures(read(path / DATA), log=log)
    if not found:
        raise PhaseError(f"{folder} holds no corner folder with {DATA}")
    return found


# Cap of the plot's HRR axis; the zero points' 2f0 lies at the simulation's floor
PLOT_CEILING_DB = 80.0


def plot(path: Path, runs: dict, source: str, label: str = ""):
    """HRR at 2f0 against phase error and against imbalance, one line per corner and amplitude."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(10, 4.8), dpi=100, sharey=True)
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    lines = [(corner, level, group) for corner, rows in runs.items() for level, group in amplitudes(rows)]
    for (corner, level, group), colour in zip(lines, colours * len(lines)):
        for axes, axis, other in ((left, "phase_error_deg", "imbalance_db"), (right, "imbalance_db", "phase_error_deg")):
            # Take each value's first point, since the zero point sits in both sweeps
            chosen = {}
            for row in group:
                if abs(row[other]) < LEVEL_TOLERANCE:
                    chosen.setdefault(row[axis], row)

            # Draw each side of zero apart, and points over the ceiling as marks on it
            for side in (-1, 1):
                values = sorted(value for value in chosen if value * side > 0)
                axes.plot(values, [chosen[value]["hrr_2f0_db"] for value in values], "o-", markersize=4, color=colour,
                          label=f"{corner}, {level:g} mV" if side < 0 else None)
            high = [value for value in chosen if chosen[value]["hrr_2f0_db"] > PLOT_CEILING_DB]
            axes.plot(high, [PLOT_CEILING_DB] * len(high), "^", markersize=6, color=colour)
    left.set_xlabel("phase error of Q against I (deg)")
    right.set_xlabel("amplitude imbalance of Q over I (dB)")
    left.set_ylabel("HRR at 2f0 (dBc)")
    left.set_ylim(0, PLOT_CEILING_DB + 4)
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    right.legend(fontsize=8, loc="lower center")
    figure.suptitle(f"Quadrupler drive and core, phase_error bench; a triangle is a point above {PLOT_CEILING_DB:g} dBc",
                    fontsize=10)
    made = f"made by python3 -m ottprim.analysis.phase_error --plot {path} --runs {source}"
    figure.text(0.01, 0.01, made + (f"\n{label}" if label else ""), fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.06, 1, 0.95))
    figure.savefig(path)
    pyplot.close(figure)


# Second calculation: the I-driven and Q-driven terms apart, rotated by hand

def predict(term_i: complex, term_q: complex, error_deg: float, imbalance_db: float) -> complex:
    """2f0 residual when Q turns by error_deg and scales by imbalance_db.

    The Q-driven term's 2f0 phase turns twice as fast as Q itself, and the term is taken to
    scale with Q's amplitude.
    """
    return term_i + term_q * 10 ** (imbalance_db / 20) * cmath.exp(2j * math.radians(error_deg))


def predicted_sensitivities(term_i: complex, term_q: complex) -> tuple:
    """The hand rotation's mV per degree and mV per dB, over the bench's pairs of points."""
    low, high = DEGREE_PAIR
    per_degree = abs(predict(term_i, term_q, high, 0) - predict(term_i, term_q, low, 0)) * 1e3 / (high - low)
    low, high = DECIBEL_PAIR
    per_decibel = abs(predict(term_i, term_q, 0, high) - predict(term_i, term_q, 0, low)) * 1e3 / (high - low)
    return per_degree, per_decibel


def times(bench: float, predicted: float) -> str:
    # Word the bench's figure as a multiple of the hand figure
    return f"{bench / predicted:.2f} times" if predicted > 0 else "the hand figure is zero"


def compare(predicted: float, bench: float, what: str, tolerance: float = TOLERANCE) -> str | None:
    """A problem when the hand figure and the bench's lie more than `tolerance` times apart."""
    if agree(predicted, bench, tolerance):
        return None
    return (f"{what}: the hand rotation gives {predicted:.3f}, the bench {bench:.3f}, "
            f"{times(bench, predicted)}, outside {tolerance} times either way")


def run_half(driven: str, points: list, corner: str, netlists: list, log) -> list:
    """One run with only the I or only the Q buffer driven; the measured segments."""
    process, passives, temp, vdd = study.setting(corner, study.corners())
    deck = render(points, driven=driven,
                  generator=f"python3 -m ottprim.analysis.phase_error --second, {driven.upper()} buffer only")
    start = time.monotonic()
    text, code, data = run_text(deck, netlists, process, vdd, temp, timeout_s=1800, data=DATA, passives=passives)
    if code != 0 or data is None:
        raise RunError(f"ngspice failed on the {driven.upper()}-only run at {corner} (exit {code}):\n"
                       + "\n".join(text.splitlines()[-8:]))
    log(f"second: {driven.upper()}-only run at {corner} took {time.monotonic() - start:.1f} s")
    try:
        table = read_table(data)
    except SpectrumError as error:
        raise PhaseError(f"the {driven.upper()}-only run: {error}") from None
    return measure(table)


def bench_sensitivities(runs: Path, corner: str, amplitude: float) -> tuple:
    """The bench's 2f0 per degree and per dB at one corner and amplitude, from its run folder."""
    path = Path(runs) / corner / DATA
    rows = figures(read(path))
    level = round(amplitude * 1e3, 6)
    groups = dict(amplitudes(rows))
    if level not in groups:
        raise PhaseError(f"{path} holds no points at {level:g} mV")
    return (sensitivity(groups[level], "phase_error_deg", *DEGREE_PAIR),
            sensitivity(groups[level], "imbalance_db", *DECIBEL_PAIR))


def second(runs: Path, build: Path, corner: str = SECOND_CORNER, amplitude: float = SECOND_AMPLITUDE, log=print) -> list:
    """Problems between the hand rotation and the bench at one corner and amplitude; none means they agree."""
    # Take the bench's sensitivities
    bench_degree, bench_decibel = bench_sensitivities(runs, corner, amplitude)
    log(f"second: bench at {corner}, {amplitude * 1e3:g} mV: {bench_degree:.3f} mV/deg, {bench_decibel:.3f} mV/dB")

    # Run each buffer alone, one thread each
    netlists = [Path(build) / "spice" / "drive.spice", Path(build) / "spice" / "quadrupler_core.spice"]
    jobs = {"i": [Point(amplitude)], "q": [Point(amplitude, 0.0, value) for value in SECOND_IMBALANCES_DB]}
    with ThreadPoolExecutor(2) as pool:
        done = dict(zip(jobs, pool.map(lambda driven: run_half(driven, jobs[driven], corner, netlists, log), jobs)))
    term_i = done["i"][0]["out_2f0"]
    term_q = done["q"][0]["out_2f0"]
    log(f"second: I-driven 2f0 {abs(term_i) * 1e3:.3f} mV at {math.degrees(cmath.phase(term_i)):+.2f} deg, "
        f"Q-driven {abs(term_q) * 1e3:.3f} mV at {math.degrees(cmath.phase(term_q)):+.2f} deg, "
        f"sum {abs(term_i + term_q) * 1e3:.3f} mV")

    # Show how the Q term itself moves with Q's amplitude
    by_imbalance = {round(row["imbalance_db"], 6): row["out_2f0"] for row in done["q"]}
    own = abs(by_imbalance[0.25] - by_imbalance[-0.25]) * 1e3 / 0.5
    scaled = abs(term_q) * (10 ** (0.25 / 20) - 10 ** (-0.25 / 20)) * 1e3 / 0.5
    log(f"second: the Q-only term changes by {own:.3f} mV/dB with Q's amplitude, where scaling with it gives {scaled:.3f}")

    # Rotate and scale the Q term by hand
    hand_degree, hand_decibel = predicted_sensitivities(term_i, term_q)
    log(f"second: hand rotation {hand_degree:.3f} mV/deg against the bench's {bench_degree:.3f} "
        f"({times(bench_degree, hand_degree)})")
    log(f"second: hand scaling {hand_decibel:.3f} mV/dB against the bench's {bench_decibel:.3f} "
        f"({times(bench_decibel, hand_decibel)})")
    problems = [compare(hand_degree, bench_degree, "2f0 per degree"), compare(hand_decibel, bench_decibel, "2f0 per dB")]
    return [problem for problem in problems if problem]


# Second calculation: the block's own quadrature error and 2f0

def block_sensitivity(hrr_runs: Path, corner: str, amplitude: float, per_decibel: float) -> tuple:
    """2f0 per degree of the whole block at one corner and amplitude: its 2f0 over its own quadrature error.

    The network's nominal phase error leaves 2f0 in the hrr run; dividing one by the other is a
    second simulation of the sensitivity, with the real network in place of ideal sources.
    """
    path = Path(hrr_runs) / corner / "post.log"
    if not path.is_file():
        raise PhaseError(f"no hrr run at {path}")
    try:
        blocks = fourier.figure_blocks(path.read_text())
    except fourier.FourierError as error:
        raise PhaseError(f"{path}: {error}") from None
    level = round(amplitude * 1e3, 6)
    found = [block for block in blocks if abs(block.get("amplitude_mv", -1) - level) < 1e-3]
    if len(found) != 1:
        raise PhaseError(f"{path} holds {len(found)} blocks of figures at {level:g} mV, not one")
    block = found[0]
    missing = [name for name in ("out_4f0_mv", "hrr_2f0_db", "quad_phase_deg", "quad_balance_db") if name not in block]
    if missing:
        raise PhaseError(f"{path} has no {', '.join(missing)} at {level:g} mV")
    phase = abs(block["quad_phase_deg"])
    if phase < BLOCK_PHASE_DEG:
        raise PhaseError(f"the block's quadrature error of {phase:.3f} deg at {corner} is too small to divide by")
    spur = block["out_4f0_mv"] / 10 ** (block["hrr_2f0_db"] / 20)
    share = per_decibel * abs(block["quad_balance_db"]) / spur
    if share > BLOCK_BALANCE_SHARE:
        raise PhaseError(f"the block's imbalance of {block['quad_balance_db']:.3f} dB explains {share:.0%} of its 2f0, "
                         "too much to read the phase's share")
    return spur / phase, block


def against_block(runs: Path, hrr_runs: Path, corner: str = SECOND_CORNER, amplitude: float = SECOND_AMPLITUDE,
                  log=print) -> list:
    """Problems between the bench's sensitivity and the block's own; none means they agree."""
    bench_degree, bench_decibel = bench_sensitivities(runs, corner, amplitude)
    block_degree, block = block_sensitivity(hrr_runs, corner, amplitude, bench_decibel)
    log(f"block at {corner}, {amplitude * 1e3:g} mV: {block['out_4f0_mv']:.2f} mV of 4f0, HRR at 2f0 {block['hrr_2f0_db']:.2f} dBc, "
        f"quadrature error {block['quad_phase_deg']:+.3f} deg and {block['quad_balance_db']:+.4f} dB, "
        f"so {block_degree:.3f} mV/deg; the bench gives {bench_degree:.3f} mV/deg")
    if agree(block_degree, bench_degree, TOLERANCE):
        return []
    return [f"2f0 per degree: the block gives {block_degree:.3f}, the bench {bench_degree:.3f}, "
            f"{times(bench_degree, block_degree)}, outside {TOLERANCE} times either way"]


# Command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"phase_error: {message}\n")


def verdict(check, what: str, passed: str) -> int:
    """Run one comparison, print each problem and a last line of pass or FAIL; 0 when it passes."""
    try:
        problems = check()
    except (PhaseError, RunError, SettlingError, SpectrumError, OSError) as error:
        print(f"FAIL phase_error {what}: {error}", flush=True)
        return 1
    for problem in problems:
        print(f"FAIL {problem}", flush=True)
    print(f"FAIL phase_error {what}" if problems else f"pass phase_error: {passed}", flush=True)
    return 1 if problems else 0


def main(argv=None) -> int:
    parser = Parser(prog="python3 -m ottprim.analysis.phase_error",
                    description="Print the phase_error bench's figures per point and its 2f0 sensitivities, write "
                                "its deck, plot its runs, or check them against the hand rotation of each buffer's term.")
    parser.add_argument("--data", help=f"the bench's data file, $SIGNOFF_DIR/{DATA} by default")
    parser.add_argument("--periods", type=int, default=PERIODS, help="f0 periods in each window")
    parser.add_argument("--settle", type=float, default=SETTLE, help="seconds from t = 0 to the first window")
    parser.add_argument("--resettle", type=float, default=RESETTLE, help="seconds from an amplitude step to its window")
    parser.add_argument("--retune", type=float, default=RETUNE, help="seconds from a phase or balance step to its window")
    parser.add_argument("--spacing", type=float, default=SPACING, help="least seconds between each point's two windows")
    parser.add_argument("--deck", help="write the bench's deck to this path and stop")
    parser.add_argument("--plot", help="write the plot of HRR at 2f0 to this PNG")
    parser.add_argument("--runs", help="a run's bench folder, holding one folder per corner with its data file")
    parser.add_argument("--label", default="", help="words on the run that made the data, printed under the plot")
    parser.add_argument("--second", action="store_true",
                        help="compare the bench with the hand rotation of each buffer's term")
    parser.add_argument("--block", help="an hrr run's bench folder: compare the bench with the block's own 2f0 over its "
                                        "quadrature error")
    parser.add_argument("--corner", default=SECOND_CORNER, help="corner of the second calculation")
    parser.add_argument("--amplitude", type=float, default=SECOND_AMPLITUDE * 1e3,
                        help="amplitude of the second calculation in mV")
    parser.add_argument("--build", default=str(ROOT / "build"),
                        help="the build folder with spice/drive.spice and spice/quadrupler_core.spice")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    def log(line):
        print(line, file=sys.stderr, flush=True)

    # Write the deck
    if args.deck:
        Path(args.deck).write_text(render(sequence()))
        print(f"phase_error: wrote {args.deck}", flush=True)
        return 0

    # Check against the block's own quadrature error
    if args.block:
        if not args.runs:
            print("phase_error: --block needs --runs, the bench's run folder", file=sys.stderr)
            return 2
        return verdict(lambda: against_block(Path(args.runs), Path(args.block), args.corner, args.amplitude / 1e3,
                                             log=lambda line: print(line, flush=True)),
                       "against the block", f"the bench's 2f0 per degree agrees with the block's within {TOLERANCE} times")

    # Check the hand rotation
    if args.second:
        if not args.runs:
            print("phase_error: --second needs --runs, the bench's run folder", file=sys.stderr)
            return 2
        return verdict(lambda: second(Path(args.runs), Path(args.build), args.corner, args.amplitude / 1e3,
                                      log=lambda line: print(line, flush=True)),
                       "second calculation", "the hand rotation meets the bench's sensitivities")

    # Plot the runs
    if args.plot:
        if not args.runs:
            print("phase_error: --plot needs --runs, the bench's run folder", file=sys.stderr)
            return 2
        try:
            runs = load_runs(Path(args.runs))
            plot(Path(args.plot), runs, args.runs, args.label)
        except (PhaseError, SettlingError, SpectrumError, OSError) as error:
            print(f"phase_error: {error}", file=sys.stderr, flush=True)
            return 1
        print(f"phase_error: wrote {args.plot} from {', '.join(runs)}", flush=True)
        return 0

    # Find the data file
    if args.periods < 1 or not min(args.settle, args.resettle, args.retune) >= 0:
        print("phase_error: --periods must be positive, --settle, --resettle and --retune not negative", file=sys.stderr)
        return 2
    if args.data:
        path = Path(args.data)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA
    else:
        print("phase_error: no --data and no SIGNOFF_DIR, so there is no data file to read", file=sys.stderr)
        return 2

    # Take every figure before printing any
    try:
        rows = figures(read(path), F0, args.periods, args.settle, args.resettle, args.retune, log, args.spacing)
        sensitive = sensitivities(rows)
    except (PhaseError, SettlingError, SpectrumError, OSError) as error:
        print(f"phase_error: {error}", file=sys.stderr, flush=True)
        return 1
    print(report(rows, sensitive), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
