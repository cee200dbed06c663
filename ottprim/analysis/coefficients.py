# Power-series coefficients of the drain current

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from .second_run import RunError, run_text

SPAN_V = 0.04
POINTS = 11
BODY_POINTS = 7
FIT_DEGREE = 6
ORDER = 4

# Thesis names of the coefficients, after its Table 2.1: powers of v_gs, v_ds, v_bs
NAMES = {
    (1, 0, 0): "g_m", (0, 1, 0): "g_o", (0, 0, 1): "g_mb",
    (2, 0, 0): "K2,gm", (3, 0, 0): "K3,gm", (4, 0, 0): "K4,gm",
    (0, 2, 0): "K2,go", (1, 1, 0): "K2,gm&go", (2, 1, 0): "K3,2gm&go", (1, 2, 0): "K3,gm&2go",
    (3, 1, 0): "K4,3gm&go", (2, 2, 0): "K4,2gm&2go", (1, 0, 1): "K2,gm&gmb", (2, 0, 1): "K3,2gm&gmb",
    (3, 0, 1): "K4,3gm&gmb",
}


class FitError(ValueError):
    """A sweep that is missing, garbled or too small to fit."""


@dataclass(frozen=True)
class Device:
    """An nfet_01v8 of total width w over nf fingers and length l, in um."""

    w: float
    l: float
    nf: int


@dataclass(frozen=True)
class Bias:
    """Gate, drain and body voltages against the source, in V."""

    vgs: float
    vds: float
    vbs: float


def monomials(degree: int):
    # List every power triple up to a total degree
    return [powers for powers in itertools.product(range(degree + 1), repeat=3) if sum(powers) <= degree]


def render(device: Device, bias: Bias, span: float = SPAN_V, points: int = POINTS, body_points: int = BODY_POINTS) -> str:
    """The sweep deck: a gate by drain grid at each of several body voltages."""
    step = 2 * span / (points - 1)
    body_step = 2 * span / (body_points - 1)
    body = [round(bias.vbs - span + index * body_step, 9) for index in range(body_points)]
    return spice.render("analysis/coefficients.sp.j2", w=device.w, l=device.l, nf=device.nf, vgs=bias.vgs,
                        vds=bias.vds, vbs=bias.vbs, body_values=body, step=round(step, 9),
                        vgs_low=round(bias.vgs - span, 9), vgs_high=round(bias.vgs + span + step / 2, 9),
                        vds_low=round(bias.vds - span, 9), vds_high=round(bias.vds + span + step / 2, 9))


def read_table(text: str) -> np.ndarray:
    """Rows of v_gs, v_ds, v_bs and drain current from the sweep's wrdata file."""
    if text is None or not text.strip():
        raise FitError("the sweep wrote no data")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "v-sweep":
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise FitError(f"sweep line {number} is not numbers: {line.strip()!r}") from error
        if len(values) != 5:
            raise FitError(f"sweep line {number} has {len(values)} columns, not 5")
        rows.append(values[1:])
    table = np.array(rows)
    if len(table) < len(monomials(FIT_DEGREE)) * 2:
        raise FitError(f"the sweep has {len(table)} points, too few for a degree {FIT_DEGREE} fit")
    if not np.all(np.isfinite(table)):
        raise FitError("the sweep holds a value that is not finite")
    return table


def fit(table: np.ndarray, bias: Bias, span: float = SPAN_V, degree: int = FIT_DEGREE) -> dict:
    """Least-squares Taylor coefficients about the bias, up to fourth order, in A/V^n.

    The fit goes to a higher degree than it reports, so that the fifth and sixth order
    of the device do not leak into the fourth-order coefficients.
    """
    centred = (table[:, :3] - np.array([bias.vgs, bias.vds, bias.vbs])) / span
    if np.any(np.abs(centred) > 1 + 1e-6):
        raise FitError("the sweep reaches beyond the span that the fit expects")
    terms = monomials(degree)
    matrix = np.column_stack([np.prod(centred ** np.array(powers), axis=1) for powers in terms])
    solution, _, rank, _ = np.linalg.lstsq(matrix, table[:, 3], rcond=None)
    if rank < len(terms):
        raise FitError(f"the sweep spans rank {rank} of the {len(terms)} terms")
    return {powers: value / span ** sum(powers) for powers, value in zip(terms, solution) if sum(powers) <= ORDER}


def extract(device: Device, bias: Bias, process: str = "tt", temp: float = 27) -> dict:
    """Run the sweep in ngspice and fit it."""
    text, returncode, data = run_text(render(device, bias), [], process=process, temp=temp, data="sweep.txt")
    if returncode != 0:
        raise RunError("ngspice failed on the coefficient sweep:\n" + "\n".join(text.splitlines()[-6:]))
    return fit(read_table(data), bias)


def rows(coefficients: dict) -> list:
    # Name the coefficients the thesis names, in its order
    return [(NAMES[powers], powers, coefficients[powers]) for powers in NAMES]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Fit the drain current of one nfet_01v8 about a bias point.")
    parser.add_argument("--w", type=float, default=60.0)
    parser.add_argument("--l", type=float, default=0.3)
    parser.add_argument("--nf", type=int, default=6)
    parser.add_argument("--vgs", type=float, required=True)
    parser.add_argument("--vds", type=float, required=True)
    parser.add_argument("--vbs", type=float, default=0.0)
    args = parser.parse_args(argv)

    try:
        print(f"sweeping nfet_01v8 {args.w}/{args.l} um about V_GS {args.vgs} V, V_DS {args.vds} V, V_BS {args.vbs} V", flush=True)
        found = extract(Device(args.w, args.l, args.nf), Bias(args.vgs, args.vds, args.vbs))
    except (FitError, RunError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    for name, powers, value in rows(found):
        unit = "S" if sum(powers) == 1 else f"A/V^{sum(powers)}"
        print(f"{name:12s} {value: .5e} {unit}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
