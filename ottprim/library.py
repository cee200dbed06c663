# Library cells and their reference instances

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import magic, spice
from .primitives import cap_array, junctions, mirror, nfet_pair, pnp_array, res_array, rings


@dataclass(frozen=True)
class Cell:
    name: str
    layout: Callable[[], magic.Layout]
    template: str
    params: dict


# Reference pair: 72 um2 of gate per device, for 0.70 mV of offset at 1 sigma
PAIR = nfet_pair.PairSize(w=6.0, l=0.3, units=20)

# Reference mirror: one tail sink of the quadrupler, 10 uA in and 200 uA out
MIRROR = mirror.MirrorSize(w=4.0, l=1.0, ratio=20, iref_ua=10.0)

# Reference resistor array: 8 units of 1.41 um by 5 um in series, about 1.43 kOhm each at tt
RESISTORS = res_array.ResArraySize(w=1.41, l=5.0, units=8, connection="series")

# Reference capacitor array: 4 units of 10 um by 10 um in two rows, about 206 fF each at tt
CAPACITORS = cap_array.CapArraySize(w=10.0, l=10.0, units=4, rows=2)

# Reference pnp array: one 3.4 um by 3.4 um pnp_05v5 against eight, for the PTAT bias
PNP = pnp_array.PnpArraySize(w=3.40, l=3.40)

CELLS = {
    "nfet_pair": Cell("nfet_pair", lambda: nfet_pair.nfet_pair_cell(PAIR), "nfet_pair.spice.j2",
                      dict(name="nfet_pair", w=PAIR.w, l=PAIR.l, units=PAIR.units,
                           junctions=junctions.unit(PAIR.w, PAIR.l, 2))),
    "mirror": Cell("mirror", lambda: mirror.mirror_cell(MIRROR), "mirror.spice.j2",
                   dict(name="mirror", w=MIRROR.w, l=MIRROR.l, ratio=MIRROR.ratio, iref_ua=MIRROR.iref_ua,
                        shift_v=mirror.BIAS_SHIFT_V, resistor_l=MIRROR.resistor_l, outputs=list(MIRROR.outputs),
                        fingers=MIRROR.fingers, junctions=junctions.unit(MIRROR.w, MIRROR.l, MIRROR.fingers))),
    "res_array": Cell("res_array", lambda: res_array.res_array_cell(RESISTORS), "res_array.spice.j2",
                      dict(name="res_array", w=RESISTORS.w, l=RESISTORS.l, units=RESISTORS.units,
                           connection=RESISTORS.connection)),
    "cap_array": Cell("cap_array", lambda: cap_array.cap_array_cell(CAPACITORS), "cap_array.spice.j2",
                      dict(name="cap_array", w=CAPACITORS.w, l=CAPACITORS.l, units=CAPACITORS.units,
                           rows=CAPACITORS.rows, dummies=CAPACITORS.dummies)),
    "pnp_array": Cell("pnp_array", lambda: pnp_array.pnp_array_cell(PNP), "pnp_array.spice.j2",
                      dict(name="pnp_array", w=PNP.w, l=PNP.l)),
    "nwell_ring": Cell("nwell_ring", rings.nwell_ring_cell, "nwell_ring.spice.j2", dict(name="nwell_ring")),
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
