# Quadrupler supply current by branch

import argparse
import math
import re
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import spice
from ..blocks import quadrupler
from ..blocks.study import LIMITS, corners, setting, write_netlist
from .second_run import RunError, run_text
from .spectrum import SpectrumError, last_periods, read_table, segments, time_step

TEMPLATE = "benches/supply_current.sp.j2"
DATA = "supply_current.txt"
COMMAND = "python3 -m ottprim.analysis.supply_current"
F0 = 50e6

# Where the bench places core_bias, and the name ngspice gives the kit's nfet inside its own subcircuit
MIRROR_PATH = "xdut.xcore.xbias"
KIT_DEVICE = "msky130_fd_pr__nfet_01v8"

# The gate bias follower draws its current from VDD through its p-channel load
FOLLOWER_PATH = "xdut.xdrive.xfollower_load"
FOLLOWER_DEVICE = "msky130_fd_pr__pfet_01v8_lvt"

# The mirror's legs in port order, out1 to out5, as templates/quadrupler_core.spice.j2 wires them
LEGS = ("sink_a", "sink_b", "buffer_i", "buffer_q", "reference")
BRANCHES = (*LEGS, "follower")
COLUMNS = ("total", "ibias_branch", *BRANCHES)
HEADINGS = {"total": "total", "ibias_branch": "ibias branch", "follower": "gate bias follower", "sink_a": "sink A", "sink_b": "sink B",
            "buffer_i": "buffer I", "buffer_q": "buffer Q", "reference": "reference leg"}

# The sum check must catch a lost or doubled 10 uA unit. What it lets through is the
# current that charges capacitance: the supply carries it and the cascodes' conduction
# currents don't, and its mean over a window is small but not zero.
TOLERANCE_UA = 1.0

# The plan's budget at the worst corner, amplitude and mismatch sample, in uA
PLAN = (
    ("tail sink A", ("sink_a",), 125.0),
    ("tail sink B", ("sink_b",), 125.0),
    ("buffer tail I", ("buffer_i",), 70.0),
    ("buffer tail Q", ("buffer_q",), 70.0),
    ("reference leg and gate-bias replica", ("reference", "ibias_branch"), 30.0),
    ("bias branches", ("follower",), 20.0),
)
PLAN_TOTAL_UA = 480.0

# Windows of templates/benches/supply_current.sp.j2, whose steps are those of the first layout's hrr bench
POST = dict(periods=5, settle=600e-9, resettle=200e-9)

# Amplitudes within a microvolt are one step, as in the hrr bench
LEVEL_TOLERANCE = 1e-6

ERROR_LINE = re.compile(r"\berror\b|no such vector|timestep too small|fatal", re.I)


class SupplyError(RunError):
    """A supply current run that failed, a data file or log that can't be read, or branches that don't add up."""


def vector(device: str) -> str:
    """ngspice's name of the drain current of one mirror device in the bench."""
    return f"@m.{MIRROR_PATH}.{device.lower()}.{KIT_DEVICE}[id]"


def vectors(size=quadrupler.CORE.bias) -> dict:
    """The drain current vectors of each branch: the input cascode, then each leg's cascodes."""
    if len(size.outputs) != len(LEGS):
        raise SupplyError(f"the bias mirror has {len(size.outputs)} legs, and the bench reads {len(LEGS)}: "
                          f"{', '.join(LEGS)}")
    found = {"ibias_branch": [vector("XM3")]}
    for leg, (name, units) in enumerate(zip(LEGS, size.outputs), start=1):
        found[name] = [vector(f"XM4_{leg}_{index}") for index in range(units)]

    # Take the follower's load devices
    units = quadrupler.DRIVE.follower_load.units
    found["follower"] = [f"@m.{FOLLOWER_PATH}.x{side}{index}.{FOLLOWER_DEVICE}[id]" for side in "ab" for index in range(units)]
    return found


def deck(size=quadrupler.CORE.bias) -> str:
    """The bench's deck for the bias mirror of the given size."""
    found = vectors(size)
    # A p-channel drain current runs out of the drain, so the follower's reads negative
    legs = [{"name": name, "vectors": found[name], "sign": "-" if name == "follower" else "+"} for name in BRANCHES]
    return spice.render(TEMPLATE, input=found["ibias_branch"][0], legs=legs, columns=COLUMNS, data=DATA)


def check_log(text: str) -> None:
    """Refuse a log with an ngspice error, which batch mode reports without a failing exit code."""
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise SupplyError(f"ngspice reported {len(bad)} error line(s), the first: {bad[0][:160]}")


def read(text: str) -> dict:
    """The columns of the bench's data file, each one checked present."""
    try:
        table = read_table(text)
    except SpectrumError as error:
        raise SupplyError(f"{DATA}: {error}") from None
    missing = [name for name in (*COLUMNS, "amp") if name not in table]
    if missing:
        raise SupplyError(f"{DATA} has no column {', '.join(missing)} (it holds {' '.join(table)})")
    return table


