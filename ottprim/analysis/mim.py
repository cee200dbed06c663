# MIM unit capacitance by hand, from the kit's model

import argparse
import ast
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..kit import KitError, kit_root
from .values import row_values

ROW = "cap_ratio"
BENCH = "caparray"
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Wiring only adds to the simulated unit, so the window is lopsided
LOW, HIGH = 0.95, 1.25

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HandError(ValueError):
    """A model file or a result file that can't be read."""


@dataclass(frozen=True)
class MimParameters:
    """Area capacitance in fF/um2 and the growth dw of each plate side in um."""

    area_ff_um2: float
    dw_um: float
    source: Path


@dataclass(frozen=True)
class CornerRun:
    """One corner of the bench: its parameter file, unit size and simulated figures."""

    corner: str
    parameters: MimParameters
    w: float
    l: float
    units: int
    simulated_ff: float
    wiring_ff: float


def models(kit: str = "sky130") -> Path:
    return kit_root(kit) / "libs.tech" / "combined" / "continuous"


def check_model_form(kit: str = "sky130") -> Path:
    """Refuse a kit whose MIM model is not C = Ca (w + dw)(l + dw) between c0 and c1."""
    path = models(kit) / "models_capacitors.spice"
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{MODEL}\s+c0\s+c1\b", text, re.M)
    end = re.search(rf"^\.ends\s+{MODEL}\b", text, re.M)
    if not start or not end:
        raise HandError(f"{path} has no subcircuit {MODEL} c0 c1")
    body = text[start.end():end.start()]
    flat = re.sub(r"\s+", "", body)
    for term in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*"):
        if term not in flat:
            raise HandError(f"{path}: the {MODEL} model has no '{term}', so the hand formula no longer holds")
    if not re.search(r"^c\S*\s+c0\s+c1\s+c\s*=\s*\{carea\}", body, re.M | re.I):
        raise HandError(f"{path}: the {MODEL} model has no capacitor carea from c0 to c1")
    return path


def evaluate(expression: str, names: dict) -> float:
    # Evaluate arithmetic in the given names only
    tree = ast.parse(expression, mode="eval")
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load,
               ast.Add, ast.Sub, ast.Mult, ast.Div, ast.USub, ast.UAdd)
    for node in ast.walk(tree):
        named = isinstance(node, ast.Name) and node.id not in names
        constant = isinstance(node, ast.Constant) and not isinstance(node.value, (int, float))
        if not isinstance(node, allowed) or named or constant:
            raise HandError(f"unexpected term in the kit's expression: {expression}")
    return eval(compile(tree, "<kit>", "eval"), {"__builtins__": {}}, dict(names))


