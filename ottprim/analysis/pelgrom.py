# Pair offset by hand, from the kit's mismatch parameters

import argparse
import ast
import csv
import math
import re
import sys
from pathlib import Path

from ..kit import kit_root

TOLERANCE = 0.25
ROW = "pair_offset"


class HandError(ValueError):
    """A model file or a result file that can't be read."""


def models(kit: str = "sky130") -> Path:
    return kit_root(kit) / "libs.tech" / "combined" / "continuous"


def mismatch_constant(kit: str = "sky130", device: str = "nfet_01v8") -> float:
    """The kit's threshold matching constant of one device, in V um."""
    path = models(kit) / "models_global.spice"
    text = path.read_text()
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise HandError(f"{path} gives no threshold matching constant for {device}")
    return float(found[1])


def geometry_expression(kit: str = "sky130", device: str = "nfet_01v8") -> str:
    """The kit's size dependence of the threshold shift, as written in the device's subcircuit."""
    path = models(kit) / "models_fet.spice"
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s+d g s b", text, re.M)
    if not start:
        raise HandError(f"{path} has no subcircuit sky130_fd_pr__{device}")
    found = re.compile(r"delvto\s*=\s*\{swx_vth\*(.*)\}\s*$", re.M).search(text, start.end())
    if not found:
        raise HandError(f"{path} gives no delvto for {device}")
    return found[1]


def evaluate(expression: str, w: float, l: float) -> float:
    # Evaluate arithmetic in w and l only
    tree = ast.parse(expression, mode="eval")
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load,
               ast.Add, ast.Sub, ast.Mult, ast.Div, ast.USub)
    for node in ast.walk(tree):
        named = isinstance(node, ast.Name) and node.id not in ("w", "l")
        constant = isinstance(node, ast.Constant) and not isinstance(node.value, (int, float))
        if not isinstance(node, allowed) or named or constant:
            raise HandError(f"unexpected term in the kit's size dependence: {expression}")
    return eval(compile(tree, "<delvto>", "eval"), {"__builtins__": {}}, {"w": w, "l": l})


def sigma_offset_mv(w: float, l: float, fingers: int, kit: str = "sky130") -> float:
    """One sigma of the pair's input offset: two devices of `fingers` independent fingers."""
    if w <= 0 or l <= 0 or fingers < 1:
        raise HandError(f"finger size {w} x {l} um with {fingers} fingers is not a device")
    finger = mismatch_constant(kit) * evaluate(geometry_expression(kit), w, l) / math.sqrt(w * l)
    return 1e3 * finger * math.sqrt(2 / fingers)


def simulated_sigma_mv(values: Path, row: str = ROW) -> float:
    """Sigma from signoff's values table, whose two rows are the mean minus and plus 3 sigma."""
    path = Path(values)
    if not path.is_file():
        raise HandError(f"no values table at {path}")
    try:
        with path.open() as table:
            bounds = [float(entry["value"]) for entry in csv.DictReader(table) if entry.get("row") == row]
    except (ValueError, TypeError, csv.Error) as error:
        raise HandError(f"{path}: a value of row {row} is not a number ({error})") from error
    if len(bounds) != 2:
        raise HandError(f"{path}: row {row} has {len(bounds)} values, not the two 3-sigma bounds")
    return abs(bounds[1] - bounds[0]) / 6


def compare(hand: float, simulated: float, tolerance: float = TOLERANCE) -> tuple[float, bool]:
    # Hold the ratio within the tolerance either way
    if hand <= 0 or simulated <= 0:
        raise HandError(f"a sigma of {hand} or {simulated} mV is not a spread")
    ratio = simulated / hand
    return ratio, (1 - tolerance) <= ratio <= (1 + tolerance)


def main(argv=None) -> int:
    from ..library import PAIR
    parser = argparse.ArgumentParser(description="Compare the pair's simulated offset spread with the Pelgrom hand value.")
    parser.add_argument("--values", default="build/signoff/primitives/spec/values.csv")
    parser.add_argument("--report", help="write the comparison as a Markdown page")
    args = parser.parse_args(argv)

    try:
        fingers = 2 * PAIR.units
        hand = sigma_offset_mv(PAIR.w, PAIR.l, fingers)
        simulated = simulated_sigma_mv(Path(args.values))
        ratio, within = compare(hand, simulated)
    except (HandError, OSError) as error:
        print(f"FAIL pair offset: {error}", flush=True)
        return 1
    print(f"pair offset sigma: hand {hand:.3f} mV, simulated {simulated:.3f} mV, ratio {ratio:.3f}", flush=True)
    if args.report:
        Path(args.report).write_text(page(hand, simulated, ratio, fingers, args.values))
        print(f"wrote {args.report}", flush=True)
    print(("pass" if within else "FAIL") + f" ratio within {1 - TOLERANCE:.2f} to {1 + TOLERANCE:.2f}", flush=True)
    return 0 if within else 1


def page(hand, simulated, ratio, fingers, values) -> str:
    from ..library import PAIR
    constant = mismatch_constant()
    factor = evaluate(geometry_expression(), PAIR.w, PAIR.l)
    return f"""# Pair offset against Pelgrom

This page is generated by `python3 -m ottprim.analysis.pelgrom --report doc/pair_offset.md`
from the values table of `signoff run signoff/primitives.toml` ({values}, row pair_offset,
40 fixed-seed mismatch samples at tt on the extracted netlist). Do not edit it by hand.

The reference `nfet_pair` has {PAIR.units} units of two {PAIR.w} um by {PAIR.l} um fingers per device,
so each device holds {fingers} fingers whose thresholds the kit draws independently.

## Hand calculation

The kit gives each finger a threshold spread of A / sqrt(W L) times a size factor.

| quantity | value |
|---|---|
| matching constant A (kit, nfet_01v8) | {constant * 1e3:.3f} mV um |
| size factor at W = {PAIR.w} um, L = {PAIR.l} um (kit's delvto) | {factor:.4f} |
| one finger, 1 sigma | {hand / math.sqrt(2 / fingers):.3f} mV |
| pair offset, 1 sigma, sqrt(2 / {fingers}) of one finger | {hand:.3f} mV |

## Comparison

| source | 1 sigma |
|---|---|
| hand calculation | {hand:.3f} mV |
| signoff, (mean + 3 sigma minus mean - 3 sigma) / 6 | {simulated:.3f} mV |
| ratio | {ratio:.3f} |

The check passes while the ratio lies within {1 - TOLERANCE:.2f} to {1 + TOLERANCE:.2f}, which catches
a factor of 2 and a lost sqrt(2) of the pair. Forty samples leave about 11 % of
statistical spread on the simulated sigma.
"""


if __name__ == "__main__":
    sys.exit(main())