def means(table: dict) -> list:
    """The mean of every branch in uA over each amplitude's window, in amplitude order."""
    time_column = table["time"]
    try:
        step = time_step(time_column)
        found = segments(time_column, table["amp"], max(1, math.floor(1 / (F0 * step))), LEVEL_TOLERANCE)
    except SpectrumError as error:
        raise SupplyError(f"{DATA}: {error}") from None

    # Take each segment's window
    rows = []
    for index, segment in enumerate(found):
        amplitude = segment.level
        if not amplitude > 0:
            raise SupplyError(f"the segment from {segment.start * 1e9:.1f} ns holds an amplitude of "
                              f"{amplitude * 1e3:g} mV, not positive")
        earliest = POST["settle"] if index == 0 else segment.start + POST["resettle"]
        try:
            window = last_periods(segment, time_column[0], step, F0, POST["periods"], earliest)
        except SpectrumError as error:
            raise SupplyError(f"at {amplitude * 1e3:g} mV: {error}") from None
        row = {"amplitude_mv": amplitude * 1e3}
        for name in COLUMNS:
            row[name] = float(np.mean(window.take(table[name]))) * 1e6
            if not row[name] > 0:
                raise SupplyError(f"{name} has a mean of {row[name]:.4g} uA at {amplitude * 1e3:g} mV, not positive")
        rows.append(row)
    return sorted(rows, key=lambda row: row["amplitude_mv"])


def residual(row: dict) -> float:
    """Total supply current less the ibias branch and the five legs, in uA."""
    return row["total"] - row["ibias_branch"] - sum(row[name] for name in BRANCHES)


def check_sum(row: dict, where: str, tolerance: float = TOLERANCE_UA) -> None:
    """Refuse a point whose branches don't add up to the total within the tolerance."""
    difference = residual(row)
    if not abs(difference) <= tolerance:
        raise SupplyError(f"at {where}, {row['amplitude_mv']:.0f} mV the branches add up to "
                          f"{row['total'] - difference:.2f} uA against {row['total']:.2f} uA of supply, "
                          f"{difference:+.2f} uA apart, more than {tolerance} uA")


def run(corner: str, size: quadrupler.QuadruplerSize = quadrupler.QUADRUPLER) -> tuple:
    """One run at one corner; returns the seconds it took and the branch means per amplitude."""
    try:
        process, passives, temp, vdd = setting(corner, corners())
    except RunError as error:
        raise SupplyError(str(error)) from None
    text = deck(size.core.bias)
    with tempfile.TemporaryDirectory(prefix="ottprim_supply_") as folder:
        netlist = write_netlist(Path(folder), size)
        start = time.monotonic()
        log, code, data = run_text(text, [netlist], process, vdd, temp, timeout_s=1800, data=DATA, passives=passives)
        seconds = time.monotonic() - start
    if code != 0 or data is None:
        raise SupplyError(f"ngspice failed at {corner} (exit {code}):\n" + "\n".join(log.splitlines()[-8:]))
    check_log(log)
    rows = means(read(data))
    for row in rows:
        check_sum(row, corner)
    return seconds, rows


def worst(results: list) -> tuple:
    """The corner and point of the largest total supply current, from (corner, rows) pairs."""
    points = [(corner, row) for corner, rows in results for row in rows]
    if not points:
        raise SupplyError("there are no points to take the worst of")
    return max(points, key=lambda point: point[1]["total"])


