# Library cells and their reference instances

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import magic, spice
from .primitives import nfet_pair, rings


@dataclass(frozen=True)
class Cell:
    name: str
    layout: Callable[[], magic.Layout]
    template: str
    params: dict


# Reference pair: 72 um2 of gate per device, for 0.70 mV of offset at 1 sigma
PAIR = nfet_pair.PairSize(w=6.0, l=0.3, units=20)

CELLS = {
    "nfet_pair": Cell("nfet_pair", lambda: nfet_pair.nfet_pair_cell(PAIR), "nfet_pair.spice.j2",
                      dict(name="nfet_pair", w=PAIR.w, l=PAIR.l, units=PAIR.units)),
    "ptap_ring": Cell("ptap_ring", rings.ptap_ring_cell, "ptap_ring.spice.j2", dict(name="ptap_ring")),
}


def netlist(cell: Cell, build: Path) -> Path:
    # Render one schematic twin
    path = Path(build) / "spice" / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice.render(cell.template, **cell.params))
    return path


def layout(cell: Cell, build: Path) -> magic.BuildResult:
    # Draw one layout and refuse a rule error
    result = magic.run(cell.layout(), Path(build))
    if result.drc_count:
        reasons = "; ".join(f"{why} ({count})" for why, count in result.drc_reasons)
        raise magic.LayoutError(f"{cell.name}: Magic finds {result.drc_count} rule errors: {reasons}")
    return result
