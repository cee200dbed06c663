# PNP array delta VBE by hand

import argparse
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

# Physical constants, exact in the SI
BOLTZMANN = 1.380649e-23          # J/K
CHARGE = 1.602176634e-19          # C
ZERO_CELSIUS = 273.15             # K
RATIO = 8                         # current density of the single unit over each of the eight

TOLERANCE = 0.03                  # the pnp_dvbe row's own bar
ROW = "pnp_dvbe"
RUNS = "build/signoff/primitives/spec/pnp"
REPORT = "doc/pnp_dvbe.md"

# Corners compared, each with the temperature that the specification gives it
CORNERS = {"tt": 27.0, "ss_hot_rclow": 85.0, "ss_hot_rchigh": 85.0}


class HandError(ValueError):
    """A run folder or log that is missing or can't be read."""


@dataclass(frozen=True)
class Run:
    corner: str
    celsius: float
    dvbe_mv: float
    header: str


@dataclass(frozen=True)
class Comparison:
    run: Run
    hand_mv: float
    ratio: float
    within: bool


def thermal_voltage_mv(celsius: float) -> float:
    """kT/q in mV at a temperature in C."""
    kelvin = celsius + ZERO_CELSIUS
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise HandError(f"{celsius} C is not a temperature")
    return 1e3 * BOLTZMANN * kelvin / CHARGE


def ideal_mv(celsius: float) -> float:
    """(kT/q) ln 8 in mV: delta VBE of ideal diodes at a current density ratio of 8."""
    return thermal_voltage_mv(celsius) * math.log(RATIO)


def read_run(folder: Path, corner: str) -> Run:
    """One corner's run: its temperature from the deck's first line and the dvbe_mv its log echoed."""
    deck, log = Path(folder) / corner / "run.sp", Path(folder) / corner / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise HandError(f"corner {corner}: no {path.name} at {path}")

    # Read the temperature that sign-off ran the corner at
    lines = deck.read_text(errors="replace").splitlines()
    header = lines[0] if lines else ""
    found = re.fullmatch(r"\* run at (\S+), [-+0-9.eE]+ V, (-?[0-9.]+) C(, .*)?", header.strip())
    if not found:
        raise HandError(f"corner {corner}: first line of {deck} gives no temperature ({header!r})")
    celsius = float(found[2])
    if celsius != CORNERS.get(corner, celsius):
        raise HandError(f"corner {corner}: {deck} was run at {celsius:g} C, not at the corner's {CORNERS[corner]:g} C")

    # Read the one echoed delta VBE
    values = re.findall(r"^dvbe_mv = (.*)$", log.read_text(errors="replace"), re.M)
    if len(values) != 1:
        raise HandError(f"corner {corner}: {log} holds {len(values)} dvbe_mv lines, not one")
    try:
        value = float(values[0])
    except ValueError as error:
        raise HandError(f"corner {corner}: dvbe_mv {values[0].strip()!r} in {log} is not a number") from error
    if not math.isfinite(value) or value <= 0:
        raise HandError(f"corner {corner}: dvbe_mv {value} in {log} is not a delta VBE")
    return Run(corner, celsius, value, header.lstrip("* ").strip())