def spec_limit(path: Path = LIMITS) -> float:
    """The specification's most mean supply current, row core_current, in uA."""
    table = tomllib.loads(Path(path).read_text())
    rows = [row for row in table.get("spec", []) if row.get("name") == "core_current"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SupplyError(f"{path} has no single core_current row with a max")
    return float(rows[0]["max"])


def point_table(results: list) -> str:
    """Every corner and amplitude with its branches and the headroom to the plan's total."""
    lines = ["| corner | amplitude mV | " + " | ".join(f"{HEADINGS[name]} uA" for name in COLUMNS)
             + f" | under the plan's {PLAN_TOTAL_UA:.0f} uA |",
             "|---|---|" + "---|" * (len(COLUMNS) + 1)]
    for corner, rows in results:
        for row in rows:
            lines.append(f"| {corner} | {row['amplitude_mv']:.0f} | "
                         + " | ".join(f"{row[name]:.2f}" for name in COLUMNS)
                         + f" | {PLAN_TOTAL_UA - row['total']:.1f} |")
    return "\n".join(lines)


def budget_table(results: list) -> str:
    """Each budget line of the plan against its worst figure over the corners and amplitudes."""
    lines = ["| plan's line | budget uA | worst uA | where | under budget uA |", "|---|---|---|---|---|"]
    for label, names, budget in PLAN:
        if not names:
            lines.append(f"| {label} | {budget:.0f} | 0 | no such branch in this design | {budget:.1f} |")
            continue
        corner, row = max(((corner, row) for corner, rows in results for row in rows),
                          key=lambda point: sum(point[1][name] for name in names))
        figure = sum(row[name] for name in names)
        lines.append(f"| {label} | {budget:.0f} | {figure:.2f} | {corner}, {row['amplitude_mv']:.0f} mV | "
                     f"{budget - figure:.1f} |")
    corner, row = worst(results)
    lines.append(f"| total | {PLAN_TOTAL_UA:.0f} | {row['total']:.2f} | {corner}, {row['amplitude_mv']:.0f} mV | "
                 f"{PLAN_TOTAL_UA - row['total']:.1f} |")
    return "\n".join(lines)


PAGE = """# Quadrupler supply current by branch

This page is generated by `{command} --report {report}`.
Do not edit it by hand.

Each run is the whole `quadrupler` schematic twin at one corner of the specification,
driven as in the `hrr` bench (`benches/hrr.sp`): four input amplitudes from 100 to 400 mV
in one transient, with the same ramps, settling and windows of 5 whole periods. The deck
is rendered from `templates/benches/supply_current.sp.j2`. It reads each branch from the
drain currents of the bias mirror's cascodes, by their schematic device names, so it runs
on the schematic only and is a project command, not a sign-off bench.

Each figure is the mean over the window of that amplitude. The total is the current out
of VDD with the 10 uA source of `ibias`, the figure of the specification's row
core_current. The ibias branch is the mirror's input, which `ibias` feeds through the
replica resistor. Sinks A and B hold the `d` nodes of the two half circuits, buffers I
and Q are the buffers' tails, and the reference leg runs through `outn`. The last column
is the headroom to the plan's total of {plan_total:.0f} uA.

{points}

You read the plan's budget in the table below, each line at its own worst point. The
reference leg and the gate-bias replica share one line, since the replica carries the
ibias branch. This design has no bias branch of its own: the ibias pin is the mirror's
input. The plan's budget also covers the worst mismatch sample, which this command does
not run.

{budget}

The ibias branch reads {ibias_low:.2f} to {ibias_high:.2f} uA against the 10 uA that the pin gives. Any
difference comes out of the core's gates through the gate-bias resistors. The kit's transistor
models carry no gate current, so it is the simulator's charge error, and it shrinks as the
relative tolerance is tightened. The mirror copies it into every leg, so the totals here, like
the `hrr` bench's, are off by about {copies} times that difference.

The worst total is {worst_total:.2f} uA at {worst_corner} and {worst_amplitude:.0f} mV, against {limit:.0f} uA in the
specification's row core_current and {plan_total:.0f} uA in the plan. At every point the ibias branch and the
five legs add up to the total within {tolerance} uA, and the largest difference is {largest:+.2f} uA at
{largest_corner} and {largest_amplitude:.0f} mV. Each run took {fastest:.0f} to {slowest:.0f} s on one core, with {workers} runs at once
({timings}).
"""


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the quadrupler at the five corners and tabulate its "
                                     "supply current by bias branch over the hrr bench's amplitudes.")
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once, one thread each, at most 4")
    parser.add_argument("--report", help="write the tables as a Markdown page")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 4:
        print(f"FAIL --workers must be 1 to 4, not {args.workers}", flush=True)
        return 2

    # Run every corner
    try:
        names = list(corners())
        limit = spec_limit()
        print(f"running {len(names)} supply_current runs on {args.workers} workers", flush=True)

        def job(corner):
            seconds, rows = run(corner)
            print(f"done {corner} in {seconds:.0f} s", flush=True)
            return corner, seconds, rows

        with ThreadPoolExecutor(args.workers) as pool:
            done = list(pool.map(job, names))
    except RunError as error:
        print(f"FAIL {error}", flush=True)
        return 1

    # Tabulate and judge
    results = [(corner, rows) for corner, _, rows in done]
    every = [(corner, row) for corner, rows in results for row in rows]
    corner, row = worst(results)
    largest_corner, largest = max(every, key=lambda point: abs(residual(point[1])))
    inputs = [point["ibias_branch"] for _, point in every]
    seconds = [seconds for _, seconds, _ in done]
    points, budget = point_table(results), budget_table(results)
    print(points + "\n\n" + budget, flush=True)

    # Write the page
    if args.report:
        Path(args.report).write_text(PAGE.format(
            command=COMMAND, report=args.report, points=points, budget=budget, plan_total=PLAN_TOTAL_UA,
            ibias_low=min(inputs), ibias_high=max(inputs), copies=quadrupler.CORE.bias.ratio + 1,
            worst_total=row["total"], worst_corner=corner, worst_amplitude=row["amplitude_mv"], limit=limit,
            tolerance=TOLERANCE_UA, largest=residual(largest), largest_corner=largest_corner,
            largest_amplitude=largest["amplitude_mv"], fastest=min(seconds), slowest=max(seconds),
            workers=args.workers, timings=", ".join(f"{name} {value:.0f} s" for name, value, _ in done)))
        print(f"wrote {args.report}", flush=True)
    print(f"worst total {row['total']:.2f} uA at {corner}, {row['amplitude_mv']:.0f} mV; "
          f"specification {limit:.0f} uA, plan {PLAN_TOTAL_UA:.0f} uA", flush=True)
    if row["total"] > limit:
        print(f"FAIL core_current: {row['total']:.2f} uA is over the specification's {limit:.0f} uA", flush=True)
        return 1
    print("pass supply current: the branches add up at every point and the total is within the specification", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