def mim_parameters(path: Path, corner_factor: float = 1.0) -> MimParameters:
    """Read Ca and dw from one of the kit's parameters_cap_*.spice files, without their random terms."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no MIM parameter file at {path}")
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text, re.M)
        if not found:
            raise HandError(f"{path} gives no {name}")
        try:
            values[name] = evaluate(found[1], {"corner_factor": corner_factor})
        except SyntaxError as error:
            raise HandError(f"{path}: {name} is not arithmetic ({found[1]})") from error
    area, dw = values["sw_cap_mim_ca"] * 1e15, values["sw_cap_mim_dw"] * 1e6
    if not 0.5 <= area <= 5 or not 0 <= dw <= 1:
        raise HandError(f"{path}: Ca {area} fF/um2 or dw {dw} um is not a MIM of this kit")
    return MimParameters(area, dw, path)


def unit_ff(w: float, l: float, parameters: MimParameters) -> float:
    """One unit by hand: Ca (w + dw)(l + dw), that is area, perimeter and corner terms."""
    if w <= 0 or l <= 0:
        raise HandError(f"a plate of {w} by {l} um is not a capacitor")
    return parameters.area_ff_um2 * (w + parameters.dw_um) * (l + parameters.dw_um)


def terms_ff(w: float, l: float, parameters: MimParameters) -> dict:
    # Split the unit into its area, perimeter and corner terms
    area, dw = parameters.area_ff_um2, parameters.dw_um
    return dict(area=area * w * l, perimeter=area * dw * (w + l), corner=area * dw * dw)


def mismatch_pct(w: float, l: float, parameters: MimParameters, kit: str = "sky130") -> float:
    """One sigma of a single unit's capacitance from the kit's MIM matching constant, in percent."""
    path = models(kit) / "models_global.spice"
    found = re.search(rf"sw_mm_cmim\s*=\s*({NUMBER})", path.read_text())
    if not found:
        raise HandError(f"{path} gives no MIM matching constant sw_mm_cmim")
    return 100 * float(found[1]) / math.sqrt((w + parameters.dw_um) * (l + parameters.dw_um))


def spice_number(text: str) -> float:
    # Read a SPICE value with an optional scale suffix
    found = re.fullmatch(rf"({NUMBER})(meg|[fpnumkgt]?)[a-z]*", text.strip().lower())
    if not found:
        raise HandError(f"{text!r} is not a SPICE number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(found[1]) * scale[found[2]]


def read_cells(path: Path) -> tuple[float, float, int, float]:
    """Active unit size, unit count and mean top plate wiring in fF from the bench's netlist."""
    if not path.is_file():
        raise HandError(f"no bench netlist at {path}")
    text = path.read_text()
    sizes, tops = set(), []
    for c0, c1, rest in re.findall(rf"^X\S+\s+(\S+)\s+(\S+)\s+{MODEL}\s+(.*)$", text, re.M | re.I):
        if c0 == c1:
            continue
        found = {key: re.search(rf"\b{key}\s*=\s*(\S+)", rest) for key in ("w", "l")}
        if not all(found.values()):
            raise HandError(f"{path}: a {MODEL} unit has no w or l: {rest.strip()}")
        sizes.add((spice_number(found["w"][1]), spice_number(found["l"][1])))
        tops.append(c0)
    if len(tops) < 2:
        raise HandError(f"{path} holds {len(tops)} active {MODEL} units, not an array")
    if len(sizes) != 1:
        raise HandError(f"{path}: the active units differ in size: {sorted(sizes)}")

    # Sum every wiring capacitor on each top plate
    wiring = dict.fromkeys(tops, 0.0)
    for a, b, value in re.findall(r"^C\S+\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M):
        for net in {a, b} & set(tops):
            wiring[net] += spice_number(value) * 1e15
    (w, l), = sizes
    return w, l, len(tops), sum(wiring.values()) / len(tops)


def read_corner(folder: Path) -> CornerRun:
    """Read one corner's deck, log and netlist as sign-off left them."""
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise HandError(f"no {path.name} in {folder}")

    # Find the MIM parameters that the run included
    text = deck.read_text()
    included = re.findall(r"^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", text, re.M | re.I)
    factor = re.findall(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
    if len(included) != 1 or not factor:
        raise HandError(f"{deck} does not include exactly one cap parameter file with a corner_factor")
    parameters = mim_parameters(Path(included[0]), float(factor[0]))

    # Read the bench's mean unit
    values = re.findall(r"^unit_ff\s*=\s*(\S+)\s*$", log.read_text(), re.M)
    if len(values) != 1:
        raise HandError(f"{log} prints unit_ff {len(values)} times, not once")
    try:
        simulated = float(values[0])
    except ValueError as error:
        raise HandError(f"{log}: unit_ff {values[0]!r} is not a number") from error
    if not simulated > 0:
        raise HandError(f"{log}: unit_ff {simulated} fF is not a capacitance")

    w, l, count, wiring = read_cells(folder / "cells.spice")
    return CornerRun(folder.name, parameters, w, l, count, simulated, wiring)


def read_values(path: Path, row: str = ROW) -> dict[str, float]:
    """The row's figure at each corner from sign-off's values table."""
    entries = row_values(path, row, HandError)
    if not entries:
        raise HandError(f"{path} has no value of row {row}")
    return dict(entries)


def compare(hand: float, simulated: float, low: float = LOW, high: float = HIGH) -> tuple[float, bool]:
    # Hold the simulated over hand ratio within the window
    if hand <= 0 or simulated <= 0:
        raise HandError(f"a unit of {hand} or {simulated} fF is not a capacitance")
    ratio = simulated / hand
    return ratio, low <= ratio <= high


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare the MIM array's simulated unit with the kit's model by hand.")
    parser.add_argument("--run", default="build/signoff/primitives", help="sign-off run folder, build/signoff/NAME")
    parser.add_argument("--report", help="write the comparison as a Markdown page")
    args = parser.parse_args(argv)
    run = Path(args.run)

    # Read the run and the kit
    try:
        model = check_model_form()
        figures = read_values(run / "spec" / "values.csv")
        print(f"read {len(figures)} {ROW} values from {run / 'spec' / 'values.csv'}", flush=True)
        corners = [read_corner(run / "spec" / BENCH / corner) for corner in figures]
    except (HandError, KitError, OSError) as error:
        print(f"FAIL mim unit: {error}", flush=True)
        return 1

    # Compare every corner
    results, failed = [], 0
    for entry in corners:
        hand = unit_ff(entry.w, entry.l, entry.parameters)
        ratio, within = compare(hand, entry.simulated_ff)
        failed += not within
        results.append((entry, hand, ratio, within))
        print(f"{entry.corner}: hand {hand:.2f} fF ({entry.parameters.source.name}), simulated {entry.simulated_ff:.2f} fF, "
              f"wiring {entry.wiring_ff:.2f} fF, ratio {ratio:.4f} {'pass' if within else 'FAIL'}", flush=True)

    if args.report:
        try:
            command = f"python3 -m ottprim.analysis.mim --run {run} --report {args.report}"
            text = page(results, figures, run, model, command)
        except (HandError, KitError, OSError) as error:
            print(f"FAIL mim unit: {error}", flush=True)
            return 1
        Path(args.report).write_text(text)
        print(f"wrote {args.report}", flush=True)
    verdict = "pass" if not failed else f"FAIL {failed} of {len(results)} corners,"
    print(f"{verdict} ratio within {LOW:.2f} to {HIGH:.2f}", flush=True)
    return 0 if not failed else 1


def page(results, figures, run, model, command) -> str:
    first = results[0][0]
    sets, rows = {}, []
    for entry, hand, ratio, within in results:
        sets.setdefault(entry.parameters.source.name, (entry.parameters, hand))
        rest = round(entry.simulated_ff - hand - entry.wiring_ff, 2) + 0.0
        rows.append(f"| {entry.corner} | {entry.parameters.source.name} | {hand:.2f} | {entry.simulated_ff:.2f} | "
                    f"{entry.wiring_ff:.2f} | {rest:+.2f} | {ratio:.4f} | {'pass' if within else 'FAIL'} | {figures[entry.corner]:.3g} |")
    hand_rows = []
    for name, (parameters, hand) in sets.items():
        terms = terms_ff(first.w, first.l, parameters)
        hand_rows.append(f"| {name} | {parameters.area_ff_um2:.3f} | {parameters.dw_um:.3f} | {terms['area']:.2f} | "
                         f"{terms['perimeter']:.2f} | {terms['corner']:.3f} | {hand:.2f} |")
    sigma = mismatch_pct(first.w, first.l, first.parameters)
    newline = "\n"
    return f"""# Unit capacitance of the MIM array

This page is generated by `{command}`
from the sign-off run in `{run}`: the values table `{run / 'spec' / 'values.csv'}` (row {ROW})
and, for each corner, the deck, log and netlist of bench {BENCH} in `{run / 'spec' / BENCH}`.
Do not edit it by hand.

The run's `cap_array` holds {first.units} active units of {first.w:g} um by {first.l:g} um.

## Hand calculation

The kit's model (`{model.name}`, subcircuit {MODEL}) widens each side of the plate by dw,
so one unit is Ca (W + dw)(L + dw): an area term Ca W L, a perimeter term Ca dw (W + L),
which is Ca dw / 2 per um of edge, and a corner term Ca dw². Each corner's deck names its
parameter file, and the hand value uses that file's Ca and dw without their random terms.

| parameter file | Ca (fF/um²) | dw (um) | area (fF) | perimeter (fF) | corner (fF) | unit (fF) |
|---|---|---|---|---|---|---|
{newline.join(hand_rows)}

## Comparison

The bench drives one top plate at a time with every other port at AC ground, so its
unit_ff is the mean unit plus all the wiring of a top plate: the metal 4 tab and via to
metal 5, the metal 5 strap over the dummy row, and the plate's fringe to the bottom-plate
sheet and to its neighbours. You should therefore expect the simulated unit above the hand
value by that wiring, and the rest, simulated minus hand minus wiring, near zero. The
wiring column is the mean over the top plates of every extracted capacitor on the plate.

| corner | parameter file | hand (fF) | simulated (fF) | wiring (fF) | rest (fF) | ratio | check | {ROW} (%) |
|---|---|---|---|---|---|---|---|---|
{newline.join(rows)}

The check passes while the ratio of simulated to hand lies within {LOW:.2f} to {HIGH:.2f} at every
corner. The window is lopsided because wiring only adds: the simulated unit may exceed the hand
value by {(HIGH - 1) * 100:.0f} %, for wiring, but may fall at most {(1 - LOW) * 100:.0f} % below it. Either bound catches a factor
of 2, such as a unit lost or counted twice, or a size read in the wrong unit.

The kit's matching constant gives one unit a spread of {sigma:.3f} % at 1 sigma, well inside
the {ROW} limit of 0.5 %; the row is about unequal wiring, which the array keeps small by giving
every active unit the same strap and, but for the bottom plates' feed along the left side, the
same neighbours.
"""


if __name__ == "__main__":
    sys.exit(main())