def compare(run: Run, tolerance: float = TOLERANCE) -> Comparison:
    # Hold the simulated value within the tolerance of the hand value either way
    hand = ideal_mv(CORNERS.get(run.corner, run.celsius))
    ratio = run.dvbe_mv / hand
    return Comparison(run, hand, ratio, abs(ratio - 1) <= tolerance)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare the pnp array's simulated delta VBE with (kT/q) ln 8 by hand.")
    parser.add_argument("--runs", default=RUNS, help="sign-off's folder of the pnp bench's runs, one folder per corner")
    parser.add_argument("--report", help="write the comparison as a Markdown page")
    args = parser.parse_args(argv)

    # Work out the hand values
    for celsius in sorted(set(CORNERS.values())):
        print(f"hand: kT/q {thermal_voltage_mv(celsius):.4f} mV, (kT/q) ln {RATIO} {ideal_mv(celsius):.4f} mV at {celsius:g} C", flush=True)

    # Read and compare each corner's run
    try:
        comparisons = []
        for corner in CORNERS:
            run = read_run(Path(args.runs), corner)
            comparisons.append(compare(run))
            last = comparisons[-1]
            verdict = "pass" if last.within else "FAIL"
            print(f"{verdict} {corner} at {run.celsius:g} C: hand {last.hand_mv:.4f} mV, signoff {run.dvbe_mv:.4f} mV, "
                  f"ratio {last.ratio:.4f}", flush=True)
    except (HandError, OSError) as error:
        print(f"FAIL pnp delta VBE: {error}", flush=True)
        return 1

    # Write the page
    if args.report:
        command = ["python3", "-m", "ottprim.analysis.vbe"] + (["--runs", args.runs] if args.runs != RUNS else []) + ["--report", args.report]
        Path(args.report).write_text(page(comparisons, args.runs, shlex.join(command)))
        print(f"wrote {args.report}", flush=True)
    failed = [item.run.corner for item in comparisons if not item.within]
    summary = f"every ratio within {1 - TOLERANCE:.2f} to {1 + TOLERANCE:.2f}"
    print(f"FAIL {', '.join(failed)} outside {1 - TOLERANCE:.2f} to {1 + TOLERANCE:.2f}" if failed else f"pass {summary}", flush=True)
    return 1 if failed else 0


def page(comparisons: list, runs: str, command: str) -> str:
    temperatures = sorted(set(CORNERS.values()))
    hand_rows = "\n".join(f"| {celsius:g} C | {celsius + ZERO_CELSIUS:.2f} K | {thermal_voltage_mv(celsius):.4f} mV "
                          f"| {ideal_mv(celsius):.4f} mV |" for celsius in temperatures)
    run_rows = "\n".join(f"| {item.run.corner} | {item.run.header} | {item.hand_mv:.4f} mV | {item.run.dvbe_mv:.4f} mV "
                         f"| {item.ratio:.4f} | {'pass' if item.within else 'FAIL'} |" for item in comparisons)
    return f"""# PNP array delta VBE against (kT/q) ln 8

This page is generated by `{command}`
from the runs of the pnp bench that sign-off left in `{runs}`, one folder per corner,
each with its deck (`run.sp`) and its log (`run.log`). Do not edit it by hand.

The reference `pnp_array` is a 1:8 array of pnp_05v5 units, and `benches/pnp.sp` forces the
same emitter current into the single unit and into the eight together. The single unit then
runs at {RATIO} times the current density of each of the eight, and ideal diodes would differ in VBE by
(kT/q) ln {RATIO}.

## Hand calculation

You get kT/q from k = {BOLTZMANN} J/K, q = {CHARGE} C and T in kelvin, C plus {ZERO_CELSIUS}.
ln {RATIO} is {math.log(RATIO):.5f}.

| temperature | T | kT/q | (kT/q) ln {RATIO} |
|---|---|---|---|
{hand_rows}

## Comparison

| corner | run | hand | signoff dvbe_mv | ratio | verdict |
|---|---|---|---|---|---|
{run_rows}

The check passes while every ratio lies within {1 - TOLERANCE:.2f} to {1 + TOLERANCE:.2f}, the {ROW} row's own
bar of {TOLERANCE * 100:g} %. It catches a factor of 2, and it catches the values of 27 C and 85 C
exchanged, which would put them 15 to 21 % off. The kit's model gives a little more than the
ideal at every corner. Its reverse Early voltage of 4.3 V, the recombination part of the base
current, which takes a larger share of the eight units' smaller currents, and the single unit's
high injection knee each widen the difference.
"""


if __name__ == "__main__":
    sys.exit(main())
